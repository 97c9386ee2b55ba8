"""Branch net map and the symmetry check"""

from pathlib import Path

import pytest

from ovrail import cdl, synth
from ovrail.cdl import SchematicError
from ovrail.symmetry import SymmetryError, check_branches, read_map, unmatched_nets

from conftest import patched_tree

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def checked(case):
    circuit = cdl.read(CASES / f"{case}.cdl")
    return check_branches(circuit, read_map(circuit))


# Maps that hold
def test_good_map_pairs_every_net():
    circuit = cdl.read(CASES / "sym_good.cdl")
    netmap = read_map(circuit)
    assert netmap("A_T") == "A_F" and netmap("Y_F") == "Y_T"
    assert netmap("s1_t") == "s1_f"
    assert all(netmap(supply) == supply for supply in ("VPWR", "VGND", "VPB", "VNB"))


def test_ties_may_differ_between_branches():
    pairs = checked("sym_good")
    assert {(true.name, false.name) for true, false in pairs} == {
        ("MP1_t", "MP1_f"), ("MN1_t", "MN1_f"), ("MN2_t", "MN2_f")}


@pytest.mark.parametrize("name", ["ovr_dand2_1", "ovr_dxor2_1"])
def test_library_cells_are_images(name):
    circuit = cdl.read(ROOT / "cells" / f"{name}.cdl")
    pairs = check_branches(circuit, read_map(circuit))
    assert 2 * len(pairs) == len(circuit.devices)


# Maps that cannot be read, each with what it names
@pytest.mark.parametrize("case, words", [
    ("sym_missing_map", "no *.SYMMETRY line"),
    ("sym_unknown_net", "B_F is no net"),
    ("sym_mapped_twice", "A_T is mapped twice"),
    ("sym_port_unmapped", "port Y_F has no image"),
])
def test_bad_map_rejected(case, words):
    with pytest.raises(SymmetryError, match=words.replace("*", r"\*")):
        checked(case)


def test_garbled_pair_names_its_line():
    path = CASES / "sym_garbled_map.cdl"
    with pytest.raises(SchematicError) as caught:
        cdl.read(path)
    assert f"{path}:3" in str(caught.value)
    assert "Y_T=Y_F" in str(caught.value)


# False branches that are not the image of the true branch
@pytest.mark.parametrize("case, device, words", [
    ("sym_other_gate", "MN1_f", "gate A_T, the image of MN1_t has A_F"),
    ("sym_other_width", "MN1_f", "W 0.52, its counterpart MN1_t 0.42"),
    ("sym_tie_to_signal", "MN2_f", "gate A_F, the image of MN2_t has VGND"),
    ("sym_missing_device", "MN1_f", "MN1_t has no counterpart MN1_f"),
])
def test_unmatched_branch_names_device(case, device, words):
    with pytest.raises(SymmetryError) as caught:
        checked(case)
    assert device in str(caught.value)
    assert words in str(caught.value)


def test_synthesiser_refuses_before_placement():
    circuit = cdl.read(CASES / "sym_other_width.cdl")
    with pytest.raises(SymmetryError, match="MN1_f"):
        synth.synthesise(circuit)


# Devices whose gates may differ, as the input inverters of ovr_conv_1
def test_converter_input_stage_is_unmatched():
    circuit = cdl.read(ROOT / "cells" / "ovr_conv_1.cdl")
    netmap = read_map(circuit)
    pairs = check_branches(circuit, netmap)
    assert netmap("D") == "D" and netmap("CK") == "CK"
    assert unmatched_nets(circuit, netmap, pairs) == {"D", "d_t", "d_f"}


def edited_converter(folder, old, new):
    """The converter's schematic with one text replaced, read back."""
    path = folder / "ovr_conv_1.cdl"
    path.write_text((ROOT / "cells" / "ovr_conv_1.cdl").read_text().replace(old, new))
    return cdl.read(path)


def test_asymmetric_line_naming_no_device_is_refused(tmp_path):
    circuit = edited_converter(tmp_path, "*.ASYMMETRIC MPI MNI", "*.ASYMMETRIC MPI MNX")
    with pytest.raises(SymmetryError, match="ASYMMETRIC names MNX, which has no MNX_t and MNX_f"):
        check_branches(circuit, read_map(circuit))


def test_converter_without_asymmetric_line_names_the_inverter(tmp_path):
    circuit = edited_converter(tmp_path, "*.ASYMMETRIC MPI MNI\n", "")
    with pytest.raises(SymmetryError, match="device MPI_f has gate D, the image of MPI_t has d_t"):
        check_branches(circuit, read_map(circuit))


# The flip-flop's reset, whose devices differ between the branches only in their gates
def test_flip_flop_reset_is_unmatched():
    circuit = cdl.read(ROOT / "cells" / "ovr_ddff_1.cdl")
    netmap = read_map(circuit)
    pairs = check_branches(circuit, netmap)
    assert netmap("RESET_B") == "RESET_B" and netmap("reset") == "reset_image"
    assert unmatched_nets(circuit, netmap, pairs) == {"RESET_B", "reset", "reset_image"}


def resized_flip_flop(folder):
    """The flip-flop's schematic with the resized-branch fault applied."""
    return cdl.read(patched_tree(folder, "ddff_branch_resized.patch") / "cells" / "ovr_ddff_1.cdl")


def test_resized_flip_flop_is_refused_by_name(tmp_path):
    print("checking the flip-flop with one false-branch pfet resized")
    circuit = resized_flip_flop(tmp_path)
    with pytest.raises(SymmetryError, match="device MPHI_f has W 0.42, its counterpart MPHI_t 0.79"):
        check_branches(circuit, read_map(circuit))
