"""CP-SAT synthesis"""

from pathlib import Path

import pytest

from ovrail import build, cdl, place, route, synth
from ovrail.symmetry import check_branches, read_map, unmatched_nets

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


# Nets that are their own image, as CK and CKD of ovr_conv_1
@pytest.fixture(scope="module")
def converter_placement():
    circuit = cdl.read(ROOT / "cells" / "ovr_conv_1.cdl")
    netmap = read_map(circuit)
    pairs = check_branches(circuit, netmap)
    placed, narrowest, _, series = place.place(circuit, pairs, 96, synth.Settings())
    return circuit, netmap, pairs, place.terminals(circuit, netmap, pairs, placed, series, narrowest)


def test_own_image_nets_are_found():
    circuit = cdl.read(ROOT / "cells" / "ovr_conv_1.cdl")
    assert place.own_images(check_branches(circuit, read_map(circuit))) == {"CK", "CKD"}
    gate = cdl.read(ROOT / "cells" / "ovr_dand2_1.cdl")
    assert place.own_images(check_branches(gate, read_map(gate))) == set()


def test_centre_column_is_clear_for_a_crossing(converter_placement):
    print("placing ovr_conv_1, whose CK and CKD reach both halves")
    _, _, _, layout = converter_placement
    assert layout.width % 2 == 1
    middle = (layout.width - 1) // 2
    column = [(middle, j) for j in range(4, 12)]
    assert not [point for point in column if point in layout.contacts or point in layout.stubs]
    assert not [point for point in column if point in layout.blocked]


def test_centre_is_kept_for_nets_that_are_their_own_image(converter_placement):
    circuit, netmap, pairs, layout = converter_placement
    router = route.Router(circuit, layout, netmap, synth.Settings(),
                          unmatched_nets(circuit, netmap, pairs))
    middle = ((layout.width - 1) // 2, place.CROSS_ROWS[0])
    assert router._free("CK", "li1", middle)
    assert not router._free("d_f", "li1", middle)
    assert not router._free("s_f", "li1", middle)


def test_placement_of_another_length_is_refused(tmp_path):
    text = (ROOT / "cells" / "ovr_dand2_1.cdl").read_text()
    path = tmp_path / "ovr_dand2_1.cdl"
    path.write_text(text.replace("XMP1A_t n1_t A_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15",
                                 "XMP1A_t n1_t A_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.18")
                        .replace("XMP1A_f n1_f A_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15",
                                 "XMP1A_f n1_f A_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.18"))
    with pytest.raises(place.SynthesisError, match="MP1A_f is L 0.18 um, other pfets L 0.15 um"):
        synth.synthesise(cdl.read(path))


# Greedy routing orders
def test_failing_net_is_moved_to_the_front(converter_placement, monkeypatch):
    circuit, netmap, pairs, layout = converter_placement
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


def test_partial_route_hints_only_its_own_nets(converter_placement):
    circuit, netmap, pairs, layout = converter_placement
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
