"""The load bench against a hand sum of the input network and against an AC run, on the comparator schematic at tt."""

import math
import re

import pytest

from benchkit import BENCHES, CASES, SCHEMATIC, number, require_tools
from proxel import pdk, spice

DECK = BENCHES / 'load.sp'
# the netlist that both the bench and the hand sum read; pointing it at the extracted comparator under
# build/signoff adds the wiring capacitors on INP, TA, INN and TB to the sum
NETLIST = SCHEMATIC
VCM = 2.25
FIGURES = ['cin_shield_ff', 'cin_vref_ff']
INSTANCE = 'X1 inp inn vb share share_n strobe out vdd 0 comparator'
LIMIT = '.param t_settle=1n settled=0.02'
# each input with the plates that its switches hold on it during EVAL
NODES = {'cin_shield_ff': {'INP', 'TA'}, 'cin_vref_ff': {'INN', 'TB'}}
# each side's SD follows SHARE and its SDN follows SHARE_N, so these gates turn their devices on during EVAL
ON_GATES = {'sg13_hv_nmos': {'SD_A', 'SD_B'}, 'sg13_hv_pmos': {'SDN_A', 'SDN_B', 'SHARE_N'}}
EPSILON0 = 8.854e-12

AC = CASES / 'load_ac.sp'


def run(folder, text=None):
    require_tools()
    folder.mkdir(parents=True)
    deck = DECK if text is None else folder / 'load.sp'
    if text is not None:
        deck.write_text(text)
    return spice.run(deck, 'tt', {'vcm': VCM}, [NETLIST], workdir=folder, expect=FIGURES)


@pytest.fixture(scope='module')
def load(tmp_path_factory):
    return run(tmp_path_factory.mktemp('load') / 'run')


def kit_number(text, name, path):
    match = re.search(rf"\b{name}\s*=\s*'?([-+\d.eE]+)", text, re.I)
    assert match, f'{path} gives no {name}'
    return float(match[1])


def kit():
    """Cap per area and per perimeter of cmim, and the hv devices' junction and oxide figures, in F and m."""
    models = pdk.model_dir()
    corners = (models / 'cornerCAP.lib').read_text()
    typical = corners[re.search(r'^\.LIB cap_typ\s*$', corners, re.M | re.I).end():]
    figures = {'carea': kit_number(typical, 'cap_carea', 'cornerCAP.lib') / 1e-12,
               'cjsw': kit_number((models / 'capacitors_mod.lib').read_text(), 'CJSW', 'capacitors_mod.lib') / 1e-6}
    parameters = (models / 'sg13g2_moshv_parm.lib').read_text()
    subcircuits = (models / 'sg13g2_moshv_mod.lib').read_text()
    for kind in ('nmos', 'pmos'):
        start = parameters.index(f'.model sg13g2_hv_{kind}_psp ')
        section = parameters[start:parameters.index('.model', start + 1)]
        header = subcircuits[subcircuits.index(f'.subckt sg13_hv_{kind} '):]
        figures[f'sg13_hv_{kind}'] = {name: kit_number(section, name, 'sg13g2_moshv_parm.lib')
                                      for name in ('cjorbot', 'cjorsti', 'toxo', 'epsroxo')}
        figures[f'sg13_hv_{kind}']['z1'] = kit_number(header, 'z1', 'sg13g2_moshv_mod.lib')
    return figures


def cards(text, cell='comparator'):
    """The lines of one subcircuit, with continuation lines joined."""
    lines = re.sub(r'\n\+', ' ', text).splitlines()
    start = next((k for k, line in enumerate(lines) if re.match(rf'\.subckt\s+{cell}\s', line, re.I)), None)
    assert start is not None, f'the netlist holds no subcircuit {cell}'
    end = next(k for k in range(start, len(lines)) if re.match(r'\.ends\b', lines[k], re.I))
    return lines[start + 1:end]


def hand_sum(nodes, netlist=None):
    """The sampling capacitor, the switches' junctions, the channels of the conducting switches and any wiring
    capacitor on the nodes, in fF."""
    figures = kit()
    nodes = {node.upper() for node in nodes}
    total = 0.0
    for line in cards((netlist or NETLIST).read_text()):
        words = line.split()
        if not words or words[0][0].upper() not in 'XMC':
            continue
        size = {key.lower(): number(value) for key, value in (word.split('=', 1) for word in words if '=' in word)}
        terminals = [word.upper() for word in words[1:] if '=' not in word]
        if words[0][0].upper() == 'C':
            total += number(terminals[2]) * ((terminals[0] in nodes) != (terminals[1] in nodes))
            continue
        model = terminals[-1].lower()
        if model == 'cap_cmim' and terminals[0] in nodes:
            total += figures['carea'] * size['w'] * size['l'] + figures['cjsw'] * 2 * (size['w'] + size['l'])
        elif model in ON_GATES:
            drain, gate, source = terminals[:3]
            if drain not in nodes and source not in nodes:
                continue
            assert 'ng' not in size, f'{words[0]}: the junction sum takes one finger'
            device = figures[model]
            for terminal, area, perimeter in ((drain, 'ad', 'pd'), (source, 'as', 'ps')):
                if terminal in nodes:
                    area = size.get(area, size['w'] * device['z1'])
                    perimeter = size.get(perimeter, 2 * (size['w'] + device['z1']))
                    total += device['cjorbot'] * area + device['cjorsti'] * perimeter
            if drain in nodes and source in nodes and gate in ON_GATES[model]:
                total += device['epsroxo'] * EPSILON0 / device['toxo'] * size['w'] * size['l']
    return total * 1e15


def test_hand_sum_counts_wiring_capacitors(tmp_path):
    # a wiring capacitor to a rail counts, one between two nodes of the same input does not
    netlist = tmp_path / 'wired.spice'
    netlist.write_text(NETLIST.read_text().replace('.ends', 'Cwire1 INP 0 2f\nCwire2 INP TA\n+ 3f\n.ends', 1))
    shield = hand_sum(NODES['cin_shield_ff'])
    assert hand_sum(NODES['cin_shield_ff'], netlist) == pytest.approx(shield + 2.0)
    assert hand_sum(NODES['cin_vref_ff'], netlist) == pytest.approx(hand_sum(NODES['cin_vref_ff']))


@pytest.mark.parametrize('name', FIGURES)
def test_hand_sum_agrees(load, name):
    assert load[name] == pytest.approx(hand_sum(NODES[name]), rel=0.25)


def test_ac_run_agrees(load, tmp_path):
    require_tools()
    ac = spice.run(AC, 'tt', {'vcm': VCM}, [NETLIST], workdir=tmp_path, expect=['cin_shield_ac', 'cin_vref_ac'])
    assert load['cin_shield_ff'] == pytest.approx(ac['cin_shield_ac'], rel=0.1)
    assert load['cin_vref_ff'] == pytest.approx(ac['cin_vref_ac'], rel=0.1)


@pytest.mark.parametrize('swap', [False, True], ids=['as_drawn', 'inputs_swapped'])
def test_late_charge_just_past_its_limit_gives_no_value(load, tmp_path, swap):
    # the limit goes between the two inputs' late shares; swapping the inputs at the instance swaps the shares,
    # so each input's own limit is met once and missed once
    late = sorted(abs(load[name]) for name in ('shield_late', 'vref_late'))
    assert late[1] > 1.02 * late[0], 'the two late shares are too close to put a limit between them'
    text = DECK.read_text()
    assert LIMIT in text and INSTANCE in text, 'the bench no longer has the lines the test changes'
    text = text.replace(LIMIT, LIMIT.replace('settled=0.02', f'settled={math.sqrt(late[0] * late[1]):.6g}'))
    if swap:
        text = text.replace(INSTANCE, INSTANCE.replace('inp inn', 'inn inp'))
    with pytest.raises(spice.SpiceError, match='(?s)printed cin_shield_ff.*has not settled'):
        run(tmp_path / 'run', text)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match='no deck'):
        spice.run(tmp_path / 'absent.sp', 'tt', {'vcm': VCM}, [SCHEMATIC], expect=FIGURES)


def test_garbled_deck_fails(tmp_path):
    # the comparator's instance loses its OUT node
    text = DECK.read_text()
    assert INSTANCE in text, 'the bench no longer has the line the test changes'
    with pytest.raises(spice.SpiceError):
        run(tmp_path / 'run', text.replace(INSTANCE, INSTANCE.replace(' out ', ' ')))
