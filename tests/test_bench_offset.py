"""The offset bench against a known input offset source, on the comparator schematic at tt."""

import re

import pytest

from benchkit import BENCHES, CASES, SCHEMATIC, after_each, core_netlist, phases, require_tools
from proxel import spice

DECK = BENCHES / 'offset.sp'
VCM = 2.25
TRIAL = 'tran 50p $&t_stop'
INSTANCE = 'X1 inp inn vb share share_n strobe out vdd 0 comparator'
# the NOR latch's state at the operating point, which the conversion's own strobe must overturn or keep
FIRST = {'high': '.ic v(out)=3.3 v(x1.outb)=0', 'low': '.ic v(out)=0 v(x1.outb)=3.3'}


def offset(folder, vos, deck=DECK, case='offset_source.spice'):
    require_tools()
    folder.mkdir(parents=True)
    includes = [core_netlist(folder), CASES / case] if case else [SCHEMATIC]
    params = {'vcm': VCM, 'vos': vos} if case else {'vcm': VCM}
    return spice.run(deck, 'tt', params, includes, workdir=folder, expect=['offset_mv'])


@pytest.fixture(scope='module')
def own(tmp_path_factory):
    """The schematic's own offset, measured through the wrapper with the source at zero."""
    return offset(tmp_path_factory.mktemp('own') / 'run', 0.0)['offset_mv']


@pytest.mark.parametrize('vos_mv', [3.0, -3.0])
def test_known_source_is_returned_with_its_sign(tmp_path, own, vos_mv):
    measured = offset(tmp_path / 'run', vos_mv / 1000)['offset_mv']
    assert measured - own == pytest.approx(vos_mv, abs=0.1)


def test_own_offset_is_small_on_the_schematic(own):
    # the schematic is symmetric; more than 0.5 mV would mean the bench or the auto-zero picks a side
    assert abs(own) < 0.5


@pytest.mark.parametrize('vos_mv', [21.0, -21.0])
def test_source_past_the_search_range_gives_no_value(tmp_path, vos_mv):
    # the bisection covers -20 to +20 mV
    with pytest.raises(spice.SpiceError, match='(?s)printed offset_mv.*does not change'):
        offset(tmp_path / 'run', vos_mv / 1000)


@pytest.mark.parametrize('vos_mv', [19.0, -19.0])
def test_source_just_inside_the_range_is_found(tmp_path, own, vos_mv):
    measured = offset(tmp_path / 'run', vos_mv / 1000)['offset_mv']
    assert measured - own == pytest.approx(vos_mv, abs=0.1)


def every(log, name):
    """The values printed under name, one from each trial of the search."""
    return [float(value) for value in re.findall(rf'^{name}\s*=\s*(\S+)', log, re.M)]


@pytest.fixture(scope='module')
def from_both_states(tmp_path_factory):
    """The search with OUT set high and set low before the strobe of every trial."""
    probes = [f'meas tran first_out find v(out) at={phases()["t_sample"]}',
              'let read_at = time[length(time) - 1]', 'print read_at']
    results = {}
    for state, line in FIRST.items():
        folder = tmp_path_factory.mktemp(state)
        text = DECK.read_text().replace('.control', f'{line}\n\n.control', 1)
        deck = folder / 'offset.sp'
        deck.write_text(after_each(text, TRIAL, '\n'.join(probes)))
        figures = offset(folder / 'run', 0.0, deck=deck, case=None)
        log = (folder / 'run' / 'run.log').read_text()
        results[state] = {'offset_mv': figures['offset_mv'], 'first_out': every(log, 'first_out'),
                          'read_at': every(log, 'read_at')}
    return results


@pytest.mark.parametrize('state', FIRST)
def test_out_holds_the_state_asked_until_the_strobe(from_both_states, state):
    half = spice.CORNERS['tt'].vdd / 2
    levels = from_both_states[state]['first_out']
    assert len(levels) == 10, 'the search no longer makes ten trials'
    assert all((level > half) == (state == 'high') for level in levels)


@pytest.mark.parametrize('state', FIRST)
def test_decision_is_read_after_the_strobe_and_before_the_next_pre(from_both_states, state):
    times = phases()
    read = from_both_states[state]['read_at']
    assert len(read) == 10
    assert all(times['t_strobe'] + 2e-9 < at <= times['t_period'] + times['t_pre'] - times['t_edge'] for at in read)


def test_offset_does_not_depend_on_the_previous_decision(from_both_states):
    high, low = (from_both_states[state]['offset_mv'] for state in ('high', 'low'))
    assert high == pytest.approx(low, abs=0.1)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match='no deck'):
        offset(tmp_path / 'run', 0.0, deck=tmp_path / 'absent.sp')


def test_garbled_deck_fails(tmp_path):
    garbled = tmp_path / 'garbled.sp'
    # the comparator's instance loses its OUT node
    text = DECK.read_text()
    assert INSTANCE in text, 'the bench no longer has the line the test changes'
    garbled.write_text(text.replace(INSTANCE, INSTANCE.replace(' out ', ' ')))
    with pytest.raises(spice.SpiceError):
        offset(tmp_path / 'run', 0.0, deck=garbled)
