# ==============================================================
# shapes.py  Shapes with layer names, nets and merge groups
# ==============================================================

from dataclasses import dataclass, field

import klayout.db as db

from ritog.layers import gds_number


@dataclass
class Shape:
    layer: str
    box:   db.Box
    net:   str | None = None
    group: object = None
    runs:  frozenset = field(default_factory=frozenset)

    def moved(self, dx, dy=0):
        return Shape(self.layer, self.box.moved(dx, dy), self.net, self.group, self.runs)


@dataclass
class Label:
    layer: str
    text:  str
    x:     int
    y:     int


def box(x0, y0, x1, y1):
    return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def centred(x, y, width, height):
    return db.Box(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)


def write_cell(layout, name, shapes, labels=()):
    """A new cell of layout holding the shapes and labels; returns it."""
    cell = layout.create_cell(name)
    for shape in shapes:
        layer = layout.layer(*gds_number(shape.layer))
        cell.shapes(layer).insert(shape.box)
    for label in labels:
        layer = layout.layer(*gds_number(label.layer))
        cell.shapes(layer).insert(db.Text(label.text, db.Trans(db.Vector(label.x, label.y))))
    return cell


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout
