"""Datasheet against the kit cells"""

import argparse
import itertools
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from datetime import date
from pathlib import Path

from . import char, spice
from .benches import leak, order
from .symmetry import SUPPLIES
from .tech import pdk_root

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "ovrail.datasheet"
COMMAND = ".venv/bin/python -m ovrail.datasheet"

# Each ovr cell and its nearest kit cell
PAIRS = (
    ("ovr_dand2_1", "sky130_fd_sc_hd__and2_1"),
    ("ovr_dxor2_1", "sky130_fd_sc_hd__xor2_1"),
    ("ovr_conv_1", "sky130_fd_sc_hd__dlxtn_1"),
    ("ovr_ddff_1", "sky130_fd_sc_hd__dfrtp_1"),
    ("ovr_tap_2h", "sky130_fd_sc_hd__tapvpwrvgnd_1"),
)
# Data function of each logic cell. The ovr rails are sums of its complete minterms.
FUNCTIONS = {
    "ovr_dand2_1": lambda a, b: a & b,
    "ovr_dxor2_1": lambda a, b: a ^ b,
    "sky130_fd_sc_hd__and2_1": lambda a, b: a & b,
    "sky130_fd_sc_hd__xor2_1": lambda a, b: a ^ b,
}
DATA = ("A", "B")
KIT_LEF = "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
PLATFORM_LEF = "platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef"

# Operating point, the middle of the Liberty tables
SLEW = char.SLEWS[char.MIDDLE]      # ns, 20% to 80%
LOAD = char.LOADS[char.MIDDLE]      # pF, on every output
RAMP = SLEW / 0.6                   # ns, 0% to 100%
START = 0.1                         # ns, first edge of every transient
# Hold each input level as long as the characterisation decks do, so that every
# output and internal node has settled before the next edge.
SETTLE = 1.5 + 2 * RAMP + 80 * LOAD
STEP = max(0.01, RAMP / 10)         # ns, largest time step

class DatasheetError(RuntimeError):
    """A figure that could not be measured."""


@dataclass
class Arc:
    related: str
    output: str
    side: dict          # levels of the other inputs
    positive: bool


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list
    tables: dict        # output -> {input levels: level}
    tel: bool

    def arcs(self):
        return arcs(self.inputs, self.tables)


@dataclass
class Stimulus:
    points: dict        # input -> [(ns, V)]
    windows: list       # [(ns, ns)] of each cycle
    stop: float


@dataclass
class Figures:
    cell: str
    corner: str
    delay: tuple = None         # (ps, label, arc, output edge) of the slowest edge
    energies: list = field(default_factory=list)   # fJ a cycle
    seconds: float = 0.0

    @property
    def energy(self):
        return sum(self.energies) / len(self.energies)


# Cell views

def subcircuit(netlist, name):
    """The port order of a cell in its extracted netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise DatasheetError(f"missing extracted netlist {path} (run signoff extract signoff/ovrail.toml {name})")
    try:
        found = spice.subcircuits(path)
    except spice.NetlistError as error:
        raise DatasheetError(str(error)) from error
    if name not in found:
        raise DatasheetError(f"{path}: no subcircuit {name}")
    return found[name][0]


def rail_tables(function):
    """Each output rail as the sum of the complete minterms of its value, over every level of the input rails."""
    inputs = [f"{name}_{rail}" for name in DATA for rail in "TF"]
    tables = {"Y_T": {}, "Y_F": {}}
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        rails = dict(zip(inputs, levels))
        for output, value in (("Y_T", 1), ("Y_F", 0)):
            minterms = [data for data in itertools.product((0, 1), repeat=len(DATA)) if function(*data) == value]
            tables[output][levels] = int(any(
                all(rails[f"{name}_{'T' if bit else 'F'}"] for name, bit in zip(DATA, data)) for data in minterms))
    return inputs, tables


def cell_view(name, ports):
    """A cell of FUNCTIONS with the given ports, dual-rail when its name starts with ovr_."""
    if name not in FUNCTIONS:
        raise DatasheetError(f"no function for {name}")
    tel = name.startswith("ovr_")
    if tel:
        inputs, tables = rail_tables(FUNCTIONS[name])
    else:
        inputs = list(DATA)
        tables = {"X": {levels: FUNCTIONS[name](*levels) for levels in itertools.product((0, 1), repeat=len(DATA))}}
    outputs = list(tables)
    expected = set(inputs) | set(outputs) | set(SUPPLIES)
    if set(ports) != expected:
        raise DatasheetError(f"{name} has ports {' '.join(ports)}, expected {' '.join(sorted(expected))}")
    return Cell(name, ports, inputs, outputs, tables, tel)


def read_cell(name, netlist):
    return cell_view(name, subcircuit(netlist, name))


def arcs(inputs, tables):
    """Every input that switches an output, once for each side state that lets it."""
    found = []
    for output, table in tables.items():
        for index, related in enumerate(inputs):
            for levels in itertools.product((0, 1), repeat=len(inputs) - 1):
                low = levels[:index] + (0,) + levels[index:]
                high = levels[:index] + (1,) + levels[index:]
                if table[low] != table[high]:
                    side = {pin: level for pin, level in zip(inputs, low) if pin != related}
                    found.append(Arc(related, output, side, table[high] > table[low]))
    return found


# Areas

def lef_area(text, macro, where):
    """Area of one MACRO of a LEF text (um2)."""
    name = re.escape(macro)
    block = re.search(rf"^\s*MACRO\s+{name}\s*$(.*?)^\s*END\s+{name}\s*$", text, re.MULTILINE | re.DOTALL)
    if not block:
        raise DatasheetError(f"{where}: no MACRO {macro}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block.group(1), re.MULTILINE)
    if not size:
        raise DatasheetError(f"{where}: MACRO {macro} has no SIZE")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise DatasheetError(f"{where}: MACRO {macro} has SIZE {size.group(1)} BY {size.group(2)}") from None
    if width <= 0 or height <= 0:
        raise DatasheetError(f"{where}: MACRO {macro} has an empty SIZE")
    return width * height


def kit_lef():
    candidates = [pdk_root() / KIT_LEF]
    if os.environ.get("FLOW_HOME"):
        candidates.append(Path(os.environ["FLOW_HOME"]) / PLATFORM_LEF)
    for path in candidates:
        if path.is_file():
            return path
    raise DatasheetError(f"no LEF of sky130_fd_sc_hd ({', '.join(map(str, candidates))})")


def ratio(ours, kit, what):
    if not kit > 0:
        raise DatasheetError(f"{what} of the kit cell is {kit}, so there is no ratio")
    return ours / kit


def worst(delays):
    """The largest delay of [(ps, label, ...)], the first of equal ones."""
    if not delays:
        raise DatasheetError("no delay was measured")
    return max(delays, key=lambda item: item[0])


# Stimulus

def de_bruijn(symbols, order):
    """The lexicographically least de Bruijn sequence, cyclic."""
    sequence, word = [], [0] * symbols * order

    def extend(t, period):
        if t > order:
            if order % period == 0:
                sequence.extend(word[1:period + 1])
            return
        word[t] = word[t - period]
        extend(t + 1, period)
        for symbol in range(word[t - period] + 1, symbols):
            word[t] = symbol
            extend(t + 1, t)

    extend(1, 1)
    return sequence


def _edge(points, when, level):
    before = points[-1][1]
    points += [(when, before), (when + RAMP, level)]


def tel_cycles(cell, vdd):
    """Every data value through precharge, evaluation and post-charge, one after another."""
    pairs = sorted({pin[:-2] for pin in cell.inputs})
    if sorted(cell.inputs) != sorted(f"{pair}_{rail}" for pair in pairs for rail in "TF"):
        raise DatasheetError(f"{cell.name}: inputs {' '.join(cell.inputs)} are not rail pairs")
    phase = RAMP + SETTLE
    points = {pin: [(0.0, 0.0)] for pin in cell.inputs}
    windows = []
    begin = START
    for values in itertools.product((0, 1), repeat=len(pairs)):
        for pair, value in zip(pairs, values):
            first, second = (f"{pair}_T", f"{pair}_F") if value else (f"{pair}_F", f"{pair}_T")
            _edge(points[first], begin, vdd)
            _edge(points[second], begin + phase, vdd)
            for rail in (first, second):
                _edge(points[rail], begin + 2 * phase, 0.0)
        windows.append((begin, begin + 3 * phase))
        begin += 3 * phase
    return Stimulus(points, windows, begin)


def kit_sequence(cell, vdd):
    """Input values stepped through a de Bruijn sequence, so that every ordered pair of values occurs once."""
    width = len(cell.inputs)
    values = de_bruijn(2 ** width, 2)
    values.append(values[0])
    bits = [[(value >> (width - 1 - k)) & 1 for k in range(width)] for value in values]
    phase = RAMP + SETTLE
    points = {pin: [(0.0, vdd * level)] for pin, level in zip(cell.inputs, bits[0])}
    windows = []
    begin = START
    for previous, current in zip(bits, bits[1:]):
        for pin, old, new in zip(cell.inputs, previous, current):
            if new != old:
                _edge(points[pin], begin, vdd * new)
        windows.append((begin, begin + phase))
        begin += phase
    return Stimulus(points, windows, begin)


# Decks

def _pwl(points):
    return " ".join(f"{when * 1e-9:.6g} {volts:.6g}" for when, volts in points)


def run_tag(related, side):
    return f"{related}:" + "".join(f"{pin}{level}" for pin, level in side.items())


def runs(cell):
    """One transient for each related input and side state, with the outputs that it switches."""
    found = {}
    for arc in cell.arcs():
        found.setdefault(run_tag(arc.related, arc.side), []).append(arc)
    return found


def _delay_lines(cell, tag, arcs, vdd):
    related = arcs[0].related
    fall = START + RAMP + SETTLE
    stop = fall + RAMP + SETTLE
    lines = [f"* {tag}"]
    for pin in cell.inputs:
        if pin == related:
            points = [(0, 0), (START, 0), (START + RAMP, vdd), (fall, vdd), (fall + RAMP, 0)]
        else:
            level = vdd * arcs[0].side[pin]
            points = [(0, level), (stop, level)]
        lines.append(f"alter @v{pin.lower()}[pwl] = [ {_pwl(points)} ]")
    lines.append(f"tran 1p {stop:.6g}n 0 {STEP:.6g}n")

    # Delays 50% to 50%, each output edge from the input edge that causes it
    half = vdd / 2
    names = []
    for arc in arcs:
        out = arc.output.lower()
        rises, falls = ("rise", "fall") if arc.positive else ("fall", "rise")
        lines += [
            f"meas tran dr_{out} trig v({related.lower()}) val={half:g} {rises}=1 targ v({out}) val={half:g} rise=1",
            f"meas tran df_{out} trig v({related.lower()}) val={half:g} {falls}=1 targ v({out}) val={half:g} fall=1",
        ]
        names += [f"dr_{out}", f"df_{out}"]
    lines.append(f'echo "RESULT {tag} ' + " ".join(f"{name}=$&{name}" for name in names) + '"')
    return lines


def _energy_lines(cell, stimulus):
    lines = ["* energy"]
    for pin in cell.inputs:
        lines.append(f"alter @v{pin.lower()}[pwl] = [ {_pwl(stimulus.points[pin])} ]")
    lines.append(f"tran 1p {stimulus.stop:.6g}n 0 {STEP:.6g}n")

    # Charge from VPWR and VPB in each cycle
    names = []
    for number, (begin, end) in enumerate(stimulus.windows):
        window = f"from={begin:.6g}n to={end:.6g}n"
        lines += [f"meas tran e{number} integ i(vvpwr) {window}", f"meas tran b{number} integ i(vvpb) {window}"]
        names += [f"e{number}", f"b{number}"]
    lines.append('echo "RESULT energy ' + " ".join(f"{name}=$&{name}" for name in names) + '"')
    return lines


def stimulus(cell, vdd):
    return tel_cycles(cell, vdd) if cell.tel else kit_sequence(cell, vdd)


def deck(cell, corner, netlist, delays=True, energy=True):
    vdd = corner.vdd
    lines = char.preamble(cell, corner, netlist, "datasheet", LOAD)
    if delays:
        for tag, group in runs(cell).items():
            lines += _delay_lines(cell, tag, group, vdd)
    if energy:
        lines += _energy_lines(cell, stimulus(cell, vdd))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Running

def parse_results(text, where):
    """{tag: {name: value}} from the RESULT lines of an ngspice log."""
    results = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if words[:1] != ["RESULT"]:
            continue
        if len(words) < 3:
            raise DatasheetError(f"{where}:{number}: garbled result line {line.strip()!r}")
        values = {}
        for word in words[2:]:
            name, equals, value = word.partition("=")
            if not equals or not name:
                raise DatasheetError(f"{where}:{number}: garbled result {word!r}")
            if not value:
                raise DatasheetError(f"{where}:{number}: {words[1]} has no measurement {name}")
            try:
                values[name] = float(value)
            except ValueError:
                raise DatasheetError(f"{where}:{number}: {words[1]} {name} = {value!r} is not a number") from None
        results[words[1]] = values
    return results


def expect(results, wanted, where):
    """Fail on any missing run or measurement."""
    missing = [f"{tag} {name}" for tag, names in wanted.items() for name in names
               if name not in results.get(tag, {})]
    if missing:
        raise DatasheetError(f"{where}: no result for {', '.join(missing[:4])} ({len(missing)} in all)")


def ngspice(folder, name, text):
    """Run one deck in its folder, one thread, and return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True)
    except FileNotFoundError:
        raise DatasheetError("ngspice is not on PATH") from None
    output = done.stdout + done.stderr
    log = path.with_suffix(".log")
    log.write_text(output)
    errors = [line.strip() for line in output.splitlines() if spice.ERROR.search(line)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise DatasheetError(f"ngspice failed: {reason}; see {log}")
    return done.stdout, log


def _label(arc, output_rises):
    input_rises = output_rises == arc.positive
    side = " ".join(f"{pin}={level}" for pin, level in arc.side.items())
    return (f"{arc.related} {'rise' if input_rises else 'fall'} to {arc.output} "
            f"{'rise' if output_rises else 'fall'}, {side}")


def collect(cell, vdd, results, where, delays=True, energy=True):
    """The slowest edge and the energy of each cycle, from the parsed results of one deck."""
    groups = runs(cell) if delays else {}
    windows = stimulus(cell, vdd).windows if energy else []
    wanted = {tag: [f"d{edge}_{arc.output.lower()}" for arc in group for edge in "rf"] for tag, group in groups.items()}
    if energy:
        wanted["energy"] = [f"{kind}{number}" for number in range(len(windows)) for kind in "eb"]
    expect(results, wanted, where)

    # Take every output edge, and keep the slowest
    figures = Figures(cell.name, "")
    found = []
    for tag, group in groups.items():
        for arc in group:
            for edge, rises in (("r", True), ("f", False)):
                value = results[tag][f"d{edge}_{arc.output.lower()}"] * 1e12
                if not value > 0:
                    raise DatasheetError(f"{where}: {_label(arc, rises)} has a delay of {value:.3f} ps")
                found.append((value, _label(arc, rises), arc, "rise" if rises else "fall"))
    if delays:
        figures.delay = worst(found)

    # Turn the supply charge of each cycle into energy
    for number in range(len(windows)):
        charge = -(results["energy"][f"e{number}"] + results["energy"][f"b{number}"])
        figures.energies.append(charge * vdd * 1e15)
    if energy and not figures.energy > 0:
        raise DatasheetError(f"{where}: energy per cycle {figures.energy:.3g} fJ is not positive")
    return figures


def measure(cell, corner, netlist, folder, delays=True, energy=True):
    """Delays and energy per cycle of one cell at one corner, from one ngspice process."""
    started = time.monotonic()
    output, log = ngspice(folder, "datasheet.sp", deck(cell, corner, netlist, delays, energy))
    results = parse_results(output, log)
    figures = collect(cell, corner.vdd, results, f"{cell.name} at {corner.name}, {log}", delays, energy)
    figures.corner = corner.name
    figures.seconds = time.monotonic() - started
    return figures


def _job(job):
    name, corner, netlist, folder = job
    cell = read_cell(name, netlist)
    return measure(cell, corner, netlist, folder)


# Liberty cross-check

def stopped(job):
    """Stopped-clock currents of an ovr cell and its kit cell, as the leakage bench measures them."""
    cell, kit, corner, netlists, folder = job
    header = char.header(corner)
    found = {}
    for name, states_of in ((cell, leak.cell_states), (kit, leak.reference_states)):
        _, states = leak.stopped_states(Path(folder) / name, header, Path(netlists) / f"{name}.spice", states_of,
                                        corner.vdd)
        found[name] = [(state.name, state.clock, state.current) for state in states]
    return cell, kit, corner.name, found


def _stopped_rows(cell, kit, found):
    """Rows of the stopped-clock table: each clock level of the ovr cell beside its kit cell."""
    rows = []
    for clock in (0, 1):
        states = [(state, value) for state, level, value in found[cell] if level == clock]
        kit_states = [(state, value) for state, level, value in found[kit] if level in (clock, None)]
        spread = leak.spread_pct([value for _, value in states])
        kit_spread = leak.spread_pct([value for _, value in kit_states])
        ours = ", ".join(f"{_state(state)} {value * 1e12:.3f}" for state, value in states)
        theirs = ", ".join(f"{_state(state)} {value * 1e12:.3f}" for state, value in kit_states)
        rows.append(f"| {cell} | {clock} | {ours} | {spread:.4f} | {kit} | {theirs} | {kit_spread:.1f} "
                    f"| {leak.kit_ratio(spread, kit_spread):.2e} |")
    return rows


def _state(name):
    """A state's data levels without its clock, such as D=1 S=0."""
    return " ".join(word for word in name.split() if not word.startswith(("CK=", "CLK=", "GATE_N=")))


# Invalid code at a flip-flop

def invalid_code(job):
    """The order bench on a flip-flop at one corner: what Q gives after D = (1, 1), and CK to Q_T for a valid 1."""
    cell, corner, netlists, folder = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {corner.name}\n" + char.header(corner))
    try:
        report = order.run(Path(netlists) / f"{cell}.spice", header, folder, corner.vdd, corner.name)
    except order.OrderError as error:
        raise DatasheetError(f"{cell} at {corner.name}: {error}") from None
    found = []
    for previous, decoded in zip(report.decoded, report.decoded[1:]):
        if decoded.vector.invalid:
            found.append((previous.vector.expected, dict(decoded.delays), decoded.gap, list(decoded.problems)))
    return cell, corner.name, found, report.errors, report.delay


def _invalid_rows(cell, corner, found, errors, delay):
    """Rows of the invalid-code table, one for each stored value that D = (1, 1) overwrote."""
    if not found:
        raise DatasheetError(f"{cell} at {corner}: the order bench gave no result for D = (1, 1)")
    if delay is None:
        raise DatasheetError(f"{cell} at {corner}: the order bench measured no CK to Q_T delay")
    rows = []
    for before, delays, gap, problems in found:
        if problems:
            result = "not as the model: " + "; ".join(problems)
        else:
            result = "(1, 1), both rails rise in evaluation"
        times = [f"{delays[rail] * 1e12:.1f}" if rail in delays else "none" for rail in ("Q_T", "Q_F")]
        rows.append(f"| {corner} | {before} | {result} | {' | '.join(times)} "
                    f"| {'none' if gap is None else f'{gap * 1e12:.1f}'} | {delay * 1e12:.1f} | {errors} |")
    return rows


def liberty_delay(path, figures):
    """The Liberty delay at the datasheet's point for the slowest simulated edge, and the largest of any arc (ps)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing Liberty file {path}")
    _, _, arc, edge = figures.delay
    tables = char.timing_tables(path.read_text(), figures.cell)
    if (arc.related, arc.output) not in tables:
        raise DatasheetError(f"{path}: {figures.cell} has no arc from {arc.related} to {arc.output}")
    rows = tables[arc.related, arc.output][f"cell_{edge}"]
    slowest = max(char.lookup(table[key], SLEW, LOAD)
                  for table in tables.values() for key in ("cell_rise", "cell_fall"))
    return char.lookup(rows, SLEW, LOAD) * 1e3, slowest * 1e3


# Datasheet

def _row(pair, area, area_kit, ours, kit):
    cell, kit_cell = pair
    cells = [cell, kit_cell, f"{area:.2f}", f"{ratio(area, area_kit, 'area'):.2f}"]
    if ours is None:
        return "| " + " | ".join(cells + ["n/a"] * 6) + " |"
    cells += [f"{ours.delay[0]:.1f} ({ours.delay[1]})", f"{kit.delay[0]:.1f} ({kit.delay[1]})",
              f"{ratio(ours.delay[0], kit.delay[0], 'delay'):.2f}",
              f"{ours.energy:.1f}", f"{kit.energy:.2f}", f"{ratio(ours.energy, kit.energy, 'energy'):.1f}"]
    return "| " + " | ".join(cells) + " |"


def markdown(corners, areas, figures, checks, stopped_found, day, invalid=()):
    lines = [
        f"<!-- Generated by {GENERATOR}; do not edit. -->",
        "# Datasheet",
        "",
        "Each Ovrail cell is compared here with the nearest sky130_fd_sc_hd cell. The figures come from one run of "
        f"`{COMMAND}` on {day}, which simulates the ovr cells and the kit cells at both specification corners, "
        "on the netlists that `signoff extract signoff/ovrail.toml` writes, with the models, input ramp and ngspice "
        "options of the characterisation decks. Every ratio is the ovr cell's figure over the kit cell's.",
        "",
        f"The area is the SIZE of the cell's LEF macro. The delay is taken from 50% of the input to 50% of the output "
        f"with an input slew of {SLEW * 1e3:g} ps (20% to 80%) and {LOAD * 1e3:g} fF on every output, and the table "
        "gives the largest over every arc, side state and edge, with the input edge, output edge and side levels "
        "that gave it. The side states of an ovr cell are all the levels of the other input rails that let the arc "
        "switch, post-charge levels included, as in its Liberty tables.",
        "",
        "The energy per cycle is the integral of vdd times the current from VPWR and VPB, at the same slew and load. "
        "For an ovr cell a cycle is precharge, evaluation and post-charge (the first rail of each input pair rises, "
        "then the second, then all fall), averaged over the four data values. For a kit cell a cycle is one step of "
        "(A, B) through a sequence that visits each of the 16 ordered pairs of values once, so a quarter of the "
        "cycles leave the data unchanged.",
    ]
    header = ("| cell | kit cell | area (um2) | area ratio | delay (ps) and arc | kit delay (ps) and arc "
              "| delay ratio | energy per cycle (fJ) | kit energy per cycle (fJ) | energy ratio |")
    for corner in corners:
        lines += ["", f"## {corner.name}", "", header, "|" + "---|" * 10]
        for pair in PAIRS:
            cell, kit = pair
            ours = figures.get((cell, corner.name))
            theirs = figures.get((kit, corner.name))
            lines.append(_row(pair, areas[cell], areas[kit], ours, theirs))
    lines += ["", "## Delay against Liberty", "",
              f"The slowest edge of each ovr cell is also read from the Liberty file of its corner "
              f"(lib/{char.LIBRARY}__CORNER.lib) at the same slew and load.", "",
              "| corner | cell | arc | ngspice (ps) | Liberty (ps) |", "|---|---|---|---|---|"]
    for corner, cell, label, simulated, table in checks:
        lines.append(f"| {corner} | {cell} | {label} | {simulated:.1f} | {table:.1f} |")
    lines += ["", "## Stopped-clock current", "",
              "With the clock stopped low, every input pair of a combinational ovr cell rests in precharge (0, 0), "
              "and stopped high in post-charge (1, 1), whatever the data of the last evaluation. Its supply current "
              "is therefore the same for every data value by construction, and the spread below only shows the "
              "resolution of the operating points. ovr_conv_1 holds its bit in two branches that store "
              "complementary values, and is set to D = 0 and 1 with CK low (latch open) and to every D and latched "
              "bit S with CK high. Its kit latch dlxtn_1 is set the same way with GATE_N for CK. ovr_ddff_1 "
              "captures 0 or 1 in one TEL cycle with RESET_B high and then rests with its D pair in precharge "
              "(CK low) or post-charge (CK high), and a third state holds the 0 that a RESET_B pulse leaves over a "
              "stored 1. Its kit flip-flop dfrtp_1 captures Q = 0 or 1 at a rise of CLK with RESET_B high, and "
              "then rests with CLK low or high and D at either level, because neither clock level ties D to Q. "
              "The transient must leave each named value on the stored nets (y_t and y_f of ovr_ddff_1, Q of "
              "dfrtp_1), or the run fails. Each state is set "
              "by a transient, and its current into VPWR and VPB is then solved as a DC operating point with "
              f"gmin at {leak.GMIN:g} S, as in the leakage bench (python -m ovrail.benches.leak). A combinational "
              "kit cell holds its inputs, so its states are its four input values at either clock level. The "
              "spread is the largest current less the smallest over the mean, and the ratio is the ovr spread "
              "over the kit spread."]
    for corner in corners:
        lines += ["", f"### {corner.name}", "",
                  "| cell | CK | current of each state (pA) | spread (%) | kit cell "
                  "| current of each state (pA) | kit spread (%) | ratio |", "|" + "---|" * 8]
        for cell, kit, corner_name, found in stopped_found:
            if corner_name == corner.name:
                lines += _stopped_rows(cell, kit, found)
    if invalid:
        lines += ["", "## Invalid code at ovr_ddff_1", "",
                  "D = (1, 1) is no data value. Each branch of ovr_ddff_1 stores its own rail, so when D = (1, 1) "
                  "is present at the rise of CKD both branches store 1, and in the next evaluation both Q_T and "
                  "Q_F rise with CK, as the Verilog model gives. The arrival-order bench (python -m "
                  "ovrail.benches.order) captures D = (1, 1) over a stored 0 and over a stored 1 and states the "
                  "result apart from its errors, which count data values only. Both rails must cross 50% after "
                  "CK and before CKD does. The table gives each rail's delay from CK, the gap between them, "
                  "CK to Q_T for a valid 1 in the same run and the errors of that run.", "",
                  "| corner | stored before | Q in the next evaluation | Q_T from CK (ps) | Q_F from CK (ps) "
                  "| gap (ps) | CK to Q_T for a 1 (ps) | errors |", "|" + "---|" * 8]
        for cell, corner_name, found, errors, delay in invalid:
            lines += _invalid_rows(cell, corner_name, found, errors, delay)
    lines += ["", "The tap cells have no arcs, so only their areas are compared. The delay and energy decks "
              "drive rail pairs and two-input kit cells, so ovr_conv_1 against dlxtn_1 and ovr_ddff_1 against "
              "dfrtp_1 are compared in area and stopped-clock current only.", "",
              "To make this page again, extract the netlists from the top of the repository and run the command:", "",
              "```", "signoff extract signoff/ovrail.toml " + " ".join(name for pair in PAIRS for name in pair
                                                                  if name in FUNCTIONS or name in leak.KIT
                                                                  or name in leak.KIT.values()),
              COMMAND, "```", "",
              "Each ngspice process writes its deck and log to build/datasheet/CELL/CORNER.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ovrail.datasheet",
                                     description="Compare the ovr cells with the nearest kit cells")
    parser.add_argument("--netlists", default="build/extracted", help="folder of signoff extract's netlists")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--lib", default="lib", help="folder of the Liberty files to cross-check")
    parser.add_argument("--work", default="build/datasheet")
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    started = time.monotonic()

    try:
        corners = char.corners()

        # Read the areas
        areas = {}
        kit_path = kit_lef()
        kit_text = kit_path.read_text()
        for cell, kit in PAIRS:
            lef = Path(args.lef) / f"{cell}.lef"
            if not lef.is_file():
                raise DatasheetError(f"missing LEF {lef}")
            areas[cell] = lef_area(lef.read_text(), cell, lef)
            areas[kit] = lef_area(kit_text, kit, kit_path)
            print(f"area {cell} {areas[cell]:.2f} um2, {kit} {areas[kit]:.2f} um2, "
                  f"ratio {ratio(areas[cell], areas[kit], 'area'):.2f}")

        # Simulate every logic cell at every corner at once
        jobs = []
        for corner in corners:
            for cell, kit in PAIRS:
                if cell not in FUNCTIONS:
                    continue
                for name in (cell, kit):
                    netlist = Path(args.netlists) / f"{name}.spice"
                    read_cell(name, netlist)
                    jobs.append((name, corner, netlist, Path(args.work) / name / corner.name))
        print(f"simulating {len(jobs) // len(corners)} cells at {len(corners)} corners in {len(jobs)} ngspice "
              f"processes, slew {SLEW * 1e3:g} ps, load {LOAD * 1e3:g} fF")
        figures = {}
        with ProcessPoolExecutor(max_workers=len(jobs)) as pool:
            pending = {pool.submit(_job, job): job for job in jobs}
            for future in as_completed(pending):
                done = future.result()
                figures[done.cell, done.corner] = done
                print(f"{done.cell} at {done.corner}: {done.delay[0]:.1f} ps ({done.delay[1]}), "
                      f"{done.energy:.2f} fJ a cycle over {len(done.energies)} cycles, "
                      f"in {done.seconds:.0f} s")

        # Stopped-clock currents of each pair
        leak_jobs = [(cell, kit, corner, args.netlists, Path(args.work) / "stopped" / corner.name)
                     for corner in corners for cell, kit in PAIRS if cell in leak.KIT]
        with ProcessPoolExecutor(max_workers=len(leak_jobs)) as pool:
            currents = list(pool.map(stopped, leak_jobs))
        for cell, kit, corner_name, found in currents:
            for name in (cell, kit):
                print(f"{name} at {corner_name}: " + ", ".join(f"{state} {value * 1e12:.3f} pA"
                                                                 for state, _, value in found[name]))

        # Run the order bench on each flip-flop for its invalid code
        flop_jobs = [(cell, corner, args.netlists, Path(args.work) / "order" / cell / corner.name)
                     for corner in corners for cell, _ in PAIRS if cell in order.FLOPS]
        with ProcessPoolExecutor(max_workers=max(1, len(flop_jobs))) as pool:
            invalid = list(pool.map(invalid_code, flop_jobs))
        for cell, corner_name, found, errors, delay in invalid:
            for row in _invalid_rows(cell, corner_name, found, errors, delay):
                print(f"{cell} invalid code: {row}")

        # Cross-check the slowest edges with Liberty
        checks = []
        for corner in corners:
            for cell, kit in PAIRS:
                if (cell, corner.name) not in figures:
                    continue
                ours = figures[cell, corner.name]
                table, slowest = liberty_delay(Path(args.lib) / f"{char.LIBRARY}__{corner.name}.lib", ours)
                checks.append((corner.name, cell, ours.delay[1], ours.delay[0], table))
                print(f"{cell} at {corner.name}: ngspice {ours.delay[0]:.2f} ps, Liberty {table:.2f} ps "
                      f"({ours.delay[1]}), slowest Liberty entry {slowest:.2f} ps")

        # Write the datasheet
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(markdown(corners, areas, figures, checks, currents, date.today().isoformat(), invalid))
        print(f"wrote {out} in {time.monotonic() - started:.0f} s")
    except (DatasheetError, char.CharError, leak.LeakError, RuntimeError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
