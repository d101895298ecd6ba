"""Stacked-via ground fence: Metal1 to Metal5 strips tied by a row of Via1 to Via4 stacks."""

from dataclasses import dataclass

import klayout.db as db

from proxel import layers
from proxel import layout as lay
from proxel.layout import um

STRIP = 1.0
POST_LINE = 0.5
PITCH = 0.5

GRID = 5
VIA = 0.19
VIA_SPACE = 0.22
ENDCAP = 0.05
MIN_WIDTH = 0.2
MIN_AREA = 0.144

# the cut faces of abutted pixels line up into one 2 um edge, so the wide-metal space (Mn.e) applies
SPACE = 0.24

METALS = layers.METALS[:5]
VIAS = layers.VIAS[:4]
CROSSING = (layers.METAL2, layers.METAL3, layers.METAL4)
EDGES = ("left", "right", "bottom", "top")


@dataclass(frozen=True)
class Opening:
    """One net crossing the fence on `metal`, centred `offset` um along `edge` from its lower or left corner.

    The metal is Metal2, Metal3 or Metal4, as a layer of proxel.layers or by name.
    """

    edge: str
    offset: float
    width: float
    metal: tuple


def posts(length, pitch, size, space):
    """Centres along a side of `length` (dbu), at `pitch` from both ends, the middle gap at least `space` wide."""
    count, rest = divmod(length, pitch)
    if not rest:
        return [index * pitch for index in range(count + 1)]
    if rest < size + space:
        count -= 1
    if count < 0:
        return [0]
    start = [index * pitch for index in range((count + 1) // 2 + 1)]
    end = [length - index * pitch for index in range(count // 2 + 1)]
    return start + end[::-1]


def _dbu(value, what):
    if value is None or value < 0:
        raise ValueError(f"{what} must not be negative, not {value!r}")
    result = um(value)
    if result % GRID:
        raise ValueError(f"{what} of {value} um is off the {GRID} nm grid")
    return result


class _Side:
    """One edge of a fence: a piece of its band between two places along it, and its post at a place."""

    def __init__(self, edge, width, height):
        strip, line = um(STRIP), um(POST_LINE)
        self.length = width if edge in ("bottom", "top") else height
        if edge == "bottom":
            self.band = lambda low, high: db.Box(low, 0, high, strip)
            self.post = lambda along: db.Point(along, line)
        elif edge == "top":
            self.band = lambda low, high: db.Box(low, height - strip, high, height)
            self.post = lambda along: db.Point(along, height - line)
        elif edge == "left":
            self.band = lambda low, high: db.Box(0, low, strip, high)
            self.post = lambda along: db.Point(line, along)
        else:
            self.band = lambda low, high: db.Box(width - strip, low, width, high)
            self.post = lambda along: db.Point(width - line, along)

    def points(self):
        line = um(POST_LINE)
        return [self.post(line + along) for along in posts(self.length - 2 * line, um(PITCH), um(VIA), um(VIA_SPACE))]


def _metal(value):
    """A crossing metal given as a layer of proxel.layers or by its name."""
    layer = next((spec for spec, name in layers.NAMES.items() if name == value), value)
    if layer not in CROSSING:
        raise ValueError(f"an opening must cross on Metal2, Metal3 or Metal4, not {layers.NAMES.get(layer, layer)}")
    return layer


def _cut(opening, sides):
    """The box that an opening takes out of its metal's strip, snapped outward to the grid."""
    if opening.edge not in sides:
        raise ValueError(f"an opening on edge {opening.edge!r} does not fit this fence ({', '.join(sides)})")
    width = _dbu(opening.width, "the opening's width")
    if width < um(MIN_WIDTH):
        raise ValueError(f"an opening's wire must be at least {MIN_WIDTH} um wide, not {opening.width}")
    centre = _dbu(opening.offset, "the opening's offset")
    side = sides[opening.edge]
    low = (2 * centre - width) // (2 * GRID) * GRID - um(SPACE)
    high = -(-(2 * centre + width) // (2 * GRID)) * GRID + um(SPACE)
    if low < um(STRIP) or high > side.length - um(STRIP):
        raise ValueError(f"the opening at {opening.offset} um on the {opening.edge} edge reaches past the "
                         f"straight part of that edge, {STRIP} to {side.length / 1000 - STRIP} um")
    return side.band(low, high)


def _draw(layout, name, band, sides, openings):
    cell = layout.create_cell(name)
    cuts = {metal: db.Region() for metal in METALS}
    for opening in openings:
        cuts[_metal(opening.metal)].insert(_cut(opening, sides))

    points = sorted({point for side in sides.values() for point in side.points()}, key=lambda point: (point.x, point.y))
    half = um(VIA) // 2
    squares = [db.Box(point.x - half, point.y - half, point.x + half, point.y + half) for point in points]

    # vias whose pads reach into a cut
    for level, via in enumerate(VIAS):
        blocked = (cuts[METALS[level]] + cuts[METALS[level + 1]]).merged()
        kept = [box for box in squares
                if db.Region(box.enlarged(um(ENDCAP), um(ENDCAP))).overlapping(blocked).is_empty()]
        shapes = cell.shapes(layout.layer(*via))
        for box in kept:
            shapes.insert(box)

    for level, metal in enumerate(METALS):
        strip = band - cuts[metal]
        _check_pieces(cell, layout, strip, level)
        cell.shapes(layout.layer(*metal)).insert(strip)
    return cell


def _check_pieces(cell, layout, strip, level):
    """Every piece of a cut strip must be wide and large enough and hold a via."""
    name = layers.NAMES[METALS[level]]
    if not strip.width_check(um(MIN_WIDTH)).is_empty():
        raise ValueError(f"two openings leave a {name} piece narrower than {MIN_WIDTH} um")
    vias = db.Region()
    for via in VIAS[max(level - 1, 0):level + 1]:
        vias.insert(db.Region(cell.begin_shapes_rec(layout.layer(*via))))
    for piece in strip.each_merged():
        if piece.area() < um(MIN_AREA) * 1000:
            raise ValueError(f"two openings leave a {name} piece smaller than {MIN_AREA} um2")
        if vias.interacting(db.Region(piece)).is_empty():
            raise ValueError(f"two openings leave a {name} piece with no via")


def ring(layout, name, width, height, openings=()):
    """A closed fence just inside the box (0, 0) to (width, height), in um."""
    width, height = _dbu(width, "the fence's width"), _dbu(height, "the fence's height")
    if min(width, height) <= 2 * um(STRIP):
        raise ValueError(f"a fence ring must be wider and higher than {2 * STRIP} um")
    sides = {edge: _Side(edge, width, height) for edge in EDGES}
    outer = db.Box(0, 0, width, height)
    band = db.Region(outer) - db.Region(outer.enlarged(-um(STRIP), -um(STRIP)))
    return _draw(layout, name, band, sides, openings)


def line(layout, name, length, openings=()):
    """The fence of one edge, from (0, 0) to (length, STRIP); its openings name the bottom edge."""
    length = _dbu(length, "the fence's length")
    if length < um(STRIP):
        raise ValueError(f"a fence line must be at least {STRIP} um long")
    sides = {"bottom": _Side("bottom", length, um(STRIP))}
    band = db.Region(db.Box(0, 0, length, um(STRIP)))
    return _draw(layout, name, band, sides, openings)


def build(layout, sizes, name="via_fence"):
    """The stand-alone ring with a crossing on each side; returns (cell, spice)."""
    openings = [Opening(edge, sizes["opening_offset"], sizes["opening_width"], sizes["opening_metal"])
                for edge in ("left", "right")]
    cell = ring(layout, name, sizes["width"], sizes["height"], openings)
    cell.shapes(layout.layer(*layers.label(layers.METAL5))).insert(
        db.Text("GND", db.Trans(db.Point(um(sizes["width"]) // 2, um(POST_LINE)))))
    return cell, lay.subckt(name, ["GND"], [])
