"""A cell being drawn with klayout.db, in um on the kit's grid."""

import dataclasses

import klayout.db as db


class DrawingError(ValueError):
    """A shape that the kit's rules do not allow."""


@dataclasses.dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


class Canvas:
    def __init__(self, kit, name, layout=None):
        self.kit = kit
        self.rule = kit.RULES
        self.layout = layout or db.Layout()
        self.layout.dbu = kit.DBU
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.ports = {}

    # grid

    def nm(self, microns):
        grid = round(self.rule["grid"] / self.kit.DBU)
        return int(round(microns / self.kit.DBU / grid)) * grid

    def index(self, layer):
        number, datatype = layer if isinstance(layer, tuple) else self.kit.LAYERS[layer]
        return self.layout.layer(number, datatype)

    # shapes

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        box = db.Box(self.nm(x0), self.nm(y0), self.nm(x1), self.nm(y1))
        if box.empty() or box.width() == 0 or box.height() == 0:
            raise DrawingError(f"{self.name}: empty {layer} box at ({x0:g}, {y0:g})")
        self.cell.shapes(self.index(layer)).insert(box)
        return Rect(layer, box.left * self.kit.DBU, box.bottom * self.kit.DBU,
                    box.right * self.kit.DBU, box.top * self.kit.DBU)

    def box(self, layer, cx, cy, width, height):
        return self.rect(layer, cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)

    def polygon(self, layer, points):
        shape = db.Polygon([db.Point(self.nm(x), self.nm(y)) for x, y in points])
        self.cell.shapes(self.index(layer)).insert(shape)
        return shape

    def cover(self, layer, rects, margin):
        """One box over the given rects, grown by margin."""
        x0 = min(r.x0 for r in rects) - margin
        y0 = min(r.y0 for r in rects) - margin
        x1 = max(r.x1 for r in rects) + margin
        y1 = max(r.y1 for r in rects) + margin
        return self.rect(layer, x0, y0, x1, y1)

    # ports

    def port(self, name, rect):
        self.label(self.cell, name, rect)
        self.ports[name] = rect

    def label(self, cell, name, rect):
        """Label a port of cell on the metal of rect, text and pin purposes both."""
        if rect.layer not in self.kit.LABELS:
            raise DrawingError(f"{cell.name}: port {name} must sit on metal, not {rect.layer}")
        cell.shapes(self.index(self.kit.PINS[rect.layer])).insert(
            db.Box(self.nm(rect.x0), self.nm(rect.y0), self.nm(rect.x1), self.nm(rect.y1)))
        cell.shapes(self.index(self.kit.LABELS[rect.layer])).insert(
            db.Text(name, db.Trans(db.Point(self.nm(rect.cx), self.nm(rect.cy)))))

    # whole cell

    def bbox(self):
        box = self.cell.bbox()
        return (box.left * self.kit.DBU, box.bottom * self.kit.DBU, box.right * self.kit.DBU, box.top * self.kit.DBU)

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index(layer)))

    def write(self, path):
        self.layout.write(str(path))
