"""Tour block floorplans"""

import os
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from conftest import BUILD, built_file

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "blocks" / "tour" / "flow.tcl"
CELLS = ("ovr_tap_2h", "ovr_dxor2_1", "ovr_dand2_1", "ovr_conv_1", "ovr_ddff_1")
OPENROAD = shutil.which("openroad")
KIT_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"

# Ten double-height rows and one hd row of 55 sites, 25.3 um wide
NARROW_DIE = "0 0 34.5 68.0"
NARROW_CORE = "4.6 5.44 29.9 62.56"


@pytest.fixture(scope="module")
def lef():
    for name in ("ovr_dh", *CELLS):
        built_file("lef", name)
    return BUILD / "lef"


def flow(lef, run_dir, die="", core="", stop_after=""):
    """Run flow.tcl on a floorplan in its own folder and return the exit status and output lines."""
    assert OPENROAD, "openroad is not on PATH"
    assert os.environ.get("FLOW_HOME"), "FLOW_HOME is not set"
    run_dir.mkdir(parents=True, exist_ok=True)
    env = dict(
        os.environ,
        RUN_DIR=str(run_dir),
        SITE_LEF=str(lef / "ovr_dh.lef"),
        CELL_LEFS=" ".join(str(lef / f"{name}.lef") for name in CELLS),
        DIE_AREA=die,
        CORE_AREA=core,
        STOP_AFTER=stop_after,
    )
    print(f"flow: die {die or 'default'}, core {core or 'default'}, stop after {stop_after or 'routing'}, in {run_dir}")
    start = time.monotonic()
    result = subprocess.run(
        [OPENROAD, "-exit", "-no_init", "-threads", str(os.cpu_count() or 1), str(FLOW)],
        env=env, capture_output=True, text=True, timeout=600,
    )
    lines = (result.stdout + result.stderr).splitlines()
    (run_dir / "flow.log").write_text("\n".join(lines) + "\n")
    print(f"flow: exit {result.returncode} after {time.monotonic() - start:.0f} s")
    for line in lines:
        if line.startswith(("== ", "Row check", "Placed ", "Power grid", "Placement density", "Rail check",
                            "Tap check: worst", "Detailed routing left", "Error")):
            print(line)
    return result.returncode, lines


def starting(lines, prefix):
    return [line for line in lines if line.startswith(prefix)]


def density(lines):
    """The placement density and the utilisation that the flow printed."""
    found = starting(lines, "Placement density ")
    assert len(found) == 1, "\n".join(lines[-20:])
    words = found[0].split()
    return float(words[2]), float(words[5])


def assert_tap_checks(lines, runs):
    """Every tap check passed, with both wells within the limit."""
    assert len(starting(lines, "Tap check passed for ")) == runs
    worst = starting(lines, "Tap check: worst ")
    assert len(worst) == 2 * runs
    for line in worst:
        assert float(line.split()[5]) <= 14.0, line
        assert line.endswith("limit 14.00 um")


# The routed run takes under a minute, so it runs in full, detailed routing included
@pytest.fixture(scope="module")
def narrow(lef, tmp_path_factory):
    return flow(lef, tmp_path_factory.mktemp("tour_narrow"), NARROW_DIE, NARROW_CORE)


def test_narrow_floorplan_taps_the_odd_row(narrow):
    status, lines = narrow
    assert status == 0, "\n".join(lines[-20:])
    assert "Row check: 21 unithd rows, 10 ovr_dh rows" in lines
    assert "Row check: 1 unithd rows outside the ovr_dh rows: ROW_30 (y = 59.84 um)" in lines
    assert "Placed 20 ovr_tap_2h taps in 10 ovr_dh rows" in lines
    assert f"Placed 2 {KIT_TAP} taps in 1 unithd rows" in lines
    assert f"Cells: {KIT_TAP}    2" in lines


def test_narrow_floorplan_fits_one_strap_pair(narrow):
    status, lines = narrow
    assert status == 0, "\n".join(lines[-20:])
    assert ("Power grid: 1 VPWR and 1 VGND met4 straps of 1.60 um, "
            "pitch 25.30 um and offset 6.325 um in a core 25.30 um wide") in lines


def test_narrow_floorplan_density_follows_utilisation(narrow):
    status, lines = narrow
    assert status == 0, "\n".join(lines[-20:])
    target, utilisation = density(lines)
    assert utilisation == pytest.approx(0.672)
    assert target == pytest.approx(0.74)


def test_narrow_floorplan_passes_rail_and_tap_checks(narrow):
    status, lines = narrow
    assert status == 0, "\n".join(lines[-20:])
    assert not starting(lines, "[ERROR")
    rails = ("Rail check passed: 22 met1 followpins on 22 boundaries, "
             "VGND on y = 5.44k and VPWR on y = 2.72 + 5.44k um")
    assert lines.count(rails) == 2
    cells = starting(lines, "Rail check passed: ")
    assert len([line for line in cells if line.endswith("sit on their own rails")]) == 2
    assert_tap_checks(lines, 2)


def test_narrow_floorplan_routes_clean(narrow):
    status, lines = narrow
    assert status == 0, "\n".join(lines[-20:])
    assert "Detailed routing left 0 violations" in lines
    assert "Signal nets: 40 routed, none on a kit cell" in lines


# The default floorplan is routed by the block's own make, so this run stops after placement
def test_default_floorplan_places(lef, tmp_path):
    status, lines = flow(lef, tmp_path / "tour", stop_after="placement")
    assert status == 0, "\n".join(lines[-20:])
    assert "Row check: 10 unithd rows, 5 ovr_dh rows" in lines
    assert "Row check: 0 unithd rows outside the ovr_dh rows" in lines
    assert all(KIT_TAP not in line for line in starting(lines, "Placed "))
    assert ("Power grid: 3 VPWR and 3 VGND met4 straps of 1.60 um, "
            "pitch 19.92 um and offset 4.980 um in a core 59.80 um wide") in lines
    target, utilisation = density(lines)
    assert utilisation == pytest.approx(0.594)
    assert target == pytest.approx(0.68)
    assert ("Rail check passed: 11 met1 followpins on 11 boundaries, "
            "VGND on y = 5.44k and VPWR on y = 2.72 + 5.44k um") in lines
    assert_tap_checks(lines, 1)
    assert lines[-1] == "Stopped after placement"
    assert not starting(lines, "== routing")
    assert (tmp_path / "tour" / "3_place.odb").stat().st_size > 0


def test_unknown_stop_refused(lef, tmp_path):
    status, lines = flow(lef, tmp_path / "tour", stop_after="routes")
    assert status == 1
    assert not starting(lines, "== read design")
    assert "STOP_AFTER is routes, not placement or routing" in starting(lines, "Error")[0]


# Listed miss: with the tap columns as far apart as the limit allows, each row of a 76-site core
# has gaps of 60 and 13 sites, the 13-site gaps hold no ovr cell, and at a utilisation of 0.788
# detailed placement fails (tour:tap_columns in signoff/pending)
@pytest.mark.xfail(strict=True, reason="tour:tap_columns: the last tap gap of a row is left too narrow for any ovr cell")
def test_tap_gaps_hold_the_widest_cell(lef, tmp_path):
    status, lines = flow(lef, tmp_path / "tour", "0 0 44.16 46.24", "4.6 5.44 39.56 40.8", stop_after="placement")
    assert status == 0, "\n".join(lines[-20:])
