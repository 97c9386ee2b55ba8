"""Explicit plans for the first cells"""

from .pcells import licon_stack
from .plan import Column, Plan, Strip
from .tech import CELL_HEIGHT, ROW_HEIGHT, SITE_WIDTH, snap
from .template import NFET_BOTTOM, PAD_Y, PFET_BOTTOM

SLOT = 4 * SITE_WIDTH
TRUNK0 = 0.23
EDGE_POLY = 0.105      # poly kept off the cell edge so that abutting poly is 0.21 apart
TRUNK_REACH = 0.34     # trunk end above a rail, clear of a neighbour's li1 rail
CENTRE_LINK = ROW_HEIGHT


class Half:
    """Coordinates of one half; the top half is the bottom mirrored about y = 2.72."""

    def __init__(self, top):
        self.top = top

    def y(self, value):
        return snap(CELL_HEIGHT - value) if self.top else snap(value)

    def box(self, x0, y0, x1, y1):
        a, b = self.y(y0), self.y(y1)
        return (snap(x0), min(a, b), snap(x1), max(a, b))


def _nand_devices(circuit, stage, branch):
    """Devices of one NAND2 stage: pull-ups A and B, the output-side and ground-side nfets."""
    names = [f"MP{stage}A_{branch}", f"MP{stage}B_{branch}", f"MN{stage}A_{branch}", f"MN{stage}B_{branch}"]
    missing = [name for name in names if name not in circuit.devices]
    if missing:
        raise ValueError(f"{circuit.name}: the plan needs devices {missing}")
    return [circuit.devices[name] for name in names]


def _nand_tile(plan, circuit, half, trunk, stage, branch, crossing):
    """A NAND2 in one slot: gates at +0.69 and +1.15, output on the middle pfet contact.

    crossing is "li1" for an output taken down through the band on li1, or "met1"
    where both gate pads must sit inside the slot.
    """
    pull_a, pull_b, series_a, series_b = _nand_devices(circuit, stage, branch)
    out = pull_a.drain
    mid = series_a.source
    x = [snap(trunk + offset) for offset in (0.46, 0.69, 0.92, 1.15, 1.38)]
    pfet_y0 = half.y(PFET_BOTTOM + pull_a.w) if half.top else PFET_BOTTOM
    nfet_y0 = half.y(NFET_BOTTOM + series_a.w) if half.top else NFET_BOTTOM
    plan.strips.append(Strip("p", pfet_y0, pull_a.w, pull_a.l, [
        Column(x[0], "contact", "VPWR"), Column(x[1], "gate", device=pull_a.name),
        Column(x[2], "contact", out), Column(x[3], "gate", device=pull_b.name),
        Column(x[4], "contact", "VPWR")]))
    plan.strips.append(Strip("n", nfet_y0, series_a.w, series_a.l, rail_side="above" if half.top else "below", columns=[
        Column(x[0], "contact", out), Column(x[1], "gate", device=series_a.name),
        Column(x[2], "node", mid), Column(x[3], "gate", device=series_b.name),
        Column(x[4], "contact", "VGND")]))

    # Gate lines from the nfet endcap to the pfet endcap
    bottom, top = NFET_BOTTOM - 0.13, PFET_BOTTOM + pull_a.w + 0.13
    for xg, device in ((x[1], pull_a), (x[3], pull_b)):
        plan.poly.append((half.box(xg - 0.075, bottom, xg + 0.075, top), device.gate))

    # Supplies
    for xs in (x[0], x[4]):
        plan.rail_drops.append((xs, half.y(PFET_BOTTOM + pull_a.w / 2), half.y(ROW_HEIGHT), "VPWR"))
    plan.rail_drops.append((x[4], half.y(NFET_BOTTOM + series_a.w / 2), half.y(0.0), "VGND"))

    # Output from the nfet contact to the middle pfet contact. The li1 over the
    # licon nearest the rail is widened instead of lengthened, to stay 0.17 um
    # clear of an abutting kit cell's li1 rail.
    low_licon = licon_stack(NFET_BOTTOM, NFET_BOTTOM + series_a.w, 0.06)[0]
    if crossing == "li1":
        plan.li1.append((half.box(x[0] - 0.165, low_licon - 0.085, x[2] + 0.085, low_licon + 0.085), out))
        plan.li1.append((half.box(x[2] - 0.085, low_licon - 0.085, x[2] + 0.085, PFET_BOTTOM + 0.4), out))
    else:
        plan.li1.append((half.box(x[0] - 0.165, low_licon - 0.085, x[0] + 0.165, low_licon + 0.085), out))
        low = NFET_BOTTOM + series_a.w / 2
        high = PFET_BOTTOM + pull_a.w / 2
        plan.mcons.append((x[0], half.y(low), out))
        plan.mcons.append((x[2], half.y(high), out))
        plan.met1.append((half.box(x[0] - 0.145, low - 0.115, x[2] + 0.115, low + 0.115), out))
        plan.met1.append((half.box(x[2] - 0.115, low - 0.115, x[2] + 0.115, high + 0.145), out))
        plan.pins[out] = [half.box(x[2] - 0.085, PFET_BOTTOM + 0.06, x[2] + 0.085, PFET_BOTTOM + pull_a.w - 0.06)]
        plan.li1.append((plan.pins[out][0], out))
    return {"out": out, "x": x, "a": pull_a.gate, "b": pull_b.gate}


def _gate_to_pad(plan, half, x_gate, x_pad, net):
    """A horizontal poly jog in the band from a gate line to a pad position."""
    left, right = sorted((x_gate, x_pad))
    plan.poly.append((half.box(left - 0.075, PAD_Y - 0.075, right + 0.075, PAD_Y + 0.075), net))


def ovr_dxor2_1(circuit):
    """Three NAND2 stages a half on li1 trunks shared by both halves.

    Trunks t1, t2 and t3 carry A_T, B_T and A_F through the whole cell. B_F is
    needed by the top tile on t0 and by the bottom tile on t4, so it runs on
    poly: up t4, across the centre under the VPWR rail and up t0.
    """
    width = snap(17 * SITE_WIDTH)
    plan = Plan("ovr_dxor2_1", width)
    trunks = [snap(TRUNK0 + SLOT * index) for index in range(5)]
    bottom, top = Half(False), Half(True)

    # Input stages and the output stage in each half
    tiles = {
        "b1": _nand_tile(plan, circuit, bottom, trunks[1], 1, "f", "li1"),
        "b3": _nand_tile(plan, circuit, bottom, trunks[2], 3, "f", "met1"),
        "b2": _nand_tile(plan, circuit, bottom, trunks[3], 2, "f", "li1"),
        "t1": _nand_tile(plan, circuit, top, trunks[0], 1, "t", "li1"),
        "t3": _nand_tile(plan, circuit, top, trunks[1], 3, "t", "met1"),
        "t2": _nand_tile(plan, circuit, top, trunks[2], 2, "t", "li1"),
    }

    # Input pads on the trunks
    pad_x4 = min(trunks[4], snap(width - EDGE_POLY - 0.135))
    for half, tile, gate_index, x_pad in (
            (bottom, tiles["b1"], 1, trunks[1]), (bottom, tiles["b1"], 3, trunks[2]),
            (bottom, tiles["b2"], 1, trunks[3]), (bottom, tiles["b2"], 3, pad_x4),
            (top, tiles["t1"], 3, trunks[1]),
            (top, tiles["t2"], 1, trunks[2]), (top, tiles["t2"], 3, trunks[3])):
        net = tile["a"] if gate_index == 1 else tile["b"]
        _gate_to_pad(plan, half, tile["x"][gate_index], x_pad, net)
        plan.poly_contacts.append((x_pad, half.y(PAD_Y), net, True))

    # Trunks for A_T, B_T and A_F
    for x, net in zip(trunks[1:4], ("A_T", "B_T", "A_F")):
        box = (snap(x - 0.085), TRUNK_REACH, snap(x + 0.085), snap(CELL_HEIGHT - TRUNK_REACH))
        plan.li1.append((box, net))
        plan.pins[net] = [box]

    # B_F on poly from the bottom pad up t4, across the centre and up t0
    b_f = tiles["b2"]["b"]
    link = (CENTRE_LINK - 0.075, CENTRE_LINK + 0.075)
    plan.poly.append(((snap(pad_x4 - 0.075), PAD_Y, snap(pad_x4 + 0.075), link[1]), b_f))
    plan.poly.append(((snap(trunks[0] - 0.075), link[0], snap(pad_x4 + 0.075), link[1]), b_f))
    plan.poly.append(((snap(trunks[0] - 0.075), link[0], snap(trunks[0] + 0.075), top.y(PAD_Y)), b_f))
    _gate_to_pad(plan, top, tiles["t1"]["x"][1], trunks[0], b_f)
    pin = (snap(pad_x4 - 0.085), TRUNK_REACH, snap(pad_x4 + 0.085), snap(PFET_BOTTOM + 0.69))
    plan.li1.append((pin, b_f))
    plan.pins[b_f] = [pin]

    # Output stage inputs: pads inside the slot, joined on met1 to the stage outputs
    for half, first, output, second in ((bottom, "b1", "b3", "b2"), (top, "t1", "t3", "t2")):
        x = tiles[output]["x"]
        pads = ((x[0] + 0.10, x[0] + 0.02, tiles[first]), (x[4] - 0.08, x[4], tiles[second]))
        for x_pad, x_mcon, source in pads:
            net = source["out"]
            xg = x[1] if source is tiles[first] else x[3]
            _gate_to_pad(plan, half, xg, x_pad, net)
            plan.poly_contacts.append((snap(x_pad), half.y(PAD_Y), net, False))
            plan.mcons.append((snap(x_mcon), half.y(PAD_Y), net))
            plan.mcons.append((source["x"][2], half.y(PAD_Y), net))
            left, right = sorted((x_mcon, source["x"][2]))
            plan.met1.append((half.box(left - 0.145, PAD_Y - 0.115, right + 0.145, PAD_Y + 0.115), net))

    return plan


def ovr_tap_2h(circuit):
    """Substrate taps by both VGND rails and one n-well tap across the middle."""
    width = SITE_WIDTH
    plan = Plan("ovr_tap_2h", width, taps=True)
    x = snap(width / 2)
    for half in (Half(False), Half(True)):
        y0, y1 = sorted((half.y(0.33), half.y(0.85)))
        plan.tap_strips.append(("substrate", x, y0, y1, "VGND"))
        plan.rail_drops.append((x, half.y(0.6), half.y(0.0), "VGND"))
    plan.tap_strips.append(("well", x, 1.52, snap(CELL_HEIGHT - 1.52), "VPWR"))
    plan.rail_drops.append((x, ROW_HEIGHT, ROW_HEIGHT, "VPWR"))

    # Full-width li1 on the middle rail as well
    plan.li1.append(((0.0, snap(ROW_HEIGHT - 0.085), width, snap(ROW_HEIGHT + 0.085)), "VPWR"))
    return plan


PLANS = {"ovr_dxor2_1": ovr_dxor2_1, "ovr_tap_2h": ovr_tap_2h}
