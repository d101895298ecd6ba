"""The gain at the strobe measured again from its waveforms, and the table written from it."""

import numpy as np
import pytest

from benchkit import BENCHES, SCHEMATIC, after_each, crossings, require_tools, waveform
from proxel import characterise, spice

DECK = BENCHES / 'strobe_gain.sp'
RUN = 'tran 20p $&t_stop'
WAVE = 'wrdata wave{index}.txt v(x1.db2) v(x1.da2) v(strobe) v(inp) v(inn) v(share)'


@pytest.fixture(scope='module')
def gain(tmp_path_factory):
    """The bench at tt and 2.25 V with each run's waveform written beside it."""
    require_tools()
    folder = tmp_path_factory.mktemp('gain')
    deck = folder / 'strobe_gain.sp'
    deck.write_text(after_each(DECK.read_text(), RUN, WAVE))
    figures = spice.run(deck, 'tt', {'vcm': 2.25}, [SCHEMATIC], workdir=folder, expect=characterise.GAIN_FIGURES)
    return figures, folder


def held(folder, index):
    """INP - INN at the sampling instant and DB2 - DA2 at the rising edge of the strobe that follows it."""
    time, (db2, da2, strobe, inp, inn, share) = waveform(folder / f'wave{index}.txt', 6)
    half = strobe.max() / 2
    sample = crossings(time, share, half, False)[0]
    edge = crossings(time, strobe, half, True)
    edge = edge[edge > sample][0]
    return float(np.interp(sample, time, inp - inn)), float(np.interp(edge, time, db2 - da2))


def test_gain_agrees_with_the_waveforms(gain):
    figures, folder = gain
    (input_above, output_above), (input_below, output_below) = held(folder, 0), held(folder, 1)
    assert input_above > 0 > input_below
    again = (output_above - output_below) / (input_above - input_below)
    assert figures['strobe_gain'] == pytest.approx(again, rel=0.01)


def test_committed_table_holds_this_gain(gain):
    # the committed table is regenerated with the command in its first line whenever the schematic changes
    figures, _ = gain
    lines = (characterise.ROOT / 'doc' / 'comparator_gain.rst').read_text().splitlines()
    assert lines[0] == characterise.HEADER
    row = next((line.split() for line in lines if line.split()[:2] == ['tt', '2.25']), None)
    assert row, 'the table has no row for tt at 2.25 V'
    assert float(row[2]) == pytest.approx(figures['strobe_gain'], abs=0.006)
    assert float(row[3]) == pytest.approx(figures['out_level'], abs=0.0006)


def test_higher_inp_raises_db2(gain):
    figures, _ = gain
    assert figures['strobe_gain'] > 1


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match='no netlist'):
        characterise.strobe_gain('tt', 2.25, netlist=tmp_path / 'absent.spice', workdir=tmp_path / 'run')


def test_garbled_deck_fails(tmp_path):
    # the second run is lost, so the gain is read from the first run's plot alone
    garbled = DECK.read_text().replace(RUN, 'tran 20p 5n', 1)
    with pytest.raises(spice.SpiceError):
        spice.run(garbled, 'tt', {'vcm': 2.25}, [SCHEMATIC], workdir=tmp_path, expect=characterise.GAIN_FIGURES)


def test_table_has_every_corner_and_common_mode():
    points = []

    def gain(corner, vcm):
        points.append((corner, vcm))
        return {'strobe_gain': 10.0 + len(points), 'out_level': 2.0}

    text = characterise.table(gain)
    lines = text.splitlines()
    assert lines[0] == characterise.HEADER
    assert points == [(c, v) for c in characterise.CORNERS for v in characterise.COMMON_MODES]
    assert 'ss_hot   3.30     16.00' in text


def test_table_stops_on_a_failed_run():
    def gain(corner, vcm):
        raise spice.SpiceError('measure above_b failed')

    with pytest.raises(spice.SpiceError, match='above_b'):
        characterise.table(gain)
