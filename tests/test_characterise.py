"""The preamplifier gain figure against a second simulation, a small-signal AC run at the same point."""

import pytest

from benchkit import BENCHES, SCHEMATIC, require_tools
from proxel import characterise, spice

AC = '''.control
ac lin 1 1 1
let preamp_gain_ac = real(v(x1.on) - v(x1.op))
print preamp_gain_ac
.endc
'''


def test_dc_gain_agrees_with_ac_gain(tmp_path):
    require_tools()
    dc = characterise.preamp_gain('tt', 2.25, workdir=tmp_path / 'dc')['preamp_gain']
    deck = BENCHES.joinpath('preamp_gain.sp').read_text()
    head, _, rest = deck.partition('.control')
    _, _, tail = rest.partition('.endc\n')
    text = head.replace('Vd inp inn 0', 'Vd inp inn 0 ac 1') + AC + tail
    ac = spice.run(text, 'tt', {'vcm': 2.25}, [SCHEMATIC], workdir=tmp_path / 'ac', expect=['preamp_gain_ac'])
    assert dc == pytest.approx(ac['preamp_gain_ac'], rel=0.02)
    assert dc > 0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match='no netlist'):
        characterise.preamp_gain('tt', 2.25, netlist=tmp_path / 'absent.spice', workdir=tmp_path / 'run')
