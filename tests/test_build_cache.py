"""Build cache keyed by the hash of a cell's inputs"""

import dataclasses
import json
import shutil
import threading
import time
from pathlib import Path

import pytest
from ortools.sat.python import cp_model

from ovrail import build, place, synth

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def cells(tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    shutil.copy(CASES / "sym_good.cdl", folder / "sym_good.cdl")
    return folder


@pytest.fixture
def builder(monkeypatch):
    """A stand-in for the synthesiser that writes three small views and counts its calls."""
    calls = []

    def fake(name, out, cells_dir, settings=None, width=None):
        calls.append((name, settings.seed))
        time.sleep(0.2)
        for folder, suffix in build.VIEWS:
            path = Path(out) / folder / f"{name}{suffix}"
            path.parent.mkdir(parents=True, exist_ok=True)
            text = (Path(cells_dir) / f"{name}.cdl").read_text() + f"seed {settings.seed}\n"
            report = dataclasses.asdict(synth.Report(name, width_sites=3))
            path.write_text(json.dumps(report) if suffix == ".json" else text)
        return None, synth.Report(name, width_sites=3)

    monkeypatch.setattr(build, "build_cell", fake)
    return calls


def views(out, name="sym_good"):
    return {folder: (Path(out) / folder / f"{name}{suffix}").read_bytes() for folder, suffix in build.VIEWS}


# Hits and misses
def test_second_build_is_taken_from_the_cache(tmp_path, cells, builder):
    print("building sym_good twice through the cache")
    settings = synth.Settings()
    first, hit = build.cached_build("sym_good", tmp_path / "a", cells, settings, None, tmp_path / "cache")
    assert not hit
    second, hit = build.cached_build("sym_good", tmp_path / "b", cells, settings, None, tmp_path / "cache")
    assert hit
    assert len(builder) == 1
    assert views(tmp_path / "a") == views(tmp_path / "b")
    assert second.width_sites == first.width_sites == 3


def test_edited_schematic_misses(tmp_path, cells, builder):
    settings = synth.Settings()
    build.cached_build("sym_good", tmp_path / "a", cells, settings, None, tmp_path / "cache")
    schematic = cells / "sym_good.cdl"
    schematic.write_text(schematic.read_text().replace("w=0.79", "w=0.80", 1))
    _, hit = build.cached_build("sym_good", tmp_path / "b", cells, settings, None, tmp_path / "cache")
    assert not hit
    assert len(builder) == 2


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
def test_other_seed_misses(tmp_path, cells, builder, first, second):
    build.cached_build("sym_good", tmp_path / "a", cells, synth.Settings(seed=first), None, tmp_path / "cache")
    _, hit = build.cached_build("sym_good", tmp_path / "b", cells, synth.Settings(seed=second), None, tmp_path / "cache")
    assert not hit
    assert builder == [("sym_good", first), ("sym_good", second)]


def test_other_width_misses(cells):
    settings = synth.Settings()
    assert build.inputs_key("sym_good", cells, settings, None) != build.inputs_key("sym_good", cells, settings, 40)


def test_edited_generator_source_misses(tmp_path, cells, monkeypatch):
    package = tmp_path / "ovrail"
    shutil.copytree(ROOT / "ovrail", package, ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr(build, "__file__", str(package / "build.py"))
    settings = synth.Settings()
    before = build.inputs_key("sym_good", cells, settings, None)
    rules = package / "tech.py"
    rules.write_text(rules.read_text() + "\n")
    assert build.inputs_key("sym_good", cells, settings, None) != before


# Failures
def test_missing_schematic_fails(tmp_path, cells, builder, capsys):
    status = build.main(["--out", str(tmp_path / "out"), "--cells-dir", str(cells),
                         "--cache", str(tmp_path / "cache"), "absent"])
    assert status == 1
    assert "absent.cdl" in capsys.readouterr().err
    assert builder == []


def test_failed_build_stores_nothing(tmp_path, cells, monkeypatch):
    def broken(name, out, cells_dir, settings=None, width=None):
        (Path(out) / "gds").mkdir(parents=True)
        raise synth.Infeasible(f"{name}: placement is infeasible at a width of 3 sites")

    monkeypatch.setattr(build, "build_cell", broken)
    with pytest.raises(synth.Infeasible):
        build.cached_build("sym_good", tmp_path / "out", cells, synth.Settings(), None, tmp_path / "cache")
    assert not list((tmp_path / "cache").glob("*/done"))
    assert not (tmp_path / "out" / "gds").exists()


def test_entry_without_its_mark_is_built_again(tmp_path, cells, builder):
    settings = synth.Settings()
    build.cached_build("sym_good", tmp_path / "a", cells, settings, None, tmp_path / "cache")
    (tmp_path / "cache" / build.inputs_key("sym_good", cells, settings, None) / "done").unlink()
    _, hit = build.cached_build("sym_good", tmp_path / "b", cells, settings, None, tmp_path / "cache")
    assert not hit
    assert len(builder) == 2


# Two fault entries that start at once
def test_builds_of_one_key_take_turns(tmp_path, cells, builder):
    print("building sym_good from two threads at once")
    found = {}

    def one(label):
        found[label] = build.cached_build("sym_good", tmp_path / label, cells, synth.Settings(), None,
                                          tmp_path / "cache")[1]

    threads = [threading.Thread(target=one, args=(label,)) for label in ("a", "b")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(builder) == 1
    assert sorted(found.values()) == [False, True]
    assert views(tmp_path / "a") == views(tmp_path / "b")


def test_main_says_which_cells_came_from_the_cache(tmp_path, cells, builder, capsys):
    argv = ["--out", str(tmp_path / "out"), "--cells-dir", str(cells), "--cache", str(tmp_path / "cache"), "sym_good"]
    assert build.main(argv) == 0
    assert capsys.readouterr().out.startswith("built sym_good")
    assert build.main(argv) == 0
    assert capsys.readouterr().out.startswith("cached sym_good")


def test_no_cache_without_a_folder(tmp_path, cells, builder, monkeypatch):
    monkeypatch.delenv("OVRAIL_CACHE", raising=False)
    argv = ["--out", str(tmp_path / "out"), "--cells-dir", str(cells), "sym_good"]
    assert build.main(argv) == 0
    assert build.main(argv) == 0
    assert len(builder) == 2


# Solver answers
def small_model(bound=2):
    model = cp_model.CpModel()
    x = model.new_int_var(0, 5, "x")
    b = model.new_bool_var("b")
    model.add(x >= bound).only_enforce_if(b)
    model.add(x <= 3)
    model.maximize(x + 4 * b)
    return model, x, b


@pytest.fixture
def solves(tmp_path, monkeypatch):
    monkeypatch.setattr(place.Solver, "cache", tmp_path / "cache")
    return tmp_path / "cache" / "solves"


def test_solver_answer_is_taken_from_the_cache(solves, monkeypatch):
    model, x, b = small_model()
    first = place.Solver(synth.Settings(), 1.0)
    status = first.solve(model)
    assert first.status_name(status) == "OPTIMAL"
    assert (first.value(x), first.value(b), first.value(b.Not())) == (3, 1, 0)
    assert len(list(solves.glob("*.json"))) == 1

    def never(model):
        raise AssertionError("the solver ran again")

    second = place.Solver(synth.Settings(), 1.0)
    monkeypatch.setattr(second.engine, "solve", never, raising=False)
    assert second.solve(model) == status
    assert (second.value(x), second.value(b), second.objective_value) == (3, 1, first.objective_value)
    assert second.deterministic_time == first.deterministic_time


@pytest.mark.parametrize("other", [{"bound": 1}, {"seed": 2}, {"limit": 2.0}])
def test_other_model_or_parameters_miss(solves, other):
    model, _, _ = small_model()
    place.Solver(synth.Settings(), 1.0).solve(model)
    changed, _, _ = small_model(other.get("bound", 2))
    place.Solver(synth.Settings(seed=other.get("seed", 1)), other.get("limit", 1.0)).solve(changed)
    assert len(list(solves.glob("*.json"))) == 2


@pytest.mark.parametrize("text", ["{", '{"status": 4}', "[]"])
def test_garbled_solver_answer_fails(solves, text):
    model, _, _ = small_model()
    engine = place.Solver(synth.Settings(), 1.0)
    engine.solve(model)
    path = next(solves.glob("*.json"))
    path.write_text(text)
    with pytest.raises(RuntimeError, match="unreadable solver answer"):
        place.Solver(synth.Settings(), 1.0).solve(model)


def test_no_answer_is_stored_without_a_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(place.Solver, "cache", None)
    model, x, _ = small_model()
    engine = place.Solver(synth.Settings(), 1.0)
    engine.solve(model)
    assert engine.value(x) == 3
    assert not list(tmp_path.rglob("*.json"))


# Order of the builds
def test_device_count_ranks_the_builds(tmp_path, monkeypatch):
    folder = tmp_path / "cells"
    folder.mkdir()
    small = (CASES / "sym_good.cdl").read_text()
    (folder / "small.cdl").write_text(small.replace("sym_good", "small"))
    (folder / "large.cdl").write_text(small.replace("sym_good", "large") * 2)
    assert build._devices("large", folder) > build._devices("small", folder) > build._devices("absent", folder) == 0
