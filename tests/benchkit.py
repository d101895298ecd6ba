"""Shared helpers for the bench tests: the comparator schematic under another name, phases and the PDK gate."""

import os
import pathlib
import re
import shutil

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests' / 'cases'
BENCHES = ROOT / 'benches'
SCHEMATIC = ROOT / 'cells' / 'comparator.spice'
PHASES = BENCHES / 'phases.sp'
SCALE = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, '': 1.0}


def require_tools():
    # a missing simulator or kit fails the test rather than skipping it
    assert shutil.which('ngspice'), 'ngspice is not on the PATH'
    assert os.environ.get('PDK_ROOT'), 'PDK_ROOT is not set'


def core_netlist(folder):
    """The comparator schematic with its subcircuit renamed to comparator_core."""
    text = SCHEMATIC.read_text()
    assert '.subckt comparator ' in text, f'{SCHEMATIC} holds no comparator subcircuit'
    path = folder / 'comparator_core.spice'
    path.write_text(text.replace('.subckt comparator ', '.subckt comparator_core ', 1))
    return path


def number(word):
    """A SPICE number with an optional scale letter, such as 12.5n."""
    match = re.fullmatch(r'([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)', word.strip(), re.I)
    assert match, f'{word!r} is no plain number'
    return float(match[1]) * SCALE[match[2].lower()]


def phases():
    """The phase times of benches/phases.sp, in seconds."""
    times = {}
    for line in PHASES.read_text().splitlines():
        if line.lower().startswith('.param'):
            times.update((name, number(value)) for name, value in re.findall(r'(\w+)=(\S+)', line))
    assert {'t_period', 't_sample', 't_strobe', 't_eval'} <= set(times), f'{PHASES} lacks a phase time'
    return times


def crossings(time, values, level, rising):
    """Times where values cross level in one direction, by linear interpolation."""
    above = values > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


def waveform(path, count):
    """Time and count columns of a wrdata file, which repeats the time before every vector."""
    data = np.loadtxt(path)
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def after_each(text, anchor, line):
    """The text with line added after every occurrence of anchor; {index} in line counts them from 0."""
    head, *rest = text.split(anchor)
    assert rest, f'the bench no longer has {anchor!r}'
    return head + ''.join(f'{anchor}\n{line.format(index=index)}{part}' for index, part in enumerate(rest))


def deck_in(folder, source, text=None, wave=None):
    """Writes a bench into a new run folder, with an (anchor, line) pair inserted after each anchor if given."""
    require_tools()
    folder.mkdir(parents=True)
    text = text or source.read_text()
    if wave:
        text = after_each(text, *wave)
    deck = folder / source.name
    deck.write_text(text)
    return deck
