"""The passive plate stack over the pixel: Metal5 ground plate, TopMetal1 shield and TopMetal2 sensor plate.

Slits are drawn on each metal's slit layer over the solid plate. The plate
is cut into a 3 x 3 grid of cells, and each metal takes one cell in every
row and every column: Metal5 the diagonal, TopMetal1 and TopMetal2 the two
diagonals shifted by one and two columns. No slit therefore lies over a slit
of another plate, and each plate has a slit in or beside the centre cell,
the only cell with points farther than 15 um from the plate's edge. Lengths
are in um, with the plate's lower left corner at the origin.
"""

import klayout.db as db

from proxel import layout as lay
from proxel.layers import METAL5, TOPMETAL1, TOPMETAL2, TOPVIA1, TOPVIA2, label, slit

SMALLEST = 36.0
LARGEST = 40.0
CELLS = 3

# diagonal of each metal in the grid, and the slit's inset from its cell
SHIFTS = {METAL5: 0, TOPMETAL1: 1, TOPMETAL2: 2}
INSETS = {METAL5: 1.2, TOPMETAL1: 1.5, TOPMETAL2: 1.5}

SLIT_MIN = 2.8
SLIT_CLEARANCE = 1.0

TOPVIA1_SIZE = 0.42
TOPVIA1_SPACE = 0.42
TOPVIA2_SIZE = 0.9

# Metal5 islands hold a 2 x 2 TopVia1 array with 0.12 um of enclosure
METAL5_ISLAND = 1.5
METAL5_SPACE = 0.6
METAL5_WIDTH = 0.2

# TopMetal1 island under the plate's TopVia2: 0.6 um around TopVia2, 0.42 um around the TopVia1 array
TOPMETAL1_ISLAND = 2.1
TOPMETAL1_SPACE = 1.64
TOPMETAL1_WIDTH = 1.64

# plate column's place when the caller gives none, in the cell of the TopMetal1 diagonal at the upper left
PLATE_CORNER = 4.5

LABEL_MARGIN = 0.5


def snap(value):
    return round(value * 200) / 200


def square(x, y, side):
    half = side / 2
    return db.DBox(snap(x - half), snap(y - half), snap(x + half), snap(y + half))


def as_box(value):
    """A DBox from a DBox or a (left, bottom, right, top) tuple in um."""
    if isinstance(value, db.DBox) and not value.empty() and value.area() > 0:
        return value
    if isinstance(value, (tuple, list)) and len(value) == 4 and value[0] < value[2] and value[1] < value[3]:
        return db.DBox(*value)
    raise ValueError(f"an island must be a box (left, bottom, right, top) in um, not {value!r}")


def cleared(box, keepout):
    """The largest part of the slit box beside the keepout, or None if no part is as wide as a slit must be."""
    if box.right <= keepout.left or box.left >= keepout.right or box.top <= keepout.bottom or box.bottom >= keepout.top:
        return box
    parts = [db.DBox(box.left, box.bottom, keepout.left, box.top),
             db.DBox(keepout.right, box.bottom, box.right, box.top),
             db.DBox(box.left, box.bottom, box.right, keepout.bottom),
             db.DBox(box.left, keepout.top, box.right, box.top)]
    parts = [part for part in parts if part.width() >= SLIT_MIN and part.height() >= SLIT_MIN]
    return max(parts, key=lambda part: part.area(), default=None)


def slit_plan(size, islands=()):
    """Slit boxes of each plate of a size x size stack, {metal: [DBox]}, each 1 um clear of every island hole.

    A slit that comes closer to a hole is cut back to its largest part
    beside it, and dropped when that part is narrower than 2.8 um.
    """
    if not SMALLEST <= size <= LARGEST:
        raise ValueError(f"the slit plan covers plates of {SMALLEST:g} to {LARGEST:g} um, not {size:g} um")
    edges = [snap(size * index / CELLS) for index in range(CELLS + 1)]
    keepouts = [as_box(hole).enlarged(SLIT_CLEARANCE, SLIT_CLEARANCE) for hole in islands]

    plan = {}
    for metal, shift in SHIFTS.items():
        inset = INSETS[metal]
        slits = []
        for column in range(CELLS):
            row = (column - shift) % CELLS
            box = db.DBox(edges[column] + inset, edges[row] + inset, edges[column + 1] - inset, edges[row + 1] - inset)
            for keepout in keepouts:
                if box is not None:
                    box = cleared(box, keepout)
            if box is not None:
                slits.append(box)
        plan[metal] = slits
    return plan


def via_array(cell, layer, x, y):
    """A 2 x 2 TopVia1 array centred on (x, y)."""
    pitch = TOPVIA1_SIZE + TOPVIA1_SPACE
    for dx in (-pitch / 2, pitch / 2):
        for dy in (-pitch / 2, pitch / 2):
            cell.shapes(layer).insert(square(x + dx, y + dy, TOPVIA1_SIZE))


def stack(layout, name, size, islands=(), via_island=None, plate=False, plate_size=None):
    """The ground plate and the shield, and with `plate` the sensor plate; returns (cell, places).

    `islands` are boxes of TopMetal1 (a cmim's top plate, say) that the
    shield clears by the TopMetal1 spacing. `via_island` is the centre of the
    Metal5 island that drives the shield through TopVia1. `plate` is True or
    the centre of the sensor plate's via column. places holds the DBoxes
    "shield_island" and "plate_island" (Metal5), "plate_top" (TopMetal1
    under TopVia2) and the list "shield_holes". `plate_size` draws the sensor
    plate smaller than the shield and centred on it, so that the plate's
    edges fringe onto the shield rather than past it.
    """
    cell = layout.create_cell(name)
    bounds = db.DBox(0, 0, size, size)
    shield_holes = [as_box(box).enlarged(TOPMETAL1_SPACE, TOPMETAL1_SPACE) for box in islands]
    ground_holes = []
    places = {"shield_holes": shield_holes}

    def layer(spec):
        return layout.layer(*spec)

    # shield drive
    if via_island is not None:
        x, y = via_island
        island = square(x, y, METAL5_ISLAND)
        cell.shapes(layer(METAL5)).insert(island)
        via_array(cell, layer(TOPVIA1), x, y)
        ground_holes.append(island.enlarged(METAL5_SPACE, METAL5_SPACE))
        places["shield_island"] = island

    # sensor plate's via column
    if plate:
        x, y = (PLATE_CORNER, size - PLATE_CORNER) if plate is True else plate
        top = square(x, y, TOPMETAL1_ISLAND)
        island = square(x, y, METAL5_ISLAND)
        cell.shapes(layer(TOPMETAL1)).insert(top)
        cell.shapes(layer(METAL5)).insert(island)
        cell.shapes(layer(TOPVIA2)).insert(square(x, y, TOPVIA2_SIZE))
        via_array(cell, layer(TOPVIA1), x, y)
        shield_holes.append(top.enlarged(TOPMETAL1_SPACE, TOPMETAL1_SPACE))
        ground_holes.append(island.enlarged(METAL5_SPACE, METAL5_SPACE))
        places["plate_island"], places["plate_top"] = island, top

    for holes, width, metal in ((shield_holes, TOPMETAL1_WIDTH, "TopMetal1"), (ground_holes, METAL5_WIDTH, "Metal5")):
        inner = bounds.enlarged(-width, -width)
        for hole in holes:
            if not hole.inside(inner):
                raise ValueError(f"{name}: the {metal} hole {hole} leaves less than {width:g} um of plate to the edge")

    plan = slit_plan(size, shield_holes + ground_holes)
    plates = [(METAL5, ground_holes, bounds), (TOPMETAL1, shield_holes, bounds)]
    if plate:
        inset = (size - (plate_size or size)) / 2
        if inset < 0:
            raise ValueError(f"{name}: the sensor plate of {plate_size:g} um is larger than the {size:g} um shield")
        plates.append((TOPMETAL2, [], bounds.enlarged(-inset, -inset)))
        places["plate"] = plates[-1][2]
    for metal, holes, outline in plates:
        region = db.Region(outline.to_itype(layout.dbu))
        region -= db.Region([hole.to_itype(layout.dbu) for hole in holes])
        cell.shapes(layer(metal)).insert(region)
        inner = outline.enlarged(-SLIT_CLEARANCE, -SLIT_CLEARANCE)
        for box in plan[metal]:
            box = box & inner
            if box.width() >= SLIT_MIN and box.height() >= SLIT_MIN:
                cell.shapes(layer(slit(metal))).insert(box)
    return cell, places


def build(layout, sizes, name="shield_plate"):
    """Stand-alone ground plate and shield with ports SHIELD and GND; returns (cell, spice)."""
    size = sizes["size"]
    cell, _ = stack(layout, name, size, via_island=tuple(sizes["via_island"]))

    # labels on slit-free metal along the plate's edges
    cell.shapes(layout.layer(*label(TOPMETAL1))).insert(db.DText("SHIELD", db.DTrans(size / 2, LABEL_MARGIN)))
    cell.shapes(layout.layer(*label(METAL5))).insert(db.DText("GND", db.DTrans(LABEL_MARGIN, size / 2)))
    return cell, lay.subckt(name, ["SHIELD", "GND"], [])
