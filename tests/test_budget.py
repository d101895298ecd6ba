"""The offset budget: mapping an extracted netlist onto the schematic, the gate shifts and their sensitivities."""

import concurrent.futures
import math
import re

import pytest

from benchkit import BENCHES, CASES, SCHEMATIC, require_tools
from proxel import budget, spice

DECK = BENCHES / 'offset.sp'
SMALL = CASES / 'budget_schematic.spice'
EXTRACTED = CASES / 'budget_extracted.spice'
CORNER = 'tt'
VCM = 2.25
SHIFT = 0.03
PAIR = ('XM1Aa', 'XM1Ab')
EXPECTED = {
    'M1Aa+M1Ab': ['X0', 'X1', 'X2'],
    'MT1a': ['X3'],
    'PD1A': ['X4'],
    'PX1A': ['X5', 'X6'],
    'LR1': ['X7'],
    'LR5': ['X8'],
}


def edited(path, old, new):
    text = path.read_text()
    assert old in text, f'{path.name} no longer has {old!r}'
    return text.replace(old, new)


# mapping

def test_extracted_pieces_map_onto_their_schematic_devices():
    units, dummies = budget.mapping(SMALL, EXTRACTED)
    assert {unit.name: [piece.name for piece in unit.pieces] for unit in units} == EXPECTED
    assert [dummy.name for dummy in dummies] == ['X10']


def test_swapped_source_and_drain_still_map():
    units, _ = budget.mapping(SMALL, EXTRACTED)
    px1a = next(unit for unit in units if unit.name == 'PX1A')
    assert {(piece.drain, piece.source) for piece in px1a.pieces} == {('vdd', 'da1'), ('da1', 'vdd')}


def test_schematic_maps_onto_itself_with_twins_pooled():
    units, dummies = budget.mapping(SCHEMATIC, SCHEMATIC)
    names = {unit.name for unit in units}
    assert {'M1Aa+M1Ab', 'M1Ba+M1Bb', 'M2Aa+M2Ab', 'M2Ba+M2Bb', 'MT1a+MT1b', 'MT2a+MT2b', 'LTa+LTb'} <= names
    assert not dummies
    assert all(len(unit.pieces) == len(unit.members) for unit in units)
    # every device of the schematic is in one part
    assert {budget.unit_part(unit) for unit in units} == {title for title, _ in budget.PARTS}


def test_device_that_matches_nothing_fails():
    text = edited(EXTRACTED, 'X7 q1 STROBE VDD', 'X7 q1 SHARE VDD')
    with pytest.raises(budget.BudgetError, match=r'X7 .*matches no schematic device'):
        budget.mapping(SMALL, text)


def test_piece_of_another_length_matches_nothing():
    text = edited(EXTRACTED, 'w=2.4u l=1u', 'w=2.4u l=0.5u')
    with pytest.raises(budget.BudgetError, match=r'X3 .*matches no schematic device'):
        budget.mapping(SMALL, text)


def test_two_candidates_that_size_cannot_separate_fail():
    # LR5 at LR1's length takes a 0.3 um piece as well as LR1 does
    schematic = edited(SMALL, 'XLR5 Q1 STROBE VDD VDD sg13_hv_pmos w=0.6u l=1u',
                       'XLR5 Q1 STROBE VDD VDD sg13_hv_pmos w=0.6u l=0.4u ng=2')
    with pytest.raises(budget.BudgetError, match=r'X7 matches XLR1 and XLR5, which w and l cannot separate'):
        budget.mapping(schematic, EXTRACTED)


def test_device_short_of_its_width_fails():
    text = edited(EXTRACTED, 'X6 da1 db1 VDD VDD', '* X6 da1 db1 VDD VDD')
    with pytest.raises(budget.BudgetError, match=r'PX1A is 0.8 um wide in the schematic and 0.4 um in its pieces'):
        budget.mapping(SMALL, text)


def test_shorted_device_with_a_gate_of_its_own_is_no_dummy():
    text = edited(EXTRACTED, 'X10 GND GND GND GND', 'X10 GND ga1 GND GND')
    with pytest.raises(budget.BudgetError, match='X10 .*matches no schematic device'):
        budget.mapping(SMALL, text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match='no netlist'):
        budget.read(tmp_path / 'absent.spice')


def test_netlist_without_the_cell_fails():
    text = edited(EXTRACTED, '.subckt comparator ', '.subckt comparator_core ')
    with pytest.raises(budget.BudgetError, match='no subcircuit comparator'):
        budget.read(text)


def test_cell_without_its_devices_fails():
    with pytest.raises(budget.BudgetError, match=r'M1Aa\+M1Ab is 4 um wide in the schematic and 0 um'):
        budget.mapping(SMALL, CASES / 'no_comparator.spice')


@pytest.mark.parametrize('old, new, message', [
    ('w=2.4u l=1u', 'w=2.4x l=1u', "cannot read the number '2.4x'"),
    ('X3 t1 VB GND GND', 'X3 t1 VB GND', 'X3 has 3 nets'),
    ('X4 da1 da1 VDD VDD sg13_hv_pmos', 'X4 da1 da1 VDD VDD sg13_hv_pmos m=2', 'has m=2'),
    ('X5 VDD db1 da1 VDD sg13_hv_pmos ad=0.136p pd=1.48u', 'X5 VDD db1 da1 VDD sg13_hv_pmos ad=0.136p\n+ pd=1.48u',
     'continuation lines'),
    ('X8 VDD STROBE q1 VDD sg13_hv_pmos', 'X8 VDD STROBE q1 VDD pixel_shell', 'neither a kit MOS nor a capacitor'),
    ('Cw1 da1 ga1', 'M1 da1 ga1 t1 GND', 'cannot read'),
    ('.ends comparator', '', 'has no .ends'),
])
def test_garbled_line_fails(old, new, message):
    with pytest.raises(budget.BudgetError, match=re.escape(message)):
        budget.read(edited(EXTRACTED, old, new))


@pytest.mark.parametrize('name, part', [
    ('XM1Aa', 'first stage'), ('XPD1A', 'first stage'), ('XPD2B', 'second stage'), ('XAZ2A', 'auto-zero switches'),
    ('XDYBP', 'bottom-plate switches'), ('XLTa', 'latch'), ('XPD', 'inverters, NOR latch and tail enable'),
    ('XNC', 'inverters, NOR latch and tail enable'), ('XIN1', 'inverters, NOR latch and tail enable'),
    ('XMG1', 'first stage'), ('XMG2', 'second stage'), ('XNER', 'inverters, NOR latch and tail enable'),
    ('XPES', 'inverters, NOR latch and tail enable'),
])
def test_parts_follow_the_name(name, part):
    assert budget.part(name) == part


@pytest.mark.parametrize('name', ['XQX1', 'XNE', 'XMB'])
def test_device_in_no_part_fails(name):
    with pytest.raises(budget.BudgetError, match='no part'):
        budget.part(name)


# gate shift

def test_shift_puts_a_source_in_series_with_each_piece_gate_only():
    cell = budget.read(EXTRACTED)
    units, _ = budget.mapping(SMALL, cell)
    unit = next(unit for unit in units if unit.name == 'M1Aa+M1Ab')
    before = EXTRACTED.read_text().splitlines()
    after = budget.shifted(cell, unit.pieces, -SHIFT).splitlines()

    added = [line for line in after if line.startswith('Vshift_')]
    assert len(added) == len(unit.pieces) == len(after) - len(before)
    kept = [line for line in after if not line.startswith('Vshift_')]
    assert len(kept) == len(before)
    for old, new in zip(before, kept):
        words = old.split()
        if words[:1] and words[0] in EXPECTED['M1Aa+M1Ab']:
            node = f'{words[0].lower()}_shifted_gate'
            assert new.split() == [words[0], words[1], node, *words[3:]]
            assert f'Vshift_{words[0]} {node} {words[2]} -0.03' in added
            assert sum(node in line.split() for line in after) == 2
        else:
            assert new == old


def test_shift_on_a_taken_net_fails():
    text = edited(EXTRACTED, 'Cw1 da1 ga1', 'Cw1 x0_shifted_gate ga1')
    cell = budget.read(text)
    with pytest.raises(budget.BudgetError, match='x0_shifted_gate is taken'):
        budget.shifted(cell, cell.devices[:1], SHIFT)


# scaling

def test_threshold_sigma_follows_the_area():
    assert budget.threshold_sigma('sg13_hv_nmos', 4, 0.5) == pytest.approx(7 / math.sqrt(2))
    assert budget.threshold_sigma('sg13_hv_pmos', 0.5, 0.4) == pytest.approx(4.5 / math.sqrt(0.2))


def test_pooled_twins_take_their_summed_width():
    units, _ = budget.mapping(SCHEMATIC, SCHEMATIC)
    pair = next(unit for unit in units if unit.name == 'M1Aa+M1Ab')
    assert (pair.w, pair.l) == (4, 0.5)


@pytest.mark.parametrize('values', [(3, 4), (4, 3)])
def test_parts_add_as_a_root_sum_of_squares(values):
    assert budget.root_sum(values) == pytest.approx(5)


def test_resolution_of_a_30_mv_shift():
    assert budget.resolution(0.03) == pytest.approx(0.04 / 60)
    assert budget.resolution(0.03) < 0.001


# sensitivity against the bench run by hand

def by_hand(folder, volts):
    """The offset bench on a copy of the schematic with the pair device's gates behind sources set here."""
    folder.mkdir(parents=True)
    lines = []
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words[:1] and words[0] in PAIR:
            assert words[2] == 'GA1', f'{words[0]} no longer has its gate on GA1'
            node = f'{words[0]}_hand'
            lines += [' '.join([*words[:2], node, *words[3:]]), f'V{words[0]} {node} GA1 {volts}']
        else:
            lines.append(line)
    copy = folder / 'comparator.spice'
    copy.write_text('\n'.join(lines) + '\n')
    return spice.run(DECK, CORNER, {'vcm': VCM}, [copy], workdir=folder, expect=['offset_mv'])['offset_mv']


@pytest.fixture(scope='module')
def pair(tmp_path_factory):
    require_tools()
    folder = tmp_path_factory.mktemp('budget')
    return budget.budget(SCHEMATIC, CORNER, VCM, SHIFT, devices=['M1Aa'], workdir=folder / 'module')


@pytest.fixture(scope='module')
def hand(tmp_path_factory):
    require_tools()
    folder = tmp_path_factory.mktemp('hand')
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        shifted = pool.submit(by_hand, folder / 'shifted', SHIFT)
        nominal = pool.submit(by_hand, folder / 'nominal', 0)
        return (shifted.result() - nominal.result()) / (SHIFT * 1000)


def test_pair_sensitivity_agrees_with_the_bench_by_hand(pair, hand):
    (row,) = pair.rows
    assert row.name == 'M1Aa+M1Ab'
    # one-sided against two-sided; a factor of 2 or a sign would be far outside
    assert row.sensitivity == pytest.approx(hand, abs=0.25 * abs(hand) + 2 * budget.resolution(SHIFT))


def test_pair_sensitivity_has_the_sign_of_inp_raised(pair, hand):
    # a positive source on side A's gates drives DA1 as INP raised would, so the trip point moves down; the
    # auto-zero stores most of the shift on CA, so what reaches the input is a small share of it
    (row,) = pair.rows
    assert -0.5 < row.sensitivity < -0.02
    assert -0.5 < hand < -0.02


def test_pair_row_is_scaled_and_summed(pair):
    (row,) = pair.rows
    assert row.part == 'first stage'
    assert row.sigma_vt_mv == pytest.approx(7 / math.sqrt(2))
    assert row.sigma_mv == pytest.approx(abs(row.sensitivity) * row.sigma_vt_mv)
    assert pair.parts == {'first stage': pytest.approx(row.sigma_mv)}
    assert pair.total_mv == pytest.approx(row.sigma_mv)


def test_report_names_the_resolution_and_the_nominal_offset(pair):
    text = budget.report(pair)
    assert re.search(r'^M1Aa\+M1Ab\s+first stage\s+4/0\.5\s+4\.95\s', text, re.M)
    assert 'resolution about 0.0007' in text
    assert f'nominal offset {pair.nominal_mv:+.3f} mV' in text


# runs without an offset

def test_bench_without_an_offset_fails_with_the_device_named(tmp_path):
    # one conversion only: an end of the range never moves, and the bench says so instead of printing offset_mv
    bench = tmp_path / 'offset.sp'
    bench.write_text(edited(DECK, 'repeat 10', 'repeat 1'))
    with pytest.raises(budget.BudgetError, match=r'(?s)M1Aa\+M1Ab at [-+]30 mV: no offset_mv.*OUT does not change'):
        budget.budget(SCHEMATIC, CORNER, VCM, SHIFT, devices=['M1Aa'], workdir=tmp_path / 'runs', bench=bench)


def test_unknown_device_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match='no schematic device QX1'):
        budget.budget(SCHEMATIC, CORNER, VCM, SHIFT, devices=['QX1'], workdir=tmp_path)


# command line

def test_command_prints_the_rows_and_the_root_sums(monkeypatch, capsys):
    devices = [('LN1', 'latch', -0.3, 3.0), ('M1Aa+M1Ab', 'first stage', 0.4, 4.0)]
    rows = tuple(budget.Row(name, part, 'sg13_hv_nmos', 4, 0.5, 4.95, 0, 0, sensitivity, sigma)
                 for name, part, sensitivity, sigma in devices)
    result = budget.Budget('comparator.spice', 'ff_cold', 2.25, SHIFT, 0.1, rows, {'first stage': 4.0, 'latch': 3.0},
                           5.0, ('X8',), 'runs', 1.0)
    monkeypatch.setattr(budget, 'budget', lambda *args, **kwargs: result)
    assert budget.main(['comparator.spice']) == 0
    out = capsys.readouterr().out
    assert re.search(r'^LN1\s+latch\s+4/0\.5\s+4\.95\s+-0\.3000\s+3\.000$', out, re.M)
    assert re.search(r'^all\s+5\.000$', out, re.M)
    assert 'dummies set aside (all four terminals on one net): X8' in out


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert budget.main([str(tmp_path / 'absent.spice')]) == 1
    assert 'no netlist' in capsys.readouterr().err


def test_failed_run_among_many_fails_without_waiting_for_ever(monkeypatch, tmp_path):
    # more jobs than workers, so that some are still waiting when the failure comes
    import threading

    def offset(text, corner, vcm, folder, bench):
        if text == 'bad':
            raise budget.spice.SpiceError('OUT does not change between -20 and +20 mV')
        return 0.0

    monkeypatch.setattr(budget, 'offset', offset)
    jobs = [(f'job{k}', 'bad' if k == 1 else 'good', tmp_path / f'job{k}') for k in range(4 * budget.WORKERS)]
    outcome = []

    def run():
        try:
            budget._run_all(jobs, 'tt', 2.25, budget.BENCH)
        except budget.BudgetError as error:
            outcome.append(str(error))

    thread = threading.Thread(target=run, daemon=True)
    thread.start()
    thread.join(timeout=30)
    assert not thread.is_alive(), 'the budget still waits after a run failed'
    assert outcome and 'job1: no offset_mv' in outcome[0]
