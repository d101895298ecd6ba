"""Substrate or N-well tap ring drawn around a box."""

from dataclasses import dataclass

import klayout.db as db

from proxel import layers
from proxel import layout as lay
from proxel.layout import um
from proxel.primitives.via_fence import posts

RING = 0.6
KINDS = ("ptap", "ntap")

CONTACT = 0.16
CONTACT_SPACE = 0.18
CONTACT_ENCLOSURE = 0.07
PSD_ENCLOSURE = 0.03
NWELL_ENCLOSURE = 0.24
GRID = 5


@dataclass(frozen=True)
class Outline:
    """The tap ring's outer and inner Activ edges, in um."""

    outer: db.DBox
    inner: db.DBox


def outline(width, height, ring=RING):
    inner = db.DBox(0, 0, width, height)
    return Outline(inner.enlarged(ring, ring), inner)


def _contacts(width, height, ring):
    """Contact boxes on the ring's centre line, corners included (dbu)."""
    middle = ring // 2 // GRID * GRID
    left, bottom, right, top = -middle, -middle, width + middle, height + middle
    along_x = posts(right - left, um(CONTACT + CONTACT_SPACE), um(CONTACT), um(CONTACT_SPACE))
    along_y = posts(top - bottom, um(CONTACT + CONTACT_SPACE), um(CONTACT), um(CONTACT_SPACE))
    centres = {db.Point(left + x, y) for x in along_x for y in (bottom, top)}
    centres |= {db.Point(x, bottom + y) for y in along_y for x in (left, right)}
    half = um(CONTACT) // 2
    return [db.Box(point.x - half, point.y - half, point.x + half, point.y + half)
            for point in sorted(centres, key=lambda point: (point.x, point.y))]


def ring(layout, name, kind, width, height, ring=RING):
    """A closed tap ring `ring` um wide around the box (0, 0) to (width, height), in um, drawn outside it."""
    if kind not in KINDS:
        raise ValueError(f"a guard ring is a ptap or an ntap ring, not {kind!r}")
    for value, what in ((width, "width"), (height, "height"), (ring, "ring")):
        if value is None or value <= 0:
            raise ValueError(f"the guard ring's {what} must be positive, not {value!r}")
        if um(value) % GRID:
            raise ValueError(f"the guard ring's {what} of {value} um is off the {GRID} nm grid")
    if um(ring) < um(CONTACT) + 2 * um(CONTACT_ENCLOSURE):
        raise ValueError(f"a guard ring must be at least {CONTACT + 2 * CONTACT_ENCLOSURE:.2f} um wide "
                         f"to hold its contacts, not {ring}")

    width, height, ring = um(width), um(height), um(ring)
    inner = db.Box(0, 0, width, height)
    active = db.Region(inner.enlarged(ring, ring)) - db.Region(inner)

    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*layers.ACTIV)).insert(active)
    cell.shapes(layout.layer(*layers.METAL1)).insert(active)
    shapes = cell.shapes(layout.layer(*layers.CONT))
    for box in _contacts(width, height, ring):
        shapes.insert(box)

    # the ring's own implant or well, grown both ways from the Activ
    if kind == "ptap":
        cell.shapes(layout.layer(*layers.PSD)).insert(_grown(inner, ring, um(PSD_ENCLOSURE)))
    else:
        cell.shapes(layout.layer(*layers.NWELL)).insert(_grown(inner, ring, um(NWELL_ENCLOSURE)))
    return cell


def _grown(inner, ring, margin):
    return db.Region(inner.enlarged(ring + margin, ring + margin)) - db.Region(inner.enlarged(-margin, -margin))


def build(layout, sizes, name="guard_ring"):
    """The stand-alone ring around an empty box; returns (cell, spice)."""
    cell = ring(layout, name, sizes["kind"], sizes["width"], sizes["height"], sizes.get("ring", RING))
    middle = um(sizes.get("ring", RING)) // 2
    cell.shapes(layout.layer(*layers.label(layers.METAL1))).insert(
        db.Text("GND", db.Trans(db.Point(um(sizes["width"]) // 2, -middle))))
    return cell, lay.subckt(name, ["GND"], [])
