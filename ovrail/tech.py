"""SKY130 layers and rules"""

import os
from pathlib import Path

GRID = 0.005

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "nwell_label": (64, 5),
    "nwell_pin": (64, 16),
    "pwell_label": (64, 59),
    "pwell_pin": (122, 16),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "li1": (67, 20),
    "li1_label": (67, 5),
    "li1_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "areaid_sc": (81, 4),
    "boundary": (235, 4),
}

# Minimum rules in um, named as in the SkyWater periphery rules
RULES = {
    "difftap.1": 0.15,       # diff or tap width
    "difftap.2": 0.42,       # transistor width outside areaid.standardc
    "difftap.2_sc": 0.36,    # transistor width inside areaid.standardc
    "difftap.3": 0.27,       # diff or tap spacing
    "difftap.8": 0.18,       # n-well enclosure of p+ diff
    "difftap.9": 0.34,       # n+ diff spacing to n-well
    "difftap.10": 0.18,      # n-well enclosure of n+ tap
    "difftap.11": 0.13,      # p+ tap spacing to n-well
    "poly.1a": 0.15,         # poly width and minimum gate length
    "poly.2": 0.21,          # poly spacing
    "poly.4": 0.075,         # poly spacing to diff
    "poly.7": 0.25,          # diff extension past gate
    "poly.8": 0.13,          # poly extension past diff
    "licon.1": 0.17,         # licon size
    "licon.2": 0.17,         # licon spacing
    "licon.5a": 0.04,        # diff enclosure of licon
    "licon.5c": 0.06,        # diff enclosure of licon, one direction
    "licon.7": 0.12,         # tap enclosure of licon, one direction
    "licon.8": 0.05,         # poly enclosure of licon
    "licon.8a": 0.08,        # poly enclosure of licon, one direction
    "licon.9": 0.235,        # poly licon spacing to p+ diff (with psd.5a)
    "licon.11": 0.055,       # diff licon spacing to gate
    "licon.14": 0.19,        # poly licon spacing to diff
    "licon.15": 0.10,        # npc enclosure of poly licon
    "li.1": 0.17,            # li1 width
    "li.3": 0.17,            # li1 spacing
    "li.5": 0.08,            # li1 enclosure of licon, one direction
    "li.6": 0.0561,          # li1 area
    "ct.1": 0.17,            # mcon size
    "ct.2": 0.19,            # mcon spacing
    "m1.1": 0.14,            # met1 width
    "m1.2": 0.14,            # met1 spacing
    "m1.4": 0.03,            # met1 enclosure of mcon
    "m1.5": 0.06,            # met1 enclosure of mcon, one direction
    "m1.6": 0.083,           # met1 area
    "via.1a": 0.15,          # via size
    "via.2": 0.17,           # via spacing
    "via.4a": 0.055,         # met1 enclosure of via
    "via.5a": 0.085,         # met1 enclosure of via, one direction
    "m2.4": 0.055,           # met2 enclosure of via
    "m2.5": 0.085,           # met2 enclosure of via, one direction
    "m2.6": 0.0676,          # met2 area
    "nwell.1": 0.84,         # n-well width
    "nwell.2a": 1.27,        # n-well spacing
    "nsd.5a": 0.125,         # implant enclosure of diff
    "psd.10b": 0.07011,      # p+ tap area (and nsd.10b for n+)
    "hvtp.1": 0.38,          # hvtp width
}

# Device models
NFET = "sky130_fd_pr__nfet_01v8"
NFET_SPECIAL = "sky130_fd_pr__special_nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
DEVICES = {NFET: "n", NFET_SPECIAL: "n", PFET: "p"}

# Double-height template
SITE_NAME = "ovr_dh"
SITE_WIDTH = 0.46
ROW_HEIGHT = 2.72
CELL_HEIGHT = 2 * ROW_HEIGHT
RAIL_WIDTH = 0.48
NWELL_BOTTOM = 1.305
NWELL_OVERHANG = 0.19
TRACK_X0 = 0.23
TRACK_Y0 = 0.17
TRACK_PITCH_X = 0.46
TRACK_PITCH_Y = 0.34


def snap(value):
    """Round to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "sky130A"
    if not path.is_dir():
        raise RuntimeError(f"missing PDK folder {path}")
    return path


def pdk_file(relative):
    """A file of the kit, or an error that names it."""
    path = pdk_root() / relative
    if not path.exists():
        raise RuntimeError(f"missing PDK file {path}")
    return path


# Names of the kit's KLayout layer table for the layers drawn here
KIT_LAYER_NAMES = {
    "nwell": "nwell.drawing", "nwell_label": "nwell.label", "nwell_pin": "nwell.pin",
    "pwell_label": "pwell.label", "pwell_pin": "pwell.pin", "diff": "diff.drawing",
    "tap": "tap.drawing", "poly": "poly.drawing", "licon": "licon1.drawing",
    "npc": "npc.drawing", "nsdm": "nsdm.drawing", "psdm": "psdm.drawing",
    "hvtp": "hvtp.drawing", "li1": "li1.drawing", "li1_label": "li1.label",
    "li1_pin": "li1.pin", "mcon": "mcon.drawing", "met1": "met1.drawing",
    "met1_label": "met1.label", "met1_pin": "met1.pin", "via": "via.drawing",
    "met2": "met2.drawing", "met2_label": "met2.label", "met2_pin": "met2.pin",
    "areaid_sc": "areaid.standardc",
    "boundary": "prBoundary.boundary",
}


def check_layers():
    """Compare the layer numbers with the kit's own layer table."""
    import re

    path = pdk_file("libs.tech/klayout/tech/sky130A.lyp")
    table = {}
    for name, source in re.findall(r"<name>([^<]*)</name>\s*<source>([^<@]*)", path.read_text()):
        layer, _, datatype = source.strip().partition("/")
        if layer.isdigit() and datatype.isdigit():
            table[name.split(" - ")[0].strip()] = (int(layer), int(datatype))
    for ours, theirs in KIT_LAYER_NAMES.items():
        if table.get(theirs) != LAYERS[ours]:
            raise RuntimeError(f"{path}: {theirs} is {table.get(theirs)}, ovrail draws {ours} on {LAYERS[ours]}")
