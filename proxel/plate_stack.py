"""Capacitances of the pixel's plate stack: parallel-plate estimates from the layer stack and the extracted figures.

`python -m proxel.plate_stack NETLIST RUN` reads the extracted pixel_shell and writes benches/plate_stack.sp,
the fixture that the sizing and development benches include, naming RUN as its source.
"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from proxel import layers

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


def fixture(values, run):
    lines = [f'* plate stack of the pixel, generated by {COMMAND} from {run}; do not edit',
             f'.param cps={values["cps"]:.3f}f cshield={values["cshield"]:.3f}f cplate={values["cplate"]:.3f}f']
    return '\n'.join(lines) + '\n'


def main(argv):
    if len(argv) != 3:
        print(f'usage: {COMMAND} NETLIST RUN', file=sys.stderr)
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
