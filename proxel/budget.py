"""The comparator's offset sigma device by device, from gate shifts on a netlist of the cell."""

import argparse
import concurrent.futures
import dataclasses
import itertools
import math
import re
import sys
import tempfile
import time
from pathlib import Path

from proxel import spice

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / 'cells' / 'comparator.spice'
BENCH = ROOT / 'benches' / 'offset.sp'
CELL = 'comparator'
FIGURE = 'offset_mv'
WORKERS = 4

# threshold mismatch of the kit's hv devices, in mV um
MISMATCH = {'sg13_hv_nmos': 7.0, 'sg13_hv_pmos': 4.5}
CAPACITORS = ('cap_cmim',)

# the bisection of benches/offset.sp ends on a 0.04 mV interval
RESOLUTION_MV = 0.04

PARTS = (
    ('first stage', r'(M1|MT1|MG1|PD1|PX1)\w*'),
    ('second stage', r'(M2|MT2|MG2|PD2|PX2|EQ2)\w*'),
    ('auto-zero switches', r'AZ\w*'),
    ('bottom-plate switches', r'(SA|SB|DZ|DY|DS|DT)\w*'),
    ('latch', r'(LI|LN|LP|LR|LT)\w*'),
    ('inverters, NOR latch and tail enable', r'(IN|IP)\w*|[NP][A-D]|[NP]E[RS]'),
)
TOLERANCE_UM = 1e-6


class BudgetError(spice.SpiceError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    fingers: int
    index: int

    def fits(self, other):
        """Same model and nets, with source and drain either way round."""
        if (self.model, self.gate, self.bulk) != (other.model, other.gate, other.bulk):
            return False
        return (self.drain, self.source) in ((other.drain, other.source), (other.source, other.drain))

    def twin(self, other):
        return self.fits(other) and (self.fingers, self.l) == (other.fingers, other.l) and _same(self.w, other.w)


@dataclasses.dataclass(frozen=True)
class Cell:
    path: str
    lines: tuple
    devices: tuple
    nets: frozenset


@dataclasses.dataclass(frozen=True)
class Unit:
    """Schematic devices that no netlist can tell apart, with the netlist devices that make them up."""
    members: tuple
    pieces: tuple

    @property
    def name(self):
        return '+'.join(_bare(member.name) for member in self.members)

    @property
    def model(self):
        return self.members[0].model

    @property
    def w(self):
        return sum(member.w for member in self.members)

    @property
    def l(self):
        return self.members[0].l


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    part: str
    model: str
    w: float
    l: float
    sigma_vt_mv: float
    plus_mv: float
    minus_mv: float
    sensitivity: float
    sigma_mv: float


@dataclasses.dataclass(frozen=True)
class Budget:
    netlist: str
    corner: str
    vcm: float
    shift: float
    nominal_mv: float
    rows: tuple
    parts: dict
    total_mv: float
    dummies: tuple
    workdir: str
    seconds: float

    @property
    def resolution(self):
        return resolution(self.shift)


def _bare(name):
    return name[1:] if name[:1].upper() == 'X' else name


def _same(a, b):
    return abs(a - b) < TOLERANCE_UM


def _number(word, where):
    try:
        return spice.number(word)
    except spice.SpiceError:
        raise BudgetError(f'{where}: cannot read the number {word!r}') from None


def _text(netlist):
    if isinstance(netlist, Path) or '\n' not in netlist:
        path = Path(netlist)
        if not path.is_file():
            raise BudgetError(f'no netlist at {path}')
        return str(path), path.read_text()
    return 'the netlist text', netlist


def _positional(words):
    return list(itertools.takewhile(lambda word: '=' not in word, words))


def _device(words, index, where):
    positional = _positional(words)
    if any('=' not in word for word in words[len(positional):]):
        raise BudgetError(f'{where}: cannot read {" ".join(words)!r}')
    model = positional[-1].lower()
    if model in CAPACITORS:
        return None
    if model not in MISMATCH:
        raise BudgetError(f'{where}: {words[0]} is neither a kit MOS nor a capacitor ({positional[-1]})')
    nets = [net.lower() for net in positional[1:-1]]
    if len(nets) != 4:
        raise BudgetError(f'{where}: {words[0]} has {len(nets)} nets, not drain, gate, source and bulk')
    values = {}
    for word in words[len(positional):]:
        key, _, value = word.partition('=')
        values[key.lower()] = value
    if 'w' not in values or 'l' not in values:
        raise BudgetError(f'{where}: {words[0]} lacks w or l')
    if 'm' in values and _number(values['m'], where) != 1:
        raise BudgetError(f'{where}: {words[0]} has m={values["m"]}, which the budget does not scale')
    fingers = _number(values.get('ng', '1'), where)
    if fingers < 1 or fingers != int(fingers):
        raise BudgetError(f'{where}: {words[0]} has ng={values["ng"]}')
    return Device(words[0], model, *nets, round(_number(values['w'], where) * 1e6, 6),
                  round(_number(values['l'], where) * 1e6, 6), int(fingers), index)


def read(netlist):
    """The MOS devices of the comparator subcircuit; capacitors and wiring are passed over."""
    path, text = _text(netlist)
    lines = tuple(text.splitlines())
    start = next((k for k, line in enumerate(lines) if re.match(rf'\s*\.subckt\s+{CELL}\s', line, re.I)), None)
    if start is None:
        raise BudgetError(f'{path} holds no subcircuit {CELL}')
    end = next((k for k in range(start + 1, len(lines)) if re.match(r'\s*\.ends\b', lines[k], re.I)), None)
    if end is None:
        raise BudgetError(f'{path}: the subcircuit {CELL} has no .ends')

    continued = next((k for k in range(start, end) if lines[k].lstrip().startswith('+')), None)
    if continued is not None:
        raise BudgetError(f'{path} line {continued + 1}: continuation lines are not read')

    devices, nets = [], set(word.lower() for word in lines[start].split()[2:])
    for index in range(start + 1, end):
        words = lines[index].split()
        where = f'{path} line {index + 1}'
        if not words or words[0].startswith('*'):
            continue
        kind = words[0][0].upper()
        if kind in 'CR' and len(words) >= 4:
            nets.update(word.lower() for word in words[1:3])
            continue
        if kind != 'X' or len(words) < 3:
            raise BudgetError(f'{where}: cannot read {lines[index].strip()!r}')
        device = _device(words, index, where)
        if device:
            devices.append(device)
            nets.update((device.drain, device.gate, device.source, device.bulk))
    names = [device.name.upper() for device in devices]
    if len(set(names)) != len(names):
        raise BudgetError(f'{path}: a device name appears twice in {CELL}')
    return Cell(path, lines, tuple(devices), frozenset(nets))


def _dummy(device):
    return len({device.drain, device.gate, device.source, device.bulk}) == 1


def _candidates(piece, schematic):
    return [device for device in schematic
            if device.fits(piece) and _same(device.l, piece.l) and piece.w <= device.w + TOLERANCE_UM]


def mapping(schematic, extracted):
    """The units of the schematic with their pieces in the extracted netlist, and the dummies left over.

    Schematic devices of the same model, nets and size are in parallel and get one unit: their pieces cannot be
    told apart, and a unit of the summed width has the same mismatch as its members together.
    """
    schematic = read(schematic) if not isinstance(schematic, Cell) else schematic
    extracted = read(extracted) if not isinstance(extracted, Cell) else extracted

    # parallel twins
    groups = []
    for device in schematic.devices:
        group = next((group for group in groups if group[0].twin(device)), None)
        if group is None:
            groups.append([device])
        else:
            group.append(device)
    unit_of = {device.name: k for k, group in enumerate(groups) for device in group}

    pieces, dummies = [[] for _ in groups], []
    for piece in extracted.devices:
        found = _candidates(piece, schematic.devices)
        units = sorted({unit_of[device.name] for device in found})
        # the layout's dummies sit with all four terminals on one rail and are in no schematic
        if not found and _dummy(piece):
            dummies.append(piece)
            continue
        if not found:
            raise BudgetError(f'{extracted.path}: {piece.name} ({piece.model} d={piece.drain} g={piece.gate} '
                              f's={piece.source} b={piece.bulk} w={piece.w:g} l={piece.l:g}) matches no schematic '
                              f'device')
        if len(units) > 1:
            names = ' and '.join(device.name for device in found)
            raise BudgetError(f'{extracted.path}: {piece.name} matches {names}, which w and l cannot separate')
        pieces[units[0]].append(piece)

    # every schematic device is there in full
    units = []
    for group, found in zip(groups, pieces):
        unit = Unit(tuple(group), tuple(found))
        width = sum(piece.w for piece in found)
        if not _same(width, unit.w):
            raise BudgetError(f'{extracted.path}: {unit.name} is {unit.w:g} um wide in the schematic and '
                              f'{width:g} um in its pieces ({", ".join(p.name for p in found) or "none"})')
        units.append(unit)
    return tuple(units), tuple(dummies)


def part(name):
    """The budget part of a schematic device, by its name without the leading X."""
    found = [title for title, pattern in PARTS if re.fullmatch(pattern, _bare(name), re.I)]
    if len(found) != 1:
        raise BudgetError(f'{name} falls in {" and ".join(found) if found else "no part"} of the budget')
    return found[0]


def unit_part(unit):
    found = {part(member.name) for member in unit.members}
    if len(found) != 1:
        raise BudgetError(f'{unit.name} spans the parts {", ".join(sorted(found))}')
    return found.pop()


def threshold_sigma(model, w, l):
    """Threshold sigma in mV of a device W by L um wide and long."""
    if model not in MISMATCH:
        raise BudgetError(f'no mismatch law for {model}')
    return MISMATCH[model] / math.sqrt(w * l)


def root_sum(values):
    return math.sqrt(sum(value * value for value in values))


def resolution(shift):
    """The smallest sensitivity step that two bisections shift apart can show."""
    return RESOLUTION_MV / (2 * shift * 1000)


def shifted(cell, pieces, volts):
    """The netlist with a DC source of volts between each piece's gate net and its gate."""
    if not pieces:
        raise BudgetError('no device to shift')
    lines = list(cell.lines)
    names = {piece.name for piece in pieces}
    added = {}
    for piece in pieces:
        node = f'{piece.name.lower()}_shifted_gate'
        if node in cell.nets:
            raise BudgetError(f'{cell.path}: the net {node} is taken')
        words = lines[piece.index].split()
        if len(_positional(words)) != 6 or words[2].lower() != piece.gate:
            raise BudgetError(f'{cell.path}: cannot find the gate of {piece.name}')
        gate, words[2] = words[2], node
        lines[piece.index] = ' '.join(words)
        added[piece.index] = f'Vshift_{piece.name} {node} {gate} {volts:.6g}'
    if len(added) != len(names):
        raise BudgetError('a piece appears twice')

    out = []
    for index, line in enumerate(lines):
        out.append(line)
        if index in added:
            out.append(added[index])
    return '\n'.join(out) + '\n'


def offset(netlist_text, corner, vcm, folder, bench=BENCH):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f'{CELL}.spice'
    path.write_text(netlist_text)
    return spice.run(bench, corner, {'vcm': vcm}, [path], workdir=folder, expect=[FIGURE])[FIGURE]


def _folder_name(name, sign):
    return re.sub(r'\W', '_', name) + ('_plus' if sign > 0 else '_minus')


def _run_all(jobs, corner, vcm, bench):
    """Each job's offset; the first run without one stops the rest and fails the budget."""
    results, failures = {}, []
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS)
    try:
        futures = {pool.submit(offset, text, corner, vcm, folder, bench): (label, folder)
                   for label, text, folder in jobs}
        for future in concurrent.futures.as_completed(futures):
            label, folder = futures[future]
            if future.cancelled():
                continue
            try:
                results[label] = future.result()
            except spice.SpiceError as error:
                failures.append(f'{label}: no {FIGURE} in {folder}\n{error}')
                # the runs under way finish and are reported too; the waiting ones are dropped. Each is cancelled
                # on its own while the workers live, because a future cancelled by shutting the pool down is
                # never reported to as_completed, which would then wait for ever
                for other in futures:
                    other.cancel()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    if failures:
        raise BudgetError(f'the budget fails, {len(failures)} run(s) without an offset:\n' + '\n'.join(failures))
    return results


def budget(netlist, corner='ff_cold', vcm=2.25, shift=0.03, schematic=SCHEMATIC, devices=None, workdir=None,
           bench=BENCH):
    """Each device's share of the offset sigma at one corner and common mode, from +-shift on its gate.

    devices limits the run to the units that hold the named schematic devices.
    """
    began = time.monotonic()
    if corner not in spice.CORNERS:
        raise BudgetError(f'unknown corner {corner!r}; the spec names {", ".join(spice.CORNERS)}')
    if not shift > 0:
        raise BudgetError(f'the shift must be positive, not {shift}')
    cell = read(netlist)
    units, dummies = mapping(schematic, cell)
    parts = {unit.name: unit_part(unit) for unit in units}
    if devices is not None:
        wanted = {_bare(name).upper() for name in devices}
        units = [unit for unit in units if wanted & {_bare(member.name).upper() for member in unit.members}]
        known = {_bare(member.name).upper() for unit in units for member in unit.members}
        if wanted - known:
            raise BudgetError(f'no schematic device {", ".join(sorted(wanted - known))}')
    folder = Path(workdir or tempfile.mkdtemp(prefix='budget-'))

    jobs = [('nominal', '\n'.join(cell.lines) + '\n', folder / 'nominal')]
    for unit in units:
        for sign in (1, -1):
            label = f'{unit.name} at {sign * shift * 1000:+g} mV'
            jobs.append((label, shifted(cell, unit.pieces, sign * shift), folder / _folder_name(unit.name, sign)))
    results = _run_all(jobs, corner, vcm, bench)

    rows = []
    for unit in units:
        plus = results[f'{unit.name} at {shift * 1000:+g} mV']
        minus = results[f'{unit.name} at {-shift * 1000:+g} mV']
        sensitivity = (plus - minus) / (2 * shift * 1000)
        sigma_vt = threshold_sigma(unit.model, unit.w, unit.l)
        rows.append(Row(unit.name, parts[unit.name], unit.model, unit.w, unit.l, sigma_vt, plus, minus, sensitivity,
                        abs(sensitivity) * sigma_vt))
    order = [title for title, _ in PARTS]
    rows.sort(key=lambda row: (order.index(row.part), -row.sigma_mv, row.name))
    sums = {title: root_sum(row.sigma_mv for row in rows if row.part == title)
            for title in order if any(row.part == title for row in rows)}
    return Budget(cell.path, corner, vcm, shift, results['nominal'], tuple(rows), sums,
                  root_sum(row.sigma_mv for row in rows), tuple(d.name for d in dummies), str(folder),
                  time.monotonic() - began)


def report(result):
    head = ('device', 'part', 'W/L (um)', 'sigma Vt (mV)', 'sensitivity', 'sigma at input (mV)')
    cells = [(row.name, row.part, f'{row.w:g}/{row.l:g}', f'{row.sigma_vt_mv:.2f}', f'{row.sensitivity:+.4f}',
              f'{row.sigma_mv:.3f}') for row in result.rows]
    widths = [max(len(line[k]) for line in cells + [head]) for k in range(len(head))]

    def line(values):
        return '  '.join(value.ljust(width) for value, width in zip(values, widths)).rstrip()

    lines = [f'offset budget of {result.netlist} at {result.corner}, vcm {result.vcm:g} V, '
             f'gate shifts of +-{result.shift * 1000:g} mV', '', line(head), line(['-' * w for w in widths])]
    lines += [line(values) for values in cells]
    lines += ['', f'{"part":26} sigma at input (mV)']
    lines += [f'{title:26} {value:.3f}' for title, value in result.parts.items()]
    lines += [f'{"all":26} {result.total_mv:.3f}', '',
              f'nominal offset {result.nominal_mv:+.3f} mV',
              f'sensitivity is d(offset)/d(gate shift), a positive shift raising the device\'s gate; '
              f'resolution about {result.resolution:.1g} (the bisection\'s {RESOLUTION_MV} mV over '
              f'2 x {result.shift * 1000:g} mV)']
    if result.dummies:
        lines.append(f'dummies set aside (all four terminals on one net): {", ".join(result.dummies)}')
    lines.append(f'runs in {result.workdir}, {result.seconds:.0f} s')
    return '\n'.join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog='python -m proxel.budget', description=__doc__)
    parser.add_argument('netlist', help='the comparator schematic or an extracted netlist of it')
    parser.add_argument('--corner', default='ff_cold', choices=sorted(spice.CORNERS))
    parser.add_argument('--vcm', type=float, default=2.25, help='input common mode in V')
    parser.add_argument('--shift', type=float, default=0.03, help='gate shift in V')
    parser.add_argument('--workdir', help='folder for the run folders; a new temporary one if not given')
    arguments = parser.parse_args(argv)
    try:
        result = budget(arguments.netlist, arguments.corner, arguments.vcm, arguments.shift,
                        workdir=arguments.workdir)
    except spice.SpiceError as error:
        print(f'budget: {error}', file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == '__main__':
    sys.exit(main())
