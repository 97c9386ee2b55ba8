"""Liberty characterisation with ngspice"""

import argparse
import itertools
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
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


# Latches, described here because the rail prover reads combinational models only.
# The latched bit IQ follows data_in while the enable is true. Side levels of D
# stand for IQ, because D is held from the start and loads the latch before the
# clock rises, and a side level of 1 on the clock is raised early for that reason.
LATCHES = {
    "ovr_conv_1": {"enable": "!CK", "clock": "CK", "data": "D",
                   "functions": {"Y_T": "(CKD | (CK & IQ))", "Y_F": "(CKD | (CK & IQN))"}},
}
PRESET = 0.02                       # ns, when a side clock level of 1 is raised
SEARCH = (-0.4, 0.6)                # ns, range of the setup and hold searches
SEARCH_STEPS = 12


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
    latch: dict = None                               # LATCHES entry of a latch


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
    if name in LATCHES:
        return _latch_cell(cell, signals)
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


def _latch_cell(cell, signals):
    """Arcs of a latch from its clock and other inputs, with D standing for the latched bit."""
    latch = cell.latch = LATCHES[cell.name]
    cell.functions = dict(latch["functions"])
    cell.outputs = [port for port in signals if port in cell.functions]
    cell.inputs = [port for port in signals if port not in cell.functions]
    if latch["data"] not in cell.inputs or latch["clock"] not in cell.inputs:
        raise CharError(f"{cell.name}: no {latch['data']} or {latch['clock']} port")
    variables = {pin: z3.Bool(pin) for pin in cell.inputs}
    bit = variables[latch["data"]]
    for output, function in cell.functions.items():
        text = function.replace("IQN", "!IQ").replace("!", "~")
        expression = _parse_function(text, {**variables, "IQ": bit})
        cell.tables[output] = _truth(expression, cell.inputs)
    cell.arcs = _arcs(cell, skip=(latch["data"],))
    return cell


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
    for levels in itertools.product((0, 1), repeat=len(cell.inputs) - 1):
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
    """One transient: a rising then a falling edge on the related pin."""

    tag: str
    related: str
    side: dict
    slew: float
    load: float
    outputs: list


def _timing(slew, load):
    ramp = slew / 0.6
    settle = 1.5 + 2 * ramp + 80 * load
    start = 0.1
    fall = start + ramp + settle
    stop = fall + ramp + settle
    return ramp, start, fall, stop


def _pwl(points):
    """PWL pairs from (ns, V) points."""
    return " ".join(f"{time * 1e-9:.6g} {volts:.6g}" for time, volts in points)


def _run_lines(cell, run, vdd):
    ramp, start, fall, stop = _timing(run.slew, run.load)
    lines = [f"* {run.tag}"]
    for pin in cell.inputs:
        if pin == run.related:
            points = [(0, 0), (start, 0), (start + ramp, vdd), (fall, vdd), (fall + ramp, 0)]
        elif cell.latch and pin == cell.latch["clock"] and run.side[pin]:
            points = [(0, 0), (PRESET, 0), (PRESET + 0.03, vdd), (stop, vdd)]
        else:
            level = vdd * run.side[pin]
            points = [(0, level), (stop, level)]
        lines.append(f"alter @v{pin.lower()}[pwl] = [ {_pwl(points)} ]")
    for output in cell.outputs:
        lines.append(f"alter cload_{output.lower()} {run.load:.6g}p")
    lines.append(f"tran 1p {stop:.6g}n 0 {max(0.01, ramp / 10):.6g}n")

    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    related = run.related.lower()
    rise_end, fall_end = f"{fall:.6g}n", f"{stop:.6g}n"
    results = []
    for output in run.outputs:
        out = output.lower()
        lines += [
            f"meas tran dr_{out} trig v({related}) val={half} rise=1 targ v({out}) val={half} rise=1",
            f"meas tran sr_{out} trig v({out}) val={low} rise=1 targ v({out}) val={high} rise=1",
            f"meas tran df_{out} trig v({related}) val={half} fall=1 targ v({out}) val={half} fall=1",
            f"meas tran sf_{out} trig v({out}) val={high} fall=1 targ v({out}) val={low} fall=1",
        ]
        results += [f"dr_{out}", f"sr_{out}", f"df_{out}", f"sf_{out}"]

    # Energy from the supplies and charge into the related pin
    window = f"from={start:.6g}n to={rise_end}"
    back = f"from={fall:.6g}n to={fall_end}"
    tail = 0.2
    lines += [
        f"meas tran er integ i(vvpwr) {window}", f"meas tran erb integ i(vvpb) {window}",
        f"meas tran ef integ i(vvpwr) {back}", f"meas tran efb integ i(vvpb) {back}",
        f"meas tran il avg i(vvpwr) from={stop - tail:.6g}n to={fall_end}",
        f"meas tran ilb avg i(vvpb) from={stop - tail:.6g}n to={fall_end}",
        f"meas tran qr integ i(v{related}) {window}",
        f"meas tran qf integ i(v{related}) {back}",
    ]
    results += ["er", "erb", "ef", "efb", "il", "ilb", "qr", "qf"]
    lines.append(f'echo "RESULT {run.tag} ' + " ".join(f"{name}=$&{name}" for name in results) + '"')
    return lines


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


CONSTRAINTS = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))


def _constraint_lines(cell, vdd):
    """Bisect the setup and hold of the latch's data against the rise of its clock.

    The data edge is placed by its 50% point against the clock's. A setup run
    passes when the new bit reaches its output rail and the other rail never
    moves by half its swing, and a hold run when the old bit does so. Each
    search keeps the smallest time that passes.
    """
    latch = cell.latch
    data, clock = latch["data"].lower(), latch["clock"].lower()
    ramp = SLEWS[MIDDLE] / 0.6
    edge, stop = 2.0, 4.0 + 2 * ramp
    sample = f"{stop - 0.2:.6g}e-9"
    lines = [f"alter @v{clock}[pwl] = [ {_pwl([(0, 0), (edge - ramp / 2, 0), (edge + ramp / 2, vdd), (stop, vdd)])} ]"]
    for pin in cell.inputs:
        if pin not in (latch["data"], latch["clock"]):
            lines.append(f"alter @v{pin.lower()}[pwl] = [ 0 0 {stop * 1e-9:.6g} 0 ]")
    # The lightest load, on which a glitch of the standing rail is largest
    for output in cell.outputs:
        lines.append(f"alter cload_{output.lower()} {LOADS[0]:.6g}p")
    for kind, direction in CONSTRAINTS:
        start, end = (0, vdd) if direction == "rise" else (vdd, 0)

        # The rail of the bit that must win rises, and the other must not move by half its swing
        new_bit = direction == "rise"
        winner = new_bit if kind == "setup" else not new_bit
        rising, standing = [output.lower() for output in (cell.outputs if winner else cell.outputs[::-1])]
        passed = f"(level > {vdd / 2:g}) & (peak < {vdd / 2:g})"
        sign = "-" if kind == "setup" else "+"
        # Shell variables carry the bounds, because each tran starts a plot of its own vectors
        lines += [f"* {kind} of {direction}", f"set lo = {SEARCH[0]}e-9", f"set hi = {SEARCH[1]}e-9",
                  f"repeat {SEARCH_STEPS}", "let mid = ($lo + $hi) / 2", 'set middle = "$&mid"',
                  f"let t1 = {edge}e-9 {sign} mid - {ramp / 2:.6g}e-9", f"let t2 = t1 + {ramp:.6g}e-9",
                  f"alter @v{data}[pwl] = [ 0 {start:g} $&t1 {start:g} $&t2 {end:g} {stop * 1e-9:.6g} {end:g} ]",
                  f"tran 1p {stop:.6g}n 0 10p", f"meas tran level find v({rising}) at={sample}",
                  f"meas tran peak max v({standing}) from={edge - 0.5:.6g}e-9 to={stop:.6g}e-9",
                  "if " + passed, 'set hi = "$middle"', "else", 'set lo = "$middle"', "end", "end",
                  f'echo "CONSTRAINT {kind}_{direction} $hi $lo"']
    return lines


def deck(cell, corner, netlist, runs, leak_states):
    vdd = corner.vdd
    lines = preamble(cell, corner, netlist, "characterisation")
    for run in runs:
        lines += _run_lines(cell, run, vdd)
    if cell.latch:
        lines += _constraint_lines(cell, vdd)

    # Leakage of each input state, as a DC operating point
    for levels in leak_states:
        for pin, level in zip(cell.inputs, levels):
            lines.append(f"alter @v{pin.lower()}[pwl] = [ 0 {vdd * level:g} 1 {vdd * level:g} ]")
        lines += ["op", "let ipwr = vvpwr#branch", "let ipb = vvpb#branch"]
        tag = "".join(str(level) for level in levels)
        lines.append(f'echo "LEAK {tag} ipwr=$&ipwr ipb=$&ipb"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Running

def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise CharError(f"{where}: {text!r} is not a number") from None


def _ngspice(folder, name, text, cell, corner):
    """Run one deck in its folder and return its RESULT and LEAK lines."""
    path = folder / name
    path.write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=3600)
    except FileNotFoundError:
        raise CharError("ngspice is not on PATH") from None
    log = path.with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CharError(f"{cell.name} at {corner.name}: ngspice exited {done.returncode}, see {log}")

    results, leaks = {}, {}
    for line in done.stdout.splitlines():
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
    return results, leaks, log


def _missing(cell, corner, runs, results, log):
    missing = [run.tag for run in runs if run.tag not in results]
    if missing:
        raise CharError(f"{cell.name} at {corner.name}: no result for {missing[:4]} "
                        f"({len(missing)} in all), see {log}")


def slowest(cell, corner, netlist, folder):
    """The side state of each arc with the longest rise and fall delay at the middle of the table.

    Returns {(output, related): (rise state, fall state)}.
    """
    slew, load = SLEWS[MIDDLE], LOADS[MIDDLE]
    runs = {}
    for arc in cell.arcs:
        for side in arc.states:
            tag = run_tag(arc.related, side, slew, load)
            runs.setdefault(tag, Run(tag, arc.related, side, slew, load, [])).outputs.append(arc.output)
    runs = list(runs.values())
    results, _, log = _ngspice(folder, "select.sp", deck(cell, corner, netlist, runs, []), cell, corner)
    _missing(cell, corner, runs, results, log)
    chosen = {}
    for arc in cell.arcs:
        out = arc.output.lower()
        found = [(results[run_tag(arc.related, side, slew, load)], side) for side in arc.states]
        rise = max(found, key=lambda item: item[0][f"dr_{out}"])[1]
        fall = max(found, key=lambda item: item[0][f"df_{out}"])[1]
        chosen[arc.output, arc.related] = (rise, fall)
    return chosen


def check_constraints(cell, corner, results):
    """A search that ends at an end of its range found no boundary inside it."""
    step = (SEARCH[1] - SEARCH[0]) / 2 ** SEARCH_STEPS
    for kind, direction in CONSTRAINTS:
        found = results[f"constraint:{kind}_{direction}"]
        if found["pass"] * 1e9 > SEARCH[1] - step or found["fail"] * 1e9 < SEARCH[0] + step:
            raise CharError(f"{cell.name} at {corner.name}: the {kind} of a {direction} of "
                            f"{cell.latch['data']} lies outside {SEARCH[0]} to {SEARCH[1]} ns")


def simulate(cell, corner, netlist, work):
    """Two ngspice processes for a cell at a corner: the slowest side states, then the tables."""
    if not Path(netlist).is_file():
        raise CharError(f"missing extracted netlist {netlist} (run signoff extract)")
    folder = Path(work) / cell.name / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    chosen = slowest(cell, corner, netlist, folder)

    runs = {}
    for arc in cell.arcs:
        for side in chosen[arc.output, arc.related]:
            for slew, load in itertools.product(SLEWS, LOADS):
                tag = run_tag(arc.related, side, slew, load)
                run = runs.setdefault(tag, Run(tag, arc.related, side, slew, load, []))
                if arc.output not in run.outputs:
                    run.outputs.append(arc.output)
    for related in cell.inputs:
        side = quiet_state(cell, related)
        if side is not None:
            tag = run_tag(related, side, SLEWS[MIDDLE], LOADS[MIDDLE], quiet=True)
            runs[tag] = Run(tag, related, side, SLEWS[MIDDLE], LOADS[MIDDLE], [])
    runs = list(runs.values())
    leak_states = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    results, leaks, log = _ngspice(folder, "char.sp", deck(cell, corner, netlist, runs, leak_states), cell, corner)
    _missing(cell, corner, runs, results, log)
    if cell.latch:
        absent = [f"{kind} of {direction}" for kind, direction in CONSTRAINTS
                  if f"constraint:{kind}_{direction}" not in results]
        if absent:
            raise CharError(f"{cell.name} at {corner.name}: no result for {absent}, see {log}")
        check_constraints(cell, corner, results)
    absent = [f"leak {''.join(map(str, s))}" for s in leak_states if ''.join(map(str, s)) not in leaks]
    if absent:
        raise CharError(f"{cell.name} at {corner.name}: no result for {absent[:4]}, see {log}")
    return chosen, results, leaks


# Tables

def tables(cell, corner, chosen, results, leaks):
    """Liberty tables in ns, pF, pJ and nW from the raw results."""
    vdd = corner.vdd
    timing, power, capacitance = {}, {}, {}
    for arc in cell.arcs:
        out = arc.output.lower()
        table = {key: [[None] * len(LOADS) for _ in SLEWS] for key in
                 ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")}
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                # Slowest side state for each edge
                rise_state, fall_state = chosen[arc.output, arc.related]
                rise = results[run_tag(arc.related, rise_state, slew, load)]
                fall = results[run_tag(arc.related, fall_state, slew, load)]
                table["cell_rise"][i][j] = rise[f"dr_{out}"] * 1e9
                table["rise_transition"][i][j] = rise[f"sr_{out}"] * 1e9
                table["cell_fall"][i][j] = fall[f"df_{out}"] * 1e9
                table["fall_transition"][i][j] = fall[f"sf_{out}"] * 1e9
                # Every output that rises with this one charges its own load
                rising = len(switching(cell, arc.related, rise_state))
                table["rise_power"][i][j] = _energy(rise, "r", vdd, rising * load, _timing(slew, load)) * 1e12
                table["fall_power"][i][j] = _energy(fall, "f", vdd, 0.0, _timing(slew, load)) * 1e12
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
            timing_window = _timing(SLEWS[MIDDLE], LOADS[MIDDLE])
            power[related] = (_energy(quiet, "r", vdd, 0.0, timing_window) * 1e12,
                              _energy(quiet, "f", vdd, 0.0, timing_window) * 1e12)

    leakage = {}
    for tag, value in leaks.items():
        leakage[tag] = -(value["ipwr"] + value["ipb"]) * vdd * 1e9

    # Setup and hold of the latch, in ns, the smallest time that passed
    if cell.latch:
        for kind in ("setup", "hold"):
            timing["constraint", kind] = tuple(results[f"constraint:{kind}_{direction}"]["pass"] * 1e9
                                               for direction in ("rise", "fall"))
    return timing, power, capacitance, leakage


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
    return "&".join(pin if level == "1" else f"!{pin}" for pin, level in zip(cell.inputs, tag))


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
    if cell.latch:
        lines += ['    latch ("IQ", "IQN") {', f'      enable : "{cell.latch["enable"]}";',
                  f'      data_in : "{cell.latch["data"]}";', "    }"]
    for tag in sorted(leakage):
        lines += ["    leakage_power () {", f"      value : {leakage[tag]:.6f};", f'      when : "{_when(cell, tag)}";', "    }"]
    lines.append(f"    cell_leakage_power : {sum(leakage.values()) / len(leakage):.6f};")
    power_pins = ['      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
    for pin in cell.inputs:
        rise, fall = capacitance[pin]
        lines += [f'    pin ("{pin}") {{', "      direction : input;",
                  f"      capacitance : {(rise + fall) / 2:.6f};", f"      rise_capacitance : {rise:.6f};",
                  f"      fall_capacitance : {fall:.6f};", f"      max_transition : {SLEWS[-1]:g};"] + power_pins
        if cell.latch and pin == cell.latch["clock"]:
            lines.append("      clock : true;")
        if cell.latch and pin == cell.latch["data"]:
            for kind in ("setup", "hold"):
                rise, fall = timing["constraint", kind]
                lines += ["      timing () {", f'        related_pin : "{cell.latch["clock"]}";',
                          f"        timing_type : {kind}_rising;",
                          *_constraint("rise_constraint", rise), *_constraint("fall_constraint", fall), "      }"]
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
            lines += ["      internal_power () {", f'        related_pin : "{arc.related}";']
            lines += [f"  {line}" for line in _table("rise_power", "energy_5x5", table["rise_power"])]
            lines += [f"  {line}" for line in _table("fall_power", "energy_5x5", table["fall_power"])]
            lines += ["      }", "      timing () {", f'        related_pin : "{arc.related}";',
                      "        timing_sense : positive_unate;", "        timing_type : combinational;"]
            for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += _table(key, "delay_5x5", table[key])
            lines.append("      }")
        lines.append("    }")
    return lines + ["  }"]


def _constraint(name, value):
    """A constraint at the slews of the setup and hold searches, both the middle of the delay tables."""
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


def timing_tables(text, cell, keys=("cell_rise", "cell_fall")):
    """{(related, output): {key: rows}} of a cell's delay tables in a Liberty text written here."""
    match = re.search(rf'cell \("{re.escape(cell)}"\)', text)
    if not match:
        raise CharError(f"no cell {cell} in the Liberty file")
    body = _block(text, match.end())
    found = {}
    for pin in re.finditer(r'pin \("(\w+)"\)', body):
        group = _block(body, pin.end())
        for timing in re.finditer(r"timing \(\)", group):
            arc = _block(group, timing.end())
            related = re.search(r'related_pin : "(\w+)"', arc)
            if re.search(r"timing_type : (setup|hold)_", arc):
                continue
            values = {}
            for key in keys:
                table = re.search(rf'{key} \("\w+"\) \{{.*?values\((.*?)\);', arc, re.DOTALL)
                if not related or not table:
                    raise CharError(f"{cell}: a timing group of {pin.group(1)} lacks related_pin or {key}")
                where = f"{cell} {key} of {related.group(1)} to {pin.group(1)}"
                rows = [[_number(v.strip(), where) for v in row.split(",")]
                        for row in re.findall(r'"([^"]+)"', table.group(1))]
                if len(rows) != len(SLEWS) or any(len(row) != len(LOADS) for row in rows):
                    raise CharError(f"{where} is not {len(SLEWS)} by {len(LOADS)}")
                values[key] = rows
            found[related.group(1), pin.group(1)] = values
    return found


def delays(text, cell):
    """{(related, output): (rise, fall)} in ns from the middle entry of each delay table."""
    return {arc: (tables["cell_rise"][MIDDLE][MIDDLE], tables["cell_fall"][MIDDLE][MIDDLE])
            for arc, tables in timing_tables(text, cell).items()}


def lookup(rows, slew, load):
    """Bilinear interpolation in a slew by load table, inside its index range."""
    if not (SLEWS[0] <= slew <= SLEWS[-1] and LOADS[0] <= load <= LOADS[-1]):
        raise CharError(f"slew {slew} ns and load {load} pF lie outside the table")
    i = min(max(k for k in range(len(SLEWS)) if SLEWS[k] <= slew), len(SLEWS) - 2)
    j = min(max(k for k in range(len(LOADS)) if LOADS[k] <= load), len(LOADS) - 2)
    u = (slew - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    v = (load - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def specify(text, cell, source):
    """A specify block from the middle entry of each delay table of a Liberty text."""
    lines = [f"  // Delays from {source} at {SLEWS[MIDDLE]} ns and {LOADS[MIDDLE]} pF, written by {GENERATOR}",
             "  specify"]
    for (related, output), (rise, fall) in delays(text, cell).items():
        lines.append(f"    ({related} => {output}) = ({rise:.4f}, {fall:.4f});")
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


# Command line

def _job(job):
    name, corner, netlist, lef, verilog, work = job
    cell = read_cell(name, netlist, lef, verilog)
    if not cell.arcs:
        return name, corner.name, None
    chosen, results, leaks = simulate(cell, corner, netlist, work)
    return name, corner.name, tables(cell, corner, chosen, results, leaks)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise Ovrail cells into Liberty files")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--netlists", default="build/extracted", help="folder of signoff extract's netlists")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--cells-dir", default=str(ROOT / "cells"))
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once, one a cell and corner")
    parser.add_argument("--specify", metavar="LIB",
                        help="only rewrite each model's specify block from this Liberty file")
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

        found = corners()
        jobs = [(name, corner, *views[name], args.work) for corner in found for name in args.cells]
        print(f"characterising {len(args.cells)} cells at {len(found)} corners in {len(jobs)} ngspice runs")
        workers = max(1, min(args.jobs, len(jobs)))
        with ProcessPoolExecutor(max_workers=workers) as pool:
            done = list(pool.map(_job, jobs))
        figures = {(name, corner): result for name, corner, result in done}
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
