"""The resolve bench measured again from its waveform, on the comparator schematic at tt."""

import numpy as np
import pytest

from benchkit import BENCHES, CASES, core_netlist, require_tools
from proxel import spice

DECK = BENCHES / 'resolve.sp'
WAVE = 'wrdata wave.txt v(strobe) v(out) v(vdd)'


def run(tmp_path, vdiff, case=None, wave=False):
    require_tools()
    folder = tmp_path / f'run_{vdiff}'
    folder.mkdir()
    text = DECK.read_text()
    if wave:
        # the waveform is written before the measure, so that it exists whatever the measure finds
        text = text.replace('let half = v(vdd)[0] / 2', f'let half = v(vdd)[0] / 2\n{WAVE}', 1)
        assert WAVE in text, 'the bench no longer has the line the test extends'
    deck = folder / 'resolve.sp'
    deck.write_text(text)
    includes = [core_netlist(folder), CASES / case] if case else [BENCHES.parent / 'cells' / 'comparator.spice']
    figures = spice.run(deck, 'tt', {'vcm': 2.25, 'vdiff': vdiff}, includes, workdir=folder, expect=['resolve_ns'])
    return figures['resolve_ns'], folder


def crossings(t, v, level, rising):
    """Times where v crosses level in one direction, by linear interpolation."""
    above = v > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def from_waveform(folder, rising):
    data = np.loadtxt(folder / 'wave.txt')
    t, strobe, out, vdd = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    half = vdd[0] / 2
    strobe_edge = crossings(t, strobe, half, True)[1]
    out_edges = crossings(t, out, half, rising)
    out_edge = out_edges[out_edges > 25e-9][0]
    # OUT must not cross the other way after the second strobe: that would be a glitch the bench ignores
    assert not np.any(crossings(t, out, half, not rising) > strobe_edge)
    return (out_edge - strobe_edge) * 1e9


@pytest.mark.parametrize('vdiff, rising', [(0.005, True), (-0.005, False)])
def test_second_method_agrees(tmp_path, vdiff, rising):
    measured, folder = run(tmp_path, vdiff, wave=True)
    assert measured == pytest.approx(from_waveform(folder, rising), abs=0.02)


def test_a_wrong_decision_gives_no_value(tmp_path):
    for vdiff in (0.005, -0.005):
        with pytest.raises(spice.SpiceError, match='resolve'):
            run(tmp_path, vdiff, case='swapped_inputs.spice')


def test_missing_deck_fails(tmp_path):
    require_tools()
    with pytest.raises(spice.SpiceError, match='no deck'):
        spice.run(tmp_path / 'absent.sp', 'tt', {'vcm': 2.25, 'vdiff': 0.005}, expect=['resolve_ns'])


def test_garbled_deck_fails(tmp_path):
    garbled = tmp_path / 'garbled.sp'
    garbled.write_text(DECK.read_text().replace('tran 10p 39n', 'tran 10p'))
    with pytest.raises(spice.SpiceError):
        spice.run(garbled, 'tt', {'vcm': 2.25, 'vdiff': 0.005}, [BENCHES.parent / 'cells' / 'comparator.spice'],
                  workdir=tmp_path / 'g', expect=['resolve_ns'])
