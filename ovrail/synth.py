"""In-cell placement and routing with CP-SAT"""

import itertools
from collections import Counter
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from .pcells import licon_stack
from .plan import Column, Plan, Strip
from .tech import CELL_HEIGHT, ROW_HEIGHT, SITE_WIDTH, snap

# Track grid of the hd li1 layer; rows of the bottom half, mirrored in the top
ROWS = 16
NFET_ROWS = (1, 2)
PAD_ROW = 3
PFET_ROWS = (4, 5, 6)
CROSS_ROWS = (7, 8)
MET1_ROWS = tuple(j for j in range(ROWS) if j not in (0, 7, 8, 15))
LI1_ROWS = tuple(range(1, ROWS - 1))

# Diffusion edges of the template: the nfet ends 0.215 um below the pad
# licons and the pfet starts 0.235 um above them (licon.14, licon.9)
NFET_TOP = 0.89
PFET_BOTTOM = 1.51
ENDCAP = 0.13
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
LI1_COST = 1
MET1_COST = 1
VIA_COST = 3


class SynthesisError(ValueError):
    """A cell that the synthesiser cannot lay out."""


class Infeasible(SynthesisError):
    """The model has no solution at this width."""


class Unknown(SynthesisError):
    """The deterministic limit ran out before a solution was found."""


@dataclass
class Settings:
    seed: int = 1
    placement_limit: float = 20.0     # deterministic seconds
    routing_limit: float = 2.0
    extra_sites: int = 4              # widths tried past the narrowest placement
    margin: int = 2                   # tracks a net may stray beyond its terminals


@dataclass
class Report:
    cell: str
    width_sites: int = 0
    placement: dict = field(default_factory=dict)
    routing: dict = field(default_factory=dict)


def track_x(i):
    return snap(SITE_WIDTH / 2 + SITE_WIDTH * i)


def row_y(j):
    return snap(0.17 + 0.34 * j)


def mirror_row(j, top):
    return ROWS - 1 - j if top else j


def _solver(settings, limit):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = settings.seed
    solver.parameters.max_deterministic_time = limit
    return solver


def _figures(model, solver, status):
    return {"variables": len(model.proto.variables), "constraints": len(model.proto.constraints),
            "deterministic_s": round(solver.deterministic_time, 3), "status": solver.status_name(status)}


def _solve(model, solver, cell, width, stage):
    status = solver.solve(model)
    if status == cp_model.INFEASIBLE:
        raise Infeasible(f"{cell}: {stage} is infeasible at a width of {width} sites")
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise Unknown(f"{cell}: {stage} at a width of {width} sites found no solution within "
                      f"{solver.parameters.max_deterministic_time} deterministic seconds ({solver.status_name(status)})")
    return status


# Placement

def _branches(circuit):
    """The false branch's devices with their counterparts in the true branch."""
    pairs = []
    for device in circuit.devices.values():
        if device.branch is None:
            raise SynthesisError(f"{circuit.name}: device {device.name} belongs to no branch (_t or _f)")
        if device.branch == "f":
            twin = twin_name(device.name)
            if twin not in circuit.devices:
                raise SynthesisError(f"{circuit.name}: {device.name} has no counterpart {twin}")
            pairs.append((device, circuit.devices[twin]))
    # The template draws one width and length a diffusion row
    for kind in ("n", "p"):
        sizes = Counter((d.w, d.l) for d in circuit.devices.values() if d.kind == kind)
        if len(sizes) > 1:
            first = sizes.most_common(1)[0][0]
            odd = sorted(d.name for d in circuit.devices.values() if d.kind == kind and (d.w, d.l) != first)
            device = circuit.devices[odd[0]]
            raise SynthesisError(f"{circuit.name}: {device.name} is W {device.w} L {device.l} um, other "
                                 f"{kind}fets W {first[0]} L {first[1]} um; the template draws one size a row")

    paired = {d.name for pair in pairs for d in pair}
    alone = sorted(set(circuit.devices) - paired)
    if alone:
        wanted = [twin_name(name) for name in alone]
        raise SynthesisError(f"{circuit.name}: {alone} lack their counterparts {wanted} in the other branch")
    return pairs


def _series_nodes(circuit, half_devices):
    """Nets between exactly two diffusion terminals and nothing else, which need no contact."""
    uses = {}
    for device in half_devices:
        for net in (device.drain, device.source):
            uses.setdefault(net, []).append(device)
        uses.setdefault(device.gate, []).append(None)
    return {net for net, users in uses.items()
            if net not in circuit.ports and len(users) == 2 and None not in users
            and users[0].kind == users[1].kind}


def place(circuit, width, settings):
    """Gate tracks and orientations of the false branch; the true branch mirrors them.

    Returns {device: (gate track, flipped)} for both branches, the narrowest
    width in sites, the solver's figures and the series nodes of both halves.
    """
    pairs = _branches(circuit)
    twins = {false.name: true for false, true in pairs}
    devices = [false for false, _ in pairs]
    series = _series_nodes(circuit, devices)
    model = cp_model.CpModel()
    track = {d.name: model.new_int_var(2, width - 3, f"t_{d.name}") for d in devices}
    flip = {d.name: model.new_bool_var(f"flip_{d.name}") for d in devices}
    shares = {}

    def sides(device, flipped):
        return (device.source, device.drain) if flipped else (device.drain, device.source)

    def literal(device, flipped):
        return flip[device.name] if flipped else flip[device.name].Not()

    for a, b in itertools.combinations(devices, 2):
        ta, tb = track[a.name], track[b.name]

        # Gate columns: a pfet and an nfet share one only with one gate net in both halves
        apart = model.new_bool_var(f"apart_{a.name}_{b.name}")
        if a.kind != b.kind and a.gate == b.gate and twins[a.name].gate == twins[b.name].gate:
            model.add(ta == tb).only_enforce_if(apart.Not())
        else:
            model.add(apart == 1)
        left = model.new_bool_var(f"left_{a.name}_{b.name}")
        model.add(tb - ta >= 2).only_enforce_if([apart, left])
        model.add(ta - tb >= 2).only_enforce_if([apart, left.Not()])
        if a.kind != b.kind:
            continue

        # Diffusion of one strip: shared two tracks apart, broken at four or more
        for first, second, order in ((a, b, left), (b, a, left.Not())):
            share = model.new_bool_var(f"share_{first.name}_{second.name}")
            gap = track[second.name] - track[first.name]
            model.add(gap == 2).only_enforce_if(share)
            model.add(gap >= 4).only_enforce_if([order, share.Not()])
            model.add_implication(share, order)
            for f1, f2 in itertools.product((False, True), repeat=2):
                joins = all(sides(x, f1)[1] == sides(y, f2)[0]
                            for x, y in ((first, second), (twins[first.name], twins[second.name])))
                if not joins:
                    model.add_bool_or([share.Not(), literal(first, f1).Not(), literal(second, f2).Not()])
            shares[first.name, second.name] = share

    # Series nodes need no contact, so their two devices must share diffusion
    for net in sorted(series):
        a, b = [d for d in devices if net in (d.drain, d.source)]
        model.add_bool_or([shares[a.name, b.name], shares[b.name, a.name]])

    # Narrowest placement
    right = model.new_int_var(2, width - 3, "right")
    model.add_max_equality(right, list(track.values()))
    model.minimize(right)
    solver = _solver(settings, settings.placement_limit)
    status = _solve(model, solver, circuit.name, width, "placement")
    placed = {}
    for false, true in pairs:
        placed[false.name] = placed[true.name] = (solver.value(track[false.name]),
                                                  bool(solver.value(flip[false.name])))
    series |= {twin_name(net) for net in series}
    return placed, solver.value(right) + 3, _figures(model, solver, status), series


def twin_name(name):
    """The counterpart of a device or internal net in the other branch."""
    for ours, theirs in (("_f", "_t"), ("_t", "_f")):
        if name.endswith(ours):
            return name[: -len(ours)] + theirs
    return name


# Terminals

@dataclass
class Layout:
    """A placed cell: strips, gate pads, supply drops and the terminals to route."""

    width: int
    strips: list = field(default_factory=list)      # (half, kind, [Column])
    pads: dict = field(default_factory=dict)        # (track, row) -> gate net
    gates: list = field(default_factory=list)       # (half, track, kind, device)
    contacts: dict = field(default_factory=dict)    # (track, row) -> net, li1 over a contact
    drops: list = field(default_factory=list)       # (track, half, net)
    terminals: dict = field(default_factory=dict)   # net -> [[(track, row), ...], ...]
    ties: list = field(default_factory=list)        # (track, half) of gate columns tied to VGND


def terminals(circuit, placed, series, width):
    """Contacts, pads and supply drops of a placement."""
    layout = Layout(width)
    for half, top in (("f", False), ("t", True)):
        for kind in ("n", "p"):
            devices = sorted((d for d in circuit.devices.values() if d.branch == half and d.kind == kind),
                             key=lambda d: placed[d.name][0])
            if not devices:
                continue
            positions = {}
            for device in devices:
                gate_track, flipped = placed[device.name]
                left, right = (device.source, device.drain) if flipped else (device.drain, device.source)
                for track, net in ((gate_track - 1, left), (gate_track + 1, right)):
                    if positions.setdefault(track, net) != net:
                        raise SynthesisError(f"{circuit.name}: track {track} joins {positions[track]} and {net}")
                layout.gates.append((half, gate_track, kind, device))

            # Strips break where no gate lies between two contacts
            gates = {placed[d.name][0]: d for d in devices}
            strip = []
            for track in sorted(positions):
                if strip and track - 1 not in gates:
                    layout.strips.append((half, kind, strip))
                    strip = []
                if strip:
                    strip.append(Column(track_x(track - 1), "gate", device=gates[track - 1].name))
                net = positions[track]
                strip.append(Column(track_x(track), "node" if net in series else "contact", net))
            layout.strips.append((half, kind, strip))

            # li1 over contacts, and their supply drops
            rows = NFET_ROWS if kind == "n" else PFET_ROWS
            for track, net in positions.items():
                if net in series:
                    continue
                points = [(track, mirror_row(j, top)) for j in rows]
                for point in points:
                    layout.contacts[point] = net
                if net in SUPPLIES:
                    layout.drops.append((track, half, net))
                else:
                    layout.terminals.setdefault(net, []).append(points)

        # One pad a gate column
        for _, track, _, device in [g for g in layout.gates if g[0] == half]:
            point = (track, mirror_row(PAD_ROW, top))
            if layout.pads.get(point, device.gate) != device.gate:
                raise SynthesisError(f"{circuit.name}: two gate nets meet in column {track}")
            if point in layout.pads:
                continue
            layout.pads[point] = device.gate

            # A gate tied low drops from its pad straight to the VGND rail over its own column
            if device.gate == "VGND":
                for j in NFET_ROWS:
                    below = (track, mirror_row(j, top))
                    if layout.contacts.setdefault(below, "VGND") != "VGND":
                        raise SynthesisError(f"{circuit.name}: the tie of {device.name} meets "
                                             f"{layout.contacts[below]} at track {track}")
                layout.ties.append((track, half))
            elif device.gate in SUPPLIES:
                raise SynthesisError(f"{circuit.name}: {device.name} has its gate on {device.gate}")
            else:
                layout.terminals.setdefault(device.gate, []).append([point])
    return layout


# Routing

def _grid(width):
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


def route(circuit, layout, settings):
    """li1 and met1 wires on the track grid, one Boolean a segment and net."""
    li1, met1 = _grid(layout.width)
    fixed = dict(layout.contacts)
    fixed.update(layout.pads)
    for track, half, net in layout.drops:
        if net == "VPWR":
            for j in CROSS_ROWS:
                fixed[(track, j)] = net
    nets = sorted(net for net, groups in layout.terminals.items() if len(groups) > 1)
    for net, groups in layout.terminals.items():
        if len(groups) == 1 and net not in circuit.ports:
            raise SynthesisError(f"{circuit.name}: net {net} reaches only one terminal")

    model = cp_model.CpModel()
    node, edge, via, cost = {}, {}, {}, []
    for net in nets:
        # Route each net in its own half, or both where it crosses, near its terminals
        rows = {row for group in layout.terminals[net] for (_, row) in group}
        tracks = {track for group in layout.terminals[net] for (track, _) in group}
        if max(rows) < ROWS // 2:
            region = range(0, ROWS // 2)
        elif min(rows) >= ROWS // 2:
            region = range(ROWS // 2, ROWS)
        else:
            region = range(ROWS)
        span = range(min(tracks) - settings.margin, max(tracks) + settings.margin + 1)
        for layer, points in (("li1", li1), ("met1", met1)):
            for point in points:
                if point[1] not in region or point[0] not in span:
                    continue
                owner = fixed.get(point) if layer == "li1" else None
                if owner is not None and owner != net:
                    continue
                node[net, layer, point] = model.new_bool_var(f"n_{net}_{layer}_{point}")
                if owner == net:
                    model.add(node[net, layer, point] == 1)
            layer_points = {p for (n, l, p) in node if n == net and l == layer}
            for a, b in _neighbours(layer_points):
                used = model.new_bool_var(f"e_{net}_{layer}_{a}_{b}")
                model.add_implication(used, node[net, layer, a])
                model.add_implication(used, node[net, layer, b])
                edge[net, layer, a, b] = used
                cost.append((LI1_COST if layer == "li1" else MET1_COST) * used)
        for point in met1:
            if (net, "li1", point) in node and (net, "met1", point) in node:
                used = model.new_bool_var(f"v_{net}_{point}")
                model.add_implication(used, node[net, "li1", point])
                model.add_implication(used, node[net, "met1", point])
                via[net, point] = used
                cost.append(VIA_COST * used)

        # Contacts are joined on li1 already
        for group in layout.terminals[net]:
            for a, b in zip(group, group[1:]):
                model.add(edge[net, "li1", min(a, b), max(a, b)] == 1)

    # One net a point on each layer
    for layer, points in (("li1", li1), ("met1", met1)):
        for point in points:
            users = [node[net, layer, point] for net in nets if (net, layer, point) in node]
            if len(users) > 1:
                model.add_at_most_one(users)

    # mcons on vertically adjacent points would be 0.17 um apart (ct.2 asks 0.19)
    for (i, j) in met1:
        if (i, j + 1) in met1:
            stacked = [v for (net, point), v in via.items() if point in ((i, j), (i, j + 1))]
            if len(stacked) > 1:
                model.add_at_most_one(stacked)

    # Connect every terminal to the first with a flow
    for net in nets:
        groups = layout.terminals[net]
        demand = len(groups) - 1
        balance = {}
        arcs = [((net, layer, a), (net, layer, b), used) for (n, layer, a, b), used in edge.items() if n == net]
        arcs += [((net, "li1", p), (net, "met1", p), used) for (n, p), used in via.items() if n == net]
        for head, tail, used in arcs:
            for source, target in ((head, tail), (tail, head)):
                flow = model.new_int_var(0, demand, f"f_{source}_{target}")
                model.add(flow <= demand * used)
                balance.setdefault(source, []).append(-flow)
                balance.setdefault(target, []).append(flow)
        sinks = {(net, "li1", group[0]): 1 for group in groups[1:]}
        root = (net, "li1", groups[0][0])
        for key, terms in balance.items():
            need = -demand if key == root else sinks.get(key, 0)
            model.add(sum(terms) == need)
        for key in list(sinks) + [root]:
            if key not in balance:
                raise SynthesisError(f"{circuit.name}: terminal {key[2]} of {net} has no way out")

    model.minimize(sum(cost))
    solver = _solver(settings, settings.routing_limit)
    status = _solve(model, solver, circuit.name, layout.width, "routing")
    links = [((net, layer, a), (net, layer, b), layer) for (net, layer, a, b), used in edge.items()
             if solver.value(used)]
    links += [((net, "li1", p), (net, "met1", p), "via") for (net, p), used in via.items() if solver.value(used)]
    wires = {"li1": [], "met1": [], "via": []}
    points = set()
    for net in nets:
        keep = _tree(circuit.name, net, [link for link in links if link[0][0] == net], layout.terminals[net])
        for head, tail, kind in keep:
            if kind == "via":
                wires["via"].append((net, head[2]))
            else:
                wires[kind].append((net, head[2], tail[2]))
            points.update((head, tail))
    figures = _figures(model, solver, status)
    figures.update({"objective": int(solver.objective_value), "li1_segments": len(wires["li1"]),
                    "met1_segments": len(wires["met1"]), "vias": len(wires["via"])})
    return wires, points, figures


def _tree(cell, net, links, groups):
    """The used links that a tree over the terminals needs; a feasible solution may hold more."""
    adjacent = {}
    for link in links:
        head, tail, _ = link
        adjacent.setdefault(head, []).append((tail, link))
        adjacent.setdefault(tail, []).append((head, link))
    fixed = {(net, "li1", point) for group in groups for point in group}

    # Breadth-first spanning tree from the first terminal
    root = (net, "li1", groups[0][0])
    seen, tree, queue = {root}, [], [root]
    while queue:
        current = queue.pop(0)
        for other, link in sorted(adjacent.get(current, []), key=lambda item: str(item[0])):
            if other not in seen:
                seen.add(other)
                tree.append(link)
                queue.append(other)
    missing = [group[0] for group in groups if (net, "li1", group[0]) not in seen]
    if missing:
        raise SynthesisError(f"{cell}: routing left {net} open at {missing}")

    # Drop dead ends that lead to no terminal
    while True:
        degree = {}
        for head, tail, _ in tree:
            degree[head] = degree.get(head, 0) + 1
            degree[tail] = degree.get(tail, 0) + 1
        leaves = {point for point, count in degree.items() if count == 1 and point not in fixed}
        if not leaves:
            return tree
        tree = [link for link in tree if link[0] not in leaves and link[1] not in leaves]


# Drawing plan

def _box(point, half_x, half_y):
    x, y = track_x(point[0]), row_y(point[1])
    return (snap(x - half_x), snap(y - half_y), snap(x + half_x), snap(y + half_y))


def to_plan(circuit, layout, wires, points):
    """A plan for ovrail.draw from a placement and its routes."""
    plan = Plan(circuit.name, snap(layout.width * SITE_WIDTH))
    sizes = {d.kind: (d.w, d.l) for d in circuit.devices.values()}

    # Diffusion strips, with the li1 over each contact column
    for half, kind, columns in layout.strips:
        top = half == "t"
        w, l = sizes[kind]
        y0 = PFET_BOTTOM if kind == "p" else snap(NFET_TOP - w)
        if top:
            y0 = snap(CELL_HEIGHT - y0 - w)
        plan.strips.append(Strip(kind, y0, w, l, columns))
        rows = PFET_ROWS if kind == "p" else NFET_ROWS
        licons = licon_stack(PFET_BOTTOM if kind == "p" else snap(NFET_TOP - w),
                             (PFET_BOTTOM + w) if kind == "p" else NFET_TOP, 0.06)
        if licons[0] - 0.085 - 0.08 < row_y(rows[0]) - 0.085 - 1e-9 or \
                licons[-1] + 0.085 + 0.08 > row_y(rows[-1]) + 0.085 + 1e-9:
            raise SynthesisError(f"{circuit.name}: a {kind}fet of W {w} um does not fit its contact rows")

    for point, net in layout.contacts.items():
        plan.li1.append((_box(point, 0.085, 0.085), net))

    # Gate lines from each diffusion to its column's pad
    for half, track, kind, device in layout.gates:
        top = half == "t"
        x = track_x(track)
        if kind == "n":
            span = (snap(NFET_TOP - device.w) - ENDCAP, row_y(PAD_ROW))
        else:
            span = (row_y(PAD_ROW), PFET_BOTTOM + device.w + ENDCAP)
        y0, y1 = span
        if top:
            y0, y1 = snap(CELL_HEIGHT - y1), snap(CELL_HEIGHT - y0)
        plan.poly.append(((snap(x - device.l / 2), y0, snap(x + device.l / 2), y1), device.gate))
    for (track, row), net in layout.pads.items():
        plan.poly_contacts.append((track_x(track), row_y(row), net, False))

    # Supply drops to the rails
    for track, half, net in layout.drops:
        top = half == "t"
        if net == "VPWR":
            start = row_y(mirror_row(PFET_ROWS[-1], top))
            plan.rail_drops.append((track_x(track), start, ROW_HEIGHT, net))
        else:
            start = row_y(mirror_row(NFET_ROWS[0], top))
            plan.rail_drops.append((track_x(track), start, CELL_HEIGHT if top else 0.0, net))

    for track, half in layout.ties:
        top = half == "t"
        pad, low = row_y(mirror_row(PAD_ROW, top)), row_y(mirror_row(NFET_ROWS[0], top))
        plan.li1.append(((snap(track_x(track) - 0.085), min(pad, low), snap(track_x(track) + 0.085), max(pad, low)), "VGND"))
        plan.rail_drops.append((track_x(track), low, CELL_HEIGHT if top else 0.0, "VGND"))

    # Routed li1 and met1
    for net, layer, point in sorted(points):
        if layer == "li1":
            plan.li1.append((_box(point, 0.085, 0.085), net))
    for net, a, b in wires["li1"]:
        (x0, y0), (x1, y1) = (track_x(a[0]), row_y(a[1])), (track_x(b[0]), row_y(b[1]))
        plan.li1.append(((x0 - 0.085, y0 - 0.085, x1 + 0.085, y1 + 0.085), net))
    for net, a, b in wires["met1"]:
        (x0, y0), (x1, y1) = (track_x(a[0]), row_y(a[1])), (track_x(b[0]), row_y(b[1]))
        plan.met1.append(((x0 - 0.07, y0 - 0.07, x1 + 0.07, y1 + 0.07), net))
    for net, point in wires["via"]:
        plan.mcons.append((track_x(point[0]), row_y(point[1]), net))
        plan.met1.append((_box(point, 0.145, 0.115), net))

    # A pin label on each port's first terminal
    for net in circuit.ports:
        if net in SUPPLIES:
            continue
        group = layout.terminals.get(net)
        if not group:
            raise SynthesisError(f"{circuit.name}: port {net} reaches no device")
        plan.pins[net] = [_box(group[0][0], 0.085, 0.085)]
    return plan


# Cells without devices

def _ties(circuit):
    """A tap cell: substrate ties by both VGND rails and an n-well tie across the middle."""
    if set(circuit.ports) != {"VPWR", "VGND"}:
        raise SynthesisError(f"{circuit.name}: a cell without devices must be a tap (VPWR, VGND)")
    width = SITE_WIDTH
    plan = Plan(circuit.name, width, taps=True)
    x = snap(width / 2)
    for top in (False, True):
        y0, y1 = sorted((snap(CELL_HEIGHT - 0.33) if top else 0.33, snap(CELL_HEIGHT - 0.85) if top else 0.85))
        plan.tap_strips.append(("substrate", x, y0, y1, "VGND"))
        plan.rail_drops.append((x, snap((y0 + y1) / 2), CELL_HEIGHT if top else 0.0, "VGND"))
    plan.tap_strips.append(("well", x, 1.52, snap(CELL_HEIGHT - 1.52), "VPWR"))
    plan.rail_drops.append((x, ROW_HEIGHT, ROW_HEIGHT, "VPWR"))
    plan.li1.append(((0.0, snap(ROW_HEIGHT - 0.085), width, snap(ROW_HEIGHT + 0.085)), "VPWR"))
    return plan


def synthesise(circuit, settings=None, width=None):
    """Place and route a cell; the narrowest width that routes, or the given one."""
    settings = settings or Settings()
    report = Report(circuit.name)
    if not circuit.devices:
        report.width_sites = 1
        return _ties(circuit), report

    placed, narrowest, report.placement, series = place(circuit, width or 64, settings)
    if width is not None and narrowest > width:
        raise Infeasible(f"{circuit.name}: placement is infeasible at a width of {width} sites")
    widths = [width] if width else range(narrowest, narrowest + settings.extra_sites + 1)
    failures = []
    for sites in widths:
        layout = terminals(circuit, placed, series, sites)
        try:
            wires, points, report.routing = route(circuit, layout, settings)
        except Infeasible as error:
            failures.append(str(error))
            continue
        report.width_sites = sites
        return to_plan(circuit, layout, wires, points), report
    raise Infeasible("; ".join(failures))
