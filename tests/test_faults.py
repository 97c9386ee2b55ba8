"""Flip-flop diffusion against its point image"""

import copy

import gdstk

from ovrail import synth
from ovrail.draw import draw
from ovrail.tech import CELL_HEIGHT, LAYERS

from conftest import GATE_SETTINGS, built_file


def test_clean_flip_flop_diffusion_is_its_own_point_image():
    cell = gdstk.read_gds(str(built_file("gds", "ovr_ddff_1"))).cells[0]
    stepped = [polygon for polygon in diffusion(cell) if len(polygon.points) > 4]
    print(f"clean ovr_ddff_1: {len(stepped)} stepped diffusions")
    assert stepped
    assert not without_image(cell)


def diffusion(cell):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYERS["diff"]]


def without_image(cell):
    """Diffusion polygons whose point image about the cell's centre is not drawn."""
    width = next(polygon for polygon in cell.polygons
                 if (polygon.layer, polygon.datatype) == LAYERS["boundary"]).bounding_box()[1][0]
    def outline(points):
        return tuple(sorted((round(x, 3), round(y, 3)) for x, y in points))
    drawn = {outline(polygon.points) for polygon in diffusion(cell)}
    return [polygon for polygon in diffusion(cell)
            if outline([(width - x, CELL_HEIGHT - y) for x, y in polygon.points]) not in drawn]


# The escape that the fault ddff_branch_resized models, on a small gate of the tests' own
def test_resized_branch_draws_one_strip_without_its_image(monkeypatch, gate_circuit):
    print("synthesising synth_gate with MPY_f at 0.42 um and a symmetry check that ignores W")
    circuit = copy.deepcopy(gate_circuit)
    circuit.devices["MPY_f"].w = 0.42
    real = synth.check_branches

    def ignoring_widths(circuit, netmap):
        resized = circuit.devices["MPY_f"]
        drawn, resized.w = resized.w, circuit.devices["MPY_t"].w
        try:
            return real(circuit, netmap)
        finally:
            resized.w = drawn

    monkeypatch.setattr(synth, "check_branches", ignoring_widths)
    plan, _ = synth.synthesise(circuit, GATE_SETTINGS, log=lambda text: None)
    cell = draw(plan, circuit).to_cell("synth_gate")
    unmatched = [polygon for polygon in without_image(cell) if polygon.bounding_box()[1][1] < CELL_HEIGHT / 2]
    assert len(unmatched) == 1
    (_, bottom), (_, top) = unmatched[0].bounding_box()
    assert (round(bottom, 3), round(top, 3)) == (1.51, 2.3)

    # Its unresized counterpart in the true half lost its image with it, and nothing else did
    counterparts = [polygon for polygon in without_image(cell) if polygon.bounding_box()[0][1] > CELL_HEIGHT / 2]
    assert len(counterparts) == 1
    (_, bottom), (_, top) = counterparts[0].bounding_box()
    assert (round(bottom, 3), round(top, 3)) == (round(CELL_HEIGHT - 2.3, 3), round(CELL_HEIGHT - 1.51, 3))
