"""The pixel's passive stack alone: sensor plate, shield, ground plate, fence and guard ring."""

import klayout.db as db

from proxel import layers
from proxel import layout as lay
from proxel.layout import um
from proxel.primitives import guard_ring, shield_plate, via_fence

PORTS = ["PLATE", "SHIELD", "GND"]

# um, from the pixel's lower left corner
PITCH = 50.0
RING_EDGE = 1.3
BRIDGE_WIDTH = 1.0
STRAP_WIDTH = 1.0
LABEL_MARGIN = 0.5


def _box(left, bottom, right, top):
    return db.DBox(left, bottom, right, top)


def build(layout, sizes, name="pixel_shell"):
    """The 50 um pixel's plate stack with ports PLATE, SHIELD and GND; returns (cell, spice)."""
    shield, plate = sizes["shield"], sizes["plate"]
    cell = layout.create_cell(name)

    def shapes(spec):
        return cell.shapes(layout.layer(*spec))

    fence = via_fence.ring(layout, f"{name}_fence", PITCH, PITCH)
    cell.insert(db.CellInstArray(fence.cell_index(), db.Trans()))

    # ptap ring just inside the fence, its Metal1 strapped to the fence's
    ring = guard_ring.RING
    inner = PITCH - 2 * (RING_EDGE + ring)
    tap = guard_ring.ring(layout, f"{name}_ring", "ptap", inner, inner, ring)
    cell.insert(db.CellInstArray(tap.cell_index(), db.Trans(db.Point(um(RING_EDGE + ring), um(RING_EDGE + ring)))))
    middle = PITCH / 2
    for low, high in ((via_fence.STRIP - 0.1, RING_EDGE + 0.1), (PITCH - RING_EDGE - 0.1, PITCH - via_fence.STRIP + 0.1)):
        shapes(layers.METAL1).insert(_box(low, middle - STRAP_WIDTH / 2, high, middle + STRAP_WIDTH / 2))
        shapes(layers.METAL1).insert(_box(middle - STRAP_WIDTH / 2, low, middle + STRAP_WIDTH / 2, high))

    # shield and ground plate centred, sensor plate centred on them
    offset = (PITCH - shield) / 2
    stack, places = shield_plate.stack(layout, f"{name}_stack", shield, via_island=tuple(sizes["shield_island"]),
                                       plate=tuple(sizes["plate_column"]), plate_size=plate)
    cell.insert(db.CellInstArray(stack.cell_index(), db.Trans(db.Point(um(offset), um(offset)))))

    # ground plate joined to the fence's Metal5 strip in the middle of each side
    for low, high in ((via_fence.STRIP - 0.1, offset + 0.1), (PITCH - offset - 0.1, PITCH - via_fence.STRIP + 0.1)):
        shapes(layers.METAL5).insert(_box(low, middle - BRIDGE_WIDTH / 2, high, middle + BRIDGE_WIDTH / 2))
        shapes(layers.METAL5).insert(_box(middle - BRIDGE_WIDTH / 2, low, middle + BRIDGE_WIDTH / 2, high))

    # labels on slit-free metal along the plates' edges
    sensor = places["plate"].moved(db.DVector(offset, offset))
    for text, metal, x, y in (("PLATE", layers.TOPMETAL2, middle, sensor.bottom + LABEL_MARGIN),
                              ("SHIELD", layers.TOPMETAL1, middle, offset + LABEL_MARGIN),
                              ("GND", layers.METAL5, middle, via_fence.POST_LINE)):
        shapes(layers.label(metal)).insert(db.DText(text, db.DTrans(x, y)))
    shapes(layers.PRBOUNDARY).insert(_box(0, 0, PITCH, PITCH))

    return cell, lay.subckt(name, PORTS, [])
