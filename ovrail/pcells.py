"""Device PCells"""

import math
from numbers import Real

from .shapes import Shapes
from .tech import NFET, NFET_SPECIAL, PFET, RULES, on_grid, snap


class PCellError(ValueError):
    """A parameter that breaks a rule of the kit."""


KINDS = {"nfet_01v8": "n", "pfet_01v8_hvt": "p"}
TAP_KINDS = ("substrate", "well")
VIA_TOPS = ("met1", "met2")


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise PCellError(f"{name} {value!r} is not a number")
    if math.isnan(value) or math.isinf(value):
        raise PCellError(f"{name} {value!r} is not a finite number")
    if value <= 0:
        raise PCellError(f"{name} {value!r} um must be positive")
    if not on_grid(value):
        raise PCellError(f"grid: {name} {value!r} um is off the 0.005 um grid")
    return float(value)


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise PCellError(f"{name} {value!r} is not a whole number")
    if value < 1:
        raise PCellError(f"{name} {value} must be 1 or more")
    return value


def check_fet(kind, w, l, nf, standard_cell=False):
    """Validate FET parameters and return the SPICE model name."""
    if kind not in KINDS:
        raise PCellError(f"unknown FET type {kind!r} (nfet_01v8 or pfet_01v8_hvt)")
    w = _number("W", w)
    l = _number("L", l)
    _count("nf", nf)
    if l < RULES["poly.1a"] - 1e-9:
        raise PCellError(f"poly.1a: L {l} um is below {RULES['poly.1a']} um")
    if kind == "pfet_01v8_hvt":
        if w < RULES["difftap.2"] - 1e-9:
            raise PCellError(f"difftap.2: pfet W {w} um is below {RULES['difftap.2']} um")
        return PFET
    if standard_cell:
        if w < RULES["difftap.2_sc"] - 1e-9:
            raise PCellError(
                f"difftap.2: nfet W {w} um is below {RULES['difftap.2_sc']} um inside areaid.standardc")
        return NFET_SPECIAL if w < RULES["difftap.2"] - 1e-9 else NFET
    if w < RULES["difftap.2"] - 1e-9:
        raise PCellError(
            f"difftap.2: nfet W {w} um is below {RULES['difftap.2']} um outside areaid.standardc")
    return NFET


def contact_pitch(l):
    """Distance between diffusion contact centres across one gate."""
    return snap(RULES["licon.1"] + 2 * RULES["licon.11"] + l)


def licon_stack(y0, y1, enclosure):
    """Centres of licons that fit between y0 and y1 with the given end enclosure."""
    size, space = RULES["licon.1"], RULES["licon.2"]
    room = (y1 - y0) - 2 * enclosure
    count = max(1, int((room - size) // (size + space) + 1 + 1e-9))
    span = count * size + (count - 1) * space
    first = (y0 + y1) / 2 - span / 2 + size / 2
    return [snap(first + k * (size + space)) for k in range(count)]


def diff_contact(shapes, x, y0, y1, net, layer_below="diff", short_side=""):
    """Licons along a diffusion column, covered by li1.

    On the short side the li1 ends at the licon, and the caller must enclose
    that licon across instead.
    """
    half = RULES["licon.1"] / 2
    enclosure = RULES["licon.5c"] if layer_below == "diff" else RULES["licon.7"]
    centres = licon_stack(y0, y1, enclosure)
    for yc in centres:
        shapes.add("licon", x - half, yc - half, x + half, yc + half, net)
    top = centres[-1] + half + (0 if short_side == "above" else RULES["li.5"])
    bottom = centres[0] - half - (0 if short_side == "below" else RULES["li.5"])
    shapes.add("li1", x - half, bottom, x + half, top, net)
    return bottom, top


def poly_contact(shapes, x, y, net, vertical=True, npc=True):
    """Poly pad with one licon and an li1 landing, with its own npc unless a band has one."""
    half = RULES["licon.1"] / 2
    wide = half + RULES["licon.8a"]
    narrow = half + RULES["licon.8"]
    if vertical:
        shapes.add("poly", x - narrow, y - wide, x + narrow, y + wide, net)
        shapes.add("li1", x - half, y - half - RULES["li.5"], x + half, y + half + RULES["li.5"], net)
    else:
        shapes.add("poly", x - wide, y - narrow, x + wide, y + narrow, net)
        shapes.add("li1", x - half - RULES["li.5"], y - half, x + half + RULES["li.5"], y + half, net)
    shapes.add("licon", x - half, y - half, x + half, y + half, net)
    if npc:
        grow = half + RULES["licon.15"]
        shapes.add("npc", x - grow, y - grow, x + grow, y + grow)


def mcon(shapes, x, y, net, horizontal=True):
    """One mcon with its met1 landing."""
    half = RULES["ct.1"] / 2
    shapes.add("mcon", x - half, y - half, x + half, y + half, net)
    wide = half + RULES["m1.5"]
    narrow = half + RULES["m1.4"]
    if horizontal:
        shapes.add("met1", x - wide, y - narrow, x + wide, y + narrow, net)
    else:
        shapes.add("met1", x - narrow, y - wide, x + narrow, y + wide, net)


def fet(kind, w, l=0.15, nf=1, standard_cell=False, nets=("D", "G", "S", "B")):
    """A fingered FET with its diffusion at the origin, returned with its model name.

    Fingers alternate source and drain, starting with the source, and every gate
    joins a poly bar above the diffusion that carries the gate contact.
    """
    model = check_fet(kind, w, l, nf, standard_cell)
    drain, gate, source, body = nets
    shapes = Shapes()
    pitch = contact_pitch(l)
    half = RULES["licon.1"] / 2
    left = -half - RULES["licon.5a"]
    right = nf * pitch + half + RULES["licon.5a"]
    shapes.add("diff", left, 0, right, w)

    # Contacts and gates
    for index in range(nf + 1):
        net = source if index % 2 == 0 else drain
        diff_contact(shapes, index * pitch, 0, w, net)
    bar_bottom = w + RULES["poly.8"]
    bar_top = bar_bottom + RULES["poly.1a"]
    for index in range(nf):
        xg = index * pitch + pitch / 2
        shapes.add("poly", xg - l / 2, -RULES["poly.8"], xg + l / 2, bar_top, gate)
    first, last = pitch / 2 - l / 2, (nf - 1) * pitch + pitch / 2 + l / 2
    shapes.add("poly", first, bar_bottom, last, bar_top, gate)

    # Gate contact clear of the diffusion
    clearance = RULES["licon.9"] if kind == "pfet_01v8_hvt" else RULES["licon.14"]
    yc = w + clearance + half
    xc = (first + last) / 2
    poly_contact(shapes, xc, yc, gate, vertical=False)
    shapes.add("poly", xc - RULES["poly.1a"] / 2, bar_bottom, xc + RULES["poly.1a"] / 2, yc, gate)

    # Implant, well and threshold layers
    grow = RULES["nsd.5a"]
    implant = "psdm" if kind == "pfet_01v8_hvt" else "nsdm"
    shapes.add(implant, left - grow, -grow, right + grow, w + grow)
    if kind == "pfet_01v8_hvt":
        well = RULES["difftap.8"]
        x0, x1 = left - well, right + well
        y0, y1 = -well, w + well
        if x1 - x0 < RULES["nwell.1"]:
            x0, x1 = (x0 + x1) / 2 - RULES["nwell.1"] / 2, (x0 + x1) / 2 + RULES["nwell.1"] / 2
        if y1 - y0 < RULES["nwell.1"]:
            y0, y1 = (y0 + y1) / 2 - RULES["nwell.1"] / 2, (y0 + y1) / 2 + RULES["nwell.1"] / 2
        shapes.add("nwell", x0, y0, x1, y1, body)
        shapes.add("hvtp", x0, y0, x1, y1)
    if standard_cell:
        box = shapes.bbox("diff")
        shapes.add("areaid_sc", box[0] - 0.5, box[1] - 0.5, box[2] + 0.5, box[3] + 1.0)
    return shapes, model


def tap(kind, length, net="B"):
    """A substrate (p+) or well (n+) tap strip, one licon wide, along y from the origin."""
    if kind not in TAP_KINDS:
        raise PCellError(f"unknown tap type {kind!r} (substrate or well)")
    length = _number("length", length)
    minimum = RULES["licon.1"] + 2 * RULES["licon.7"]
    if length < minimum - 1e-9:
        raise PCellError(f"licon.7: tap length {length} um is below {minimum:.2f} um")
    shapes = Shapes()
    width = RULES["licon.1"]
    shapes.add("tap", -width / 2, 0, width / 2, length, net)
    diff_contact(shapes, 0, 0, length, net, layer_below="tap")
    grow = RULES["nsd.5a"]
    implant = "psdm" if kind == "substrate" else "nsdm"
    shapes.add(implant, -width / 2 - grow, -grow, width / 2 + grow, length + grow)
    if kind == "well":
        well = max(RULES["difftap.10"], (RULES["nwell.1"] - width) / 2)
        shapes.add("nwell", -width / 2 - well, -RULES["difftap.10"], width / 2 + well,
                   length + RULES["difftap.10"], net)
    return shapes


def via_stack(top, columns, rows, net="N"):
    """An li1 to met1 (or met2) contact array centred on the origin."""
    if top not in VIA_TOPS:
        raise PCellError(f"unknown via stack top {top!r} (met1 or met2)")
    _count("columns", columns)
    _count("rows", rows)
    shapes = Shapes()

    # li1 and mcons
    size, pitch = RULES["ct.1"], RULES["ct.1"] + RULES["ct.2"]
    width = columns * pitch - RULES["ct.2"]
    height = rows * pitch - RULES["ct.2"]
    for i in range(columns):
        for j in range(rows):
            x = -width / 2 + size / 2 + i * pitch
            y = -height / 2 + size / 2 + j * pitch
            shapes.add("mcon", x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)
    shapes.add("li1", -width / 2, -height / 2 - RULES["li.5"], width / 2, height / 2 + RULES["li.5"], net)
    met1_x = width / 2 + RULES["m1.5"]
    met1_y = height / 2 + RULES["m1.4"]

    # Vias to met2
    if top == "met2":
        size, pitch = RULES["via.1a"], RULES["via.1a"] + RULES["via.2"]
        vwidth = columns * pitch - RULES["via.2"]
        vheight = rows * pitch - RULES["via.2"]
        for i in range(columns):
            for j in range(rows):
                x = -vwidth / 2 + size / 2 + i * pitch
                y = -vheight / 2 + size / 2 + j * pitch
                shapes.add("via", x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)
        met1_x = max(met1_x, vwidth / 2 + RULES["via.5a"])
        met1_y = max(met1_y, vheight / 2 + RULES["via.4a"])
        met2_x = vwidth / 2 + RULES["m2.5"]
        met2_y = vheight / 2 + RULES["m2.4"]
        met2_x = max(met2_x, snap(RULES["m2.6"] / (4 * met2_y) + 0.0025))
        shapes.add("met2", -met2_x, -met2_y, met2_x, met2_y, net)

    # Stretch a small landing to the minimum metal area
    met1_x = max(met1_x, snap(RULES["m1.6"] / (4 * met1_y) + 0.0025))
    shapes.add("met1", -met1_x, -met1_y, met1_x, met1_y, net)
    return shapes
