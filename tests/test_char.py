"""Liberty characterisation"""

import re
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
@pytest.mark.parametrize("name", ["ovr_dand2_1", "ovr_dxor2_1"])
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


def constraint_results(setup_pass, setup_fail):
    results = {f"constraint:{kind}_{direction}": {"pass": 0.1e-9, "fail": 0.09e-9}
               for kind, direction in char.CONSTRAINTS}
    results["constraint:setup_rise"] = {"pass": setup_pass, "fail": setup_fail}
    return results


@pytest.mark.parametrize("passed, failed, inside", [
    (0.2e-9, 0.1998e-9, True),
    (char.SEARCH[1] * 1e-9, (char.SEARCH[1] - 0.0002) * 1e-9, False),
    ((char.SEARCH[0] + 0.0002) * 1e-9, char.SEARCH[0] * 1e-9, False),
])
def test_constraint_search_must_end_inside_its_range(passed, failed, inside):
    conv = cell("ovr_conv_1")
    results = constraint_results(passed, failed)
    if inside:
        char.check_constraints(conv, char.corners()[0], results)
    else:
        with pytest.raises(char.CharError, match="setup of a rise of D lies outside"):
            char.check_constraints(conv, char.corners()[0], results)


def test_constraint_groups_are_not_delays():
    text = (CASES / "char_small.lib").read_text().replace(
        '    pin ("A_T") {\n      direction : input;\n',
        '    pin ("A_T") {\n      direction : input;\n      timing () {\n        related_pin : "CK";\n'
        '        timing_type : setup_rising;\n      }\n')
    assert char.delays(text, "small_1") == {("A_T", "Y_T"): (0.32, 0.42)}
