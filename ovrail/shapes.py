"""Layout shapes on SKY130 layers"""

from dataclasses import dataclass, field

import datetime

import gdstk

from .tech import LAYERS, snap


@dataclass
class Label:
    layer: str
    text: str
    x: float
    y: float


@dataclass
class Shapes:
    """Rectangles by layer, with the net each one carries where known."""

    rects: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1, net=None):
        if layer not in LAYERS:
            raise ValueError(f"unknown layer {layer}")
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        if box[2] - box[0] <= 0 or box[3] - box[1] <= 0:
            raise ValueError(f"empty rectangle on {layer}: {box}")
        self.rects.setdefault(layer, []).append((box, net))
        return box

    def label(self, layer, text, x, y):
        self.labels.append(Label(layer, text, snap(x), snap(y)))

    def extend(self, other, dx=0.0, dy=0.0, mirror_y=None, rename=None):
        """Copy another set of shapes, moved, optionally mirrored about y = mirror_y."""
        rename = rename or {}
        for layer, items in other.rects.items():
            for (x0, y0, x1, y1), net in items:
                if mirror_y is not None:
                    y0, y1 = 2 * mirror_y - y1, 2 * mirror_y - y0
                self.add(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy, rename.get(net, net))
        for item in other.labels:
            y = item.y if mirror_y is None else 2 * mirror_y - item.y
            self.label(item.layer, rename.get(item.text, item.text), item.x + dx, y + dy)

    def boxes(self, layer, net=None):
        return [box for box, owner in self.rects.get(layer, []) if net is None or owner == net]

    def nets(self, layer):
        return {owner for _, owner in self.rects.get(layer, []) if owner is not None}

    def bbox(self, layer):
        boxes = self.boxes(layer)
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def merged(self, layer, net=None):
        """Merged polygons of one layer as gdstk polygons."""
        polygons = [gdstk.rectangle((b[0], b[1]), (b[2], b[3])) for b in self.boxes(layer, net)]
        if not polygons:
            return []
        return gdstk.boolean(polygons, [], "or", precision=1e-4)

    def to_cell(self, name):
        cell = gdstk.Cell(name)
        for layer in sorted(self.rects):
            number, datatype = LAYERS[layer]
            for polygon in self.merged(layer):
                cell.add(gdstk.Polygon(polygon.points, layer=number, datatype=datatype))
        for item in self.labels:
            number, datatype = LAYERS[item.layer]
            cell.add(gdstk.Label(item.text, (item.x, item.y), layer=number, texttype=datatype))
        return cell


def write_gds(cells, path):
    # The kit's layouts use a 1 nm database unit, and def2stream merges without rescaling
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    # A fixed timestamp keeps rebuilt files byte-identical
    library.write_gds(str(path), timestamp=datetime.datetime(2026, 1, 1))
