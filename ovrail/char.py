"""Liberty characterisation with ngspice"""

import argparse
import itertools
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, field, replace
from pathlib import Path

import z3

from . import cdl, proofs
from .symmetry import SUPPLIES
from .tech import pdk_root

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ovrail.limits.toml"
LIBRARY = "ovrail"
GENERATOR = "ovrail.char"

# Table indices: input slew 20-80% (ns) by output load (pF)
SLEWS = (0.01, 0.04, 0.12, 0.35, 1.0)
LOADS = (0.0005, 0.0015, 0.0045, 0.0135, 0.04)
MIDDLE = 2
GMIN = 1e-18


# Storage cells, described here because the rail prover reads combinational models only.
# Each group is written to Liberty as it stands. For the arcs, side levels of a data pin
# stand for its stored bit: D is held from the start, a latch loads it before its clock
# rises (a side level of 1 on that clock is raised early for that reason), and a
# flip-flop's clock pulses once before each run. A clear or preset held active wins.
STORAGE = {
    "ovr_conv_1": {"groups": [("latch", "IQ", "IQN", {"enable": "!CK", "data_in": "D"})],
                   "functions": {"Y_T": "(CKD | (CK & IQ))", "Y_F": "(CKD | (CK & IQN))"}},
    "ovr_ddff_1": {"groups": [("ff", "IQ_T", "IQN_T", {"clocked_on": "CKD", "next_state": "D_T", "clear": "!RESET_B"}),
                              ("ff", "IQ_F", "IQN_F", {"clocked_on": "CKD", "next_state": "D_F", "preset": "!RESET_B"})],
                   "functions": {"Q_T": "(CKD | (CK & IQ_T))", "Q_F": "(CKD | (CK & IQ_F))"}},
}
PRESET = 0.02                       # ns, when a latch's side clock level of 1 is raised
LOAD_PULSE = (0.3, 1.3)             # ns, 50% points of the flip-flop clock pulse that loads the data
QUICK = 0.03                        # ns, ramp of the edges that only set a state up
LOAD_STEP = 1.0                     # ns/pF, how the least of the largest time steps of a run grows with its load
# The table runs and searches take a charge tolerance ten times the preamble's, which cuts
# their time steps by a quarter and moves no delay or slew by more than 0.4%
CHARGE = 1e-16                      # C
SEARCH = (-0.8, 0.8)                # ns, range of the setup, hold, recovery and removal searches
SETUP_SEARCH = (-0.4, 1.6)          # ns, the same for a flip-flop's setup, whose data slews reach 1 ns
HOLD_SEARCH = (-1.6, 0.4)           # ns, and its hold
WIDTH_SEARCH = (0.0, 0.8)           # ns, range of the pulse width searches
SEARCH_STEPS = 12                   # bisection steps over SEARCH, a bracket of 0.39 ps, and 0.49 ps over SETUP_SEARCH
WIDTH_STEPS = 11                    # the same over WIDTH_SEARCH
SEARCH_STEP = 0.05                  # ns, largest time step of a search transient
# A flip-flop's second search of a recovery, removal or pulse width starts from the bracket of
# its first: it tests both ends of a window of 2**steps brackets around it, then bisects that many steps
WINDOW_STEPS = {"recovery": 2, "removal": 2, "pulse": 6}
# A condition that fails a setup or hold at its passing end is searched over 2**steps brackets above it
ABOVE_STEPS = 5
# Setup and hold tables of a flip-flop, by the slew of the clock (rows) and of the data (columns)
CONSTRAINT_SLEWS = (SLEWS[0], SLEWS[MIDDLE], SLEWS[-1])


class CharError(RuntimeError):
    """A characterisation that could not be completed."""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


@dataclass
class Arc:
    output: str
    related: str
    states: list          # side inputs {pin: level} that let related switch output
    kind: str = "combinational"
    edges: tuple = (("rise", "rise"), ("fall", "fall"))    # (output edge, related edge)
    sense: str = "positive_unate"

    @property
    def first(self):
        """The related pin's first edge in a run: a clear or preset pin starts inactive."""
        return "rise" if self.kind == "combinational" else self.edges[0][1]


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    functions: dict = field(default_factory=dict)    # output -> Liberty function
    tables: dict = field(default_factory=dict)       # output -> {input state: level}
    arcs: list = field(default_factory=list)
    area: float = 0.0
    storage: dict = None                             # STORAGE entry of a latch or flip-flop
    stored: list = field(default_factory=list)       # flip-flop bits that the leakage states name


# Corners and model cards

def corners(path=LIMITS):
    data = tomllib.loads(Path(path).read_text())
    found = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]),
                    c.get("res", "nom"), c.get("cap", "nom")) for c in data.get("corner", [])]
    if not found:
        raise CharError(f"{path}: no [[corner]]")
    return found


def header(corner):
    """The kit's models at a corner, as the sign-off's decks load them."""
    combined = pdk_root() / "libs.tech" / "combined"
    res = {"nom": "typical", "high": "high", "low": "low"}[corner.res]
    cap = {"nom": "typical", "high": "high", "low": "low"}[corner.cap]
    rescap = "typical__cap_typical" if res == cap == "typical" else f"{res}__cap_{cap}"
    files = [f"continuous/parameters_fet_{corner.process}.spice",
             f"continuous/parameters_res_{corner.res}.spice",
             f"continuous/parameters_cap_{corner.cap}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
              f"rescap/res_{rescap}.spice", f"rescap/res_{rescap}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in files:
        path = combined / name
        if not path.is_file():
            raise CharError(f"missing model file {path}")
        lines.append(f".include {path}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


# Cell views

def _ports(schematic, name):
    try:
        return cdl.read(schematic, name).ports
    except cdl.SchematicError as error:
        raise CharError(str(error)) from error


def _area(lef, name):
    match = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", Path(lef).read_text()) if Path(lef).is_file() else None
    if not match:
        raise CharError(f"{lef}: no SIZE for {name}")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def _functions(verilog):
    """Each output's assignment, in Liberty's operators."""
    found = {}
    for target, expression in re.findall(r"assign\s+(\w+)\s*=\s*([^;]+);", Path(verilog).read_text()):
        text = re.sub(r"\s+", "", expression).replace("~", "!")
        found[target] = f"({text})"
    return found


def read_cell(name, netlist, lef, verilog):
    cell = Cell(name, _ports(Path(verilog).with_suffix(".cdl"), name), area=_area(lef, name))
    signals = [port for port in cell.ports if port not in SUPPLIES]
    if not signals:
        return cell
    if name in STORAGE:
        return _storage_cell(cell, signals)
    try:
        model = proofs.read(verilog)
    except proofs.ModelError as error:
        raise CharError(str(error)) from error
    cell.inputs = [port for port in signals if port in model.input_rails]
    cell.outputs = [port for port in signals if port in model.rails]
    if set(cell.inputs + cell.outputs) != set(signals):
        raise CharError(f"{name}: ports {sorted(set(signals) - set(cell.inputs + cell.outputs))} are not in {verilog}")
    cell.functions = _functions(verilog)
    for output in cell.outputs:
        if output not in cell.functions:
            raise CharError(f"{verilog}: no assign to {output}")
    cell.tables = {output: _truth(model.rails[output], cell.inputs) for output in cell.outputs}
    cell.arcs = _arcs(cell)
    return cell


# Storage groups

def _literal(text, where):
    """(pin, active level) of a control that is one pin or its complement."""
    match = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", text)
    if not match:
        raise CharError(f"{where}: {text!r} is not one pin or its complement")
    return match.group(2), 0 if match.group(1) else 1


def flip_flop(cell):
    return bool(cell.storage) and any(group[0] == "ff" for group in cell.storage["groups"])


def storing_edge(cell):
    """(clock pin, edge) at which every group of the cell stores: a latch closes, a flip-flop samples."""
    found = set()
    for kind, node, _, attributes in cell.storage["groups"]:
        key = "clocked_on" if kind == "ff" else "enable"
        if key not in attributes:
            raise CharError(f"{cell.name}: the {kind} {node} has no {key}")
        pin, level = _literal(attributes[key], f"{cell.name} {node} {key}")
        # A latch stores as its enable ends, a flip-flop as its clock begins
        found.add((pin, "rise" if level == (kind == "ff") else "fall"))
    if len(found) != 1:
        raise CharError(f"{cell.name}: its groups store at {sorted(found)}, and one clock edge is characterised")
    return found.pop()


def data_pins(cell):
    """{data pin: its group's stored bit}."""
    found = {}
    for kind, node, _, attributes in cell.storage["groups"]:
        key = "next_state" if kind == "ff" else "data_in"
        if key not in attributes:
            raise CharError(f"{cell.name}: the {kind} {node} has no {key}")
        pin, level = _literal(attributes[key], f"{cell.name} {node} {key}")
        if level != 1:
            raise CharError(f"{cell.name}: {node} stores the complement of {pin}, which is not characterised")
        found[pin] = node
    return found


def asynchronous_pins(cell):
    """{pin: (active level, {stored bit: the value that the pin forces})} of the clear and preset controls."""
    found = {}
    for _, node, _, attributes in cell.storage["groups"]:
        for key, value in (("clear", 0), ("preset", 1)):
            if key in attributes:
                pin, level = _literal(attributes[key], f"{cell.name} {node} {key}")
                active, forced = found.setdefault(pin, (level, {}))
                if active != level:
                    raise CharError(f"{cell.name}: {pin} is active high for one group and low for another")
                forced[node] = value
    return found


def _storage_cell(cell, signals):
    """Arcs of a latch or flip-flop from its clocks and controls, with data pins standing for the stored bits."""
    entry = cell.storage = STORAGE[cell.name]
    cell.functions = dict(entry["functions"])
    cell.outputs = [port for port in signals if port in cell.functions]
    cell.inputs = [port for port in signals if port not in cell.functions]
    clock, _ = storing_edge(cell)
    data, controls = data_pins(cell), asynchronous_pins(cell)
    absent = [pin for pin in [clock, *data, *controls] if pin not in cell.inputs]
    if absent:
        raise CharError(f"{cell.name}: no {' or '.join(absent)} port")

    # Stored bits as the held inputs leave them
    variables = {pin: z3.Bool(pin) for pin in cell.inputs}
    bits = {}
    for kind, node, inverse, attributes in entry["groups"]:
        held = variables[next(pin for pin, bit in data.items() if bit == node)]
        for pin, (active, forced) in controls.items():
            if node in forced:
                asserted = variables[pin] if active else z3.Not(variables[pin])
                held = z3.If(asserted, z3.BoolVal(bool(forced[node])), held)
        bits[node], bits[inverse] = held, z3.Not(held)
    for output, function in cell.functions.items():
        expression = _parse_function(function.replace("!", "~"), {**variables, **bits})
        cell.tables[output] = _truth(expression, cell.inputs)

    cell.arcs = _arcs(cell, skip=(*data, *controls)) + _control_arcs(cell, controls)
    if flip_flop(cell):
        cell.stored = [node for kind, node, _, _ in entry["groups"] if kind == "ff"]
    return cell


def _control_arcs(cell, controls):
    """A clear or preset arc from each asynchronous pin, for the edge that asserts it."""
    arcs = []
    for pin, (active, _) in controls.items():
        index = cell.inputs.index(pin)
        related_edge = "rise" if active else "fall"
        for output in cell.outputs:
            table, states, edges = cell.tables[output], [], set()
            for levels in itertools.product((0, 1), repeat=len(cell.inputs) - 1):
                idle = levels[:index] + (1 - active,) + levels[index:]
                asserted = levels[:index] + (active,) + levels[index:]
                if table[idle] != table[asserted]:
                    edges.add("rise" if table[asserted] else "fall")
                    states.append({name: level for name, level in zip(cell.inputs, idle) if name != pin})
            if len(edges) > 1:
                raise CharError(f"{cell.name}: {pin} makes {output} rise in one state and fall in another")
            if states:
                edge = edges.pop()
                sense = "positive_unate" if edge == related_edge else "negative_unate"
                arcs.append(Arc(output, pin, states, "preset" if edge == "rise" else "clear",
                                ((edge, related_edge),), sense))
    return arcs


def stored_outputs(cell, levels, stored):
    """Each output's level from input levels and the flip-flop bits, {node: level}."""
    variables = {pin: z3.BoolVal(bool(level)) for pin, level in levels.items()}
    inverses = {group[2]: group[1] for group in cell.storage["groups"]}
    bits = {node: z3.BoolVal(bool(level)) for node, level in stored.items()}
    bits |= {inverse: z3.BoolVal(not stored[node]) for inverse, node in inverses.items() if node in stored}
    found = {}
    for output, function in cell.functions.items():
        expression = _parse_function(function.replace("!", "~"), {**variables, **bits})
        found[output] = int(z3.is_true(z3.simplify(expression)))
    return found


def _parse_function(text, variables):
    """A Liberty function of pins, with ~ for not, & and |, as a z3 expression."""
    tokens = re.findall(r"\w+|[~&|()]", text)
    position = 0

    def take():
        nonlocal position
        if position >= len(tokens):
            raise CharError(f"{text!r} ends early or has unbalanced parentheses")
        position += 1
        return tokens[position - 1]

    def factor():
        token = take()
        if token == "~":
            return z3.Not(factor())
        if token == "(":
            inner = either()
            if take() != ")":
                raise CharError(f"unbalanced parentheses in {text!r}")
            return inner
        if token not in variables:
            raise CharError(f"unknown pin {token!r} in {text!r}")
        return variables[token]

    def both():
        terms = [factor()]
        while position < len(tokens) and tokens[position] == "&":
            take()
            terms.append(factor())
        return z3.And(terms) if len(terms) > 1 else terms[0]

    def either():
        terms = [both()]
        while position < len(tokens) and tokens[position] == "|":
            take()
            terms.append(both())
        return z3.Or(terms) if len(terms) > 1 else terms[0]

    expression = either()
    if position != len(tokens):
        raise CharError(f"unexpected {tokens[position]!r} in {text!r}")
    return expression


def _truth(expression, inputs):
    table = {}
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        values = [(z3.Bool(pin), z3.BoolVal(bool(level))) for pin, level in zip(inputs, levels)]
        table[levels] = int(z3.is_true(z3.simplify(z3.substitute(expression, *values))))
    return table


def _arcs(cell, skip=()):
    """Every input that can switch an output, with the side states that let it, positive unate only."""
    arcs = []
    for output in cell.outputs:
        table = cell.tables[output]
        for index, related in enumerate(cell.inputs):
            if related in skip:
                continue
            states = []
            for levels in itertools.product((0, 1), repeat=len(cell.inputs) - 1):
                low = levels[:index] + (0,) + levels[index:]
                high = levels[:index] + (1,) + levels[index:]
                if table[low] == table[high]:
                    continue
                if table[high] < table[low]:
                    raise CharError(f"{cell.name}: {related} to {output} is negative unate; the rail cells are positive")
                states.append({pin: level for pin, level in zip(cell.inputs, low) if pin != related})
            if states:
                arcs.append(Arc(output, related, states))
    return arcs


def switching(cell, related, side):
    """The outputs that the related input switches at these side levels."""
    low = tuple(0 if pin == related else side[pin] for pin in cell.inputs)
    high = tuple(1 if pin == related else side[pin] for pin in cell.inputs)
    return [output for output in cell.outputs if cell.tables[output][low] != cell.tables[output][high]]


def quiet_state(cell, related):
    """Side levels at which the related input switches no output, or None."""
    index = cell.inputs.index(related)
    others = [pin for pin in cell.inputs if pin != related]
    candidates = list(itertools.product((0, 1), repeat=len(cell.inputs) - 1))
    if flip_flop(cell):
        # Quiet states of a flip-flop differ tenfold in energy with the bits they hold, so
        # those with a control asserted come first: they hold the bits of power-up reset
        controls = asynchronous_pins(cell)
        candidates.sort(key=lambda levels: -sum(level == controls[pin][0] for pin, level in zip(others, levels)
                                                if pin in controls))
    for levels in candidates:
        low = levels[:index] + (0,) + levels[index:]
        high = levels[:index] + (1,) + levels[index:]
        if all(cell.tables[output][low] == cell.tables[output][high] for output in cell.outputs):
            return {pin: level for pin, level in zip(cell.inputs, low) if pin != related}
    return None


# Decks

def run_tag(related, side, slew, load, quiet=False):
    levels = "".join(f"{pin}{level}" for pin, level in sorted(side.items()))
    return f"{related}:{'quiet' if quiet else levels}:{slew}:{load}"


@dataclass
class Run:
    """One transient: two opposite edges on the related pin, a rise first unless first says fall."""

    tag: str
    related: str
    side: dict
    slew: float
    load: float
    outputs: list
    first: str = "rise"
    whole: bool = True    # False ends the run with the window of its first edge

    @property
    def edges(self):
        """The related pin's edges whose windows the run measures."""
        second = {"rise": "fall", "fall": "rise"}[self.first]
        return (self.first, second) if self.whole else (self.first,)


def lead(cell, load):
    """Start of a cell's runs (ns): a flip-flop's clock first loads its data, and its outputs settle from that pulse."""
    return LOAD_PULSE[1] + 1.5 + 80 * load if flip_flop(cell) else 0.1


def _timing(slew, load, start=0.1):
    ramp = slew / 0.6
    settle = 1.5 + 2 * ramp + 80 * load
    fall = start + ramp + settle
    stop = fall + ramp + settle
    return ramp, start, fall, stop


def _pwl(points):
    """PWL pairs from (ns, V) points."""
    return " ".join(f"{time * 1e-9:.6g} {volts:.6g}" for time, volts in points)


def _loading(vdd, stays=False):
    """A flip-flop clock that pulses once to load the data, or rises there and stays high."""
    (rise, fall), half = LOAD_PULSE, QUICK / 2
    points = [(0, 0), (rise - half, 0), (rise + half, vdd)]
    return points if stays else points + [(fall - half, vdd), (fall + half, 0)]


def _arc(cell, output, related):
    return next(arc for arc in cell.arcs if (arc.output, arc.related) == (output, related))


def largest_step(run):
    """Largest time step of a run (ns): a tenth of its input ramp, or more on a load that slows its outputs down."""
    return max(0.01 + LOAD_STEP * run.load, run.slew / 0.6 / 10)


def _run_lines(cell, run, vdd):
    ramp, start, fall, stop = _timing(run.slew, run.load, lead(cell, run.load))
    end = stop if run.whole else fall
    clock = storing_edge(cell)[0] if cell.storage else None
    lines = [f"* {run.tag}"]
    for pin in cell.inputs:
        if pin == run.related:
            low, high = (0, vdd) if run.first == "rise" else (vdd, 0)
            points = [(0, low), (start, low), (start + ramp, high), (fall, high), (fall + ramp, low)]
            if flip_flop(cell) and pin == clock:
                points = _loading(vdd) + points[1:]
        elif flip_flop(cell) and pin == clock:
            points = _loading(vdd, stays=bool(run.side[pin])) + [(stop, vdd * run.side[pin])]
        elif cell.storage and pin == clock and run.side[pin]:
            points = [(0, 0), (PRESET, 0), (PRESET + 0.03, vdd), (stop, vdd)]
        else:
            level = vdd * run.side[pin]
            points = [(0, level), (stop, level)]
        lines.append(f"alter @v{pin.lower()}[pwl] = [ {_pwl(points)} ]")
    for output in cell.outputs:
        lines.append(f"alter cload_{output.lower()} {run.load:.6g}p")
    # A flip-flop's run goes on past the window of its standing current, whose end it can miss by rounding
    lines.append(f"tran 1p {end + QUICK * flip_flop(cell):.6g}n 0 {largest_step(run):.6g}n")

    # Each measure starts at the window of its related edge, after any loading pulse
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    related = run.related.lower()
    at = {run.first: start, ({"rise": "fall", "fall": "rise"})[run.first]: fall}
    ends = {edge: f"{time + fall - start:.6g}n" for edge, time in at.items()}

    def after(edge):
        return f" td={at[edge]:.6g}n" if flip_flop(cell) else ""

    results = []
    for output in run.outputs:
        out = output.lower()
        for edge, related_edge in _arc(cell, output, run.related).edges:
            if related_edge not in run.edges:
                continue
            letter, late = edge[0], after(related_edge)
            first, last = (low, high) if edge == "rise" else (high, low)
            lines += [
                f"meas tran d{letter}_{out} trig v({related}) val={half}{late} {related_edge}=1 "
                f"targ v({out}) val={half}{late} {edge}=1",
                f"meas tran s{letter}_{out} trig v({out}) val={first}{late} {edge}=1 "
                f"targ v({out}) val={last}{late} {edge}=1",
            ]
            results += [f"d{letter}_{out}", f"s{letter}_{out}"]

    # Energy from the supplies and charge into the related pin, in the window of each related edge
    windows = {edge: f"from={at[edge]:.6g}n to={ends[edge]}" for edge in ("rise", "fall") if edge in run.edges}
    for edge, window in windows.items():
        lines += [f"meas tran e{edge[0]} integ i(vvpwr) {window}", f"meas tran e{edge[0]}b integ i(vvpb) {window}"]
        results += [f"e{edge[0]}", f"e{edge[0]}b"]
    # Standing current at the end of a whole run. A short one ends before its state has settled,
    # so it takes the current of the whole run of its state at the middle of the table.
    tail = 0.2
    if run.whole and flip_flop(cell):
        # An average fails where the long steps of a slow edge leave one point in the tail
        lines += [f"meas tran qil integ i(vvpwr) from={stop - tail:.6g}n to={stop:.6g}n",
                  f"meas tran qilb integ i(vvpb) from={stop - tail:.6g}n to={stop:.6g}n",
                  f"let il = qil / {tail * 1e-9:g}", f"let ilb = qilb / {tail * 1e-9:g}"]
        results += ["il", "ilb"]
    elif run.whole:
        lines += [f"meas tran il avg i(vvpwr) from={stop - tail:.6g}n to={stop:.6g}n",
                  f"meas tran ilb avg i(vvpb) from={stop - tail:.6g}n to={stop:.6g}n"]
        results += ["il", "ilb"]
    lines += [f"meas tran q{edge[0]} integ i(v{related}) {window}" for edge, window in windows.items()]
    results += [f"q{edge[0]}" for edge in windows]
    lines.append(f'echo "RESULT {run.tag} ' + " ".join(f"{name}=$&{name}" for name in results) + '"')

    # Each tran keeps its plot, and hundreds of them slow the later runs down
    return lines + ["destroy all"]


def preamble(cell, corner, netlist, title, load=0.001):
    """Models, the cell, its supplies, a PWL source on each input and a load (pF) on each output."""
    vdd = corner.vdd
    lines = [f"* {cell.name} {title} at {corner.name}", header(corner).rstrip(),
             f".include {Path(netlist).resolve()}",
             f"xdut {' '.join(port.lower() for port in cell.ports)} {cell.name}",
             f"vvpwr vpwr 0 {vdd:g}", "vvgnd vgnd 0 0", f"vvpb vpb 0 {vdd:g}", "vvnb vnb 0 0"]
    for pin in cell.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
    for output in cell.outputs:
        lines.append(f"cload_{output.lower()} {output.lower()} 0 {load * 1e3:g}f")
    return lines + [f".option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17 gmin={GMIN:g}", ".control",
                    "set num_threads=1"]


# Constraint searches

KINDS = ("setup", "hold", "recovery", "removal", "pulse")
# A flip-flop's master resolves slowly near the clock edge, and a clock pulse only just wide
# enough to load early data closes the slave before it follows late data. The Liberty file
# states MARGIN_HIGH times the least high width of the clock at each clock slew, and setups
# are found at that width. The sign-off requires a cell to fail 30% short of a pulse width,
# so the factor stays below 1 / 0.7. Holds are found with the clock high for LONG as well,
# which lets a late data edge through.
HIGH = 1.0                          # ns, how long a flip-flop's clock stays high after a recovery or removal edge
MARGIN_HIGH = 1.3
LONG = 4.0                          # ns
HIGH_SEARCH = (0.0, 1.6)            # ns, range of the search of the least high width, up to 1 ns slews
EDGE = 2.0                          # ns, 50% point of a latch's clock edge under test
FLIP_EDGE = 3.0                     # ns, the same for a flip-flop, after its loading pulse and new data
RAISED = 5.3                        # ns, when a flip-flop's other inputs rise to show its bits, after its clock falls
MOVED = 1.6                         # ns, when a data pin that loaded the new bit returns to the old one
# A setup edge can start SETUP_SEARCH[1] plus half a 1 ns ramp before the clock edge
DATA_EDGE = MOVED + SETUP_SEARCH[1] + SLEWS[-1] / 1.2 + 0.15
SHOWN = 1.5                         # ns after the clock and data have settled, when a search reads the outputs


@dataclass
class Constraint:
    """One bisection: the least time between a pin's edge and the related clock edge, or the least pulse width."""

    kind: str             # setup, hold, recovery, removal or pulse
    direction: str        # edge of the constrained pin (for a pulse, rise is a high pulse)
    pin: str
    related: str
    span: tuple           # ns, range of the search
    steps: int = SEARCH_STEPS
    axes: int = 0         # 1: searched at each CONSTRAINT_SLEWS of the clock, 2: and of the data

    @property
    def key(self):
        return f"{self.kind}:{self.direction}:{self.pin}"

    @property
    def label(self):
        if self.kind == "pulse":
            return f"{'high' if self.direction == 'rise' else 'low'} pulse width of {self.pin}"
        return f"{self.kind} of a {self.direction} of {self.pin}"


def constraints(cell):
    """Every search of a storage cell, in the order of the Liberty groups."""
    if not cell.storage:
        return []
    clock, clock_edge = storing_edge(cell)
    ff = flip_flop(cell)
    spans = {"setup": SETUP_SEARCH, "hold": HOLD_SEARCH} if ff else {"setup": SEARCH, "hold": SEARCH}
    found = [Constraint(kind, direction, pin, clock, spans[kind], axes=2 * ff)
             for pin in data_pins(cell) for kind in ("setup", "hold") for direction in ("rise", "fall")]
    if not ff:
        return found
    for pin, (active, _) in asynchronous_pins(cell).items():
        release = "fall" if active else "rise"
        found += [Constraint("recovery", release, pin, clock, SEARCH), Constraint("removal", release, pin, clock, SEARCH),
                  Constraint("pulse", "rise" if active else "fall", pin, pin, WIDTH_SEARCH, WIDTH_STEPS)]
    if clock_edge != "rise":
        raise CharError(f"{cell.name}: a flip-flop that stores at the fall of {clock} is not characterised")
    found += [Constraint("pulse", "rise", clock, clock, HIGH_SEARCH, SEARCH_STEPS, axes=1),
              Constraint("pulse", "fall", clock, clock, WIDTH_SEARCH, WIDTH_STEPS)]
    return found


def stated_widths(results, cell):
    """{clock slew: ns} of the least high width that the Liberty file states, MARGIN_HIGH times the one found."""
    clock = storing_edge(cell)[0]
    constraint = next(found for found in constraints(cell) if found.key == f"pulse:rise:{clock}")
    widths = {}
    for slew, key in zip(CONSTRAINT_SLEWS, search_keys(cell, constraint)):
        passed = [found["pass"] for _, found in _results_of(results, key)]
        if not passed:
            raise CharError(f"{cell.name}: no result for the {constraint.label} ({key})")
        widths[slew] = round(MARGIN_HIGH * max(passed) * 1e9, 3)
    return widths


@dataclass(frozen=True)
class Condition:
    """How a flip-flop's setup or hold is searched: pin slews (ns), the clock's high time, the bit loaded before, the other inputs."""

    clock_slew: float
    data_slew: float
    high: float
    stored: str           # old or new: the bit that the edge under test starts from, or the one it brings
    others: int           # 1: the other inputs stay high, 0: they stay low until the clock has fallen

    least: float = None   # ns, the stated least high width of the clock at its slew


def condition(constraint, clock_slew, data_slew, least):
    """The condition that was found worst on the extracted cell, which the others are checked against.

    A setup overturns the stored bit with the clock high for its least stated width. A hold
    starts from the bit that its late edge brings, for a rise with the clock high for LONG
    and the other inputs low, for a fall with the clock high for the least width and the
    other inputs high. The least high width is searched with the data well ahead of the clock.
    """
    if constraint.kind == "pulse":
        return Condition(clock_slew, data_slew, None, "old", 1)
    if constraint.kind == "setup":
        return Condition(clock_slew, data_slew, least, "old", 1, least)
    if constraint.direction == "rise":
        return Condition(clock_slew, data_slew, LONG, "new", 0, least)
    return Condition(clock_slew, data_slew, least, "new", 1, least)


def variants(found):
    """{name: condition} with one of the clock's high time, the stored bit and the other inputs changed."""
    others = {"others": replace(found, others=1 - found.others)}
    if found.high is None:
        return others
    return {"width": replace(found, high=LONG if found.high == found.least else found.least),
            "stored": replace(found, stored="new" if found.stored == "old" else "old")} | others


@dataclass
class Bench:
    """The transient of a search: held sources, the lines that place its moving edge at mid, and its pass test."""

    lines: list           # sources and loads that the search holds
    moving: list          # control lines that place the moving edge at the vector mid (s)
    stop: float           # ns
    measures: list        # meas lines
    tests: list           # (measure, ">" or "<", threshold) that all hold where the cell passes

    def condition(self):
        """The pass test as an if line takes it."""
        return " & ".join(f"({name} {sign} {value:g})" for name, sign, value in self.tests)


@dataclass
class Search:
    """One bisection of a constraint on its bench, over the whole range or around the last search's bracket.

    A flip-flop's setup or hold is then simulated at the passing end under each of its
    checks, which must pass too.
    """

    key: str
    constraint: Constraint
    bench: Bench
    window: int = None    # None for the whole range, else WINDOW_STEPS of a second search
    checks: list = field(default_factory=list)    # (name, Bench) simulated at the passing end
    above: float = None   # ns: a search of a check that failed there, in a window above it

    @property
    def steps(self):
        ends = 2 - (self.above is not None)
        return (self.constraint.steps if self.window is None else self.window + ends) + len(self.checks)


def _trial(bench):
    """Control lines of one transient at mid."""
    return [*bench.moving, f"tran 1p {bench.stop:.6g}n 0 {SEARCH_STEP:g}n", *bench.measures]


def _bisection(search):
    """A search that keeps the least time that passes, its bracket echoed as CONSTRAINT key pass fail.

    A second search also echoes BRACKET key 1 where the ends of its window pass and fail as
    they must, and each check at the passing end echoes CHECKED key name 1 where it passes.
    A search above a failed check tests only the upper end of its window, since the lower
    one failed already.
    """
    bench = search.bench
    steps = search.constraint.steps if search.window is None else search.window
    label = f"* {search.constraint.label}, {search.key}"
    if search.window is not None:
        label += ", from the last bracket"
    lines = [label, *bench.lines]

    # Shell variables carry the bounds, because each tran starts a plot of its own vectors
    if search.window is None:
        low, high = search.constraint.span
        lines += [f"set lo = {low}e-9", f"set hi = {high}e-9"]
    elif search.above is not None:
        low, high = search.constraint.span
        width = (high - low) / 2 ** search.constraint.steps
        lines += [f"set lo = {search.above:.6g}e-9", f"set hi = {search.above + 2 ** search.window * width:.6g}e-9"]
    else:
        below, above = (2 ** (search.window - 1) - 1, 2 ** (search.window - 1)) if search.window else (0, 0)
        lines += ["let width = $hi - $lo", f"let below = $lo - {below} * width", f"let above = $hi + {above} * width",
                  'set lo = "$&below"', 'set hi = "$&above"']

    # Ends of a window, which must pass above and fail below
    if search.window is not None:
        lines += ["set ends = 0", "let mid = $hi", *_trial(bench), f"if {bench.condition()}", "set ends = 1", "end",
                  "destroy all"]
        if search.above is None:
            lines += ["let mid = $lo", *_trial(bench), f"if {bench.condition()}", "set ends = 0", "end", "destroy all"]
        lines.append("if $ends")

    lines += [f"repeat {steps}", "let mid = ($lo + $hi) / 2", 'set middle = "$&mid"', *_trial(bench),
              f"if {bench.condition()}", 'set hi = "$middle"', "else", 'set lo = "$middle"', "end", "destroy all", "end"]
    if search.window is not None:
        lines.append("end")
    lines.append(f'echo "CONSTRAINT {search.key} $hi $lo"')
    if search.window is not None:
        lines.append(f'echo "BRACKET {search.key} $ends"')

    # The other conditions at the passing end
    for name, check in search.checks:
        lines += [f"* {name} at the passing end", *check.lines, "let mid = $hi", *_trial(check), "set passed = 0",
                  f"if {check.condition()}", "set passed = 1", "end", "destroy all",
                  f'echo "CHECKED {search.key} {name} $passed"']
    return lines


def _edge_lines(pin, before, after, base, sign, ramp, stop, head=()):
    """Control lines that set one moving edge of a pin, its 50% point at base (ns) plus or minus mid.

    head holds fixed (ns, V) points before the edge; without it the pin starts at before.
    """
    start = _pwl(head) if head else f"0 {before:g}"
    return [f"let t1 = {base:.6g}e-9 {sign} mid - {ramp / 2:.6g}e-9", f"let t2 = t1 + {ramp:.6g}e-9",
            f"alter @v{pin.lower()}[pwl] = [ {start} $&t1 {before:g} $&t2 {after:g} {stop * 1e-9:.6g} {after:g} ]"]


def _pulse_lines(pin, idle, active, base, ramp, head=(), tail=None, stop=None):
    """Control lines for a pulse of width mid from base (ns), its two ramps summed as where a source turns over twice.

    head holds fixed (ns, V) points before the pulse, and tail, a (ns after the pulse's
    second edge, V) point, adds one more edge. A pulse shorter than a ramp never reaches
    its level.
    """
    before = "".join(f"{time * 1e-9:.6g} {volts:g} " for time, volts in head)
    lines = [f"let a = {base - ramp / 2:.6g}e-9", f"let b = {base - ramp / 2:.6g}e-9 + mid",
             f"let c = {base + ramp / 2:.6g}e-9", f"let d = {base + ramp / 2:.6g}e-9 + mid",
             f"let share = mid / {ramp:.6g}e-9", f"let top = {idle:g} + ({active:g} - {idle:g}) * share"]
    after = ""
    if tail:
        lines += [f"let e1 = {base + tail[0] - ramp / 2:.6g}e-9 + mid", f"let e2 = {base + tail[0] + ramp / 2:.6g}e-9 + mid"]
        after = f" $&e1 {idle:g} $&e2 {tail[1]:g}"
    end = f" {stop * 1e-9:.6g} {tail[1] if tail else idle:g}"
    return lines + ["if share < 1",
                    f"alter @v{pin.lower()}[pwl] = [ {before}$&a {idle:g} $&b $&top $&c $&top $&d {idle:g}{after}{end} ]",
                    "else",
                    f"alter @v{pin.lower()}[pwl] = [ {before}$&a {idle:g} $&c {active:g} $&b {active:g} $&d {idle:g}{after}{end} ]",
                    "end"]


def _latch_search(cell, constraint, vdd):
    """Setup or hold of a latch's data against its closing clock edge.

    The rail of the bit that must win rises, and the other must never move by half
    its swing. Data and clock edges are placed by their 50% points.
    """
    data, clock = constraint.pin, constraint.related
    ramp = SLEWS[MIDDLE] / 0.6
    stop = 4.0 + 2 * ramp
    lines = [f"alter @v{clock.lower()}[pwl] = [ {_pwl([(0, 0), (EDGE - ramp / 2, 0), (EDGE + ramp / 2, vdd), (stop, vdd)])} ]"]
    for pin in cell.inputs:
        if pin not in (data, clock):
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {_pwl([(0, 0), (stop, 0)])} ]")
    # The lightest load, on which a glitch of the standing rail is largest
    for output in cell.outputs:
        lines.append(f"alter cload_{output.lower()} {LOADS[0]:.6g}p")
    start, end = (0, vdd) if constraint.direction == "rise" else (vdd, 0)
    new_bit = constraint.direction == "rise"
    winner = new_bit if constraint.kind == "setup" else not new_bit
    rising, standing = cell.outputs if winner else cell.outputs[::-1]
    moving = _edge_lines(data, start, end, EDGE, "-" if constraint.kind == "setup" else "+", ramp, stop)
    measures = [f"meas tran level find v({rising.lower()}) at={stop - 0.2:.6g}e-9",
                f"meas tran peak max v({standing.lower()}) from={EDGE - 0.5:.6g}e-9 to={stop:.6g}e-9"]
    return Bench(lines, moving, stop, measures, [("level", ">", vdd / 2), ("peak", "<", vdd / 2)])


def _flip_flop_search(cell, constraint, vdd, others, found=None):
    """A constraint of a flip-flop, read from its outputs after the clock has fallen again.

    The clock pulses first to load the old bits. Every input but the clock, data and
    controls stays high, or with others at 0 stays low until the clock has fallen and
    is then raised to read the outputs. Data and control edges are placed by their 50%
    points against the clock's. The search passes where every output ends past half
    its swing on the side of the bits that the cell must hold. A setup, a hold or the
    clock's high width runs under its condition found, which sets the slews, the
    clock's high time and the bit loaded first, and its own others.
    """
    clock = storing_edge(cell)[0]
    data, controls = data_pins(cell), asynchronous_pins(cell)
    pin, kind = constraint.pin, constraint.kind
    ramp, stop, half, edge = SLEWS[MIDDLE] / 0.6, 7.0, QUICK / 2, FLIP_EDGE
    clock_ramp, high, raised = ramp, HIGH, RAISED
    if found is not None:
        ramp, clock_ramp, high, others = found.data_slew / 0.6, found.clock_slew / 0.6, found.high, found.others
        if kind == "pulse":
            settled = edge + constraint.span[1] + clock_ramp / 2
        else:
            edge = DATA_EDGE
            latest = -constraint.span[0] if kind == "setup" else constraint.span[1]
            settled = edge + max(high + clock_ramp / 2, latest + ramp / 2)
        raised, stop = settled + 0.3, settled + SHOWN
    bits = list(data.values())
    closing = None
    if found is None:
        closing = _loading(vdd) + [(edge - clock_ramp / 2, 0), (edge + clock_ramp / 2, vdd),
                                   (edge + high - clock_ramp / 2, vdd), (edge + high + clock_ramp / 2, 0), (stop, 0)]
    elif high is not None:
        # A pulse shorter than its ramps stops short of its level
        closing = _loading(vdd) + _ramps(0, [(edge, found.clock_slew), (edge + high, found.clock_slew)], vdd, stop)[1:]

    # Stored bits before the event under test, the bits it must leave, and those of a failure
    if kind in ("setup", "hold"):
        old = {bit: 0 for bit in bits} | {data[pin]: int(constraint.direction == "fall")}
        new = old | {data[pin]: 1 - old[data[pin]]}
        wanted, lost = (new, old) if kind == "setup" else (old, new)
        waves = {name: [(0, vdd * old[bit]), (stop, vdd * old[bit])] for name, bit in data.items() if name != pin}
        waves[clock] = closing
        # A pin that loads the new bit returns to the old one well before its edge
        head = ()
        if found is not None and found.stored == "new":
            head = [(0, vdd * new[data[pin]]), (MOVED - half, vdd * new[data[pin]]), (MOVED + half, vdd * old[data[pin]])]
        moving = _edge_lines(pin, vdd * old[data[pin]], vdd * new[data[pin]], edge,
                             "-" if kind == "setup" else "+", ramp, stop, head)
    elif pin == clock:
        old = {bit: index % 2 for index, bit in enumerate(bits)}
        wanted, lost = {bit: 1 - level for bit, level in old.items()}, old
        # Old bits loaded first, then new data well ahead of the edge, or while the clock stays high
        waves = {name: [(0, vdd * old[bit]), (MOVED - half, vdd * old[bit]), (MOVED + half, vdd * wanted[bit]),
                        (stop, vdd * wanted[bit])] for name, bit in data.items()}
        if constraint.direction == "rise":
            moving = _pulse_lines(pin, 0, vdd, edge, clock_ramp, head=_loading(vdd), stop=stop)
        else:
            moving = _pulse_lines(pin, vdd, 0, edge, ramp, head=_loading(vdd, stays=True), tail=(HIGH, 0), stop=stop)
    else:
        active, forced = controls[pin]
        captured = {bit: 1 - forced[bit] if bit in forced else 0 for bit in bits}
        forced = captured | forced
        waves = {name: [(0, vdd * captured[bit]), (stop, vdd * captured[bit])] for name, bit in data.items()}
        if kind == "pulse":
            wanted, lost = forced, captured
            waves[clock] = _loading(vdd) + [(stop, 0)]
            moving = _pulse_lines(pin, vdd * (1 - active), vdd * active, edge, ramp, stop=stop)
        else:
            wanted, lost = (captured, forced) if kind == "recovery" else (forced, captured)
            waves[clock] = closing
            moving = _edge_lines(pin, vdd * active, vdd * (1 - active), edge,
                                 "-" if kind == "recovery" else "+", ramp, stop)
    for name in cell.inputs:
        if name in controls and name not in waves and name != pin:
            level = vdd * (1 - controls[name][0])
            waves[name] = [(0, level), (stop, level)]
        elif name not in waves and name != pin:
            waves[name] = [(0, vdd), (stop, vdd)] if others else [(0, 0), (raised - half, 0), (raised + half, vdd), (stop, vdd)]

    # Outputs with the clock low, the controls idle and every other input high
    held = {name: 1 for name in cell.inputs} | {clock: 0} | {name: 1 - active for name, (active, _) in controls.items()}
    shown, failed = stored_outputs(cell, held, wanted), stored_outputs(cell, held, lost)
    if shown == failed:
        raise CharError(f"{cell.name}: the outputs do not show whether the {kind} of {pin} held")
    lines = [f"alter cload_{output.lower()} {LOADS[0]:.6g}p" for output in cell.outputs]
    lines += [f"alter @v{name.lower()}[pwl] = [ {_pwl(points)} ]" for name, points in waves.items()]
    names = ["level"] if len(cell.outputs) == 1 else [f"level{index}" for index in range(len(cell.outputs))]
    measures = [f"meas tran {name} find v({output.lower()}) at={stop - 0.2:.6g}e-9" for name, output in zip(names, cell.outputs)]
    tests = [(name, ">" if shown[output] else "<", vdd / 2) for name, output in zip(names, cell.outputs)]
    return Bench(lines, moving, stop, measures, tests)


def search_keys(cell, constraint):
    """The first search of each result: at each clock slew, or each pair of clock and data slews, or a
    flip-flop's runs with its other inputs high and with them low at the edge."""
    if constraint.axes == 2:
        return [f"{constraint.key}:{clock:g}:{data:g}" for clock in CONSTRAINT_SLEWS for data in CONSTRAINT_SLEWS]
    if constraint.axes == 1:
        return [f"{constraint.key}:{clock:g}" for clock in CONSTRAINT_SLEWS]
    return [f"{constraint.key}:high", f"{constraint.key}:low"] if flip_flop(cell) else [constraint.key]


def _points(constraint):
    """(clock slew, data slew) of each search key; a width by clock slew holds its data at the middle slew."""
    if constraint.axes == 2:
        return list(itertools.product(CONSTRAINT_SLEWS, repeat=2))
    return [(clock, SLEWS[MIDDLE]) for clock in CONSTRAINT_SLEWS]


def searches(cell, constraint, vdd, widths=None):
    """The bisections of a constraint: a flip-flop's second one starts from the bracket of its first.

    A setup or hold needs the stated least high widths of the clock, {clock slew: ns}.
    """
    if not flip_flop(cell):
        return [Search(constraint.key, constraint, _latch_search(cell, constraint, vdd))]
    if constraint.axes:
        if constraint.axes == 2 and widths is None:
            raise CharError(f"{cell.name}: the {constraint.label} needs the least high width of the clock")
        found = []
        for key, (clock, data) in zip(search_keys(cell, constraint), _points(constraint)):
            worst = condition(constraint, clock, data, widths[clock] if constraint.axes == 2 else None)
            checks = [(name, _flip_flop_search(cell, constraint, vdd, other.others, other))
                      for name, other in variants(worst).items()]
            found.append(Search(key, constraint, _flip_flop_search(cell, constraint, vdd, worst.others, worst), checks=checks))
        return found
    return [Search(key, constraint, _flip_flop_search(cell, constraint, vdd, others), WINDOW_STEPS[constraint.kind] if index else None)
            for index, (key, others) in enumerate(zip(search_keys(cell, constraint), (1, 0)))]


def _search_lines(cell, constraint, vdd, widths=None):
    return [line for search in searches(cell, constraint, vdd, widths) for line in _bisection(search)]


# Leakage states

LEAK_STOP = 3.0                     # ns, when a flip-flop's leakage state is set up
# Inner nodes of the off stacks settle through leakage alone, over milliseconds, and the
# operating point of a flip-flop cannot be steered to one stored state: nodesets come only
# from the netlist, and one operating point of all 80 states side by side, as the leakage
# bench takes them, ran for minutes. Each state is therefore set up by a transient that
# runs on to SETTLE and is read at its end. Its largest step stays a fiftieth of SETTLE,
# because ngspice's least step scales with it and a step of SETTLE / 10 ends the run at the
# edges that set the state up.
SETTLE = 10e-3                      # s
SETTLE_STEP = 200e-6                # s
SETTLE_CHARGE = 1e-14               # C, charge tolerance of the transient that sets a leakage state up


def leak_states(cell):
    """(input levels, flip-flop bits) of every leakage state; a held clear or preset allows only its own bits."""
    found = []
    controls = asynchronous_pins(cell) if flip_flop(cell) else {}
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        held, forced = dict(zip(cell.inputs, levels)), {}
        for pin, (active, bits) in controls.items():
            if held[pin] == active:
                forced |= bits
        for stored in itertools.product((0, 1), repeat=len(cell.stored)):
            if all(forced.get(node, level) == level for node, level in zip(cell.stored, stored)):
                found.append((levels, stored))
    return found


def leak_tag(levels, stored=()):
    return "".join(str(level) for level in (*levels, *stored))


def _settling_lines(cell, states, vdd):
    """A transient for each flip-flop leakage state, read once its inner nodes have settled.

    The clock pulses to load the bits from the data, or rises and stays high. Then the
    data and other inputs move to their levels, and the controls move last.
    """
    clock = storing_edge(cell)[0]
    data, controls = data_pins(cell), asynchronous_pins(cell)
    half, moved, last = QUICK / 2, 1.6, 2.0

    # Only the state that the edges leave matters, so they run at ngspice's own charge tolerance
    lines = [f"option chgtol={SETTLE_CHARGE:g}"]
    for levels, stored in states:
        held, bits = dict(zip(cell.inputs, levels)), dict(zip(cell.stored, stored))
        tag = leak_tag(levels, stored)
        lines.append(f"* leakage state {tag}")
        for pin in cell.inputs:
            target = vdd * held[pin]
            if pin == clock:
                points = _loading(vdd, stays=bool(held[pin])) + [(LEAK_STOP, target)]
            else:
                if pin in data:
                    begin, when = vdd * bits[data[pin]], moved
                elif pin in controls:
                    begin, when = vdd * (1 - controls[pin][0]), last
                else:
                    begin, when = 0, moved
                points = [(0, begin), (when - half, begin), (when + half, target), (LEAK_STOP, target)]
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {_pwl(points)} ]")
        names = ["ipwr", "ipb"] + [output.lower() for output in cell.outputs]
        lines += [f"tran 1p {SETTLE:.6g} 0 {SETTLE_STEP:.6g}",
                  f"meas tran ipwr find i(vvpwr) at={SETTLE:.6g}", f"meas tran ipb find i(vvpb) at={SETTLE:.6g}"]
        lines += [f"meas tran {output.lower()} find v({output.lower()}) at={SETTLE:.6g}" for output in cell.outputs]
        lines += [f'echo "LEAK {tag} ' + " ".join(f"{name}=$&{name}" for name in names) + '"', "destroy all"]
    return lines


def check_leak_states(cell, corner, states, leaks):
    """Every state must be solved, and its outputs must show the bits that were set up."""
    for levels, stored in states:
        tag = leak_tag(levels, stored)
        if tag not in leaks:
            raise CharError(f"{cell.name} at {corner.name}: no leakage for state {tag}")
        expected = stored_outputs(cell, dict(zip(cell.inputs, levels)), dict(zip(cell.stored, stored)))
        for output, level in expected.items():
            volts = leaks[tag].get(output.lower())
            if volts is None:
                raise CharError(f"{cell.name} at {corner.name}: no voltage of {output} in state {tag}")
            if (volts > corner.vdd / 2) != bool(level):
                raise CharError(f"{cell.name} at {corner.name}: {output} is {volts:.3g} V in leakage state {tag}, "
                                f"which must show {level}: the state was lost as it settled")


def _operating_lines(cell, states, vdd):
    """A DC operating point for each input state of a cell that stores no bit across it."""
    lines = []
    for levels, _ in states:
        for pin, level in zip(cell.inputs, levels):
            lines.append(f"alter @v{pin.lower()}[pwl] = [ 0 {vdd * level:g} 1 {vdd * level:g} ]")
        lines += ["op", "let ipwr = vvpwr#branch", "let ipb = vvpb#branch"]
        lines.append(f'echo "LEAK {leak_tag(levels)} ipwr=$&ipwr ipb=$&ipb"')
    return lines


# Decks of a cell at a corner

# ngspice loads the kit's models in about 1.5 s, so the work of a cell and corner is split
# into decks of about DECK_WORK device-nanoseconds of transient, under a minute on one core
DECK_WORK = 40000
# A flip-flop's leakage state, 3 ns of edges and then 10 ms in large steps, costs about as
# much as a transient of this length (ns)
SETTLE_WORK = 3.0


@dataclass
class Deck:
    """One ngspice process of a cell at a corner."""

    name: str             # file stem in the folder of the cell and corner
    kind: str             # select, tables, search or leakage
    lines: list           # control lines after the preamble
    work: float           # device-nanoseconds, to start the largest first
    runs: list = field(default_factory=list)
    searches: list = field(default_factory=list)


def _devices(netlist):
    """Devices of an extracted netlist, by which the work of its decks is weighed."""
    found = sum(1 for line in Path(netlist).read_text().splitlines() if line[:1] in "XxMm")
    if not found:
        raise CharError(f"{netlist}: no devices")
    return found


def _split(items, work, limit):
    """Consecutive groups of items of about equal work, as few as keep each near limit; an item is never split."""
    total = sum(work(item) for item in items)
    if total <= 0:
        return [list(items)] if items else []
    count = max(1, min(len(items), math.ceil(total / limit)))
    groups, done = [[] for _ in range(count)], 0.0
    for item in items:
        groups[min(count - 1, int((done + work(item) / 2) * count / total))].append(item)
        done += work(item)
    return [group for group in groups if group]


def _run_work(cell, run, devices):
    _, _, fall, stop = _timing(run.slew, run.load, lead(cell, run.load))
    return devices * (stop if run.whole else fall)


def choose(cell, results):
    """The side state of each arc with the longest delay of each output edge at the middle of the table.

    Returns {(output, related): {output edge: state}}.
    """
    slew, load = SLEWS[MIDDLE], LOADS[MIDDLE]
    chosen = {}
    for arc in cell.arcs:
        out = arc.output.lower()
        found = [(results[run_tag(arc.related, side, slew, load)], side) for side in arc.states]
        chosen[arc.output, arc.related] = {edge: max(found, key=lambda item: item[0][f"d{edge[0]}_{out}"])[1]
                                           for edge, _ in arc.edges}
    return chosen


def table_runs(cell, chosen):
    """Every run of the tables and the quiet pins, a run that measures only its first edge where no arc needs the other.

    The runs at the middle of the table are whole, because the pin capacitance is read
    from both of their edges.
    """
    needed = {}
    for arc in cell.arcs:
        for edge, related_edge in arc.edges:
            side = chosen[arc.output, arc.related][edge]
            needed.setdefault(run_tag(arc.related, side, 0, 0), set()).add(related_edge)
    runs = {}
    for arc in cell.arcs:
        for side in chosen[arc.output, arc.related].values():
            for slew, load in itertools.product(SLEWS, LOADS):
                tag = run_tag(arc.related, side, slew, load)
                middle = (slew, load) == (SLEWS[MIDDLE], LOADS[MIDDLE])
                whole = middle or needed[run_tag(arc.related, side, 0, 0)] != {arc.first}
                run = runs.setdefault(tag, Run(tag, arc.related, side, slew, load, [], arc.first, whole))
                if arc.output not in run.outputs:
                    run.outputs.append(arc.output)
    for related in cell.inputs:
        side = quiet_state(cell, related)
        if side is not None:
            tag = run_tag(related, side, SLEWS[MIDDLE], LOADS[MIDDLE], quiet=True)
            runs[tag] = Run(tag, related, side, SLEWS[MIDDLE], LOADS[MIDDLE], [])
    return list(runs.values())


def selection_runs(cell):
    """Every side state of every arc at the middle of the table, and the quiet runs, which need no selection."""
    slew, load = SLEWS[MIDDLE], LOADS[MIDDLE]
    runs = {}
    for arc in cell.arcs:
        for side in arc.states:
            tag = run_tag(arc.related, side, slew, load)
            runs.setdefault(tag, Run(tag, arc.related, side, slew, load, [], arc.first)).outputs.append(arc.output)
    for related in cell.inputs:
        side = quiet_state(cell, related)
        if side is not None:
            tag = run_tag(related, side, slew, load, quiet=True)
            runs[tag] = Run(tag, related, side, slew, load, [])
    return list(runs.values())


def search_groups(cell, vdd, widths=None):
    """Searches that share a deck: a second search starts from its first's bracket, and a search at
    one pair of slews stands alone. Without the clock's widths, the setups and holds wait for them."""
    groups = []
    for constraint in constraints(cell):
        if (constraint.axes == 2) != (widths is not None):
            continue
        found = searches(cell, constraint, vdd, widths)
        groups += [[search] for search in found] if constraint.axes else [found]
    return groups


class Characterisation:
    """The ngspice decks of one cell at one corner, and the checks on what they return.

    The selection deck runs every side state at the middle of the table, and the decks
    of the tables follow it. The searches and the leakage states need no selection, so
    their decks can run at once, but a flip-flop's setups and holds wait for the least
    high widths of its clock.
    """

    def __init__(self, cell, corner, netlist, work):
        if not Path(netlist).is_file():
            raise CharError(f"missing extracted netlist {netlist} (run signoff extract)")
        self.cell, self.corner, self.netlist = cell, corner, Path(netlist).resolve()
        self.folder = Path(work) / cell.name / corner.name
        self.folder.mkdir(parents=True, exist_ok=True)
        self.devices = _devices(netlist)
        self.states = leak_states(cell)
        self.chosen, self.runs, self.results, self.leaks = None, [], {}, {}
        self.where = f"{cell.name} at {corner.name}"
        self.waiting = flip_flop(cell) and any(constraint.axes == 2 for constraint in constraints(cell))
        self.outstanding = set()      # keys of searches run again and not yet returned

    def text(self, deck):
        lines = preamble(self.cell, self.corner, self.netlist, deck.name)
        # The selection keeps the preamble's tolerance, because side states whose delays lie
        # within a picosecond of each other would otherwise trade places
        if deck.kind in ("tables", "search"):
            lines.append(f"option chgtol={CHARGE:g}")
        lines += deck.lines
        return "\n".join(lines + [".endc", ".end"]) + "\n"

    def first(self):
        cell, vdd = self.cell, self.corner.vdd
        runs = selection_runs(cell)
        lines = [line for run in runs for line in _run_lines(cell, run, vdd)]
        if not flip_flop(cell):
            lines += _operating_lines(cell, self.states, vdd)
        decks = [Deck("select", "select", lines, sum(_run_work(cell, run, self.devices) for run in runs), runs)]

        decks += self._searches(search_groups(cell, vdd), "searches")

        # A flip-flop's leakage states, set up and settled
        if flip_flop(cell):
            groups = _split(self.states, lambda state: self.devices * SETTLE_WORK, DECK_WORK)
            for index, group in enumerate(groups, 1):
                decks.append(Deck(f"leakage{index}", "leakage", _settling_lines(cell, group, vdd),
                                  self.devices * SETTLE_WORK * len(group)))
        return decks

    def _searches(self, found, name):
        """Decks of about equal work from groups of searches."""
        decks = []
        for index, group in enumerate(_split(found, self._search_work, DECK_WORK), 1):
            members = [search for searches_of in group for search in searches_of]
            decks.append(Deck(f"{name}{index}", "search", [line for search in members for line in _bisection(search)],
                              self._search_work(members), searches=members))
        return decks

    def _search_work(self, found):
        return self.devices * sum(search.bench.stop * search.steps for search in found)

    def take(self, deck, output, log):
        """Store what a deck returned, and return the decks that it makes ready."""
        results, leaks = _parse(output, self.cell, self.corner)
        self.leaks.update(leaks)
        if deck.kind in ("select", "tables"):
            _missing(self.cell, self.corner, deck.runs, results, log)
        if deck.kind == "select":
            return self._tables(results)
        if deck.kind == "tables":
            for run in deck.runs:
                middle = self.results.get(run_tag(run.related, run.side, SLEWS[MIDDLE], LOADS[MIDDLE]), {})
                if not run.whole and not {"il", "ilb"} <= middle.keys():
                    raise CharError(f"{self.where}: no standing current of {run.tag} from the middle of the table")
                if not run.whole:
                    results[run.tag] |= {"il": middle["il"], "ilb": middle["ilb"]}
            self.results.update(results)
        if deck.kind == "search":
            again = self._brackets(deck, results, output, log)
            self.outstanding -= {search.key for search in deck.searches}
            self.outstanding |= {search.key for found in again for search in found.searches}
            return again + self._data_searches()
        return []

    def _data_searches(self):
        """The setup and hold decks, once every least high width of the clock has its result."""
        if not self.waiting:
            return []
        clock = storing_edge(self.cell)[0]
        width = next(constraint for constraint in constraints(self.cell) if constraint.key == f"pulse:rise:{clock}")
        keys = search_keys(self.cell, width)
        if any(f"constraint:{key}" not in self.results for key in keys):
            return []
        if any(key == found or key.startswith(f"{found}:") for key in self.outstanding for found in keys):
            return []
        self.waiting = False
        widths = stated_widths(self.results, self.cell)
        print(f"{self.where}: least high width of {clock} stated as "
              + ", ".join(f"{value:.3f} ns at {slew:g} ns" for slew, value in widths.items()))
        return self._searches(search_groups(self.cell, self.corner.vdd, widths), "setups")

    def _tables(self, selected):
        cell, vdd = self.cell, self.corner.vdd
        self.chosen = choose(cell, selected)
        self.runs = table_runs(cell, self.chosen)

        # The selection ran the middle of the table already, with the same lines
        again = [run for run in self.runs if run.tag not in selected]
        self.results.update({run.tag: selected[run.tag] for run in self.runs if run.tag in selected})
        groups = _split(again, lambda run: _run_work(cell, run, self.devices), DECK_WORK)
        return [Deck(f"tables{index}", "tables", [line for run in group for line in _run_lines(cell, run, vdd)],
                     sum(_run_work(cell, run, self.devices) for run in group), group)
                for index, group in enumerate(groups, 1)]

    def _brackets(self, deck, results, output, log):
        """Keep each search whose window held, and return a whole search for every other and for every check that failed."""
        flags = _flags(output, self.cell, self.corner)
        again = []
        for search in deck.searches:
            key = f"constraint:{search.key}"
            if key not in results:
                raise CharError(f"{self.where}: no result for the {search.constraint.label} ({search.key}), see {log}")
            needed = [("BRACKET", search.key)] * (search.window is not None)
            needed += [("CHECKED", search.key, name) for name, _ in search.checks]
            for flag in needed:
                if flag not in flags:
                    raise CharError(f"{self.where}: no {' '.join(flag)} line, see {log}")
            if search.window is not None and flags["BRACKET", search.key] != 1:
                again.append(Search(search.key, search.constraint, search.bench))
                continue
            self.results[key] = results[key]
            _report(self, search, results[key], flags)
            # A condition that stores the wrong bits at the passing end gets a search of its own above it
            passed = results[key]["pass"] * 1e9
            again += [Search(f"{search.key}:{name}", search.constraint, check, ABOVE_STEPS, above=passed)
                      for name, check in search.checks if flags["CHECKED", search.key, name] != 1]
        if not again:
            return []
        print(f"{self.where}: searching {', '.join(search.key for search in again)} again over the whole range")
        lines = [line for search in again for line in _bisection(search)]
        return [Deck(f"{deck.name}-again", "search", lines, self._search_work(again), searches=again)]

    def outcome(self):
        """(chosen side states, results, leakage) once every deck has returned, after the checks."""
        _missing(self.cell, self.corner, self.runs, self.results, self.folder)
        check_constraints(self.cell, self.corner, self.results)
        absent = [leak_tag(*state) for state in self.states if leak_tag(*state) not in self.leaks]
        if absent:
            raise CharError(f"{self.where}: no result for leak {absent[:4]}, see {self.folder}")
        if flip_flop(self.cell):
            check_leak_states(self.cell, self.corner, self.states, self.leaks)
        return self.chosen, self.results, self.leaks


def _report(job, search, found, flags):
    """Print a search's result and its bracket, whose width is its resolution, and its checks."""
    steps = search.steps - len(search.checks)
    checks = [f"{name} {'holds' if flags['CHECKED', search.key, name] == 1 else 'FAILS'}" for name, _ in search.checks]
    print(f"{job.where}: {search.constraint.label} ({search.key}) {found['pass'] * 1e9:.4f} ns, bracket "
          f"{found['fail'] * 1e9:.4f} to {found['pass'] * 1e9:.4f} ns "
          f"({(found['pass'] - found['fail']) * 1e12:.2f} ps) after {steps} steps"
          + (f", at which {', '.join(checks)}" if checks else ""))


# Running

def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise CharError(f"{where}: {text!r} is not a number") from None


def _run_deck(folder, name, text):
    """Run one deck in its folder: (output, seconds). The log goes beside the deck."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=3600)
    except FileNotFoundError:
        raise CharError("ngspice is not on PATH") from None
    log = path.with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CharError(f"ngspice exited {done.returncode}, see {log}")
    return done.stdout, time.monotonic() - started


def _parse(output, cell, corner):
    """The RESULT, CONSTRAINT and LEAK lines of a deck's output."""
    results, leaks = {}, {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["RESULT"]:
            values = {}
            for word in words[2:]:
                key, _, value = word.partition("=")
                values[key] = _number(value, f"{cell.name} {corner.name} {words[1]} {key}")
            results[words[1]] = values
        elif words[:1] == ["CONSTRAINT"] and len(words) == 4:
            results[f"constraint:{words[1]}"] = {"pass": _number(words[2], f"{cell.name} {words[1]}"),
                                                 "fail": _number(words[3], f"{cell.name} {words[1]}")}
        elif words[:1] == ["LEAK"]:
            values = dict(word.split("=", 1) for word in words[2:])
            leaks[words[1]] = {key: _number(value, f"{cell.name} {corner.name} leak {words[1]}")
                               for key, value in values.items()}
    return results, leaks


def _flags(output, cell, corner):
    """{(BRACKET, key) or (CHECKED, key, name): 1 where the test passed, else 0} of a search deck's output."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["BRACKET"] and len(words) == 3 or words[:1] == ["CHECKED"] and len(words) == 4:
            where = f"{cell.name} {corner.name} {words[0].lower()} {' '.join(words[1:-1])}"
            value = _number(words[-1], where)
            if value not in (0, 1):
                raise CharError(f"{where}: {words[-1]} is not a test result")
            found[tuple(words[:-1])] = int(value)
    return found


def _ngspice(folder, name, text, cell, corner):
    """Run one deck in its folder and return its RESULT and LEAK lines."""
    try:
        output, _ = _run_deck(folder, Path(name).stem, text)
    except CharError as error:
        raise CharError(f"{cell.name} at {corner.name}: {error}") from None
    results, leaks = _parse(output, cell, corner)
    return results, leaks, Path(folder) / Path(name).with_suffix(".log")


def _missing(cell, corner, runs, results, log):
    missing = [run.tag for run in runs if run.tag not in results]
    if missing:
        raise CharError(f"{cell.name} at {corner.name}: no result for {missing[:4]} "
                        f"({len(missing)} in all), see {log}")


def check_constraints(cell, corner, results):
    """A search that ends at an end of its range found no boundary inside it."""
    for constraint in constraints(cell):
        low, high = constraint.span
        step = (high - low) / 2 ** constraint.steps
        for key in search_keys(cell, constraint):
            found = results.get(f"constraint:{key}")
            if found is None:
                raise CharError(f"{cell.name} at {corner.name}: no result for the {constraint.label} ({key})")
            for name, found in _results_of(results, key):
                if found["pass"] * 1e9 > high - step or found["fail"] * 1e9 < low + step:
                    raise CharError(f"{cell.name} at {corner.name}: the {constraint.label} ({name}) lies outside "
                                    f"{low} to {high} ns")


def _results_of(results, key):
    """(key, bracket) of a first search and of every search of its conditions."""
    return [(name.removeprefix("constraint:"), found) for name, found in results.items()
            if name == f"constraint:{key}" or name.startswith(f"constraint:{key}:")]


def simulate(cell, corner, netlist, work):
    """Every deck of a cell at a corner, one after another."""
    job = Characterisation(cell, corner, netlist, work)
    ready = job.first()
    while ready:
        deck = ready.pop(0)
        try:
            output, _ = _run_deck(job.folder, deck.name, job.text(deck))
        except CharError as error:
            raise CharError(f"{job.where}: {error}") from None
        ready += job.take(deck, output, job.folder / f"{deck.name}.log")
    return job.outcome()


# Tables

def rising(cell, related, side, edge):
    """The outputs that rise as the related pin makes this edge at these side levels."""
    after = tuple((1 if edge == "rise" else 0) if pin == related else side[pin] for pin in cell.inputs)
    return [output for output in switching(cell, related, side) if cell.tables[output][after]]


def tables(cell, corner, chosen, results, leaks):
    """Liberty tables in ns, pF, pJ and nW from the raw results."""
    vdd = corner.vdd
    timing, power, capacitance = {}, {}, {}
    for arc in cell.arcs:
        out = arc.output.lower()
        table = {f"{kind}": [[None] * len(LOADS) for _ in SLEWS] for edge, _ in arc.edges
                 for kind in (f"cell_{edge}", f"{edge}_transition", f"{edge}_power")}
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                # Slowest side state for each edge
                for edge, related_edge in arc.edges:
                    state = chosen[arc.output, arc.related][edge]
                    result = results[run_tag(arc.related, state, slew, load)]
                    table[f"cell_{edge}"][i][j] = result[f"d{edge[0]}_{out}"] * 1e9
                    table[f"{edge}_transition"][i][j] = result[f"s{edge[0]}_{out}"] * 1e9
                    # Every output that rises in the same window charges its own load
                    charged = len(rising(cell, arc.related, state, related_edge)) * load
                    table[f"{edge}_power"][i][j] = _energy(result, related_edge[0], vdd, charged,
                                                           _timing(slew, load, lead(cell, load))) * 1e12
        timing[arc.output, arc.related] = table

    # Input pins: charge over swing, and energy when no output switches
    for related in cell.inputs:
        found = [value for tag, value in results.items() if tag.startswith(f"{related}:")
                 and tag.endswith(f":{SLEWS[MIDDLE]}:{LOADS[MIDDLE]}") and ":quiet:" not in tag]
        found = found or [value for tag, value in results.items() if tag.startswith(f"{related}:quiet:")]
        if not found:
            raise CharError(f"{cell.name}: no run drives {related}")
        rise = sum(-r["qr"] for r in found) / len(found) / vdd * 1e12
        fall = sum(r["qf"] for r in found) / len(found) / vdd * 1e12
        capacitance[related] = (rise, fall)
        side = quiet_state(cell, related)
        quiet = results.get(run_tag(related, side, SLEWS[MIDDLE], LOADS[MIDDLE], quiet=True)) if side is not None else None
        if quiet is not None:
            timing_window = _timing(SLEWS[MIDDLE], LOADS[MIDDLE], lead(cell, LOADS[MIDDLE]))
            power[related] = (_energy(quiet, "r", vdd, 0.0, timing_window) * 1e12,
                              _energy(quiet, "f", vdd, 0.0, timing_window) * 1e12)

    leakage = {}
    for tag, value in leaks.items():
        leakage[tag] = -(value["ipwr"] + value["ipb"]) * vdd * 1e9

    timing.update(constraint_values(cell, results))
    return timing, power, capacitance, leakage


def constraint_values(cell, results):
    """{("constraint", kind, pin): (related, {edge: ns})}: the least time that passed every search of
    a constraint, by clock slew (rows) and data slew for a setup or hold of a flip-flop."""
    timing = {}
    for constraint in constraints(cell):
        related, values = timing.setdefault(("constraint", constraint.kind, constraint.pin), (constraint.related, {}))
        worst = [max(found["pass"] for _, found in _results_of(results, key)) * 1e9 for key in search_keys(cell, constraint)]
        if constraint.axes == 2:
            count = len(CONSTRAINT_SLEWS)
            values[constraint.direction] = [worst[row * count:(row + 1) * count] for row in range(count)]
        elif constraint.axes == 1:
            values[constraint.direction] = list(stated_widths(results, cell).values())
        else:
            values[constraint.direction] = max(worst)
    return timing


def _energy(result, edge, vdd, load, window):
    """Supply energy of one edge less leakage and the charge of the load (J)."""
    _, start, fall, stop = window
    length = (fall - start) if edge == "r" else (stop - fall)
    charge = -(result[f"e{edge}"] + result[f"e{edge}b"])
    leakage = -(result["il"] + result["ilb"]) * length * 1e-9
    return (charge - leakage) * vdd - load * 1e-12 * vdd * vdd


# Liberty

def _row(values):
    return ", ".join(f"{value:.6f}" for value in values)


def _table(name, template, grid):
    lines = [f'        {name} ("{template}") {{',
             f'          index_1("{_row(SLEWS)}");', f'          index_2("{_row(LOADS)}");', "          values( \\"]
    rows = [f'            "{_row(row)}"' for row in grid]
    lines.append(", \\\n".join(rows) + ");")
    lines.append("        }")
    return lines


def _when(cell, tag):
    names = cell.inputs + cell.stored
    if len(tag) != len(names):
        raise CharError(f"{cell.name}: leakage state {tag} does not name {' '.join(names)}")
    return "&".join(pin if level == "1" else f"!{pin}" for pin, level in zip(names, tag))


def liberty(corner, cells, figures):
    name = f"{LIBRARY}__{corner.name}"
    lines = [
        f"/* Generated by {GENERATOR} from the netlists of signoff extract; do not edit. */",
        f'library ("{name}") {{',
        '  technology ("cmos");', '  delay_model : "table_lookup";',
        '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
        '  leakage_power_unit : "1nW";', '  pulling_resistance_unit : "1kohm";',
        '  capacitive_load_unit (1.0, "pf");',
        "  input_threshold_pct_rise : 50.0;", "  input_threshold_pct_fall : 50.0;",
        "  output_threshold_pct_rise : 50.0;", "  output_threshold_pct_fall : 50.0;",
        "  slew_lower_threshold_pct_rise : 20.0;", "  slew_lower_threshold_pct_fall : 20.0;",
        "  slew_upper_threshold_pct_rise : 80.0;", "  slew_upper_threshold_pct_fall : 80.0;",
        "  slew_derate_from_library : 1.0;",
        f"  nom_process : 1.0;", f"  nom_voltage : {corner.vdd:g};", f"  nom_temperature : {corner.temp:g};",
        f'  default_operating_conditions : "{corner.name}";',
        f'  operating_conditions ("{corner.name}") {{',
        f"    process : 1.0;", f"    voltage : {corner.vdd:g};", f"    temperature : {corner.temp:g};", "  }",
        f"  default_max_transition : {SLEWS[-1]:g};", "  default_input_pin_cap : 0.0;",
        "  default_output_pin_cap : 0.0;", "  default_inout_pin_cap : 0.0;",
        "  default_leakage_power_density : 0.0;", "  default_cell_leakage_power : 0.0;",
        "  default_fanout_load : 1.0;",
        f'  voltage_map ("VPWR", {corner.vdd:g});', '  voltage_map ("VGND", 0.0);',
        f'  voltage_map ("VPB", {corner.vdd:g});', '  voltage_map ("VNB", 0.0);',
        '  lu_table_template ("delay_5x5") {', "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1("{_row(SLEWS)}");', f'    index_2("{_row(LOADS)}");', "  }",
        '  power_lut_template ("energy_5x5") {', "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1("{_row(SLEWS)}");', f'    index_2("{_row(LOADS)}");', "  }",
        '  power_lut_template ("energy_1") {', "    variable_1 : input_transition_time;",
        f'    index_1("{SLEWS[MIDDLE]:.6f}");', "  }",
        '  lu_table_template ("constraint_1x1") {', "    variable_1 : related_pin_transition;",
        "    variable_2 : constrained_pin_transition;",
        f'    index_1("{SLEWS[MIDDLE]:.6f}");', f'    index_2("{SLEWS[MIDDLE]:.6f}");', "  }",
        '  lu_table_template ("constraint_3x3") {', "    variable_1 : related_pin_transition;",
        "    variable_2 : constrained_pin_transition;",
        f'    index_1("{_row(CONSTRAINT_SLEWS)}");', f'    index_2("{_row(CONSTRAINT_SLEWS)}");', "  }",
        '  lu_table_template ("width_3") {', "    variable_1 : related_pin_transition;",
        f'    index_1("{_row(CONSTRAINT_SLEWS)}");', "  }",
    ]
    for cell in sorted(cells, key=lambda cell: cell.name):
        lines += _cell(cell, figures.get(cell.name))
    lines += ["}", ""]
    return "\n".join(lines)


def _cell(cell, figures):
    lines = [f'  cell ("{cell.name}") {{', f"    area : {cell.area:.6f};"]
    if figures is None:
        lines += ["    dont_touch : true;", "    dont_use : true;"]
    supplies = [port for port in cell.ports if port in SUPPLIES]
    kinds = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
    for port in supplies:
        lines += [f'    pg_pin ("{port}") {{', f'      pg_type : "{kinds[port]}";', f'      voltage_name : "{port}";', "    }"]
    if figures is None:
        return lines + ["  }"]

    timing, power, capacitance, leakage = figures
    clock = storing_edge(cell)[0] if cell.storage else None
    for kind, node, inverse, attributes in cell.storage["groups"] if cell.storage else []:
        lines.append(f'    {kind} ("{node}", "{inverse}") {{')
        lines += [f'      {key} : "{value}";' for key, value in attributes.items()]
        lines.append("    }")
    for tag in sorted(leakage):
        lines += ["    leakage_power () {", f"      value : {leakage[tag]:.6f};", f'      when : "{_when(cell, tag)}";', "    }"]
    lines.append(f"    cell_leakage_power : {sum(leakage.values()) / len(leakage):.6f};")
    power_pins = ['      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
    for pin in cell.inputs:
        rise, fall = capacitance[pin]
        lines += [f'    pin ("{pin}") {{', "      direction : input;",
                  f"      capacitance : {(rise + fall) / 2:.6f};", f"      rise_capacitance : {rise:.6f};",
                  f"      fall_capacitance : {fall:.6f};", f"      max_transition : {SLEWS[-1]:g};"] + power_pins
        if pin == clock:
            lines.append("      clock : true;")
        lines += _constraint_groups(cell, timing, pin)
        if pin in power:
            lines += ["      internal_power () {",
                      f'        rise_power ("energy_1") {{ index_1("{SLEWS[MIDDLE]:.6f}"); values("{power[pin][0]:.6f}"); }}',
                      f'        fall_power ("energy_1") {{ index_1("{SLEWS[MIDDLE]:.6f}"); values("{power[pin][1]:.6f}"); }}',
                      "      }"]
        lines.append("    }")
    for output in cell.outputs:
        lines += [f'    pin ("{output}") {{', "      direction : output;",
                  f'      function : "{cell.functions[output]}";', f"      max_capacitance : {LOADS[-1]:g};",
                  f"      max_transition : {SLEWS[-1]:g};"] + power_pins
        for arc in [a for a in cell.arcs if a.output == output]:
            table = timing[output, arc.related]
            edges = [edge for edge in ("rise", "fall") if f"cell_{edge}" in table]
            lines += ["      internal_power () {", f'        related_pin : "{arc.related}";']
            for edge in edges:
                lines += [f"  {line}" for line in _table(f"{edge}_power", "energy_5x5", table[f"{edge}_power"])]
            lines += ["      }", "      timing () {", f'        related_pin : "{arc.related}";',
                      f"        timing_sense : {arc.sense};", f"        timing_type : {arc.kind};"]
            for edge in edges:
                for key in (f"cell_{edge}", f"{edge}_transition"):
                    lines += _table(key, "delay_5x5", table[key])
            lines.append("      }")
        lines.append("    }")
    return lines + ["  }"]


def _constraint_groups(cell, timing, pin):
    """The setup, hold, recovery, removal and pulse width groups of a constrained pin."""
    lines = []
    if not cell.storage:
        return lines
    clock_edge = {"rise": "rising", "fall": "falling"}[storing_edge(cell)[1]]
    for kind in KINDS:
        found = timing.get(("constraint", kind, pin))
        if not found:
            continue
        related, values = found
        lines += ["      timing () {", f'        related_pin : "{related}";',
                  f"        timing_type : {'min_pulse_width' if kind == 'pulse' else f'{kind}_{clock_edge}'};"]
        for direction in ("rise", "fall"):
            if direction in values:
                lines += _constraint(f"{direction}_constraint", values[direction])
        lines.append("      }")
    return lines


def _constraint(name, value):
    """A constraint by clock (rows) and data slew, a width by the pin's own slew, or one value at the middle
    slew of the delay tables on both pins."""
    if isinstance(value, list) and isinstance(value[0], list):
        rows = ", \\\n".join(f'            "{_row(row)}"' for row in value)
        return [f'        {name} ("constraint_3x3") {{', f'          index_1("{_row(CONSTRAINT_SLEWS)}");',
                f'          index_2("{_row(CONSTRAINT_SLEWS)}");', "          values( \\", rows + ");", "        }"]
    if isinstance(value, list):
        return [f'        {name} ("width_3") {{', f'          index_1("{_row(CONSTRAINT_SLEWS)}");',
                f'          values("{_row(value)}");', "        }"]
    return [f'        {name} ("constraint_1x1") {{', f'          index_1("{SLEWS[MIDDLE]:.6f}");',
            f'          index_2("{SLEWS[MIDDLE]:.6f}");', f'          values("{value:.6f}");', "        }"]


# Verilog delays

def _block(text, start):
    """The text of the brace block that opens at or after start."""
    opening = text.index("{", start)
    depth = 0
    for position in range(opening, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[opening + 1:position]
    raise CharError("unbalanced braces in the Liberty file")


CHECKS = re.compile(r"timing_type : ((setup|hold|recovery|removal)_(rising|falling)|min_pulse_width)")


def _cell_body(text, cell):
    match = re.search(rf'cell \("{re.escape(cell)}"\)', text)
    if not match:
        raise CharError(f"no cell {cell} in the Liberty file")
    return _block(text, match.end())


def _timing_groups(text, cell):
    """(pin, related pin, timing_type, group text) of each timing group of a cell."""
    body = _cell_body(text, cell)
    for pin in re.finditer(r'pin \("(\w+)"\)', body):
        group = _block(body, pin.end())
        for timing in re.finditer(r"timing \(\)", group):
            arc = _block(group, timing.end())
            related = re.search(r'related_pin : "(\w+)"', arc)
            kind = re.search(r"timing_type : (\w+)", arc)
            yield pin.group(1), related and related.group(1), kind.group(1) if kind else "combinational", arc


def timing_tables(text, cell, keys=("cell_rise", "cell_fall")):
    """{(related, output): {key: rows}} of a cell's delay tables in a Liberty text written here.

    A clear arc has only its fall tables and a preset arc only its rise tables.
    """
    found = {}
    for pin, related, kind, arc in _timing_groups(text, cell):
        if CHECKS.search(arc):
            continue
        needed = [key for key in keys if {"clear": "fall", "preset": "rise"}.get(kind, "") in key]
        values = {}
        for key in keys:
            table = re.search(rf'{key} \("\w+"\) \{{.*?values\((.*?)\);', arc, re.DOTALL)
            if not related or not table and key in needed:
                raise CharError(f"{cell}: a timing group of {pin} lacks related_pin or {key}")
            if not table:
                continue
            where = f"{cell} {key} of {related} to {pin}"
            rows = [[_number(v.strip(), where) for v in row.split(",")]
                    for row in re.findall(r'"([^"]+)"', table.group(1))]
            if len(rows) != len(SLEWS) or any(len(row) != len(LOADS) for row in rows):
                raise CharError(f"{where} is not {len(SLEWS)} by {len(LOADS)}")
            values[key] = rows
        found[related, pin] = values
    return found


def delays(text, cell):
    """{(related, output): (rise, fall)} in ns from the middle entry of each delay table, None for an edge with none."""
    return {arc: tuple(tables[key][MIDDLE][MIDDLE] if key in tables else None for key in ("cell_rise", "cell_fall"))
            for arc, tables in timing_tables(text, cell).items()}


@dataclass
class Table:
    """A constraint table: rows by related pin slew (index_1), columns by constrained pin slew (index_2), in ns."""

    related: tuple
    constrained: tuple
    rows: list

    def at(self, related, constrained):
        """The constraint at two slews, by bilinear interpolation inside the indices; a 1x1 table holds at every slew."""
        return _bilinear(self.related, self.constrained, self.rows, related, constrained)


def _bilinear(first, second, rows, x, y):
    def place(index, value, name):
        if len(index) == 1:
            return 0, 0.0
        if not index[0] <= value <= index[-1]:
            raise CharError(f"{name} {value} ns lies outside {index[0]} to {index[-1]} ns")
        k = min(max(k for k in range(len(index)) if index[k] <= value), len(index) - 2)
        return k, (value - index[k]) / (index[k + 1] - index[k])

    i, u = place(first, x, "slew")
    j, v = place(second, y, "slew")
    at = lambda a, b: rows[min(a, len(first) - 1)][min(b, len(second) - 1)]
    return ((1 - u) * (1 - v) * at(i, j) + u * (1 - v) * at(i + 1, j)
            + (1 - u) * v * at(i, j + 1) + u * v * at(i + 1, j + 1))


def _constraint_table(group, where):
    """A Table from the text of a rise_constraint or fall_constraint group."""
    numbers = lambda text: [_number(value.strip(), where) for value in text.split(",")]
    indices = [re.search(rf'index_{n}\("([^"]*)"\)', group) for n in (1, 2)]
    values = re.search(r"values\((.*?)\);", group, re.DOTALL)
    if not values or not indices[0]:
        raise CharError(f"{where} lacks an index or its values")
    rows = [numbers(row) for row in re.findall(r'"([^"]*)"', values.group(1))]
    related = tuple(numbers(indices[0].group(1)))
    # A table of one index holds one value for each of its slews
    if not indices[1]:
        if len(rows) != 1 or len(rows[0]) != len(related):
            raise CharError(f"{where} is not one row of {len(related)}")
        return Table(related, (0.0,), [[value] for value in rows[0]])
    constrained = tuple(numbers(indices[1].group(1)))
    if len(rows) != len(related) or any(len(row) != len(constrained) for row in rows):
        raise CharError(f"{where} is not {len(related)} by {len(constrained)}")
    return Table(related, constrained, rows)


def constraint_tables(text, cell):
    """{(kind, pin, related): (clock edge, {edge: Table})} of a cell's setup, hold, recovery, removal and pulse width groups.

    The clock edge is rising or falling, or None for a pulse width.
    """
    found = {}
    for pin, related, kind, arc in _timing_groups(text, cell):
        match = CHECKS.search(arc)
        if not match:
            continue
        if not related:
            raise CharError(f"{cell}: a {kind} group of {pin} has no related_pin")
        name = match.group(2) or "pulse"
        tables = {}
        for edge in ("rise", "fall"):
            group = re.search(rf'{edge}_constraint \("\w+"\) \{{(.*?)\}}', arc, re.DOTALL)
            if group:
                tables[edge] = _constraint_table(group.group(1), f"{cell} {name} {edge}_constraint of {pin}")
        if not tables:
            raise CharError(f"{cell}: the {kind} group of {pin} has no constraint")
        found[name, pin, related] = (match.group(3), tables)
    return found


def limits(text, cell):
    """{(kind, pin, related): (clock edge, {edge: ns})} of a cell's constraint groups at the middle slew on both pins."""
    middle = SLEWS[MIDDLE]
    return {key: (edge, {name: table.at(middle, middle) for name, table in tables.items()})
            for key, (edge, tables) in constraint_tables(text, cell).items()}


def lookup(rows, slew, load):
    """Bilinear interpolation in a slew by load table, inside its index range."""
    if not (SLEWS[0] <= slew <= SLEWS[-1] and LOADS[0] <= load <= LOADS[-1]):
        raise CharError(f"slew {slew} ns and load {load} pF lie outside the table")
    return _bilinear(SLEWS, LOADS, rows, slew, load)


def specify(text, cell, source):
    """A specify block from the middle entry of each delay table of a Liberty text, and its setup and hold checks.

    A path with one edge in Liberty (a clear or preset) takes one delay. A check takes the
    larger of the rise and fall constraints, so that it holds for either data edge.
    """
    lines = [f"  // Delays from {source} at {SLEWS[MIDDLE]} ns and {LOADS[MIDDLE]} pF, written by {GENERATOR}",
             "  specify"]
    for (related, output), edges in delays(text, cell).items():
        values = ", ".join(f"{value:.4f}" for value in edges if value is not None)
        lines.append(f"    ({related} => {output}) = ({values});")
    found = limits(text, cell)
    for (kind, pin, related), (edge, setup) in found.items():
        if kind != "setup":
            continue
        if ("hold", pin, related) not in found:
            raise CharError(f"{cell}: {pin} has a setup against {related} and no hold")
        hold = found["hold", pin, related][1]
        clock = "posedge" if edge == "rising" else "negedge"
        lines.append(f"    $setuphold({clock} {related}, {pin}, {max(setup.values()):.4f}, {max(hold.values()):.4f});")
    lines.append("  endspecify")
    return lines


def write_specify(verilog, lines):
    """Replace the specify block of a model, or add one before endmodule."""
    text = Path(verilog).read_text()
    block = "\n".join(lines) + "\n"
    pattern = re.compile(r"  // Delays from [^\n]*\n  specify\n.*?  endspecify\n", re.DOTALL)
    if pattern.search(text):
        text = pattern.sub(lambda _: block, text)
    else:
        text = text.replace("\nendmodule", "\n" + block + "\nendmodule", 1)
    Path(verilog).write_text(text)


# Second simulation of flip-flop constraints

MARGIN = 0.05                       # share of a constraint past which the cell must work
SHORT = 0.3                         # share of a constraint short of which it must fail
LEAST = 0.002                       # ns, least margin either way
CONFIRM_EDGE = 3.0                  # ns, 50% point of the clock or control edge under test
CONFIRM_DATA_EDGE = 4.0             # ns, the same for a setup or hold, which may first load the bit it overturns


@dataclass
class Trial:
    """One transient of the confirmation: the inputs, and the outputs wanted at the sample time."""

    name: str
    waves: dict           # pin -> (ns, V) points
    sample: float         # ns
    wanted: dict          # output -> level


def _ramps(level, edges, vdd, stop):
    """(ns, V) points of a source that starts at a level (0 or 1) and turns over at each (50% time, slew) edge.

    Overlapping ramps are summed and clipped, so a pulse shorter than its ramps stops short of its level.
    """
    ramps = []
    for index, (time, slew) in enumerate(sorted(edges)):
        ramp = slew / 0.6
        ramps.append((time - ramp / 2, ramp, 1 if (level + index) % 2 == 0 else -1))
    times = sorted({0.0, stop, *(begin for begin, _, _ in ramps), *(begin + ramp for begin, ramp, _ in ramps)})
    if times[-1] > stop or times[0] < 0:
        raise CharError(f"an edge lies outside 0 to {stop} ns")
    points = []
    for time in times:
        share = level + sum(sign * min(max((time - begin) / ramp, 0.0), 1.0) for begin, ramp, sign in ramps)
        points.append((time, vdd * min(max(share, 0.0), 1.0)))
    return points


def confirmation_trials(cell, constraint, value, vdd, least=None):
    """Two trials of one constraint of a flip-flop (ns): the cell must work past it and fail short of it.

    Unlike the search, the cell starts from its control's forced bits, the clock edge is
    read by raising the other inputs after the clock falls, and the outputs carry the
    middle load. A setup or hold loads the bit and keeps the clock high for the time of
    the characterisation's search, with least as the stated least high width (ns).
    """
    clock = storing_edge(cell)[0]
    data, controls = data_pins(cell), asynchronous_pins(cell)
    if len(controls) != 1:
        raise CharError(f"{cell.name}: the confirmation needs exactly one clear or preset pin")
    (control, (active, forced)), = controls.items()
    bits = list(data.values())
    forced = {bit: forced.get(bit, 0) for bit in bits}
    captured = {bit: 1 - level for bit, level in forced.items()}
    pin, kind, slew = constraint.pin, constraint.kind, SLEWS[MIDDLE]
    edge, quick = CONFIRM_EDGE, QUICK * 0.6
    trials = []
    for name, shift in (("works", value + max(MARGIN * abs(value), LEAST)), ("short", value - max(SHORT * abs(value), LEAST))):
        # Released control, data at the forced bits, clock low, every other input low
        edges = {port: [] for port in cell.inputs}
        start = {port: 0 for port in cell.inputs} | {control: active} | {port: forced[bit] for port, bit in data.items()}
        edges[control].append((0.4, quick))
        closes, shown = edge + 1.0, edge + 1.5
        if kind in ("setup", "hold"):
            old = dict(forced) | {data[pin]: int(constraint.direction == "fall")}
            new = old | {data[pin]: 1 - old[data[pin]]}
            if least is None:
                raise CharError(f"{cell.name}: the confirmation of the {constraint.label} needs the least high width")
            found = condition(constraint, slew, slew, least)
            stored = (old if found.stored == "old" else new)[data[pin]]
            edge = CONFIRM_DATA_EDGE
            if stored != forced[data[pin]]:
                start[pin] = stored
                edges[clock] += [(1.0, quick), (2.0, quick)]
            # A loaded new bit returns to the old one before the edge
            if stored != old[data[pin]]:
                edges[pin].append((2.5, quick))
            edges[pin].append((edge - shift if kind == "setup" else edge + shift, slew))
            closes, shown = edge + found.high, edge + found.high + 0.5
            edges[clock] += [(edge, slew), (closes, quick)]
            wanted, lost = (new, old) if kind == "setup" else (old, new)
        elif kind in ("recovery", "removal"):
            start |= {port: captured[bit] for port, bit in data.items()}
            edges[control] = [(edge - shift if kind == "recovery" else edge + shift, slew)]
            edges[clock] += [(edge, slew), (closes, quick)]
            wanted, lost = (captured, forced) if kind == "recovery" else (forced, captured)
        elif pin == clock and constraint.direction == "rise":
            start |= {port: captured[bit] for port, bit in data.items()}
            edges[clock] += [(edge, slew), (edge + shift, slew)]
            closes, shown = edge + shift, edge + shift + 1.0
            wanted, lost = captured, forced
        elif pin == clock:
            edges[clock] += [(1.2, quick), (edge, slew), (edge + shift, slew), (edge + shift + 1.0, quick)]
            for port in data:
                edges[port].append((1.8, quick))
            closes, shown = edge + shift + 1.0, edge + shift + 1.5
            wanted, lost = captured, forced
        else:
            start |= {port: captured[bit] for port, bit in data.items()}
            edges[clock] += [(1.0, quick), (2.0, quick)]
            edges[control].append((edge, slew))
            edges[control].append((edge + shift, slew))
            closes, shown = edge + shift, 2.2
            wanted, lost = forced, captured
        for port in cell.inputs:
            if port not in (clock, control, *data):
                edges[port].append((shown, quick))
        held = {port: 1 for port in cell.inputs} | {clock: 0, control: 1 - active}
        outputs, failed = stored_outputs(cell, held, wanted), stored_outputs(cell, held, lost)
        if outputs == failed:
            raise CharError(f"{cell.name}: the outputs do not show whether the {kind} of {pin} held")
        sample = max(closes, shown) + 2.0
        stop = max(CONFIRM_EDGE + 5.0, sample + 0.5)
        waves = {port: _ramps(start[port], edges[port], vdd, stop) for port in cell.inputs}
        trials.append(Trial(f"{constraint.key}:{name}", waves, sample, outputs))
    return trials


def confirm_deck(cell, corner, netlist, trials):
    vdd = corner.vdd
    lines = preamble(cell, corner, netlist, "constraint confirmation")
    lines += [f"alter cload_{output.lower()} {LOADS[MIDDLE]:.6g}p" for output in cell.outputs]
    for trial in trials:
        stop = max(points[-1][0] for points in trial.waves.values())
        lines.append(f"* {trial.name}")
        lines += [f"alter @v{pin.lower()}[pwl] = [ {_pwl(points)} ]" for pin, points in trial.waves.items()]
        lines.append(f"tran 1p {stop:.6g}n 0 10p")
        lines += [f"meas tran {output.lower()} find v({output.lower()}) at={trial.sample:.6g}n" for output in cell.outputs]
        lines.append(f'echo "RESULT {trial.name} ' + " ".join(f"{output.lower()}=$&{output.lower()}" for output in cell.outputs) + '"')
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def verdict(trial, result, vdd):
    """Whether every output ends within 30% of the rail that the trial wants."""
    for output, level in trial.wanted.items():
        if output.lower() not in result:
            raise CharError(f"{trial.name}: no level of {output}")
        volts = result[output.lower()]
        if (volts < 0.7 * vdd) if level else (volts > 0.3 * vdd):
            return False
    return True


def confirm(cell, corner, netlist, text, work):
    """[(constraint, value, works past it, fails short of it)] of a flip-flop, by a second simulation."""
    if not flip_flop(cell):
        raise CharError(f"{cell.name} is not a flip-flop; the sign-off simulates its constraints again")
    if not Path(netlist).is_file():
        raise CharError(f"missing extracted netlist {netlist} (run signoff extract)")
    found = limits(text, cell.name)
    clock = storing_edge(cell)[0]
    least = found.get(("pulse", clock, clock), (None, {}))[1].get("rise")
    plan, trials = [], []
    for constraint in constraints(cell):
        key = (constraint.kind, constraint.pin, constraint.related)
        values = found.get(key, (None, {}))[1]
        if constraint.direction not in values:
            raise CharError(f"{cell.name}: the Liberty file has no {constraint.direction} {constraint.kind} of {constraint.pin}")
        plan.append((constraint, values[constraint.direction]))
        trials += confirmation_trials(cell, constraint, values[constraint.direction], corner.vdd, least)
    folder = Path(work) / cell.name / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    results, _, log = _ngspice(folder, "confirm.sp", confirm_deck(cell, corner, netlist, trials), cell, corner)
    missing = [trial.name for trial in trials if trial.name not in results]
    if missing:
        raise CharError(f"{cell.name} at {corner.name}: no result for {missing[:4]}, see {log}")
    outcome = {trial.name: verdict(trial, results[trial.name], corner.vdd) for trial in trials}
    return [(constraint, value, outcome[f"{constraint.key}:works"], not outcome[f"{constraint.key}:short"])
            for constraint, value in plan]


def corner_of(text):
    """The corner whose library a Liberty text holds."""
    match = re.search(rf'library \("{LIBRARY}__(\w+)"\)', text)
    found = [corner for corner in corners() if match and corner.name == match.group(1)]
    if not found:
        raise CharError("the Liberty file names no corner of the specification")
    return found[0]


# Command line

def characterise(jobs, workers):
    """Run the decks of every cell and corner in a pool of workers, the largest ready deck first.

    Returns {(cell, corner): (chosen, results, leakage)}.
    """
    ready, running, started = [], {}, time.monotonic()

    def add(job, decks):
        ready.extend((job, deck) for deck in decks)
        # Selections first, because the tables wait on them
        ready.sort(key=lambda item: (item[1].kind != "select", -item[1].work))

    with ProcessPoolExecutor(max_workers=workers) as pool:
        for job in jobs:
            add(job, job.first())
        while ready or running:
            while ready and len(running) < workers:
                job, deck = ready.pop(0)
                running[pool.submit(_run_deck, job.folder, deck.name, job.text(deck))] = job, deck
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                job, deck = running.pop(future)
                try:
                    output, seconds = future.result()
                except CharError as error:
                    for other in running:
                        other.cancel()
                    raise CharError(f"{job.where}: {error}") from None
                print(f"{job.where}: {deck.name} in {seconds:.0f} s ({time.monotonic() - started:.0f} s)", flush=True)
                add(job, job.take(deck, output, job.folder / f"{deck.name}.log"))
    return {(job.cell.name, job.corner.name): job.outcome() for job in jobs}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise Ovrail cells into Liberty files")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--netlists", default="build/extracted", help="folder of signoff extract's netlists")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--cells-dir", default=str(ROOT / "cells"))
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")
    parser.add_argument("--specify", metavar="LIB",
                        help="only rewrite each model's specify block from this Liberty file")
    parser.add_argument("--confirm", metavar="LIB",
                        help="only simulate each flip-flop again at the constraints of this Liberty file")
    args = parser.parse_args(argv)

    try:
        views = {name: (Path(args.netlists) / f"{name}.spice", Path(args.lef) / f"{name}.lef",
                        Path(args.cells_dir) / f"{name}.v") for name in args.cells}
        cells = {name: read_cell(name, *views[name]) for name in args.cells}

        # Delays of the Verilog models from a committed Liberty file
        if args.specify:
            text = Path(args.specify).read_text()
            for name, cell in cells.items():
                if cell.arcs:
                    write_specify(views[name][2], specify(text, name, args.specify))
                    print(f"wrote the specify block of {views[name][2]}")
            return 0

        # Flip-flop constraints, which the sign-off cannot reach through two input events
        if args.confirm:
            text = Path(args.confirm).read_text()
            corner, failed = corner_of(text), 0
            for name, cell in cells.items():
                for constraint, value, works, fails in confirm(cell, corner, views[name][0], text, args.work):
                    ok = works and fails
                    failed += not ok
                    print(f"{name} {corner.name} {constraint.label}: "
                          f"{value:.4f} ns, {'works' if works else 'FAILS'} {100 * MARGIN:g}% past it, "
                          f"{'fails' if fails else 'STILL WORKS'} {100 * SHORT:g}% short of it")
            print(f"{failed} of the constraints disagree with the second simulation")
            return 1 if failed else 0

        found = corners()
        jobs = [Characterisation(cells[name], corner, views[name][0], args.work)
                for corner in found for name in args.cells if cells[name].arcs]
        print(f"characterising {len(args.cells)} cells at {len(found)} corners with {max(1, args.jobs)} ngspice processes at once")
        done = characterise(jobs, max(1, args.jobs))
        figures = {(name, corner.name): None for corner in found for name in args.cells}
        for job in jobs:
            figures[job.cell.name, job.corner.name] = tables(job.cell, job.corner, *done[job.cell.name, job.corner.name])
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for corner in found:
            path = out / f"{LIBRARY}__{corner.name}.lib"
            path.write_text(liberty(corner, cells.values(),
                                    {name: figures[name, corner.name] for name in args.cells
                                     if figures[name, corner.name] is not None}))
            print(f"wrote {path}")
    except (CharError, RuntimeError, OSError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
