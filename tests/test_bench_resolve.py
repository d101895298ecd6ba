"""The resolve bench measured again from its waveform, on the comparator schematic at tt."""

import pytest

from benchkit import BENCHES, CASES, SCHEMATIC, core_netlist, crossings, deck_in, require_tools, waveform
from proxel import spice

DECK = BENCHES / 'resolve.sp'
NO_VALUE = '(?s)printed resolve_ns.*does not turn'
RUN = 'tran 20p $&t_stop'
WAVE = 'wrdata wave.txt v(share) v(out) v(vdd)'
TURN = '{t_turn + t_edge/2} {vdiff/2})'


def run(folder, vdiff, text=None, case=None, wave=False):
    # the waveform is written before the measures, so that it exists whatever they find
    deck = deck_in(folder, DECK, text, (RUN, WAVE) if wave else None)
    if case is None:
        includes = [SCHEMATIC]
    else:
        wrapper = folder / 'wrapper.spice'
        wrapper.write_text(case)
        includes = [core_netlist(folder), wrapper]
    figures = spice.run(deck, 'tt', {'vcm': 2.25, 'vdiff': vdiff}, includes, workdir=folder, expect=['resolve_ns'])
    return figures['resolve_ns']


def from_waveform(folder, rising):
    """SHARE's second fall to OUT's last crossing at half VDD, which must be its only one after that fall."""
    time, (share, out, vdd) = waveform(folder / 'wave.txt', 3)
    half = vdd[0] / 2
    sample = crossings(time, share, half, False)[1]
    edges = crossings(time, out, half, rising)
    edges = edges[edges > sample]
    assert len(edges) == 1, 'OUT crosses more than once after the sampling instant'
    assert not any(crossings(time, out, half, not rising) > sample), 'OUT turns back after its decision'
    return (edges[0] - sample) * 1e9


@pytest.mark.parametrize('vdiff, rising', [(0.005, True), (-0.005, False)])
def test_second_method_agrees(tmp_path, vdiff, rising):
    measured = run(tmp_path / 'run', vdiff, wave=True)
    assert measured == pytest.approx(from_waveform(tmp_path / 'run', rising), abs=0.02)


@pytest.mark.parametrize('vdiff', [0.005, -0.005])
def test_wrong_decisions_give_no_value(tmp_path, vdiff):
    # both decisions are wrong, so OUT already holds the second one's state at the second sampling instant
    with pytest.raises(spice.SpiceError, match=NO_VALUE):
        run(tmp_path / 'run', vdiff, case=(CASES / 'swapped_inputs.spice').read_text())


def test_second_decision_that_does_not_turn_out_gives_no_value(tmp_path):
    # the input keeps the first conversion's sign, so the first decision is right and the second is not
    text = DECK.read_text()
    assert TURN in text, 'the bench no longer has the line the test changes'
    with pytest.raises(spice.SpiceError, match=NO_VALUE):
        run(tmp_path / 'run', 0.005, text=text.replace(TURN, '{t_turn + t_edge/2} {-vdiff/2})'))


def test_missing_decision_gives_no_value(tmp_path):
    with pytest.raises(spice.SpiceError, match=NO_VALUE):
        run(tmp_path / 'run', 0.005, case=(CASES / 'unstrobed.spice').read_text())


def test_missing_deck_fails(tmp_path):
    require_tools()
    with pytest.raises(spice.SpiceError, match='no deck'):
        spice.run(tmp_path / 'absent.sp', 'tt', {'vcm': 2.25, 'vdiff': 0.005}, [SCHEMATIC], expect=['resolve_ns'])


def test_garbled_deck_fails(tmp_path):
    # the run stops before the second strobe
    garbled = tmp_path / 'garbled.sp'
    garbled.write_text(DECK.read_text().replace(RUN, 'tran 20p 20n'))
    with pytest.raises(spice.SpiceError):
        spice.run(garbled, 'tt', {'vcm': 2.25, 'vdiff': 0.005}, [SCHEMATIC], workdir=tmp_path / 'g',
                  expect=['resolve_ns'])
