"""Device placement at the point image"""

import hashlib
import itertools
import json
import os
from collections import Counter
from dataclasses import dataclass, field
from importlib import metadata
from pathlib import Path

from ortools.sat.python import cp_model

from .symmetry import SUPPLIES, is_tie

# Track grid of the hd li1 layer: rows of the false (bottom) half, whose
# point image about the cell centre gives the true (top) half
ROWS = 16
NFET_ROWS = (1, 2)
PAD_ROW = 3
PFET_ROWS = (4, 5, 6)
CROSS_ROWS = (7, 8)
FIRST_GATE = 2


class SynthesisError(ValueError):
    """A cell that the synthesiser cannot lay out."""


class Infeasible(SynthesisError):
    """The model has no solution at this width."""


class Unknown(SynthesisError):
    """The deterministic limit ran out before a solution was found."""


class Solver:
    """CP-SAT on one worker with a fixed seed and a deterministic limit.

    With a cache folder set, a model that was solved before with the same
    parameters and solver version takes the stored answer, which is the
    answer the solver gives for it again. A fault build whose patch leaves a
    model unchanged then skips that solve.
    """

    cache = None

    def __init__(self, settings, limit):
        self.engine = cp_model.CpSolver()
        self.parameters = self.engine.parameters
        self.parameters.num_workers = 1
        self.parameters.random_seed = settings.seed
        self.parameters.max_deterministic_time = limit
        self.solution, self.objective_value, self.deterministic_time = [], 0.0, 0.0

    def key(self, model):
        digest = hashlib.sha256()
        for part in (f"ortools {metadata.version('ortools')}", str(self.parameters), str(model.proto)):
            digest.update(part.encode())
            digest.update(b"\0")
        return digest.hexdigest()

    def solve(self, model):
        path = Path(self.cache) / "solves" / f"{self.key(model)}.json" if self.cache else None
        if path is not None and path.is_file():
            try:
                answer = json.loads(path.read_text())
                answer = {key: answer[key] for key in ("status", "solution", "objective", "deterministic_s")}
            except (ValueError, KeyError, TypeError) as error:
                raise RuntimeError(f"unreadable solver answer {path}: {error}") from None
        else:
            self.engine.solve(model)
            response = self.engine.response_proto
            answer = {"status": int(response.status), "solution": list(response.solution),
                      "objective": response.objective_value, "deterministic_s": response.deterministic_time}
            if path is not None:
                path.parent.mkdir(parents=True, exist_ok=True)
                partial = path.with_name(f"{path.stem}.{os.getpid()}.partial")
                partial.write_text(json.dumps(answer))
                partial.replace(path)
        self.solution = answer["solution"]
        self.objective_value = answer["objective"]
        self.deterministic_time = answer["deterministic_s"]
        return cp_model.CpSolverStatus(answer["status"])

    def value(self, variable):
        """A variable's value, or a negated literal's."""
        index = variable.index
        return self.solution[index] if index >= 0 else 1 - self.solution[-index - 1]

    @staticmethod
    def status_name(status):
        return cp_model.CpSolverStatus(status).name


def solver(settings, limit):
    return Solver(settings, limit)


def figures(model, engine, status):
    return {"variables": len(model.proto.variables), "constraints": len(model.proto.constraints),
            "deterministic_s": round(engine.deterministic_time, 3), "status": engine.status_name(status)}


def solve(model, engine, cell, width, stage):
    status = engine.solve(model)
    if status == cp_model.INFEASIBLE:
        raise Infeasible(f"{cell}: {stage} is infeasible at a width of {width} sites")
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise Unknown(f"{cell}: {stage} at a width of {width} sites found no solution within "
                      f"{engine.parameters.max_deterministic_time} deterministic seconds "
                      f"({engine.status_name(status)})")
    return status


def one_length_a_row(circuit):
    """Gates of one diffusion row sit at one pitch, so they share one length."""
    for kind in ("n", "p"):
        lengths = Counter(d.l for d in circuit.devices.values() if d.kind == kind)
        if len(lengths) > 1:
            first = lengths.most_common(1)[0][0]
            odd = sorted(d.name for d in circuit.devices.values() if d.kind == kind and d.l != first)
            device = circuit.devices[odd[0]]
            raise SynthesisError(f"{circuit.name}: {device.name} is L {device.l} um, other "
                                 f"{kind}fets L {first} um; the template draws one length a row")


def series_nodes(circuit, devices):
    """Nets between exactly two diffusion terminals and nothing else, which need no contact."""
    uses = {}
    for device in devices:
        for net in (device.drain, device.source):
            uses.setdefault(net, []).append(device)
        uses.setdefault(device.gate, []).append(None)
    return {net for net, users in uses.items()
            if net not in circuit.ports and len(users) == 2 and None not in users
            and users[0].kind == users[1].kind}


def place(circuit, pairs, width, settings):
    """Gate tracks and orientations of the true branch; the false branch is their point image.

    Returns {true device: (gate track, flipped)}, the narrowest width in
    sites, the solver's figures and the series nodes of the true branch.
    """
    one_length_a_row(circuit)
    twins = {true.name: false for true, false in pairs}
    devices = [true for true, _ in pairs]
    series = series_nodes(circuit, devices)
    model = cp_model.CpModel()
    last = width - 1 - FIRST_GATE
    track = {d.name: model.new_int_var(FIRST_GATE, last, f"t_{d.name}") for d in devices}
    flip = {d.name: model.new_bool_var(f"flip_{d.name}") for d in devices}
    shares, together = {}, {}

    def sides(device, flipped):
        return (device.source, device.drain) if flipped else (device.drain, device.source)

    def literal(device, flipped):
        return flip[device.name] if flipped else flip[device.name].Not()

    for a, b in itertools.combinations(devices, 2):
        ta, tb = track[a.name], track[b.name]

        # Gate columns: a pfet and an nfet share one only with one gate net in both branches
        apart = model.new_bool_var(f"apart_{a.name}_{b.name}")
        if a.kind != b.kind and a.gate == b.gate and twins[a.name].gate == twins[b.name].gate:
            model.add(ta == tb).only_enforce_if(apart.Not())
            together[a.name, b.name] = together[b.name, a.name] = apart.Not()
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
                if sides(first, f1)[1] != sides(second, f2)[0]:
                    model.add_bool_or([share.Not(), literal(first, f1).Not(), literal(second, f2).Not()])
            shares[first.name, second.name] = share

    # Series nodes need no contact, so their two devices must share diffusion
    for net in sorted(series):
        a, b = [d for d in devices if net in (d.drain, d.source)]
        model.add_bool_or([shares[a.name, b.name], shares[b.name, a.name]])

    # A tie wire runs down its own gate column, so it may cross only its own poly
    for device in devices:
        if not (is_tie(device.gate) or is_tie(twins[device.name].gate)):
            continue
        partners = [together[device.name, other.name] for other in devices
                    if (device.name, other.name) in together]
        if not partners:
            raise SynthesisError(f"{circuit.name}: tied device {device.name} has no device of the other "
                                 f"kind with the same ties to share its gate column")
        model.add_bool_or(partners)

    # Narrowest placement, then the shortest nets
    right = model.new_int_var(FIRST_GATE, last, "right")
    model.add_max_equality(right, list(track.values()))

    # A net that is its own image and reaches both halves can only be its own
    # image if it crosses the VPWR rail at the cell centre, so the cell gets a
    # centre column, and no pfet contact or tie takes it
    if own_images(pairs):
        centre = model.new_int_var(FIRST_GATE, last, "centre")
        model.add(2 * centre == right + FIRST_GATE)
        for device in devices:
            gate_track = track[device.name]
            if is_tie(device.gate) or is_tie(twins[device.name].gate):
                model.add(gate_track != centre)
            if device.kind != "p":
                continue
            for flipped in (False, True):
                for net, offset in zip(sides(device, flipped), (-1, 1)):
                    if net not in series:
                        model.add(gate_track + offset != centre).only_enforce_if(literal(device, flipped))

    spans = []
    for net in sorted(_signal_nets(devices)):
        # A net's terminals in the true half, and the image of its terminals in the false half
        where = [track[d.name] for d in devices if net in (d.gate, d.drain, d.source)]
        where += [right + FIRST_GATE - track[true.name] for true, false in pairs
                  if net in (false.gate, false.drain, false.source)]
        if len(where) < 2:
            continue
        high = model.new_int_var(FIRST_GATE, last, f"high_{net}")
        low = model.new_int_var(FIRST_GATE, last, f"low_{net}")
        model.add_max_equality(high, where)
        model.add_min_equality(low, where)
        spans.append(high - low)

    # Width first: the spans can never add up to one site's weight
    model.minimize(4 * len(devices) * width * right + sum(spans))
    engine = solver(settings, settings.placement_limit)
    status = solve(model, engine, circuit.name, width, "placement")
    placed = {d.name: (engine.value(track[d.name]), bool(engine.value(flip[d.name]))) for d in devices}
    result = figures(model, engine, status)

    # A limit that ends before the optimum leaves long nets: keep the width and shorten them
    if status != cp_model.OPTIMAL:
        model.add(right == engine.value(right))
        for device in devices:
            model.add_hint(track[device.name], placed[device.name][0])
            model.add_hint(flip[device.name], placed[device.name][1])
        model.minimize(sum(spans))
        before = engine.objective_value - 4 * len(devices) * width * engine.value(right)
        engine = solver(settings, settings.placement_limit)
        status = solve(model, engine, circuit.name, width, "placement")
        placed = {d.name: (engine.value(track[d.name]), bool(engine.value(flip[d.name]))) for d in devices}
        result["spans"] = {"before": int(before), **figures(model, engine, status),
                           "objective": int(engine.objective_value)}
    return placed, engine.value(right) + 1 + FIRST_GATE, result, series


def own_images(pairs):
    """Signal nets on the same terminal of a device and its counterpart."""
    nets = set()
    for true, false in pairs:
        for key in ("gate", "drain", "source"):
            if getattr(true, key) == getattr(false, key) and getattr(true, key) not in SUPPLIES:
                nets.add(getattr(true, key))
    return nets


def _signal_nets(devices):
    return {net for d in devices for net in (d.gate, d.drain, d.source) if net not in SUPPLIES}


# Terminals of both halves

@dataclass
class Layout:
    """A placed cell: strips, gate pads, supply drops, ties and the terminals to route."""

    width: int
    strips: list = field(default_factory=list)      # (half, kind, [(track, role, net or device)])
    pads: dict = field(default_factory=dict)        # (track, row) -> gate net
    gates: list = field(default_factory=list)       # (half, track, kind, device)
    contacts: dict = field(default_factory=dict)    # (track, row) -> net, li1 over a contact
    drops: list = field(default_factory=list)       # (track, half, net)
    ties: list = field(default_factory=list)        # (track, half, net, closure track or None)
    stubs: dict = field(default_factory=dict)       # (track, row) -> tie net
    blocked: set = field(default_factory=set)       # li1 points kept clear of routing
    terminals: dict = field(default_factory=dict)   # net -> [[(track, row), ...], ...]
    pins: dict = field(default_factory=dict)        # port -> (track, row)

    def image(self, point):
        return (self.width - 1 - point[0], ROWS - 1 - point[1])


def row(j, half):
    """A row of the bottom half, or its image in the top half."""
    return ROWS - 1 - j if half == "t" else j


def terminals(circuit, netmap, pairs, placed, series, width):
    """Contacts, pads, drops and ties of the true branch, and their point image."""
    layout = Layout(width)
    twins = {true.name: false for true, false in pairs}
    devices = [true for true, _ in pairs]
    positions = {}

    # Diffusion strips of the true half
    for kind in ("n", "p"):
        members = sorted((d for d in devices if d.kind == kind), key=lambda d: placed[d.name][0])
        if not members:
            continue
        columns = {}
        for device in members:
            gate_track, flipped = placed[device.name]
            left, right = (device.source, device.drain) if flipped else (device.drain, device.source)
            for track, net in ((gate_track - 1, left), (gate_track + 1, right)):
                if columns.setdefault(track, net) != net:
                    raise SynthesisError(f"{circuit.name}: track {track} joins {columns[track]} and {net}")
            layout.gates.append(("t", gate_track, kind, device))
        gates = {placed[d.name][0]: d for d in members}
        strip = []
        for track in sorted(columns):
            if strip and track - 1 not in gates:
                layout.strips.append(("t", kind, strip))
                strip = []
            if strip:
                strip.append((track - 1, "gate", gates[track - 1].name))
            net = columns[track]
            strip.append((track, "node" if net in series else "contact", net))
        layout.strips.append(("t", kind, strip))
        positions[kind] = columns

    # Point image of the strips and gates in the false half
    for half, kind, strip in list(layout.strips):
        image = [(width - 1 - track, role, twins[name].name if role == "gate" else netmap(name))
                 for track, role, name in reversed(strip)]
        layout.strips.append(("f", kind, image))
    for _, track, kind, device in list(layout.gates):
        layout.gates.append(("f", width - 1 - track, kind, twins[device.name]))

    # li1 over contacts, supply drops and gate pads in both halves
    for half in ("t", "f"):
        def where(track):
            return track if half == "t" else width - 1 - track

        def net_of(net):
            return net if half == "t" else netmap(net)

        for kind, rows in (("n", NFET_ROWS), ("p", PFET_ROWS)):
            for track, net in sorted(positions.get(kind, {}).items()):
                if net in series:
                    continue
                points = [(where(track), row(j, half)) for j in rows]
                for point in points:
                    layout.contacts[point] = net_of(net)
                if net in SUPPLIES:
                    layout.drops.append((where(track), half, net))
                    if net == "VPWR":
                        layout.blocked.update((where(track), j) for j in CROSS_ROWS)
                else:
                    layout.terminals.setdefault(net_of(net), []).append(points)

        for _, track, _, device in [g for g in layout.gates if g[0] == "t"]:
            gate = device.gate if half == "t" else twins[device.name].gate
            point = (where(track), row(PAD_ROW, half))
            if layout.pads.get(point, gate) != gate:
                raise SynthesisError(f"{circuit.name}: two gate nets meet in column {point[0]}")
            if point in layout.pads:
                continue
            layout.pads[point] = gate
            if is_tie(gate):
                _tie(circuit, layout, point[0], half, gate, positions)
            elif gate in SUPPLIES:
                raise SynthesisError(f"{circuit.name}: {device.name} has its gate on {gate}")
            else:
                layout.terminals.setdefault(gate, []).append([point])

    # Pins at image points, so that the abstract is its own image too
    for net in circuit.ports:
        if net in SUPPLIES:
            continue
        groups = layout.terminals.get(net)
        if not groups:
            raise SynthesisError(f"{circuit.name}: port {net} reaches no device")
        image = netmap(net)
        if image in layout.pins:
            layout.pins[net] = layout.image(layout.pins[image])
        else:
            layout.pins[net] = groups[0][0]
    return layout


def _tie(circuit, layout, track, half, net, positions):
    """A tied pad with a stub towards both supplies, and the one closure that its net needs.

    The stubs are the same in both branches, so that the tie nets, which may
    differ, change only the closing segment.
    """
    for j in NFET_ROWS + (PAD_ROW,) + PFET_ROWS:
        point = (track, row(j, half))
        if point in layout.contacts:
            raise SynthesisError(f"{circuit.name}: the tie in column {track} meets {layout.contacts[point]}")
        layout.stubs[point] = net

    # Close sideways to a contact of the same supply in the row nearest its rail
    closure_row = row(NFET_ROWS[0] if net == "VGND" else PFET_ROWS[-1], half)
    closure = None
    for side in (track - 1, track + 1):
        if layout.contacts.get((side, closure_row)) == net:
            closure = side
            break
    layout.ties.append((track, half, net, closure))

    # A tie with no such contact drops to its rail; the image column is kept clear too
    if closure is None and net == "VPWR":
        layout.blocked.update((column, j) for column in (track, layout.width - 1 - track) for j in CROSS_ROWS)

