"""The lumped front end and compare benches measured again from their waveforms, on the schematics at tt."""

import numpy as np
import pytest

from benchkit import BENCHES, require_tools
from proxel import spice

CELLS = BENCHES.parent / 'cells'
LUMPED = BENCHES / 'lumped.sp'
COMPARE = BENCHES / 'compare.sp'
FINGERS = '.param cf_ridge=43f cf_valley=0.1f'
SWAPPED = '.param cf_ridge=0.1f cf_valley=43f'
PERIOD = 12.5e-9
CONVERSIONS = 4

LUMPED_FIGURES = ['rv_diff_mv', 'track_mv', 'shield_pre_mv', 'valley_v', 'vb_dip_mv', 'ifront_ua', 'icomp_ua',
                  'errors']
LUMPED_WAVE = ('wrdata wave.txt v(shield_r) v(plate_r) v(shield_v) v(plate_v) v(out_r) v(out_v) v(vdd) v(vb) '
               'i(vdd) i(vddc)')
COMPARE_WAVE = 'wrdata wave.txt v(shield_nr) v(shield_nv) v(shield_or) v(shield_ov)'


def run(folder, deck, cells, figures, wave, tran, swap=False, until=None):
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
    includes = [CELLS / f'{cell}.spice' for cell in cells]
    return spice.run(path, 'tt', includes=includes, workdir=folder, expect=figures)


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
        strobe = k * PERIOD + 12e-9
        ridge, low = at(time, shield_r, strobe), at(time, shield_v, strobe)
        rv.append(ridge - low)
        track.append(abs(ridge - at(time, plate_r, strobe)))
        track.append(abs(low - at(time, plate_v, strobe)))
        pre_end = k * PERIOD + 3e-9
        pre += [supply - at(time, shield_r, pre_end), supply - at(time, shield_v, pre_end)]
        valley.append(low)
        read = k * PERIOD + 14e-9
        errors += at(time, out_r, read) < supply / 2
        errors += at(time, out_v, read) > supply / 2
    evaluation = (time >= 40.75e-9) & (time <= 50e-9)
    return {
        'rv_diff_mv': 1000 * min(rv),
        'track_mv': 1000 * max(track),
        'shield_pre_mv': 1000 * max(pre),
        'valley_v': min(valley),
        'vb_dip_mv': 1000 * (vb[evaluation].max() - vb[evaluation].min()),
        'ifront_ua': -1e6 * average(time, ivdd, 25e-9, 50e-9) / 2,
        'icomp_ua': -1e6 * average(time, ivddc, 25e-9, 50e-9) / 2,
        'errors': errors,
    }


# tolerance of each figure between ngspice's measures and the waveform, whose time steps differ a little
LUMPED_TOLERANCE = {'rv_diff_mv': 0.5, 'track_mv': 0.5, 'shield_pre_mv': 0.5, 'valley_v': 0.001, 'vb_dip_mv': 0.5,
                    'ifront_ua': 0.3, 'icomp_ua': 0.3, 'errors': 0}


@pytest.fixture(scope='module', params=[False, True], ids=['fingers', 'swapped'])
def lumped(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp('lumped') / 'run'
    figures = run(folder, LUMPED, ['buffer5t', 'comparator', 'current_mirror'], LUMPED_FIGURES, LUMPED_WAVE,
                  'tran 10p 52n', swap=request.param)
    return request.param, figures, lumped_from_waveform(folder)


@pytest.mark.parametrize('name', LUMPED_FIGURES)
def test_lumped_figure_agrees_with_its_waveform(lumped, name):
    _, figures, again = lumped
    assert figures[name] == pytest.approx(again[name], abs=LUMPED_TOLERANCE[name])


def test_lumped_sign_follows_the_fingers(lumped):
    swapped, figures, _ = lumped
    assert (figures['rv_diff_mv'] < 0) == swapped


def test_lumped_decides_every_conversion(lumped):
    # with the fingers swapped every decision is wrong, the first after power-up included
    swapped, figures, _ = lumped
    assert figures['errors'] == (2 * CONVERSIONS if swapped else 0)


def test_front_end_current_is_its_gated_tail(lumped):
    # hand estimate: eight 5 uA tail units on for the 9.25 ns of EVAL, plus the plate's recharge in PRE
    # (43 fF and 5 fF from about 2.6 V, and 5 fF from about 1.8 V, back to 3.3 V, at 40 MHz, per pixel)
    tail = 8 * 5.0 * 9.25 / 12.5
    plate = (48e-15 * 0.7 + 5e-15 * 1.5) / 2 * 40e6 * 1e6
    _, figures, _ = lumped
    assert figures['ifront_ua'] == pytest.approx(tail + plate, rel=0.1)


def test_compare_figures_agree_with_the_waveform(tmp_path):
    folder = tmp_path / 'compare'
    figures = run(folder, COMPARE, ['buffer5t', 'buffer6t', 'current_mirror'], ['rv_diff_new_mv', 'rv_diff_old_mv'],
                  COMPARE_WAVE, 'tran 10p 50n')
    time, (new_ridge, new_valley, old_ridge, old_valley) = columns(folder, 4)
    strobe = 3 * PERIOD + 12e-9
    new = 1000 * (at(time, new_ridge, strobe) - at(time, new_valley, strobe))
    old = 1000 * (at(time, old_ridge, strobe) - at(time, old_valley, strobe))
    assert figures['rv_diff_new_mv'] == pytest.approx(new, abs=0.5)
    assert figures['rv_diff_old_mv'] == pytest.approx(old, abs=0.5)
    assert new != pytest.approx(old, abs=10), 'the two buffers should not give the same figure'


def test_bench_without_its_buffer_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run(tmp_path / 'missing', COMPARE, ['buffer5t', 'current_mirror'], ['rv_diff_new_mv', 'rv_diff_old_mv'],
            COMPARE_WAVE, 'tran 10p 50n')


def test_bench_cut_short_fails(tmp_path):
    # a run that ends before the last strobe leaves the measures empty
    with pytest.raises(spice.SpiceError):
        run(tmp_path / 'short', COMPARE, ['buffer5t', 'buffer6t', 'current_mirror'],
            ['rv_diff_new_mv', 'rv_diff_old_mv'], COMPARE_WAVE, 'tran 10p 50n', until='tran 10p 40n')
