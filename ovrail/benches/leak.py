"""Stopped-clock leakage bench"""

import argparse
import itertools
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import spice
from ..symmetry import SUPPLIES

# Simulator conductance: the default 1e-12 S adds about 1.8 pA a junction, as much
# as an off hvt pfet leaks, so the operating points run at 1e-18 S and are solved
# again at 1e-21 S, which must move no current by more than MOVE.
GMIN = 1e-18
GMIN_CHECK = 1e-21
MOVE = 0.001

# Stimulus of the transient that sets each state before its operating point
SLEW = 50e-12
RAMP = SLEW / 0.6
TEVAL = 600e-12
PHASE = 2e-9

# Nearest kit cell of each cell
KIT = {
    "ovr_dand2_1": "sky130_fd_sc_hd__and2_1",
    "ovr_dxor2_1": "sky130_fd_sc_hd__xor2_1",
    "ovr_conv_1": "sky130_fd_sc_hd__dlxtn_1",
    "ovr_ddff_1": "sky130_fd_sc_hd__dfrtp_1",
}

# Settling limit of a stored node at the end of the transient, a fraction of vdd
SETTLED = 0.1


class LeakError(RuntimeError):
    """A run that cannot be judged."""


@dataclass
class State:
    """One stopped-clock state: input levels over time, ending at the stopped levels."""

    name: str
    clock: int                                    # stopped CK level, or None for a kit cell
    points: dict = field(default_factory=dict)    # input -> [(seconds, level)]
    current: float = None                         # into VPWR and VPB (A)
    holds: dict = field(default_factory=dict)     # net -> level that the transient must leave on it


def subcircuit(netlist):
    """Name, ports and internal nets of the one subcircuit of an extracted netlist."""
    try:
        found = spice.subcircuits(netlist)
    except spice.NetlistError as error:
        raise LeakError(str(error)) from error
    if len(found) != 1:
        raise LeakError(f"{netlist}: {len(found)} subcircuits, the bench reads one")
    (name, (ports, nets)), = found.items()
    missing = [port for port in SUPPLIES if port not in ports]
    if missing:
        raise LeakError(f"{netlist}: {name} has no {', '.join(missing)}")
    return name, ports, nets


def tel_states(ports):
    """Every data value at each stopped clock level, after one evaluation with that value.

    A stopped CK low leaves every input pair in precharge (0, 0), and CK high in
    post-charge (1, 1), whatever the data of the last evaluation.
    """
    pairs = sorted({port[:-2] for port in ports if port.endswith("_T") and f"{port[:-2]}_F" in ports})
    inputs = [pair for pair in pairs if f"{pair}_T" in ports and not pair.startswith(("Y", "Q"))]
    if not inputs:
        raise LeakError("the cell has no input rail pair")
    states = []
    for clock in (0, 1):
        for values in itertools.product((0, 1), repeat=len(inputs)):
            state = State(" ".join(f"{pair}={value}" for pair, value in zip(inputs, values)) + f" CK={clock}",
                          clock)
            evaluate, post, precharge = PHASE, PHASE + TEVAL, 2 * PHASE + TEVAL
            for pair, value in zip(inputs, values):
                first, second = (f"{pair}_T", f"{pair}_F") if value else (f"{pair}_F", f"{pair}_T")
                for rail, rise in ((first, evaluate), (second, post)):
                    points = [(0.0, 0), (rise, 0), (rise + RAMP, 1)]
                    if not clock:
                        points += [(precharge, 1), (precharge + RAMP, 0)]
                    state.points[rail] = points
            states.append(state)
    return states


def converter_states(ports):
    """ovr_conv_1 stopped low with D latched through, and stopped high with every (D, S).

    A D that differs from the latched bit S changes the leakage of both branches,
    so every combination is set at CK high: D = S while CK is low, CK and then CKD
    rise, and D moves last.
    """
    missing = [port for port in ("D", "CK", "CKD") if port not in ports]
    if missing:
        raise LeakError(f"the converter has no {', '.join(missing)}")
    states = []
    for value in (0, 1):
        state = State(f"D={value} CK=0", 0)
        state.points = {"D": [(0.0, value), (PHASE, value)], "CK": [(0.0, 0), (PHASE, 0)],
                        "CKD": [(0.0, 0), (PHASE, 0)]}
        states.append(state)
    clock, late, moved = PHASE, PHASE + TEVAL, 2 * PHASE + TEVAL
    for stored, value in itertools.product((0, 1), repeat=2):
        state = State(f"D={value} S={stored} CK=1", 1)
        state.points = {"D": [(0.0, stored), (moved, stored), (moved + RAMP, value)],
                        "CK": [(0.0, 0), (clock, 0), (clock + RAMP, 1)],
                        "CKD": [(0.0, 0), (late, 0), (late + RAMP, 1)]}
        states.append(state)
    return states


def latch_states(ports, enable="GATE_N"):
    """A kit latch that is transparent while its enable is low, in the converter's states."""
    states = []
    for value in (0, 1):
        state = State(f"D={value} {enable}=0", 0)
        state.points = {"D": [(0.0, value), (PHASE, value)], enable: [(0.0, 0), (PHASE, 0)]}
        states.append(state)
    close, moved = PHASE, 2 * PHASE + TEVAL
    for stored, value in itertools.product((0, 1), repeat=2):
        state = State(f"D={value} Q={stored} {enable}=1", 1)
        state.points = {"D": [(0.0, stored), (moved, stored), (moved + RAMP, value)],
                        enable: [(0.0, 0), (close, 0), (close + RAMP, 1)]}
        states.append(state)
    return states


def flop_states(ports):
    """ovr_ddff_1 holding 0 and 1 at each stopped clock level, and holding the 0 that RESET_B leaves over a 1.

    Each value is captured in one TEL cycle with RESET_B high. The first rail of D
    rises a quarter window after CK and the other rail a quarter window after CKD,
    clear of setup and hold, and D then rests in precharge (0, 0) with CK low and
    in post-charge (1, 1) with CK high, whatever the stored value. The slave
    outputs y_t and y_f hold S_T and S_F.
    """
    missing = [port for port in ("D_T", "D_F", "CK", "CKD", "RESET_B") if port not in ports]
    if missing:
        raise LeakError(f"the flip-flop has no {', '.join(missing)}")
    rise, fall, arrival, reset = TEVAL, PHASE + TEVAL, TEVAL / 4, 2 * PHASE
    states = []
    for clock in (0, 1):
        for value, cleared in ((0, False), (1, False), (0, True)):
            state = State(f"S={value}{' after reset' if cleared else ''} CK={clock}", clock)

            # Run CK and CKD up, and down again for a stop at CK low
            for rail, delay in (("CK", 0.0), ("CKD", TEVAL)):
                state.points[rail] = [(0.0, 0), (rise + delay, 0), (rise + delay + RAMP, 1)]
                if not clock:
                    state.points[rail] += [(fall + delay, 1), (fall + delay + RAMP, 0)]

            # Capture the value, or a 1 that RESET_B then clears
            first, second = ("D_T", "D_F") if value or cleared else ("D_F", "D_T")
            for rail, delay in ((first, 0.0), (second, TEVAL)):
                state.points[rail] = [(0.0, 0), (rise + delay + arrival, 0), (rise + delay + arrival + RAMP, 1)]
                if not clock:
                    state.points[rail] += [(fall + TEVAL + arrival, 1), (fall + TEVAL + arrival + RAMP, 0)]
            state.points["RESET_B"] = [(0.0, 1), (reset, 1)]
            if cleared:
                state.points["RESET_B"] += [(reset + RAMP, 0), (reset + TEVAL, 0), (reset + TEVAL + RAMP, 1)]
            state.holds = {"y_t": value, "y_f": 1 - value}
            states.append(state)
    return states


def register_states(ports, clock="CLK"):
    """A kit flip-flop holding Q = 0 and 1 with its clock stopped low and high, with D at either level.

    Neither clock level ties D to Q: with CLK low the master follows D while the
    slave holds Q, and with CLK high D is shut out. Every (D, Q) is therefore a
    stopped state, as for the kit latch while it is closed. Q is captured at a CLK
    rise with D = Q and RESET_B high, and D moves last.
    """
    missing = [port for port in ("D", clock, "RESET_B", "Q") if port not in ports]
    if missing:
        raise LeakError(f"the kit flip-flop has no {', '.join(missing)}")
    capture, fall, moved = PHASE, PHASE + PHASE / 2, 2 * PHASE + TEVAL
    states = []
    for level in (0, 1):
        for stored, value in itertools.product((0, 1), repeat=2):
            state = State(f"D={value} Q={stored} {clock}={level}", level)
            state.points = {"D": [(0.0, stored), (moved, stored), (moved + RAMP, value)],
                            clock: [(0.0, 0), (capture, 0), (capture + RAMP, 1)],
                            "RESET_B": [(0.0, 1), (moved, 1)]}
            if not level:
                state.points[clock] += [(fall, 1), (fall + RAMP, 0)]
            state.holds = {"Q": stored}
            states.append(state)
    return states


def cell_states(ports):
    if "RESET_B" in ports:
        return flop_states(ports)
    return converter_states(ports) if "CKD" in ports else tel_states(ports)


def reference_states(ports):
    if "CLK" in ports:
        return register_states(ports)
    return latch_states(ports) if "GATE_N" in ports else kit_states(ports)


def kit_states(ports):
    """Every combination of the kit cell's inputs, held."""
    inputs = [port for port in ports if port not in SUPPLIES and port not in ("X", "Y", "Q", "Q_N")]
    states = []
    for values in itertools.product((0, 1), repeat=len(inputs)):
        state = State(" ".join(f"{pin}={value}" for pin, value in zip(inputs, values)), None)
        for pin, value in zip(inputs, values):
            state.points[pin] = [(0.0, value), (PHASE, value)]
        states.append(state)
    return states


def stop_time():
    return 3 * PHASE + TEVAL


# Decks

def _instance(index, name, ports, state, vdd):
    prefix = f"s{index}"
    nodes = [f"{prefix}_{port.lower()}" if port not in ("VGND", "VNB") else "0" for port in ports]
    lines = [f"x{prefix} {' '.join(nodes)} {name}",
             f"vpwr_{prefix} {prefix}_vpwr 0 {vdd:g}", f"vpb_{prefix} {prefix}_vpb 0 {vdd:g}"]
    for port in ports:
        if port in SUPPLIES:
            continue
        if port in state.points:
            pairs = " ".join(f"{time:.6g} {level * vdd:.6g}" for time, level in state.points[port])
            lines.append(f"v{prefix}_{port.lower()} {prefix}_{port.lower()} 0 pwl({pairs})")
    return lines


def transient_deck(header, netlist, name, ports, states, vdd):
    lines = [f"* {name} stopped-clock states", header.rstrip(), f".include {Path(netlist).resolve()}"]
    for index, state in enumerate(states):
        lines += _instance(index, name, ports, state, vdd)
    lines += [f".option method=gear reltol=1e-4 gmin={GMIN:g}", ".control", "set num_threads=1",
              f"tran 5p {stop_time():.6g} 0 20p"]
    return lines


def operating_deck(header, netlist, name, ports, states, vdd, nodesets):
    """All states side by side, held at their stopped levels, solved at both conductances."""
    held = []
    for state in states:
        copy = State(state.name, state.clock)
        for port, points in state.points.items():
            copy.points[port] = [(0.0, points[-1][1]), (1.0, points[-1][1])]
        held.append(copy)
    lines = [f"* {name} stopped-clock currents", header.rstrip(), f".include {Path(netlist).resolve()}"]
    for index, state in enumerate(held):
        lines += _instance(index, name, ports, state, vdd)
    lines += [f".nodeset v({node})={value:.6g}" for node, value in sorted(nodesets.items())]
    lines += [f".option gmin={GMIN:g}", ".control", "set num_threads=1"]
    for gmin in (GMIN, GMIN_CHECK):
        lines += [f"option gmin={gmin:g}", "op"]
        for index in range(len(states)):
            lines += [f"let i{index} = vpwr_s{index}#branch + vpb_s{index}#branch",
                      f'echo "CURRENT {gmin:g} {index} $&i{index}"']
    return lines


def _run(folder, name, lines):
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines + [".endc", ".end"]) + "\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, env=env, capture_output=True,
                              text=True, timeout=1800)
    except FileNotFoundError:
        raise LeakError("ngspice is not on PATH") from None
    output = done.stdout + done.stderr
    path.with_suffix(".log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if spice.ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise LeakError(f"{path}: ngspice failed ({done.returncode}): {errors[:3]}")
    return output


def _value(text, where):
    try:
        return float(text)
    except ValueError:
        raise LeakError(f"{where}: {text!r} is not a number") from None


def final_voltages(folder, header, netlist, name, ports, nets, states, vdd):
    """Node voltages at the end of one transient that sets every state."""
    lines = transient_deck(header, netlist, name, ports, states, vdd)
    probes = []
    for index in range(len(states)):
        probes += [f"xs{index}.{net.lower()}" for net in nets]
        probes += [f"s{index}_{port.lower()}" for port in ports if port not in ("VGND", "VNB")]
    for probe in probes:
        lines += [f"let last = v({probe})[length(v({probe})) - 1]", f'echo "FINAL {probe} $&last"']
    output = _run(folder, "states.sp", lines)
    found = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["FINAL"] and len(words) == 3:
            found[words[1]] = _value(words[2], f"final voltage of {words[1]}")
    missing = [probe for probe in probes if probe not in found]
    if missing:
        raise LeakError(f"no final voltage for {missing[:3]} ({len(missing)} in all)")
    return found


def check_holds(states, ports, nets, voltages, vdd):
    """Every stored level that a state names must be on its net at the end of the transient."""
    ports, nets = {port.lower() for port in ports}, {net.lower() for net in nets}
    for index, state in enumerate(states):
        for net, wanted in state.holds.items():
            if net.lower() in ports:
                probe = f"s{index}_{net.lower()}"
            elif net.lower() in nets:
                probe = f"xs{index}.{net.lower()}"
            else:
                raise LeakError(f"the netlist has no net {net}, so state {state.name} cannot be checked")
            volts = voltages[probe]
            if abs(volts - wanted * vdd) > SETTLED * vdd:
                raise LeakError(f"state {state.name} leaves {net} at {volts:.3f} V, not {wanted * vdd:g} V; "
                                f"the transient did not set it")


def currents(folder, header, netlist, name, ports, nets, states, vdd):
    """Supply current of every state at both conductances: {gmin: [amperes]}."""
    nodesets = final_voltages(folder, header, netlist, name, ports, nets, states, vdd)
    check_holds(states, ports, nets, nodesets, vdd)
    output = _run(folder, "currents.sp", operating_deck(header, netlist, name, ports, states, vdd, nodesets))
    found = {GMIN: {}, GMIN_CHECK: {}}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["CURRENT"] and len(words) == 4:
            gmin = _value(words[1], "conductance")
            key = min(found, key=lambda known: abs(known - gmin) / known)
            found[key][int(words[2])] = -_value(words[3], f"current of state {words[2]}")
    for gmin, values in found.items():
        if sorted(values) != list(range(len(states))):
            raise LeakError(f"missing currents at gmin {gmin:g}: found states {sorted(values)}")
    return {gmin: [values[index] for index in range(len(states))] for gmin, values in found.items()}


# Figures

def spread_pct(values):
    """(largest - smallest) over the mean, in percent."""
    if not values:
        raise LeakError("no state to compare")
    mean = sum(values) / len(values)
    if mean <= 0:
        raise LeakError(f"the mean current {mean:g} A is not positive")
    return 100 * (max(values) - min(values)) / mean


def kit_ratio(spread, kit_spread):
    if kit_spread <= 0:
        raise LeakError("the kit cell's spread is zero, so the ratio has no meaning")
    return spread / kit_spread


def check_conductance(found):
    """Every current must stay within MOVE when gmin drops by a thousand."""
    for index, (low, lower) in enumerate(zip(found[GMIN], found[GMIN_CHECK])):
        if abs(lower - low) > MOVE * abs(low):
            raise LeakError(f"state {index} moves from {low:.6g} A to {lower:.6g} A at gmin {GMIN_CHECK:g}, "
                            f"more than {100 * MOVE:g}%")


def stopped_states(folder, header, netlist, states_of, vdd):
    """The subcircuit's name and its states, each with its current at gmin GMIN."""
    name, ports, nets = subcircuit(netlist)
    states = states_of(ports)
    found = currents(folder, header, netlist, name, ports, nets, states, vdd)
    check_conductance(found)
    for state, value in zip(states, found[GMIN]):
        state.current = value
    return name, states


def measure(netlist, header, folder, vdd, kit_netlist):
    name, states = stopped_states(Path(folder) / "cell", header, netlist, cell_states, vdd)
    kit_name, kit = stopped_states(Path(folder) / "kit", header, kit_netlist, reference_states, vdd)
    for owner, found in ((name, states), (kit_name, kit)):
        for state in found:
            print(f"{owner} {state.name}: {state.current * 1e12:.4f} pA")

    # A combinational kit cell has no clock, so its spread serves both levels
    figures = {}
    for clock in (0, 1):
        spread = spread_pct([state.current for state in states if state.clock == clock])
        kit_spread = spread_pct([state.current for state in kit if state.clock in (clock, None)])
        print(f"CK={clock}: spread {spread:.4f} %, kit spread {kit_spread:.4f} %")
        figures[f"spread_ck{clock}_pct"] = spread
        figures[f"kit_ratio_ck{clock}"] = kit_ratio(spread, kit_spread)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ovrail.benches.leak",
                                     description="Print the stopped-clock current spread of a cell and its kit cell.")
    parser.add_argument("netlist", nargs="?", help="extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--kit-netlists", default="build/extracted", help="folder of the kit cells' extracted netlists")
    args = parser.parse_args(argv)
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    header = os.environ.get("SIGNOFF_HEADER")
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (netlist and header and folder and vdd):
        print("leak: SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    try:
        name, _, _ = subcircuit(netlist)
        if name not in KIT:
            raise LeakError(f"{name} has no nearest kit cell in the bench")
        if not Path(header).is_file():
            raise LeakError(f"{header}: no such header")
        figures = measure(netlist, Path(header).read_text(), folder, _value(vdd, "SIGNOFF_VDD"),
                          Path(args.kit_netlists) / f"{KIT[name]}.spice")
    except (LeakError, OSError) as error:
        print(f"leak: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
