"""PCell limits"""

import itertools
import math

import gdstk
import pytest

from ovrail import pcells
from ovrail.pcells import PCellError
from ovrail.tech import NFET, NFET_SPECIAL, PFET, RULES


def gate_count(shapes):
    """Channels, counted as separate pieces of poly over diffusion."""
    return len(gdstk.boolean(shapes.merged("poly"), shapes.merged("diff"), "and", precision=1e-4))


def assert_rejected(call, rule, value):
    with pytest.raises(PCellError) as caught:
        call()
    message = str(caught.value)
    assert rule in message
    assert repr(value) in message


# FETs at their limits
@pytest.mark.parametrize("kind, w, standard_cell, model", [
    ("nfet_01v8", 0.42, False, NFET),
    ("nfet_01v8", 0.36, True, NFET_SPECIAL),
    ("nfet_01v8", 0.415, True, NFET_SPECIAL),
    ("nfet_01v8", 0.42, True, NFET),
    ("pfet_01v8_hvt", 0.42, False, PFET),
])
def test_fet_width_limit_accepted(kind, w, standard_cell, model):
    shapes, drawn_model = pcells.fet(kind, w, l=0.15, nf=1, standard_cell=standard_cell)
    assert drawn_model == model
    assert gate_count(shapes) == 1


GRID_POINTS = list(itertools.product(
    ("nfet_01v8", "pfet_01v8_hvt"), (0.42, 1.00), (0.15, 0.50), (1, 2, 3)))


@pytest.mark.parametrize("kind, w, l, nf", GRID_POINTS)
def test_fet_grid_draws_every_finger(kind, w, l, nf):
    shapes, _ = pcells.fet(kind, w, l=l, nf=nf)
    assert gate_count(shapes) == nf
    assert len(shapes.boxes("diff")) == 1


# FETs just past their limits
@pytest.mark.parametrize("kind, w, standard_cell", [
    ("nfet_01v8", 0.41, False),
    ("nfet_01v8", 0.35, True),
    ("pfet_01v8_hvt", 0.41, False),
])
def test_fet_narrow_width_rejected(kind, w, standard_cell):
    assert_rejected(lambda: pcells.fet(kind, w, standard_cell=standard_cell), "difftap.2", w)


def test_fet_short_gate_rejected():
    assert_rejected(lambda: pcells.fet("nfet_01v8", 0.42, l=0.145), "poly.1a", 0.145)


def test_fet_no_fingers_rejected():
    assert_rejected(lambda: pcells.fet("nfet_01v8", 0.42, nf=0), "nf", 0)


def test_fet_off_grid_width_rejected():
    assert_rejected(lambda: pcells.fet("nfet_01v8", 0.4225), "grid", 0.4225)


@pytest.mark.parametrize("w", ["0.42", math.nan, -0.42, math.inf, True])
def test_fet_garbled_width_rejected(w):
    assert_rejected(lambda: pcells.fet("nfet_01v8", w), "W", w)


@pytest.mark.parametrize("nf", [2.0, True])
def test_fet_garbled_finger_count_rejected(nf):
    assert_rejected(lambda: pcells.fet("nfet_01v8", 0.42, nf=nf), "nf", nf)


def test_fet_unknown_type_rejected():
    assert_rejected(lambda: pcells.fet("nokit_fet", 0.42), "type", "nokit_fet")


# Taps
@pytest.mark.parametrize("kind", ["substrate", "well"])
def test_tap_minimum_length_accepted(kind):
    shapes = pcells.tap(kind, 0.415)
    assert len(shapes.boxes("licon")) == 1
    assert shapes.boxes("tap") == [(-0.085, 0.0, 0.085, 0.415)]


@pytest.mark.parametrize("kind", ["substrate", "well"])
def test_tap_short_length_rejected(kind):
    rule = "psd.10b" if kind == "substrate" else "nsd.10b"
    assert_rejected(lambda: pcells.tap(kind, 0.41), rule, 0.41)


@pytest.mark.parametrize("length", ["0.41", math.nan, -0.41, math.inf, True])
def test_tap_garbled_length_rejected(length):
    assert_rejected(lambda: pcells.tap("substrate", length), "length", length)


def test_tap_unknown_kind_rejected():
    assert_rejected(lambda: pcells.tap("ring", 0.41), "tap", "ring")


# Via stacks
@pytest.mark.parametrize("top, columns, rows", [
    ("met1", 1, 1), ("met1", 2, 3), ("met2", 1, 1), ("met2", 2, 3)])
def test_via_stack_accepted(top, columns, rows):
    shapes = pcells.via_stack(top, columns, rows)
    assert len(shapes.boxes("mcon")) == columns * rows
    assert len(shapes.boxes("via")) == (columns * rows if top == "met2" else 0)
    assert len(shapes.boxes("met1")) == 1


@pytest.mark.parametrize("columns, rows, name, value", [
    (0, 1, "columns", 0), (1, -1, "rows", -1), (2.0, 1, "columns", 2.0)])
def test_via_stack_bad_count_rejected(columns, rows, name, value):
    assert_rejected(lambda: pcells.via_stack("met1", columns, rows), name, value)


def test_via_stack_unknown_top_rejected():
    assert_rejected(lambda: pcells.via_stack("met3", 1, 1), "top", "met3")


def test_via_stack_met1_meets_minimum_area():
    shapes = pcells.via_stack("met1", 1, 1)
    for x0, y0, x1, y1 in shapes.boxes("met1"):
        assert (x1 - x0) * (y1 - y0) >= RULES["m1.6"] - 1e-9, "m1.6"


# Guard rings
@pytest.mark.parametrize("kind", ["substrate", "well"])
def test_guard_ring_minimum_accepted(kind):
    minimum = pcells.ring_minimum()
    shapes = pcells.guard_ring(kind, minimum, minimum)
    assert minimum == 0.79
    assert len(shapes.boxes("tap")) == 4
    assert shapes.boxes("licon")


@pytest.mark.parametrize("width, height", [(0.785, 0.79), (0.79, 0.785)])
def test_guard_ring_too_small_rejected(width, height):
    small = width if width < height else height
    assert_rejected(lambda: pcells.guard_ring("substrate", width, height), "difftap.3", small)


@pytest.mark.parametrize("size", ["1.0", math.nan, -1.0, True])
def test_guard_ring_garbled_size_rejected(size):
    assert_rejected(lambda: pcells.guard_ring("well", size, 1.0), "inner width", size)


def test_guard_ring_unknown_kind_rejected():
    assert_rejected(lambda: pcells.guard_ring("nokit_ring", 1.0, 1.0), "guard ring", "nokit_ring")


# Via stacks with a given landing
@pytest.mark.parametrize("top, columns, rows, width, height", [
    ("met1", 1, 1, 0.37, 0.23), ("met1", 2, 3, 0.65, 0.95),
    ("met2", 1, 1, 0.32, 0.26), ("met2", 2, 3, 0.64, 0.92),
])
def test_via_stack_landing_at_enclosure_accepted(top, columns, rows, width, height):
    shapes = pcells.via_stack(top, columns, rows, width=width, height=height)
    box = shapes.bbox(top)
    assert round(box[2] - box[0], 3) == width
    assert round(box[3] - box[1], 3) == height


@pytest.mark.parametrize("top, width, height, rule, value", [
    ("met1", 0.365, 0.23, "m1.5", 0.365), ("met1", 0.37, 0.225, "m1.4", 0.225),
    ("met2", 0.315, 0.26, "m2.5", 0.315), ("met2", 0.32, 0.255, "m2.4", 0.255),
])
def test_via_stack_landing_past_enclosure_rejected(top, width, height, rule, value):
    assert_rejected(lambda: pcells.via_stack(top, 1, 1, width=width, height=height), rule, value)


def test_via_stack_garbled_landing_rejected():
    assert_rejected(lambda: pcells.via_stack("met1", 1, 1, width="wide"), "width", "wide")


def test_off_grid_ring_and_landing_rejected():
    assert_rejected(lambda: pcells.guard_ring("substrate", 1.0025, 1.0), "grid", 1.0025)
    assert_rejected(lambda: pcells.via_stack("met2", 1, 1, height=0.3025), "grid", 0.3025)
    assert_rejected(lambda: pcells.tap("well", 0.5025), "grid", 0.5025)


# Shapes on the grid for odd parameters that random draws once broke
ODD_CASES = [
    lambda: pcells.fet("pfet_01v8_hvt", 1.505, l=0.975, nf=1)[0],
    lambda: pcells.fet("pfet_01v8_hvt", 1.745, l=0.625, nf=1)[0],
    lambda: pcells.guard_ring("well", 3.785, 3.525),
    lambda: pcells.guard_ring("substrate", 1.655, 3.51),
    lambda: pcells.fet("nfet_01v8", 0.36, l=0.15, nf=2, standard_cell=True)[0],
]


@pytest.mark.parametrize("case", range(len(ODD_CASES)))
def test_odd_parameters_stay_on_grid(case):
    shapes = ODD_CASES[case]()
    for layer in shapes.rects:
        for box in shapes.boxes(layer):
            assert all(abs(v / 0.005 - round(v / 0.005)) < 1e-6 for v in box), (layer, box)
    licons = sorted(shapes.boxes("licon"))
    for box in licons:
        assert round(box[2] - box[0], 3) == round(box[3] - box[1], 3) == 0.17
    for first, second in itertools.combinations(licons, 2):
        gap_x = max(second[0] - first[2], first[0] - second[2])
        gap_y = max(second[1] - first[3], first[1] - second[3])
        assert max(gap_x, gap_y) >= 0.17 - 1e-9, (first, second)
