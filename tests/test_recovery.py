"""Decisions of 5 mV after 150 mV of either sign: the bench on the schematic, then the extracted comparator."""

import concurrent.futures
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from benchkit import BENCHES, CASES, ROOT, SCHEMATIC, core_netlist, deck_in, phases, require_tools, waveform
from proxel import spice

DECK = BENCHES / 'recovery.sp'
RUN = 'tran 20p $&t_stop'
WAVE = 'wrdata wave.txt v(out) v(vdd)'
NO_COUNT = '(?s)printed errors.*no count'
VCMS = [1.2, 2.25, 3.3]

# slow transistors with the smallest cmim, a crossing of the specification's ranges that no corner of it names
CROSSING = spice.Corner('crossing', 'ss', 3.135, 85, res='wcs', cap='bcs')
CORNERS = {'tt': 'tt', 'ss_hot': 'ss_hot', 'ff_cold': 'ff_cold', 'crossing': CROSSING}


def run(folder, netlist=SCHEMATIC, case=None, text=None, corner='tt', vcm=2.25, wave=False):
    deck = deck_in(folder, DECK, text, (RUN, WAVE) if wave else None)
    includes = [netlist]
    if case:
        includes = [core_netlist(folder), CASES / case]
    return spice.run(deck, corner, {'vcm': vcm}, includes, workdir=folder, expect=['errors'])['errors']


def inputs():
    """The bench's inputs d0 to d7 in volts, in order."""
    line = next(line for line in DECK.read_text().splitlines() if line.startswith('.param d0='))
    return [spice.number(value) for _, value in sorted(re.findall(r'd(\d)=(\S+)', line))]


def from_waveform(folder):
    """Wrong decisions, with OUT read at the end of each conversion's period."""
    period = phases()['t_period']
    time, (out, vdd) = waveform(folder / 'wave.txt', 2)
    wrong = 0
    for index, value in enumerate(inputs()):
        level = np.interp((index + 1) * period, time, out) / vdd[0]
        assert level > 0.9 or level < 0.1, f'OUT is undecided after conversion {index}'
        wrong += (level > 0.5) != (value > 0)
    return wrong


def test_inputs_follow_large_ones_of_both_signs():
    values = inputs()
    assert len(values) == 8
    small_after = {(np.sign(before), np.sign(after)) for before, after in zip(values, values[1:])
                   if abs(before) > 0.1 and abs(after) < 0.01}
    assert small_after == {(1, 1), (1, -1), (-1, 1), (-1, -1)}


def test_second_method_agrees(tmp_path):
    assert run(tmp_path / 'run', wave=True) == from_waveform(tmp_path / 'run') == 0


def test_second_method_agrees_on_wrong_decisions(tmp_path):
    assert run(tmp_path / 'run', case='swapped_inputs.spice', wave=True) == from_waveform(tmp_path / 'run') == 8


def test_one_wrong_decision_is_counted(tmp_path):
    assert run(tmp_path / 'run', case='late_offset.spice') == 1


def test_undecided_output_gives_no_count(tmp_path):
    with pytest.raises(spice.SpiceError, match=NO_COUNT):
        run(tmp_path / 'run', case='out_held_mid.spice')


def test_missing_deck_fails(tmp_path):
    require_tools()
    with pytest.raises(spice.SpiceError, match='no deck'):
        spice.run(tmp_path / 'absent.sp', 'tt', {'vcm': 2.25}, [SCHEMATIC], expect=['errors'])


def test_run_cut_short_fails(tmp_path):
    # the run stops after six conversions, so the last two reads find no OUT
    text = DECK.read_text()
    assert RUN in text, 'the bench no longer has the line the test changes'
    with pytest.raises(spice.SpiceError):
        run(tmp_path / 'run', text=text.replace(RUN, 'tran 20p 150n'))


def extract():
    """The comparator as signoff's extraction gives it, from the GDS that make cells wrote."""
    signoff = shutil.which('signoff')
    assert signoff, 'signoff is not on the PATH'
    assert (ROOT / 'build' / 'gds' / 'comparator.gds').is_file(), 'no comparator layout: run make cells first'
    netlist = ROOT / 'build' / 'extracted' / 'comparator.spice'
    netlist.unlink(missing_ok=True)
    result = subprocess.run([signoff, 'extract', 'signoff/pixel.toml', 'comparator'], cwd=ROOT, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0 and netlist.is_file(), f'signoff extract failed:\n{result.stdout}{result.stderr}'
    return netlist


@pytest.fixture(scope='module')
def extracted(tmp_path_factory):
    """Wrong decisions at every corner and common mode, one ngspice run a core, or the error of each run."""
    require_tools()
    netlist = extract()
    folder = tmp_path_factory.mktemp('extracted')
    points = [(corner, vcm) for corner in CORNERS for vcm in VCMS]
    with concurrent.futures.ThreadPoolExecutor(os.cpu_count() or 1) as pool:
        futures = {point: pool.submit(run, folder / f'{point[0]}_{point[1]}', netlist, corner=CORNERS[point[0]],
                                      vcm=point[1]) for point in points}
        concurrent.futures.wait(futures.values())
    return {point: future.exception() or future.result() for point, future in futures.items()}


@pytest.mark.parametrize('vcm', VCMS)
@pytest.mark.parametrize('corner', CORNERS)
def test_extracted_decides_5mv_after_150mv(extracted, corner, vcm):
    errors = extracted[(corner, vcm)]
    if isinstance(errors, Exception):
        raise errors
    assert errors == 0
