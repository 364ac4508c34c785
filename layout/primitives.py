"""Layers, grid and a rectangle collector for the gdstk layout scripts.

Layer numbers follow the kit's KLayout layer map and the cifoutput section of its Magic
technology file.
"""

import gdstk

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Layout:
    """Rectangles gathered by layer and merged into the cell at the end."""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = {}

    def rect(self, layer, x0, y0, x1, y1):
        box = gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                              (snap(max(x0, x1)), snap(max(y0, y1))),
                              layer=layer[0], datatype=layer[1])
        self.shapes.setdefault(layer, []).append(box)
        return box

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        return self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))

    def finish(self):
        for layer, polygons in self.shapes.items():
            merged = gdstk.boolean(polygons, [], "or", layer=layer[0], datatype=layer[1])
            self.cell.add(*merged)
