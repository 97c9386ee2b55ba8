"""PCell acceptance grid"""

from pathlib import Path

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
