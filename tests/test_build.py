"""Cell build"""

from pathlib import Path

import pytest

from ovrail import build, cdl
from ovrail.draw import PlanError, draw

from conftest import CASES, LIBRARY, built_file

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted(LIBRARY)


def edited_cells(folder, device, edit):
    """A cells folder holding synth_gate.cdl with one device line edited or dropped."""
    folder.mkdir()
    lines = []
    for line in (CASES / "synth_gate.cdl").read_text().splitlines(keepends=True):
        if line.startswith(f"X{device} "):
            line = edit(line)
        lines.append(line)
    (folder / "synth_gate.cdl").write_text("".join(lines))
    return folder


# Views that make cells wrote
@pytest.mark.parametrize("name", CELLS)
def test_build_writes_views(name):
    print(f"reading the views of {name} from build/")
    assert built_file("gds", name).stat().st_size > 0
    assert built_file("lef", name).stat().st_size > 0
    assert built_file("reports", name).stat().st_size > 0


@pytest.mark.parametrize("name", ["ovr_dh", *CELLS])
def test_built_lef_matches_committed(name):
    assert built_file("lef", name).read_bytes() == (ROOT / "lef" / f"{name}.lef").read_bytes()


def test_missing_view_names_the_cell_and_make_cells():
    with pytest.raises(pytest.fail.Exception) as caught:
        built_file("gds", "ovr_absent_1")
    message = str(caught.value)
    assert "build/gds/ovr_absent_1.gds" in message and "make cells" in message


# Failures reported by main
def test_missing_pdk_fails(tmp_path, monkeypatch, capsys):
    empty = tmp_path / "pdk"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    assert build.main(["--out", str(tmp_path / "out"), *CELLS]) == 1
    error = capsys.readouterr().err
    assert "error" in error
    assert str(empty / "sky130A") in error


def test_schematic_without_device_fails(tmp_path, capsys):
    cells = edited_cells(tmp_path / "cells", "MNC_f", lambda line: "")
    status = build.main(["--out", str(tmp_path / "out"), "--cells-dir", str(cells), "synth_gate"])
    assert status == 1
    assert "MNC_f" in capsys.readouterr().err


def test_schematic_with_other_width_fails(tmp_path, capsys):
    cells = edited_cells(tmp_path / "cells", "MNA_f", lambda line: line.replace("w=0.42", "w=0.70"))
    status = build.main(["--out", str(tmp_path / "out"), "--cells-dir", str(cells), "synth_gate"])
    assert status == 1
    error = capsys.readouterr().err
    assert "MNA_f" in error
    assert "W 0.7" in error


# Plan checked against the schematic
def test_draw_rejects_device_missing_from_schematic(gate_plan):
    circuit = cdl.read(CASES / "synth_gate.cdl")
    plan, _ = gate_plan
    del circuit.devices["MPY_t"]
    with pytest.raises(PlanError, match="MPY_t"):
        draw(plan, circuit)


# Cell settings of the build
@pytest.mark.parametrize("given, cell, seed", [(None, "ovr_ddff_1", 2), (None, "ovr_dand2_1", 1), (7, "ovr_ddff_1", 7)])
def test_seed_is_the_cells_own_unless_given(monkeypatch, tmp_path, given, cell, seed):
    seen = {}

    def record(name, out, cells_dir, settings, width):
        seen[name] = settings
        raise ValueError("stop before synthesis")

    monkeypatch.setattr(build, "build_cell", record)
    argv = ["--out", str(tmp_path), cell] + (["--seed", str(given)] if given is not None else [])
    assert build.main(argv) == 1
    assert seen[cell].seed == seed


def test_clocks_of_the_flip_flop_route_freely(monkeypatch, tmp_path):
    seen = {}

    def record(name, out, cells_dir, settings, width):
        seen[name] = settings
        raise ValueError("stop before synthesis")

    monkeypatch.setattr(build, "build_cell", record)
    build.main(["--out", str(tmp_path), "ovr_ddff_1", "ovr_conv_1"])
    assert seen["ovr_ddff_1"].free_nets == ("CK", "CKD")
    assert seen["ovr_conv_1"].free_nets == ()
