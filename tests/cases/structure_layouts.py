"""Test pixels for the structure check, drawn in memory with plain boxes (um)."""

import math

import klayout.db as db

from proxel import layers

SIZE = 50.0
PLATE = 38.0
STRIP = 1.0
POST_LINE = 0.5
PITCH = 0.5
VIA = 0.19

# ptap ring around a box 3 um inside the pixel edge
RING_INSET = 3.0
RING = 0.6
PSD_MARGIN = 0.03
CONTACT = 0.16
CONTACT_PITCH = 0.5

DEVICE = (6.0, 6.0)
JOIN_WIDTH = 2.0

# slit plans in plate coordinates (left, bottom, size)
GROUND_SLITS = [(x, y, 5.2) for x in (5.6, 16.4, 27.2) for y in (5.6, 16.4, 27.2)]
SHIELD_SLITS = [(x, y, 5.1) for x in (11.05, 21.85) for y in (11.05, 21.85)]
SENSOR_SLITS = [(x, y, 5.1) for x in (5.65, 27.25) for y in (5.65, 27.25)]


def new(size=SIZE):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pixel")
    draw(layout, cell, layers.PRBOUNDARY, 0, 0, size, size)
    return layout, cell


def nm(value):
    return int(round(value * 1000))


def draw(layout, cell, spec, left, bottom, right, top):
    cell.shapes(layout.layer(*spec)).insert(db.Box(nm(left), nm(bottom), nm(right), nm(top)))


def draw_ring(layout, cell, spec, left, bottom, right, top, width):
    outer = db.Region(db.Box(nm(left), nm(bottom), nm(right), nm(top)))
    inner = db.Region(db.Box(nm(left + width), nm(bottom + width), nm(right - width), nm(top - width)))
    cell.shapes(layout.layer(*spec)).insert(outer - inner)


def erase(layout, cell, spec, left, bottom, right, top):
    """Cuts a box out of one layer of the cell."""
    shapes = cell.shapes(layout.layer(*spec))
    region = db.Region(shapes) - db.Region(db.Box(nm(left), nm(bottom), nm(right), nm(top)))
    shapes.clear()
    shapes.insert(region)


def shapes(layout, cell, spec):
    return db.Region(cell.shapes(layout.layer(*spec)))


def coverage(layout, cell, spec, size=SIZE):
    """Percent of the pixel covered by the metal after its slits."""
    drawn = (shapes(layout, cell, spec) - shapes(layout, cell, layers.slit(spec))) & db.Region(
        db.Box(0, 0, nm(size), nm(size)))
    return 100 * drawn.area() / nm(size) ** 2


# parts

def fence(layout, cell, size=SIZE):
    for metal in layers.METALS[:5]:
        draw_ring(layout, cell, metal, 0, 0, size, size, STRIP)
    steps = round((size - 2 * POST_LINE) / PITCH)
    points = set()
    for step in range(steps):
        along = POST_LINE + step * PITCH
        far = size - POST_LINE
        points |= {(along, POST_LINE), (far, along), (size - along, far), (POST_LINE, size - along)}
    for via in layers.VIAS[:4]:
        for x, y in points:
            draw(layout, cell, via, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def guard_ring(layout, cell, size=SIZE):
    low, high = RING_INSET - RING, size - RING_INSET + RING
    draw_ring(layout, cell, layers.ACTIV, low, low, high, high, RING)
    draw_ring(layout, cell, layers.PSD, low - PSD_MARGIN, low - PSD_MARGIN, high + PSD_MARGIN, high + PSD_MARGIN,
              RING + 2 * PSD_MARGIN)
    draw_ring(layout, cell, layers.METAL1, low, low, high, high, RING)
    first, last = low + RING / 2, high - RING / 2
    for step in range(int((last - first) / CONTACT_PITCH) + 1):
        along = first + step * CONTACT_PITCH
        for x, y in ((along, first), (along, last), (first, along), (last, along)):
            draw(layout, cell, layers.CONT, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)


def nmos(layout, cell, x, y):
    """A small NMOS by hand: Activ 2 x 1 um crossed by a 0.4 um gate, a contact and Metal1 pad on each side."""
    draw(layout, cell, layers.ACTIV, x, y, x + 2.0, y + 1.0)
    draw(layout, cell, layers.GATPOLY, x + 0.8, y - 0.18, x + 1.2, y + 1.18)
    for pad in (x + 0.2, x + 1.4):
        draw(layout, cell, layers.CONT, pad + 0.12, y + 0.42, pad + 0.28, y + 0.58)
        draw(layout, cell, layers.METAL1, pad, y + 0.3, pad + 0.4, y + 0.7)


def plate(layout, cell, metal, left, bottom, side, slits):
    draw(layout, cell, metal, left, bottom, left + side, bottom + side)
    for x, y, width, *height in slits:
        draw(layout, cell, layers.slit(metal), left + x, bottom + y, left + x + width,
             bottom + y + (height[0] if height else width))


def plate_box(size=SIZE):
    low = (size - PLATE) / 2
    return low, low, low + PLATE, low + PLATE


def join_box(size=SIZE):
    """The Metal5 strip from the fence's inner edge to the ground plate."""
    low, _, _, _ = plate_box(size)
    return STRIP - 0.1, size / 2 - JOIN_WIDTH / 2, low + 0.1, size / 2 + JOIN_WIDTH / 2


def pixel(size=SIZE):
    """The clean test pixel: fence, ptap ring with one NMOS inside, ground plate, shield and sensor plate."""
    layout, cell = new(size)
    fence(layout, cell, size)
    guard_ring(layout, cell, size)
    nmos(layout, cell, *DEVICE)
    low, _, _, _ = plate_box(size)
    plate(layout, cell, layers.METAL5, low, low, PLATE, GROUND_SLITS)
    draw(layout, cell, layers.METAL5, *join_box(size))
    plate(layout, cell, layers.TOPMETAL1, low, low, PLATE, SHIELD_SLITS)
    plate(layout, cell, layers.TOPMETAL2, low, low, PLATE, SENSOR_SLITS)
    return layout, cell


# defects and variants, each applied to a fresh pixel

def drop(layout, cell, spec, left, bottom, right, top):
    """Removes every shape of one layer whose centre lies in the box."""
    window = db.Box(nm(left), nm(bottom), nm(right), nm(top))
    shapes = cell.shapes(layout.layer(*spec))
    for shape in [shape for shape in shapes.each() if window.contains(shape.bbox().center())]:
        shapes.erase(shape)


def remove_via(layout, cell, via, x, y):
    drop(layout, cell, via, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def cut_strip(layout, cell, metal, edge, offset, width, spacing=0.24, size=SIZE):
    """Cuts a fence strip as a crossing wire would, with the vias above and below the metal dropped near it."""
    index = layers.METALS.index(metal)
    half = width / 2 + spacing
    parts = ((metal, 0, erase), (layers.VIAS[index - 1], 0.2, drop), (layers.VIAS[index], 0.2, drop))
    for spec, reach, remove in parts:
        low, high = offset - half - reach, offset + half + reach
        box = {"left": (0, low, 1.2, high), "right": (size - 1.2, low, size, high),
               "bottom": (low, 0, high, 1.2), "top": (low, size - 1.2, high, size)}[edge]
        remove(layout, cell, spec, *box)


def move_device(layout, cell, x, y):
    dx, dy = DEVICE
    for spec in (layers.ACTIV, layers.GATPOLY, layers.CONT, layers.METAL1):
        erase(layout, cell, spec, dx - 0.1, dy - 0.3, dx + 2.1, dy + 1.3)
    nmos(layout, cell, x, y)


def metal1_block(layout, cell, percent, size=SIZE):
    """Adds a plain Metal1 rectangle 34 um wide inside the ring, so that Metal1 covers `percent` of the pixel."""
    width = 34.0
    missing = (percent - coverage(layout, cell, layers.METAL1, size)) / 100 * nm(size) ** 2
    height = round(missing / nm(width)) / 1000
    draw(layout, cell, layers.METAL1, 12.0, 5.0, 12.0 + width, 5.0 + height)


def sensor_plate(layout, cell, percent, size=SIZE):
    """Redraws the TopMetal2 plate, centred and with four 6 um slits, at the side that covers `percent` of the pixel."""
    for spec in (layers.TOPMETAL2, layers.slit(layers.TOPMETAL2)):
        cell.shapes(layout.layer(*spec)).clear()
    slit = 6.0
    centres = (size / 2 - 10.8, size / 2 + 10.8)
    side = round(math.sqrt(percent / 100 * size ** 2 + 4 * slit ** 2) * 1000) / 1000
    low = size / 2 - side / 2
    slits = [(x - slit / 2 - low, y - slit / 2 - low, slit) for x in centres for y in centres]
    plate(layout, cell, layers.TOPMETAL2, low, low, side, slits)
