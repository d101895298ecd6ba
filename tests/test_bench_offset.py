"""The offset bench against a known input offset source, on the comparator schematic at tt."""

import pytest

from benchkit import BENCHES, CASES, core_netlist, require_tools
from proxel import spice

DECK = BENCHES / 'offset.sp'


def offset(tmp_path, vos, vcm=2.25, deck=DECK, case='offset_source.spice'):
    require_tools()
    folder = tmp_path / f'run_{vos}_{vcm}'
    folder.mkdir()
    includes = [core_netlist(folder), CASES / case]
    figures = spice.run(deck, 'tt', {'vcm': vcm, 'vos': vos}, includes, workdir=folder, expect=['offset_mv'])
    return figures['offset_mv']


@pytest.fixture(scope='module')
def own(tmp_path_factory):
    """The schematic's own offset, measured through the wrapper with the source at zero."""
    return offset(tmp_path_factory.mktemp('own'), 0.0)


@pytest.mark.parametrize('vos_mv', [3.0, -3.0])
def test_known_source_is_returned_with_its_sign(tmp_path, own, vos_mv):
    measured = offset(tmp_path, vos_mv / 1000)
    assert measured - own == pytest.approx(vos_mv, abs=0.5)


def test_own_offset_is_small_on_the_schematic(own):
    # the schematic is symmetric; more than 0.5 mV would mean the bench or the latch picks a side
    assert abs(own) < 0.5


def test_source_past_the_search_range_gives_no_value(tmp_path):
    # the bisection covers -40 to +40 mV; a 50 mV source puts the trip outside it
    with pytest.raises(spice.SpiceError, match='offset_mv'):
        offset(tmp_path, 0.05)


def test_source_just_inside_the_range_is_found(tmp_path, own):
    measured = offset(tmp_path, 0.038)
    assert measured - own == pytest.approx(38.0, abs=0.5)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match='no deck'):
        offset(tmp_path, 0.0, deck=tmp_path / 'absent.sp')


def test_garbled_deck_fails(tmp_path):
    garbled = tmp_path / 'garbled.sp'
    # the control block loses its end, so the search never prints
    garbled.write_text(DECK.read_text().replace('.endc', ''))
    with pytest.raises(spice.SpiceError):
        offset(tmp_path, 0.0, deck=garbled)
