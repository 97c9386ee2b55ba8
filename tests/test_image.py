"""Point symmetry of the built cells"""

import json
from pathlib import Path

import gdstk
import pytest

from ovrail import cdl
from ovrail.symmetry import SUPPLIES, read_map
from ovrail.tech import CELL_HEIGHT, LAYERS

from conftest import built_file

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("ovr_dand2_1", "ovr_dxor2_1")
NAMES = {number: name for name, number in LAYERS.items()}


def regions(cell):
    """Polygons of a cell by layer name."""
    found = {}
    for polygon in cell.polygons:
        found.setdefault(NAMES[(polygon.layer, polygon.datatype)], []).append(polygon)
    return found


def rotated(polygons, width):
    """The point image about the cell centre."""
    turned = []
    for polygon in polygons:
        copy = gdstk.Polygon(polygon.points)
        copy.rotate(3.141592653589793, (width / 2, CELL_HEIGHT / 2))
        turned.append(copy)
    return turned


def unmatched(cell, width, exceptions):
    """Area (um2) on each layer that is not its own point image, less the listed exceptions."""
    allowed = {}
    for layer, box in exceptions:
        allowed.setdefault(layer, []).append(gdstk.rectangle(box[:2], box[2:]))
    left = {}
    for layer, polygons in regions(cell).items():
        difference = gdstk.boolean(polygons, rotated(polygons, width), "xor", precision=1e-4)
        spare = allowed.get(layer, [])
        spare = spare + rotated(spare, width)
        rest = gdstk.boolean(difference, spare, "not", precision=1e-4) if spare else difference
        area = sum(polygon.area() for polygon in rest)
        if area > 1e-6:
            left[layer] = round(area, 6)
    return left


def load(name):
    cell = gdstk.read_gds(str(built_file("gds", name))).cells[0]
    report = json.loads(built_file("reports", name).read_text())
    width = report["width_sites"] * 0.46
    return cell, width, [(layer, tuple(box)) for layer, box in report["asymmetric"]]


@pytest.mark.parametrize("name", CELLS)
def test_every_shape_has_its_image(name):
    cell, width, exceptions = load(name)
    assert unmatched(cell, width, exceptions) == {}


@pytest.mark.parametrize("name", CELLS)
def test_only_differing_ties_are_exceptions(name):
    circuit = cdl.read(ROOT / "cells" / f"{name}.cdl")
    differing = {d.name for d in circuit.branch("t") if d.kind == "p"
                 and d.gate in SUPPLIES and circuit.devices[d.name[:-2] + "_f"].gate != d.gate}
    _, _, exceptions = load(name)
    assert differing
    assert [layer for layer, _ in exceptions] == ["li1"] * 2 * len(differing)


@pytest.mark.parametrize("name", CELLS)
def test_pin_labels_are_images(name):
    cell, width, _ = load(name)
    netmap = read_map(cdl.read(ROOT / "cells" / f"{name}.cdl"))
    places = {label.text: label.origin for label in cell.labels if label.text not in SUPPLIES}
    assert places
    for text, (x, y) in places.items():
        image = places[netmap(text)]
        assert image == pytest.approx((width - x, CELL_HEIGHT - y), abs=1e-6), text


def test_moved_shape_is_found():
    cell, width, exceptions = load("ovr_dand2_1")
    moved = cell.copy("moved")
    metal = [p for p in moved.polygons if NAMES[(p.layer, p.datatype)] == "met1" and p.area() < 1][0]
    metal.translate(0.005, 0)
    assert set(unmatched(moved, width, exceptions)) == {"met1"}
