"""Rail arrival order bench"""

import argparse
import os
import subprocess
import sys
import time
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

import numpy as np

from .. import spice

# Stimulus and load
# TEVAL stands for the delay of ovr_ckd_1, which is not built yet. One gate takes
# about 400 ps at ss, so the window is 600 ps at every corner.
TEVAL = 600e-12           # evaluation window
SLEW = 50e-12             # input transition, 20% to 80%
RAMP = SLEW / 0.6         # the same transition from 0% to 100%
LOAD = 5e-15              # on each output rail
SKEWS = (-0.5, -0.25, 0.0, 0.25, 0.5)   # arrival of B against A, in units of TEVAL
PRECHARGE = 2 * TEVAL     # CK low
HIGH = 4 * TEVAL          # CK high, evaluation and post-charge
STEP = 5e-12              # largest simulator time step

# Settling limit, a fraction of vdd
# A rail is low below SETTLED * vdd, high above (1 - SETTLED) * vdd, and may
# droop by no more than SETTLED * vdd once it has risen.
SETTLED = 0.1

FUNCTIONS = {
    "ovr_dand2_1": lambda a, b: a & b,
    "ovr_dxor2_1": lambda a, b: a ^ b,
}
INPUTS = ("A", "B")
RAILS = ("A_T", "A_F", "B_T", "B_F", "Y_T", "Y_F")

# Converters latch a single-rail D while CK is low. A D that a CK-clocked
# register drives moves about one clock-to-output after CK rises, which the
# converter must ignore.
CONVERTERS = ("ovr_conv_1",)
CONVERTER_RAILS = ("D", "CK", "CKD", "Y_T", "Y_F")
CLOCK_TO_OUTPUT = 300e-12

# Flip-flops capture D at CKD rise and give it on Q in the next evaluation. The
# first rail of D arrives as late after CK rise as an input of a gate does, and
# the other rail as late after CKD rise, with the post-charge wave.
FLOPS = ("ovr_ddff_1",)
FLOP_RAILS = ("D_T", "D_F", "CK", "CKD", "RESET_B", "Q_T", "Q_F")
ARRIVALS = tuple(sorted({abs(skew) for skew in SKEWS}))   # in units of TEVAL
CODES = {0: (0, 1), 1: (1, 0)}
INVALID = (1, 1)
PULSE = 2 * TEVAL         # RESET_B low
STOPPED = 3 * TEVAL       # added to the clock level at which RESET_B pulses

SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
DATA = "order.dat"
DECK = "order.sp"
LOG = "order.log"

class OrderError(RuntimeError):
    """A run that cannot be judged."""


@dataclass
class Vector:
    a: int
    b: int
    skew: float
    expected: int
    evaluate: float
    precharge: float
    end: float
    converter: bool = False

    outputs = ("Y_T", "Y_F")
    invalid = False

    @property
    def clocked(self):
        return self.converter

    @property
    def arrivals(self):
        return {"A": self.evaluate + max(0.0, -self.skew), "B": self.evaluate + max(0.0, self.skew)}

    def label(self):
        if self.converter:
            return f"D={self.a}" + (" moving after CK rise" if self.b else " held")
        return f"A={self.a} B={self.b} skew {self.skew * 1e12:+.0f} ps"


@dataclass
class FlopVector(Vector):
    """One evaluation of a flip-flop: (a, b) is the code of D at CKD rise, and shown the code that Q must give."""

    shown: tuple = None
    reset: int = None       # clock level at which RESET_B pulses low after the capture

    outputs = ("Q_T", "Q_F")

    @property
    def clocked(self):
        return True

    @property
    def invalid(self):
        return self.shown == INVALID

    def label(self):
        data = {CODES[0]: "D=0", CODES[1]: "D=1"}.get((self.a, self.b), f"D=({self.a},{self.b})")
        text = f"{data} at {self.skew * 1e12:+.0f} ps"
        if self.reset is not None:
            text += f", RESET_B low at CK={self.reset}"
        return text


@dataclass
class Decoded:
    vector: Vector
    value: int = None
    gap: float = None
    crossings: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    precharged: float = 0.0
    fallen: float = 0.0
    charged: float = None
    delays: dict = field(default_factory=dict)      # from CK, for Q = (1, 1)


@dataclass
class Report:
    decoded: list
    errors: int
    min_gap: float = None
    delay: float = None
    invalid: list = field(default_factory=list)

    @property
    def invalid_errors(self):
        return sum(1 for decoded in self.invalid if decoded.problems)


def schedule(function):
    """Every data value at every skew, one after another, from a precharged start."""
    vectors = []
    start = PRECHARGE
    for skew in SKEWS:
        for a, b in product((0, 1), repeat=2):
            precharge = start + HIGH
            end = precharge + PRECHARGE
            vectors.append(Vector(a, b, skew * TEVAL, function(a, b), start, precharge, end))
            start = end
    return vectors


def stimulus(vectors, vdd):
    """Breakpoints of each input rail. The first rail of a pair rises at its arrival and the second TEVAL later."""
    points = {rail: [(0.0, 0.0)] for rail in RAILS[:4]}
    for vector in vectors:
        for name, value in zip(INPUTS, (vector.a, vector.b)):
            first, second = (f"{name}_T", f"{name}_F") if value else (f"{name}_F", f"{name}_T")
            arrival = vector.arrivals[name]
            for rail, rise in ((first, arrival), (second, arrival + TEVAL)):
                points[rail] += [(rise, 0.0), (rise + RAMP, vdd), (vector.precharge, vdd), (vector.precharge + RAMP, 0.0)]
    return points


def converter_schedule():
    """D = 0 and 1, held or moving after CK rises, in both orders so that D changes both ways."""
    vectors = []
    start = PRECHARGE
    order = list(product((0, 1), repeat=2))
    for moved, value in order + order[::-1]:
        precharge = start + HIGH
        end = precharge + TEVAL + PRECHARGE
        vectors.append(Vector(value, moved, 0.0, value, start, precharge, end, converter=True))
        start = end
    return vectors


def clock_stimulus(vectors, vdd):
    """CK high from evaluation to precharge, and CKD one TEVAL behind it."""
    points = {"CK": [(0.0, 0.0)], "CKD": [(0.0, 0.0)]}
    for vector in vectors:
        for rail, delay in (("CK", 0.0), ("CKD", TEVAL)):
            rise, fall = vector.evaluate + delay, vector.precharge + delay
            points[rail] += [(rise, 0.0), (rise + RAMP, vdd), (fall, vdd), (fall + RAMP, 0.0)]
    return points


def converter_stimulus(vectors, vdd):
    """D set while CK is low, CK, and CKD one TEVAL behind CK."""
    points = {"D": [(0.0, 0.0)]}
    level = 0.0
    for vector in vectors:
        setup = vector.evaluate - PRECHARGE / 2
        wanted = vdd * vector.a
        if wanted != level:
            points["D"] += [(setup, level), (setup + RAMP, wanted)]
            level = wanted
        if vector.b:
            move = vector.evaluate + CLOCK_TO_OUTPUT
            points["D"] += [(move, level), (move + RAMP, vdd - level)]
            level = vdd - level
    return points | clock_stimulus(vectors, vdd)


def flop_schedule():
    """Every data value at every arrival of D, from and to both stored values, then RESET_B and the invalid code.

    A power-up reset starts the run, so the first evaluation gives 0. RESET_B then
    pulses at CK high and at CK low, each time while a 1 is held, and D = (1, 1)
    is captured over a stored 0 and over a stored 1, each followed by a valid value.
    """
    late = ARRIVALS[-1]
    steps = [(CODES[value], arrival, None) for arrival in ARRIVALS for value in (0, 1, 1, 0)]
    steps += [(CODES[1], late, None), (CODES[1], late, 1), (CODES[1], late, None), (CODES[1], late, 0)]
    steps += [(INVALID, late, None), (CODES[1], late, None), (INVALID, late, None), (CODES[0], late, None),
              (CODES[0], late, None)]

    # Time each vector, with a longer stop at the clock level where RESET_B pulses
    vectors, start, stored = [], PRECHARGE, CODES[0]
    for code, arrival, reset in steps:
        precharge = start + HIGH + (STOPPED if reset == 1 else 0.0)
        end = precharge + TEVAL + PRECHARGE + (STOPPED if reset == 0 else 0.0)
        expected = {CODES[0]: 0, CODES[1]: 1}.get(stored)
        vectors.append(FlopVector(*code, arrival * TEVAL, expected, start, precharge, end, shown=stored, reset=reset))
        stored = CODES[0] if reset is not None else code
        start = end
    return vectors


def flop_stimulus(vectors, vdd):
    """D rails, RESET_B and both clocks.

    The rails that are 1 in the code rise at the arrival and any other rail TEVAL
    later, and both fall as long after CKD falls. RESET_B is low from the start until
    halfway through the first precharge, and pulses TEVAL into a stopped clock level.
    """
    points = {"D_T": [(0.0, 0.0)], "D_F": [(0.0, 0.0)]}
    reset = [(0.0, 0.0), (PRECHARGE / 2, 0.0), (PRECHARGE / 2 + RAMP, vdd)]
    for vector in vectors:
        arrival = vector.evaluate + vector.skew
        fall = vector.precharge + TEVAL + vector.skew
        for rail, level in (("D_T", vector.a), ("D_F", vector.b)):
            rise = arrival if level else arrival + TEVAL
            points[rail] += [(rise, 0.0), (rise + RAMP, vdd), (fall, vdd), (fall + RAMP, 0.0)]
        if vector.reset is not None:
            low = (vector.evaluate if vector.reset else vector.precharge) + 2 * TEVAL
            reset += [(low, vdd), (low + RAMP, 0.0), (low + PULSE, 0.0), (low + PULSE + RAMP, vdd)]
    return points | {"RESET_B": reset} | clock_stimulus(vectors, vdd)


def subcircuit(netlist):
    """The name and ports of the one cell in the netlist that the bench knows."""
    path = Path(netlist)
    known = (*FUNCTIONS, *CONVERTERS, *FLOPS)
    try:
        found = {name: ports for name, (ports, _) in spice.subcircuits(path).items() if name in known}
    except spice.NetlistError as error:
        raise OrderError(str(error)) from error
    if not found:
        raise OrderError(f"{path}: no subcircuit of a cell the bench knows ({', '.join(known)})")
    if len(found) > 1:
        raise OrderError(f"{path}: {len(found)} cells ({', '.join(found)}); the bench drives one")
    (cell, ports), = found.items()
    rails = columns(cell)
    missing = [port for port in (*rails, *SUPPLY_NODES) if port not in ports]
    unknown = [port for port in ports if port not in rails and port not in SUPPLY_NODES]
    if missing or unknown:
        raise OrderError(f"{path}: {cell} has ports {' '.join(ports)}; missing {missing}, unknown {unknown}")
    return cell, ports


def columns(cell):
    if cell in FLOPS:
        return FLOP_RAILS
    return CONVERTER_RAILS if cell in CONVERTERS else RAILS


def vectors_of(cell):
    if cell in FLOPS:
        return flop_schedule()
    return converter_schedule() if cell in CONVERTERS else schedule(FUNCTIONS[cell])


def deck(cell, ports, header, netlist, vectors, vdd, corner):
    nodes = " ".join(SUPPLY_NODES.get(port, port.lower()) for port in ports)
    lines = [
        f"* order bench of {cell} at {corner}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        f"Vpwr vpwr 0 {vdd}",
        f"Xdut {nodes} {cell}",
        *(f"C{rail.lower()} {rail.lower()} 0 {LOAD * 1e15:g}f" for rail in columns(cell)[-2:]),
    ]
    drive = flop_stimulus if cell in FLOPS else converter_stimulus if cell in CONVERTERS else stimulus
    for rail, breakpoints in drive(vectors, vdd).items():
        pairs = " ".join(f"{t * 1e12:.3f}p {v:g}" for t, v in breakpoints)
        lines.append(f"V{rail.lower()} {rail.lower()} 0 PWL({pairs})")
    stop = vectors[-1].end
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop * 1e12:.3f}p 0 {STEP * 1e12:g}p",
        f"wrdata {DATA} " + " ".join(f"v({rail.lower()})" for rail in columns(cell)),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_data(path, stop=None, rails=RAILS):
    """The columns of a wrdata file by rail name, with 'time', checked for shape and length."""
    path = Path(path)
    if not path.is_file():
        raise OrderError(f"{path}: no such data file; the simulation wrote nothing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise OrderError(f"{path}: the data file is empty")

    expected = ["time", *(f"v({rail.lower()})" for rail in rails)]
    names = lines[0].split()
    if names != expected:
        raise OrderError(f"{path}:1: columns {' '.join(names)}, expected {' '.join(expected)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise OrderError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if len(row) != len(expected) or not all(map(np.isfinite, row)):
            raise OrderError(f"{path}:{number}: expected {len(expected)} finite numbers, read {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise OrderError(f"{path}: {len(rows)} data rows, too few for a waveform")

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise OrderError(f"{path}: time runs backwards")
    if stop is not None and table[-1, 0] < stop * (1 - 1e-9):
        raise OrderError(f"{path}: data end at {table[-1, 0] * 1e9:.3f} ns, before the stop time {stop * 1e9:.3f} ns")
    return {"time": table[:, 0], **{rail: table[:, i + 1] for i, rail in enumerate(rails)}}


def level(waves, rail, when):
    return float(np.interp(when, waves["time"], waves[rail]))


def rise(waves, rail, threshold, start, stop):
    """The first time in [start, stop] that the rail passes upwards through threshold, or None."""
    t, v = waves["time"], waves[rail]
    inside = np.flatnonzero((t > start) & (t <= stop))
    before = level(waves, rail, start)
    if before >= threshold:
        return None
    previous_t, previous_v = start, before
    for i in inside:
        if v[i] >= threshold:
            return previous_t + (threshold - previous_v) * (t[i] - previous_t) / (v[i] - previous_v)
        previous_t, previous_v = t[i], v[i]
    return None


def droop(waves, rail, start, stop, floor):
    """The largest fall of the rail below its own running peak in [start, stop], once that peak is above floor.

    Below floor the rail is still precharged, and the undershoot that the falling
    stage outputs couple onto it just before it rises is not a fall.
    """
    t, v = waves["time"], waves[rail]
    inside = (t > start) & (t < stop)
    values = np.concatenate(([level(waves, rail, start)], v[inside], [level(waves, rail, stop)]))
    peaks = np.maximum.accumulate(values)
    risen = peaks > floor
    return float(np.max(peaks[risen] - values[risen])) if risen.any() else 0.0


def precharged(decoded, waves, vdd):
    """Check that both output rails are low at the start of evaluation and at the end of precharge."""
    vector, low = decoded.vector, SETTLED * vdd
    for when, phase in ((vector.evaluate, "at the start of evaluation"), (vector.end, "at the end of precharge")):
        for rail in vector.outputs:
            volts = level(waves, rail, when)
            decoded.precharged = max(decoded.precharged, volts)
            if volts >= low:
                decoded.problems.append(f"{rail} at {volts:.3f} V {phase}, not below {low:.3f} V")


def held(decoded, waves, vdd):
    """Check that both output rails rise and stay up until precharge."""
    vector, low, high = decoded.vector, SETTLED * vdd, (1 - SETTLED) * vdd
    for rail in vector.outputs:
        fallen = droop(waves, rail, vector.evaluate, vector.precharge, low)
        decoded.fallen = max(decoded.fallen, fallen)
        if fallen > low:
            decoded.problems.append(f"{rail} fell by {fallen:.3f} V during evaluation or post-charge")
        volts = level(waves, rail, vector.precharge)
        decoded.charged = volts if decoded.charged is None else min(decoded.charged, volts)
        if volts <= high:
            decoded.problems.append(f"{rail} at {volts:.3f} V at the end of post-charge, not above {high:.3f} V")


def decode(waves, vector, vdd):
    """The value that the output pair gives for one vector, and every rule that it breaks."""
    decoded = Decoded(vector)
    problems = decoded.problems
    precharged(decoded, waves, vdd)

    # Find the first crossing of each output rail
    true_rail, false_rail = vector.outputs
    for rail in vector.outputs:
        decoded.crossings[rail] = rise(waves, rail, vdd / 2, vector.evaluate, vector.precharge)
    true, false = decoded.crossings[true_rail], decoded.crossings[false_rail]
    if true is None and false is None:
        problems.append(f"neither {true_rail} nor {false_rail} crossed vdd/2")
    elif false is None or (true is not None and true < false):
        decoded.value = 1
    elif true is None or false < true:
        decoded.value = 0
    else:
        problems.append(f"{true_rail} and {false_rail} crossed vdd/2 at the same time")
    if true is not None and false is not None:
        decoded.gap = abs(true - false)
    if decoded.value is not None and decoded.value != vector.expected:
        problems.append(f"decoded {decoded.value}, expected {vector.expected}")

    held(decoded, waves, vdd)
    return decoded


def decode_invalid(waves, vector, vdd):
    """Q after D = (1, 1) was captured: both rails must cross vdd/2 in evaluation, after CK and before CKD."""
    decoded = Decoded(vector)
    problems = decoded.problems
    precharged(decoded, waves, vdd)

    # Time both rails against the clocks
    half = vdd / 2
    clock = rise(waves, "CK", half, vector.evaluate - RAMP, vector.precharge)
    late = rise(waves, "CKD", half, vector.evaluate - RAMP, vector.precharge)
    if clock is None or late is None:
        raise OrderError(f"{vector.label()}: CK or CKD does not rise through vdd/2 in its vector")
    for rail in vector.outputs:
        crossing = decoded.crossings[rail] = rise(waves, rail, half, vector.evaluate, vector.precharge)
        if crossing is None:
            problems.append(f"{rail} did not cross vdd/2")
            continue
        decoded.delays[rail] = crossing - clock
        if crossing <= clock:
            problems.append(f"{rail} crossed vdd/2 {(clock - crossing) * 1e12:.1f} ps before CK")
        elif crossing >= late:
            problems.append(f"{rail} crossed vdd/2 {(crossing - late) * 1e12:.1f} ps after CKD, not in evaluation")
    if len(decoded.delays) == 2:
        decoded.gap = abs(decoded.crossings[vector.outputs[0]] - decoded.crossings[vector.outputs[1]])

    held(decoded, waves, vdd)
    return decoded


def clock_delay(waves, decoded, vdd):
    """CK rising to the true output rising, 50% to 50%, on the first clean vector that gives 1 with D held."""
    for chosen in decoded:
        vector = chosen.vector
        if vector.expected == 1 and not (vector.converter and vector.b) and not chosen.problems:
            start = rise(waves, "CK", vdd / 2, vector.evaluate - RAMP, vector.precharge)
            stop = chosen.crossings[vector.outputs[0]]
            if start is not None and stop is not None:
                return stop - start
    return None


def arc_delay(waves, decoded, vdd):
    """A_T rising to Y_T rising, 50% to 50%, on the vector where A arrives latest and Y is 1."""
    candidates = [d for d in decoded if d.vector.a == 1 and d.vector.expected == 1 and d.vector.skew < 0]
    if not candidates:
        return None
    chosen = min(candidates, key=lambda d: d.vector.skew)
    start = rise(waves, "A_T", vdd / 2, chosen.vector.evaluate, chosen.vector.precharge)
    stop = chosen.crossings["Y_T"]
    if chosen.problems or start is None or stop is None:
        return None
    return stop - start


def judge(waves, vectors, vdd):
    """Decode every vector. Q = (1, 1) after the invalid code is no data value, so it is judged on its own."""
    decoded = [(decode_invalid if vector.invalid else decode)(waves, vector, vdd) for vector in vectors]
    data = [d for d in decoded if not d.vector.invalid]
    gaps = [d.gap for d in data if d.gap is not None]
    delay = clock_delay if vectors and vectors[0].clocked else arc_delay
    return Report(decoded, sum(1 for d in data if d.problems), min(gaps) if gaps else None,
                  delay(waves, data, vdd), [d for d in decoded if d.vector.invalid])


def simulate(folder, text, stop, rails=RAILS):
    """Run the deck in one ngspice process and return its waveforms."""
    (folder / DECK).write_text(text)
    (folder / DATA).unlink(missing_ok=True)
    with open(folder / LOG, "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=spice.environment(folder), stdout=log,
                                  stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise OrderError("ngspice is not on PATH") from None
    output = (folder / LOG).read_text(errors="replace")
    errors = [line.strip() for line in output.splitlines() if spice.ERROR.search(line)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise OrderError(f"ngspice failed: {reason}; see {folder / LOG}")
    return read_data(folder / DATA, stop, rails)


def describe(decoded):
    """What the output pair gave, for the vector's line."""
    vector = decoded.vector
    if vector.invalid:
        found = ", ".join(f"{rail} +{delay * 1e12:.1f} ps" for rail, delay in decoded.delays.items())
        return f"Q=(1,1) expected, {found or 'no rail rose'} from CK"
    value = "none" if decoded.value is None else decoded.value
    gap = "no gap" if decoded.gap is None else f"gap {decoded.gap * 1e12:.1f} ps"
    return f"{vector.outputs[0][0]}={value} {gap}"


def run(netlist, header, folder, vdd, corner):
    header, netlist, folder = Path(header), Path(netlist), Path(folder)
    if not header.is_file():
        raise OrderError(f"{header}: no such model header")
    cell, ports = subcircuit(netlist)
    vectors = vectors_of(cell)
    folder.mkdir(parents=True, exist_ok=True)
    print(f"cell {cell} at {corner}: vdd {vdd:g} V, teval {TEVAL * 1e12:.0f} ps, slew {SLEW * 1e12:.0f} ps, "
          f"load {LOAD * 1e15:g} fF, {len(vectors)} vectors")

    # Simulate every vector in one transient
    started = time.monotonic()
    text = deck(cell, ports, header.resolve(), netlist.resolve(), vectors, vdd, corner)
    waves = simulate(folder, text, vectors[-1].end, columns(cell))
    print(f"ngspice ran {vectors[-1].end * 1e9:.1f} ns in {time.monotonic() - started:.1f} s, "
          f"{len(waves['time'])} time points")

    # Decode and report each vector
    report = judge(waves, vectors, vdd)
    for number, decoded in enumerate(report.decoded, start=1):
        verdict = "fails: " + "; ".join(decoded.problems) if decoded.problems else "ok"
        print(f"vector {number} {decoded.vector.label()}: {describe(decoded)}, {verdict}")
    print(f"worst levels: {max(d.precharged for d in report.decoded):.3f} V precharged "
          f"(limit {SETTLED * vdd:.3f} V), {max(d.fallen for d in report.decoded):.3f} V fall "
          f"(limit {SETTLED * vdd:.3f} V), {min(d.charged for d in report.decoded):.3f} V post-charged "
          f"(limit {(1 - SETTLED) * vdd:.3f} V)")
    arc = "A_T->Y_T"
    if cell in CONVERTERS or cell in FLOPS:
        arc = f"CK->{vectors[0].outputs[0]}"
    if report.delay is None:
        print(f"delay {arc} rise: not measured, no clean vector for it")
    else:
        print(f"delay {arc} rise: {report.delay * 1e12:.1f} ps at slew {SLEW * 1e12:.0f} ps, "
              f"load {LOAD * 1e15:g} fF")

    # State the result of the invalid code apart from the data values
    for number, decoded in enumerate(report.decoded, start=1):
        if not decoded.vector.invalid:
            continue
        if decoded.problems:
            result = "not as the model: " + "; ".join(decoded.problems)
        else:
            result = (f"Q=(1,1), Q_T and Q_F rise {decoded.delays['Q_T'] * 1e12:.1f} ps and "
                      f"{decoded.delays['Q_F'] * 1e12:.1f} ps after CK, before CKD, gap {decoded.gap * 1e12:.1f} ps")
        print(f"invalid code (1,1) at D in vector {number - 1}, next evaluation: {result}")

    print(f"errors = {report.errors}")
    if report.min_gap is None:
        print("no vector had both output rails cross, so there is no smallest gap")
    else:
        print(f"min_gap_ps = {report.min_gap * 1e12:.2f}")
    if cell in FLOPS:
        print(f"invalid_errors = {report.invalid_errors}")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ovrail.benches.order",
                                     description="Drive every data value through a TEL cycle and decode the output order.")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="default: $SIGNOFF_NETLIST")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="default: $SIGNOFF_HEADER")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="default: $SIGNOFF_DIR")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"), help="default: $SIGNOFF_VDD")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "unnamed corner"))
    args = parser.parse_args(argv)

    # Check the inputs that the sign-off passes
    for name, variable in (("netlist", "SIGNOFF_NETLIST"), ("header", "SIGNOFF_HEADER"),
                           ("dir", "SIGNOFF_DIR"), ("vdd", "SIGNOFF_VDD")):
        if not getattr(args, name):
            print(f"order: no --{name} given and {variable} is not set", file=sys.stderr)
            return 2
    try:
        vdd = float(args.vdd)
    except ValueError:
        print(f"order: cannot read vdd {args.vdd!r}", file=sys.stderr)
        return 2
    if not vdd > 0:
        print(f"order: vdd {vdd} is not positive", file=sys.stderr)
        return 2

    try:
        run(args.netlist, args.header, args.dir, vdd, args.corner)
    except OrderError as error:
        print(f"order: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
