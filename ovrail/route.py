"""li1 and met1 routing at the point image"""

import heapq

from ortools.sat.python import cp_model

from .place import CROSS_ROWS, ROWS, SynthesisError, figures, solve, solver

MET1_ROWS = tuple(j for j in range(ROWS) if j not in (0, 7, 8, 15))
LI1_ROWS = tuple(range(1, ROWS - 1))
LI1_COST = 1
MET1_COST = 1
VIA_COST = 3

# Greedy routing orders tried after the rotations, per net
PROMOTIONS = 4


def grid(width):
    li1 = {(i, j) for i in range(width) for j in LI1_ROWS}

    # The end tracks keep clear of an abutting cell's li1 rail at the VPWR rail
    li1 -= {(i, j) for i in (0, width - 1) for j in CROSS_ROWS}
    met1 = {(i, j) for i in range(width) for j in MET1_ROWS}
    return li1, met1


def _neighbours(points):
    for (i, j) in sorted(points):
        for other in ((i + 1, j), (i, j + 1)):
            if other in points:
                yield (i, j), other


class Router:
    """One Boolean a net and grid point on each layer, a segment and an mcon.

    A net's variable at a point is the mapped net's variable at the image
    point, so a routed cell is its own point image under the net map.
    """

    def __init__(self, circuit, layout, netmap, settings, unmatched=()):
        self.circuit, self.layout, self.netmap, self.settings = circuit, layout, netmap, settings
        self.unmatched = set(unmatched)
        self.model = cp_model.CpModel()
        self.li1, self.met1 = grid(layout.width)
        self.fixed = dict(layout.contacts)
        self.fixed.update(layout.pads)
        self.fixed.update(layout.stubs)
        self.blocked = set(layout.blocked)
        for net, groups in layout.terminals.items():
            if len(groups) == 1 and net not in circuit.ports:
                raise SynthesisError(f"{circuit.name}: net {net} reaches only one terminal")

        # A port with one terminal gets an mcon and met1 over it, where the block's router can reach it
        self.access = {net: groups[0][0] for net, groups in layout.terminals.items() if len(groups) == 1}
        self.nets = sorted(layout.terminals)

        # Its landing is drawn wider for met1 area (m1.6), so no met1 may sit beside it
        self.crowded_met1 = {(i + step, j) for (i, j) in self.access.values() for step in (-1, 1)}
        self.regions = {net: self._region(net) for net in self.nets}

        # A net that is its own image can only cross the VPWR rail at the cell
        # centre, so the centre is kept for such nets
        middle = (layout.width - 1) // 2
        own = [net for net in self.nets if net not in self.unmatched and netmap(net) == net]
        self.centre = {(middle, j) for j in CROSS_ROWS} if layout.width % 2 and own else set()
        self.literals = {}
        self.flows = {}
        self.keys = {}
        self.partners = {}

    def canonical(self, net, layer, points):
        """The key of a variable, shared with its image under the net map."""
        found = self.keys.get((net, layer, points))
        if found is not None:
            return found
        key = (net, layer, tuple(sorted(points)))
        if net not in self.unmatched:
            image = (self.netmap(net), layer, tuple(sorted(self.layout.image(p) for p in points)))
            key = min(key, image)
        self.keys[net, layer, points] = key
        return key

    def flow_nets(self):
        """One net of each mapped pair, whose image follows, and every unmatched net."""
        return [net for net in self.nets if net in self.unmatched or net <= self.netmap(net)]

    def _region(self, net):
        """Its own half, or both where it crosses, and the tracks near its terminals."""
        groups = self.layout.terminals[net]
        rows = {j for group in groups for (_, j) in group}
        tracks = {i for group in groups for (i, _) in group}
        if max(rows) < ROWS // 2:
            span_rows = range(0, ROWS // 2)
        elif min(rows) >= ROWS // 2:
            span_rows = range(ROWS // 2, ROWS)
        else:
            span_rows = range(ROWS)
        margin = self.settings.margin
        return set(span_rows), range(min(tracks) - margin, max(tracks) + margin + 1)

    def _free(self, net, layer, point):
        rows, tracks = self.regions[net]
        if point[1] not in rows or point[0] not in tracks:
            return False
        if layer == "met1":
            return point in self.met1 and point not in self.crowded_met1
        if point not in self.li1 or point in self.blocked:
            return False
        if point in self.centre and (net in self.unmatched or self.netmap(net) != net):
            return False
        return self.fixed.get(point, net) == net

    def node(self, net, layer, point):
        return self.literals.get(self.canonical(net, layer, (point,)))

    def edge(self, net, layer, a, b):
        return self.literals.get(self.canonical(net, layer, (a, b)))

    def via(self, net, point):
        return self.literals.get(self.canonical(net, "via", (point,)))

    def build(self):
        model = self.model
        cost = []

        # Points: a variable exists only where the net and its image are both free
        members = {}
        for net in self.nets:
            for layer, points in (("li1", self.li1), ("met1", self.met1)):
                for point in points:
                    members.setdefault(self.canonical(net, layer, (point,)), []).append((net, layer, point))
        for key, group in sorted(members.items()):
            if all(self._free(*member) for member in group):
                literal = model.new_bool_var(f"n_{key}")
                self.literals[key] = literal
                if any(self.fixed.get(point) == net and layer == "li1" for net, layer, point in group):
                    model.add(literal == 1)

        # Segments and mcons
        for net in self.nets:
            for layer, points in (("li1", self.li1), ("met1", self.met1)):
                own = {p for p in points if self.node(net, layer, p) is not None}
                for a, b in _neighbours(own):
                    key = self.canonical(net, layer, (a, b))
                    if key in self.literals:
                        continue
                    used = model.new_bool_var(f"e_{key}")
                    model.add_implication(used, self.node(net, layer, a))
                    model.add_implication(used, self.node(net, layer, b))
                    self.literals[key] = used
                    cost.append((LI1_COST if layer == "li1" else MET1_COST) * used)
            for point in self.met1:
                key = self.canonical(net, "via", (point,))
                if key in self.literals:
                    continue
                below, above = self.node(net, "li1", point), self.node(net, "met1", point)
                if below is None or above is None:
                    continue
                used = model.new_bool_var(f"v_{key}")
                model.add_implication(used, below)
                model.add_implication(used, above)
                self.literals[key] = used
                cost.append(VIA_COST * used)

            # Contacts are joined on li1 already
            for group in self.layout.terminals[net]:
                for a, b in zip(group, group[1:]):
                    model.add(self.edge(net, "li1", min(a, b), max(a, b)) == 1)
            if net in self.access:
                landing = self.via(net, self.access[net])
                if landing is None:
                    raise SynthesisError(f"{self.circuit.name}: no mcon fits over the pin of {net}")
                model.add(landing == 1)

        # One net a point on each layer
        for layer, points in (("li1", self.li1), ("met1", self.met1)):
            for point in sorted(points):
                users = {id(lit): lit for lit in (self.node(net, layer, point) for net in self.nets)
                         if lit is not None}
                if len(users) > 1:
                    model.add_at_most_one(users.values())

        # mcons on vertically adjacent points would be 0.17 um apart (ct.2 asks 0.19)
        for (i, j) in sorted(self.met1):
            if (i, j + 1) in self.met1:
                stacked = {id(lit): lit for net in self.nets for point in ((i, j), (i, j + 1))
                           if (lit := self.via(net, point)) is not None}
                if len(stacked) > 1:
                    model.add_at_most_one(stacked.values())

        for net in self.flow_nets():
            self._flow(net)
        model.minimize(sum(cost))

    def _arcs(self, net):
        arcs = []
        for layer, points in (("li1", self.li1), ("met1", self.met1)):
            own = {p for p in points if self.node(net, layer, p) is not None}
            for a, b in _neighbours(own):
                used = self.edge(net, layer, a, b)
                if used is not None:
                    arcs.append(((layer, a), (layer, b), used))
        for point in self.met1:
            used = self.via(net, point)
            if used is not None:
                arcs.append((("li1", point), ("met1", point), used))
        return arcs

    def _flow(self, net):
        """An integer flow from the first terminal to each of the others."""
        groups = self.layout.terminals[net]
        demand = len(groups) - 1
        balance = {}
        for head, tail, used in self._arcs(net):
            for source, target in ((head, tail), (tail, head)):
                flow = self.model.new_int_var(0, demand, f"f_{net}_{source}_{target}")
                self.flows[net, source, target] = flow
                self.model.add(flow <= demand * used)
                balance.setdefault(source, []).append(-flow)
                balance.setdefault(target, []).append(flow)
        sinks = {("li1", group[0]): 1 for group in groups[1:]}
        root = ("li1", groups[0][0])
        for key in list(sinks) + [root]:
            if key not in balance:
                raise SynthesisError(f"{self.circuit.name}: terminal {key[1]} of {net} has no way out")
        for key, terms in balance.items():
            need = -demand if key == root else sinks.get(key, 0)
            self.model.add(sum(terms) == need)

    # Start from a greedy route

    def hint(self):
        """Route the nets one by one on shortest paths and hand the result to the solver.

        The solver finds a first solution of a crossing-heavy cell slowly, and a
        greedy tree that honours the image rules gives it one at once. Returns
        the net order that routed, or None when no order did.
        """
        flows = self.flow_nets()
        crossing = [net for net in flows if len(self.regions[net][0]) == ROWS]
        orders = [sorted(flows, key=lambda net: (net not in crossing, -len(self.layout.terminals[net]), net))]
        orders += [orders[0][k:] + orders[0][:k] for k in range(1, len(flows))]
        for order in orders:
            trees, failed = self._greedy(order)
            if failed is None:
                self._apply(trees)
                return " ".join(order)

        # Then move the net that found no path to the front, a fixed number of times
        order, seen, best = list(orders[0]), set(), {}
        for _ in range(PROMOTIONS * len(flows)):
            trees, failed = self._greedy(order)
            if failed is None:
                self._apply(trees)
                return " ".join(order)
            if len(trees) > len(best):
                best = trees
            order = [failed] + [net for net in order if net != failed]
            if tuple(order) in seen:
                break
            seen.add(tuple(order))

        # The nets that did route still guide the solver
        if best:
            self._apply(best)
        return None

    def _partner(self, net, layer, point):
        """The mapped net and image point that share this point's variable, or None."""
        key = (net, layer, point)
        if key not in self.partners:
            image = (self.netmap(net), layer, self.layout.image(point))
            shared = self.canonical(*image[:2], (image[2],)) == self.canonical(net, layer, (point,))
            self.partners[key] = image if shared else None
        return self.partners[key]

    def _greedy(self, order):
        taken = {}
        vias = set()
        trees = {}

        def claim(net, nodes, links):
            for layer, point in nodes:
                for owner, _, where in filter(None, ((net, layer, point), self._partner(net, layer, point))):
                    taken[layer, where] = owner
            for (layer_a, a), (layer_b, _) in links:
                if layer_a != layer_b:
                    vias.update(where for _, _, where in filter(None, ((net, "via", a), self._partner(net, "via", a))))

        for net in order:
            groups = self.layout.terminals[net]
            start = {("li1", point) for point in groups[0]}
            first = [(("li1", a), ("li1", b)) for a, b in zip(groups[0], groups[0][1:])]
            if net in self.access:
                point = self.access[net]
                if self._crowded(net, point, vias) or not self._usable(net, "met1", point, taken):
                    return trees, net
                start.add(("met1", point))
                first.append((("li1", point), ("met1", point)))
            claim(net, start, first)
            nodes, links = set(start), list(first)
            for group in sorted(groups[1:], key=lambda g: min(abs(g[0][0] - q[1][0]) for q in nodes)):
                path = self._path(net, nodes, {("li1", p) for p in group}, taken, vias)
                if path is None:
                    return trees, net
                added = {node for link in path for node in link} | {("li1", p) for p in group}
                chain = [(("li1", a), ("li1", b)) for a, b in zip(group, group[1:])]
                claim(net, added, path + chain)
                nodes |= added
                links += path + chain
            trees[net] = (nodes, links)
        return trees, None

    def _usable(self, net, layer, point, taken):
        if self.node(net, layer, point) is None:
            return False
        return all(taken.get((layer, where), owner) == owner
                   for owner, _, where in filter(None, ((net, layer, point), self._partner(net, layer, point))))

    def _path(self, net, sources, targets, taken, vias):
        """Cheapest path from a tree to a terminal group (Dijkstra)."""
        best = {node: 0 for node in sources}
        heap = [(0, node) for node in sorted(sources)]
        back = {}
        while heap:
            cost, current = heapq.heappop(heap)
            if cost > best.get(current, cost):
                continue
            if current in targets:
                path = []
                while current in back:
                    previous = back[current]
                    path.append((previous, current))
                    current = previous
                return path
            layer, (i, j) = current
            steps = [((layer, q), LI1_COST if layer == "li1" else MET1_COST)
                     for q in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1))
                     if self.edge(net, layer, min((i, j), q), max((i, j), q)) is not None]
            other = "met1" if layer == "li1" else "li1"
            if self.via(net, (i, j)) is not None and not self._crowded(net, (i, j), vias):
                steps.append(((other, (i, j)), VIA_COST))
            for node, step in steps:
                if not self._usable(net, node[0], node[1], {} if node in targets else taken):
                    continue
                if cost + step < best.get(node, cost + step + 1):
                    best[node] = cost + step
                    back[node] = current
                    heapq.heappush(heap, (cost + step, node))
        return None

    def _crowded(self, net, point, vias):
        """An mcon here, or at its image, would sit right above or below another."""
        places = [point]
        partner = self._partner(net, "via", point)
        if partner:
            places.append(partner[2])
        return any((i, j + step) in vias for i, j in places for step in (-1, 1))

    def _apply(self, trees):
        """Hint every literal of the model, and the flow along each tree."""
        used = set()
        routed = set(trees) | {self.netmap(net) for net in trees}
        for net, (nodes, links) in trees.items():
            for layer, point in nodes:
                used.add(id(self.node(net, layer, point)))
            for (layer_a, a), (layer_b, b) in links:
                literal = self.via(net, a) if layer_a != layer_b else self.edge(net, layer_a, min(a, b), max(a, b))
                used.add(id(literal))
        for key, literal in self.literals.items():
            if key[0] in routed:
                self.model.add_hint(literal, id(literal) in used)

        # Flow: each arc carries the sinks below it in the tree
        for net, (nodes, links) in trees.items():
            groups = self.layout.terminals[net]
            sinks = {("li1", group[0]) for group in groups[1:]}
            adjacent = {}
            for a, b in links:
                adjacent.setdefault(a, []).append(b)
                adjacent.setdefault(b, []).append(a)
            root = ("li1", groups[0][0])
            parent, order = {root: None}, [root]
            for node in order:
                for other in sorted(adjacent.get(node, [])):
                    if other not in parent:
                        parent[other] = node
                        order.append(other)
            below = {node: int(node in sinks) for node in order}
            for node in reversed(order[1:]):
                below[parent[node]] += below[node]
            carried = {(parent[node], node): below[node] for node in order[1:]}
            for (_, source, target), flow in ((key, flow) for key, flow in self.flows.items() if key[0] == net):
                self.model.add_hint(flow, carried.get((source, target), 0))

    def solve(self):
        self.build()
        self.hinted = self.hint()

        # A complete greedy route is checked against the whole model and taken as it is.
        # Within 2 deterministic seconds the search never shortened one, while its wall
        # time was 10 to 15 times that.
        engine = solver(self.settings, self.settings.routing_limit)
        engine.parameters.stop_after_first_solution = bool(self.hinted)
        status = solve(self.model, engine, self.circuit.name, self.layout.width, "routing")
        wires = {"li1": [], "met1": [], "via": []}
        points = set()
        flows = self.flow_nets()
        for net in flows:
            links = [(head, tail, used) for head, tail, used in self._arcs(net) if engine.value(used)]
            tree = _tree(self.circuit.name, net, links, self.layout.terminals[net], self.access.get(net))
            image = self.netmap(net)
            copies = [(net, lambda p: p)]
            if image not in flows and image in self.nets:
                copies.append((image, self.layout.image))
            for owner, place in copies:
                for (layer_a, a), (layer_b, b) in tree:
                    a, b = place(a), place(b)
                    if layer_a != layer_b:
                        wires["via"].append((owner, a))
                    else:
                        wires[layer_a].append((owner, min(a, b), max(a, b)))
                    points.update(((owner, layer_a, a), (owner, layer_b, b)))
        wires["access"] = sorted((net, point) for net, point in self.access.items())
        result = figures(self.model, engine, status)
        result.update({"hint": self.hinted, "objective": int(engine.objective_value),
                       "li1_segments": len(wires["li1"]),
                       "met1_segments": len(wires["met1"]), "vias": len(wires["via"])})
        return wires, points, result


def _tree(cell, net, links, groups, access=None):
    """The used links that a tree over the terminals needs; a feasible solution may hold more."""
    adjacent = {}
    for head, tail, _ in links:
        adjacent.setdefault(head, []).append((tail, (head, tail)))
        adjacent.setdefault(tail, []).append((head, (head, tail)))
    fixed = {("li1", point) for group in groups for point in group}
    if access is not None:
        fixed.add(("met1", access))

    # Breadth-first spanning tree from the first terminal
    root = ("li1", groups[0][0])
    seen, tree, queue = {root}, [], [root]
    while queue:
        current = queue.pop(0)
        for other, link in sorted(adjacent.get(current, []), key=lambda item: item[0]):
            if other not in seen:
                seen.add(other)
                tree.append(link)
                queue.append(other)
    missing = [group[0] for group in groups if ("li1", group[0]) not in seen]
    if missing:
        raise SynthesisError(f"{cell}: routing left {net} open at {missing}")

    # Drop dead ends that lead to no terminal
    while True:
        degree = {}
        for head, tail in tree:
            degree[head] = degree.get(head, 0) + 1
            degree[tail] = degree.get(tail, 0) + 1
        leaves = {point for point, count in degree.items() if count == 1 and point not in fixed}
        if not leaves:
            return tree
        tree = [link for link in tree if link[0] not in leaves and link[1] not in leaves]


def route(circuit, layout, netmap, settings, unmatched=()):
    return Router(circuit, layout, netmap, settings, unmatched).solve()
