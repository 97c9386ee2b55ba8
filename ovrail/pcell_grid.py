"""PCell acceptance grid"""

import argparse
import itertools
import random
import sys
from dataclasses import dataclass
from pathlib import Path

from . import pcells, tech
from .shapes import write_gds

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "cells" / "pcells"
GENERATOR = "ovrail.pcell_grid"

# Rings large enough to hold the minimum FET that they tie
RING_SIZES = ((1.60, 2.60), (2.50, 3.00))
TAP_DEVICE = {"substrate": "nfet_01v8", "well": "pfet_01v8_hvt"}


@dataclass(frozen=True)
class Point:
    name: str
    kind: str          # fet, tap, guard_ring or via_stack
    params: tuple      # (key, value) pairs


def _um(value):
    """A length as it appears in a cell name: 0.415 -> 0p415, 1.0 -> 1."""
    return f"{value:g}".replace(".", "p")


def fet_point(device, w, l, nf, standard_cell=False):
    prefix = "nfet" if device == "nfet_01v8" else "pfet"
    marker = "_sc" if standard_cell else ""
    name = f"{prefix}{marker}_w{_um(w)}_l{_um(l)}_nf{nf}"
    return Point(name, "fet", (("kind", device), ("w", w), ("l", l), ("nf", nf),
                               ("standard_cell", standard_cell)))


def grid():
    """The acceptance grid of the device PCells."""
    points = [fet_point(device, w, l, nf) for device, w, l, nf in itertools.product(
        ("nfet_01v8", "pfet_01v8_hvt"), (0.42, 1.00), (0.15, 0.50), (1, 2, 3))]
    points += [fet_point("nfet_01v8", 0.36, 0.15, nf, standard_cell=True) for nf in (1, 2)]
    for kind, length in itertools.product(pcells.TAP_KINDS, (0.415, 1.00)):
        points.append(Point(f"tap_{kind}_l{_um(length)}", "tap", (("kind", kind), ("length", length))))
    for kind, (width, height) in itertools.product(pcells.TAP_KINDS, RING_SIZES):
        points.append(Point(f"ring_{kind}_{_um(width)}x{_um(height)}", "guard_ring",
                            (("kind", kind), ("inner_width", width), ("inner_height", height))))
    for top, (columns, rows) in itertools.product(pcells.VIA_TOPS, ((1, 1), (2, 3))):
        points.append(Point(f"via_{top}_{columns}x{rows}", "via_stack",
                            (("top", top), ("columns", columns), ("rows", rows))))
    return points


def random_points(count, seed, attempts=None):
    """Distinct random legal parameter sets, drawn from one seed.

    A set drawn again is skipped, and the draw gives up after a fixed number
    of attempts rather than repeat a point.
    """
    draw = random.Random(seed)
    points, seen = [], set()
    attempts = attempts if attempts is not None else 100 * count
    for _ in range(attempts):
        if len(points) == count:
            break
        point = _random_point(draw)
        if (point.kind, point.params) in seen:
            continue
        seen.add((point.kind, point.params))
        points.append(Point(f"r{len(points):02d}_{point.name}", point.kind, point.params))
    if len(points) < count:
        raise ValueError(f"only {len(points)} distinct points in {attempts} draws from seed {seed}, {count} asked")
    return points


def _random_point(draw):
    """One random legal parameter set."""
    kind = draw.choice(("fet", "tap", "guard_ring", "via_stack"))
    if kind == "fet":
        device = draw.choice(tuple(pcells.KINDS))
        standard_cell = device == "nfet_01v8" and draw.random() < 0.3
        w_min = 0.36 if standard_cell else 0.42
        w = tech.snap(draw.uniform(w_min, 2.0))
        l = tech.snap(draw.uniform(0.15, 1.0))
        point = fet_point(device, w, l, draw.randint(1, 4), standard_cell)
    elif kind == "tap":
        tap_kind = draw.choice(pcells.TAP_KINDS)
        length = tech.snap(draw.uniform(pcells.tap_minimum(), 3.0))
        point = Point(f"tap_{tap_kind}_l{_um(length)}", kind, (("kind", tap_kind), ("length", length)))
    elif kind == "guard_ring":
        ring_kind = draw.choice(pcells.TAP_KINDS)
        width = tech.snap(draw.uniform(RING_SIZES[0][0], 4.0))
        height = tech.snap(draw.uniform(RING_SIZES[0][1], 4.0))
        point = Point(f"ring_{ring_kind}_{_um(width)}x{_um(height)}", kind,
                      (("kind", ring_kind), ("inner_width", width), ("inner_height", height)))
    else:
        top = draw.choice(pcells.VIA_TOPS)
        columns, rows = draw.randint(1, 4), draw.randint(1, 4)
        point = Point(f"via_{top}_{columns}x{rows}", kind, (("top", top), ("columns", columns), ("rows", rows)))
    return point


def _extent(shapes):
    boxes = [box for layer in ("diff", "tap", "poly", "li1") for box in shapes.boxes(layer)]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def _ringed(kind, width, height):
    """A minimum FET whose only body tie is the ring around it."""
    ring = pcells.guard_ring(kind, width, height, label=True)
    device, model = pcells.fet(TAP_DEVICE[kind], 0.42, 0.15, 1, body_tap=False, labels="DGS")
    x0, y0, x1, y1 = _extent(device)
    margin = pcells.RULES["difftap.3"] + 0.1
    if x1 - x0 + 2 * margin > width or y1 - y0 + 2 * margin > height:
        raise ValueError(f"a {width} x {height} um guard ring cannot hold its FET")
    ring.extend(device, dx=tech.snap((width - x1 - x0) / 2), dy=tech.snap((height - y1 - y0) / 2))
    return ring, model


def _lifted_drain(top, columns, rows):
    """A minimum nfet whose drain pin is the top of the via stack."""
    shapes, model = pcells.fet("nfet_01v8", 0.42, 0.15, 1, labels="GSB")
    bar = shapes.boxes("li1", "D")[-1]
    stack = pcells.via_stack(top, columns, rows, net="D", label=True)
    sx0, sy0, sx1, sy1 = stack.bbox("li1")
    x = tech.snap(_extent(shapes)[2] + pcells.RULES["li.3"] + 0.3 - sx0)
    y = tech.snap((bar[1] + bar[3]) / 2)
    shapes.extend(stack, dx=x, dy=y)
    shapes.add("li1", bar[0], bar[1], x + sx0 + 0.01, bar[3], "D")
    return shapes, model


def render(point):
    """Shapes and the schematic of one point, the schematic from its hand-written template."""
    params = dict(point.params)
    template = (TEMPLATES / f"{point.kind}.cdl").read_text()
    if point.kind == "fet":
        shapes, model = pcells.fet(params["kind"], params["w"], params["l"], params["nf"],
                                   params["standard_cell"])
        return shapes, template.format(name=point.name, model=model, w=f"{params['w']:g}",
                                       l=f"{params['l']:g}", nf=params["nf"])
    if point.kind == "tap":
        shapes, model = pcells.fet(TAP_DEVICE[params["kind"]], 0.42, 0.15, 1, tap_length=params["length"])
    elif point.kind == "guard_ring":
        shapes, model = _ringed(params["kind"], params["inner_width"], params["inner_height"])
    else:
        shapes, model = _lifted_drain(params["top"], params["columns"], params["rows"])
    return shapes, template.format(name=point.name, model=model)


def build(points, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for point in points:
        shapes, text = render(point)
        write_gds([shapes.to_cell(point.name)], out / f"{point.name}.gds")
        (out / f"{point.name}.cdl").write_text(text)
        print(f"drew {point.name}")


def config(points, name, folder):
    """A sign-off configuration with one block a grid point."""
    cells = "".join(f'    "{point.name}",\n' for point in points)
    return (f"# Generated by {GENERATOR}; do not edit.\n\n"
            f'include = "signoff/pcells.limits.toml"\n'
            f'name = "{name}"\n\n'
            f"[library]\n"
            f"cells = [\n{cells}]\n"
            f'layout = "{folder}/{{cell}}.gds"\n'
            f'schematic = "{folder}/{{cell}}.cdl"\n'
            f"row = false\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the PCell grid, or a random draw of legal points")
    parser.add_argument("--out", default="build/pcells")
    parser.add_argument("--config", help="write the sign-off configuration of the points to this file")
    parser.add_argument("--random", type=int, metavar="N", help="draw N random legal points instead")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        points = random_points(args.random, args.seed) if args.random else grid()
        if args.random:
            print(f"drew {len(points)} distinct points from seed {args.seed}")
        build(points, args.out)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.config:
        name = f"pcells-random-{args.seed}" if args.random else "pcells"
        Path(args.config).write_text(config(points, name, args.out))
        print(f"wrote {args.config} with {len(points)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
