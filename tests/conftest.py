"""Shared test fixtures"""

from pathlib import Path

import pytest

from ovrail import build, cdl, synth

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("ovr_tap_2h", "ovr_dxor2_1", "ovr_dand2_1", "ovr_conv_1")


@pytest.fixture(scope="session")
def built_cells(tmp_path_factory):
    """One synthesis of the library into a folder of its own, with main's status."""
    out = tmp_path_factory.mktemp("built")
    status = build.main(["--out", str(out), "--jobs", "4", *CELLS])
    return out, status


@pytest.fixture(scope="session")
def dxor2_plan():
    circuit = cdl.read(ROOT / "cells" / "ovr_dxor2_1.cdl")
    return synth.synthesise(circuit)[0]
