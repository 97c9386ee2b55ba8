"""Datasheet against the kit cells"""

import re
from collections import Counter
from itertools import product
from pathlib import Path

import pytest

from ovrail import char, datasheet

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
KIT_PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
DKIT_PORTS = ["A_T", "A_F", "B_T", "B_F", "Y_T", "Y_F", "VPWR", "VGND", "VPB", "VNB"]


def and2_results(a_delay=100e-12, b_delay=120e-12, energy=5e-15, vdd=1.8):
    """Parsed results of a kit and2_1 deck, with the same energy in every cycle (J)."""
    results = {"A:B1": {"dr_x": a_delay, "df_x": 90e-12}, "B:A1": {"dr_x": b_delay, "df_x": 90e-12}}
    results["energy"] = {}
    for number in range(16):
        results["energy"][f"e{number}"] = -energy / vdd
        results["energy"][f"b{number}"] = 0.0
    return results


# Cell functions and stimulus
def test_dand2_rails_are_the_model_minterms():
    cell = datasheet.cell_view("ovr_dand2_1", DKIT_PORTS)
    for levels in product((0, 1), repeat=4):
        a_t, a_f, b_t, b_f = levels
        assert cell.tables["Y_T"][levels] == (a_t & b_t)
        assert cell.tables["Y_F"][levels] == ((a_f & b_f) | (a_f & b_t) | (a_t & b_f))


def test_kit_xor2_has_both_unate_arcs():
    cell = datasheet.cell_view("sky130_fd_sc_hd__xor2_1", KIT_PORTS)
    senses = {(arc.related, arc.side[next(iter(arc.side))], arc.positive) for arc in cell.arcs()}
    assert senses == {("A", 0, True), ("A", 1, False), ("B", 0, True), ("B", 1, False)}


def test_de_bruijn_visits_every_ordered_pair_once():
    values = datasheet.de_bruijn(4, 2)
    pairs = Counter(zip(values, values[1:] + values[:1]))
    print(f"sequence {values}")
    assert len(values) == 16 and set(pairs) == set(product(range(4), repeat=2))
    assert set(pairs.values()) == {1}


def test_kit_sequence_has_one_cycle_a_pair():
    cell = datasheet.cell_view("sky130_fd_sc_hd__and2_1", KIT_PORTS)
    assert len(datasheet.kit_sequence(cell, 1.8).windows) == 16


def test_tel_cycle_raises_the_first_rail_of_each_value():
    cell = datasheet.cell_view("ovr_dand2_1", DKIT_PORTS)
    cycles = datasheet.tel_cycles(cell, 1.8)
    for (a, b), (begin, _) in zip(product((0, 1), repeat=2), cycles.windows):
        when = begin + datasheet.RAMP + 0.01
        levels = {rail: [volts for t, volts in points if t <= when][-1] for rail, points in cycles.points.items()}
        first = {"A_T" if a else "A_F", "B_T" if b else "B_F"}
        assert {rail for rail, volts in levels.items() if volts == 1.8} == first


# Results from a deck
def test_slowest_edge_is_kept_in_either_order():
    cell = datasheet.cell_view("sky130_fd_sc_hd__and2_1", KIT_PORTS)
    slow_b = datasheet.collect(cell, 1.8, and2_results(100e-12, 120e-12), "case")
    slow_a = datasheet.collect(cell, 1.8, and2_results(120e-12, 100e-12), "case")
    assert slow_b.delay[:2] == (pytest.approx(120.0), "B rise to X rise, A=1")
    assert slow_a.delay[:2] == (pytest.approx(120.0), "A rise to X rise, B=1")


@pytest.mark.parametrize("energy, passes", [(1e-21, True), (-1e-21, False)])
def test_energy_must_be_positive(energy, passes):
    cell = datasheet.cell_view("sky130_fd_sc_hd__and2_1", KIT_PORTS)
    results = and2_results(energy=energy)
    if passes:
        assert datasheet.collect(cell, 1.8, results, "case").energy == pytest.approx(energy * 1e15)
    else:
        with pytest.raises(datasheet.DatasheetError, match="is not positive"):
            datasheet.collect(cell, 1.8, results, "case")


def test_missing_measurement_fails():
    cell = datasheet.cell_view("sky130_fd_sc_hd__and2_1", KIT_PORTS)
    results = and2_results()
    del results["A:B1"]["df_x"]
    with pytest.raises(datasheet.DatasheetError, match="no result for A:B1 df_x"):
        datasheet.collect(cell, 1.8, results, "case")


@pytest.mark.parametrize("line, words", [
    ("RESULT energy e0=-1.2.3e-15 b0=0", "is not a number"),
    ("RESULT energy e0= b0=0", "has no measurement e0"),
    ("RESULT energy e0 -1e-15", "garbled result"),
    ("RESULT energy", "garbled result line"),
])
def test_garbled_measurement_line_fails(line, words):
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.parse_results(f"some output\n{line}\n", "case.log")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing extracted netlist"):
        datasheet.read_cell("ovr_dand2_1", tmp_path / "absent.spice")


def test_failed_simulation_fails(tmp_path):
    deck = "* broken deck\n.include /nonexistent/models.spice\nv1 a 0 1\nr1 a 0 1k\n.end\n"
    with pytest.raises(datasheet.DatasheetError, match="ngspice failed"):
        datasheet.ngspice(tmp_path, "broken.sp", deck)


# Areas and ratios
def test_area_of_a_macro():
    text = (CASES / "datasheet_small.lef").read_text()
    assert datasheet.lef_area(text, "small_1", "case") == pytest.approx(0.46 * 2.72)
    assert datasheet.lef_area(text, "small_10", "case") == pytest.approx(4.6 * 2.72)


@pytest.mark.parametrize("macro, words", [
    ("small_2", "no MACRO small_2"),
    ("no_size", "has no SIZE"),
    ("bad_size", "has SIZE 0.46x BY 2.720"),
])
def test_bad_macro_fails(macro, words):
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.lef_area((CASES / "datasheet_small.lef").read_text(), macro, "case")


def test_ratio_needs_a_kit_figure():
    assert datasheet.ratio(72.5696, 6.256, "area") == pytest.approx(11.6)
    with pytest.raises(datasheet.DatasheetError, match="no ratio"):
        datasheet.ratio(1.0, 0.0, "energy")


# Energy per cycle against an estimate from Liberty
def liberty_estimate(text, cell, vdd):
    """One TEL cycle of a dual-rail cell from its Liberty tables (fJ).

    Counted: each output rail charges its load once (C vdd^2 from VPWR), the rise
    and fall energy of one arc of each output rail (A_T to Y_T, A_F to Y_F), and the
    rise and fall energy of every input rail, each of which rises and falls once.
    """
    body = text[text.index(f'cell ("{cell}")'):]
    body = body[:body.find('\n  cell (', 1) if '\n  cell (' in body[1:] else len(body)]
    pins = dict(re.findall(r'pin \("(\w+)"\) \{(.*?)\n    \}', body, re.DOTALL))
    middle = char.MIDDLE
    load = 2 * char.LOADS[middle] * vdd ** 2
    arcs = 0.0
    for output, related in (("Y_T", "A_T"), ("Y_F", "A_F")):
        group = re.search(rf'related_pin : "{related}";(.*?)\n      \}}', pins[output], re.DOTALL).group(1)
        for key in ("rise_power", "fall_power"):
            values = re.search(rf"{key} .*?values\((.*?)\);", group, re.DOTALL).group(1)
            rows = [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]+)"', values)]
            arcs += rows[middle][middle]
    inputs = sum(float(value) for pin in ("A_T", "A_F", "B_T", "B_F")
                 for value in re.findall(r'values\("([-\d.]+)"\)', pins[pin]))
    print(f"estimate: load {load * 1e3:.2f} fJ, output arcs {arcs * 1e3:.2f} fJ, input rails {inputs * 1e3:.2f} fJ")
    return (load + arcs + inputs) * 1e3


def test_dand2_energy_per_cycle_against_liberty(tmp_path):
    corner = next(corner for corner in char.corners() if corner.name == "tt_025C_1v80")
    netlist = ROOT / "build" / "extracted" / "ovr_dand2_1.spice"
    cell = datasheet.read_cell("ovr_dand2_1", netlist)
    simulated = datasheet.measure(cell, corner, netlist, tmp_path, delays=False)
    estimate = liberty_estimate((ROOT / "lib" / "ovrail__tt_025C_1v80.lib").read_text(), "ovr_dand2_1", corner.vdd)
    print(f"ovr_dand2_1 at tt: simulated {simulated.energy:.1f} fJ a cycle "
          f"({', '.join(f'{e:.1f}' for e in simulated.energies)}), estimate {estimate:.1f} fJ")
    assert simulated.energy == pytest.approx(estimate, rel=0.25)


# The flip-flop against dfrtp_1
def test_ddff_is_compared_with_dfrtp():
    assert ("ovr_ddff_1", "sky130_fd_sc_hd__dfrtp_1") in datasheet.PAIRS


def test_ddff_stopped_rows_name_states_without_clock():
    ours = [("S=0 CK=0", 0, 10.0e-12), ("S=1 CK=0", 0, 10.1e-12), ("S=0 after reset CK=0", 0, 10.0e-12),
            ("S=0 CK=1", 1, 9.0e-12), ("S=1 CK=1", 1, 9.0e-12), ("S=0 after reset CK=1", 1, 9.0e-12)]
    kit = [(f"D={d} Q={q} CLK={clock}", clock, (1 + q + d + 2 * clock) * 1e-12)
           for clock in (0, 1) for q, d in product((0, 1), repeat=2)]
    found = {"ovr_ddff_1": ours, "sky130_fd_sc_hd__dfrtp_1": kit}
    low, high = datasheet._stopped_rows("ovr_ddff_1", "sky130_fd_sc_hd__dfrtp_1", found)
    print(low, high, sep="\n")
    assert "| S=0 10.000, S=1 10.100, S=0 after reset 10.000 | 0.9967 |" in low
    assert "| D=0 Q=0 1.000, D=1 Q=0 2.000, D=0 Q=1 2.000, D=1 Q=1 3.000 | 100.0 |" in low
    assert "CLK=" not in low + high and "CK=" not in low + high
    assert "| 0.0000 | sky130_fd_sc_hd__dfrtp_1 |" in high and "| 50.0 | 0.00e+00 |" in high


def invalid_found(problems=(), second=()):
    """Two results of D = (1, 1), over a stored 0 and a stored 1 (seconds)."""
    return [(0, {"Q_T": 119.4e-12, "Q_F": 119.5e-12}, 0.1e-12, list(problems)),
            (1, {"Q_T": 119.4e-12, "Q_F": 719.0e-12}, 599.6e-12, list(second))]


def test_invalid_rows_state_the_result():
    rows = datasheet._invalid_rows("ovr_ddff_1", "tt_025C_1v80", invalid_found(), 0, 119.3e-12)
    print(*rows, sep="\n")
    assert rows[0] == ("| tt_025C_1v80 | 0 | (1, 1), both rails rise in evaluation | 119.4 | 119.5 | 0.1 | 119.3 "
                       "| 0 |")


def test_invalid_rows_state_a_wrong_result():
    late = "Q_F crossed vdd/2 119.0 ps after CKD, not in evaluation"
    rows = datasheet._invalid_rows("ovr_ddff_1", "ss_100C_1v60", invalid_found(second=[late]), 0, 180.0e-12)
    print(*rows, sep="\n")
    assert "| (1, 1), both rails rise in evaluation |" in rows[0]
    assert f"| not as the model: {late} | 119.4 | 719.0 | 599.6 |" in rows[1]


@pytest.mark.parametrize("found, delay, words", [
    ([], 119.3e-12, "no result for D = \\(1, 1\\)"),
    (invalid_found(), None, "no CK to Q_T delay"),
])
def test_invalid_rows_need_the_bench_results(found, delay, words):
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet._invalid_rows("ovr_ddff_1", "tt_025C_1v80", found, 0, delay)


def test_invalid_code_without_a_netlist_fails(tmp_path):
    corner = char.corners()[0]
    with pytest.raises(datasheet.DatasheetError, match="ovr_ddff_1 at tt_025C_1v80: .*no such netlist"):
        datasheet.invalid_code(("ovr_ddff_1", corner, tmp_path, tmp_path / "work"))


def test_datasheet_states_the_invalid_code_and_extracts_dfrtp():
    corners = char.corners()
    areas = {name: 1.0 for pair in datasheet.PAIRS for name in pair}
    text = datasheet.markdown(corners, areas, {}, [], [], "today",
                              [("ovr_ddff_1", corner.name, invalid_found(), 0, 119.3e-12) for corner in corners])
    assert "## Invalid code at ovr_ddff_1" in text
    assert text.count("| (1, 1), both rails rise in evaluation |") == 4
    assert "ovr_ddff_1 sky130_fd_sc_hd__dfrtp_1" in text
