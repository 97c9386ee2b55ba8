"""Cell plans: what the synthesiser decides and the drawing renders"""

from dataclasses import dataclass, field


@dataclass
class Column:
    """One position along a diffusion strip: a contact, an uncontacted node or a gate."""

    x: float
    role: str            # "contact", "node" or "gate"
    net: str = ""        # contact or node net
    device: str = ""     # gate: the schematic's device name
    y0: float = None     # diffusion under this column, where it differs from the strip's
    w: float = None


@dataclass
class Strip:
    kind: str            # "n" or "p"
    y0: float
    w: float
    l: float
    columns: list
    rail_side: str = ""   # "below" or "above": li1 over contacts stops short of that rail


@dataclass
class Plan:
    cell: str
    width: float
    taps: bool = False
    strips: list = field(default_factory=list)
    poly: list = field(default_factory=list)          # (box, net)
    poly_contacts: list = field(default_factory=list)  # (x, y, net, vertical)
    tap_strips: list = field(default_factory=list)     # (kind, x, y0, y1, net)
    li1: list = field(default_factory=list)            # (box, net)
    met1: list = field(default_factory=list)           # (box, net)
    mcons: list = field(default_factory=list)          # (x, y, net)
    rail_drops: list = field(default_factory=list)     # (x, y_from, y_rail, net)
    pins: dict = field(default_factory=dict)           # net -> [li1 boxes]
    closures: list = field(default_factory=list)       # (layer, box) of tie closures, one branch each
