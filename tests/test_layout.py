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
