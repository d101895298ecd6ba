"""The supply bench and its split by group, on the comparator schematic at tt."""

import re

import pytest

from benchkit import BENCHES, CASES, PHASES, SCHEMATIC, after_each, core_netlist, number, phases, require_tools
from proxel import characterise, spice
from proxel.blocks import comparator

DECK = BENCHES / 'supply.sp'
POINT = {'vcm': 2.25}
AVERAGE = '  meas tran iavg avg i(vdd) from=$&from to=$&t_end'
# the pixel's bias: 5 uA into one 2/1 unit
BIAS = ['Ibias vbias vb 5u', 'XMB vb vb 0 0 sg13_hv_nmos w=2u l=1u']
TAIL_NODES = {'stage1': 'T1', 'stage2': 'T2'}
SIGN_SOURCES = ('Vhalfp inp shield', 'Vhalfn cm inn')
CONVERSIONS = 5


def tails():
    """Each preamplifier stage's tail devices from the schematic, with their width and length in um."""
    found = {'stage1': [], 'stage2': []}
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].upper().startswith('X') and words[2] == 'VB':
            size = dict(word.split('=') for word in words if '=' in word)
            group = comparator.supply_group([words[1], words[3]])
            found[group].append((words[0].lower(), number(size['w']) * 1e6, number(size['l']) * 1e6))
    assert all(found.values()), f'{SCHEMATIC} lacks a stage tail on VB'
    return found


def on_window(period):
    """The second half of the last EVAL, where the auto-zero loops have settled and the tails conduct."""
    times = phases()
    start = (CONVERSIONS - 1) * period
    return start + (times['t_eval'] + times['t_sample']) / 2, start + times['t_sample']


def on_averages(period):
    """Each stage's tail current and tail node over the on window, for the split deck.

    The tail devices' own drain current is taken, because the loads also carry the shield's displacement current
    through CA and the auto-zero switches while INP moves.
    """
    low, high = on_window(period)
    window = f'from={low:.4e} to={high:.4e}'
    lines, expect = [], []
    for stage, devices in tails().items():
        lines += [f'  meas tran on_{name} avg @n.x1.{name}.nsg13_hv_nmos[ids] {window}' for name, _, _ in devices]
        lines.append(f'  let on_{stage}_ua = 1e6 * (' + ' + '.join(f'on_{name}' for name, _, _ in devices) + ')')
        expect.append(f'on_{stage}_ua')
    lines += [f'  meas tran node_{node} avg v(x1.{node}) {window}' for node in TAIL_NODES.values()]
    lines.append('  print ' + ' '.join(expect))
    return '\n'.join(lines), expect + [f'node_{node}' for node in TAIL_NODES.values()]


@pytest.fixture(scope='module')
def split(tmp_path_factory):
    """The split run, with each tail device's average drain current and each stage's on current beside the groups."""
    require_tools()
    folder = tmp_path_factory.mktemp('split')
    netlist = folder / 'split.spice'
    netlist.write_text(characterise.split_supply(SCHEMATIC.read_text()))
    names = [name for devices in tails().values() for name, _, _ in devices]
    text = characterise.split_deck(DECK.read_text())
    assert f'.csparam conversions={CONVERSIONS}' in text, f'{DECK} no longer runs {CONVERSIONS} conversions'
    text = text.replace('.control', '.save all ' + ' '.join(f'@n.x1.{name}.nsg13_hv_nmos[ids]' for name in names)
                        + '\n\n.control', 1)
    averages = [f'  meas tran tail_{name} avg @n.x1.{name}.nsg13_hv_nmos[ids] from=$&from to=$&t_end'
                for name in names]
    on, expect = on_averages(phases()['t_period'])
    text = after_each(text, AVERAGE, '\n'.join(averages + [on]))
    expect += [f'tail_{name}' for name in names]
    return spice.run(text, 'tt', POINT, [netlist], workdir=folder, expect=characterise.SPLIT_FIGURES + tuple(expect))


def test_groups_add_up_to_the_total(split):
    groups = sum(split[name] for name in characterise.SPLIT_FIGURES[1:])
    assert groups == pytest.approx(split['icomp_ua'], rel=0.01)


@pytest.mark.parametrize('stage', ['stage1', 'stage2'])
def test_stage_group_is_its_tail(split, stage):
    # the loads carry exactly the tail's current; the auto-zero switches' wells add only displacement current
    tail = sum(split[f'tail_{name}'] for name, _, _ in tails()[stage]) * 1e6
    assert split[f'split_{stage}_ua'] == pytest.approx(tail, rel=0.02)


def mirrored(folder, stage, drain):
    """DC current of a stage's tail devices on the pixel's bias unit, with their drains held at drain.

    A tail whose source is no ground keeps the switch between that source and ground, turned on.
    """
    names = {name for name, _, _ in tails()[stage]}
    lines = [line.split() for line in SCHEMATIC.read_text().splitlines() if line.split()[:1]]
    devices = [words for words in lines if words[0].lower() in names]
    sources = {words[3] for words in devices} - {'GND'}
    switches = [words for words in lines if words[0].upper().startswith('X') and words[0].lower() not in names
                and {words[1], words[3]} & sources]
    lines = ['tail current of one stage at its own drain voltage', 'Vbias vbias 0 {vdd}', *BIAS,
             f'Vtail tail 0 {drain}', 'Von on 0 {vdd}']
    lines += [' '.join([words[0], 'tail', 'vb', 'source' if sources else '0', '0', *words[5:]]) for words in devices]
    lines += [' '.join([words[0], 'source', 'on', '0', '0', *words[5:]]) for words in switches]
    lines += ['.control', 'op', 'let mirrored_ua = -1e6 * i(vtail)', 'print mirrored_ua', '.endc', '.end']
    return spice.run('\n'.join(lines) + '\n', 'tt', {}, [], workdir=folder, expect=['mirrored_ua'])['mirrored_ua']


def test_bench_biases_as_the_pixel():
    lines = DECK.read_text().splitlines()
    assert all(line in lines for line in BIAS), 'the bench no longer biases VB as the pixel does'


@pytest.mark.parametrize('stage', ['stage1', 'stage2'])
def test_stage_draws_its_mirrored_tail_current(split, tmp_path, stage):
    # the hv NMOS carries more current per um at 0.6 and 1.2 um than the 2 um bias unit, and the tail sits at
    # about twice the diode's drain voltage, so the mirror is simulated rather than taken from the width ratio
    expected = mirrored(tmp_path, stage, split[f'node_{TAIL_NODES[stage].lower()}'])
    assert split[f'on_{stage}_ua'] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize('stage', ['stage1', 'stage2'])
def test_stage_stops_between_decision_and_eval(split, stage):
    assert split[f'split_{stage}_ua'] < 0.8 * split[f'on_{stage}_ua']


def half_rate(folder):
    """The split bench at 20 MHz: the period doubled, every edge where it was in the period."""
    text = PHASES.read_text()
    assert 't_period=25n' in text, f'{PHASES} no longer has t_period=25n'
    text = text.replace('t_period=25n', 't_period=50n')
    phases_path = folder / 'phases.sp'
    phases_path.write_text(text)
    deck = characterise.split_deck(DECK.read_text())
    assert '$ROOT/benches/phases.sp' in deck, 'the bench no longer includes the phases'
    return deck.replace('$ROOT/benches/phases.sp', str(phases_path))


@pytest.fixture(scope='module')
def half(tmp_path_factory):
    """The split run at 20 MHz, with each stage's on current beside the groups."""
    require_tools()
    folder = tmp_path_factory.mktemp('half')
    netlist = folder / 'split.spice'
    netlist.write_text(characterise.split_supply(SCHEMATIC.read_text()))
    names = [name for devices in tails().values() for name, _, _ in devices]
    on, expect = on_averages(2 * phases()['t_period'])
    text = half_rate(folder).replace('.control', '.save all ' + ' '.join(
        f'@n.x1.{name}.nsg13_hv_nmos[ids]' for name in names) + '\n\n.control', 1)
    text = after_each(text, AVERAGE, on)
    return spice.run(text, 'tt', POINT, [netlist], workdir=folder / 'run',
                     expect=characterise.SPLIT_FIGURES + tuple(expect))


@pytest.mark.parametrize('group', ['latch', 'output', 'drivers'])
def test_switched_groups_halve_at_half_the_rate(split, half, group):
    # the latch, the output and the drivers draw their charge once a period
    assert half[f'split_{group}_ua'] == pytest.approx(split[f'split_{group}_ua'] / 2, rel=0.05)


@pytest.mark.parametrize('stage', ['stage1', 'stage2'])
def test_tails_stop_for_the_same_time_each_period(split, half, stage):
    # the tails stop from the decision to the end of the strobe in every period, so what they do not draw halves
    # at 20 MHz, and they carry the same current while they conduct
    assert half[f'on_{stage}_ua'] == pytest.approx(split[f'on_{stage}_ua'], rel=0.02)
    stopped = split[f'on_{stage}_ua'] - split[f'split_{stage}_ua']
    assert half[f'on_{stage}_ua'] - half[f'split_{stage}_ua'] == pytest.approx(stopped / 2, rel=0.1)


def signs_source(text, signs):
    """The bench with the input's sign given conversion by conversion."""
    times = phases()
    period, start, edge = times['t_period'], times['t_pre'], times['t_edge']
    points = [f'0 {{{signs[0]}*v_in/2}}']
    for k in range(1, len(signs)):
        points += [f'{k * period + start - edge / 2:.4e} {{{signs[k - 1]}*v_in/2}}',
                   f'{k * period + start + edge / 2:.4e} {{{signs[k]}*v_in/2}}']
    lines = text.splitlines()
    for prefix in SIGN_SOURCES:
        index = next((k for k, line in enumerate(lines) if line.startswith(prefix)), None)
        assert index is not None, f'the bench no longer has {prefix!r}'
        lines[index] = f'{prefix} PWL({" ".join(points)})'
    return '\n'.join(lines) + '\n'


def run(folder, text, case=None):
    require_tools()
    folder.mkdir(parents=True)
    includes = [core_netlist(folder), CASES / case] if case else [SCHEMATIC]
    return spice.run(text, 'tt', POINT, includes, workdir=folder, expect=['icomp_ua'])


def test_one_wrong_decision_gives_no_value(tmp_path):
    # the fourth conversion repeats the third one's sign, which the bench reads as a wrong decision
    text = signs_source(DECK.read_text(), [1, -1, 1, 1, 1])
    with pytest.raises(spice.SpiceError, match=r'(?s)printed icomp_ua.*supply: 1(\.0+(e\+0+)?)? wrong'):
        run(tmp_path / 'run', text)


def test_wrong_decisions_give_no_value(tmp_path):
    with pytest.raises(spice.SpiceError, match=r'(?s)printed icomp_ua.*supply: 5(\.0+(e\+0+)?)? wrong'):
        run(tmp_path / 'run', DECK.read_text(), case='swapped_inputs.spice')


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


def test_group_outside_the_list_fails():
    with pytest.raises(spice.SpiceError, match='no supply group'):
        characterise.split_supply(SCHEMATIC.read_text(), group=lambda nets: 'preamp')


def test_split_puts_each_group_behind_its_source():
    text = characterise.split_supply(SCHEMATIC.read_text())
    assert re.search(r'^XPD1A DA1 DA1 VDD_stage1 VDD_stage1 sg13_hv_pmos', text, re.M)
    assert re.search(r'^XPX2B DB2 DA2 VDD_stage2 VDD_stage2 sg13_hv_pmos', text, re.M)
    assert re.search(r'^XLR1 Q1 STROBE VDD_latch VDD_latch ', text, re.M)
    assert re.search(r'^XIP1 S1 Q1 VDD_output VDD_output ', text, re.M)
    assert re.search(r'^XDSAP SD_A SHARE_N VDD_drivers VDD_drivers ', text, re.M)
    assert re.search(r'^XDTBP SDN_B SHARE VDD_drivers VDD_drivers ', text, re.M)
    assert re.search(r'^XPES EP S1 VDD_output VDD_output ', text, re.M)
    for name in characterise.SUPPLY_GROUPS:
        assert f'Vsplit_{name} VDD VDD_{name} 0' in text


@pytest.mark.parametrize('nets, group', [
    (['DA1', 'VDD'], 'stage1'),
    (['VDD', 't1'], 'stage1'),
    (['T1S', 'GND'], 'stage1'),
    (['GND', 't2s'], 'stage2'),
    (['DB2', 'VDD'], 'stage2'),
    (['VDD', 'T2'], 'stage2'),
    (['q1', 'VDD'], 'latch'),
    (['VDD', 'P2'], 'latch'),
    (['SD_A', 'VDD'], 'drivers'),
    (['VDD', 'sdn_b'], 'drivers'),
    (['S1', 'VDD'], 'output'),
    (['OUT', 'x1'], 'output'),
    (['EN', 'EP'], 'output'),
])
def test_group_follows_the_channel_nets(nets, group):
    assert comparator.supply_group(nets) == group


def test_split_is_printed_at_every_corner(monkeypatch, capsys):
    def split(corner, netlist):
        return {name: 10.0 * index + characterise.CORNERS.index(corner)
                for index, name in enumerate(characterise.SPLIT_FIGURES)}

    monkeypatch.setattr(characterise, 'supply_split', split)
    characterise.main(['characterise', 'supply', str(SCHEMATIC)])
    head, *rows = capsys.readouterr().out.splitlines()
    assert head.split() == ['corner', *characterise.SPLIT_FIGURES]
    assert [row.split() for row in rows] == [
        [corner, *(f'{10.0 * index + number:.2f}' for index in range(len(characterise.SPLIT_FIGURES)))]
        for number, corner in enumerate(characterise.CORNERS)]
