"""Rendering of cell plans"""

import pytest

from ovrail import cdl
from ovrail.draw import PlanError, _strip, draw
from ovrail.plan import Column, Plan, Strip
from ovrail.shapes import Shapes

SCHEMATIC = """* Two pfets in series of unequal width
.SUBCKT two A B Y VPWR VGND VPB VNB
XMPA_t m A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMPB_t Y B m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS two
"""


def strip(narrow=0.42):
    """VPWR, a wide gate, an uncontacted node, a narrow gate and Y."""
    columns = [Column(0.23, "contact", net="VPWR"), Column(0.69, "gate", device="MPA_t"),
               Column(1.15, "node", net="m"),
               Column(1.61, "gate", device="MPB_t", y0=1.51, w=narrow), Column(2.07, "contact", net="Y")]
    return Strip("p", 1.51, 0.79, 0.15, columns)


def test_diffusion_steps_beside_a_narrow_gate():
    print("drawing a strip whose second gate is narrower")
    shapes = Shapes()
    _strip(shapes, strip())
    diffusion = sorted(shapes.boxes("diff"))
    assert diffusion == [(0.105, 1.51, 1.38, 2.3), (1.38, 1.51, 1.84, 1.93), (1.84, 1.51, 2.195, 2.3)]
    narrow_poly = [box for box in shapes.boxes("poly") if box[0] > 1.5]
    assert narrow_poly == [(1.535, 1.38, 1.685, 2.06)]


def test_strip_of_one_width_is_one_rectangle():
    shapes = Shapes()
    _strip(shapes, strip(narrow=0.79))
    assert shapes.boxes("diff") == [(0.105, 1.51, 2.195, 2.3)]


def test_gate_of_another_width_than_its_column_is_refused(tmp_path):
    path = tmp_path / "two.cdl"
    path.write_text(SCHEMATIC)
    circuit = cdl.read(path)
    plan = Plan("two", 2.3)
    plan.strips.append(strip(narrow=0.5))
    with pytest.raises(PlanError, match="MPB_t is W 0.42 L 0.15, the strip W 0.5"):
        draw(plan, circuit)
