"""The lumped front end and compare benches measured again from their waveforms, on the schematics."""

import pathlib
import re

import numpy as np
import pytest

from benchkit import BENCHES, CASES, phases, require_tools
from proxel import spice

CELLS = BENCHES.parent / 'cells'
NO_COMPARATOR = CASES / 'no_comparator.spice'
LUMPED = BENCHES / 'lumped.sp'
COMPARE = BENCHES / 'compare.sp'
FINGERS = '.param cf_ridge=43f cf_valley=0.1f'
SWAPPED = '.param cf_ridge=0.1f cf_valley=43f'
CORNERS = list(spice.CORNERS)
# the comparator on SHIELD may move the shield's tracking by no more than this
TRACKING_SHIFT_MV = 5.0
PHASES = phases()
PERIOD = PHASES['t_period']
CONVERSIONS = 4
RUN = 'tran 10p $&t_stop'

LUMPED_FIGURES = ['rv_diff_mv', 'track_mv', 'shield_pre_mv', 'valley_v', 'vb_dip_mv', 'ifront_ua', 'icomp_ua',
                  'errors']
LUMPED_WAVE = ('wrdata wave.txt v(shield_r) v(plate_r) v(shield_v) v(plate_v) v(out_r) v(out_v) v(vdd) v(vb) '
               'i(vdd) i(vddc)')
COMPARE_WAVE = 'wrdata wave.txt v(shield_nr) v(shield_nv) v(shield_or) v(shield_ov)'


def run(folder, deck, cells, figures, wave, tran, swap=False, until=None, corner='tt'):
    require_tools()
    folder.mkdir()
    text = deck.read_text()
    assert FINGERS in text and tran in text, 'the bench no longer has the lines the test changes'
    if swap:
        text = text.replace(FINGERS, SWAPPED)
    # the waveform is written before the measures, so that it exists whatever they find
    text = text.replace(tran, f'{until or tran}\n{wave}', 1)
    path = folder / deck.name
    path.write_text(text)
    includes = [cell if isinstance(cell, pathlib.Path) else CELLS / f'{cell}.spice' for cell in cells]
    return spice.run(path, corner, includes=includes, workdir=folder, expect=figures)


def columns(folder, count):
    data = np.loadtxt(folder / 'wave.txt')
    time = data[:, 0]
    return time, [data[:, 2 * index + 1] for index in range(count)]


def at(time, values, when):
    return float(np.interp(when, time, values))


def average(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def lumped_from_waveform(folder):
    time, (shield_r, plate_r, shield_v, plate_v, out_r, out_v, vdd, vb, ivdd, ivddc) = columns(folder, 10)
    supply = vdd[-1]
    rv, track, pre, valley, errors = [], [], [], [], 0
    for k in range(CONVERSIONS):
        sample = k * PERIOD + PHASES['t_sample']
        ridge, low = at(time, shield_r, sample), at(time, shield_v, sample)
        rv.append(ridge - low)
        track.append(abs(ridge - at(time, plate_r, sample)))
        track.append(abs(low - at(time, plate_v, sample)))
        pre_end = k * PERIOD + PHASES['t_pre_end'] - PHASES['t_edge'] / 2
        pre += [supply - at(time, shield_r, pre_end), supply - at(time, shield_v, pre_end)]
        valley.append(low)
        # the conversion is decided by its own strobe and read as its period ends
        read = (k + 1) * PERIOD
        errors += at(time, out_r, read) < supply / 2
        errors += at(time, out_v, read) > supply / 2
    last = CONVERSIONS - 1
    start = last * PERIOD + PHASES['t_eval'] - PHASES['t_edge'] / 2
    evaluation = (time >= start) & (time <= last * PERIOD + PHASES['t_sample'] - PHASES['t_edge'] / 2)
    window = ((CONVERSIONS - 2) * PERIOD, CONVERSIONS * PERIOD)
    return {
        'rv_diff_mv': 1000 * min(rv),
        'track_mv': 1000 * max(track),
        'shield_pre_mv': 1000 * max(pre),
        'valley_v': min(valley),
        'vb_dip_mv': 1000 * (vb[evaluation].max() - vb[evaluation].min()),
        'ifront_ua': -1e6 * average(time, ivdd, *window) / 2,
        'icomp_ua': -1e6 * average(time, ivddc, *window) / 2,
        'errors': errors,
    }


# tolerance of each figure between ngspice's measures and the waveform, whose time steps differ a little
LUMPED_TOLERANCE = {'rv_diff_mv': 0.5, 'track_mv': 0.5, 'shield_pre_mv': 0.5, 'valley_v': 0.001, 'vb_dip_mv': 0.5,
                    'ifront_ua': 0.3, 'icomp_ua': 0.3, 'errors': 0}


@pytest.fixture(scope='module')
def lumped(tmp_path_factory):
    """The bench's figures and those taken again from its waveform, one run for each corner and arrangement."""
    runs = {}

    def figures(corner, arrangement, comparator=True):
        key = (corner, arrangement, comparator)
        if key not in runs:
            folder = tmp_path_factory.mktemp(f'lumped_{corner}_{arrangement}') / 'run'
            cells = ['buffer5t', 'comparator' if comparator else NO_COMPARATOR, 'current_mirror']
            printed = run(folder, LUMPED, cells, LUMPED_FIGURES, LUMPED_WAVE, RUN, swap=arrangement == 'swapped',
                          corner=corner)
            runs[key] = printed, lumped_from_waveform(folder)
        return runs[key]

    return figures


corners = pytest.mark.parametrize('corner', CORNERS)
arrangements = pytest.mark.parametrize('arrangement', ['fingers', 'swapped'])


@pytest.mark.parametrize('name', LUMPED_FIGURES)
@arrangements
@corners
def test_lumped_figure_agrees_with_its_waveform(lumped, corner, arrangement, name):
    figures, again = lumped(corner, arrangement)
    assert figures[name] == pytest.approx(again[name], abs=LUMPED_TOLERANCE[name])


@arrangements
@corners
def test_lumped_sign_follows_the_fingers(lumped, corner, arrangement):
    figures, _ = lumped(corner, arrangement)
    assert (figures['rv_diff_mv'] < 0) == (arrangement == 'swapped')


@arrangements
@corners
def test_lumped_decides_every_conversion(lumped, corner, arrangement):
    # with the fingers swapped every decision is counted wrong, the first after power-up included
    figures, _ = lumped(corner, arrangement)
    assert figures['errors'] == (2 * CONVERSIONS if arrangement == 'swapped' else 0)


@corners
def test_comparator_leaves_the_tracking(lumped, corner):
    loaded, _ = lumped(corner, 'fingers')
    unloaded, _ = lumped(corner, 'fingers', comparator=False)
    # the comparators' empty supply node still has the sign-off's rshunt to ground, shared by the two pixels
    shunt = spice.number(re.search(r'\brshunt=(\S+)', spice.OPTIONS)[1])
    assert unloaded['icomp_ua'] == pytest.approx(1e6 * spice.CORNERS[corner].vdd / shunt / 2, rel=0.01), \
        'the run without the comparator still draws comparator current'
    assert abs(loaded['track_mv'] - unloaded['track_mv']) <= TRACKING_SHIFT_MV


def test_front_end_current_is_its_gated_tail(lumped):
    # hand estimate: eight 5 uA tail units on for the 9.25 ns of EVAL, plus the plate's recharge in PRE
    # (43 fF and 5 fF from about 2.6 V, and 5 fF from about 1.8 V, back to 3.3 V, at 40 MHz, per pixel)
    tail = 8 * 5.0 * (PHASES['t_sample'] - PHASES['t_eval']) / PERIOD
    plate = (48e-15 * 0.7 + 5e-15 * 1.5) / 2 * 40e6 * 1e6
    figures, _ = lumped('tt', 'fingers')
    assert figures['ifront_ua'] == pytest.approx(tail + plate, rel=0.1)


def test_compare_figures_agree_with_the_waveform(tmp_path):
    folder = tmp_path / 'compare'
    figures = run(folder, COMPARE, ['buffer5t', 'buffer6t', 'current_mirror'], ['rv_diff_new_mv', 'rv_diff_old_mv'],
                  COMPARE_WAVE, RUN)
    time, (new_ridge, new_valley, old_ridge, old_valley) = columns(folder, 4)
    sample = 3 * PERIOD + PHASES['t_sample']
    new = 1000 * (at(time, new_ridge, sample) - at(time, new_valley, sample))
    old = 1000 * (at(time, old_ridge, sample) - at(time, old_valley, sample))
    assert figures['rv_diff_new_mv'] == pytest.approx(new, abs=0.5)
    assert figures['rv_diff_old_mv'] == pytest.approx(old, abs=0.5)
    assert new != pytest.approx(old, abs=10), 'the two buffers should not give the same figure'


def test_bench_without_its_buffer_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run(tmp_path / 'missing', COMPARE, ['buffer5t', 'current_mirror'], ['rv_diff_new_mv', 'rv_diff_old_mv'],
            COMPARE_WAVE, RUN)


def test_bench_cut_short_fails(tmp_path):
    # a run that ends before the last sampling instant leaves the measures empty
    with pytest.raises(spice.SpiceError):
        run(tmp_path / 'short', COMPARE, ['buffer5t', 'buffer6t', 'current_mirror'],
            ['rv_diff_new_mv', 'rv_diff_old_mv'], COMPARE_WAVE, RUN, until='tran 10p 40n')


def test_lumped_bench_without_its_comparator_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run(tmp_path / 'missing', LUMPED, ['buffer5t', 'current_mirror'], LUMPED_FIGURES, LUMPED_WAVE, RUN)
