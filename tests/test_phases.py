"""The phase file simulated: a 25 ns period, the phases in order and the strobe 6 ns after the sampling instant."""

import pytest

from benchkit import PHASES, require_tools
from proxel import phases

STROBE = '.param t_strobe=18.5n t_strobe_end=28.15n'
PERIOD = '.param t_period=25n t_edge=50p'


def edited(folder, old, new):
    text = PHASES.read_text()
    assert old in text, f'{PHASES} no longer has {old!r}'
    path = folder / 'phases.sp'
    path.write_text(text.replace(old, new))
    return path


@pytest.fixture(scope='module')
def edges(tmp_path_factory):
    require_tools()
    return phases.edges(workdir=tmp_path_factory.mktemp('phases'))


def test_phase_file_passes(edges):
    assert phases.problems(edges) == []


def test_phase_file_edges(edges):
    expected = {'pre_start': 0.5, 'pre_end': 3.0, 'eval': 3.25, 'sample': 12.5, 'strobe': 18.5, 'strobe_end': 28.15,
                'pre_next': 25.5}
    assert {name: round(edges[name] * 1e9, 3) for name in expected} == expected


def test_strobe_before_the_sampling_instant_fails(tmp_path):
    path = edited(tmp_path, STROBE, '.param t_strobe=10n t_strobe_end=19.65n')
    with pytest.raises(phases.PhaseError, match='sample at 12.500 ns is not before strobe at 10.000 ns'):
        phases.check(path, workdir=tmp_path / 'run')


def test_period_of_80_mhz_fails(tmp_path):
    text = PHASES.read_text()
    path = edited(tmp_path, PERIOD, '.param t_period=12.5n t_edge=50p')
    assert path.read_text() != text
    with pytest.raises(phases.PhaseError, match='repeats every 12.500 ns, not 25 ns'):
        phases.check(path, workdir=tmp_path / 'run')


@pytest.mark.parametrize('strobe, fails', [('18.515n', True), ('18.505n', False), ('18.485n', True)])
def test_hold_window_just_past_its_slack(tmp_path, strobe, fails):
    path = edited(tmp_path, STROBE, f'.param t_strobe={strobe} t_strobe_end=28.15n')
    found = phases.problems(phases.edges(path, workdir=tmp_path / 'run'))
    assert any('after the sampling instant' in problem for problem in found) == fails


def test_strobe_into_the_next_eval_fails(tmp_path):
    path = edited(tmp_path, STROBE, '.param t_strobe=18.5n t_strobe_end=28.4n')
    with pytest.raises(phases.PhaseError, match='STROBE ends at 28.400 ns'):
        phases.check(path, workdir=tmp_path / 'run')


@pytest.mark.parametrize('first, second', [('eval', 'sample'), ('sample', 'eval')])
def test_order_is_checked_both_ways(edges, first, second):
    # the two edges swapped, and then put back as they were
    times = dict(edges)
    times[first], times[second] = edges[second], edges[first]
    assert any('is not before' in problem for problem in phases.problems(times))
    times[first], times[second] = edges[first], edges[second]
    assert phases.problems(times) == []


def test_share_n_apart_from_share_fails(edges):
    times = dict(edges, sample_n=edges['sample'] + 100e-12)
    assert phases.problems(times) == ['SHARE_N does not switch with its partner at 12.500 ns']


def test_missing_phase_file_fails(tmp_path):
    with pytest.raises(phases.PhaseError, match='no phase file'):
        phases.check(tmp_path / 'absent.sp')


def test_phase_file_without_its_strobe_fails(tmp_path):
    text = PHASES.read_text()
    path = tmp_path / 'phases.sp'
    path.write_text('\n'.join(line for line in text.splitlines() if not line.startswith('Vstrobe')) + '\n')
    with pytest.raises(phases.PhaseError, match='does not simulate'):
        phases.check(path, workdir=tmp_path / 'run')
