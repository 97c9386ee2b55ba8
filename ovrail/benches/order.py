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

    @property
    def arrivals(self):
        return {"A": self.evaluate + max(0.0, -self.skew), "B": self.evaluate + max(0.0, self.skew)}

    def label(self):
        if self.converter:
            return f"D={self.a}" + (" moving after CK rise" if self.b else " held")
        return f"A={self.a} B={self.b} skew {self.skew * 1e12:+.0f} ps"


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


@dataclass
class Report:
    decoded: list
    errors: int
    min_gap: float = None
    delay: float = None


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


def converter_stimulus(vectors, vdd):
    """D set while CK is low, CK, and CKD one TEVAL behind CK."""
    points = {"D": [(0.0, 0.0)], "CK": [(0.0, 0.0)], "CKD": [(0.0, 0.0)]}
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
        for rail, rise in (("CK", vector.evaluate), ("CKD", vector.evaluate + TEVAL)):
            fall = vector.precharge + (TEVAL if rail == "CKD" else 0.0)
            points[rail] += [(rise, 0.0), (rise + RAMP, vdd), (fall, vdd), (fall + RAMP, 0.0)]
    return points


def subcircuit(netlist):
    """The name and ports of the one cell in the netlist that the bench knows."""
    path = Path(netlist)
    known = (*FUNCTIONS, *CONVERTERS)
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
    return CONVERTER_RAILS if cell in CONVERTERS else RAILS


def deck(cell, ports, header, netlist, vectors, vdd, corner):
    nodes = " ".join(SUPPLY_NODES.get(port, port.lower()) for port in ports)
    lines = [
        f"* order bench of {cell} at {corner}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        f"Vpwr vpwr 0 {vdd}",
        f"Xdut {nodes} {cell}",
        f"Cy_t y_t 0 {LOAD * 1e15:g}f",
        f"Cy_f y_f 0 {LOAD * 1e15:g}f",
    ]
    drive = converter_stimulus if cell in CONVERTERS else stimulus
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


def decode(waves, vector, vdd):
    """The value that the output pair gives for one vector, and every rule that it breaks."""
    decoded = Decoded(vector)
    low, high, half = SETTLED * vdd, (1 - SETTLED) * vdd, vdd / 2
    problems = decoded.problems

    # Check precharge on both sides of the vector
    for when, phase in ((vector.evaluate, "at the start of evaluation"), (vector.end, "at the end of precharge")):
        for rail in ("Y_T", "Y_F"):
            volts = level(waves, rail, when)
            decoded.precharged = max(decoded.precharged, volts)
            if volts >= low:
                problems.append(f"{rail} at {volts:.3f} V {phase}, not below {low:.3f} V")

    # Find the first crossing of each output rail
    for rail in ("Y_T", "Y_F"):
        decoded.crossings[rail] = rise(waves, rail, half, vector.evaluate, vector.precharge)
    true, false = decoded.crossings["Y_T"], decoded.crossings["Y_F"]
    if true is None and false is None:
        problems.append("neither Y_T nor Y_F crossed vdd/2")
    elif false is None or (true is not None and true < false):
        decoded.value = 1
    elif true is None or false < true:
        decoded.value = 0
    else:
        problems.append("Y_T and Y_F crossed vdd/2 at the same time")
    if true is not None and false is not None:
        decoded.gap = abs(true - false)
    if decoded.value is not None and decoded.value != vector.expected:
        problems.append(f"decoded {decoded.value}, expected {vector.expected}")

    # Check that both rails rise and stay up until precharge
    for rail in ("Y_T", "Y_F"):
        fallen = droop(waves, rail, vector.evaluate, vector.precharge, low)
        decoded.fallen = max(decoded.fallen, fallen)
        if fallen > low:
            problems.append(f"{rail} fell by {fallen:.3f} V during evaluation or post-charge")
        volts = level(waves, rail, vector.precharge)
        decoded.charged = volts if decoded.charged is None else min(decoded.charged, volts)
        if volts <= high:
            problems.append(f"{rail} at {volts:.3f} V at the end of post-charge, not above {high:.3f} V")
    return decoded


def converter_delay(waves, decoded, vdd):
    """CK rising to Y_T rising, 50% to 50%, on a clean vector that holds D = 1."""
    for chosen in decoded:
        if chosen.vector.a == 1 and not chosen.vector.b and not chosen.problems:
            start = rise(waves, "CK", vdd / 2, chosen.vector.evaluate - RAMP, chosen.vector.precharge)
            stop = chosen.crossings["Y_T"]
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
    decoded = [decode(waves, vector, vdd) for vector in vectors]
    gaps = [d.gap for d in decoded if d.gap is not None]
    delay = converter_delay if vectors and vectors[0].converter else arc_delay
    return Report(decoded, sum(1 for d in decoded if d.problems), min(gaps) if gaps else None,
                  delay(waves, decoded, vdd))


def environment(folder):
    """The sign-off's ngspice start-up file where it gives one, else the kit's compatibility settings."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return dict(os.environ, OMP_NUM_THREADS="1")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")


def simulate(folder, text, stop, rails=RAILS):
    """Run the deck in one ngspice process and return its waveforms."""
    (folder / DECK).write_text(text)
    (folder / DATA).unlink(missing_ok=True)
    with open(folder / LOG, "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=environment(folder), stdout=log,
                                  stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise OrderError("ngspice is not on PATH") from None
    output = (folder / LOG).read_text(errors="replace")
    errors = [line.strip() for line in output.splitlines() if spice.ERROR.search(line)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise OrderError(f"ngspice failed: {reason}; see {folder / LOG}")
    return read_data(folder / DATA, stop, rails)


def run(netlist, header, folder, vdd, corner):
    header, netlist, folder = Path(header), Path(netlist), Path(folder)
    if not header.is_file():
        raise OrderError(f"{header}: no such model header")
    cell, ports = subcircuit(netlist)
    vectors = converter_schedule() if cell in CONVERTERS else schedule(FUNCTIONS[cell])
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
        value = "none" if decoded.value is None else decoded.value
        gap = "no gap" if decoded.gap is None else f"gap {decoded.gap * 1e12:.1f} ps"
        verdict = "fails: " + "; ".join(decoded.problems) if decoded.problems else "ok"
        print(f"vector {number} {decoded.vector.label()}: Y={value} {gap}, {verdict}")
    print(f"worst levels: {max(d.precharged for d in report.decoded):.3f} V precharged "
          f"(limit {SETTLED * vdd:.3f} V), {max(d.fallen for d in report.decoded):.3f} V fall "
          f"(limit {SETTLED * vdd:.3f} V), {min(d.charged for d in report.decoded):.3f} V post-charged "
          f"(limit {(1 - SETTLED) * vdd:.3f} V)")
    arc = "CK->Y_T" if cell in CONVERTERS else "A_T->Y_T"
    if report.delay is None:
        print(f"delay {arc} rise: not measured, no clean vector for it")
    else:
        print(f"delay {arc} rise: {report.delay * 1e12:.1f} ps at slew {SLEW * 1e12:.0f} ps, "
              f"load {LOAD * 1e15:g} fF")

    print(f"errors = {report.errors}")
    if report.min_gap is None:
        print("no vector had both output rails cross, so there is no smallest gap")
    else:
        print(f"min_gap_ps = {report.min_gap * 1e12:.2f}")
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
