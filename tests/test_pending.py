import pathlib

import pytest

pytest_plugins = ['pytester']

CONFTEST = pathlib.Path(__file__).with_name('conftest.py')

SAMPLE = '''
import pytest


def test_broken():
    assert 1 == 2


def test_fine():
    assert True


@pytest.mark.parametrize('value', [1, 2])
def test_value(value):
    assert value == 1
'''


@pytest.fixture
def project(pytester, monkeypatch):
    pytester.makeini('[pytest]\n')
    pytester.makeconftest(CONFTEST.read_text())
    pytester.mkdir('tests')
    pytester.path.joinpath('tests', 'test_sample.py').write_text(SAMPLE)
    monkeypatch.setenv('PROXEL_PENDING', 'pending.txt')
    return pytester


def pend(pytester, *rows):
    pytester.path.joinpath('pending.txt').write_text(''.join(row + '\n' for row in rows))


def test_listed_failure_is_expected(project):
    pend(project, 'miss:tests/test_sample.py::test_broken   arithmetic is off')

    result = project.runpytest('tests')
    result.assert_outcomes(passed=2, failed=1, xfailed=1)
    result.stdout.fnmatch_lines(['*test_value?2?*'])


def test_listed_pass_fails(project):
    pend(project,
         'miss:tests/test_sample.py::test_broken   arithmetic is off',
         'miss:tests/test_sample.py::test_fine     not expected to pass')

    result = project.runpytest('tests')
    result.assert_outcomes(passed=1, failed=2, xfailed=1)
    result.stdout.fnmatch_lines(['*XPASS(strict)*not expected to pass*'])


def test_unlisted_failure_fails(project):
    pend(project, 'miss:tests/test_sample.py::test_broken   arithmetic is off')

    result = project.runpytest('tests')
    assert result.ret == pytest.ExitCode.TESTS_FAILED
    result.stdout.fnmatch_lines(['FAILED tests/test_sample.py::test_value?2?*'])


def test_parametrised_id(project):
    pend(project,
         'miss:tests/test_sample.py::test_broken     arithmetic is off',
         'miss:tests/test_sample.py::test_value[2]   two is not one')

    result = project.runpytest('tests')
    result.assert_outcomes(passed=2, xfailed=2)
    assert result.ret == pytest.ExitCode.OK


def test_row_naming_no_test(project):
    pend(project,
         'miss:tests/test_sample.py::test_broken   arithmetic is off',
         'miss:tests/test_sample.py::test_gone     renamed since')

    result = project.runpytest('tests')
    assert result.ret == pytest.ExitCode.USAGE_ERROR
    result.stderr.fnmatch_lines(['*names no collected test*test_gone*'])


def test_row_naming_missing_file(project):
    pend(project, 'miss:tests/test_nowhere.py::test_broken   file was removed')

    result = project.runpytest('tests')
    assert result.ret == pytest.ExitCode.USAGE_ERROR
    result.stderr.fnmatch_lines(['*names no collected test*test_nowhere*'])


def test_other_rows_are_ignored(project):
    pend(project,
         '# comment',
         '',
         'pixel:drc   a signoff row',
         'miss:tests/test_sample.py::test_broken   arithmetic is off',
         'miss:tests/test_sample.py::test_value    both values')

    result = project.runpytest('tests')
    result.assert_outcomes(passed=1, failed=1, xfailed=2)


def test_single_node_run_skips_other_rows(project):
    pend(project,
         'miss:tests/test_sample.py::test_broken   arithmetic is off',
         'miss:tests/test_sample.py::test_gone     renamed since')

    result = project.runpytest('tests/test_sample.py::test_fine')
    result.assert_outcomes(passed=1)


def test_pending_found_from_rootdir(project, monkeypatch):
    monkeypatch.delenv('PROXEL_PENDING')
    project.mkdir('signoff')
    project.path.joinpath('signoff', 'pending').write_text(
        'miss:tests/test_sample.py::test_broken   arithmetic is off\n')
    project.mkdir('elsewhere')
    monkeypatch.chdir(project.path / 'elsewhere')

    result = project.runpytest(str(project.path / 'tests'))
    result.assert_outcomes(passed=2, failed=1, xfailed=1)
