# ------------------------------------------------------------------------------
# drawing.py : cell, boxes and wires of the leaf scripts
# ------------------------------------------------------------------------------

import klayout.db as db


class Canvas:
    """A new layout with one top cell. Every box is kept with its net for the script's own checks."""

    def __init__(self, name, layers, via_size, wire):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers, self.via_size, self.wire = layers, via_size, wire
        self.drawn = []

    def layer(self, name):
        return self.layout.layer(*self.layers[name])

    def box(self, name, x0, y0, x1, y1, net=None):
        shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layer(name)).insert(shape)
        self.drawn.append((net, name, shape))
        return shape

    def square(self, name, x, y, size, net=None):
        return self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def cut(self, name, x, y, net=None):
        self.square(name, x, y, self.via_size, net)

    def vwire(self, name, x, y0, y1, net, width=None):
        width = width or self.wire
        y0, y1 = sorted((y0, y1))
        return self.box(name, x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2, net)

    def hwire(self, name, y, x0, x1, net, width=None):
        width = width or self.wire
        x0, x1 = sorted((x0, x1))
        return self.box(name, x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2, net)

    def pcell(self, kind, **params):
        return self.layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
