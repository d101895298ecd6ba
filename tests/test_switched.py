"""The hand sum of C V f over the comparator's switching nets, against its formulas and the supply split."""

import pytest

from benchkit import SCHEMATIC, require_tools
from proxel import characterise, switched

DRIVERS = ['sd_a', 'sd_b', 'sdn_a', 'sdn_b']


def cell(*lines):
    return '\n'.join(['.subckt comparator INP INN VB SHARE SHARE_N STROBE OUT VDD GND', *lines, '.ends']) + '\n'


def test_gate_of_one_nmos():
    # 4.650 fF/um2 over 1 um by 0.5 um plus two 63.9 nm overlaps
    model = switched.MODELS['sg13_hv_nmos']
    assert switched.gate(model, 1e-6, 0.5e-6) == pytest.approx(2.919e-15, rel=1e-3)


def test_junction_of_one_nmos():
    model = switched.MODELS['sg13_hv_nmos']
    assert switched.junction(model, 0.34e-12, 2.68e-6) == pytest.approx(3.577e-16, rel=1e-3)


def test_wiring_alone_gives_c_v_f():
    rows, total = switched.hand_sum(cell('Cw1 GND q1 10f'), 3.3, swings={'q1': 0.5})
    # 10 fF swung to 3.3 V in every other period at 40 MHz
    assert total == pytest.approx(0.66, rel=1e-6)
    assert dict((row[0], row[1]) for row in rows)['q1'] == pytest.approx(10.0)


def test_coupling_between_switching_nets_counts_on_both():
    wiring, _ = switched.capacitances(cell('Cw1 p1 p2 2f'), {'p1': 1, 'p2': 1})
    assert wiring['p1'] == pytest.approx(2e-15) and wiring['p2'] == pytest.approx(2e-15)


def test_device_terminals_land_on_their_nets():
    _, devices = switched.capacitances(cell('X1 sd_a share GND GND sg13_hv_nmos ad=0.34p as=0.34p pd=2.68u ps=2.68u '
                                            'w=1u l=0.5u'), {'sd_a': 1, 'share': 1})
    assert devices['sd_a'] == pytest.approx(3.577e-16, rel=1e-3)
    assert devices['share'] == pytest.approx(2.919e-15, rel=1e-3)


def test_drivers_agree_with_the_supply_split(tmp_path):
    # the drivers only charge their nodes, so on the schematic their share of the split is their C V f
    require_tools()
    rows, _ = switched.hand_sum(SCHEMATIC.read_text(), characterise.spice.CORNERS['tt'].vdd)
    hand = sum(row[-1] for row in rows if row[0] in DRIVERS)
    split = characterise.supply_split('tt', workdir=tmp_path / 'split')
    assert hand == pytest.approx(split['split_drivers_ua'], rel=0.1)


@pytest.mark.parametrize('text, message', [
    ('.subckt other A B\n.ends\n', 'no subcircuit comparator'),
    ('.subckt comparator A B\nCw1 A B 1f\n', 'no .ends'),
    (cell('Cw1 GND q1'), 'cannot read the capacitor'),
    (cell('Cw1 GND q1 tenf'), 'is no number'),
    (cell('X1 q1 q2 GND GND nokit_nmos w=1u l=1u'), 'no capacitance for the device'),
    (cell('X1 q1 q2 cap_cmim w=2u l=2u'), 'sits on a switching net'),
    (cell('X1 q1 q2 GND GND sg13_hv_nmos l=1u'), 'has no w'),
    (cell('R1 q1 q2 1k'), 'cannot read'),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(switched.SwitchedError, match=message):
        switched.hand_sum(text, 3.3, swings={'q1': 0.5, 'q2': 0.5})


def test_switching_net_that_no_element_reaches_fails():
    with pytest.raises(switched.SwitchedError, match='no element reaches the switching nets q2'):
        switched.hand_sum(cell('Cw1 GND q1 10f'), 3.3, swings={'q1': 0.5, 'q2': 0.5})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match='no netlist'):
        switched.main(['switched', str(tmp_path / 'absent.spice')])
