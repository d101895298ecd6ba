"""Placement of device cells in rows."""

from dataclasses import dataclass

import klayout.db as db

DEVICE_GAP = 300
RESISTOR_GAP = 600

ORIENTATIONS = {
    (False, False): db.Trans.R0,
    (True, False): db.Trans.M90,
    (False, True): db.Trans.M0,
    (True, True): db.Trans.R180,
}


@dataclass
class Placed:
    """A device cell in a row.

    `body` is the cell's extent in its own coordinates, without the N-well that
    the row draws for all its devices, and with the gate bar. `mirror` turns
    the cell about a vertical axis and `flip` about a horizontal one, so that
    a flipped row has its gates at the bottom. The body's left edge lies at x
    and the cell's origin (the bottom of its active area) on the row's
    baseline.
    """

    device: object
    cell: db.Cell
    body: db.Box
    x: int = 0
    baseline: int = 0
    mirror: bool = False
    flip: bool = False

    @property
    def rotation(self):
        return db.Trans(ORIENTATIONS[(self.mirror, self.flip)])

    @property
    def trans(self):
        turned = self.body.transformed(self.rotation)
        return db.Trans(ORIENTATIONS[(self.mirror, self.flip)], db.Vector(self.x - turned.left, self.baseline))

    def bbox(self):
        """The body in the block."""
        return self.body.transformed(self.trans)

    def outline(self):
        """The whole cell in the block, N-well included."""
        return self.cell.bbox().transformed(self.trans)

    def reach(self):
        """Lowest and highest point of the body relative to the baseline."""
        turned = self.body.transformed(self.rotation)
        return turned.bottom, turned.top


def gap(left, right):
    """Space between two neighbouring bodies; two PMOS devices abut so that their pSD merges."""
    if left.device.kind == "rhigh":
        return RESISTOR_GAP
    if left.device.kind == right.device.kind == "pmos":
        return 0
    return DEVICE_GAP


def line_up(row):
    """Sets x along a row, left to right, and returns the row's width."""
    x = 0
    for index, item in enumerate(row):
        if index:
            x += gap(row[index - 1], item)
        item.x = x
        x += item.body.width()
    return row[-1].bbox().right if row else 0


def centre(rows):
    """Centres every row on the widest and returns that width."""
    widths = [line_up(row) for row in rows]
    width = max(widths)
    for row, row_width in zip(rows, widths):
        for item in row:
            item.x += (width - row_width) // 2
    return width


def stack(rows, gaps):
    """Sets every row's baseline, bottom first, with gaps[k] below row k and gaps[-1] above the last.

    Returns the (bottom, top) extent of each row and the block's height.
    """
    y = gaps[0]
    extents = []
    for row, gap in zip(rows, gaps[1:]):
        low = min(item.reach()[0] for item in row)
        high = max(item.reach()[1] for item in row)
        for item in row:
            item.baseline = y - low
        extents.append((y, y + high - low))
        y += high - low + gap
    return extents, y
