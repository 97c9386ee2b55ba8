"""Render a cell plan"""

from . import pcells, template
from .shapes import Shapes
from .tech import RULES, snap

POWER = ("VPWR", "VGND", "VPB", "VNB")


class PlanError(ValueError):
    """A plan that does not hold the schematic's devices."""


def _check_strip(plan, strip, circuit, drawn):
    """Each gate must be a schematic device of this kind and size between its own nets."""
    for index, column in enumerate(strip.columns):
        if column.role != "gate":
            continue
        where = f"{plan.cell}: gate at x = {column.x}"
        device = circuit.devices.get(column.device)
        if device is None:
            raise PlanError(f"{where} names {column.device!r}, which the schematic lacks")
        if device.name in drawn:
            raise PlanError(f"{where}: device {device.name} is drawn twice")
        drawn.add(device.name)
        if device.kind != strip.kind:
            raise PlanError(f"{where}: {device.name} is {device.kind}-type, the strip is {strip.kind}-type")
        width = strip.w if column.w is None else column.w
        if abs(device.w - width) > 1e-6 or abs(device.l - strip.l) > 1e-6:
            raise PlanError(f"{where}: {device.name} is W {device.w} L {device.l}, "
                            f"the strip W {width} L {strip.l}")
        if device.nf != 1:
            raise PlanError(f"{where}: {device.name} has nf {device.nf}; plans draw single fingers")
        if index == 0 or index == len(strip.columns) - 1:
            raise PlanError(f"{where}: a gate at the end of a strip")
        sides = {strip.columns[index - 1].net, strip.columns[index + 1].net}
        if sides != {device.drain, device.source}:
            raise PlanError(f"{where}: {device.name} joins {sorted(sides)}, "
                            f"the schematic {device.drain} and {device.source}")


def _extent(strip, column):
    y0 = strip.y0 if column.y0 is None else column.y0
    return y0, snap(y0 + (strip.w if column.w is None else column.w))


def _strip(shapes, strip):
    half = RULES["licon.1"] / 2
    end = half + RULES["licon.5a"]
    columns = strip.columns
    if columns[0].role == "gate" or columns[-1].role == "gate":
        raise PlanError("a strip must start and end with a contact or node")

    # Diffusion in runs of columns of one extent, which step halfway between columns
    start = 0
    for index, column in enumerate(columns):
        last = index == len(columns) - 1
        if not last and _extent(strip, columns[index + 1]) == _extent(strip, column):
            continue
        left = columns[start].x - end if start == 0 else snap((columns[start - 1].x + columns[start].x) / 2)
        right = column.x + end if last else snap((column.x + columns[index + 1].x) / 2)
        y0, top = _extent(strip, column)
        shapes.add("diff", left, y0, right, top)
        start = index + 1

    for column in columns:
        y0, top = _extent(strip, column)
        if column.role == "contact":
            pcells.diff_contact(shapes, column.x, y0, top, column.net, short_side=strip.rail_side)
        elif column.role == "gate":
            reach = RULES["poly.8"]
            shapes.add("poly", column.x - strip.l / 2, y0 - reach, column.x + strip.l / 2, top + reach)


def draw(plan, circuit):
    """Shapes of a plan, after checking it against the schematic."""
    drawn = set()
    for strip in plan.strips:
        _check_strip(plan, strip, circuit, drawn)
    missing = sorted(set(circuit.devices) - drawn)
    if missing:
        raise PlanError(f"{plan.cell}: the plan leaves out {missing}")

    shapes = template.frame(plan.width, taps=plan.taps)

    # Devices
    for strip in plan.strips:
        _strip(shapes, strip)
    # Taps from the tap PCell, whose implant and well the template already draws
    for kind, x, y0, y1, net in plan.tap_strips:
        strip = pcells.tap(kind, snap(y1 - y0), net)
        shapes.extend(Shapes({layer: items for layer, items in strip.rects.items()
                              if layer in ("tap", "licon", "li1")}), dx=x, dy=y0)

    # Poly, its contacts and the npc bands that cover them
    for box, net in plan.poly:
        shapes.add("poly", *box, net)
    bands = set()
    for x, y, net, vertical in plan.poly_contacts:
        pcells.poly_contact(shapes, x, y, net, vertical=vertical, npc=False)
        bands.add(y)
    for y in sorted(bands):
        grow = RULES["licon.1"] / 2 + RULES["licon.15"]
        shapes.add("npc", 0, y - grow, plan.width, y + grow)

    # Wires
    for box, net in plan.li1:
        shapes.add("li1", *box, net)
    for box, net in plan.met1:
        shapes.add("met1", *box, net)
    for x, y, net in plan.mcons:
        half = RULES["ct.1"] / 2
        shapes.add("mcon", x - half, y - half, x + half, y + half, net)
    for x, y_from, y_rail, net in plan.rail_drops:
        template.rail_drop(shapes, x, y_from, y_rail, net)

    # Signal pins and their labels
    for port in circuit.ports:
        if port in POWER:
            continue
        if port not in plan.pins:
            raise PlanError(f"{plan.cell}: port {port} has no pin in the plan")
        box = plan.pins[port][0]
        shapes.add("li1_pin", *box, port)
        shapes.label("li1_label", port, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return shapes
