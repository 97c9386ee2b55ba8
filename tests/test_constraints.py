"""Flip-flop constraint bench"""

from pathlib import Path

import pytest

from ovrail.benches import constraints

CASES = Path(__file__).resolve().parent / "cases"
LIBERTY = CASES / "constraints_ddff.lib"


def judged(found, liberty, kind="setup"):
    check = constraints.Check(kind, "D_T", 0.12, 1.0, liberty)
    check.found, check.failed = found, found - 0.0005
    return check


# The bar: 5% of the simulated time, or 2 ps
@pytest.mark.parametrize("liberty, miss", [(0.2 - 0.0101, True), (0.2 - 0.0099, False), (0.2 + 0.0101, True),
                                           (0.2 + 0.0099, False)])
def test_bar_of_five_percent(liberty, miss):
    assert judged(0.2, liberty).miss is miss


@pytest.mark.parametrize("liberty, miss", [(0.01 - 0.0021, True), (0.01 - 0.0019, False), (-0.01 + 0.0021, True)])
def test_bar_of_two_ps(liberty, miss):
    found = 0.01 if liberty > 0 else -0.01
    assert judged(found, liberty).miss is miss


def test_boundary_at_the_end_of_the_span_is_a_miss():
    above = judged(0.2 + constraints.SPAN, 0.2)
    below = constraints.Check("hold", "D_F", 1.0, 2.4, -0.2, found=-0.2 - constraints.SPAN + 0.0005,
                              failed=-0.2 - constraints.SPAN)
    assert not above.inside and above.miss
    assert not below.inside and below.miss
    misses, worst = constraints.summary([above, below])
    assert misses == 2 and worst is None


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_takes_the_largest_share_in_either_order(order):
    checks = [judged(0.2, 0.2 - 0.005), judged(0.1, 0.1 + 0.004)]
    checks[1].pin = "D_F"
    misses, worst = constraints.summary([checks[index] for index in order])
    assert misses == 0
    assert worst == pytest.approx(0.8)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_hold_is_judged_by_its_latest_width(order):
    long, least = judged(-0.21, -0.2, "hold"), judged(-0.195, -0.2, "hold")
    long.high, least.high = constraints.HOLD_HIGH, 0.6
    assert constraints.latest([(long, least)[index] for index in order]) == [least]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_constraint_is_judged_by_its_latest_history(order):
    full, held = judged(0.2, 0.21), judged(0.215, 0.21)
    held.held = True
    checks = [(full, held)[index] for index in order]
    assert constraints.latest(checks) == [held]
    assert constraints.summary(checks) == (0, pytest.approx(0.005 / (0.05 * 0.215)))


def test_held_history_keeps_the_moving_rail_low_in_the_first_cycle():
    full = constraints.Check("setup", "D_T", 0.12, 2.0, 0.2)
    held = constraints.Check("setup", "D_T", 0.12, 2.0, 0.2, held=True)
    t2 = constraints.schedule(full).t2
    for check, risen in ((full, True), (held, False)):
        fixed, before, _, _ = constraints.waves(check, 1.8)
        assert max(volts for time, volts in before if time < t2 - 1.5) == (1.8 if risen else 0.0)
        # The other rail stores the starting code either way
        assert max(volts for time, volts in fixed["D_F"] if time < t2 - 1.5) == 1.8


def test_check_without_a_result_fails():
    with pytest.raises(constraints.BenchError, match="no result"):
        constraints.summary([judged(0.2, 0.2), constraints.Check("setup", "D_T", 0.12, 1.0, 0.2)])


# Codes and stimulus
def test_capture_overturns_the_stored_code():
    setup = constraints.Check("setup", "D_T", 0.12, 1.0, 0.2)
    hold = constraints.Check("hold", "D_T", 0.12, 2.4, -0.2)
    assert setup.wanted == (1, 0) and setup.start == (0, 1)
    assert hold.wanted == (0, 1) and hold.start == (1, 0)


@pytest.mark.parametrize("kind, pin, liberty, high", [
    ("setup", "D_T", 0.6, 0.45), ("setup", "D_F", -0.1, 1.0), ("hold", "D_T", -0.3, 2.4), ("hold", "D_F", 0.2, 2.4)])
@pytest.mark.parametrize("slew", constraints.SLEWS)
def test_edges_keep_their_order_over_the_whole_span(kind, pin, liberty, high, slew):
    check = constraints.Check(kind, pin, slew, high, liberty)
    fixed, before, after, stop = constraints.waves(check, 1.8)
    plan = constraints.schedule(check)
    for points in [*fixed.values(), before, after]:
        times = [time for time, _ in points]
        assert times == sorted(times) and times[-1] <= stop
    # The moving rail's edge fits between its earlier edges and its fall at every end of the span
    sign = -1 if kind == "setup" else 1
    for mid in (liberty - constraints.SPAN, liberty + constraints.SPAN):
        start = plan.t2 + sign * mid - check.ramp / 2
        assert before[-1][0] < start and start + check.ramp < after[0][0]
    # Q is read with CK high in the third cycle
    assert plan.t3 - constraints.READ > plan.t3 - constraints.LEAD - 2 * check.ramp + check.ramp / 2


# Liberty
def test_checks_come_from_the_liberty():
    checks = constraints.read_checks(LIBERTY.read_text(), "tt_025C_1v80")
    assert [(check.kind, check.pin, check.slew, check.held) for check in checks] == [
        (kind, pin, slew, held) for kind in ("setup", "hold") for pin in ("D_T", "D_F") for slew in constraints.SLEWS
        for held in (False, kind == "setup")]
    found = {(check.kind, check.pin, check.slew, round(check.high, 3)): check.liberty for check in checks}
    # Equal slews on both pins: the diagonal of each rise table, and the least CKD high width at that slew
    assert found["setup", "D_T", 0.12, 0.6] == pytest.approx(0.31)
    assert found["setup", "D_F", 1.0, 1.2] == pytest.approx(0.47)
    assert found["hold", "D_T", 1.0, constraints.HOLD_HIGH] == found["hold", "D_T", 1.0, 1.2] == pytest.approx(-0.08)


@pytest.mark.parametrize("old, new, words", [
    ("timing_type : min_pulse_width", "timing_type : combinational", "no least high width"),
    ("timing_type : hold_rising", "timing_type : hold_falling", "no hold of a rising D_T"),
    ('"0.300000, 0.310000, 0.320000"', '"0.300000, 0.31x, 0.320000"', "'0.31x' is not a number"),
    ('"0.300000, 0.310000, 0.320000"', '"0.300000, 0.310000"', "is not 3 by 3"),
])
def test_garbled_liberty_fails(old, new, words):
    text = LIBERTY.read_text()
    assert old in text
    with pytest.raises(constraints.BenchError, match=words):
        constraints.read_checks(text.replace(old, new, 1), "tt_025C_1v80")


# Results and inputs
def output(lines):
    return "".join(line + "\n" for line in lines)


def test_results_are_read_in_ns():
    checks = [judged(0.2, 0.2), judged(0.2, 0.2)]
    constraints.parse(output(["CHECK 1 2.5E-10 2.49E-10", "x", "CHECK 0 -1E-10 -1.01E-10"]), checks)
    assert checks[0].found == pytest.approx(-0.1) and checks[1].failed == pytest.approx(0.249)


@pytest.mark.parametrize("lines, words", [
    (["CHECK 0 1E-10 0.9E-10"], "no result for setup"),
    (["CHECK 0 1E-10 x", "CHECK 1 1E-10 0.9E-10"], "cannot read"),
    (["CHECK 0 1E-10", "CHECK 1 1E-10 0.9E-10"], "cannot read"),
    (["CHECK 0 1E-10 0.9E-10", "CHECK 0 1E-10 0.9E-10"], "already read"),
    (["CHECK 0 1E-10 0.9E-10", "CHECK 2 1E-10 0.9E-10"], "names no check"),
])
def test_missing_or_garbled_result_fails(lines, words):
    with pytest.raises(constraints.BenchError, match=words):
        constraints.parse(output(lines), [judged(0.2, 0.2), judged(0.2, 0.2)])


@pytest.mark.parametrize("missing, words", [("header", "model header"), ("netlist", "netlist"), ("liberty", "Liberty file")])
def test_missing_input_fails(tmp_path, missing, words):
    files = {name: tmp_path / f"{name}.txt" for name in ("header", "netlist", "liberty")}
    for name, path in files.items():
        if name != missing:
            path.write_text("* stand-in\n")
    with pytest.raises(constraints.BenchError, match=f"no such {words}"):
        constraints.run(files["netlist"], files["header"], tmp_path / "run", 1.8, "tt_025C_1v80", files["liberty"])


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt ovr_dand2_1 A_T A_F B_T B_F Y_T Y_F VPWR VGND VPB VNB\n.ends\n")
    (tmp_path / "header.spice").write_text("* header\n")
    with pytest.raises(constraints.BenchError, match="no subcircuit ovr_ddff_1"):
        constraints.run(netlist, tmp_path / "header.spice", tmp_path / "run", 1.8, "tt_025C_1v80", LIBERTY)


def test_unset_inputs_stop_the_bench(monkeypatch, capsys):
    for variable in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(variable, raising=False)
    assert constraints.main([]) == 2
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err
