"""Planted faults that must still build"""

import json

import gdstk

from ovrail.tech import LAYERS


# Design review findings R11 and R18
def test_resized_flip_flop_builds(builds):
    print("reading ovr_ddff_1 built with one false-branch pfet resized, as the fault entries build it")
    out, status, error = builds["resized"]
    assert status == 0, error
    report = json.loads((out / "reports" / "ovr_ddff_1.json").read_text())
    assert report["width_sites"] > 0

    # One diffusion, a pfet strip of the false branch, steps beside the narrow gate
    cell = gdstk.read_gds(str(out / "gds" / "ovr_ddff_1.gds")).cells[0]
    stepped = [polygon for polygon in cell.polygons
               if (polygon.layer, polygon.datatype) == LAYERS["diff"] and len(polygon.points) > 4]
    assert len(stepped) == 1
    (_, bottom), (_, top) = stepped[0].bounding_box()
    assert (round(bottom, 3), round(top, 3)) == (1.51, 2.3)


def test_clean_flip_flop_has_no_step(built_cells):
    out, status = built_cells
    assert status == 0
    cell = gdstk.read_gds(str(out / "gds" / "ovr_ddff_1.gds")).cells[0]
    assert not [polygon for polygon in cell.polygons
                if (polygon.layer, polygon.datatype) == LAYERS["diff"] and len(polygon.points) > 4]
