"""Device PCells"""

import math
from numbers import Real

from .shapes import Shapes
from .tech import GRID, NFET, NFET_SPECIAL, PFET, RULES, on_grid, snap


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
    """Centres of licons that fit between y0 and y1 with the given end enclosure.

    The stack is centred to the grid below, so every centre is an exact grid step.
    """
    size, space = RULES["licon.1"], RULES["licon.2"]
    room = (y1 - y0) - 2 * enclosure
    count = max(1, int((room - size) // (size + space) + 1 + 1e-9))
    span = count * size + (count - 1) * space
    slack = math.floor(max(room - span, 0) / 2 / GRID + 1e-6) * GRID
    first = snap(y0 + enclosure + size / 2 + slack)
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


def _label(shapes, net, box):
    shapes.add("li1_pin", *box, net)
    shapes.label("li1_label", net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def fet(kind, w, l=0.15, nf=1, standard_cell=False, nets=("D", "G", "S", "B"),
        tap_length=None, body_tap=True, labels="DGSB"):
    """A fingered FET with its diffusion at the origin and a body tap on its left.

    Fingers alternate source and drain, starting with the source. Sources are
    joined on li1 below the diffusion, drains above it, and the gates on a poly
    bar above the drain bar that carries the gate contact. Without body_tap the
    caller ties the body, with a guard ring for example. labels names the
    terminals that get a pin. Returns the shapes and the SPICE model name.
    """
    model = check_fet(kind, w, l, nf, standard_cell)
    drain, gate, source, body = nets
    shapes = Shapes()
    pitch = contact_pitch(l)
    half = RULES["licon.1"] / 2
    space = RULES["li.3"]
    left = -half - RULES["licon.5a"]
    right = nf * pitch + half + RULES["licon.5a"]
    shapes.add("diff", left, 0, right, w)

    # Source and drain contacts with their bars
    source_bar = (-RULES["poly.8"] - space - RULES["li.1"], -RULES["poly.8"] - space)
    drain_bar = (w + RULES["poly.8"] + 0.1, w + RULES["poly.8"] + 0.1 + RULES["li.1"])
    for index in range(nf + 1):
        x = index * pitch
        net = source if index % 2 == 0 else drain
        bottom, top = diff_contact(shapes, x, 0, w, net)
        if net == source:
            shapes.add("li1", x - half, source_bar[0], x + half, top, net)
        else:
            shapes.add("li1", x - half, bottom, x + half, drain_bar[1], net)
    sources = [index * pitch for index in range(0, nf + 1, 2)]
    drains = [index * pitch for index in range(1, nf + 1, 2)]
    source_box = shapes.add("li1", sources[0] - half, source_bar[0], sources[-1] + half, source_bar[1], source)
    drain_box = shapes.add("li1", drains[0] - half, drain_bar[0], drains[-1] + half, drain_bar[1], drain)

    # Gates on a poly bar above the drain bar, contacted in the middle
    pad_y = drain_bar[1] + space + half
    bar = (pad_y - half - RULES["licon.8"], pad_y + half + RULES["licon.8"])
    gates = [index * pitch + pitch / 2 for index in range(nf)]
    for xg in gates:
        shapes.add("poly", xg - l / 2, -RULES["poly.8"], xg + l / 2, bar[1], gate)
    shapes.add("poly", gates[0] - l / 2, bar[0], gates[-1] + l / 2, bar[1], gate)
    xc = snap((gates[0] + gates[-1]) / 2)
    poly_contact(shapes, xc, pad_y, gate, vertical=False)
    gate_box = (xc - half - RULES["li.5"], pad_y - half, xc + half + RULES["li.5"], pad_y + half)

    # Body tap beside the diffusion
    grow = RULES["nsd.5a"]
    device_implant, tap_implant = ("psdm", "nsdm") if kind == "pfet_01v8_hvt" else ("nsdm", "psdm")
    x_tap = left - RULES["difftap.3"] - half
    outer = left - grow
    low, high = -grow, w + grow
    body_box = None
    if body_tap:
        length = max(w, tap_minimum()) if tap_length is None else tap_length
        tap_kind = "well" if kind == "pfet_01v8_hvt" else "substrate"
        strip = tap(tap_kind, length, body)
        y_tap = snap((w - length) / 2)
        shapes.extend(Shapes({layer: items for layer, items in strip.rects.items()
                              if layer in ("tap", "licon", "li1")}), dx=x_tap, dy=y_tap)
        body_box = shapes.boxes("li1", body)[0]

        # Implants split halfway between tap and diffusion
        split = (left + x_tap + half) / 2
        outer = x_tap - half - grow
        low, high = min(0, y_tap) - grow, max(w, y_tap + length) + grow
        shapes.add(tap_implant, outer, low, split, high)
        shapes.add(device_implant, split, low, right + grow, high)
    else:
        shapes.add(device_implant, outer, low, right + grow, high)

    # Well and threshold implant of the pfet
    if kind == "pfet_01v8_hvt":
        well = RULES["difftap.8"]
        shapes.add("nwell", outer - well, low - well, right + well, high + well, body)
        shapes.add("hvtp", outer - well, low - well, right + well, high + well)
    if standard_cell:
        shapes.add("areaid_sc", outer - 0.5, source_bar[0] - 0.5, right + 0.5, pad_y + 0.5)

    # Terminal pins
    for net, box in ((drain, drain_box), (gate, gate_box), (source, source_box), (body, body_box)):
        if box is not None and net in [dict(zip("DGSB", nets))[key] for key in labels]:
            _label(shapes, net, box)
    return shapes, model


def tap_minimum():
    """Shortest tap strip: its licon's enclosure, and the tap area of psd.10b and nsd.10b."""
    by_contact = RULES["licon.1"] + 2 * RULES["licon.7"]
    by_area = math.ceil(RULES["psd.10b"] / RULES["licon.1"] / GRID - 1e-6) * GRID
    return snap(max(by_contact, by_area))


def tap(kind, length, net="B", label=False):
    """A substrate (p+) or well (n+) tap strip, one licon wide, along y from the origin."""
    if kind not in TAP_KINDS:
        raise PCellError(f"unknown tap type {kind!r} (substrate or well)")
    length = _number("length", length)
    minimum = tap_minimum()
    if length < minimum - 1e-9:
        rule = "psd.10b" if kind == "substrate" else "nsd.10b"
        raise PCellError(f"{rule}: tap length {length!r} um is below {minimum} um")
    shapes = Shapes()
    width = RULES["licon.1"]
    shapes.add("tap", -width / 2, 0, width / 2, length, net)
    diff_contact(shapes, 0, 0, length, net, layer_below="tap")
    grow = RULES["nsd.5a"]
    implant = "psdm" if kind == "substrate" else "nsdm"
    shapes.add(implant, -width / 2 - grow, -grow, width / 2 + grow, length + grow)
    if kind == "well":
        well = max(RULES["difftap.10"], (RULES["nwell.1"] - width) / 2)
        end = max(RULES["difftap.10"], (RULES["nwell.1"] - length) / 2)
        shapes.add("nwell", -width / 2 - well, -end, width / 2 + well, length + end, net)
    if label:
        _label(shapes, net, shapes.boxes("li1", net)[0])
    return shapes


def ring_minimum():
    """Smallest inner size: one contacted diffusion row and its spacing to the ring."""
    return snap(RULES["licon.1"] + 2 * RULES["licon.5a"] + 2 * RULES["difftap.3"])


def guard_ring(kind, inner_width, inner_height, net="B", label=False):
    """A p+ ring in the substrate or an n+ ring in an n-well around an inner area at the origin."""
    if kind not in TAP_KINDS:
        raise PCellError(f"unknown guard ring type {kind!r} (substrate or well)")
    inner_width = _number("inner width", inner_width)
    inner_height = _number("inner height", inner_height)
    minimum = ring_minimum()
    for name, value in (("inner width", inner_width), ("inner height", inner_height)):
        if value < minimum - 1e-9:
            raise PCellError(f"difftap.3: guard ring {name} {value!r} um leaves no room for one "
                             f"contact row ({minimum} um)")
    shapes = Shapes()
    band = RULES["licon.1"]
    outer = (-band, -band, inner_width + band, inner_height + band)

    # Ring of tap, one licon wide, contacted along each side
    sides = [
        (outer[0], outer[1], outer[2], 0.0), (outer[0], inner_height, outer[2], outer[3]),
        (outer[0], 0.0, 0.0, inner_height), (inner_width, 0.0, outer[2], inner_height),
    ]
    for box in sides:
        shapes.add("tap", *box, net)
        shapes.add("li1", *box, net)
    # Keep each end licon licon.7 inside the ring's length
    pitch = RULES["licon.1"] + RULES["licon.2"]
    reach = inner_width + 2 * (band - RULES["licon.7"]) - RULES["licon.1"]
    for y_side in (-band / 2, inner_height + band / 2):
        count = int(reach // pitch + 1e-9) + 1
        start = snap((inner_width - (count - 1) * pitch) / 2)
        for k in range(count):
            x = start + k * pitch
            shapes.add("licon", x - band / 2, y_side - band / 2, x + band / 2, y_side + band / 2, net)

    # Implant over the ring, open over the inner area
    grow = RULES["nsd.5a"]
    implant = "psdm" if kind == "substrate" else "nsdm"
    x0, y0, x1, y1 = outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow
    for box in ((x0, y0, x1, grow), (x0, inner_height - grow, x1, y1),
                (x0, grow, grow, inner_height - grow), (inner_width - grow, grow, x1, inner_height - grow)):
        shapes.add(implant, *box)
    if kind == "well":
        well = RULES["difftap.10"]
        shapes.add("nwell", outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well, net)
    if label:
        _label(shapes, net, sides[0])
    return shapes


def via_stack(top, columns, rows, net="N", width=None, height=None, label=False):
    """An li1 to met1 (or met2) contact array centred on the origin.

    width and height, where given, are the top landing's size, which must
    enclose the array by the kit's rules.
    """
    if top not in VIA_TOPS:
        raise PCellError(f"unknown via stack top {top!r} (met1 or met2)")
    _count("columns", columns)
    _count("rows", rows)
    for name, value in (("width", width), ("height", height)):
        if value is not None:
            _number(name, value)
    shapes = Shapes()

    # li1 and mcons
    size, pitch = RULES["ct.1"], RULES["ct.1"] + RULES["ct.2"]
    array_x = columns * pitch - RULES["ct.2"]
    array_y = rows * pitch - RULES["ct.2"]
    for i in range(columns):
        for j in range(rows):
            x = -array_x / 2 + size / 2 + i * pitch
            y = -array_y / 2 + size / 2 + j * pitch
            shapes.add("mcon", x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)
    shapes.add("li1", -array_x / 2, -array_y / 2 - RULES["li.5"], array_x / 2, array_y / 2 + RULES["li.5"], net)
    met1_x = array_x / 2 + RULES["m1.5"]
    met1_y = array_y / 2 + RULES["m1.4"]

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

    # Stretch a small landing to the minimum metal area
    met1_x = max(met1_x, snap(RULES["m1.6"] / (4 * met1_y) + 0.0025))
    if top == "met2":
        top_x, top_y = met2_x, met2_y
        rule_x, rule_y = ("m2.5", "m2.4")
    else:
        top_x, top_y = met1_x, met1_y
        rule_x, rule_y = ("m1.5", "m1.4")
    if width is not None and width < 2 * top_x - 1e-9:
        raise PCellError(f"{rule_x}: {top} width {width!r} um cannot enclose {columns} columns "
                         f"(needs {2 * top_x:.3f} um)")
    if height is not None and height < 2 * top_y - 1e-9:
        raise PCellError(f"{rule_y}: {top} height {height!r} um cannot enclose {rows} rows "
                         f"(needs {2 * top_y:.3f} um)")
    if width is not None or height is not None:
        top_x = max(top_x, (width or 0) / 2)
        top_y = max(top_y, (height or 0) / 2)
        if top == "met2":
            met2_x, met2_y = top_x, top_y
        else:
            met1_x, met1_y = top_x, top_y
    if top == "met2":
        shapes.add("met2", -met2_x, -met2_y, met2_x, met2_y, net)
    shapes.add("met1", -met1_x, -met1_y, met1_x, met1_y, net)
    if label:
        layer = "met2" if top == "met2" else "met1"
        shapes.add(f"{layer}_pin", -top_x, -top_y, top_x, top_y, net)
        shapes.label(f"{layer}_label", net, 0, 0)
    return shapes
