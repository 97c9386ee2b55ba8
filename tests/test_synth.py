"""CP-SAT synthesis"""

from pathlib import Path

import pytest

from ovrail import build, cdl, synth

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def circuit():
    return cdl.read(ROOT / "cells" / "ovr_dxor2_1.cdl")


def test_narrower_than_placement_is_infeasible(circuit):
    _, narrowest, _, _ = synth.place(circuit, 64, synth.Settings())
    with pytest.raises(synth.Infeasible, match=f"ovr_dxor2_1.*{narrowest - 1} sites"):
        synth.synthesise(circuit, width=narrowest - 1)


def test_infeasible_width_writes_nothing(tmp_path, capsys):
    status = build.main(["--out", str(tmp_path), "--width", "16", "ovr_dxor2_1"])
    assert status == 1
    assert "infeasible at a width of 16 sites" in capsys.readouterr().err
    assert not list(tmp_path.glob("gds/*.gds"))


def test_exhausted_limit_is_unknown(tmp_path, capsys):
    status = build.main(["--out", str(tmp_path), "--routing-limit", "0.3", "ovr_dxor2_1"])
    assert status == 1
    error = capsys.readouterr().err
    assert "ovr_dxor2_1: routing" in error and "found no solution within 0.3" in error
    assert not list(tmp_path.glob("gds/*.gds"))


def test_unknown_is_its_own_error(circuit):
    with pytest.raises(synth.Unknown):
        synth.synthesise(circuit, synth.Settings(routing_limit=0.3))


def test_rebuild_is_byte_identical(tmp_path, built_cells):
    first, status = built_cells
    assert status == 0
    assert build.main(["--out", str(tmp_path), "ovr_tap_2h", "ovr_dxor2_1"]) == 0
    for kind, name in (("gds", "ovr_dxor2_1.gds"), ("lef", "ovr_dxor2_1.lef"), ("gds", "ovr_tap_2h.gds")):
        assert (first / kind / name).read_bytes() == (tmp_path / kind / name).read_bytes(), name
