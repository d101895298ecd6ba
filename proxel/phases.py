"""Edges of the phase file, simulated, and the conversion's order of phases checked against them."""

import pathlib

from proxel import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
PHASES = ROOT / 'benches' / 'phases.sp'

PERIOD = 25e-9
HOLD = 6e-9
# edges of one period may sit this far from where the order puts them
SLACK = 10e-12

# name, node, direction and count of each edge that the deck measures
EDGES = [
    ('pre_start', 'pre_n', 'fall', 1),
    ('pre_end', 'pre_n', 'rise', 1),
    ('rst_start', 'rst', 'rise', 1),
    ('rst_end', 'rst', 'fall', 1),
    ('eval', 'share', 'rise', 1),
    ('sample', 'share', 'fall', 1),
    ('eval_n', 'share_n', 'fall', 1),
    ('sample_n', 'share_n', 'rise', 1),
    ('strobe', 'strobe', 'rise', 1),
    ('strobe_end', 'strobe', 'fall', 1),
    ('pre_next', 'pre_n', 'fall', 2),
    ('eval_next', 'share', 'rise', 2),
    ('strobe_next', 'strobe', 'rise', 2),
]


class PhaseError(RuntimeError):
    pass


def deck(path):
    lines = ['phase edges', f'.include "{path}"', '.control', 'tran 5p 90n', 'let half = v(pre_n)[0] / 2']
    # a measure named like a node would hide the node's vector from the measures after it
    lines += [f'meas tran at_{name} when v({node})=$&half {direction}={count}'
              for name, node, direction, count in EDGES]
    lines += ['print ' + ' '.join(f'at_{name}' for name, *_ in EDGES), '.endc', '.end']
    return '\n'.join(lines) + '\n'


def edges(path=PHASES, workdir=None):
    """The time of every edge in EDGES, in seconds, from a transient of the phase file at tt."""
    path = pathlib.Path(path).resolve()
    if not path.is_file():
        raise PhaseError(f'no phase file at {path}')
    try:
        figures = spice.run(deck(path), 'tt', {}, [], workdir=workdir, expect=[f'at_{name}' for name, *_ in EDGES])
    except spice.SpiceError as error:
        raise PhaseError(f'the phase file does not simulate: {error}') from error
    return {name: figures[f'at_{name}'] for name, *_ in EDGES}


def problems(times):
    """What in the edge times breaks the conversion's period, order or hold window; empty when none does."""
    found = []
    for name, first, second in [('PRE', 'pre_start', 'pre_next'), ('EVAL', 'eval', 'eval_next'),
                                ('STROBE', 'strobe', 'strobe_next')]:
        period = times[second] - times[first]
        if abs(period - PERIOD) > SLACK:
            found.append(f'{name} repeats every {period * 1e9:.3f} ns, not {PERIOD * 1e9:g} ns')

    for name, one, other in [('RST', 'pre_start', 'rst_start'), ('RST', 'pre_end', 'rst_end'),
                             ('SHARE_N', 'eval', 'eval_n'), ('SHARE_N', 'sample', 'sample_n')]:
        if abs(times[one] - times[other]) > SLACK:
            found.append(f'{name} does not switch with its partner at {times[one] * 1e9:.3f} ns')

    order = ['pre_start', 'pre_end', 'eval', 'sample', 'strobe', 'pre_next']
    for earlier, later in zip(order, order[1:]):
        if times[earlier] >= times[later]:
            found.append(f'{earlier} at {times[earlier] * 1e9:.3f} ns is not before {later} '
                         f'at {times[later] * 1e9:.3f} ns')
    if not times['strobe'] < times['strobe_end'] < times['eval_next']:
        found.append(f'STROBE ends at {times["strobe_end"] * 1e9:.3f} ns, not between its rise and the next EVAL')

    hold = times['strobe'] - times['sample']
    if abs(hold - HOLD) > SLACK:
        found.append(f'STROBE rises {hold * 1e9:.3f} ns after the sampling instant, not {HOLD * 1e9:g} ns')
    return found


def check(path=PHASES, workdir=None):
    found = problems(edges(path, workdir))
    if found:
        raise PhaseError(f'{path}: ' + '; '.join(found))


if __name__ == '__main__':
    check()
    print(f'{PHASES}: period, order and hold window as required')
