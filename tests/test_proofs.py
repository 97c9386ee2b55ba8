"""Rail function proofs"""

from pathlib import Path

import pytest
import z3

from ovrail import proofs
from ovrail.proofs import FAILED, NOTHING, PROVED, UNDECIDED, ModelError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CASES = Path(__file__).resolve().parent / "cases"


def statuses(results):
    for result in results:
        print(result)
    return {result.name: result for result in results}


# Committed cells
def test_dxor2_proved():
    results = statuses(proofs.prove(proofs.read(CELLS / "ovr_dxor2_1.v")))
    assert {name: result.status for name, result in results.items()} == {
        "monotonic": PROVED, "complementary": PROVED, "complete": PROVED}


# Design review finding R24: a model with nothing to prove fails
@pytest.mark.parametrize("path, detail", [
    (CELLS / "ovr_tap_2h.v", "no rail pairs"),
    (CASES / "proof_no_rails.v", "no rail pairs"),
    (CASES / "proof_constant_rails.v", "no output rail depends on an input rail"),
])
def test_nothing_to_prove_fails(path, detail):
    [result] = proofs.prove(proofs.read(path))
    print(result)
    assert result.status == NOTHING and result.detail == detail
    assert result.failed and not result.passed


# Design review finding R24: text that is not ASCII is a named error
@pytest.mark.parametrize("case, where, words", [
    ("proof_nbsp", "3:10", "U+00A0 (NO-BREAK SPACE) is not ASCII"),
    ("proof_latin1", "1", "byte 0xe9 is not UTF-8"),
])
def test_text_outside_ascii_rejected(case, where, words):
    path = CASES / f"{case}.v"
    with pytest.raises(ModelError) as caught:
        proofs.read(path)
    assert f"{path}:{where}: {words}" == str(caught.value)


def test_unreadable_first_model_does_not_stop_the_run(capsys):
    status = proofs.main([str(CASES / "proof_latin1.v"), "ovr_dxor2_1", "ovr_dand2_1"])
    output = capsys.readouterr().out
    print(output)
    assert status == 1
    assert "proof_latin1: error:" in output
    for cell in ("ovr_dxor2_1", "ovr_dand2_1"):
        for name in ("monotonic", "complementary", "complete"):
            assert f"{cell} {name}: proved" in output


# Broken rail functions, each caught by its own property
def test_inverted_rail_is_not_monotonic():
    results = statuses(proofs.prove(proofs.read(CASES / "proof_nonmonotone.v")))
    monotonic = results["monotonic"]
    assert monotonic.status == FAILED
    assert "Y_T falls when B_T rises" in monotonic.detail
    values = monotonic.counterexample
    assert (values["A_T"], values["A_F"], values["B_T"]) == (True, False, False)


def test_equal_rails_are_not_complementary():
    results = statuses(proofs.prove(proofs.read(CASES / "proof_uncomplemented.v")))
    assert results["monotonic"].passed and results["complete"].passed
    complementary = results["complementary"]
    assert complementary.status == FAILED
    values = complementary.counterexample
    assert values["A_T"] != values["A_F"] and values["B_T"] != values["B_F"]


def test_early_rail_is_incomplete():
    results = statuses(proofs.prove(proofs.read(CASES / "proof_incomplete.v")))
    assert results["monotonic"].passed and results["complementary"].passed
    complete = results["complete"]
    assert complete.status == FAILED
    values = complete.counterexample
    assert not (values["A_T"] or values["A_F"]) or not (values["B_T"] or values["B_F"])


def test_undecided_query_fails(monkeypatch):
    monkeypatch.setattr(z3.Solver, "check", lambda self, *args: z3.unknown)
    results = statuses(proofs.prove(proofs.read(CELLS / "ovr_dxor2_1.v")))
    assert all(result.status == UNDECIDED and result.failed for result in results.values())


# Models that cannot be read, each with the line that breaks it
@pytest.mark.parametrize("case, line, words", [
    ("proof_unknown_operator", 11, "unsupported operator '^'"),
    ("proof_missing_semicolon", 11, "missing ';'"),
    ("proof_unpaired", 6, "no partner input rail B_F"),
    ("proof_no_outputs", None, "has input rails but no output rails"),
    ("proof_open_specify", 10, "specify without endspecify"),
])
def test_unreadable_model_rejected(case, line, words):
    path = CASES / f"{case}.v"
    with pytest.raises(ModelError) as caught:
        proofs.read(path)
    message = str(caught.value)
    print(message)
    assert message.startswith(f"{path}:{line}" if line else f"{path}:")
    assert words in message


# Command line
def test_command_line(capsys):
    assert proofs.main(["ovr_dxor2_1", "ovr_dand2_1"]) == 0
    assert proofs.main(["ovr_tap_2h"]) == 1
    assert proofs.main([str(CASES / "proof_incomplete.v")]) == 1
    assert proofs.main(["ovr_missing_1"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["ovr_dxor2_1 monotonic: proved",
                         "ovr_dxor2_1 complementary: proved",
                         "ovr_dxor2_1 complete: proved"]
    assert "ovr_tap_2h: error: no rail function to prove (no rail pairs)" in lines
    assert "proof_incomplete complete: FAILED" in lines[9]
    assert "missing model" in lines[-1]


def test_exhausted_budget_is_undecided():
    results = proofs.prove_cell("ovr_dxor2_1", budget=1)
    assert results and all(result.status == UNDECIDED and result.failed for result in results)
