"""Liberty characterisation"""

import itertools
import re
import subprocess
from pathlib import Path

import pytest

from ovrail import char

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TT = ROOT / "lib" / "ovrail__tt_025C_1v80.lib"


def cell(name):
    return char.read_cell(name, ROOT / "build" / "extracted" / f"{name}.spice",
                          ROOT / "lef" / f"{name}.lef", ROOT / "cells" / f"{name}.v")


# Arcs from the rail functions
def test_dand2_arcs_follow_the_function():
    found = {(arc.output, arc.related): arc.states for arc in cell("ovr_dand2_1").arcs}
    assert set(found) == {("Y_T", "A_T"), ("Y_T", "B_T"), ("Y_F", "A_F"), ("Y_F", "B_F"),
                          ("Y_F", "A_T"), ("Y_F", "B_T")}
    assert all(state["B_T"] == 1 for state in found["Y_T", "A_T"])
    assert found["Y_F", "A_T"] == [{"A_F": 0, "B_T": 0, "B_F": 1}, {"A_F": 0, "B_T": 1, "B_F": 1}]


def test_negative_unate_arc_is_refused():
    model = char.Cell("inverting", [], inputs=["A_T", "A_F"], outputs=["Y_T"])
    model.tables = {"Y_T": {(0, 0): 1, (0, 1): 1, (1, 0): 0, (1, 1): 0}}
    with pytest.raises(char.CharError, match="A_T to Y_T is negative unate"):
        char._arcs(model)


def test_quiet_state_switches_no_output():
    dand2 = cell("ovr_dand2_1")
    side = char.quiet_state(dand2, "A_T")
    for output in dand2.outputs:
        low = tuple(0 if pin == "A_T" else side[pin] for pin in dand2.inputs)
        high = tuple(1 if pin == "A_T" else side[pin] for pin in dand2.inputs)
        assert dand2.tables[output][low] == dand2.tables[output][high]


def test_tap_has_no_arcs():
    tap = cell("ovr_tap_2h")
    assert tap.arcs == [] and tap.ports == ["VPWR", "VGND"]


# Energy of one edge, against a hand calculation
def test_energy_removes_leakage_and_load():
    window = char._timing(0.12, 0.0045)
    _, start, fall, _ = window
    rise_ns = fall - start
    result = {"er": -30e-15, "erb": -2e-15, "il": -1e-12, "ilb": -9e-12}
    # 32 fC from the supplies, 10 pA of leakage over the window, and 4.5 fF charged to 1.8 V
    expected = (32e-15 - 10e-12 * rise_ns * 1e-9) * 1.8 - 4.5e-15 * 1.8 ** 2
    assert char._energy(result, "r", 1.8, 0.0045, window) == pytest.approx(expected, rel=1e-12)


# Delays for the Verilog models from a Liberty text
def test_delays_take_the_middle_entry():
    found = char.delays((CASES / "char_small.lib").read_text(), "small_1")
    assert found == {("A_T", "Y_T"): (0.32, 0.42)}


@pytest.mark.parametrize("case, words", [
    ("char_short_table.lib", "is not 5 by 5"),
    ("char_no_related.lib", "lacks related_pin"),
    ("char_bad_number.lib", "'0.32x0' is not a number"),
])
def test_bad_liberty_is_refused(case, words):
    with pytest.raises(char.CharError, match=words):
        char.delays((CASES / case).read_text(), "small_1")


def test_lookup_interpolates_between_points():
    rows = char.timing_tables((CASES / "char_small.lib").read_text(), "small_1")["A_T", "Y_T"]["cell_rise"]
    # Entry (i, j) is 0.1 + 0.1 i + 0.01 j, so halfway between the second and third slew
    # and a quarter of the way between the first and second load gives 0.25 + 0.0025
    slew = (char.SLEWS[1] + char.SLEWS[2]) / 2
    load = char.LOADS[0] + (char.LOADS[1] - char.LOADS[0]) / 4
    assert char.lookup(rows, slew, load) == pytest.approx(0.2525, rel=1e-9)
    assert char.lookup(rows, char.SLEWS[-1], char.LOADS[-1]) == pytest.approx(0.54, rel=1e-9)


@pytest.mark.parametrize("slew, load", [(0.005, 0.001), (0.05, 0.05)])
def test_lookup_outside_the_table_fails(slew, load):
    rows = char.timing_tables((CASES / "char_small.lib").read_text(), "small_1")["A_T", "Y_T"]["cell_rise"]
    with pytest.raises(char.CharError, match="outside the table"):
        char.lookup(rows, slew, load)


def test_missing_cell_is_refused():
    with pytest.raises(char.CharError, match="no cell other_1"):
        char.delays((CASES / "char_small.lib").read_text(), "other_1")


def test_missing_netlist_fails(tmp_path):
    dand2 = cell("ovr_dand2_1")
    with pytest.raises(char.CharError, match="missing extracted netlist"):
        char.simulate(dand2, char.corners()[0], tmp_path / "absent.spice", tmp_path)


def test_garbled_number_fails():
    with pytest.raises(char.CharError, match="is not a number"):
        char._number("1.2.3e-9", "run")


# Committed views
@pytest.mark.parametrize("name", ["ovr_dand2_1", "ovr_dxor2_1", "ovr_conv_1", "ovr_ddff_1"])
def test_verilog_delays_come_from_the_liberty(name):
    text = (ROOT / "cells" / f"{name}.v").read_text()
    block = re.search(r"  // Delays from .*?endspecify\n", text, re.DOTALL)
    assert block, f"{name}.v has no generated specify block"
    expected = "\n".join(char.specify(TT.read_text(), name, "lib/ovrail__tt_025C_1v80.lib")) + "\n"
    assert block.group(0) == expected


def test_both_outputs_switch_in_a_shared_state():
    dand2 = cell("ovr_dand2_1")
    assert char.switching(dand2, "A_T", {"A_F": 0, "B_T": 1, "B_F": 1}) == ["Y_T", "Y_F"]
    assert char.switching(dand2, "A_T", {"A_F": 0, "B_T": 0, "B_F": 1}) == ["Y_F"]
    assert char.switching(dand2, "A_T", {"A_F": 1, "B_T": 0, "B_F": 0}) == []


# Latches
def test_converter_arcs_come_from_clock_and_delayed_clock():
    conv = cell("ovr_conv_1")
    found = {(arc.output, arc.related): arc.states for arc in conv.arcs}
    assert set(found) == {("Y_T", "CK"), ("Y_F", "CK"), ("Y_T", "CKD"), ("Y_F", "CKD")}
    assert found["Y_T", "CK"] == [{"D": 1, "CKD": 0}]
    assert found["Y_F", "CK"] == [{"D": 0, "CKD": 0}]
    assert {"D": 0, "CK": 1} in found["Y_T", "CKD"] and {"D": 1, "CK": 1} in found["Y_F", "CKD"]


@pytest.mark.parametrize("text, words", [("(CK & IQX)", "unknown pin 'IQX'"), ("((CK & IQ)", "unbalanced")])
def test_garbled_latch_function_fails(text, words):
    variables = {"CK": char.z3.Bool("CK"), "IQ": char.z3.Bool("IQ")}
    with pytest.raises(char.CharError, match=words):
        char._parse_function(text, variables)


def constraint_results(cell, key, passed, failed):
    results = {f"constraint:{search}": {"pass": 0.1e-9, "fail": 0.09e-9}
               for constraint in char.constraints(cell) for search in char.search_keys(cell, constraint)}
    results[f"constraint:{key}"] = {"pass": passed, "fail": failed}
    return results


@pytest.mark.parametrize("passed, failed, inside", [
    (0.2e-9, 0.1998e-9, True),
    (char.SEARCH[1] * 1e-9, (char.SEARCH[1] - 0.0002) * 1e-9, False),
    ((char.SEARCH[0] + 0.0002) * 1e-9, char.SEARCH[0] * 1e-9, False),
])
def test_constraint_search_must_end_inside_its_range(passed, failed, inside):
    conv = cell("ovr_conv_1")
    results = constraint_results(conv, "setup:rise:D", passed, failed)
    if inside:
        char.check_constraints(conv, char.corners()[0], results)
    else:
        with pytest.raises(char.CharError, match=r"setup of a rise of D \(setup:rise:D\) lies outside"):
            char.check_constraints(conv, char.corners()[0], results)


def test_constraint_groups_are_not_delays():
    text = (CASES / "char_small.lib").read_text().replace(
        '    pin ("A_T") {\n      direction : input;\n',
        '    pin ("A_T") {\n      direction : input;\n      timing () {\n        related_pin : "CK";\n'
        '        timing_type : setup_rising;\n      }\n')
    assert char.delays(text, "small_1") == {("A_T", "Y_T"): (0.32, 0.42)}


# Flip-flops
def flip_flop():
    return char.read_cell("ovr_ddff_1", ROOT / "cells" / "ovr_ddff_1.cdl", CASES / "char_ddff.lef",
                          ROOT / "cells" / "ovr_ddff_1.v")


def test_flip_flop_arcs_come_from_clocks_and_reset():
    ddff = flip_flop()
    found = {(arc.output, arc.related): arc for arc in ddff.arcs}
    assert set(found) == {(output, related) for output in ("Q_T", "Q_F") for related in ("CK", "CKD", "RESET_B")}
    clear, preset = found["Q_T", "RESET_B"], found["Q_F", "RESET_B"]
    assert (clear.kind, clear.edges, clear.sense, clear.first) == ("clear", (("fall", "fall"),), "positive_unate", "fall")
    assert (preset.kind, preset.edges, preset.sense) == ("preset", (("rise", "fall"),), "negative_unate")
    assert all(state["CK"] == 1 and state["CKD"] == 0 and state["D_T"] == 1 for state in clear.states)
    assert all(state["CK"] == 1 and state["CKD"] == 0 and state["D_F"] == 0 for state in preset.states)
    assert found["Q_T", "CK"].kind == "combinational" and all(state["RESET_B"] == 1 for state in found["Q_T", "CK"].states)


def test_held_reset_wins_over_the_data():
    ddff = flip_flop()
    order = ddff.inputs
    level = lambda output, **pins: ddff.tables[output][tuple(pins[pin] for pin in order)]
    assert level("Q_T", D_T=1, D_F=0, CK=1, CKD=0, RESET_B=1) == 1
    assert level("Q_T", D_T=1, D_F=0, CK=1, CKD=0, RESET_B=0) == 0
    assert level("Q_F", D_T=1, D_F=0, CK=1, CKD=0, RESET_B=1) == 0
    assert level("Q_F", D_T=1, D_F=0, CK=1, CKD=0, RESET_B=0) == 1


def test_outputs_rise_in_the_window_of_their_edge():
    ddff = flip_flop()
    side = {"D_T": 1, "D_F": 0, "CK": 1, "CKD": 0}
    assert char.rising(ddff, "RESET_B", side, "fall") == ["Q_F"]
    assert char.rising(ddff, "RESET_B", side, "rise") == ["Q_T"]
    assert char.rising(ddff, "CKD", {"D_T": 0, "D_F": 0, "CK": 0, "RESET_B": 1}, "rise") == ["Q_T", "Q_F"]
    assert char.rising(ddff, "CKD", {"D_T": 0, "D_F": 0, "CK": 0, "RESET_B": 1}, "fall") == []


def test_storing_edges():
    conv, ddff = cell("ovr_conv_1"), flip_flop()
    assert char.storing_edge(conv) == ("CK", "rise") and char.storing_edge(ddff) == ("CKD", "rise")
    model = char.Cell("other", [], storage={"groups": [("ff", "IQ", "IQN", {"clocked_on": "!CK", "next_state": "D"})]})
    assert char.storing_edge(model) == ("CK", "fall")
    model.storage = {"groups": [("latch", "IQ", "IQN", {"enable": "G", "data_in": "D"})]}
    assert char.storing_edge(model) == ("G", "fall")


@pytest.mark.parametrize("groups, words", [
    ([("ff", "IQ", "IQN", {"clocked_on": "(CK & EN)", "next_state": "D"})], "not one pin"),
    ([("ff", "IQ", "IQN", {"clocked_on": "CK", "next_state": "D"}),
      ("ff", "IQ2", "IQN2", {"clocked_on": "!CK", "next_state": "D2"})], "one clock edge"),
    ([("ff", "IQ", "IQN", {"next_state": "D"})], "has no clocked_on"),
])
def test_storage_that_is_not_characterised_fails(groups, words):
    model = char.Cell("other", [], storage={"groups": groups})
    with pytest.raises(char.CharError, match=words):
        char.storing_edge(model)


def test_complemented_data_fails():
    model = char.Cell("other", [], storage={"groups": [("ff", "IQ", "IQN", {"clocked_on": "CK", "next_state": "!D"})]})
    with pytest.raises(char.CharError, match="complement of D"):
        char.data_pins(model)


WIDTHS = {0.01: 0.5, 0.12: 0.6, 1.0: 1.2}


def test_flip_flop_constraints():
    keys = [constraint.key for constraint in char.constraints(flip_flop())]
    assert keys == [f"{kind}:{edge}:{pin}" for pin in ("D_T", "D_F") for kind in ("setup", "hold") for edge in ("rise", "fall")] + [
        "recovery:rise:RESET_B", "removal:rise:RESET_B", "pulse:fall:RESET_B", "pulse:rise:CKD", "pulse:fall:CKD"]
    assert [constraint.key for constraint in char.constraints(cell("ovr_conv_1"))] == [
        "setup:rise:D", "setup:fall:D", "hold:rise:D", "hold:fall:D"]


@pytest.mark.parametrize("key, span", [("removal:rise:RESET_B:low", char.SEARCH), ("pulse:fall:CKD:high", char.WIDTH_SEARCH),
                                       ("setup:rise:D_T:1:0.01", char.SETUP_SEARCH), ("hold:fall:D_F:0.12:1:stored", char.HOLD_SEARCH)])
@pytest.mark.parametrize("where, inside", [("high_inside", True), ("high_end", False), ("low_end", False)])
def test_flip_flop_search_must_end_inside_its_range(key, span, where, inside):
    ddff = flip_flop()
    step = (span[1] - span[0]) / 2 ** char.SEARCH_STEPS
    passed, failed = {"high_inside": (span[1] - 2 * step, span[1] - 3 * step), "high_end": (span[1] - step / 2, span[1] - 1.5 * step),
                      "low_end": (span[0] + 1.5 * step, span[0] + step / 2)}[where]
    results = constraint_results(ddff, key, passed * 1e-9, failed * 1e-9)
    if inside:
        char.check_constraints(ddff, char.corners()[0], results)
    else:
        label = {"removal:rise:RESET_B:low": "removal of a rise of RESET_B", "pulse:fall:CKD:high": "low pulse width of CKD",
                 "setup:rise:D_T:1:0.01": "setup of a rise of D_T", "hold:fall:D_F:0.12:1:stored": "hold of a fall of D_F"}[key]
        with pytest.raises(char.CharError, match=f"{label} \\({key}\\) lies outside"):
            char.check_constraints(ddff, char.corners()[0], results)


def test_missing_search_fails():
    ddff = flip_flop()
    results = constraint_results(ddff, "pulse:fall:CKD:low", 0.2e-9, 0.19e-9)
    del results["constraint:recovery:rise:RESET_B:low"]
    with pytest.raises(char.CharError, match="no result for the recovery"):
        char.check_constraints(ddff, char.corners()[0], results)


def test_leakage_states_hold_each_stored_state():
    ddff = flip_flop()
    states = char.leak_states(ddff)
    assert len(states) == 16 * 4 + 16
    assert {stored for levels, stored in states if levels[ddff.inputs.index("RESET_B")] == 0} == {(0, 1)}
    assert char._when(ddff, char.leak_tag((1, 0, 1, 0, 1), (1, 0))) == "D_T&!D_F&CK&!CKD&RESET_B&IQ_T&!IQ_F"
    with pytest.raises(char.CharError, match="does not name"):
        char._when(ddff, "10101")


def settled(q_t, q_f):
    return {"1010110": {"ipwr": -1e-12, "ipb": -1e-11, "q_t": q_t, "q_f": q_f}}


@pytest.mark.parametrize("leaks, words", [
    (settled(1.79, 0.01), None),
    (settled(0.91, 0.01), None),
    (settled(0.89, 0.01), "Q_T is 0.89 V"),
    (settled(1.79, 0.91), "Q_F is 0.91 V"),
    ({"1010110": {"ipwr": -1e-12, "ipb": -1e-11, "q_t": 1.79}}, "no voltage of Q_F"),
    ({}, "no leakage for state 1010110"),
])
def test_settled_state_must_show_its_bits(leaks, words):
    ddff, corner = flip_flop(), char.corners()[0]
    states = [((1, 0, 1, 0, 1), (1, 0))]
    if words is None:
        char.check_leak_states(ddff, corner, states, leaks)
    else:
        with pytest.raises(char.CharError, match=words):
            char.check_leak_states(ddff, corner, states, leaks)


def test_flip_flop_search_reads_the_stored_bits():
    ddff, vdd = flip_flop(), 1.8
    for constraint in char.constraints(ddff):
        lines = char._search_lines(ddff, constraint, vdd, WIDTHS)
        echoes = [line for line in lines if line.startswith('echo "CONSTRAINT')]
        assert echoes == [f'echo "CONSTRAINT {key} $hi $lo"' for key in char.search_keys(ddff, constraint)]
        tests = [line for line in lines if line.startswith("if (")]
        # Setup of a rise of D_T stores 1 in the true branch; the false branch keeps its 0
        if constraint.key == "setup:rise:D_T":
            assert set(tests) == {"if (level0 > 0.9) & (level1 < 0.9)"}
        if constraint.key == "hold:rise:D_T":
            assert set(tests) == {"if (level0 < 0.9) & (level1 < 0.9)"}
        # Removal keeps the reset code, recovery takes the data
        if constraint.key == "removal:rise:RESET_B":
            assert set(tests) == {"if (level0 < 0.9) & (level1 > 0.9)"}
        if constraint.key == "recovery:rise:RESET_B":
            assert set(tests) == {"if (level0 > 0.9) & (level1 < 0.9)"}


def test_other_inputs_are_high_or_rise_after_the_clock_falls():
    ddff, vdd = flip_flop(), 1.8
    constraint = next(constraint for constraint in char.constraints(ddff) if constraint.key == "recovery:rise:RESET_B")
    high, low = (char._flip_flop_search(ddff, constraint, vdd, others) for others in (1, 0))
    ck = [next(line for line in bench.lines if line.startswith("alter @vck[pwl]")) for bench in (high, low)]
    assert ck[0].endswith(" 0 1.8 7e-09 1.8 ]") and " 0 5.285e-09 0 5.315e-09 1.8 " in ck[1]


def pwl_points(line):
    numbers = [float(word) for word in line[line.index("= [") + 3:line.rindex("]")].split() if not word.startswith("$")]
    return [(time * 1e9, volts) for time, volts in zip(numbers[0::2], numbers[1::2])]


@pytest.mark.parametrize("kind, stored, high, others", [("setup", "old", 1.2, 1), ("hold", "new", char.LONG, 0)])
def test_setup_and_hold_start_from_the_bit_that_they_overturn(kind, stored, high, others):
    ddff, vdd = flip_flop(), 1.8
    constraint = next(constraint for constraint in char.constraints(ddff) if constraint.key == f"{kind}:rise:D_T")
    worst = char.condition(constraint, 1.0, 0.01, 1.2)
    assert (worst.high, worst.stored, worst.others) == (high, stored, others)
    bench = char._flip_flop_search(ddff, constraint, vdd, worst.others, worst)
    ckd = pwl_points(next(line for line in bench.lines if line.startswith("alter @vckd[pwl]")))
    # The loading pulse, then a 1 ns ramp whose 50% points lie the high time apart
    assert crossing(ckd, 0.9) == pytest.approx(char.LOAD_PULSE[0])
    late = [point for point in ckd if point[0] > char.MOVED]
    assert crossing(late, 0.9) == pytest.approx(char.DATA_EDGE)
    assert crossing([(time, vdd - volts) for time, volts in late if time > char.DATA_EDGE + 0.5], 0.9) == pytest.approx(
        char.DATA_EDGE + high)
    # The data loads its old bit for a setup, the new one for a hold, and starts the edge from the old one
    data = next(line for line in bench.moving if line.startswith("alter @vd_t[pwl]"))
    loaded = float(data.split()[5])
    assert loaded == (vdd if stored == "new" else 0.0)
    assert "$&t1 0 $&t2 1.8" in data


def test_each_condition_changes_one_thing():
    constraint = next(constraint for constraint in char.constraints(flip_flop()) if constraint.key == "hold:fall:D_F")
    worst = char.condition(constraint, 0.12, 1.0, 0.6)
    found = char.variants(worst)
    assert found["width"].high == char.LONG and found["stored"].stored == "old" and found["others"].others == 0
    for name, other in found.items():
        changed = [key for key in ("clock_slew", "data_slew", "high", "stored", "others")
                   if getattr(other, key) != getattr(worst, key)]
        assert changed == [{"width": "high", "stored": "stored", "others": "others"}[name]]


def test_setup_edge_stays_clear_of_the_loaded_bit():
    """At the far end of either range a 1 ns data ramp still starts after the pin returns from the loaded bit."""
    for start in (char.DATA_EDGE - char.SETUP_SEARCH[1], char.DATA_EDGE + char.HOLD_SEARCH[0]):
        assert start - char.SLEWS[-1] / 0.6 / 2 > char.MOVED + char.QUICK / 2
    assert char.DATA_EDGE - char.SLEWS[-1] / 1.2 > char.LOAD_PULSE[1] + char.QUICK


# Pulses and the second simulation of flip-flop constraints
def crossing(points, level):
    """The first time (ns) at which PWL points cross a level."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0 or v1 == level != v0:
            return t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    return None


def test_short_pulse_stops_short_of_its_level():
    ramp = 0.12 / 0.6
    points = char._ramps(0, [(2.0, 0.12), (2.1, 0.12)], 1.8, 5.0)
    assert max(volts for _, volts in points) == pytest.approx(1.8 * 0.1 / ramp)
    assert crossing(points, 0.45) == pytest.approx(2.0 - ramp / 2 + ramp / 4)
    full = char._ramps(1, [(2.5, 0.12), (2.0, 0.12)], 1.8, 5.0)
    assert min(volts for _, volts in full) == pytest.approx(0.0)
    assert crossing(full, 0.9) == pytest.approx(2.0)


def test_edge_past_the_end_fails():
    with pytest.raises(char.CharError, match="outside 0 to 3"):
        char._ramps(0, [(2.95, 0.12)], 1.8, 3.0)


def trials(key, value):
    ddff = flip_flop()
    constraint = next(constraint for constraint in char.constraints(ddff) if constraint.key == key)
    return char.confirmation_trials(ddff, constraint, value, 1.8, 0.6)


@pytest.mark.parametrize("key, value, pin, sign, base", [
    ("setup:rise:D_T", 0.2, "D_T", -1, char.CONFIRM_DATA_EDGE), ("hold:fall:D_F", -0.1, "D_F", 1, char.CONFIRM_DATA_EDGE),
    ("recovery:rise:RESET_B", 0.15, "RESET_B", -1, char.CONFIRM_EDGE),
    ("removal:rise:RESET_B", -0.05, "RESET_B", 1, char.CONFIRM_EDGE),
])
def test_confirmation_places_edges_against_the_clock(key, value, pin, sign, base):
    works, short = trials(key, value)
    for trial, shift in ((works, value + max(0.05 * abs(value), 0.002)), (short, value - max(0.3 * abs(value), 0.002))):
        clock = [time for time in (crossing(trial.waves["CKD"][k:], 0.9) for k in range(len(trial.waves["CKD"]))) if time]
        edge = min(time for time in clock if time > 2.5)
        moved = [crossing(trial.waves[pin][k:], 0.9) for k in range(len(trial.waves[pin]))]
        moved = [time for time in moved if time and time > 2.6]
        assert edge == pytest.approx(base)
        assert min(moved) == pytest.approx(edge + sign * shift)


@pytest.mark.parametrize("key, value, loaded, high", [
    ("setup:rise:D_T", 0.2, 0.0, 0.6), ("hold:rise:D_T", -0.2, 1.8, char.LONG), ("hold:fall:D_F", -0.3, 0.0, 0.6)])
def test_confirmation_of_data_loads_the_bit_it_overturns(key, value, loaded, high):
    for trial in trials(key, value):
        pin = key.split(":")[2]
        # The data pin's level while the clock pulses to load it, and the clock's high time
        assert [volts for time, volts in trial.waves[pin] if 1.0 <= time <= 2.0] == [loaded] * len(
            [time for time, _ in trial.waves[pin] if 1.0 <= time <= 2.0])
        clock = trial.waves["CKD"]
        fall = crossing([(time, 1.8 - volts) for time, volts in clock if time > char.CONFIRM_DATA_EDGE], 0.9)
        assert fall == pytest.approx(char.CONFIRM_DATA_EDGE + high, abs=0.02)
        assert trial.sample < max(points[-1][0] for points in trial.waves.values())


def test_confirmation_wants_the_bits_of_each_kind():
    works, short = trials("setup:fall:D_T", 0.2)
    assert works.wanted == short.wanted == {"Q_T": 0, "Q_F": 1}
    assert trials("hold:fall:D_T", -0.2)[0].wanted == {"Q_T": 1, "Q_F": 1}
    assert trials("pulse:fall:RESET_B", 0.2)[0].wanted == {"Q_T": 0, "Q_F": 1}
    assert trials("pulse:fall:CKD", 0.15)[0].wanted == {"Q_T": 1, "Q_F": 0}


@pytest.mark.parametrize("q_t, q_f, works", [
    (1.27, 0.53, True), (1.25, 0.53, False), (1.27, 0.55, False), (0.2, 1.7, False),
])
def test_verdict_wants_each_output_within_30_percent(q_t, q_f, works):
    trial = char.Trial("t", {}, 5.0, {"Q_T": 1, "Q_F": 0})
    assert char.verdict(trial, {"q_t": q_t, "q_f": q_f}, 1.8) is works


def test_verdict_without_a_level_fails():
    trial = char.Trial("t", {}, 5.0, {"Q_T": 1, "Q_F": 0})
    with pytest.raises(char.CharError, match="no level of Q_F"):
        char.verdict(trial, {"q_t": 1.7}, 1.8)


def test_confirmation_needs_every_constraint(tmp_path):
    text = (CASES / "char_checks.lib").read_text().replace('cell ("ff_1")', 'cell ("ovr_ddff_1")')
    text = text.replace("recovery_rising", "removal_falling")
    netlist = tmp_path / "ovr_ddff_1.spice"
    netlist.write_text("* stand-in\n")
    with pytest.raises(char.CharError, match="no rise recovery of RESET_B"):
        char.confirm(flip_flop(), char.corners()[0], netlist, text, tmp_path)


def test_converter_is_not_confirmed(tmp_path):
    with pytest.raises(char.CharError, match="not a flip-flop"):
        char.confirm(cell("ovr_conv_1"), char.corners()[0], tmp_path / "x.spice", "", tmp_path)


def test_corner_of_a_liberty_text():
    assert char.corner_of('library ("ovrail__ss_100C_1v60") {').name == "ss_100C_1v60"
    with pytest.raises(char.CharError, match="names no corner"):
        char.corner_of('library ("ovrail__ff_n40C_1v95") {')


# Constraint groups and one-edge arcs read back from Liberty
def test_limits_of_a_flip_flop():
    found = char.limits((CASES / "char_checks.lib").read_text(), "ff_1")
    assert found["setup", "D_T", "CKD"] == ("rising", {"rise": 0.06, "fall": 0.2})
    assert found["removal", "RESET_B", "CKD"] == ("rising", {"rise": -0.05})
    assert found["pulse", "RESET_B", "RESET_B"] == (None, {"fall": 0.18})
    assert found["pulse", "CKD", "CKD"] == (None, {"rise": 0.13, "fall": 0.18})


def test_constraint_table_interpolates_by_both_slews():
    tables = char.constraint_tables((CASES / "constraints_ddff.lib").read_text(), "ovr_ddff_1")
    edge, found = tables["setup", "D_T", "CKD"]
    table = found["rise"]
    assert edge == "rising" and table.related == table.constrained == (0.01, 0.12, 1.0)
    # Rows by the clock's slew, columns by the data's
    assert table.at(0.12, 0.01) == pytest.approx(0.3) and table.at(0.01, 0.12) == pytest.approx(0.21)
    assert table.at(0.56, 0.065) == pytest.approx(0.35 + 0.005)
    with pytest.raises(char.CharError, match="slew 1.5 ns lies outside"):
        table.at(1.5, 0.12)
    # A table of one index is read by the first slew, and a 1x1 table holds at every slew
    assert tables["pulse", "CKD", "CKD"][1]["rise"].at(1.0, 0.01) == pytest.approx(1.2)
    assert tables["pulse", "CKD", "CKD"][1]["fall"].at(1.0, 0.01) == pytest.approx(0.34)


@pytest.mark.parametrize("old, new, words", [
    ('values("0.150000")', 'values("0.15x")', "'0.15x' is not a number"),
    ('related_pin : "RESET_B";\n        timing_type : min_pulse_width', 'timing_type : min_pulse_width', "no related_pin"),
    ("rise_constraint", "other_constraint", "has no constraint"),
])
def test_garbled_limits_fail(old, new, words):
    text = (CASES / "char_checks.lib").read_text()
    assert old in text
    with pytest.raises(char.CharError, match=words):
        char.limits(text.replace(old, new, 1) if old != "rise_constraint" else text.replace(
            'timing_type : recovery_rising;\n        rise_constraint', 'timing_type : recovery_rising;\n        other_constraint'), "ff_1")


def test_specify_of_a_flip_flop():
    lines = char.specify((CASES / "char_checks.lib").read_text(), "ff_1", "checks.lib")
    assert "    (RESET_B => Q_T) = (0.3200);" in lines
    assert "    (RESET_B => Q_F) = (0.4200);" in lines
    # The larger constraint of either data edge, in both orders
    assert "    $setuphold(posedge CKD, D_T, 0.2000, -0.0600);" in lines
    assert "    $setuphold(posedge CKD, D_F, 0.2100, -0.0400);" in lines


@pytest.mark.parametrize("kind, table, words", [
    ("clear", "cell_fall", "lacks related_pin or cell_fall"),
    ("combinational", "cell_rise", "lacks related_pin or cell_rise"),
])
def test_missing_edge_of_an_arc_fails(kind, table, words):
    text = (CASES / "char_checks.lib").read_text()
    text = text.replace("timing_type : clear;", f"timing_type : {kind};")
    if kind == "clear":
        text = text.replace('cell_fall ("delay_5x5")', 'other_fall ("delay_5x5")')
    with pytest.raises(char.CharError, match=words):
        char.delays(text, "ff_1")


def fake_figures(model):
    """Tables of a cell made up of distinct numbers, in the form that char.tables returns."""
    grid = lambda base: [[base + 0.1 * i + 0.01 * j for j in range(5)] for i in range(5)]
    timing = {}
    for number, arc in enumerate(model.arcs):
        timing[arc.output, arc.related] = {f"{kind}": grid(0.1 * number + 0.05)
                                           for edge, _ in arc.edges
                                           for kind in (f"cell_{edge}", f"{edge}_transition", f"{edge}_power")}
    for constraint in char.constraints(model):
        value = {0: 0.1, 1: [0.5, 0.6, 1.2], 2: [[0.1 + 0.01 * i + 0.001 * j for j in range(3)] for i in range(3)]}[constraint.axes]
        timing.setdefault(("constraint", constraint.kind, constraint.pin), (constraint.related, {}))[1][constraint.direction] = value
    capacitance = {pin: (0.002, 0.0021) for pin in model.inputs}
    power = {pin: (0.01, 0.011) for pin in model.inputs}
    leakage = {char.leak_tag(*state): 0.02 for state in char.leak_states(model)}
    return timing, power, capacitance, leakage


def test_flip_flop_liberty_groups():
    ddff = flip_flop()
    text = char.liberty(char.corners()[0], [ddff], {"ovr_ddff_1": fake_figures(ddff)})
    assert text.count('    ff ("') == 2
    assert '    ff ("IQ_F", "IQN_F") {\n      clocked_on : "CKD";\n      next_state : "D_F";\n      preset : "!RESET_B";\n    }' in text
    assert text.count("leakage_power ()") == 80
    for kind in ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width", "clear", "preset"):
        assert f"timing_type : {kind};" in text
    delays = char.delays(text, "ovr_ddff_1")
    assert delays["RESET_B", "Q_T"][0] is None and delays["RESET_B", "Q_F"][1] is None
    assert char.limits(text, "ovr_ddff_1")["pulse", "CKD", "CKD"] == (None, {"rise": 0.6, "fall": 0.1})
    width = char.constraint_tables(text, "ovr_ddff_1")["pulse", "CKD", "CKD"][1]["rise"]
    assert width.at(1.0, 0.0) == pytest.approx(1.2) and width.at(0.065, 0.0) == pytest.approx(0.55)
    # Setup and hold by the clock's slew in rows and the data's in columns, read at the middle on both
    setup = char.constraint_tables(text, "ovr_ddff_1")["setup", "D_T", "CKD"][1]["rise"]
    assert setup.related == setup.constrained == char.CONSTRAINT_SLEWS
    assert setup.at(1.0, 0.01) == pytest.approx(0.12) and setup.at(0.01, 1.0) == pytest.approx(0.102)
    assert char.limits(text, "ovr_ddff_1")["hold", "D_F", "CKD"] == ("rising", {"rise": pytest.approx(0.111), "fall": pytest.approx(0.111)})


def test_opensta_and_yosys_read_two_flip_flops(tmp_path):
    ddff = flip_flop()
    path = tmp_path / "ddff.lib"
    path.write_text(char.liberty(char.corners()[0], [ddff], {"ovr_ddff_1": fake_figures(ddff)}))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell ovrail__tt_025C_1v80/ovr_ddff_1\n")
    sta = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    print(sta.stdout)
    assert sta.returncode == 0
    assert not re.search(r"(?im)^\[?(warning|error)", sta.stdout + sta.stderr)
    assert "IQ_T internal" in sta.stdout and "IQ_F internal" in sta.stdout
    yosys = subprocess.run(["yosys", "-q", "-p", f'read_liberty -lib "{path}"'], capture_output=True, text=True, timeout=60)
    assert yosys.returncode == 0 and not re.search(r"(?i)warning|error", yosys.stdout + yosys.stderr)


def test_flip_flop_pulse_search_sets_data_well_before_the_clock():
    ddff = flip_flop()
    for key in ("pulse:fall:CKD",):
        constraint = next(constraint for constraint in char.constraints(ddff) if constraint.key == key)
        lines = char._search_lines(ddff, constraint, 1.8)
        data = next(line for line in lines if line.startswith("alter @vd_t[pwl]"))
        moved = float(data.split()[6]) * 1e9
        start = float(next(line for line in lines if line.startswith("let a = ")).split()[-1].removesuffix("e-9"))
        # A whole nanosecond, against setups of 0.2 to 0.6 ns
        assert start - moved > 1.0


# Runs of one edge, cut at the end of its window
def result_names(lines):
    echo = next(line for line in lines if line.startswith('echo "RESULT'))
    return set(re.findall(r"(\w+)=\$&", echo))


def test_short_run_measures_its_first_edge_alone():
    dand2 = cell("ovr_dand2_1")
    side = next(arc for arc in dand2.arcs if (arc.output, arc.related) == ("Y_T", "A_T")).states[0]
    whole = char.Run("t", "A_T", side, 0.35, 0.04, ["Y_T"])
    short = char.Run("t", "A_T", side, 0.35, 0.04, ["Y_T"], whole=False)
    _, _, fall, stop = char._timing(0.35, 0.04)
    lines = {run.whole: char._run_lines(dand2, run, 1.8) for run in (whole, short)}
    assert result_names(lines[True]) == {"dr_y_t", "sr_y_t", "df_y_t", "sf_y_t", "er", "erb", "ef", "efb", "il", "ilb", "qr", "qf"}
    assert result_names(lines[False]) == {"dr_y_t", "sr_y_t", "er", "erb", "qr"}
    stops = {key: next(line for line in value if line.startswith("tran ")).split()[2] for key, value in lines.items()}
    assert stops == {True: f"{stop:.6g}n", False: f"{fall:.6g}n"}
    assert all(value[-1] == "destroy all" for value in lines.values())


def test_reset_run_measures_its_fall_alone():
    ddff = flip_flop()
    arc = next(arc for arc in ddff.arcs if (arc.output, arc.related) == ("Q_T", "RESET_B"))
    run = char.Run("t", "RESET_B", arc.states[0], 0.12, 0.0045, ["Q_T"], arc.first, whole=False)
    assert run.edges == ("fall",)
    assert result_names(char._run_lines(ddff, run, 1.8)) == {"df_q_t", "sf_q_t", "ef", "efb", "qf"}


def first_states(model):
    """Every arc's first side state for both of its edges."""
    return {(arc.output, arc.related): {edge: arc.states[0] for edge, _ in arc.edges} for arc in model.arcs}


def split_states(model):
    """Every arc's first side state, but Y_F from A_T, whose two states serve a rise and a fall."""
    chosen = first_states(model)
    rising, falling = next(arc for arc in model.arcs if (arc.output, arc.related) == ("Y_F", "A_T")).states
    chosen["Y_F", "A_T"] = {"rise": rising, "fall": falling}
    return chosen, rising, falling


def test_state_of_a_first_edge_alone_runs_short_but_at_the_middle():
    dand2 = cell("ovr_dand2_1")
    chosen, rising, falling = split_states(dand2)
    runs = {run.tag: run for run in char.table_runs(dand2, chosen)}
    for slew, load in itertools.product(char.SLEWS, char.LOADS):
        middle = (slew, load) == (char.SLEWS[char.MIDDLE], char.LOADS[char.MIDDLE])
        assert runs[char.run_tag("A_T", rising, slew, load)].whole is middle
        assert runs[char.run_tag("A_T", falling, slew, load)].whole


def test_flip_flop_reset_runs_short():
    ddff = flip_flop()
    runs = char.table_runs(ddff, first_states(ddff))
    assert {run.related for run in runs if not run.whole} == {"RESET_B"}
    assert all(run.whole for run in runs if (run.slew, run.load) == (char.SLEWS[char.MIDDLE], char.LOADS[char.MIDDLE]))


@pytest.mark.parametrize("slew, load, step", [(0.01, 0.0005, 0.0105), (0.01, 0.04, 0.05), (1.0, 0.0005, 1.0 / 6),
                                              (0.12, 0.0095, 0.02), (0.12, 0.0105, 0.0205)])
def test_largest_step_follows_ramp_and_load(slew, load, step):
    assert char.largest_step(char.Run("t", "A", {}, slew, load, [])) == pytest.approx(step)


# Decks of a cell at a corner
def ddff_job(tmp_path):
    return char.Characterisation(flip_flop(), char.corners()[0], ROOT / "cells" / "ovr_ddff_1.cdl", tmp_path)


def answer(deck, drop=(), **flags):
    """An ngspice output for a search deck in which every search ends in a bracket and every test holds."""
    lines = []
    for search in deck.searches:
        if search.key not in drop:
            lines.append(f"CONSTRAINT {search.key} 1.45313E-10 1.44923E-10")
        if search.window is not None:
            lines.append(f"BRACKET {search.key} {flags.get(search.key, '1')}")
        for name, _ in search.checks:
            lines.append(f"CHECKED {search.key} {name} {flags.get(f'{search.key}:{name}', '1')}")
    return "\n".join(lines) + "\n"


def deck_of(job, key):
    """The deck that holds a search, a setup or hold once the clock's least high widths have their results."""
    decks = job.first()
    found = [deck for deck in decks if any(search.key == key for search in deck.searches)]
    if found:
        return found[0]
    widths = [deck for deck in decks if any(search.key.startswith("pulse:rise:CKD") for search in deck.searches)]
    later = [more for deck in widths for more in job.take(deck, answer(deck), "log")]
    return next(deck for deck in later if any(search.key == key for search in deck.searches))


SETUP = "setup:rise:D_T:0.12:0.12"
WINDOWED = "recovery:rise:RESET_B:low"


def test_flip_flop_decks_hold_every_search_once(tmp_path, capsys):
    job = ddff_job(tmp_path)
    decks = job.first()
    # Setups and holds wait for the least high widths of the clock
    keys = [search.key for deck in decks for search in deck.searches]
    assert len(keys) == 3 + 3 * 2 + 2 and not any(key.startswith(("setup", "hold")) for key in keys)
    widths = [deck for deck in decks if any(search.key.startswith("pulse:rise:CKD") for search in deck.searches)]
    later = [more for deck in widths for more in job.take(deck, answer(deck), tmp_path / "log")]
    keys += [search.key for deck in later for search in deck.searches]
    assert sorted(keys) == sorted(key for constraint in char.constraints(flip_flop())
                                  for key in char.search_keys(flip_flop(), constraint))
    assert "least high width of CKD stated as 0.189 ns at 0.01 ns, 0.189 ns at 0.12 ns, 0.189 ns at 1 ns" in capsys.readouterr().out
    # Each setup keeps its clock high for the stated width of its clock slew
    setup = next(search for deck in later for search in deck.searches if search.key == "setup:rise:D_T:0.01:1")
    ckd = pwl_points(next(line for line in setup.bench.lines if line.startswith("alter @vckd")))
    falls = [(time, 1.8 - volts) for time, volts in ckd if time > char.DATA_EDGE]
    assert crossing(falls, 0.9) == pytest.approx(char.DATA_EDGE + 0.189)
    assert [deck.kind for deck in decks].count("select") == 1 and "leakage1" in [deck.name for deck in decks]
    # A second search shares the deck of its first, right behind it
    deck = deck_of(ddff_job(tmp_path), WINDOWED)
    order = [search.key for search in deck.searches]
    assert order[order.index(WINDOWED) - 1] == "recovery:rise:RESET_B:high"


def test_held_window_and_checks_are_kept(tmp_path, capsys):
    job = ddff_job(tmp_path)
    for key in (SETUP, WINDOWED):
        deck = deck_of(job, key)
        assert job.take(deck, answer(deck), tmp_path / "log") == []
        assert job.results[f"constraint:{key}"] == {"pass": 1.45313e-10, "fail": 1.44923e-10}
    printed = capsys.readouterr().out
    assert (f"({SETUP}) 0.1453 ns, bracket 0.1449 to 0.1453 ns (0.39 ps) after 12 steps, "
            "at which width holds, stored holds, others holds") in printed
    assert f"({WINDOWED}) 0.1453 ns, bracket 0.1449 to 0.1453 ns (0.39 ps) after 4 steps" in printed


def test_missed_window_is_searched_again_over_the_range(tmp_path):
    job = ddff_job(tmp_path)
    deck = deck_of(job, WINDOWED)
    again, = job.take(deck, answer(deck, **{WINDOWED: "0"}), tmp_path / "log")
    assert [(search.key, search.window) for search in again.searches] == [(WINDOWED, None)]
    assert f"constraint:{WINDOWED}" not in job.results
    assert "repeat 12" in again.lines and "set lo = -0.8e-9" in again.lines


def test_failed_check_gets_a_search_of_its_own(tmp_path):
    job = ddff_job(tmp_path)
    deck = deck_of(job, SETUP)
    again, = job.take(deck, answer(deck, **{f"{SETUP}:stored": "0"}), tmp_path / "log")
    search, = again.searches
    assert (search.key, search.window, search.checks, search.above) == (f"{SETUP}:stored", char.ABOVE_STEPS, [], 0.145313)
    assert f"constraint:{SETUP}" in job.results
    # A window of 32 brackets above the passing end, whose upper end alone is tested
    width = 2.0 / 2 ** 12
    assert "set lo = 0.145313e-9" in again.lines and f"set hi = {0.145313 + 32 * width:.6g}e-9" in again.lines
    assert again.lines.count("let mid = $hi") == 1 and "let mid = $lo" not in again.lines
    assert "repeat 5" in again.lines and search.steps == 6


def test_missed_window_above_a_check_is_searched_over_the_range(tmp_path):
    job = ddff_job(tmp_path)
    deck = deck_of(job, SETUP)
    above, = job.take(deck, answer(deck, **{f"{SETUP}:others": "0"}), tmp_path / "log")
    again, = job.take(above, f"CONSTRAINT {SETUP}:others 1.7E-10 1.69E-10\nBRACKET {SETUP}:others 0\n", tmp_path / "log")
    search, = again.searches
    assert (search.key, search.window, search.above) == (f"{SETUP}:others", None, None)
    assert f"constraint:{SETUP}:others" not in job.results
    assert "repeat 12" in again.lines and "set lo = -0.4e-9" in again.lines


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_table_takes_the_latest_pass_of_each_point(order):
    ddff = flip_flop()
    results = constraint_results(ddff, SETUP, 0.2e-9, 0.19e-9)
    found = [(f"{SETUP}:width", 0.25e-9), (f"{SETUP}:others", 0.22e-9)]
    for index in order:
        key, value = found[index]
        results[f"constraint:{key}"] = {"pass": value, "fail": value - 1e-12}
    values = char.constraint_values(ddff, results)
    rows = values["constraint", "setup", "D_T"][1]["rise"]
    assert rows[1][1] == pytest.approx(0.25) and rows[0][0] == pytest.approx(0.1) and rows[2][0] == pytest.approx(0.1)
    assert values["constraint", "pulse", "CKD"][1] == {"fall": pytest.approx(0.1), "rise": [0.13, 0.13, 0.13]}


def test_table_rows_follow_the_clock_slew():
    ddff = flip_flop()
    results = constraint_results(ddff, "hold:fall:D_F:1:0.01", 0.3e-9, 0.29e-9)
    rows = char.constraint_values(ddff, results)["constraint", "hold", "D_F"][1]["fall"]
    assert rows[2][0] == pytest.approx(0.3) and rows[0][2] == pytest.approx(0.1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_stated_width_is_a_margin_over_the_latest_pass(order):
    ddff = flip_flop()
    results = constraint_results(ddff, "pulse:rise:CKD:0.12", 0.26e-9, 0.259e-9)
    found = [("pulse:rise:CKD:1:others", 0.84e-9), ("pulse:rise:CKD:1", 0.83e-9)]
    for index in order:
        key, value = found[index]
        results[f"constraint:{key}"] = {"pass": value, "fail": value - 1e-12}
    assert char.stated_widths(results, ddff) == {0.01: 0.13, 0.12: round(1.3 * 0.26, 3), 1.0: round(1.3 * 0.84, 3)}
    # The sign-off wants a cell to fail 30% short of a pulse width
    assert 0.7 * char.MARGIN_HIGH < 1


def test_stated_width_without_a_result_fails():
    ddff = flip_flop()
    results = constraint_results(ddff, "pulse:rise:CKD:0.12", 0.26e-9, 0.259e-9)
    del results["constraint:pulse:rise:CKD:1"]
    with pytest.raises(char.CharError, match=r"no result for the high pulse width of CKD \(pulse:rise:CKD:1\)"):
        char.stated_widths(results, ddff)


def test_setups_wait_for_a_width_searched_again(tmp_path):
    job = ddff_job(tmp_path)
    width = next(deck for deck in job.first() if any(search.key.startswith("pulse:rise:CKD") for search in deck.searches))
    again, = job.take(width, answer(width, **{"pulse:rise:CKD:0.12:others": "0"}), tmp_path / "log")
    assert [search.key for search in again.searches] == ["pulse:rise:CKD:0.12:others"]
    later = job.take(again, "CONSTRAINT pulse:rise:CKD:0.12:others 1.6E-10 1.59E-10\nBRACKET pulse:rise:CKD:0.12:others 1\n",
                     tmp_path / "log")
    assert later and all(search.key.startswith(("setup", "hold")) for deck in later for search in deck.searches)


def test_setup_without_widths_fails():
    ddff = flip_flop()
    constraint = next(constraint for constraint in char.constraints(ddff) if constraint.key == "setup:rise:D_T")
    with pytest.raises(char.CharError, match="needs the least high width"):
        char.searches(ddff, constraint, 1.8)


@pytest.mark.parametrize("old, new, words", [
    ('values("0.500000, 0.600000, 1.200000")', 'values("0.500000, 0.600000")', "is not one row of 3"),
    ('values("0.500000, 0.600000, 1.200000")', 'values("0.5, 0.6, 1.2", "1, 2, 3")', "is not one row of 3"),
    ('values("0.500000, 0.600000, 1.200000")', 'values("0.5, 0.6x, 1.2")', "'0.6x' is not a number"),
])
def test_garbled_width_table_fails(old, new, words):
    ddff = flip_flop()
    text = char.liberty(char.corners()[0], [ddff], {"ovr_ddff_1": fake_figures(ddff)})
    assert old in text
    with pytest.raises(char.CharError, match=words):
        char.constraint_tables(text.replace(old, new, 1), "ovr_ddff_1")


@pytest.mark.parametrize("change, words", [
    ({f"{SETUP}:others": "2"}, "2 is not a test result"),
    ({WINDOWED: "x"}, "'x' is not a number"),
])
def test_garbled_search_flags_fail(tmp_path, change, words):
    job = ddff_job(tmp_path)
    deck = deck_of(job, next(iter(change)).removesuffix(":others") if SETUP in next(iter(change)) else WINDOWED)
    with pytest.raises(char.CharError, match=words):
        job.take(deck, answer(deck, **change), tmp_path / "log")


@pytest.mark.parametrize("key, text, words", [
    (WINDOWED, f"BRACKET {WINDOWED}", f"no BRACKET {WINDOWED} line"),
    (SETUP, f"CHECKED {SETUP} width", f"no CHECKED {SETUP} width line"),
])
def test_missing_search_flag_fails(tmp_path, key, text, words):
    job = ddff_job(tmp_path)
    deck = deck_of(job, key)
    output = "".join(line + "\n" for line in answer(deck).splitlines() if not line.startswith(text))
    with pytest.raises(char.CharError, match=words):
        job.take(deck, output, tmp_path / "log")


def test_missing_search_result_fails(tmp_path):
    job = ddff_job(tmp_path)
    deck = deck_of(job, SETUP)
    with pytest.raises(char.CharError, match=rf"no result for the setup of a rise of D_T \({SETUP}\)"):
        job.take(deck, answer(deck, drop=(SETUP,)), tmp_path / "log")


@pytest.mark.parametrize("window, below, above, repeat", [(0, 0, 0, 0), (2, 1, 2, 2), (6, 31, 32, 6)])
def test_second_search_tests_the_ends_of_its_window(window, below, above, repeat):
    ddff = flip_flop()
    constraint = next(constraint for constraint in char.constraints(ddff) if constraint.key == "pulse:fall:CKD")
    bench = char._flip_flop_search(ddff, constraint, 1.8, 0)
    lines = char._bisection(char.Search("pulse:fall:CKD:low", constraint, bench, window))
    assert f"let below = $lo - {below} * width" in lines and f"let above = $hi + {above} * width" in lines
    # The upper end first, which must pass, then the lower, which must fail, before any bisection
    ends = [index for index, line in enumerate(lines) if line.startswith("let mid = $")]
    assert [lines[index] for index in ends] == ["let mid = $hi", "let mid = $lo"]
    assert lines.index("if $ends") > ends[1] and lines[lines.index("if $ends") + 1] == f"repeat {repeat}"
    assert char.Search("k", constraint, bench, window).steps == window + 2


def test_searches_bracket_within_a_picosecond():
    ddff = flip_flop()
    spans = {constraint.kind: (constraint.span[1] - constraint.span[0]) / 2 ** constraint.steps for constraint in char.constraints(ddff)}
    assert spans["recovery"] == spans["pulse"] == 0.8 / 2 ** 11
    assert spans["setup"] == spans["hold"] == 2.0 / 2 ** 12 < 0.0005


@pytest.mark.parametrize("where, inside", [("high_inside", True), ("high_end", False), ("low_end", False)])
def test_pulse_search_must_end_inside_its_range(where, inside):
    ddff = flip_flop()
    span, step = char.WIDTH_SEARCH, (char.WIDTH_SEARCH[1] - char.WIDTH_SEARCH[0]) / 2 ** char.WIDTH_STEPS
    passed, failed = {"high_inside": (span[1] - step, span[1] - 2 * step), "high_end": (span[1] - step / 2, span[1] - 1.5 * step),
                      "low_end": (span[0] + step, span[0] + step / 2)}[where]
    results = constraint_results(ddff, "pulse:fall:CKD:low", passed * 1e-9, failed * 1e-9)
    if inside:
        char.check_constraints(ddff, char.corners()[0], results)
    else:
        with pytest.raises(char.CharError, match=r"low pulse width of CKD \(pulse:fall:CKD:low\) lies outside"):
            char.check_constraints(ddff, char.corners()[0], results)


def table_job(tmp_path):
    """A job of ovr_dand2_1 whose selection chose the states of split_states."""
    dand2 = cell("ovr_dand2_1")
    job = char.Characterisation(dand2, char.corners()[0], ROOT / "cells" / "ovr_dand2_1.cdl", tmp_path)
    job.chosen = split_states(dand2)[0]
    job.runs = char.table_runs(dand2, job.chosen)
    return job


def run_output(runs, values):
    return "".join(f"RESULT {run.tag} " + " ".join(f"{key}={value}" for key, value in values.items()) + "\n" for run in runs)


def test_short_run_takes_the_standing_current_of_its_middle(tmp_path):
    job = table_job(tmp_path)
    short = [run for run in job.runs if not run.whole]
    assert len(short) == len(char.SLEWS) * len(char.LOADS) - 1
    middles = {char.run_tag(run.related, run.side, char.SLEWS[char.MIDDLE], char.LOADS[char.MIDDLE]) for run in short}
    job.results = {tag: {"il": -2e-13, "ilb": -3e-11} for tag in middles}
    job.take(char.Deck("tables1", "tables", [], 0, short), run_output(short, {"er": -1e-15}), tmp_path / "log")
    assert all(job.results[run.tag] == {"er": -1e-15, "il": -2e-13, "ilb": -3e-11} for run in short)


def test_short_run_without_its_middle_fails(tmp_path):
    job = table_job(tmp_path)
    short = [run for run in job.runs if not run.whole][:1]
    with pytest.raises(char.CharError, match=f"no standing current of {re.escape(short[0].tag)}"):
        job.take(char.Deck("tables1", "tables", [], 0, short), run_output(short, {"er": -1e-15}), tmp_path / "log")


def test_missing_run_of_a_table_deck_fails(tmp_path):
    job = table_job(tmp_path)
    runs = [run for run in job.runs if run.whole][:3]
    with pytest.raises(char.CharError, match="no result for"):
        job.take(char.Deck("tables1", "tables", [], 0, runs), run_output(runs[:2], {"il": 0, "ilb": 0}), tmp_path / "log")


@pytest.mark.parametrize("works, groups", [([10, 10], [[10, 10]]), ([10, 11], [[10], [11]]), ([25], [[25]]),
                                           ([5, 5, 5, 5, 5, 5], [[5, 5, 5], [5, 5, 5]])])
def test_decks_split_by_work(works, groups):
    assert char._split(works, lambda work: work, 20) == groups


def test_netlist_without_devices_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* nothing\n.subckt empty A Y VPWR VGND\n.ends\n")
    with pytest.raises(char.CharError, match="no devices"):
        char._devices(netlist)


def test_leakage_states_settle_in_large_steps_at_the_default_charge_tolerance():
    ddff = flip_flop()
    lines = char._settling_lines(ddff, char.leak_states(ddff)[:2], 1.8)
    assert lines[0] == "option chgtol=1e-14"
    assert [line for line in lines if line.startswith("tran ")] == ["tran 1p 0.01 0 0.0002"] * 2
    assert lines.count("destroy all") == 2


def test_tables_and_searches_take_their_own_charge_tolerance(tmp_path):
    job = ddff_job(tmp_path)
    for deck in job.first() + [char.Deck("tables1", "tables", [], 0)]:
        found = [line for line in job.text(deck).splitlines() if line.startswith("option chgtol=")]
        expected = {"select": [], "search": ["option chgtol=1e-16"], "tables": ["option chgtol=1e-16"],
                    "leakage": ["option chgtol=1e-14"]}[deck.kind]
        assert found == expected, deck.name
