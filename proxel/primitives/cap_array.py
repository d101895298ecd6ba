"""Common-centroid array of equal cmim units, in a ring of dummies with both plates on GND.

Units of one group fill cells that lie in pairs mirrored through the array's
centre, so that every group's centroid is the centre. Each unit's Metal5
plate drops a Via4 onto the Metal4 bus of its bottom net, one bus for each
bottom net of the row, running under the row's plates to a Metal3 spine on
the right. Top plates are joined on TopMetal1 alone: a stub leaves each MIM
for a bus in the channel above the row (first top net) or below it (second
top net), and the buses meet a spine on the left or on the right. Two top
nets are therefore the most that an array can hold. A dummy's stub turns
outwards, away from the channels, onto a TopVia1 on a tab of its own plate.
Lengths are in nm unless a name says um.
"""

import math

import klayout.db as db

from proxel import layout as lay
from proxel import pdk
from proxel.layers import METAL3, METAL4, METAL5, TOPMETAL1, TOPVIA1, VIA3, VIA4, label

GROUND = "GND"
GRID = 5

# MIM.a, MIM.f and MIM.g
MIM_MIN_UM = 1.14
MIM_AREA_MIN_UM2 = 1.3
MIM_MAX_UM = 75.0

PLATE_GAP = 600
TOPMETAL1_WIDTH = 1640
TOPMETAL1_SPACE = 1640

VIA = 190
TOPVIA1_SIZE = 420
WIRE = 500

# Metal4 buses under a row, 300 nm apart
BUS_PITCH = 800

# Via4 keeps this far inside the plate, for its Metal5 end cap
VIA_MARGIN = 145

# a dummy's TopVia1 stays 1.17 um from the Vmim array, which Magic's rules ask for
SHORT_REACH = 1100
TOPVIA1_ENCLOSURE = 100
TOPMETAL1_ENCLOSURE = 420

SPINE_GAP = 600
SPINE_PITCH = 900


def check(groups, unit):
    """Raises ValueError for a group that cannot be drawn or a unit outside the MIM rules."""
    if not groups:
        raise ValueError("a capacitor array needs at least one group")
    if unit < MIM_MIN_UM or unit * unit < MIM_AREA_MIN_UM2 or unit > MIM_MAX_UM:
        raise ValueError(f"a {unit:g} um unit is outside the MIM rules: at least {MIM_MIN_UM:g} um and "
                         f"{MIM_AREA_MIN_UM2:g} um2, at most {MIM_MAX_UM:g} um")
    if round(unit * 1000) % GRID:
        raise ValueError(f"a {unit:g} um unit is off the {GRID} nm grid")
    labels = [group[0] for group in groups]
    if len(set(labels)) != len(labels):
        raise ValueError(f"group labels repeat: {labels}")
    for name, top, bottom, count in groups:
        if not isinstance(count, int) or count < 1:
            raise ValueError(f"group {name} needs a whole number of units, at least one, not {count!r}")
        if top == bottom:
            raise ValueError(f"group {name} has both plates on {top}")


def shape(total):
    """Rows and columns of the grid: the most rows that divide the units and do not outnumber the columns."""
    rows = max(count for count in range(1, math.isqrt(total) + 1) if total % count == 0)
    return rows, total // rows


def arrangement(groups, dummies=True):
    """Rows of group labels, bottom row first; None marks a dummy of the ring.

    Cells are taken in mirrored pairs from the centre outwards, and each pair
    goes to the group with the largest share of its pairs still to place,
    the first listed on a tie. A group with an odd count takes the centre
    cell, which exists only when rows and columns are both odd.
    """
    counts = {name: count for name, _, _, count in groups}
    rows, columns = shape(sum(counts.values()))
    odd = [name for name, count in counts.items() if count % 2]
    centre = (rows // 2, columns // 2) if rows % 2 and columns % 2 else None
    if len(odd) > (1 if centre else 0):
        raise ValueError(f"groups {odd} have odd counts, so they cannot share the centroid of a {rows} x {columns} grid")

    grid = [[None] * columns for _ in range(rows)]
    if odd:
        grid[centre[0]][centre[1]] = odd[0]
    pairs = {name: count // 2 for name, count in counts.items()}
    left = dict(pairs)
    cells = sorted(((row, column) for row in range(rows) for column in range(columns)),
                   key=lambda cell: ((2 * cell[0] - rows + 1) ** 2 + (2 * cell[1] - columns + 1) ** 2, cell))
    for row, column in cells:
        mirror = (rows - 1 - row, columns - 1 - column)
        if grid[row][column] is not None or (row, column) == mirror:
            continue
        name = max((name for name in left if left[name]), key=lambda name: left[name] / pairs[name])
        left[name] -= 1
        grid[row][column] = grid[mirror[0]][mirror[1]] = name

    if dummies:
        grid = [[None] * (columns + 2)] + [[None, *row, None] for row in grid] + [[None] * (columns + 2)]
    return grid


def between(nets):
    """The distinct nets in order, with GND moved to the middle to screen the bottom nets from each other."""
    others = [net for net in dict.fromkeys(nets) if net != GROUND]
    middle = len(others) // 2
    return others[:middle] + [GROUND] * (GROUND in nets) + others[middle:]


class Drawing:
    """Boxes of one cell, by layer, in nm."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def put(self, spec, box):
        self.cell.shapes(self.layout.layer(*spec)).insert(box)
        return box

    def box(self, spec, left, bottom, right, top):
        return self.put(spec, db.Box(left, bottom, right, top))

    def square(self, spec, x, y, side):
        half = side // 2
        return self.box(spec, x - half, y - half, x - half + side, y - half + side)

    def strip(self, spec, x, y, dx, dy, reach, width):
        """A strip of `width` from (x, y) for `reach` in the direction (dx, dy)."""
        half = width // 2
        end_x, end_y = x + dx * reach, y + dy * reach
        if dx:
            return self.box(spec, min(x, end_x), y - half, max(x, end_x), y + half)
        return self.box(spec, x - half, min(y, end_y), x + half, max(y, end_y))


def pcell_box(cell, spec):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*spec))).bbox()


def outward(row, column, rows, columns):
    """The direction (dx, dy) in which a dummy of the ring turns its short, away from the channels."""
    if row == 0:
        return 0, -1
    if row == rows - 1:
        return 0, 1
    return (-1, 0) if column == 0 else (1, 0)


def array(layout, name, groups, unit, dummies=True):
    """The array as a cell; returns (cell, devices, reach).

    `groups` holds (label, top net, bottom net, count). devices are
    proxel.layout cmim devices, one for each unit, the dummies marked
    dummy. reach maps each net to the (layer, DBox in um) of its spine.
    """
    check(groups, unit)
    grid = arrangement(groups, dummies)
    nets = {name: (top, bottom) for name, top, bottom, _ in groups}
    tops = list(dict.fromkeys(top for _, top, _, _ in groups))
    if len(tops) > 2:
        raise ValueError(f"{name}: top nets {tops} are more than the two that TopMetal1 alone can join")
    upward = {net: index == 0 for index, net in enumerate(tops)}

    # unit frame about its centre, from the PCell's own plates
    side = round(unit * 1000)
    mim = pdk.pcell(layout, "cmim", w=lay.fmt(unit), l=lay.fmt(unit))
    half_mim = side // 2 // GRID * GRID
    plate = pcell_box(mim, METAL5).moved(-half_mim, -half_mim)
    cover = pcell_box(mim, TOPMETAL1).moved(-half_mim, -half_mim) + db.Box(-TOPMETAL1_WIDTH // 2, -TOPMETAL1_WIDTH // 2,
                                                                            TOPMETAL1_WIDTH // 2, TOPMETAL1_WIDTH // 2)
    half_plate = max(plate.right, plate.top, -plate.left, -plate.bottom)
    half_top = max(cover.right, cover.top, -cover.left, -cover.bottom)
    pitch_x = max(2 * half_plate + PLATE_GAP, 2 * half_top + TOPMETAL1_SPACE)
    pitch_y = 2 * half_top + len(tops) * TOPMETAL1_WIDTH + (len(tops) + 1) * TOPMETAL1_SPACE

    # bus levels: the first top net's above the row, the second's below
    bus_offset = {net: half_top + TOPMETAL1_SPACE + TOPMETAL1_WIDTH // 2 for net in tops}
    if len(tops) == 2:
        bus_offset[tops[1]] = -bus_offset[tops[1]]

    # Metal4 buses under each row, centred on it
    row_buses = [between([nets[name][1] if name else GROUND for name in row]) for row in grid]
    most = max(len(buses) for buses in row_buses)
    if (most - 1) * BUS_PITCH > 2 * (min(plate.top, -plate.bottom) - VIA_MARGIN):
        raise ValueError(f"{name}: {most} bottom nets in a row need more than a {unit:g} um unit's plate")

    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)
    devices, counts = [], {}
    bottoms, top_stubs = {}, {}
    extent = {METAL5: db.Box(), TOPMETAL1: db.Box()}
    labelled = set()

    for row_index, row in enumerate(grid):
        y = row_index * pitch_y
        buses = row_buses[row_index]
        bus_y = {net: y + round((index - (len(buses) - 1) / 2) * BUS_PITCH) for index, net in enumerate(buses)}

        for column_index, group in enumerate(row):
            x = column_index * pitch_x
            top, bottom = nets[group] if group else (GROUND, GROUND)
            key = group or "DUMMY"
            counts[key] = counts.get(key, 0) + 1
            device = lay.cmim(f"C{key}{counts[key]}", top, bottom, unit, unit)
            device.dummy = group is None
            devices.append(device)
            cell.insert(db.CellInstArray(mim.cell_index(), db.Trans(db.Vector(x - half_mim, y - half_mim))))
            drawing.put(TOPMETAL1, cover.moved(x, y))
            extent[METAL5] += plate.moved(x, y)
            extent[TOPMETAL1] += cover.moved(x, y)

            # bottom plate onto its bus
            drawing.square(VIA4, x, bus_y[bottom], VIA)
            bottoms.setdefault(bottom, []).append((x, bus_y[bottom]))

            # top plate: a stub to its bus, or a dummy's short onto its own plate
            if group:
                level = y + bus_offset[top]
                drawing.strip(TOPMETAL1, x, y, 0, 1 if upward[top] else -1, abs(level - y), TOPMETAL1_WIDTH)
                top_stubs.setdefault(top, []).append((x, level))
            else:
                dx, dy = outward(row_index, column_index, len(grid), len(row))
                reach = half_mim + SHORT_REACH
                via_x, via_y = x + dx * reach, y + dy * reach
                drawing.square(TOPVIA1, via_x, via_y, TOPVIA1_SIZE)
                tab = drawing.strip(METAL5, x, y, dx, dy, reach + TOPVIA1_SIZE // 2 + TOPVIA1_ENCLOSURE,
                                    TOPVIA1_SIZE + 2 * TOPVIA1_ENCLOSURE)
                short = drawing.strip(TOPMETAL1, x, y, dx, dy, reach + TOPVIA1_SIZE // 2 + TOPMETAL1_ENCLOSURE,
                                      TOPMETAL1_WIDTH)
                extent[METAL5] += tab
                extent[TOPMETAL1] += short

            if bottom not in labelled:
                labelled.add(bottom)
                point = db.Vector(x, y + (plate.bottom - half_mim) // 2 // GRID * GRID)
                cell.shapes(layout.layer(*label(METAL5))).insert(db.Text(bottom, db.Trans(point)))

    reach = {}

    # Metal4 buses to Metal3 spines on the right
    for index, net in enumerate(between(bottoms)):
        points = bottoms[net]
        spine = extent[METAL5].right + SPINE_GAP + WIRE // 2 + index * SPINE_PITCH
        for level in sorted({y for _, y in points}):
            start = min(x for x, y in points if y == level)
            drawing.box(METAL4, start - WIRE // 2, level - WIRE // 2, spine + WIRE // 2, level + WIRE // 2)
            drawing.square(VIA3, spine, level, VIA)
        low, high = min(y for _, y in points), max(y for _, y in points)
        box = drawing.box(METAL3, spine - WIRE // 2, low - WIRE // 2, spine + WIRE // 2, high + WIRE // 2)
        reach[net] = (METAL3, box.to_dtype(layout.dbu))

    # TopMetal1 buses to a spine on the left (first top net) or the right (second)
    half = TOPMETAL1_WIDTH // 2
    for net, points in top_stubs.items():
        if upward[net]:
            spine = extent[TOPMETAL1].left - TOPMETAL1_SPACE - half
        else:
            spine = extent[TOPMETAL1].right + TOPMETAL1_SPACE + half
        for level in sorted({y for _, y in points}):
            xs = [x for x, y in points if y == level] + [spine]
            drawing.box(TOPMETAL1, min(xs) - half, level - half, max(xs) + half, level + half)
        low, high = min(y for _, y in points), max(y for _, y in points)
        box = drawing.box(TOPMETAL1, spine - half, low - half, spine + half, high + half)
        cell.shapes(layout.layer(*label(TOPMETAL1))).insert(db.Text(net, db.Trans(box.center().x, box.center().y)))
        reach[net] = (TOPMETAL1, box.to_dtype(layout.dbu))
    return cell, devices, reach


def build(layout, sizes, name="cap_array"):
    """Stand-alone array with the top nets, the bottom nets and GND as ports; returns (cell, spice)."""
    groups = [(group["label"], group["top"], group["bottom"], group["units"]) for group in sizes["groups"]]
    dummies = sizes.get("dummies", True)
    cell, devices, _ = array(layout, name, groups, sizes["unit"], dummies)
    ports = [top for _, top, _, _ in groups] + [bottom for _, _, bottom, _ in groups] + [GROUND] * dummies
    return cell, lay.subckt(name, list(dict.fromkeys(ports)), devices)
