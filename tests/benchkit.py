"""Shared helpers for the bench tests: the comparator schematic under another name, and the PDK gate."""

import os
import pathlib
import shutil

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests' / 'cases'
BENCHES = ROOT / 'benches'
SCHEMATIC = ROOT / 'cells' / 'comparator.spice'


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
