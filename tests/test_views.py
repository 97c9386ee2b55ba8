"""LEF pins"""

import math
import re

import pytest

from ovrail import cdl, synth
from ovrail.draw import draw
from ovrail.views import cell_lef

from conftest import CASES

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")

# hd tracks of met1 (y) and met2 (x), the met1 of an M1M2_PR via and the met1 spacing (m1.2)
MET1_TRACKS = (0.17, 0.34)
MET2_TRACKS = (0.23, 0.46)
VIA1_MET1 = (0.16, 0.13)
MET1_SPACING = 0.14


def read_lef(text):
    """{pin or "OBS": {(layer, box)}} of a one-macro LEF, and the number of rectangles in it."""
    groups, count = {}, 0
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.S | re.M) + \
            re.findall(r"^  (OBS)\n(.*?)^  END$", text, re.S | re.M):
        held, layer = set(), None
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                held.add((layer, tuple(round(float(value), 3) for value in words[1:5])))
                count += 1
        groups[name] = held
    return groups, count


def drawn(shapes, layer, net=None):
    return {(layer, tuple(round(value, 3) for value in box)) for box in shapes.boxes(layer, net)}


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def on_track(value, track):
    offset, pitch = track
    steps = (value - offset) / pitch
    return abs(steps - round(steps)) < 1e-6


def gap(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return math.hypot(dx, dy)


def abstract(circuit, plan):
    shapes = draw(plan, circuit)
    text = cell_lef(circuit.name, shapes, circuit.ports, "tests")
    groups, count = read_lef(text)
    return shapes, groups, count


@pytest.fixture(scope="module")
def clocked():
    """synth_clocked, whose outputs have two mcons each and whose CK is on li1 only."""
    print("synthesising synth_clocked")
    circuit = cdl.read(CASES / "synth_clocked.cdl")
    plan, _ = synth.synthesise(circuit, synth.Settings(), log=lambda text: None)
    return (circuit, *abstract(circuit, plan))


@pytest.fixture(scope="module")
def gate(gate_circuit, gate_plan):
    return (gate_circuit, *abstract(gate_circuit, gate_plan[0]))


@pytest.fixture(params=["clocked", "gate"])
def cell(request):
    return request.getfixturevalue(request.param)


def met1_ports(circuit, shapes):
    return [port for port in circuit.ports if port not in SUPPLIES and shapes.boxes("met1", port)]


def test_met1_pin_is_the_landing_nearest_the_label(cell):
    circuit, shapes, groups, _ = cell
    ports = met1_ports(circuit, shapes)
    assert ports
    for port in ports:
        print(f"{circuit.name}: pin {port}")
        pin = groups[port]
        assert {layer for layer, _ in pin} == {"met1"}
        assert pin <= drawn(shapes, "met1", port)

        # One mcon lies under every shape of the pin, and no other mcon of the net is nearer the label
        label = centre(shapes.boxes("li1_pin", port)[0])
        mcons = [box for box in shapes.boxes("mcon", port) if all(overlaps(box, held) for _, held in pin)]
        assert len(set(mcons)) == 1
        reach = math.dist(label, centre(mcons[0]))
        assert all(math.dist(label, centre(box)) >= reach - 1e-9 for box in shapes.boxes("mcon", port))

        # The pin holds all of the net's met1 over that mcon
        assert pin == {item for item in drawn(shapes, "met1", port) if overlaps(item[1], mcons[0])}


def test_outputs_with_two_mcons_hold_part_of_their_met1(clocked):
    circuit, shapes, groups, _ = clocked
    for port in ("Y_T", "Y_F"):
        assert len(set(shapes.boxes("mcon", port))) == 2
        assert len(groups[port]) < len(drawn(shapes, "met1", port))


def test_net_without_met1_keeps_all_its_li1(cell):
    circuit, shapes, groups, _ = cell
    ports = [port for port in circuit.ports if port not in SUPPLIES and not shapes.boxes("met1", port)]
    assert ports
    for port in ports:
        print(f"{circuit.name}: pin {port} on li1")
        assert groups[port] == drawn(shapes, "li1", port)


def test_supply_pins_hold_all_their_metal(cell):
    circuit, shapes, groups, _ = cell
    for port in ("VPWR", "VGND"):
        assert groups[port] == drawn(shapes, "li1", port) | drawn(shapes, "met1", port)


def test_every_metal_shape_is_covered_once(cell):
    circuit, shapes, groups, count = cell
    metal = [item for name, held in groups.items() for item in held if item[0] in ("li1", "met1")]
    print(f"{circuit.name}: {len(metal)} li1 and met1 rectangles in the abstract")
    assert len(metal) == len(set(metal))
    assert set(metal) == drawn(shapes, "li1") | drawn(shapes, "met1")
    assert count == len(metal) + sum(len(groups.get(port, ())) for port in ("VPB", "VNB"))


def test_via1_fits_on_every_met1_pin(cell):
    circuit, shapes, groups, _ = cell
    for port in met1_ports(circuit, shapes):
        pin = groups[port]
        mcon = next(box for box in shapes.boxes("mcon", port) if all(overlaps(box, held) for _, held in pin))
        x, y = centre(mcon)
        print(f"{circuit.name}: via1 on {port} at ({x:.3f}, {y:.3f})")
        assert on_track(x, MET2_TRACKS) and on_track(y, MET1_TRACKS)

        # Its met1 keeps the spacing to all metal outside the pin, the net's own OBS included
        via = (x - VIA1_MET1[0], y - VIA1_MET1[1], x + VIA1_MET1[0], y + VIA1_MET1[1])
        outside = drawn(shapes, "met1") - pin
        assert outside
        assert min(gap(via, box) for _, box in outside) >= MET1_SPACING - 1e-9
