"""Planted faults that must still build"""

import json

import gdstk

from ovrail.tech import CELL_HEIGHT, LAYERS


# Design review findings R11 and R18
def test_resized_flip_flop_builds(builds):
    print("reading ovr_ddff_1 built with one false-branch pfet resized, as the fault entries build it")
    out, status, error = builds["resized"]
    assert status == 0, error
    report = json.loads((out / "reports" / "ovr_ddff_1.json").read_text())
    assert report["width_sites"] > 0

    # Only one diffusion of the false branch, a pfet strip, lost its point image
    cell = gdstk.read_gds(str(out / "gds" / "ovr_ddff_1.gds")).cells[0]
    unmatched = [polygon for polygon in without_image(cell) if polygon.bounding_box()[1][1] < CELL_HEIGHT / 2]
    assert len(unmatched) == 1
    (_, bottom), (_, top) = unmatched[0].bounding_box()
    assert (round(bottom, 3), round(top, 3)) == (1.51, 2.3)


def test_clean_flip_flop_diffusion_is_its_own_point_image(built_cells):
    out, status = built_cells
    assert status == 0
    cell = gdstk.read_gds(str(out / "gds" / "ovr_ddff_1.gds")).cells[0]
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
