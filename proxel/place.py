"""Placement of device cells in rows."""

from dataclasses import dataclass

import klayout.db as db

from proxel import route

DEVICE_GAP = 300
RESISTOR_GAP = 600

# cmim frame: the PCell's Metal5 plate around the MIM, the grounded Metal5 ring and the island of the top plate
PLATE_ENCLOSURE = 600
RING_SPACE = 300
RING_WIDTH = 400
ISLAND_HALF = 310
ISLAND_SPACE = 240
TOP_HALF = 820

# the hole in the Metal4 ground plate around the bottom plate's via, and the via's Metal4 pad, as half sides
HOLE_HALF = 450
PAD_HALF = 200

# the ground plate's via lies this far to the side of the bottom plate's via, clear of its hole
GROUND_OFFSET = 1000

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


def level(extents, height, channel):
    """The middle of a channel's gap between the rows below and above it."""
    low, high = channel_gap(extents, height, channel)
    return route.snap((low + high) // 2)


def channel_gap(extents, height, channel):
    if not 0 <= channel <= len(extents):
        raise ValueError(f"channel {channel} does not exist between {len(extents)} rows")
    return extents[channel - 1][1] if channel else 0, extents[channel][0] if channel < len(extents) else height


def core(extents, height, channel):
    """A channel's gap with the nearer halves of the rows on either side."""
    low, high = channel_gap(extents, height, channel)
    if channel:
        low = sum(extents[channel - 1]) // 2
    if channel < len(extents):
        high = sum(extents[channel]) // 2
    return low, high


@dataclass
class Capacitor:
    """A cmim in a block, with the geometry that turns its Metal5 plate, the sensitive side, down.

    The MIM is centred on (x, y). The bottom plate's via comes down to Metal3
    at (x, bottom) through a hole in a grounded Metal4 plate, and the ground
    plate's own via lands at (x + outward * GROUND_OFFSET, ground). A
    grounded Metal5 ring surrounds the bottom plate, and the Metal4 plate
    covers the ring. The top plate reaches a Metal5 island at `island`
    through a TopMetal1 strip that leaves the MIM horizontally and turns
    towards the island. An unguarded capacitor keeps the same frame for
    placement but has neither ring nor ground plate.
    """

    device: object
    x: int
    y: int
    island: tuple
    island_window: tuple = None
    outward: int = -1
    bottom: int = None
    ground: int = None
    guarded: bool = True

    def __post_init__(self):
        self.bottom = self.y if self.bottom is None else self.bottom
        self.ground = self.y if self.ground is None else self.ground
        self.island_window = self.island_window or (self.island[1], self.island[1])

    @property
    def mim(self):
        w, l = round(self.device.w * 1000), round(self.device.l * 1000)
        left, bottom = route.snap(self.x - w // 2), route.snap(self.y - l // 2)
        return db.Box(left, bottom, left + w, bottom + l)

    @property
    def plate(self):
        return self.mim.enlarged(PLATE_ENCLOSURE, PLATE_ENCLOSURE)

    @property
    def ring(self):
        """Inner and outer edge of the ring."""
        inner = self.plate.enlarged(RING_SPACE, RING_SPACE)
        return inner, inner.enlarged(RING_WIDTH, RING_WIDTH)

    @property
    def bottom_via(self):
        return db.Point(self.x, self.bottom)

    @property
    def ground_via(self):
        return db.Point(self.x + self.outward * GROUND_OFFSET, self.ground)

    def bottom_window(self):
        """Levels at which the bottom plate's via stays inside the bottom plate and its hole inside the ground plate."""
        plate = self.plate
        return plate.bottom + HOLE_HALF, plate.top - HOLE_HALF

    def ground_window(self):
        outer = self.ring[1]
        return outer.bottom + HOLE_HALF, outer.top - HOLE_HALF

    @property
    def hole(self):
        x, y = self.x, self.bottom
        return db.Box(x - HOLE_HALF, y - HOLE_HALF, x + HOLE_HALF, y + HOLE_HALF)

    @property
    def top_strips(self):
        """TopMetal1 boxes from the MIM's centre to the island: a leg across inside the MIM's height, then a leg along."""
        mim, (x, y) = self.mim, self.island
        reach = max(mim.height() // 2 - TOP_HALF, 0)
        corner = min(max(y, self.y - reach), self.y + reach)
        centre = db.Box(self.x - TOP_HALF, self.y - TOP_HALF, self.x + TOP_HALF, self.y + TOP_HALF)
        across = db.Box(min(self.x, x) - TOP_HALF, corner - TOP_HALF, max(self.x, x) + TOP_HALF, corner + TOP_HALF)
        along = db.Box(x - TOP_HALF, min(corner, y) - TOP_HALF, x + TOP_HALF, max(corner, y) + TOP_HALF)
        return [centre, across, along]

    def island_box(self):
        x, y = self.island
        return db.Box(x - ISLAND_HALF, y - ISLAND_HALF, x + ISLAND_HALF, y + ISLAND_HALF)

    def keepouts(self):
        """The Metal4 that trunks must avoid: the ground plate, or the bottom plate of an unguarded capacitor, and
        the island's pad, wherever the island lands."""
        x, y = self.island
        low, high = self.island_window
        plate = self.ring[1] if self.guarded else self.plate
        return [plate, db.Box(x - PAD_HALF, min(y, low) - PAD_HALF, x + PAD_HALF, max(y, high) + PAD_HALF)]

    def extent(self):
        region = db.Region(self.ring[1]) + db.Region(self.island_box())
        for strip in self.top_strips:
            region.insert(strip)
        return region.bbox()

    def check(self):
        """Raises ValueError where a via leaves its plate or the island comes closer to the ring than the spacing rule."""
        name = self.device.name
        if not self.bottom_window()[0] <= self.bottom <= self.bottom_window()[1]:
            raise ValueError(f"{name}: bottom plate's via at {self.bottom} leaves the plate")
        if self.guarded and not self.ground_window()[0] <= self.ground <= self.ground_window()[1]:
            raise ValueError(f"{name}: ground plate's via at {self.ground} leaves the ground plate")
        if self.ring[1].enlarged(ISLAND_SPACE, ISLAND_SPACE).overlaps(self.island_box()):
            raise ValueError(f"{name}: island at {self.island} lies within {ISLAND_SPACE} nm of the ring")


def beside(ring, outward):
    """The x of an island's centre next to a ring, on its right (outward > 0) or left side."""
    offset = ISLAND_SPACE + ISLAND_HALF
    return ring.right + offset if outward > 0 else ring.left - offset


def mirrored(capacitor, device, width):
    """The capacitor's mirror image about the block's vertical centre line, for `device`."""
    x, y = capacitor.island
    return Capacitor(device, width - capacitor.x, capacitor.y, (width - x, y), capacitor.island_window,
                     -capacitor.outward, capacitor.bottom, capacitor.ground, capacitor.guarded)
