"""The timing bench measured again from its waveform, on the comparator schematic at the fast and slow corners."""

import pytest

from benchkit import BENCHES, SCHEMATIC, crossings, deck_in, phases, waveform
from proxel import spice

DECK = BENCHES / 'timing.sp'
VCM = 1.2
FIGURES = ['margin_zero_ps', 'margin_strobe_ps']
RUN = 'tran 5p $&t_stop'
WAVE = 'wrdata wave.txt v(share_n) v(x1.sd_a) v(x1.sdn_a) v(x1.ta) v(inn) v(vdd)'
INSTANCE = 'X1 inp inn vb share share_n strobe out vdd 0 comparator'
SD_DRIVER = ('XDSAN SD_A SHARE_N GND GND ', 'XDSAP SD_A SHARE_N VDD VDD ')
EARLY_PLATE = ['* deliberate test bug, not a cell: SD_A follows SHARE with no delay, so that the bottom plate',
               '* moves before SHARE_N has turned the auto-zero switches off']


def run(folder, corner, netlist=SCHEMATIC, text=None, wave=False):
    deck = deck_in(folder, DECK, text, (RUN, WAVE) if wave else None)
    return spice.run(deck, corner, {'vcm': VCM}, [netlist], workdir=folder, expect=FIGURES)


@pytest.fixture(scope='module', params=['ff_cold', 'ss_hot'])
def timed(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param) / 'run'
    return run(folder, request.param, wave=True), folder


def from_waveform(folder):
    """Both margins in ps, taken near the second sampling instant."""
    times = phases()
    time, (share_n, sd, sdn, plate, inn, vdd) = waveform(folder / 'wave.txt', 6)
    high, low = 0.9 * vdd[0], 0.1 * vdd[0]
    second = times['t_period'] + times['t_sample']

    # edges are searched from the middle of the second EVAL, past the drivers' edges at its start
    start = (times['t_period'] + times['t_eval'] + second) / 2
    zero_off = crossings(time, share_n, high, True)
    zero_off = zero_off[zero_off > start][0]
    sd_moves = crossings(time, sd, high, False)
    sdn_moves = crossings(time, sdn, low, True)
    plate_moves = min(sd_moves[sd_moves > start][0], sdn_moves[sdn_moves > start][0])

    error = abs(plate - inn)
    assert error[-1] < 1e-3, "CA's plate is not within 1 mV of INN at the end of the run"
    settled = crossings(time, error, 1e-3, False)
    settled = settled[settled > second][-1]
    latch = times['t_period'] + times['t_strobe'] - times['t_edge'] / 2
    return {'margin_zero_ps': (plate_moves - zero_off) * 1e12, 'margin_strobe_ps': (latch - settled) * 1e12}


@pytest.mark.parametrize('name', FIGURES)
def test_second_method_agrees(timed, name):
    figures, folder = timed
    assert figures[name] == pytest.approx(from_waveform(folder)[name], abs=5)


@pytest.mark.parametrize('name', FIGURES)
def test_schematic_has_margin(timed, name):
    figures, _ = timed
    assert figures[name] > 0


def early_plate(folder):
    """The schematic with an ideal SD_A driver in place of its inverter."""
    lines = SCHEMATIC.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(SD_DRIVER)]
    assert len(kept) == len(lines) - 2, f'{SCHEMATIC} no longer drives SD_A from SHARE_N'
    index = next(k for k, line in enumerate(kept) if line.startswith('.subckt comparator '))
    kept.insert(index + 1, 'ESD_A SD_A GND SHARE GND 1')
    path = folder / 'early_plate.spice'
    path.write_text('\n'.join(EARLY_PLATE + kept) + '\n')
    return path


def test_plate_moving_first_gives_negative_margin(tmp_path):
    figures = run(tmp_path / 'run', 'ff_cold', netlist=early_plate(tmp_path))
    assert figures['margin_zero_ps'] < 0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match='no netlist'):
        run(tmp_path / 'run', 'ff_cold', netlist=tmp_path / 'absent.spice')


def test_garbled_deck_fails(tmp_path):
    # the comparator's instance loses its OUT node
    text = DECK.read_text()
    assert INSTANCE in text, 'the bench no longer has the line the test changes'
    with pytest.raises(spice.SpiceError):
        run(tmp_path / 'run', 'ff_cold', text=text.replace(INSTANCE, INSTANCE.replace(' out ', ' ')))
