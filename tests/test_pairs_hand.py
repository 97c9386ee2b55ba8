"""Hand calculation against the rail-pair bench"""

import math
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk
import numpy as np
import pytest

from conftest import built_file

ROOT = Path(__file__).resolve().parent.parent
CELL = "ovr_dxor2_1"
NET = "Y_T"
TOLERANCE = 0.25

# Magic's coefficients, from sky130A.tech, extract section, style ngspice, nominal
# variants (), (orig) and (si). Areas in aF/um^2, edges in aF/um, distances in um.
AREA = {"poly": 106.13, "li1": 36.99, "met1": 25.78}       # defaultareacap, and defaultoverlap to either well
PERIMETER = {"poly": 55.27, "li1": 40.70, "met1": 40.57}   # defaultperimeter
SIDEWALL = {"poly": (16.0, 0.0), "li1": (25.5, 0.14), "met1": (44.0, 0.25)}   # defaultsidewall, value and offset
OVERLAP = {                                                # defaultoverlap, upper layer over lower one
    ("li1", "diff"): 55.3, ("li1", "poly"): 94.16,
    ("met1", "diff"): 33.6, ("met1", "poly"): 44.81, ("met1", "li1"): 114.20,
}
FRINGE = {                                                 # defaultsideoverlap, from an edge onto another layer
    ("li1", "diff"): 44.27, ("li1", "poly"): 51.85, ("li1", "met1"): 34.70,
    ("poly", "li1"): 25.14, ("poly", "met1"): 16.69,
    ("met1", "diff"): 43.10, ("met1", "poly"): 46.72, ("met1", "li1"): 59.50,
}
SIDEHALO = 8.0

# Magic spreads an edge's fringe field over a distance d as 0.6366 atan(k d), where k is
# 0.02 times the area coefficient of the two layers (FRINGE_MULT in Magic's ExtTech.c). Two
# li1 wires extracted on their own give this and the sidewall form C = c L / (d + offset).
FRINGE_MULT = 0.02

GRID = 0.005
GDS = {"diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20)}
PIN_LABELS = {(67, 5): "li1", (68, 5): "met1"}


def spread(factor, distance):
    return 0.6366 * math.atan(factor * distance)


def merged(cell, layer):
    return gdstk.boolean([p for p in cell.polygons if (p.layer, p.datatype) == GDS[layer]], [], "or", precision=1e-4)


def touching(a, b):
    (ax0, ay0), (ax1, ay1) = a.bounding_box()
    (bx0, by0), (bx1, by1) = b.bounding_box()
    if ax1 < bx0 or bx1 < ax0 or ay1 < by0 or by1 < ay0:
        return False
    return bool(gdstk.boolean(a, b, "and", precision=1e-4))


def read_layout(path):
    """Rasters of node numbers for diff (source and drain), poly, li1 and met1, and the pin labels' nodes."""
    cell = gdstk.read_gds(str(path)).top_level()[0]
    diff, poly = merged(cell, "diff"), merged(cell, "poly")

    # Join conductors through licon and mcon
    pieces = [("diff", p) for p in gdstk.boolean(diff, poly, "not", precision=1e-4)]
    pieces += [(layer, p) for layer in ("poly", "li1", "met1") for p in merged(cell, layer)]
    parent = list(range(len(pieces)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for cut, layers in (("licon", ("li1", "diff", "poly")), ("mcon", ("met1", "li1"))):
        for via in merged(cell, cut):
            joined = [i for i, (layer, p) in enumerate(pieces) if layer in layers and touching(via, p)]
            for i in joined[1:]:
                parent[root(i)] = root(joined[0])
    nodes = {r: n + 1 for n, r in enumerate(sorted({root(i) for i in range(len(pieces))}))}

    # Paint each piece on a 5 nm grid
    (x0, y0), (x1, y1) = cell.bounding_box()
    shape = (round((y1 - y0) / GRID), round((x1 - x0) / GRID))
    grids = {layer: np.zeros(shape, np.int32) for layer in ("diff", "poly", "li1", "met1")}
    channel = np.zeros(shape, bool)

    def paint(polygon):
        (px0, py0), (px1, py1) = polygon.bounding_box()
        c0, c1 = round((px0 - x0) / GRID), round((px1 - x0) / GRID)
        r0, r1 = round((py0 - y0) / GRID), round((py1 - y0) / GRID)
        xs, ys = np.meshgrid(x0 + (np.arange(c0, c1) + 0.5) * GRID, y0 + (np.arange(r0, r1) + 0.5) * GRID)
        inside = np.array(gdstk.inside(np.column_stack([xs.ravel(), ys.ravel()]), [polygon])).reshape(xs.shape)
        return (slice(r0, r1), slice(c0, c1)), inside

    for i, (layer, polygon) in enumerate(pieces):
        where, inside = paint(polygon)
        grids[layer][where][inside] = nodes[root(i)]
    for polygon in gdstk.boolean(diff, poly, "and", precision=1e-4):
        where, inside = paint(polygon)
        channel[where] |= inside

    labels = {}
    for label in cell.labels:
        layer = PIN_LABELS.get((label.layer, label.texttype))
        if layer:
            row, column = int((label.origin[1] - y0) / GRID), int((label.origin[0] - x0) / GRID)
            labels.setdefault(label.text, set()).add(int(grids[layer][row, column]))
    return grids, channel, labels, len(nodes) + 1


def capacitance(grids, channel, count):
    """Magic's wiring capacitance: a matrix between nodes, and each node's share to substrate and wells.

    Gate and junction capacitance are not here, because Magic leaves them to the device models."""
    coupling, ground = np.zeros((count, count)), np.zeros(count)
    diff, poly, li1, met1 = (grids[layer] for layer in ("diff", "poly", "li1", "met1"))
    wire_poly = np.where(channel, 0, poly)
    pixel = GRID * GRID

    def couple(upper, lower, value):
        hit = (upper > 0) & (lower > 0) & (upper != lower)
        np.add.at(coupling, (upper[hit], lower[hit]), value)

    # Areas over the nearest conductor below, or over substrate and wells
    couple(met1, li1, OVERLAP["met1", "li1"] * pixel)
    open_below = li1 == 0
    couple(np.where(open_below, met1, 0), poly, OVERLAP["met1", "poly"] * pixel)
    open_below &= poly == 0
    couple(np.where(open_below, met1, 0), diff, OVERLAP["met1", "diff"] * pixel)
    open_below &= diff == 0
    np.add.at(ground, met1[open_below & (met1 > 0)], AREA["met1"] * pixel)
    couple(li1, poly, OVERLAP["li1", "poly"] * pixel)
    open_below = poly == 0
    couple(np.where(open_below, li1, 0), diff, OVERLAP["li1", "diff"] * pixel)
    open_below &= diff == 0
    np.add.at(ground, li1[open_below & (li1 > 0)], AREA["li1"] * pixel)
    np.add.at(ground, wire_poly[wire_poly > 0], AREA["poly"] * pixel)

    # Name the nearest conductor below and above each point
    kinds = ("", "diff", "poly", "li1", "met1")

    def nearest(*layers):
        node, kind = np.zeros_like(diff), np.zeros_like(diff)
        for layer in layers:
            hit = (grids[layer] > 0) & (node == 0)
            node[hit], kind[hit] = grids[layer][hit], kinds.index(layer)
        return node, kind

    views = {"li1": (nearest("poly", "diff"), nearest("met1")),
             "met1": (nearest("li1", "poly", "diff"), nearest()),
             "poly": (nearest(), nearest("li1", "met1"))}
    edges = {"li1": (li1, li1), "met1": (met1, met1), "poly": (wire_poly, poly)}

    # Walk out from every edge, in each of four directions
    for layer, (grid, same_plane) in edges.items():
        (below, below_kind), (above, above_kind) = views[layer]
        to_ground = FRINGE_MULT * AREA[layer]
        for turn in range(4):
            turned = [np.rot90(a, turn) for a in (same_plane, grid, below, below_kind, above, above_kind, diff)]
            rows = Counter(tuple(a[i].tobytes() for a in turned) for i in range(turned[0].shape[0]))
            for key, repeats in rows.items():
                blocks, edge_nodes, low, low_kind, high, high_kind, sources = (np.frombuffer(b, np.int32) for b in key)
                length = GRID * repeats
                columns = len(edge_nodes)
                occupied = np.flatnonzero(blocks)
                for j in np.flatnonzero(edge_nodes):
                    if j + 1 < columns and (blocks[j + 1] or (layer == "poly" and sources[j + 1])):
                        continue
                    node, start = edge_nodes[j], j + 1
                    ahead = occupied[np.searchsorted(occupied, start):]

                    # Sidewall to the facing shape, half from each side
                    if len(ahead) and (ahead[0] - start) * GRID < SIDEHALO:
                        stop, gap = ahead[0], (ahead[0] - start) * GRID
                        if blocks[stop] != node:
                            value, offset = SIDEWALL[layer]
                            if gap + offset > 0:
                                coupling[node, blocks[stop]] += 0.5 * value * length / (gap + offset)
                    else:
                        stop, gap = min(columns, start + round(SIDEHALO / GRID)), SIDEHALO

                    # Fringe onto conductors below and above, the rest to substrate
                    unshielded = spread(to_ground, gap)
                    for targets, target_kinds, downward in ((low, low_kind, True), (high, high_kind, False)):
                        run = targets[start:stop]
                        if not len(run):
                            continue
                        bounds = np.concatenate([[0], np.flatnonzero(np.diff(run)) + 1, [len(run)]])
                        for near, far in zip(bounds[:-1], bounds[1:]):
                            other = run[near]
                            if not other:
                                continue
                            target = kinds[target_kinds[start + near]]
                            near_um, far_um = near * GRID, far * GRID
                            if downward:
                                unshielded -= spread(to_ground, far_um) - spread(to_ground, near_um)
                            if other != node:
                                factor = FRINGE_MULT * OVERLAP.get((layer, target), OVERLAP.get((target, layer)))
                                coupling[node, other] += FRINGE[layer, target] * length * (
                                    spread(factor, far_um) - spread(factor, near_um))
                    ground[node] += PERIMETER[layer] * length * unshielded
    return coupling, ground


def bench_farads(netlist, net):
    done = subprocess.run([sys.executable, "-m", "ovrail.benches.pairs", str(netlist)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    for true, false, true_ff, false_ff in re.findall(r"^pair (\S+)/(\S+) (\S+) fF (\S+) fF", done.stdout, re.MULTILINE):
        if net in (true, false):
            return float(true_ff if net == true else false_ff) * 1e-15
    raise AssertionError(f"the bench printed no pair with {net}")


def test_bench_agrees_with_hand_calculation(dxor2_extracted):
    layout = built_file("gds", CELL)
    grids, channel, labels, count = read_layout(layout)
    assert len(labels.get(NET, ())) == 1, f"{NET} should be one labelled node, found {labels.get(NET)}"
    node = labels[NET].pop()

    # Check that the net drives no gate, so no gate capacitance is missing from either side
    assert not (grids["poly"] == node).any()
    assert (grids["li1"] == node).any() and (grids["diff"] == node).any()

    print(f"tracing {NET} in {layout.name}, {count - 1} nodes")
    coupling, ground = capacitance(grids, channel, count)
    hand = (coupling[node].sum() + coupling[:, node].sum() + ground[node]) * 1e-18
    bench = bench_farads(dxor2_extracted, NET)
    print(f"{NET}: hand {hand * 1e15:.4f} fF (substrate and wells {ground[node] * 1e-3:.4f} fF), "
          f"bench {bench * 1e15:.4f} fF, ratio {bench / hand:.3f}")
    assert abs(bench / hand - 1) <= TOLERANCE
