"""CDL schematic reader"""

from pathlib import Path

import pytest

from ovrail import cdl
from ovrail.cdl import SchematicError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CASES = Path(__file__).resolve().parent / "cases"


# Committed schematics
def test_tap_schematic_parses():
    circuit = cdl.read(CELLS / "ovr_tap_2h.cdl")
    assert circuit.ports == ["VPWR", "VGND"]
    assert circuit.devices == {}


def test_dxor2_schematic_parses():
    circuit = cdl.read(CELLS / "ovr_dxor2_1.cdl")
    assert len(circuit.devices) == 64
    assert len(circuit.branch("t")) == 32
    assert len(circuit.branch("f")) == 32
    assert [(a, b) for a, b, _ in circuit.symmetry] == [("A_T", "A_F"), ("B_T", "B_F"), ("Y_T", "Y_F")]


def test_dxor2_branches_have_matching_internal_nets():
    circuit = cdl.read(CELLS / "ovr_dxor2_1.cdl")
    internal = {}
    for suffix in ("t", "f"):
        nets = set()
        for device in circuit.branch(suffix):
            nets.update((device.drain, device.gate, device.source, device.body))
        internal[suffix] = nets - set(circuit.ports)
        assert internal[suffix]
        assert all(net.endswith(f"_{suffix}") for net in internal[suffix])
    assert {net[:-2] for net in internal["t"]} == {net[:-2] for net in internal["f"]}


# Malformed schematics, each with the line that breaks it
@pytest.mark.parametrize("case, line, words", [
    ("cdl_three_nets", 3, "four nets"),
    ("cdl_empty_parameter", 3, "w="),
    ("cdl_orphan_continuation", 2, "continuation"),
    ("cdl_unknown_device", 3, "nokit_fet"),
    ("cdl_device_outside", 2, "outside"),
    ("cdl_missing_ends", 2, ".ENDS"),
    ("cdl_duplicate_device", 4, "twice"),
])
def test_malformed_schematic_rejected(case, line, words):
    path = CASES / f"{case}.cdl"
    with pytest.raises(SchematicError) as caught:
        cdl.read(path)
    message = str(caught.value)
    assert f"{path}:{line}" in message
    assert words in message


def test_missing_schematic_rejected():
    path = CASES / "cdl_absent.cdl"
    with pytest.raises(SchematicError) as caught:
        cdl.read(path)
    assert str(path) in str(caught.value)
