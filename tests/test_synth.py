"""CP-SAT synthesis"""

import subprocess
import sys
from pathlib import Path

import pytest

from ovrail import build, cdl, place, route, synth
from ovrail.symmetry import check_branches, read_map, unmatched_nets

from conftest import CASES, GATE_SETTINGS, LibrarySynthesisError, built_file

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def circuit(gate_circuit):
    return gate_circuit


@pytest.fixture(scope="module")
def placement(circuit):
    pairs = check_branches(circuit, read_map(circuit))
    return pairs, place.place(circuit, pairs, 96, synth.Settings())


def test_narrower_than_placement_is_infeasible(circuit, placement):
    _, (_, narrowest, _, _) = placement
    with pytest.raises(synth.Infeasible, match=f"synth_gate.*{narrowest - 1} sites"):
        synth.synthesise(circuit, width=narrowest - 1)


def test_infeasible_width_writes_nothing(tmp_path, capsys):
    status = build.main(["--out", str(tmp_path), "--cells-dir", str(CASES), "--width", "6", "synth_gate"])
    assert status == 1
    assert "infeasible at a width of 6 sites" in capsys.readouterr().err
    assert not list(tmp_path.glob("gds/*.gds"))


def test_exhausted_limit_is_unknown(tmp_path, capsys, placement):
    _, (_, narrowest, _, _) = placement
    argv = ["--out", str(tmp_path), "--cells-dir", str(CASES), "--routing-limit", "0.001", "--width", str(narrowest)]
    status = build.main([*argv, "synth_gate"])
    assert status == 1
    error = capsys.readouterr().err
    assert "synth_gate: routing" in error and "found no solution within 0.001" in error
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
    plan, report = synth.synthesise(circuit, GATE_SETTINGS, log=logged.append)
    assert tried == [tried[0], tried[0] + 2]
    assert report.skipped == [(tried[0], "UNKNOWN")]
    assert report.width_sites == tried[0] + 2
    assert logged == [f"synth_gate: routing at {tried[0]} sites is UNKNOWN, skipped"]


def test_every_width_failing_is_an_error(circuit, placement, monkeypatch):
    _, (_, narrowest, _, _) = placement

    def never(circuit, layout, netmap, settings, unmatched=()):
        raise synth.Infeasible(f"{circuit.name}: routing is infeasible at a width of {layout.width} sites")

    monkeypatch.setattr(synth, "route", never)
    settings = synth.Settings(extra_sites=2)
    with pytest.raises(synth.Infeasible, match=rf"no width from {narrowest} to {narrowest + 2} sites routes"):
        synth.synthesise(circuit, settings, log=lambda text: None)


# The one synthesis of a library cell in the tests: the smallest logic cell, against make cells
@pytest.mark.library_rebuild
def test_rebuild_is_byte_identical(tmp_path):
    first = {kind: built_file(kind, "ovr_dand2_1").read_bytes() for kind in ("gds", "lef")}
    print("rebuilding ovr_dand2_1 and comparing it with build/")
    assert build.main(["--out", str(tmp_path), "ovr_dand2_1"]) == 0
    for kind, made in first.items():
        assert (tmp_path / kind / f"ovr_dand2_1.{kind}").read_bytes() == made, kind


# Library cells are built by make cells only
def test_library_synthesis_is_refused(tmp_path):
    circuit = cdl.read(ROOT / "cells" / "ovr_dand2_1.cdl")
    with pytest.raises(LibrarySynthesisError, match="ovr_dand2_1"):
        synth.synthesise(circuit)
    with pytest.raises(LibrarySynthesisError, match="ovr_dand2_1"):
        build.main(["--out", str(tmp_path), "ovr_dand2_1"])
    assert not list(tmp_path.glob("gds/*.gds"))


def test_library_build_process_is_refused(tmp_path):
    with pytest.raises(LibrarySynthesisError, match="ovr_tap_2h"):
        subprocess.run([sys.executable, "-m", "ovrail.build", "--out", str(tmp_path), "ovr_tap_2h"], cwd=ROOT)
    assert not list(tmp_path.iterdir())


# Nets that are their own image, as CK of synth_clocked and CK and CKD of ovr_conv_1
@pytest.fixture(scope="module")
def clocked_placement():
    circuit = cdl.read(CASES / "synth_clocked.cdl")
    netmap = read_map(circuit)
    pairs = check_branches(circuit, netmap)
    placed, narrowest, _, series = place.place(circuit, pairs, 96, synth.Settings())
    return circuit, netmap, pairs, place.terminals(circuit, netmap, pairs, placed, series, narrowest)


@pytest.mark.parametrize("folder, name, nets", [
    (CASES, "synth_clocked", {"CK"}),
    (CASES, "synth_gate", set()),
    (ROOT / "cells", "ovr_conv_1", {"CK", "CKD"}),
    (ROOT / "cells", "ovr_dand2_1", set()),
])
def test_own_image_nets_are_found(folder, name, nets):
    circuit = cdl.read(folder / f"{name}.cdl")
    assert place.own_images(check_branches(circuit, read_map(circuit))) == nets


def test_centre_column_is_clear_for_a_crossing(clocked_placement):
    print("placing synth_clocked, whose CK reaches both halves")
    _, _, _, layout = clocked_placement
    assert layout.width % 2 == 1
    middle = (layout.width - 1) // 2
    column = [(middle, j) for j in range(4, 12)]
    assert not [point for point in column if point in layout.contacts or point in layout.stubs]
    assert not [point for point in column if point in layout.blocked]


def test_centre_is_kept_for_nets_that_are_their_own_image(clocked_placement):
    circuit, netmap, pairs, layout = clocked_placement
    router = route.Router(circuit, layout, netmap, synth.Settings(),
                          unmatched_nets(circuit, netmap, pairs))
    middle = ((layout.width - 1) // 2, place.CROSS_ROWS[0])

    # Both refused nets reach the centre, so only the centre rule keeps them out
    assert all(middle[0] in router.regions[net][1] and middle[1] in router.regions[net][0] for net in ("d_f", "h_f"))
    assert router._free("CK", "li1", middle)
    assert not router._free("d_f", "li1", middle)
    assert not router._free("h_f", "li1", middle)


def test_placement_of_another_length_is_refused(tmp_path):
    text = (CASES / "synth_gate.cdl").read_text()
    path = tmp_path / "synth_gate.cdl"
    path.write_text(text.replace("XMPA_t n_t A_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15",
                                 "XMPA_t n_t A_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.18")
                        .replace("XMPA_f n_f A_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15",
                                 "XMPA_f n_f A_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.18"))
    with pytest.raises(place.SynthesisError, match="MPA_f is L 0.18 um, other pfets L 0.15 um"):
        synth.synthesise(cdl.read(path))


# Greedy routing orders
def test_failing_net_is_moved_to_the_front(clocked_placement, monkeypatch):
    circuit, netmap, pairs, layout = clocked_placement
    router = route.Router(circuit, layout, netmap, synth.Settings(), unmatched_nets(circuit, netmap, pairs))
    router.build()
    orders = []

    def greedy(order):
        orders.append(list(order))
        routed = {net: (set(), []) for net in order[:1]}
        return (routed, None) if order[0] == "h_f" else (routed, "h_f")

    monkeypatch.setattr(router, "_greedy", greedy)
    assert router.hint().startswith("h_f ")
    assert orders[-1][0] == "h_f" and orders[-2][0] != "h_f"


def test_partial_route_hints_only_its_own_nets(clocked_placement):
    circuit, netmap, pairs, layout = clocked_placement
    router = route.Router(circuit, layout, netmap, synth.Settings(), unmatched_nets(circuit, netmap, pairs))
    router.build()
    trees, failed = router._greedy(["h_f"])
    assert failed is None and set(trees) == {"h_f"}
    router._apply(trees)
    proto = router.model.proto
    hinted = {proto.variables[index].name for index in proto.solution_hint.vars}
    assert hinted and all("h_f" in name or "h_t" in name for name in hinted)


# Contact rows of each diffusion width
@pytest.mark.parametrize("kind, width", [("n", 0.42), ("n", 0.6), ("p", 0.42), ("p", 0.79), ("p", 0.9)])
def test_contact_li1_stays_in_its_rows(kind, width):
    synth.check_contact_rows("cell", kind, {width})


@pytest.mark.parametrize("kind, widths, words", [
    ("n", {0.42, 0.61}, "nfet of W 0.61 um does not fit"),
    ("p", {0.91}, "pfet of W 0.91 um does not fit"),
])
def test_contact_width_out_of_its_rows_fails(kind, widths, words):
    with pytest.raises(place.SynthesisError, match=words):
        synth.check_contact_rows("cell", kind, widths)


@pytest.mark.parametrize("half", ["t", "f"])
def test_narrow_contacts_are_joined_to_every_row(half):
    strip = [(0, "contact", "VGND"), (1, "gate", "MN1"), (2, "contact", "n1"), (3, "gate", "MN2"), (4, "contact", "y")]
    assert synth.unjoined_contacts("n", half, strip, [0.42, 0.42, 0.42, 0.42, 0.42]) == []
    found = synth.unjoined_contacts("n", half, strip, [0.6, 0.6, 0.6, 0.42, 0.42])
    assert [(track, net) for track, net, _ in found] == [(0, "VGND"), (2, "n1")]
    assert found[0][2] == sorted(place.row(j, half) for j in place.NFET_ROWS)
    pfets = synth.unjoined_contacts("p", half, strip, [0.42, 0.42, 0.79, 0.79, 0.79])
    assert [(track, net) for track, net, _ in pfets] == [(0, "VGND")]
