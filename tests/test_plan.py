"""Synthesised cell plans"""

from collections import Counter
from pathlib import Path

import pytest

from ovrail import cdl
from ovrail.tech import SITE_WIDTH, TRACK_PITCH_X, TRACK_PITCH_Y, TRACK_X0, TRACK_Y0

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = sorted((ROOT / "cells").glob("*.cdl"))


@pytest.fixture(scope="module")
def circuit(gate_circuit):
    return gate_circuit


@pytest.fixture(scope="module")
def plan(gate_plan):
    return gate_plan[0]


def on_pitch(value, origin, pitch):
    steps = (value - origin) / pitch
    return abs(steps - round(steps)) < 1e-6


def test_width_is_whole_sites(plan):
    assert on_pitch(plan.width, 0.0, SITE_WIDTH)


def test_signal_pins_cover_track_point(plan):
    for net, boxes in plan.pins.items():
        x0, y0, x1, y1 = boxes[0]
        xs = [TRACK_X0 + TRACK_PITCH_X * k for k in range(int(plan.width / TRACK_PITCH_X) + 1)]
        ys = [TRACK_Y0 + TRACK_PITCH_Y * j for j in range(int(y1 / TRACK_PITCH_Y) + 1)]
        covered = [(x, y) for x in xs for y in ys
                   if x0 - 1e-6 <= x <= x1 + 1e-6 and y0 - 1e-6 <= y <= y1 + 1e-6]
        assert covered, f"pin {net} {boxes[0]} covers no track point"


def test_gate_pads_on_track_points(plan):
    for x, y, _, _ in plan.poly_contacts:
        assert on_pitch(x, TRACK_X0, TRACK_PITCH_X) and on_pitch(y, TRACK_Y0, TRACK_PITCH_Y)


def test_every_device_has_one_gate(plan, circuit):
    gates = Counter(column.device for strip in plan.strips
                    for column in strip.columns if column.role == "gate")
    assert set(gates) == set(circuit.devices)
    assert all(count == 1 for count in gates.values())


# Design review finding R7
@pytest.mark.parametrize("path", SCHEMATICS, ids=[path.stem for path in SCHEMATICS])
def test_schematic_fets_are_wide_enough(path):
    for device in cdl.read(path).devices.values():
        assert device.w >= 0.42 - 1e-9, f"{device.name} W {device.w}"
