"""Structure check of a pixel layout, run as `python -m proxel.checks.structure GDS [--cell NAME] [--openings TOML]`."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from proxel import layers

# fence as the via_fence primitive draws it, in um
STRIP = 1.0
POST_LINE = 0.5
PITCH = 0.5
BAND = 1.2
MAX_GAP = 1.5 * PITCH

# a dropped via's centre lies within its pad's half width of the cut, and half a pitch covers any pad
VIA_REACH = PITCH / 2

# the fence cuts a crossing metal by the wide-metal space (Mn.e) on each side, snapped outward to the grid
SPACE = 0.24
GRID = 0.005
EDGES = ("left", "right", "bottom", "top")
OPENING_METALS = ("Metal2", "Metal3", "Metal4")

SHIELD_COVER = 90
COVERAGE_LIMITS = {layers.METAL1: 60, layers.METAL2: 60, layers.METAL3: 60, layers.METAL4: 60, layers.METAL5: 60,
                   layers.TOPMETAL1: 70, layers.TOPMETAL2: 70}
PLATE_WIDTH = 35.0
SLIT_RATIO = 6

FENCE_METALS = layers.METALS[:5]
FENCE_VIAS = layers.VIAS[:4]


class CannotCheck(Exception):
    pass


@dataclass
class Opening:
    """A listed crossing of the fence, as the via_fence primitive takes it.

    The offset is the wire's centre from the edge's lower or left corner, in um like the width.
    """

    edge: str
    offset: float
    width: float
    metal: str


@dataclass
class Report:
    lines: list = field(default_factory=list)
    findings: list = field(default_factory=list)
    reason: str = None

    def note(self, line):
        self.lines.append(line)

    def fail(self, line):
        self.lines.append(line)
        self.findings.append(line)

    @property
    def passed(self):
        return self.reason is None and not self.findings

    @property
    def verdict(self):
        if self.reason is not None:
            return f"structure: FAIL (cannot check: {self.reason})"
        if self.findings:
            return f"structure: FAIL ({len(self.findings)} findings)"
        return "structure: pass"

    def text(self):
        return "\n".join(self.lines + [self.verdict])


# openings

def load_openings(openings):
    """Openings from a TOML file ([[opening]] tables) or from objects with edge, offset, width and metal."""
    if openings is None:
        return []
    if isinstance(openings, (str, Path)):
        path = Path(openings)
        if not path.is_file():
            raise CannotCheck(f"no openings file {path}")
        try:
            with open(path, "rb") as handle:
                entries = tomllib.load(handle).get("opening", [])
        except tomllib.TOMLDecodeError as error:
            raise CannotCheck(f"openings file {path}: {error}") from None
        if not isinstance(entries, list):
            raise CannotCheck(f"openings file {path}: opening must be an array of tables")
    else:
        entries = [{"edge": item.edge, "offset": item.offset, "width": item.width, "metal": item.metal}
                   for item in openings]
    return [_opening(number, entry) for number, entry in enumerate(entries, 1)]


def _opening(number, entry):
    if not isinstance(entry, dict) or set(entry) != {"edge", "offset", "width", "metal"}:
        raise CannotCheck(f"opening {number} needs exactly edge, offset, width and metal")
    metal = entry["metal"]
    if isinstance(metal, (tuple, list)):
        metal = layers.NAMES.get(tuple(metal), str(metal))
    if entry["edge"] not in EDGES:
        raise CannotCheck(f"opening {number}: edge must be one of {', '.join(EDGES)}")
    if metal not in OPENING_METALS:
        raise CannotCheck(f"opening {number}: metal must be one of {', '.join(OPENING_METALS)}")
    numbers = (entry["offset"], entry["width"])
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in numbers):
        raise CannotCheck(f"opening {number}: offset and width must be numbers")
    if entry["width"] <= 0 or entry["offset"] < 0:
        raise CannotCheck(f"opening {number}: width must be positive and offset not negative")
    return Opening(entry["edge"], float(entry["offset"]), float(entry["width"]), metal)


# post line of the fence, walked anticlockwise from its lower left corner

class PostLine:
    def __init__(self, box, inset):
        self.left, self.bottom = box.left + inset, box.bottom + inset
        self.right, self.top = box.right - inset, box.top - inset
        self.width, self.height = self.right - self.left, self.top - self.bottom
        self.length = 2 * (self.width + self.height)

    def position(self, x, y):
        sides = [
            (abs(y - self.bottom), _clamp(x, self.left, self.right) - self.left),
            (abs(x - self.right), self.width + _clamp(y, self.bottom, self.top) - self.bottom),
            (abs(y - self.top), self.width + self.height + self.right - _clamp(x, self.left, self.right)),
            (abs(x - self.left), 2 * self.width + self.height + self.top - _clamp(y, self.bottom, self.top)),
        ]
        return min(sides)[1] % self.length

    def point(self, position):
        position %= self.length
        if position <= self.width:
            return self.left + position, self.bottom
        position -= self.width
        if position <= self.height:
            return self.right, self.bottom + position
        position -= self.height
        if position <= self.width:
            return self.right - position, self.top
        position -= self.width
        return self.left, self.top - position


def _clamp(value, low, high):
    return max(low, min(high, value))


# the check

class Pixel:
    def __init__(self, path, cell_name=None):
        path = Path(path)
        if not path.is_file():
            raise CannotCheck(f"no file {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CannotCheck(f"unreadable GDS {path}: {str(error).split(' in Layout.read')[0]}") from None
        if cell_name:
            self.cell = self.layout.cell(cell_name)
            if self.cell is None:
                raise CannotCheck(f"no cell {cell_name} in {path}")
        else:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                raise CannotCheck(f"{len(tops)} top cells in {path}, name one with --cell")
            self.cell = tops[0]
        self.dbu = self.layout.dbu
        self._regions = {}

        boundary = self.layout.find_layer(*layers.PRBOUNDARY)
        own = db.Region(self.cell.shapes(boundary)) if boundary is not None else db.Region()
        self.source = "prBoundary" if not own.is_empty() else "extent"
        self.box = own.bbox() if not own.is_empty() else self.cell.bbox()
        if self.box.empty() or self.box.width() <= 2 * self.units(BAND) or self.box.height() <= 2 * self.units(BAND):
            raise CannotCheck(f"cell {self.cell.name} is empty or too small for a fence")

    def units(self, value):
        return int(round(value / self.dbu))

    def region(self, spec):
        if spec not in self._regions:
            index = self.layout.find_layer(*spec)
            region = db.Region(self.cell.begin_shapes_rec(index)) if index is not None else db.Region()
            self._regions[spec] = region
        return self._regions[spec]

    def merged(self, spec):
        key = ("merged", spec)
        if key not in self._regions:
            self._regions[key] = self.region(spec).merged()
        return self._regions[key]

    def near(self, x, y):
        return f"({x * self.dbu:.2f}, {y * self.dbu:.2f}) um"

    def inset(self, value):
        return db.Region(self.box) - db.Region(self.box.enlarged(-self.units(value), -self.units(value)))

    # fence

    def window(self, opening, reach):
        half = opening.width / 2 + SPACE + reach
        grid = self.units(GRID)
        low = math.floor(round((opening.offset - half) / self.dbu, 3) / grid) * grid
        high = math.ceil(round((opening.offset + half) / self.dbu, 3) / grid) * grid
        depth = self.units(BAND)
        box = self.box
        if opening.edge == "left":
            return db.Box(box.left, box.bottom + low, box.left + depth, box.bottom + high)
        if opening.edge == "right":
            return db.Box(box.right - depth, box.bottom + low, box.right, box.bottom + high)
        if opening.edge == "bottom":
            return db.Box(box.left + low, box.bottom, box.left + high, box.bottom + depth)
        return db.Box(box.left + low, box.top - depth, box.left + high, box.top)

    def fence(self, report, openings):
        post = PostLine(self.box, self.units(POST_LINE))
        inner = self.box.enlarged(-self.units(BAND), -self.units(BAND))
        pitch = self.units(PITCH)

        for index, via in enumerate(FENCE_VIAS):
            name = layers.NAMES[via]
            beside = (layers.NAMES[FENCE_METALS[index]], layers.NAMES[FENCE_METALS[index + 1]])
            windows = [self.window(item, VIA_REACH) for item in openings if item.metal in beside]
            positions = set()
            for polygon in self.region(via).each():
                centre = polygon.bbox().center()
                if self.box.contains(centre) and not inner.contains(centre):
                    positions.add(post.position(centre.x, centre.y))
            positions = sorted(positions)
            if not positions:
                report.fail(f"fence via missing: {name} near {self.near(*post.point(0))}")
                continue

            excused, places = 0, []
            for start, end in zip(positions, positions[1:] + [positions[0] + post.length]):
                if end - start <= self.units(MAX_GAP):
                    continue
                count = max(2, round((end - start) / pitch))
                missing = [post.point(start + step * (end - start) / count) for step in range(1, count)]
                missing = [point for point in missing
                           if not any(window.contains(db.Point(*map(round, point))) for window in windows)]
                if missing:
                    places.append(missing[len(missing) // 2])
                else:
                    excused += 1
            note = f", gaps at listed openings: {excused}" if excused else ""
            report.note(f"fence {name}: {len(positions)} vias{note}")
            for x, y in places:
                report.fail(f"fence via missing: {name} near {self.near(x, y)}")

        band = self.inset(BAND)
        strip = self.inset(STRIP)
        outer_rim = self.inset(self.dbu)
        inner_rim = strip - self.inset(STRIP - self.dbu)
        centre = self.box.center()
        for metal in FENCE_METALS:
            name = layers.NAMES[metal]
            windows = [self.window(item, 0) for item in openings if item.metal == name]
            filled = ((self.merged(metal) & band) + db.Region(windows)).merged()
            if any(polygon.holes() and db.Polygon(list(polygon.each_point_hull())).inside(centre)
                   for polygon in filled.each()):
                note = f", listed openings: {len(windows)}" if windows else ""
                report.note(f"fence {name}: closed{note}")
                continue
            gaps = (strip - filled).interacting(outer_rim).interacting(inner_rim)
            places = [post.point(0) if gap.holes() else (gap.bbox().center().x, gap.bbox().center().y)
                      for gap in gaps.each()] or [post.point(0)]
            for x, y in places:
                report.fail(f"fence open on {name} near {self.near(x, y)}")

    # ground plate

    def connected_to_fence(self, plate):
        metals = [self.merged(metal) for metal in FENCE_METALS]
        vias = [self.region(via) for via in FENCE_VIAS]
        net = [db.Region() for _ in metals]
        net[-1] = metals[-1].interacting(db.Region(plate))
        size = -1
        while size != sum(part.count() for part in net):
            size = sum(part.count() for part in net)
            for index, via in enumerate(vias):
                hits = via.interacting(net[index]) + via.interacting(net[index + 1])
                net[index] = metals[index].interacting(net[index] + hits)
                net[index + 1] = metals[index + 1].interacting(net[index + 1] + hits)

        strip = self.inset(STRIP)
        for metal, part in zip(metals, net):
            candidates = list(metal.interacting(strip).each())
            if not candidates:
                continue
            fence = max(candidates, key=lambda polygon: (db.Region(polygon) & strip).area())
            if not part.interacting(db.Region(fence)).is_empty():
                return True
        return False

    def ground_plate(self, report):
        shields = list(self.merged(layers.TOPMETAL1).each())
        if not shields:
            report.fail("no shield")
            return
        shield = max(shields, key=lambda polygon: polygon.area())
        frame = db.Region(shield.bbox())
        frame_area = shield.bbox().area()

        best, overlap = None, 0
        for polygon in self.merged(layers.METAL5).interacting(frame).each():
            area = (db.Region(polygon) & frame).area()
            if area > overlap:
                best, overlap = polygon, area
        share = 100 * overlap / frame_area
        if overlap * 100 < SHIELD_COVER * frame_area:
            report.fail(f"ground plate missing: Metal5 covers {share:.2f}% of the shield's bounding box")
            return
        report.note(f"ground plate: Metal5 covers {share:.2f}% of the shield's bounding box")
        if self.connected_to_fence(best):
            report.note("ground plate: on the fence's net")
        else:
            report.fail("ground plate not on GND: no path to the fence through Metal1 to Metal5")

    # guard rings

    def guard_rings(self, report):
        inner = self.box.enlarged(-self.units(STRIP), -self.units(STRIP))
        contacts = self.region(layers.CONT)
        implant = self.region(layers.PSD)
        well = self.region(layers.NWELL)
        metal = self.merged(layers.METAL1)

        holes = db.Region()
        kinds = {"ptap": 0, "ntap": 0}
        for polygon in self.merged(layers.ACTIV).each():
            if not polygon.holes() or not polygon.bbox().inside(inner):
                continue
            ring = db.Region(polygon)
            if contacts.interacting(ring).is_empty():
                continue
            if not (ring & implant).is_empty() and (ring & well).is_empty():
                kind = "ptap"
            elif (ring - well).is_empty() and (ring & implant).is_empty():
                kind = "ntap"
            else:
                continue
            hole = max((db.Polygon(list(polygon.each_point_hole(number))) for number in range(polygon.holes())),
                       key=lambda item: item.area())
            inside = db.Region(hole)
            if any(cover.holes() and (inside - db.Region(db.Polygon(list(cover.each_point_hull())))).is_empty()
                   for cover in (metal & ring).merged().each()):
                holes.insert(hole)
                kinds[kind] += 1

        devices = self.merged(layers.ACTIV).overlapping(self.region(layers.GATPOLY))
        closed = kinds["ptap"] + kinds["ntap"]
        report.note(f"guard rings: {closed} closed inside the fence ({kinds['ptap']} ptap, {kinds['ntap']} ntap), "
                    f"devices: {devices.count()}")
        if not closed:
            report.fail("guard ring missing or open")
        for polygon in sorted(devices.not_inside(holes.merged()).each(), key=lambda item: item.bbox().center().x):
            centre = polygon.bbox().center()
            report.fail(f"device outside a guard ring near {self.near(centre.x, centre.y)}")

    # coverage and slits

    def coverage(self, report):
        area = self.box.area()
        for metal in layers.METALS:
            name, limit = layers.NAMES[metal], COVERAGE_LIMITS[metal]
            drawn = ((self.region(metal) - self.region(layers.slit(metal))) & db.Region(self.box)).area()
            line = f"coverage {name}: {100 * drawn / area:.2f}%"
            if drawn * 100 > limit * area:
                report.fail(f"{line} over {limit}%")
            else:
                report.note(line)

    def slit_ratio(self, report):
        half = self.units(PLATE_WIDTH / 2)
        span = self.units(PLATE_WIDTH)
        measured = 0
        for metal in layers.METALS:
            name = layers.NAMES[metal]
            plates = self.merged(metal)
            # holes narrower than a plate (islands) are filled before the opening, because a hole near a corner
            # can leave no part 35 um wide although the plate is 40 um across
            wide = db.Region()
            for item in plates.each():
                filled = db.Polygon(list(item.each_point_hull()))
                for hole in range(item.holes()):
                    points = list(item.each_point_hole(hole))
                    box = db.Polygon(points).bbox()
                    if box.width() >= span or box.height() >= span:
                        filled.insert_hole(points)
                if not db.Region(filled).sized(-half).sized(half).is_empty():
                    wide.insert(item)
            slits = self.region(layers.slit(metal))
            ordered = sorted(wide.merged().each(), key=lambda item: (item.bbox().left, item.bbox().bottom))
            for plate in ordered:
                area = plate.area()
                slit = (slits & db.Region(plate)).area()
                centre = plate.bbox().center()
                line = f"slit ratio {name} plate near {self.near(centre.x, centre.y)}: {100 * slit / area:.2f}%"
                if slit * 100 < SLIT_RATIO * area:
                    report.fail(f"{line} under {SLIT_RATIO}%")
                else:
                    report.note(line)
                measured += 1
        if not measured:
            report.note(f"slit ratio: no plate of {PLATE_WIDTH:g} um or wider")


def check(gds, cell=None, openings=None):
    """Runs every part of the check on one cell of a GDS file; returns a Report."""
    report = Report()
    try:
        listed = load_openings(openings)
        pixel = Pixel(gds, cell)
        box = pixel.box
        corner = pixel.near(box.left, box.bottom).removesuffix(" um")
        report.note(f"cell {pixel.cell.name}, box {corner} to {pixel.near(box.right, box.top)} ({pixel.source})")
        pixel.fence(report, listed)
        pixel.ground_plate(report)
        pixel.guard_rings(report)
        pixel.coverage(report)
        pixel.slit_ratio(report)
    except CannotCheck as error:
        report.reason = str(error)
    except Exception as error:
        report.reason = f"{type(error).__name__}: {error}"
    return report


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CannotCheck(message)


def main(argv=None):
    parser = Parser(prog="python -m proxel.checks.structure", description="Structure check of a pixel layout.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--openings")
    try:
        arguments = parser.parse_args(argv)
    except CannotCheck as error:
        print(Report(reason=str(error)).text())
        return 1
    report = check(arguments.gds, arguments.cell, arguments.openings)
    print(report.text())
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
