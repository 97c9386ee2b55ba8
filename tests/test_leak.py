"""Stopped-clock leakage bench"""

import os
import subprocess
import sys
from itertools import product
from pathlib import Path

import pytest

from ovrail import char
from ovrail.benches import leak

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = ROOT / "build" / "extracted"


# Spread and ratio
@pytest.mark.parametrize("values, expected", [
    ([0.99495, 1.00505], 1.01),
    ([0.99505, 1.00495], 0.99),
])
def test_spread_either_side_of_one_percent(values, expected):
    assert leak.spread_pct(values) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0], [3.0, 2.0, 1.0], [2.0, 3.0, 1.0]])
def test_spread_finds_largest_and_smallest_in_any_order(values):
    assert leak.spread_pct(values) == pytest.approx(100.0, rel=1e-12)


def test_zero_kit_spread_fails():
    with pytest.raises(leak.LeakError, match="spread is zero"):
        leak.kit_ratio(0.5, 0.0)


def test_no_current_fails():
    with pytest.raises(leak.LeakError, match="not positive"):
        leak.spread_pct([0.0, 0.0])


@pytest.mark.parametrize("lower, moves", [(1.0011e-12, True), (1.0009e-12, False)])
def test_conductance_check_at_its_limit(lower, moves):
    found = {leak.GMIN: [1e-12, 2e-12], leak.GMIN_CHECK: [lower, 2e-12]}
    if moves:
        with pytest.raises(leak.LeakError, match="state 0 moves"):
            leak.check_conductance(found)
    else:
        leak.check_conductance(found)


# States
def test_tel_states_stop_in_precharge_and_post_charge():
    states = leak.tel_states(["A_T", "A_F", "B_T", "B_F", "Y_T", "Y_F", "VPWR", "VGND", "VPB", "VNB"])
    assert len(states) == 8
    for state in states:
        final = {rail: points[-1][1] for rail, points in state.points.items()}
        assert set(final) == {"A_T", "A_F", "B_T", "B_F"}
        assert set(final.values()) == {state.clock}


# Failures
def run_bench(env):
    done = subprocess.run([sys.executable, "-m", "ovrail.benches.leak"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)
    print(done.stdout + done.stderr)
    return done


def test_missing_netlist_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_NETLIST=str(tmp_path / "absent.spice"), SIGNOFF_HEADER=str(tmp_path / "h"),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    done = run_bench(env)
    assert done.returncode == 1
    assert "no such netlist" in done.stderr


def test_failed_simulation_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models that cannot be found\n.include /nonexistent/models.spice\n")
    env = dict(os.environ, SIGNOFF_NETLIST=str(EXTRACTED / "ovr_dand2_1.spice"), SIGNOFF_HEADER=str(header),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    done = run_bench(env)
    assert done.returncode == 1
    assert "ngspice failed" in done.stderr
    assert "=" not in done.stdout


# Second calculation: and2_1 at A = B = 1 against its off devices, each simulated alone
def one_device(tmp_path, header, line, supply):
    """The current that one device draws from its supply (A)."""
    deck = [f"* one device", header.rstrip(), f"vsupply {supply} 0 1.8", line,
            ".option gmin=1e-18", ".control", "set num_threads=1", "op",
            'echo "CURRENT $&vsupply#branch"', ".endc", ".end"]
    path = tmp_path / f"device_{len(list(tmp_path.glob('device_*')))}.sp"
    path.write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = [line.split()[1] for line in done.stdout.splitlines() if line.startswith("CURRENT ")]
    assert done.returncode == 0 and len(values) == 1, done.stdout[-2000:]
    return -float(values[0])


def test_kit_state_agrees_with_off_devices(tmp_path):
    netlist = EXTRACTED / "sky130_fd_sc_hd__and2_1.spice"
    assert netlist.is_file(), "run make char, which extracts the kit cells"
    header = char.header(char.corners()[0])
    name, ports, nets = leak.subcircuit(netlist)
    states = [state for state in leak.kit_states(ports) if state.name == "A=1 B=1"]
    found = leak.currents(tmp_path / "bench", header, netlist, name, ports, nets, states, 1.8)
    bench = found[leak.GMIN][0]

    # The NAND's two pfets and the output nfet are off, each with the whole supply across it
    text = netlist.read_text()
    sizes = {line.split()[0]: " ".join(word for word in line.split() if "=" in word)
             for line in text.splitlines() if line.startswith("X")}
    pfet, nfet = "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8"
    off = [one_device(tmp_path, header, f"xp1 0 vdd vdd vdd {pfet} {sizes['X0']}", "vdd"),
           one_device(tmp_path, header, f"xp2 0 vdd vdd vdd {pfet} {sizes['X3']}", "vdd"),
           one_device(tmp_path, header, f"xn1 vdd 0 0 0 {nfet} {sizes['X4']}", "vdd")]
    total = sum(off)
    print(f"and2_1 at A = B = 1: bench {bench * 1e12:.4f} pA, off devices "
          f"{' + '.join(f'{value * 1e12:.4f}' for value in off)} = {total * 1e12:.4f} pA")
    assert abs(bench - total) <= 0.20 * total


# Converter states, the second review's case 2
def test_converter_covers_every_data_and_latched_bit_at_ck_high():
    states = leak.converter_states(["D", "CK", "CKD", "Y_T", "Y_F", "VPWR", "VGND", "VPB", "VNB"])
    assert [state.name for state in states] == ["D=0 CK=0", "D=1 CK=0", "D=0 S=0 CK=1", "D=1 S=0 CK=1",
                                                "D=0 S=1 CK=1", "D=1 S=1 CK=1"]
    for state in states[2:]:
        stored = int(state.name.split()[1][2])
        data = int(state.name.split()[0][2])
        # D holds the stored bit until CK and CKD have risen, then moves to its own value
        *held, (moved, level) = state.points["D"]
        assert [value for _, value in held] == [stored, stored]
        assert held[-1][0] > state.points["CKD"][-1][0] > state.points["CK"][-1][0]
        assert level == data and state.points["CKD"][-1][1] == state.points["CK"][-1][1] == 1


def test_latch_kit_cell_states_match_the_converter():
    states = leak.reference_states(["D", "GATE_N", "VGND", "VNB", "VPB", "VPWR", "Q"])
    assert [(state.name, state.clock) for state in states] == [
        ("D=0 GATE_N=0", 0), ("D=1 GATE_N=0", 0), ("D=0 Q=0 GATE_N=1", 1), ("D=1 Q=0 GATE_N=1", 1),
        ("D=0 Q=1 GATE_N=1", 1), ("D=1 Q=1 GATE_N=1", 1)]


# Flip-flop states
DDFF_PORTS = ["D_T", "D_F", "CK", "CKD", "RESET_B", "Q_T", "Q_F", "VPWR", "VGND", "VPB", "VNB"]
DFRTP_PORTS = ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def level_at(points, when):
    """The level of a breakpoint list at a time, ramps included."""
    before = [(time, level) for time, level in points if time <= when]
    after = [(time, level) for time, level in points if time > when]
    (t0, v0), = before[-1:]
    if not after:
        return v0
    t1, v1 = after[0]
    return v0 + (v1 - v0) * (when - t0) / (t1 - t0)


def test_flop_states_capture_each_value_and_rest_in_tel_phases():
    states = leak.cell_states(DDFF_PORTS)
    assert [(state.name, state.clock) for state in states] == [
        ("S=0 CK=0", 0), ("S=1 CK=0", 0), ("S=0 after reset CK=0", 0),
        ("S=0 CK=1", 1), ("S=1 CK=1", 1), ("S=0 after reset CK=1", 1)]
    for state in states:
        points = state.points
        final = {port: points[port][-1][1] for port in ("D_T", "D_F", "CK", "CKD")}
        assert set(final.values()) == {state.clock}
        assert points["RESET_B"][-1][1] == 1
        assert state.holds == ({"y_t": 1, "y_f": 0} if state.name.startswith("S=1") else {"y_t": 0, "y_f": 1})

        # At CKD rise D holds a valid code, a 1 where RESET_B clears it afterwards
        ckd = next(time for time, level in points["CKD"] if level == 1) - leak.RAMP
        code = (level_at(points["D_T"], ckd + leak.RAMP), level_at(points["D_F"], ckd + leak.RAMP))
        assert code == ((0, 1) if state.name.startswith("S=0 CK") else (1, 0))
        assert level_at(points["RESET_B"], ckd) == 1

        # RESET_B pulses only once the clocks and D are at rest
        lows = [time for time, level in points["RESET_B"] if level == 0]
        if "after reset" in state.name:
            assert lows and min(lows) > max(time for port in ("D_T", "D_F", "CK", "CKD") for time, _ in points[port])
        else:
            assert not lows


def test_register_states_cover_every_d_and_q_at_both_levels():
    states = leak.reference_states(DFRTP_PORTS)
    assert [(state.name, state.clock) for state in states] == [
        (f"D={d} Q={q} CLK={clock}", clock) for clock in (0, 1) for q, d in product((0, 1), repeat=2)]
    for state in states:
        stored = state.holds["Q"]
        capture = next(time for time, level in state.points["CLK"] if level == 1)
        assert level_at(state.points["D"], capture) == stored
        assert state.points["CLK"][-1][1] == state.clock
        assert state.points["D"][-1][1] == int(state.name[2])
        assert state.points["D"][-2][0] > state.points["CLK"][-1][0]
        assert {level for _, level in state.points["RESET_B"]} == {1}


def test_ovr_flip_flop_has_dfrtp_as_its_kit_cell():
    assert leak.KIT["ovr_ddff_1"] == "sky130_fd_sc_hd__dfrtp_1"


# The stored-level check, 10% of vdd either side
@pytest.mark.parametrize("volts, passes", [(0.179, True), (0.181, False), (1.621, True), (1.619, False)])
def test_stored_level_limit(volts, passes):
    state = leak.State("S=1 CK=0", 0, holds={"y_t": 1, "y_f": 0})
    wanted_high = volts > 0.9
    voltages = {"xs0.y_t": volts if wanted_high else 1.8, "xs0.y_f": 0.0 if wanted_high else volts}
    if passes:
        leak.check_holds([state], DDFF_PORTS, ["y_t", "y_f"], voltages, 1.8)
    else:
        with pytest.raises(leak.LeakError, match="the transient did not set it"):
            leak.check_holds([state], DDFF_PORTS, ["y_t", "y_f"], voltages, 1.8)


def test_stored_level_on_a_port():
    state = leak.State("D=1 Q=1 CLK=1", 1, holds={"Q": 1})
    leak.check_holds([state], DFRTP_PORTS, [], {"s0_q": 1.8}, 1.8)
    with pytest.raises(leak.LeakError, match="leaves Q at 0.000 V"):
        leak.check_holds([state], DFRTP_PORTS, [], {"s0_q": 0.0}, 1.8)


def test_stored_net_missing_from_the_netlist_fails():
    state = leak.State("S=0 CK=0", 0, holds={"y_t": 0, "y_f": 1})
    with pytest.raises(leak.LeakError, match="no net y_t"):
        leak.check_holds([state], DDFF_PORTS, ["a_27_47"], {"xs0.a_27_47": 0.0}, 1.8)


def test_netlist_without_a_supply_fails():
    with pytest.raises(leak.LeakError, match="leak_ddff_no_vpb.spice: ovr_ddff_1 has no VPB"):
        leak.subcircuit(CASES / "leak_ddff_no_vpb.spice")


# Second calculation on the schematic: one more off nfet on y_f, off only while S_F = 1 (a stored 0),
# must raise the stored-0 states by one device's current, each simulated alone, and leave the stored 1 alone
def test_extra_off_device_shows_in_the_stored_zero_only(tmp_path):
    text = (ROOT / "cells" / "ovr_ddff_1.cdl").read_text()
    extra = "XMNHX_f y_f s_f nh_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
    assert "\nXMNHI_f y_f s_f nh_f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n" in text
    netlist = tmp_path / "ovr_ddff_1.cdl"
    netlist.write_text(text.replace("\n.ENDS ovr_ddff_1", f"\n{extra}\n.ENDS ovr_ddff_1"))

    header = char.header(char.corners()[0])
    name, ports, nets = leak.subcircuit(netlist)
    states = [state for state in leak.cell_states(ports) if "after reset" not in state.name]
    found = dict(zip((state.name for state in states),
                     leak.currents(tmp_path / "bench", header, netlist, name, ports, nets, states, 1.8)[leak.GMIN]))
    device = one_device(tmp_path, header, "xn1 vdd 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "vdd")
    for clock in (0, 1):
        zero, one = found[f"S=0 CK={clock}"], found[f"S=1 CK={clock}"]
        print(f"CK={clock}: S=0 {zero * 1e12:.4f} pA, S=1 {one * 1e12:.4f} pA, "
              f"difference {(zero - one) * 1e12:.4f} pA, one off nfet {device * 1e12:.4f} pA")
        assert abs((zero - one) - device) <= 0.10 * device
