"""Flip-flop constraint bench"""

import argparse
import os
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import char, spice

# TEL cycles around the capture under test, in ns. CK rises LEAD plus two ramps before
# CKD, so that a slow first rail can still arrive early, and falls with CKD. CK stays
# low for REST plus two ramps, in which both rails fall.
LEAD = 0.6
REST = 0.6
GAP = 0.05                # after the end of one ramp before a dependent edge starts
STORE_HIGH = 2.4          # CKD high in the cycle that stores the starting value
HOLD_HIGH = 2.4           # CKD high in the cycle under test of a hold
READ = 0.1                # before the third CKD rise, where Q is read
LOAD = 0.0045             # pF on each output rail
SLEWS = (0.12, 1.0)       # ns, 20% to 80%, on every edge of a check

# Bisection around the Liberty value
SPAN = 0.3                # ns either side
STEPS = 10                # a bracket of 0.59 ps
SHARE = 0.05              # the bar: 5% of the simulated time or FLOOR, whichever is larger
FLOOR = 0.002             # ns

CELL = "ovr_ddff_1"
PORTS = ("D_T", "D_F", "CK", "CKD", "RESET_B", "Q_T", "Q_F", "VPWR", "VGND", "VPB", "VNB")
SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
INPUTS = PORTS[:5]
OUTPUTS = PORTS[5:7]
CODES = {"D_T": (1, 0), "D_F": (0, 1)}
DECK = "constraints.sp"
LOG = "constraints.log"


class BenchError(RuntimeError):
    """A run that cannot be judged."""


@dataclass
class Check:
    """One constraint under one condition: the rising rail whose edge moves, and the code that the capture must store."""

    kind: str             # setup or hold
    pin: str              # D_T or D_F
    slew: float           # ns
    high: float           # ns, CKD high in the cycle under test
    liberty: float        # ns, the Liberty's constraint at this slew
    found: float = None   # ns, least time that stored the wanted code
    failed: float = None  # ns, the other end of the final bracket
    held: bool = False    # the moving rail stays low in the first cycle, so its branch's stack nodes stay charged

    @property
    def other(self):
        return "D_F" if self.pin == "D_T" else "D_T"

    @property
    def wanted(self):
        """The code after the capture: a setup stores its moving first rail, a hold the other, earlier one."""
        return CODES[self.pin] if self.kind == "setup" else CODES[self.other]

    @property
    def start(self):
        """The code stored before: the one that the capture must overturn."""
        return tuple(1 - bit for bit in self.wanted)

    @property
    def ramp(self):
        return self.slew / 0.6

    def label(self):
        rail = "first" if self.kind == "setup" else "second"
        held = f", {self.pin} low in the first cycle" if self.held else ""
        return (f"{self.kind} of a rising {self.pin} ({rail} rail), slew {self.slew:g} ns, "
                f"CKD high {self.high:.3f} ns, stored {self.start}{held}")

    @property
    def inside(self):
        """Whether the final bracket lies inside the searched span, so that found is a measured time."""
        return self.liberty - SPAN < self.failed and self.found < self.liberty + SPAN

    @property
    def bar(self):
        return max(SHARE * abs(self.found), FLOOR)

    @property
    def error(self):
        return self.found - self.liberty

    @property
    def miss(self):
        return not self.inside or abs(self.error) > self.bar


def latest(checks):
    """The check with the latest passing time of each constraint and slew, over its histories and CKD high times."""
    if not checks or any(check.found is None for check in checks):
        raise BenchError("a check has no result")
    found = {}
    for check in checks:
        key = (check.kind, check.pin, check.slew)
        if key not in found or check.found > found[key].found:
            found[key] = check
    return list(found.values())


def summary(checks):
    """(misses, the largest error as a share of its bar over the checks whose boundary lies inside the span, or None)."""
    judged = latest(checks)
    shares = [abs(check.error) / check.bar for check in judged if check.inside]
    return sum(check.miss for check in judged), max(shares) if shares else None


# Liberty

def read_checks(text, corner):
    """Every check of the corner from the Liberty text: setup at the least CKD high width at its slew, hold at
    HOLD_HIGH and at that width."""
    try:
        tables = char.constraint_tables(text, CELL)
    except char.CharError as error:
        raise BenchError(str(error)) from error
    width = tables.get(("pulse", "CKD", "CKD"), (None, {}))[1].get("rise")
    if width is None:
        raise BenchError(f"the Liberty file of {corner} gives {CELL} no least high width of CKD")
    checks = []
    for kind in ("setup", "hold"):
        for pin in CODES:
            found = tables.get((kind, pin, "CKD"))
            if found is None or found[0] != "rising" or "rise" not in found[1]:
                raise BenchError(f"the Liberty file of {corner} gives {CELL} no {kind} of a rising {pin} against CKD rise")
            for slew in SLEWS:
                try:
                    value = found[1]["rise"].at(slew, slew)
                    least = width.at(slew, slew)
                except char.CharError as error:
                    raise BenchError(f"{kind} of {pin}: {error}") from error
                # A setup also starts from a first cycle that leaves the stack nodes of its branch charged,
                # and a hold also runs with CKD high for the least width
                if kind == "setup":
                    checks += [Check(kind, pin, slew, least, value), Check(kind, pin, slew, least, value, held=True)]
                else:
                    checks += [Check(kind, pin, slew, HOLD_HIGH, value), Check(kind, pin, slew, least, value)]
    return checks


# Stimulus

@dataclass
class Schedule:
    """Times of one check in ns: CKD rises at T1, T2 and T3, and the moving rail rises at T2 -/+ mid."""

    t1: float
    t2: float
    t3: float
    high1: float
    falls: tuple          # 50% times of the rail falls after the first and the second CKD high
    reset: float          # RESET_B rises


def schedule(check):
    ramp, store = check.ramp, max(STORE_HIGH, 2 * check.ramp)
    evaluation = LEAD + 2 * ramp
    reset = 0.2 + ramp / 2
    t1 = reset + ramp / 2 + GAP + evaluation

    # Rails fall once CKD has fallen and their own rises have ended
    fall1 = falling(t1 + store, t1 + ramp / 2 + GAP, ramp)
    t2 = fall1 + ramp / 2 + REST + 2 * ramp + evaluation
    fall2 = falling(t2 + check.high, t2 + max(ramp / 2 + GAP, latest_move(check)), ramp)
    t3 = fall2 + ramp / 2 + REST + 2 * ramp + evaluation
    return Schedule(t1, t2, t3, store, (fall1, fall2), reset)


def falling(ckd, rise, ramp):
    """50% time of the rail falls after CKD falls at ckd and the last rail rises at rise."""
    return max(ckd, rise) + ramp / 2 + GAP + ramp / 2


def latest_move(check):
    """The latest 50% time of the moving rail after T2 over the span."""
    if check.kind == "setup":
        return -(check.liberty - SPAN)
    return check.liberty + SPAN


def _ramp(points, at, level, ramp):
    """Add one ramp, its 50% point at a time, from the last level to this one."""
    before = points[-1][1]
    points += [(at - ramp / 2, before), (at + ramp / 2, level)]


def waves(check, vdd):
    """(ns, V) points of every input but the moving rail, and the moving rail's points before and after its edge.

    A clock pulse shorter than its ramps stops short of its level, as the edges sum.
    """
    plan, ramp, slew = schedule(check), check.ramp, check.slew
    evaluation, stop = LEAD + 2 * ramp, plan.t3
    clocks = {"CK": [], "CKD": []}
    for start, high in ((plan.t1, plan.high1), (plan.t2, check.high)):
        clocks["CK"] += [(start - evaluation, slew), (start + high, slew)]
        clocks["CKD"] += [(start, slew), (start + high, slew)]
    clocks["CK"].append((plan.t3 - evaluation, slew))
    clocks["RESET_B"] = [(plan.reset, slew)]
    try:
        points = {pin: char._ramps(0, edges, vdd, stop) for pin, edges in clocks.items()}
    except char.CharError as error:
        raise BenchError(f"{check.label()}: {error}") from error
    rails = {pin: [(0.0, 0.0)] for pin in CODES}

    # First cycle: the starting code, its first rail early and its second with the post-charge
    first, second = ("D_T", "D_F") if check.start == (1, 0) else ("D_F", "D_T")
    _ramp(rails[first], plan.t1 - evaluation + ramp / 2 + GAP, vdd, ramp)
    if not (check.held and second == check.pin):
        _ramp(rails[second], plan.t1 + ramp / 2 + GAP, vdd, ramp)
    for pin in CODES:
        if rails[pin][-1][1]:
            _ramp(rails[pin], plan.falls[0], 0.0, ramp)

    # Cycle under test: the rail that does not move
    if check.kind == "setup":
        _ramp(rails[check.other], plan.t2 + ramp / 2 + GAP, vdd, ramp)
    else:
        _ramp(rails[check.other], plan.t2 - evaluation + ramp / 2 + GAP, vdd, ramp)
    _ramp(rails[check.other], plan.falls[1], 0.0, ramp)
    rails[check.other].append((stop, 0.0))
    points[check.other] = rails[check.other]
    after = [(plan.falls[1] - ramp / 2, vdd), (plan.falls[1] + ramp / 2, 0.0), (stop, 0.0)]
    return points, rails[check.pin], after, stop


def check_lines(check, index, vdd):
    """Control lines of one bisection: the least time that stores the wanted code, echoed as CHECK index pass fail."""
    fixed, before, after, stop = waves(check, vdd)
    plan, ramp = schedule(check), check.ramp
    sign = "-" if check.kind == "setup" else "+"
    step = max(0.02, ramp / 20)
    wanted_t, wanted_f = check.wanted
    test = f"(qtlevel {'>' if wanted_t else '<'} {vdd / 2:g}) & (qflevel {'>' if wanted_f else '<'} {vdd / 2:g})"
    lines = [f"* {check.label()}"]
    lines += [f"alter @v{pin.lower()}[pwl] = [ {char._pwl(points)} ]" for pin, points in fixed.items()]
    lines += [f"set lo = {check.liberty - SPAN:.6g}e-9", f"set hi = {check.liberty + SPAN:.6g}e-9", f"repeat {STEPS}",
              "let mid = ($lo + $hi) / 2", 'set middle = "$&mid"',
              f"let t1 = {plan.t2:.6g}e-9 {sign} mid - {ramp / 2:.6g}e-9", f"let t2 = t1 + {ramp:.6g}e-9",
              f"alter @v{check.pin.lower()}[pwl] = [ {char._pwl(before)} $&t1 0 $&t2 {vdd:g} {char._pwl(after)} ]",
              f"tran 1p {stop:.6g}n 0 {step:.6g}n",
              f"meas tran qtlevel find v(q_t) at={plan.t3 - READ:.6g}n",
              f"meas tran qflevel find v(q_f) at={plan.t3 - READ:.6g}n",
              f"if {test}", 'set hi = "$middle"', "else", 'set lo = "$middle"', "end",
              "destroy all", "end", f'echo "CHECK {index} $hi $lo"']
    return lines


def deck(checks, header, netlist, vdd, corner):
    nodes = " ".join(SUPPLY_NODES.get(port, port.lower()) for port in PORTS)
    lines = [f"* constraint bench of {CELL} at {corner}", f'.include "{header}"', f'.include "{netlist}"',
             f"vvpwr vpwr 0 {vdd:g}", f"xdut {nodes} {CELL}"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in INPUTS]
    lines += [f"c{pin.lower()} {pin.lower()} 0 {LOAD * 1e3:g}f" for pin in OUTPUTS]
    lines += [".option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16", ".control", "set num_threads=1"]
    for index, check in enumerate(checks):
        lines += check_lines(check, index, vdd)
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def parse(output, checks):
    """Store each CHECK line's bracket (ns) in its check; a missing or garbled line fails."""
    seen = set()
    for line in output.splitlines():
        words = line.split()
        if words[:1] != ["CHECK"]:
            continue
        if len(words) != 4:
            raise BenchError(f"cannot read {line.strip()!r}")
        try:
            index, passed, failed = int(words[1]), float(words[2]) * 1e9, float(words[3]) * 1e9
        except ValueError:
            raise BenchError(f"cannot read {line.strip()!r}") from None
        if not 0 <= index < len(checks) or index in seen:
            raise BenchError(f"{line.strip()!r} names no check or one already read")
        seen.add(index)
        checks[index].found, checks[index].failed = passed, failed
    missing = [checks[index].label() for index in range(len(checks)) if index not in seen]
    if missing:
        raise BenchError(f"no result for {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))


def simulate(folder, text, checks):
    (folder / DECK).write_text(text)
    with open(folder / LOG, "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=spice.environment(folder), stdout=log,
                                  stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise BenchError("ngspice is not on PATH") from None
    output = (folder / LOG).read_text(errors="replace")
    errors = [line.strip() for line in output.splitlines() if spice.ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed: {errors[0] if errors else f'exit code {done.returncode}'}; see {folder / LOG}")
    parse(output, checks)


def describe(check, judged=True):
    if not check.inside:
        side = "above" if check.found >= check.liberty + SPAN else "below"
        return (f"no boundary within {SPAN * 1e3:.0f} ps of the Liberty's {check.liberty * 1e3:.1f} ps ({side} it)"
                + (": miss" if judged else ""))
    found = f"simulated {check.found * 1e3:.1f} ps (bracket {check.failed * 1e3:.1f} to {check.found * 1e3:.1f})"
    if not judged:
        return found
    verdict = "miss" if check.miss else "within"
    return f"{found}, Liberty {check.liberty * 1e3:.1f} ps, error {check.error * 1e3:+.1f} ps, bar {check.bar * 1e3:.1f} ps: {verdict}"


def run(netlist, header, folder, vdd, corner, liberty):
    header, netlist, folder, liberty = Path(header), Path(netlist), Path(folder), Path(liberty)
    for path, what in ((header, "model header"), (netlist, "netlist"), (liberty, "Liberty file")):
        if not path.is_file():
            raise BenchError(f"{path}: no such {what}")
    try:
        found = spice.subcircuits(netlist)
    except spice.NetlistError as error:
        raise BenchError(str(error)) from error
    if CELL not in found:
        raise BenchError(f"{netlist}: no subcircuit {CELL}")
    ports = found[CELL][0]
    if tuple(ports) != PORTS:
        raise BenchError(f"{netlist}: {CELL} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    checks = read_checks(liberty.read_text(errors="replace"), corner)
    folder.mkdir(parents=True, exist_ok=True)
    print(f"{CELL} at {corner}: {len(checks)} checks against {liberty}, load {LOAD * 1e3:g} fF, "
          f"{STEPS} steps over {SPAN * 1e3:.0f} ps either side of each Liberty value")

    started = time.monotonic()
    simulate(folder, deck(checks, header.resolve(), netlist.resolve(), vdd, corner), checks)
    print(f"ngspice ran {len(checks) * STEPS} transients in {time.monotonic() - started:.0f} s")
    for check in checks:
        print(f"{check.label()}: {describe(check, judged=False)}")
    print("each constraint is judged by its latest history:")
    for check in latest(checks):
        print(f"  {check.kind} of a rising {check.pin} at {check.slew:g} ns: {describe(check)}")
    misses, worst = summary(checks)
    outside = sum(not check.inside for check in latest(checks))
    if outside:
        print(f"{outside} checks found no boundary within {SPAN * 1e3:.0f} ps of the Liberty value, so they miss by more")
    print(f"misses = {misses}")
    if worst is not None:
        print(f"worst_bar_share = {worst:.4f}")
    return checks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ovrail.benches.constraints",
                                     description="Simulate the setup and hold of ovr_ddff_1 again in TEL cycles.")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="default: $SIGNOFF_NETLIST")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="default: $SIGNOFF_HEADER")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="default: $SIGNOFF_DIR")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"), help="default: $SIGNOFF_VDD")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="default: $SIGNOFF_CORNER")
    parser.add_argument("--liberty", help="default: lib/ovrail__CORNER.lib")
    args = parser.parse_args(argv)

    # Check the inputs that the sign-off passes
    for name, variable in (("netlist", "SIGNOFF_NETLIST"), ("header", "SIGNOFF_HEADER"), ("dir", "SIGNOFF_DIR"),
                           ("vdd", "SIGNOFF_VDD"), ("corner", "SIGNOFF_CORNER")):
        if not getattr(args, name):
            print(f"constraints: no --{name} given and {variable} is not set", file=sys.stderr)
            return 2
    try:
        vdd = float(args.vdd)
    except ValueError:
        print(f"constraints: cannot read vdd {args.vdd!r}", file=sys.stderr)
        return 2
    if not vdd > 0:
        print(f"constraints: vdd {vdd} is not positive", file=sys.stderr)
        return 2

    liberty = args.liberty or Path("lib") / f"{char.LIBRARY}__{args.corner}.lib"
    try:
        run(args.netlist, args.header, args.dir, vdd, args.corner, liberty)
    except BenchError as error:
        print(f"constraints: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
