"""PCell acceptance grid"""

from pathlib import Path

import pytest

from ovrail import pcell_grid

ROOT = Path(__file__).resolve().parent.parent


def test_grid_holds_every_combination():
    points = pcell_grid.grid()
    names = [point.name for point in points]
    assert len(names) == len(set(names)) == 38
    fets = [dict(point.params) for point in points if point.kind == "fet"]
    assert len([p for p in fets if not p["standard_cell"]]) == 24
    assert sorted(p["nf"] for p in fets if p["standard_cell"]) == [1, 2]
    for kind in ("tap", "guard_ring", "via_stack"):
        assert len([point for point in points if point.kind == kind]) == 4


def test_narrow_standard_cell_nfet_is_special():
    point = next(point for point in pcell_grid.grid() if point.name == "nfet_sc_w0p36_l0p15_nf2")
    _, text = pcell_grid.render(point)
    assert "sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 m=2" in text


def test_committed_configuration_matches_grid():
    expected = pcell_grid.config(pcell_grid.grid(), "pcells", "build/pcells")
    assert (ROOT / "signoff" / "pcells.toml").read_text() == expected


def test_random_draw_repeats_for_a_seed(tmp_path):
    first = pcell_grid.random_points(6, seed=7)
    assert first == pcell_grid.random_points(6, seed=7)
    assert first != pcell_grid.random_points(6, seed=8)
    assert pcell_grid.main(["--random", "6", "--seed", "7", "--out", str(tmp_path / "draw"),
                            "--config", str(tmp_path / "draw.toml")]) == 0
    assert len(list((tmp_path / "draw").glob("*.gds"))) == 6
    assert 'name = "pcells-random-7"' in (tmp_path / "draw.toml").read_text()


# Random draw: no point drawn twice
def test_random_draw_is_distinct():
    points = pcell_grid.random_points(200, seed=3)
    keys = [(point.kind, point.params) for point in points]
    assert len(keys) == len(set(keys)) == 200


def test_random_draw_skips_repeats(monkeypatch):
    drawn = iter([pcell_grid.fet_point("nfet_01v8", 0.42, 0.15, 1)] * 3
                 + [pcell_grid.fet_point("nfet_01v8", 0.5, 0.15, 1)])
    monkeypatch.setattr(pcell_grid, "_random_point", lambda draw: next(drawn))
    points = pcell_grid.random_points(2, seed=1)
    assert [dict(point.params)["w"] for point in points] == [0.42, 0.5]


def test_random_draw_without_enough_distinct_points_fails(monkeypatch):
    monkeypatch.setattr(pcell_grid, "_random_point", lambda draw: pcell_grid.fet_point("nfet_01v8", 0.42, 0.15, 1))
    with pytest.raises(ValueError, match="only 1 distinct points in 50 draws from seed 1, 2 asked"):
        pcell_grid.random_points(2, seed=1, attempts=50)


def test_random_draw_says_how_many(tmp_path, capsys):
    assert pcell_grid.main(["--random", "3", "--seed", "5", "--out", str(tmp_path / "draw")]) == 0
    assert "drew 3 distinct points from seed 5" in capsys.readouterr().out
