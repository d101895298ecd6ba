"""Capacitances of the pixel's plate stack: parallel-plate estimates from the layer stack and the extracted figures.

`python -m proxel.plate_stack NETLIST RUN` reads the extracted pixel_shell and writes benches/plate_stack.sp,
the fixture that the sizing and development benches include, naming RUN as its source.

`python -m proxel.plate_stack --area-terms [GDS]` extracts test structures with Magic, fits its area coefficient
for each pair of plates, and prints Magic's area term for the shell against the hand area term.
"""

import math
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from proxel import layers, pdk

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / 'benches' / 'plate_stack.sp'
COMMAND = 'python -m proxel.plate_stack'

EPSILON0 = 8.854e-3  # fF/um
OXIDE = 4.1

# bottom and top of each plate above the silicon, um (process specification, layer thickness values)
LEVELS = {
    layers.METAL5: (5.09, 5.58),
    layers.TOPMETAL1: (6.43, 8.43),
    layers.TOPMETAL2: (11.23, 14.23),
}

# over TopMetal2: 1.5 um of oxide, then 0.4 um of nitride
PASSIVATION = ((1.5, 4.1), (0.4, 6.6))

# Magic's fringe, fF/um, from an upper plate's edge down onto the plate below and from a lower plate's edge up
# onto the plate above (the kit's Magic extraction rules, nominal style)
FRINGE_DOWN = {
    (layers.TOPMETAL2, layers.TOPMETAL1): 44.735e-3,
    (layers.TOPMETAL1, layers.METAL5): 65.859e-3,
}
FRINGE_UP = {
    (layers.TOPMETAL2, layers.TOPMETAL1): 33.071e-3,
    (layers.TOPMETAL1, layers.METAL5): 36.377e-3,
}

# test structures for Magic's area coefficients: square plates of these sides, um, with the lower plate
# reaching STRUCTURE_MARGIN beyond the upper one, or for a pair with a shield between them, a hole of that
# side in the shield
STRUCTURE_SIDES = (10.0, 20.0, 40.0)
STRUCTURE_MARGIN = 10.0
STRUCTURE_PORTS = ('UPPER', 'LOWER', 'SHIELD')
STRUCTURE_LABEL = 0.5

# upper plate, lower plate and the shield between them, for each figure
STRUCTURE_PAIRS = {
    'cps': (layers.TOPMETAL2, layers.TOPMETAL1, None),
    'cshield': (layers.TOPMETAL1, layers.METAL5, None),
    'cplate': (layers.TOPMETAL2, layers.METAL5, layers.TOPMETAL1),
}

# largest deviation of a structure from the fitted a*area + p*perimeter
FIT_TOLERANCE = 0.01

AREA_TOLERANCE = 0.25
MAGIC_MINUTES = 2

PORTS = ('PLATE', 'SHIELD', 'GND')
VALUE = re.compile(r'^([0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnua]?)F?$', re.I)
SCALE = {'': 1e15, 'f': 1.0, 'p': 1e3, 'n': 1e6, 'u': 1e9, 'a': 1e-3}


class PlateStackError(RuntimeError):
    pass


def area_capacitance(lower, upper):
    """fF/um2 between the top of `lower` and the bottom of `upper` through oxide."""
    gap = LEVELS[upper][0] - LEVELS[lower][1]
    return EPSILON0 * OXIDE / gap


def finger_capacitance():
    """fF/um2 from TopMetal2 to a finger on the passivation."""
    return EPSILON0 / sum(thickness / permittivity for thickness, permittivity in PASSIVATION)


@dataclass
class Estimate:
    name: str
    area_um2: float
    area_ff: float
    edge_um: float
    fringe_ff: float

    @property
    def total_ff(self):
        return self.area_ff + self.fringe_ff


def _region(cell, layer, datatype=0):
    layout = cell.layout()
    index = layout.find_layer(layer[0], datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _solid(cell, metal):
    """The metal's drawn plate minus its slits."""
    return _region(cell, metal) - _region(cell, metal, 24)


def _um2(region):
    return region.area() * 1e-6


def _um(edges):
    return edges.length() * 1e-3


def estimates(plate, shield, ground):
    """Parallel-plate estimates of Cps, shield to ground and plate to ground.

    The arguments are the regions of the sensor plate (TopMetal2), the
    shield (TopMetal1) and the ground plate (Metal5), after slits.
    """
    def pair(name, upper, lower, upper_metal, lower_metal):
        overlap = upper & lower
        down = _um(upper.edges().inside_part(lower))
        up = _um(lower.edges().inside_part(upper))
        fringe = down * FRINGE_DOWN[(upper_metal, lower_metal)] + up * FRINGE_UP[(upper_metal, lower_metal)]
        return Estimate(name, _um2(overlap), _um2(overlap) * area_capacitance(lower_metal, upper_metal),
                        down + up, fringe)

    cps = pair('Cps', plate, shield, layers.TOPMETAL2, layers.TOPMETAL1)
    shield_ground = pair('shield to ground', shield, ground, layers.TOPMETAL1, layers.METAL5)

    # the plate reaches the ground plate only through the shield's slits and holes
    through = (plate - shield) & ground
    plate_ground = Estimate('plate to ground', _um2(through),
                            _um2(through) * area_capacitance(layers.METAL5, layers.TOPMETAL2), 0.0, 0.0)
    return [cps, shield_ground, plate_ground]


def read_layout(gds, name='pixel_shell'):
    """The sensor plate, the shield (the largest TopMetal1 polygon) and the Metal5 of a pixel shell, after slits."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PlateStackError(f'cannot read {gds}: {error}') from error
    cell = layout.cell(name)
    if cell is None:
        raise PlateStackError(f'{gds} has no cell {name}')
    plate = _solid(cell, layers.TOPMETAL2)
    top = sorted(_solid(cell, layers.TOPMETAL1).each(), key=lambda polygon: polygon.area())
    if plate.is_empty() or not top:
        raise PlateStackError(f'{gds} has no sensor plate or no shield')
    return plate, db.Region(top[-1]), _solid(cell, layers.METAL5)


def finger(plate):
    """Area of the plate after slits and the capacitance of a finger in contact through the passivation."""
    area = _um2(plate)
    return area, area * finger_capacitance()


def _farads(text):
    match = VALUE.match(text)
    if not match:
        raise PlateStackError(f'cannot read the capacitance {text!r}')
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def extracted(text, ports=PORTS):
    """Capacitance between each pair of ports, in fF, from an extracted netlist's C lines.

    Capacitors to a node that is no port are reported under that node's name,
    so that nothing is dropped without notice.
    """
    if '.subckt' not in text.lower():
        raise PlateStackError('the netlist has no .subckt')
    totals = {}
    names = {port.lower(): port for port in ports}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in 'Cc':
            continue
        if len(fields) < 4:
            raise PlateStackError(f'cannot read the line {line!r}')
        first, second = (names.get(node.lower(), node) for node in fields[1:3])
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        totals[key] = totals.get(key, 0.0) + _farads(fields[3])
    return totals


def figures(totals):
    """Cps, the shield to ground and the plate to ground, in fF."""
    needed = {('PLATE', 'SHIELD'): 'cps', ('GND', 'SHIELD'): 'cshield', ('GND', 'PLATE'): 'cplate'}
    missing = [' and '.join(pair) for pair in needed if pair not in totals]
    if missing:
        raise PlateStackError(f'the netlist has no capacitance between {", ".join(missing)}')
    stray = sorted(pair for pair in totals if pair not in needed)
    if stray:
        raise PlateStackError(f'capacitance to a node that is no port: {stray}')
    return {name: totals[pair] for pair, name in needed.items()}


def structure(layout, name, upper, lower, side, shield=None):
    """Two plates coupled over a square of the given side; returns that square's area and perimeter."""
    cell = layout.create_cell(name)
    outer = db.DBox(0, 0, side + 2 * STRUCTURE_MARGIN, side + 2 * STRUCTURE_MARGIN)
    square = db.DBox(STRUCTURE_MARGIN, STRUCTURE_MARGIN, STRUCTURE_MARGIN + side, STRUCTURE_MARGIN + side)

    def put(metal, shape, port, corner):
        cell.shapes(layout.layer(*metal)).insert(shape)
        point = db.DTrans(corner.x + STRUCTURE_LABEL, corner.y + STRUCTURE_LABEL)
        cell.shapes(layout.layer(*layers.label(metal))).insert(db.DText(port, point))

    put(lower, outer, 'LOWER', outer.p1)
    if shield is None:
        put(upper, square, 'UPPER', square.p1)
    else:
        ring = db.DPolygon(outer)
        ring.insert_hole(square)
        put(shield, ring, 'SHIELD', outer.p1)
        put(upper, outer, 'UPPER', outer.p1)
    return side * side, 4 * side


def draw_structures(gds, sides=STRUCTURE_SIDES):
    """{cell name: (figure, area um2, perimeter um)} of the structures written to gds."""
    layout = db.Layout()
    layout.dbu = 0.001
    drawn = {}
    for figure, (upper, lower, shield) in STRUCTURE_PAIRS.items():
        for side in sides:
            name = f'plate_{figure}_{side:g}'
            drawn[name] = (figure, *structure(layout, name, upper, lower, side, shield))
    layout.write(str(gds))
    return drawn


def magic_script(gds, names):
    steps = ['drc off', f'gds read {gds.name}']
    for name in names:
        steps += [f'if {{[cellname list exists {name}] eq 0}} {{ error {{{name} was not read}} }}',
                  f'load {name}', 'select top cell', 'expand', 'extract do local', 'ext2spice lvs',
                  'ext2spice hierarchy off', 'ext2spice subcircuit top on', 'ext2spice cthresh 0',
                  'extract no resistance', 'extract all', f'ext2spice -o {name}.spice']
    body = '\n'.join(steps)
    return (f'crashbackups stop\nif {{[catch {{\n{body}\n}} problem]}} {{ puts "Error: $problem" }} '
            f'else {{ puts "\\nSCRIPT FINISHED" }}\nquit -noprompt\n')


def run_magic(folder, gds, names):
    """Extract the named cells of gds with the kit's Magic setup, in folder; returns {name: netlist text}."""
    try:
        kit = pdk.kit_root()
    except pdk.PdkError as error:
        raise PlateStackError(str(error)) from error
    rcfile = kit / 'libs.tech' / 'magic' / f'{kit.name}.magicrc'
    if not rcfile.is_file():
        raise PlateStackError(f'the kit has no {rcfile}')
    magic = shutil.which('magic')
    if magic is None:
        raise PlateStackError('magic is not on the PATH')

    script = folder / 'extract.tcl'
    script.write_text(magic_script(gds, names))
    try:
        done = subprocess.run([magic, '-dnull', '-noconsole', '-rcfile', str(rcfile), script.name], cwd=folder,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60 * MAGIC_MINUTES)
    except subprocess.TimeoutExpired as error:
        raise PlateStackError(f'Magic did not finish within {MAGIC_MINUTES} minutes in {folder}') from error
    log = folder / 'extract.log'
    log.write_text(done.stdout + done.stderr)
    problem = re.search(r'^Error: .*$', done.stdout, re.M)
    if done.returncode or problem or 'SCRIPT FINISHED' not in done.stdout:
        reason = problem[0] if problem else f'exit status {done.returncode}'
        raise PlateStackError(f'Magic failed on the test structures ({reason}); see {log}')

    netlists = {}
    for name in names:
        netlist = folder / f'{name}.spice'
        if not netlist.is_file():
            raise PlateStackError(f'Magic wrote no {netlist}; see {log}')
        netlists[name] = netlist.read_text()
    return netlists


def coupling(text):
    """fF between the upper and the lower plate of a test structure's netlist."""
    totals = extracted(text, STRUCTURE_PORTS)
    if ('LOWER', 'UPPER') not in totals:
        raise PlateStackError('the netlist has no capacitance between UPPER and LOWER')
    return totals[('LOWER', 'UPPER')]


def fit(points):
    """Least-squares a (fF/um2) and p (fF/um) of C = a*area + p*perimeter over (area, perimeter, C) points."""
    points = list(points)
    if len(points) < 2:
        raise PlateStackError(f'{len(points)} structure cannot separate area from perimeter')
    for point in points:
        if len(point) != 3 or not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
                                      for value in point):
            raise PlateStackError(f'cannot fit the structure {point!r}')

    squares = sum(area * area for area, _, _ in points)
    mixed = sum(area * perimeter for area, perimeter, _ in points)
    edges = sum(perimeter * perimeter for _, perimeter, _ in points)
    by_area = sum(area * value for area, _, value in points)
    by_edge = sum(perimeter * value for _, perimeter, value in points)
    determinant = squares * edges - mixed * mixed
    if determinant <= 1e-9 * squares * edges:
        raise PlateStackError('the structures have one shape, so area and perimeter cannot be told apart')
    area = (by_area * edges - by_edge * mixed) / determinant
    perimeter = (squares * by_edge - mixed * by_area) / determinant

    worst = max(abs(area * a + perimeter * p - value) / value for a, p, value in points)
    if worst > FIT_TOLERANCE:
        raise PlateStackError(f'the structures are {worst:.1%} off a*area + p*perimeter')
    if area <= 0:
        raise PlateStackError(f'the fitted area coefficient is {area * 1e3:.3f} aF/um2')
    return area, perimeter


def magic_coefficients(folder, sides=STRUCTURE_SIDES):
    """{figure: (a fF/um2, p fF/um)} from Magic's extraction of the test structures, drawn and run in folder."""
    gds = folder / 'plate_structures.gds'
    drawn = draw_structures(gds, sides)
    netlists = run_magic(folder, gds, list(drawn))
    points = {}
    for name, (figure, area, perimeter) in drawn.items():
        try:
            value = coupling(netlists[name])
        except PlateStackError as error:
            raise PlateStackError(f'{name}: {error}') from error
        points.setdefault(figure, []).append((area, perimeter, value))
    return {figure: fit(found) for figure, found in points.items()}


def area_agreement(name, magic_ff, hand_ff, tolerance=AREA_TOLERANCE):
    """Magic's area term over the hand area term; fails outside tolerance of the hand figure."""
    for value in (magic_ff, hand_ff):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise PlateStackError(f'cannot compare the area terms of {name}: {value!r}')
    ratio = magic_ff / hand_ff
    if abs(ratio - 1) > tolerance:
        raise PlateStackError(f"{name}: Magic's area term {magic_ff:.2f} fF is {ratio:.3f} of the hand area term "
                              f"{hand_ff:.2f} fF, outside {tolerance:.0%}")
    return ratio


def area_terms(gds, folder, values):
    """Rows of figure, a, Magic's area term, the hand area term and the extracted total less Magic's area term."""
    hand = dict(zip(STRUCTURE_PAIRS, estimates(*read_layout(gds))))
    rows = []
    for figure, (area, perimeter) in magic_coefficients(folder).items():
        magic_ff = area * hand[figure].area_um2
        rows.append((figure, area, perimeter, magic_ff, hand[figure].area_ff, values[figure] - magic_ff))
    return rows


def fixture(values, run):
    lines = [f'* plate stack of the pixel, generated by {COMMAND} from {run}; do not edit',
             f'.param cps={values["cps"]:.3f}f cshield={values["cshield"]:.3f}f cplate={values["cplate"]:.3f}f']
    return '\n'.join(lines) + '\n'


def fixture_values(path=FIXTURE):
    """The extracted figures of the committed fixture, in fF."""
    found = dict(re.findall(r'(\w+)=(\S+)', path.read_text()))
    missing = [name for name in ('cps', 'cshield', 'cplate') if name not in found]
    if missing:
        raise PlateStackError(f'{path} has no {", ".join(missing)}')
    return {name: _farads(found[name]) for name in ('cps', 'cshield', 'cplate')}


def print_area_terms(argv):
    gds = Path(argv[2]) if len(argv) > 2 else ROOT / 'build' / 'gds' / 'pixel_shell.gds'
    try:
        with tempfile.TemporaryDirectory(prefix='plate_stack-') as folder:
            rows = area_terms(gds, Path(folder), fixture_values())
    except (OSError, PlateStackError) as error:
        print(f'plate_stack: {error}', file=sys.stderr)
        return 1
    print('figure    a (aF/um2)  p (aF/um)  Magic area (fF)  hand area (fF)  edge part (fF)')
    for figure, area, perimeter, magic_ff, hand_ff, edge_ff in rows:
        print(f'{figure:<9} {area * 1e3:>10.3f} {perimeter * 1e3:>10.3f} {magic_ff:>16.2f} {hand_ff:>15.2f} '
              f'{edge_ff:>15.2f}')
    return 0


def main(argv):
    if len(argv) in (2, 3) and argv[1] == '--area-terms':
        return print_area_terms(argv)
    if len(argv) != 3:
        print(f'usage: {COMMAND} NETLIST RUN\n       {COMMAND} --area-terms [GDS]', file=sys.stderr)
        return 2
    netlist, run = Path(argv[1]), argv[2]
    try:
        values = figures(extracted(netlist.read_text()))
    except (OSError, PlateStackError) as error:
        print(f'plate_stack: {error}', file=sys.stderr)
        return 1
    FIXTURE.write_text(fixture(values, run))
    for name, value in values.items():
        print(f'{name} = {value:.3f} fF')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
