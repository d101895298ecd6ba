"""The supply bench and its split by group, on the comparator schematic at tt."""

import re

import pytest

from benchkit import BENCHES, CASES, SCHEMATIC, core_netlist, require_tools
from proxel import characterise, spice
from proxel.blocks import comparator

DECK = BENCHES / 'supply.sp'
POINT = {'vcm': 2.25, 'vdiff': 0.02}
# the bench's bias branch: 5 uA into a diode of the tail's size
TAIL_UA = 5.0


def run(tmp_path, deck, name):
    require_tools()
    folder = tmp_path / name
    folder.mkdir()
    return spice.run(deck, 'tt', POINT, [SCHEMATIC], workdir=folder, expect=['icomp_ua'])


@pytest.fixture(scope='module')
def split(tmp_path_factory):
    require_tools()
    return characterise.supply_split('tt', **POINT, workdir=tmp_path_factory.mktemp('split'))


def test_groups_add_up_to_the_total(split):
    groups = sum(split[name] for name in characterise.SPLIT_FIGURES[1:])
    assert groups == pytest.approx(split['icomp_ua'], rel=0.01)


def test_preamplifier_draws_its_tail_current(split):
    # the tail mirrors the bench's 5 uA; the latch's gate charge through the loads adds a little
    assert split['split_preamp_ua'] == pytest.approx(TAIL_UA, rel=0.1)


def half_rate(text):
    """The bench at 20 MHz: every period, pulse width and time doubled, the first strobe at 24 ns."""
    edits = [
        ('PULSE(0 {vdd} 11.95n 100p 100p 0.9n 12.5n)', 'PULSE(0 {vdd} 23.95n 100p 100p 0.9n 25n)'),
        ('{vdiff/2} 1n 100p 100p 12.4n 25n)', '{vdiff/2} 1n 100p 100p 24.9n 50n)'),
        ('tran 10p 105n', 'tran 10p 210n'),
        ('let at = k * 12.5n + 17n', 'let at = k * 25n + 29n'),
        ('from=50n to=100n', 'from=100n to=200n'),
    ]
    for old, new in edits:
        assert old in text, f'the bench no longer has {old!r}'
        text = text.replace(old, new)
    return text


def test_switched_share_agrees_with_a_run_at_half_the_rate(tmp_path, split):
    # the static part stays and the switched part halves at 20 MHz, so twice the difference is the switched
    # current at 40 MHz; it is compared with the latch and output groups of the split
    full = run(tmp_path, DECK.read_text(), 'full')['icomp_ua']
    half = run(tmp_path, half_rate(DECK.read_text()), 'half')['icomp_ua']
    switched = 2 * (full - half)
    assert switched == pytest.approx(split['split_latch_ua'] + split['split_output_ua'], rel=0.2)
    assert full - switched == pytest.approx(split['split_preamp_ua'], rel=0.2)


def test_wrong_decisions_give_no_value(tmp_path):
    require_tools()
    folder = tmp_path / 'swapped'
    folder.mkdir()
    with pytest.raises(spice.SpiceError, match='icomp_ua'):
        spice.run(DECK, 'tt', POINT, [core_netlist(folder), CASES / 'swapped_inputs.spice'], workdir=folder,
                  expect=['icomp_ua'])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match='no netlist'):
        characterise.supply_split('tt', netlist=tmp_path / 'absent.spice', workdir=tmp_path / 'run')


def test_bench_without_its_average_fails():
    garbled = DECK.read_text().replace('meas tran iavg avg i(vdd)', 'meas tran iavg avg i(vbias)')
    with pytest.raises(spice.SpiceError, match='averages'):
        characterise.split_deck(garbled)


def test_netlist_without_the_cell_fails():
    with pytest.raises(spice.SpiceError, match='no subcircuit comparator'):
        characterise.split_supply('.subckt other A VDD GND\nR1 A VDD 1k\n.ends\n')


def test_device_of_no_group_fails():
    # the wrapper of a test case instantiates the core on VDD, which is no kit device
    text = (CASES / 'swapped_inputs.spice').read_text()
    with pytest.raises(spice.SpiceError, match='no supply group'):
        characterise.split_supply(text)


def test_split_puts_each_group_behind_its_source():
    text = characterise.split_supply(SCHEMATIC.read_text())
    assert re.search(r'^XRP OP GND VDD_preamp VDD_preamp sg13_hv_pmos', text, re.M)
    assert re.search(r'^XLR1 Q1 STROBE VDD_latch VDD_latch ', text, re.M)
    assert re.search(r'^XIP1 S1 Q1 VDD_output VDD_output ', text, re.M)
    for name in characterise.SUPPLY_GROUPS:
        assert f'Vsplit_{name} VDD VDD_{name} 0' in text


@pytest.mark.parametrize('nets, group', [
    (['OP', 'VDD'], 'preamp'),
    (['VDD', 'on'], 'preamp'),
    (['q1', 'VDD'], 'latch'),
    (['VDD', 'P2'], 'latch'),
    (['S1', 'VDD'], 'output'),
    (['OUT', 'x1'], 'output'),
])
def test_group_follows_the_channel_nets(nets, group):
    assert comparator.supply_group(nets) == group
