"""Tour block checks"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import BUILD, built_file

HERE = Path(__file__).resolve().parent
SCRIPT = HERE / "cases" / "tour_checks.tcl"
CELLS = ("ovr_tap_2h", "ovr_dxor2_1")
OPENROAD = shutil.which("openroad")


@pytest.fixture(scope="module")
def lef():
    for name in ("ovr_dh", *CELLS):
        built_file("lef", name)
    return BUILD / "lef"


def run(lef, scenario, limit=None, sites=None):
    """Run one scenario in its own OpenROAD and return the exit status and output lines."""
    assert OPENROAD, "openroad is not on PATH"
    assert os.environ.get("FLOW_HOME"), "FLOW_HOME is not set"
    env = dict(
        os.environ,
        SCENARIO=scenario,
        SITE_LEF=str(lef / "ovr_dh.lef"),
        CELL_LEFS=" ".join(str(lef / f"{name}.lef") for name in CELLS),
    )
    if limit is not None:
        env["TAP_LIMIT"] = f"{limit:.2f}"
    if sites is not None:
        env["SITES"] = str(sites)
    result = subprocess.run(
        [OPENROAD, "-exit", "-no_init", str(SCRIPT)],
        env=env, capture_output=True, text=True, timeout=120,
    )
    lines = (result.stdout + result.stderr).splitlines()
    print(f"scenario {scenario}: exit {result.returncode}")
    assert f"Scenario {scenario}" in lines, "\n".join(lines[-20:])
    return result.returncode, lines


def starting(lines, prefix):
    return [line for line in lines if line.startswith(prefix)]


def error(lines):
    found = starting(lines, "Error:")
    assert len(found) == 1, "\n".join(lines[-20:])
    return found[0]


# Tap distance at the limit
WELLS = [("tap_nwell", "n-well", "substrate"), ("tap_substrate", "substrate", "n-well")]


@pytest.mark.parametrize("scenario, well, other", WELLS)
def test_tap_distance_at_limit_passes(lef, scenario, well, other):
    status, lines = run(lef, scenario, limit=13.34)
    assert status == 0, "\n".join(lines[-20:])
    assert f"Tap check: worst {well} distance 13.34 um (left), limit 13.34 um" in lines
    assert f"Tap check: worst {other} distance 4.60 um (left), limit 13.34 um" in lines
    assert "Tap check passed for 1 cells" in lines


@pytest.mark.parametrize("scenario, well, other", WELLS)
def test_tap_distance_past_limit_fails(lef, scenario, well, other):
    status, lines = run(lef, scenario, limit=13.33)
    assert status == 1
    assert starting(lines, "Tap check: left lies") == [f"Tap check: left lies 13.34 um from a {well} tap"]
    assert f"Tap check: worst {well} distance 13.34 um (left), limit 13.33 um" in lines
    assert "tap check failed: 1 cell wells too far from a tap" in error(lines)


# Worst cell in either creation order
@pytest.mark.parametrize("scenario, order", [
    ("tap_near_first", "left middle right near far"),
    ("tap_far_first", "left middle right far near"),
])
def test_tap_distance_reports_farther_cell(lef, scenario, order):
    status, lines = run(lef, scenario)
    assert status == 0, "\n".join(lines[-20:])
    assert f"Cells in order: {order}" in lines
    for well in ("n-well", "substrate"):
        assert f"Tap check: worst {well} distance 10.12 um (far), limit 14.00 um" in lines
    assert "Tap check passed for 2 cells" in lines


# Tap check refusals
@pytest.mark.parametrize("scenario, message", [
    ("tap_none", "tap check: found 0 tapped rail lines and 1 cells"),
    ("tap_only", "tap check: found 3 tapped rail lines and 0 cells"),
    ("tap_unplaced", "tap check: right is not placed"),
])
def test_tap_distance_refuses(lef, scenario, message):
    status, lines = run(lef, scenario)
    assert status == 1
    assert message in error(lines)


# Followpins
def test_power_grid_passes_rail_check(lef):
    status, lines = run(lef, "rails_grid")
    assert status == 0, "\n".join(lines[-20:])
    before = sorted(line.split(":", 1)[1] for line in starting(lines, "Rows before:"))
    after = sorted(line.split(":", 1)[1] for line in starting(lines, "Rows after:"))
    assert len(before) == 3
    assert after == before
    assert ("Rail check passed: 7 met1 followpins on 7 boundaries, "
            "VGND on y = 5.44k and VPWR on y = 2.72 + 5.44k um") in lines


def test_pdngen_with_double_rows_fails_rail_check(lef):
    status, lines = run(lef, "rails_r13")
    assert status == 1
    wrong = starting(lines, "Rail check: VPWR followpin")
    assert sorted(wrong) == [
        "Rail check: VPWR followpin at y = 16.32 um from the first row is on the wrong boundary",
        "Rail check: VPWR followpin at y = 5.44 um from the first row is on the wrong boundary",
    ]
    assert "Rail check: followpins cover 5 of 7 row boundaries" in lines
    assert "rail check failed" in error(lines)


def test_stray_followpin_fails_rail_check(lef):
    status, lines = run(lef, "rails_stray")
    assert "Moved VGND followpin from y = 5.44 to 21.76 um from the first row" in lines
    assert status == 1, "a followpin above the top row was counted for the boundary it left"
    assert "rail check failed" in error(lines)


def test_missing_grid_fails_rail_check(lef):
    status, lines = run(lef, "rails_none")
    assert status == 1
    assert "Rail check: followpins cover 0 of 7 row boundaries" in lines
    assert "rail check failed: 1 faults in 0 met1 followpins" in error(lines)


# Cell supply pins
def test_placed_cells_pass_cell_rail_check(lef):
    status, lines = run(lef, "cell_rails_placed")
    assert status == 0, "\n".join(lines[-20:])
    assert "Rail check passed: 12 supply pin shapes of 4 cells sit on their own rails" in lines


def test_raised_cell_fails_cell_rail_check(lef):
    status, lines = run(lef, "cell_rails_raised")
    assert status == 1
    assert sorted(starting(lines, "Rail check: ")) == [
        "Rail check: right/VGND lies at y = 13.6 um, off its rail",
        "Rail check: right/VGND lies at y = 8.16 um, off its rail",
        "Rail check: right/VPWR lies at y = 10.88 um, off its rail",
    ]
    assert "cell rail check failed: 3 faults in 12 supply pin shapes" in error(lines)


# Rows outside the double-height rows
def test_even_rows_leave_no_row_outside(lef):
    status, lines = run(lef, "rows_even")
    assert status == 0, "\n".join(lines[-20:])
    assert "Row check: 6 unithd rows, 3 ovr_dh rows" in lines
    assert "Row check: 0 unithd rows outside the ovr_dh rows" in lines


def test_odd_rows_with_kit_taps_pass_rail_and_tap_checks(lef):
    status, lines = run(lef, "rows_odd_tapped")
    assert status == 0, "\n".join(lines[-20:])
    assert "Row check: 7 unithd rows, 3 ovr_dh rows" in lines
    assert "Row check: 1 unithd rows outside the ovr_dh rows: ROW_9 (y = 21.76 um)" in lines
    assert "Placed 3 sky130_fd_sc_hd__tapvpwrvgnd_1 taps in 1 unithd rows" in lines
    assert ("Rail check passed: 8 met1 followpins on 8 boundaries, "
            "VGND on y = 5.44k and VPWR on y = 2.72 + 5.44k um") in lines
    assert "Rail check passed: 216 supply pin shapes of 103 cells sit on their own rails" in lines
    assert "Tap check: worst n-well distance 13.80 um (FILLER_6_25), limit 14.00 um" in lines
    assert "Tap check passed for 91 cells" in lines


def test_odd_rows_without_kit_taps_fail_tap_check(lef):
    status, lines = run(lef, "rows_odd_untapped")
    assert status == 1
    far = starting(lines, "Tap check: FILLER_")
    print(f"{len(far)} fillers too far from a tap")
    assert len(far) == 13
    assert all(line.startswith("Tap check: FILLER_6_") and line.endswith(" inf um from a n-well tap") for line in far)
    assert "tap check failed: 13 cell wells too far from a tap" in error(lines)


def test_odd_rows_refused_without_a_fitting_tap(lef):
    status, lines = run(lef, "rows_odd_refused")
    assert status == 1
    assert starting(lines, "Placed ") == ["Placed 9 ovr_tap_2h taps in 3 ovr_dh rows"]
    assert ("floorplan refused: rows ROW_9 (y = 21.76 um) hold no double-height row and cannot be tapped, "
            "as ovr_tap_2h is 5.44 um high and ROW_9 2.72 um") in error(lines)


def test_double_row_on_vpwr_boundary_refused(lef):
    status, lines = run(lef, "rows_vpwr")
    assert status == 1
    assert ("floorplan refused: ovr_dh rows ROW_2 (y = 19.04 um) "
            "do not sit on two unithd rows above a VGND boundary") in error(lines)


# Power straps
KIT_PITCH = 27.14
STRAP = 1.6
MET4_SPACING = 0.3


@pytest.mark.parametrize("sites, pairs", [(14, 1), (55, 1), (59, 1), (60, 2), (100, 2), (130, 3)])
def test_straps_fit_the_core(lef, sites, pairs):
    status, lines = run(lef, "straps", sites=sites)
    assert status == 0, "\n".join(lines[-20:])
    core = float(starting(lines, "Core: ")[0].split()[1])
    straps = sorted((float(low), float(high), net) for net, low, high in
                    (line.split()[1:] for line in starting(lines, "Strap: ")))
    print(f"{sites} sites, core {core:.2f} um: {straps}")
    nets = [net for _, _, net in straps]
    assert nets.count("VPWR") == nets.count("VGND") == pairs
    assert all(left != right for left, right in zip(nets, nets[1:]))
    assert all(0 <= low and high <= core and high - low == pytest.approx(STRAP) for low, high, _ in straps)
    assert all(right[0] - left[1] >= MET4_SPACING for left, right in zip(straps, straps[1:]))
    centres = [(low + high) / 2 for low, high, net in straps if net == "VGND"]
    assert all(b - a <= KIT_PITCH for a, b in zip(centres, centres[1:]))
    assert len(starting(lines, "Rail check passed: 7 met1 followpins on 7 boundaries")) == 1


def test_core_too_narrow_for_straps_refused(lef):
    status, lines = run(lef, "straps", sites=13)
    assert status == 1
    assert not starting(lines, "Strap: ")
    assert ("floorplan refused: core width 5.98 um leaves no room "
            "for a VPWR and a VGND met4 strap of 1.60 um") in error(lines)


# Signal nets
def test_routed_nets_pass_signal_check(lef):
    status, lines = run(lef, "signal_clean")
    assert status == 0, "\n".join(lines[-20:])
    assert "Signal nets: 10 routed, none on a kit cell" in lines


def test_kit_cell_fails_signal_check(lef):
    status, lines = run(lef, "signal_kit")
    assert status == 1
    assert sorted(starting(lines, "Net ")) == [
        "Net k_t reaches kit cell kit",
        "Net s_t reaches kit cell kit",
    ]
    assert "signal net check failed: 2 faults in 11 nets" in error(lines)


def test_unrouted_nets_fail_signal_check(lef):
    status, lines = run(lef, "signal_unrouted")
    assert status == 1
    assert len(starting(lines, "Net ")) == 10
    assert all(line.endswith(" has no wire") for line in starting(lines, "Net "))
    assert "signal net check failed: 10 faults in 10 nets" in error(lines)
