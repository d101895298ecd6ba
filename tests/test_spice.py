"""The ngspice runner: composing a deck and reading what ngspice printed."""

import pytest

from proxel import spice

DECK = 'title line\nR1 a 0 1k\n.end\n'
PHASES = spice.ROOT / 'benches' / 'phases.sp'
ROOTED = '''phases from the project
.include "$ROOT/benches/phases.sp"
R1 share 0 1k
.control
tran 50p 13n
meas tran share_high find v(share) at=12n
meas tran share_low find v(share) at=13n
.endc
.end
'''


def test_corner_header_and_parameters():
    text = spice.compose(DECK, 'ss_hot', {'vcm': 1.2})
    lines = text.splitlines()
    assert lines[0] == 'title line'
    assert '.lib cornerMOShv.lib mos_ss' in lines
    assert '.param vdd=3.135' in lines
    assert '.param vcm=1.2' in lines
    assert '.temp 85.0' in lines


def test_signoff_options_are_applied():
    assert spice.OPTIONS, 'signoff/pixel.toml sets no simulator options'
    assert f'.options {spice.OPTIONS}' in spice.compose(DECK, 'tt').splitlines()


def test_unreadable_configuration_fails(tmp_path):
    garbled = tmp_path / 'pixel.toml'
    garbled.write_text('[spice\noptions = "rshunt=1e12"\n')
    with pytest.raises(spice.SpiceError, match='simulator options'):
        spice._options(garbled)
    with pytest.raises(spice.SpiceError, match='simulator options'):
        spice._options(tmp_path / 'absent.toml')


def test_corner_of_its_own():
    crossing = spice.Corner('crossing', 'ss', 3.135, 85, res='wcs', cap='bcs')
    lines = spice.compose(DECK, crossing).splitlines()
    assert '.lib cornerMOShv.lib mos_ss' in lines
    assert '.lib cornerRES.lib res_wcs' in lines
    assert '.lib cornerCAP.lib cap_bcs' in lines
    assert '.temp 85' in lines


def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError, match='unknown corner'):
        spice.compose(DECK, 'nokit_tt')


def test_deck_that_sets_a_supplied_parameter_fails():
    with pytest.raises(spice.SpiceError, match='vdd'):
        spice.compose('title\n.param vdd=1.8\n.end\n', 'tt')


def test_deck_without_a_body_fails():
    with pytest.raises(spice.SpiceError, match='title line'):
        spice.compose('only a title\n', 'tt')


def test_missing_include_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match='no netlist'):
        spice.compose(DECK, 'tt', includes=[tmp_path / 'absent.spice'])


def test_figures_are_read():
    assert spice.parse('offset_mv = -1.25\nresolve_ns = 5.0e-01\n') == {'offset_mv': -1.25, 'resolve_ns': 0.5}


def test_expected_figure_missing_fails():
    with pytest.raises(spice.SpiceError, match='resolve_ns'):
        spice.parse('offset_mv = 1\n', expect=['resolve_ns'])


def test_no_figure_at_all_fails():
    with pytest.raises(spice.SpiceError, match='no figure'):
        spice.parse('Note: nothing printed\n')


def test_unreadable_number_fails():
    with pytest.raises(spice.SpiceError, match='unreadable'):
        spice.parse('offset_mv = 1.2.3\n')


def test_failed_measure_fails():
    log = ('Error: measure  resolve_t  trig(TARG) : out of interval\n'
           ' meas tran resolve_t trig v(strobe) val=1.65 rise=2 targ v(out) val=1.65 rise=1 failed!\n'
           'offset_mv = 1\n')
    with pytest.raises(spice.SpiceError, match='resolve_t'):
        spice.parse(log)


def test_simulator_error_fails():
    with pytest.raises(spice.SpiceError, match='Timestep too small'):
        spice.parse('doAnalyses: TRAN:  Timestep too small\noffset_mv = 1\n')


def test_line_count_limit_stops_a_run(tmp_path):
    deck = 'loop\n.control\nrepeat 100000\necho looping\nend\n.endc\n.end\n'
    with pytest.raises(spice.SpiceError, match='stopped after 50 lines'):
        spice.run(deck, 'tt', workdir=tmp_path, timeout_count=50)


def test_deck_with_a_root_include_runs(tmp_path):
    figures = spice.run(ROOTED, 'tt', workdir=tmp_path, expect=['share_high', 'share_low'])
    assert figures['share_high'] == pytest.approx(spice.CORNERS['tt'].vdd)
    assert figures['share_low'] == pytest.approx(0, abs=1e-6)
    assert f'.include "{PHASES}"' in (tmp_path / 'deck.sp').read_text()


def test_missing_root_include_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match='no included file'):
        spice.run(ROOTED.replace('phases.sp', 'absent.sp'), 'tt', workdir=tmp_path)


def test_included_file_that_sets_a_supplied_parameter_fails(tmp_path):
    included = tmp_path / 'sets_vcm.sp'
    included.write_text('.param vcm=1.0\n')
    deck = f'title\n.include "{included}"\n.end\n'
    with pytest.raises(spice.SpiceError, match='vcm'):
        spice.compose(deck, 'tt', {'vcm': 1.2})
    assert spice.compose(deck, 'tt', {'vdiff': 0.005})


def test_included_file_with_root_fails(tmp_path):
    included = tmp_path / 'nested.sp'
    included.write_text('.include "$ROOT/benches/phases.sp"\n')
    with pytest.raises(spice.SpiceError, match=r'\$ROOT'):
        spice.compose(f'title\n.include "{included}"\n.end\n', 'tt')


@pytest.mark.parametrize('word, expected', [('0.34p', 0.34e-12), ('1meg', 1e6), ('10F', 10e-15), ('2.68u', 2.68e-6),
                                            ('-5e-3', -5e-3), ('.5n', 0.5e-9), ('12', 12.0)])
def test_number_reads_scale_suffixes(word, expected):
    assert spice.number(word) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize('word', ['tenf', '1.2.3', '', '3x', 'p'])
def test_garbled_number_fails(word):
    with pytest.raises(spice.SpiceError, match='is no number'):
        spice.number(word)
