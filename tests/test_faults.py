"""Flip-flop diffusion against its point image"""

import gdstk

from ovrail.tech import CELL_HEIGHT, LAYERS

from conftest import built_file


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
