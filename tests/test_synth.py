"""CP-SAT synthesis"""

from pathlib import Path

import pytest

from ovrail import build, cdl, place, synth
from ovrail.symmetry import check_branches, read_map

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def circuit():
    return cdl.read(ROOT / "cells" / "ovr_dxor2_1.cdl")


@pytest.fixture(scope="module")
def placement(circuit):
    pairs = check_branches(circuit, read_map(circuit))
    return pairs, place.place(circuit, pairs, 96, synth.Settings())


def test_narrower_than_placement_is_infeasible(circuit, placement):
    _, (_, narrowest, _, _) = placement
    with pytest.raises(synth.Infeasible, match=f"ovr_dxor2_1.*{narrowest - 1} sites"):
        synth.synthesise(circuit, width=narrowest - 1)


def test_infeasible_width_writes_nothing(tmp_path, capsys):
    status = build.main(["--out", str(tmp_path), "--width", "16", "ovr_dxor2_1"])
    assert status == 1
    assert "infeasible at a width of 16 sites" in capsys.readouterr().err
    assert not list(tmp_path.glob("gds/*.gds"))


def test_exhausted_limit_is_unknown(tmp_path, capsys):
    status = build.main(["--out", str(tmp_path), "--routing-limit", "0.001", "--width", "39", "ovr_dxor2_1"])
    assert status == 1
    error = capsys.readouterr().err
    assert "ovr_dxor2_1: routing" in error and "found no solution within 0.001" in error
    assert not list(tmp_path.glob("gds/*.gds"))


# Design review finding R15: the false branch is the point image of the true branch
def test_false_branch_is_point_image(circuit, placement):
    pairs, (placed, narrowest, _, series) = placement
    netmap = read_map(circuit)
    layout = place.terminals(circuit, netmap, pairs, placed, series, narrowest)
    for point, net in layout.contacts.items():
        assert layout.contacts[layout.image(point)] == netmap(net)
    for point, net in layout.pads.items():
        image = layout.pads[layout.image(point)]
        assert image == netmap(net) or {image, net} <= {"VPWR", "VGND"}
    for net, point in layout.pins.items():
        assert layout.pins[netmap(net)] == layout.image(point)


# Design review finding R21: a width that runs out of its limit is skipped
def test_unknown_width_is_skipped(circuit, monkeypatch):
    real = synth.route
    tried = []

    def first_runs_out(circuit, layout, netmap, settings, unmatched=()):
        tried.append(layout.width)
        if len(tried) == 1:
            raise synth.Unknown(f"{circuit.name}: routing at a width of {layout.width} sites found no solution")
        return real(circuit, layout, netmap, settings, unmatched)

    monkeypatch.setattr(synth, "route", first_runs_out)
    logged = []
    plan, report = synth.synthesise(circuit, log=logged.append)
    assert tried == [tried[0], tried[0] + 2]
    assert report.skipped == [(tried[0], "UNKNOWN")]
    assert report.width_sites == tried[0] + 2
    assert logged == [f"ovr_dxor2_1: routing at {tried[0]} sites is UNKNOWN, skipped"]


def test_every_width_failing_is_an_error(circuit, monkeypatch):
    def never(circuit, layout, netmap, settings, unmatched=()):
        raise synth.Infeasible(f"{circuit.name}: routing is infeasible at a width of {layout.width} sites")

    monkeypatch.setattr(synth, "route", never)
    settings = synth.Settings(extra_sites=2)
    with pytest.raises(synth.Infeasible, match=r"no width from 39 to 41 sites routes"):
        synth.synthesise(circuit, settings, log=lambda text: None)


def test_rebuild_is_byte_identical(tmp_path, built_cells):
    first, status = built_cells
    assert status == 0
    assert build.main(["--out", str(tmp_path), "ovr_tap_2h", "ovr_dxor2_1"]) == 0
    for kind, name in (("gds", "ovr_dxor2_1.gds"), ("lef", "ovr_dxor2_1.lef"), ("gds", "ovr_tap_2h.gds")):
        assert (first / kind / name).read_bytes() == (tmp_path / kind / name).read_bytes(), name
