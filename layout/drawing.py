# ----------------------------------------------------------------------------
# drawing.py: placement and wiring primitives of the drawn blocks
# ----------------------------------------------------------------------------
import argparse

import gdstk

# ---------------------------------------------------------------- layers
POLY, CONT, NWELL, TGO = (5, 0), (6, 0), (31, 0), (44, 0)
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126}
VIA = {1: 19, 2: 29, 3: 49, 4: 66, 5: 125}
PAD = {1: 0.31, 2: 0.40, 3: 0.40, 4: 0.40, 5: 0.40}


class Drawing:
    """One block's top cell, drawn over the device cells that the kit's
    PCells wrote. Reads DEVICES and OUT from the command line."""

    def __init__(self, name):
        parser = argparse.ArgumentParser()
        parser.add_argument("devices")
        parser.add_argument("out")
        args = parser.parse_args()
        self.out = args.out
        self.cells = {cell.name: cell for cell in gdstk.read_gds(args.devices).cells}
        self.top = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                     layer=layer[0], datatype=layer[1]))

    def metal(self, level, x0, y0, x1, y1):
        self.rect((METAL[level], 0), x0, y0, x1, y1)

    def wire(self, level, width, *points):
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise ValueError(f"diagonal wire {points}")
            self.metal(level, min(x0, x1) - half, min(y0, y1) - half,
                       max(x0, x1) + half, max(y0, y1) + half)

    def stack(self, x, y, low, high):
        """Vias from metal low up to metal high at one point, with landing pads."""
        for level in range(low, high + 1):
            if level <= 5:
                size = PAD[level] / 2
                self.metal(level, x - size, y - size, x + size, y + size)
        for level in range(low, min(high, 5)):
            self.rect((VIA[level], 0), x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if high == 6:
            self.rect((VIA[5], 0), x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            self.metal(5, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
            self.metal(6, x - 0.82, y - 0.82, x + 0.82, y + 0.82)

    def transistor(self, name, x, y, length, fingers, width):
        """Place a kit transistor and contact each finger's poly above it,
        since the kit's PCell draws no gate contact. Returns the finger pitch
        and the left edges of the first and last fingers."""
        self.place(name, x, y)
        pitch = length + 0.38
        first, last = x + 0.34, x + 0.34 + (fingers - 1) * pitch
        for finger in range(fingers):
            left = first + finger * pitch
            self.rect(POLY, left, y + width, left + length, y + width + 0.53)
            centre = left + length / 2
            self.rect(CONT, centre - 0.08, y + width + 0.30, centre + 0.08, y + width + 0.46)
        return pitch, first, last

    def gate_strap(self, first, last, length, top):
        """Poly bar and metal-1 strap over the fingers from first to last,
        whose poly ends at top. Returns the strap's ends."""
        self.rect(POLY, first, top + 0.23, last + length, top + 0.53)
        left, right = first + length / 2 - 0.13, last + length / 2 + 0.13
        self.metal(1, left, top + 0.25, right, top + 0.51)
        return left, right

    def place(self, name, x, y):
        self.top.add(gdstk.Reference(self.cells[name], (x, y)))

    def pin(self, level, name, x0, y0, x1, y1):
        self.rect((METAL[level], 0), x0, y0, x1, y1)
        self.rect((METAL[level], 2), x0, y0, x1, y1)
        self.top.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2),
                                 layer=METAL[level], texttype=25))

    def write(self):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.top, *self.top.dependencies(True))
        library.write_gds(self.out)
