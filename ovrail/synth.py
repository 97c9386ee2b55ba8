"""In-cell placement and routing with CP-SAT"""

import sys
from dataclasses import dataclass, field

from .pcells import licon_stack
from .place import (NFET_ROWS, PAD_ROW, PFET_ROWS, Infeasible, SynthesisError, Unknown, own_images, place,
                    row, terminals)
from .plan import Column, Plan, Strip
from .route import route
from .symmetry import check_branches, read_map, unmatched_nets
from .tech import CELL_HEIGHT, ROW_HEIGHT, SITE_WIDTH, snap

# Diffusion edges of the template: the nfet ends 0.215 um below the pad
# licons and the pfet starts 0.235 um above them (licon.14, licon.9)
NFET_TOP = 0.89
PFET_BOTTOM = 1.51
ENDCAP = 0.13


@dataclass
class Settings:
    seed: int = 1
    placement_limit: float = 20.0     # deterministic seconds
    routing_limit: float = 2.0
    extra_sites: int = 4              # widths tried past the narrowest placement
    margin: int = 2                   # tracks a net may stray beyond its terminals
    free_nets: tuple = ()             # nets routed without the image constraint


@dataclass
class Report:
    cell: str
    width_sites: int = 0
    placement: dict = field(default_factory=dict)
    routing: dict = field(default_factory=dict)
    skipped: list = field(default_factory=list)     # (sites, status) of widths that did not route
    asymmetric: list = field(default_factory=list)  # (layer, box) drawn in one branch only: tie closures


def track_x(i):
    return snap(SITE_WIDTH / 2 + SITE_WIDTH * i)


def row_y(j):
    return snap(0.17 + 0.34 * j)


# Drawing plan

def _box(point, half_x, half_y):
    x, y = track_x(point[0]), row_y(point[1])
    return (snap(x - half_x), snap(y - half_y), snap(x + half_x), snap(y + half_y))


def _span(a, b, half):
    """li1 or met1 between two grid points, of the given half width."""
    (x0, y0), (x1, y1) = (track_x(a[0]), row_y(a[1])), (track_x(b[0]), row_y(b[1]))
    return (snap(min(x0, x1) - half), snap(min(y0, y1) - half), snap(max(x0, x1) + half), snap(max(y0, y1) + half))


def diffusion_bottom(kind, half, w):
    y0 = PFET_BOTTOM if kind == "p" else snap(NFET_TOP - w)
    return snap(CELL_HEIGHT - y0 - w) if half == "t" else y0


def contact_li1(kind, half, width):
    """Lower and upper edge of the li1 over the licons of a contact column of that width."""
    bottom = diffusion_bottom(kind, half, width)
    licons = licon_stack(bottom, snap(bottom + width), 0.06)
    return licons[0] - 0.085 - 0.08, licons[-1] + 0.085 + 0.08


def check_contact_rows(cell, kind, widths):
    """Refuse a contact width whose li1 leaves its rows."""
    rows = PFET_ROWS if kind == "p" else NFET_ROWS
    for width in sorted(widths):
        bottom, top = contact_li1(kind, "f", width)
        if bottom < row_y(rows[0]) - 0.085 - 1e-9 or top > row_y(rows[-1]) + 0.085 + 1e-9:
            raise SynthesisError(f"{cell}: a {kind}fet of W {width} um does not fit its contact rows")


def unjoined_contacts(kind, half, strip, widths):
    """(track, net, rows) of each contact column whose licons leave a contact row unjoined."""
    rows = sorted(row(j, half) for j in (PFET_ROWS if kind == "p" else NFET_ROWS))
    found = []
    for (track, role, net), width in zip(strip, widths):
        if role != "contact":
            continue
        low, high = contact_li1(kind, half, width)
        if any(row_y(j) + 0.085 < low - 1e-9 or row_y(j) - 0.085 > high + 1e-9 for j in rows):
            found.append((track, net, rows))
    return found


def to_plan(circuit, layout, wires, points):
    """A plan for ovrail.draw from a placement and its routes."""
    plan = Plan(circuit.name, snap(layout.width * SITE_WIDTH))

    # Diffusion strips, with the li1 over each contact column. A column between
    # gates of two widths takes the wider, so the diffusion steps beside the narrow gate.
    for half, kind, strip in layout.strips:
        gates = [circuit.devices[name] if role == "gate" else None for _, role, name in strip]
        widths = []
        for index, device in enumerate(gates):
            beside = [gates[k].w for k in (index - 1, index + 1) if 0 <= k < len(gates) and gates[k]]
            widths.append(device.w if device else max(beside))
        w = max(widths)
        l = next(device.l for device in gates if device)
        columns = [Column(track_x(track), role, **({"device": name} if role == "gate" else {"net": name}))
                   for track, role, name in strip]
        for column, width in zip(columns, widths):
            if abs(width - w) > 1e-9:
                column.y0, column.w = diffusion_bottom(kind, half, width), width
        plan.strips.append(Strip(kind, diffusion_bottom(kind, half, w), w, l, columns))
        contacts = {width for (_, role, _), width in zip(strip, widths) if role == "contact"}
        check_contact_rows(circuit.name, kind, contacts | {w})

        # Join the rows of a narrow contact column, which its licons do not span
        for track, net, rows in unjoined_contacts(kind, half, strip, widths):
            plan.li1.append((_span((track, rows[0]), (track, rows[-1]), 0.085), net))

    for point, net in layout.contacts.items():
        plan.li1.append((_box(point, 0.085, 0.085), net))

    # Gate lines from each diffusion to its column's pad
    for half, track, kind, device in layout.gates:
        x = track_x(track)
        if kind == "n":
            y0, y1 = snap(NFET_TOP - device.w) - ENDCAP, row_y(PAD_ROW)
        else:
            y0, y1 = row_y(PAD_ROW), PFET_BOTTOM + device.w + ENDCAP
        if half == "t":
            y0, y1 = snap(CELL_HEIGHT - y1), snap(CELL_HEIGHT - y0)
        plan.poly.append(((snap(x - device.l / 2), y0, snap(x + device.l / 2), y1), device.gate))
    for (track, j), net in layout.pads.items():
        plan.poly_contacts.append((track_x(track), row_y(j), net, False))

    # Supply drops to the rails
    for track, half, net in layout.drops:
        if net == "VPWR":
            start = row_y(row(PFET_ROWS[-1], half))
            plan.rail_drops.append((track_x(track), start, ROW_HEIGHT, net))
        else:
            start = row_y(row(NFET_ROWS[0], half))
            plan.rail_drops.append((track_x(track), start, CELL_HEIGHT if half == "t" else 0.0, net))

    # Tie stubs over their own gate column, and the closure that each tie needs
    tied = {(track, half): net for track, half, net, _ in layout.ties}
    for track, half, net, closure in layout.ties:
        image = tied.get((layout.width - 1 - track, "f" if half == "t" else "t"))
        unmatched = plan.closures if image != net else []
        low, high = (track, row(NFET_ROWS[0], half)), (track, row(PFET_ROWS[-1], half))
        plan.li1.append((_span(low, high, 0.085), net))

        # A tie whose image gate is a signal has no stub at the image point
        if image is None:
            unmatched.append(("li1", _span(low, high, 0.085)))
        end = low if net == "VGND" else high
        if closure is not None:
            box = _span(end, (closure, end[1]), 0.085)
            plan.li1.append((box, net))
            unmatched.append(("li1", box))
            continue
        rail = ROW_HEIGHT if net == "VPWR" else (CELL_HEIGHT if half == "t" else 0.0)
        plan.rail_drops.append((track_x(track), row_y(end[1]), rail, net))
        x, y = track_x(track), row_y(end[1])
        unmatched.append(("li1", (snap(x - 0.085), min(y, snap(rail - 0.085)), snap(x + 0.085), max(y, snap(rail + 0.085)))))
        unmatched.append(("mcon", (snap(x - 0.085), snap(rail - 0.085), snap(x + 0.085), snap(rail + 0.085))))

    # Routed li1 and met1
    for net, layer, point in sorted(points):
        if layer == "li1":
            plan.li1.append((_box(point, 0.085, 0.085), net))
    for net, a, b in wires["li1"]:
        plan.li1.append((_span(a, b, 0.085), net))
    for net, a, b in wires["met1"]:
        plan.met1.append((_span(a, b, 0.07), net))
    for net, point in wires["via"]:
        plan.mcons.append((track_x(point[0]), row_y(point[1]), net))
        plan.met1.append((_box(point, 0.145, 0.115), net))

    # A pin with no met1 wire gets a landing of the minimum met1 area (m1.6)
    for net, point in wires.get("access", []):
        plan.met1.append((_box(point, 0.185, 0.115), net))

    # A pin label on each signal port
    for net, point in layout.pins.items():
        plan.pins[net] = [_box(point, 0.085, 0.085)]
    return plan


# Cells without devices

def _ties(circuit):
    """A tap cell: substrate ties by both VGND rails and an n-well tie across the middle."""
    if set(circuit.ports) != {"VPWR", "VGND"}:
        raise SynthesisError(f"{circuit.name}: a cell without devices must be a tap (VPWR, VGND)")
    width = SITE_WIDTH
    plan = Plan(circuit.name, width, taps=True)
    x = snap(width / 2)
    for top in (False, True):
        y0, y1 = sorted((snap(CELL_HEIGHT - 0.33) if top else 0.33, snap(CELL_HEIGHT - 0.85) if top else 0.85))
        plan.tap_strips.append(("substrate", x, y0, y1, "VGND"))
        plan.rail_drops.append((x, snap((y0 + y1) / 2), CELL_HEIGHT if top else 0.0, "VGND"))
    plan.tap_strips.append(("well", x, 1.52, snap(CELL_HEIGHT - 1.52), "VPWR"))
    plan.rail_drops.append((x, ROW_HEIGHT, ROW_HEIGHT, "VPWR"))
    plan.li1.append(((0.0, snap(ROW_HEIGHT - 0.085), width, snap(ROW_HEIGHT + 0.085)), "VPWR"))
    return plan


def synthesise(circuit, settings=None, width=None, log=None):
    """Place and route a cell; the narrowest width that routes, or the given one.

    A width whose routing is infeasible or runs out of its limit is logged
    and skipped, up to extra_sites past the narrowest placement.
    """
    settings = settings or Settings()
    log = log or (lambda text: print(text, file=sys.stderr))
    report = Report(circuit.name)
    if not circuit.devices:
        report.width_sites = 1
        return _ties(circuit), report

    netmap = read_map(circuit)
    pairs = check_branches(circuit, netmap)
    unmatched = unmatched_nets(circuit, netmap, pairs) | set(settings.free_nets)
    placed, narrowest, report.placement, series = place(circuit, pairs, width or 96, settings)
    if width is not None and narrowest > width:
        raise Infeasible(f"{circuit.name}: placement is infeasible at a width of {width} sites")
    # Step by two sites: gate columns of the two halves then keep one parity, and an
    # input crossing the VPWR rail finds a column that is clear in both pfet bands
    widest = narrowest + settings.extra_sites
    widths = [width] if width else range(narrowest, widest + 1, 2)
    failures = []
    for sites in widths:
        # A cell with a net that is its own image widens on both sides, to keep its centre column
        shift = (sites - narrowest) // 2 if own_images(pairs) else 0
        moved = {name: (track + shift, flipped) for name, (track, flipped) in placed.items()}
        layout = terminals(circuit, netmap, pairs, moved, series, sites)
        try:
            wires, points, report.routing = route(circuit, layout, netmap, settings, unmatched)
        except (Infeasible, Unknown) as error:
            status = "INFEASIBLE" if isinstance(error, Infeasible) else "UNKNOWN"
            report.skipped.append((sites, status))
            failures.append(error)
            log(f"{circuit.name}: routing at {sites} sites is {status}, skipped")
            continue
        report.width_sites = sites
        plan = to_plan(circuit, layout, wires, points)
        report.asymmetric = list(plan.closures)
        return plan, report

    # Every width failed: Unknown if any of them ran out of its limit
    kind = Unknown if any(isinstance(error, Unknown) for error in failures) else Infeasible
    raise kind(f"{circuit.name}: no width from {widths[0]} to {widths[-1]} sites routes: "
               + "; ".join(str(error) for error in failures))
