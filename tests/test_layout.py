"""The row router's separation of sensitive and noisy nets."""

import pytest

from proxel import layout as lay
from proxel import pdk


@pytest.fixture
def builder():
    b = lay.Builder(pdk.new_layout(), 'probe')
    b._sensitive, b._noisy = {'OP', 'ON'}, {'Q1', 'STROBE'}
    return b


def test_gap_between_sensitive_and_noisy_tracks(builder):
    assert builder._separate(['ON', 'OP', 'Q1', 'GND']) == ['ON', 'OP', None, 'Q1', 'GND']


def test_gap_with_noisy_track_below(builder):
    assert builder._separate(['STROBE', 'OP', 'ON']) == ['STROBE', None, 'OP', 'ON']


def test_no_gap_between_quiet_neighbours(builder):
    assert builder._separate(['ON', 'OP', 'GND', 'Q1', 'STROBE']) == ['ON', 'OP', 'GND', 'Q1', 'STROBE']


def spans_for(nets):
    return {(channel, net): [x] for net, x in nets.items() for channel in (0, 1)}


@pytest.mark.parametrize('sensitive_x, noisy_x', [(10000, 10500), (10500, 10000)])
def test_trunks_of_sensitive_and_noisy_nets_keep_apart(builder, sensitive_x, noisy_x):
    # the net nearer the centre is placed first; both orders are tried
    spans = spans_for({'OP': sensitive_x, 'Q1': noisy_x})
    placed = builder._trunks(spans, {'OP': [0, 1], 'Q1': [0, 1]}, width=20000)
    assert abs(placed['OP'] - placed['Q1']) >= lay.QUIET_PITCH


def test_trunks_of_quiet_nets_keep_the_plain_pitch(builder):
    spans = spans_for({'OP': 10000, 'GND': 10100})
    placed = builder._trunks(spans, {'OP': [0, 1], 'GND': [0, 1]}, width=20000)
    assert lay.TRUNK_PITCH <= abs(placed['OP'] - placed['GND']) < lay.QUIET_PITCH


@pytest.mark.parametrize('left_x, right_x', [(7000, 12500), (9000, 16000)])
def test_pair_trunks_mirror_about_the_centre(builder, left_x, right_x):
    builder._pairs = [('ON', 'OP')]
    spans = spans_for({'ON': left_x, 'OP': right_x})
    placed = builder._trunks(spans, {'ON': [0, 1], 'OP': [0, 1]}, width=20000)
    assert placed['ON'] + placed['OP'] == 20000
    assert placed['ON'] < placed['OP']


def test_pair_trunks_step_out_together_round_a_taken_place(builder):
    # GND sits where OP wants to go, so both nets of the pair move out by the same amount
    builder._pairs = [('ON', 'OP')]
    spans = spans_for({'GND': 12000, 'ON': 8000, 'OP': 12000})
    placed = builder._trunks(spans, {net: [0, 1] for net in ('GND', 'ON', 'OP')}, width=20000)
    assert placed['ON'] + placed['OP'] == 20000
    assert abs(placed['OP'] - placed['GND']) >= lay.TRUNK_PITCH


def test_net_paired_with_itself_lies_on_the_centre_line(builder):
    builder._pairs = [('STROBE', 'STROBE')]
    spans = spans_for({'STROBE': 13000})
    placed = builder._trunks(spans, {'STROBE': [0, 1]}, width=20000)
    assert placed['STROBE'] == 10000


def test_trunks_lie_on_the_drawing_grid(builder):
    builder._pairs = [('ON', 'OP')]
    spans = spans_for({'ON': 7003, 'OP': 12998, 'GND': 10001})
    placed = builder._trunks(spans, {net: [0, 1] for net in ('ON', 'OP', 'GND')}, width=20001)
    assert all(x % lay.GRID == 0 for x in placed.values())


def test_free_tracks_form_a_palindrome_of_the_pairs(builder):
    builder._pairs = [('GND', 'VDD'), ('Q1', 'Q2'), ('P1', 'P2')]
    nets = ['P2', 'VDD', 'LS', 'Q1', 'GND', 'P1', 'Q2']
    assert sorted(nets, key=builder._track_key) == ['GND', 'Q1', 'P1', 'LS', 'P2', 'Q2', 'VDD']
