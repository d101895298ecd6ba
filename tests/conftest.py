import os

import pytest

MISS = 'miss:'


def _pending_path(config):
    override = os.environ.get('PROXEL_PENDING')
    if override:
        return config.rootpath / override
    return config.rootpath / 'signoff' / 'pending'


def _known_misses(config):
    path = _pending_path(config)
    if not path.is_file():
        return {}

    misses = {}
    for line in path.read_text().splitlines():
        fields = line.split(None, 1)
        if not fields or not fields[0].startswith(MISS):
            continue
        reason = fields[1].strip() if len(fields) > 1 else 'listed in signoff/pending'
        misses[fields[0][len(MISS):]] = reason
    return misses


def _names(nodeid, target):
    return nodeid == target or nodeid.split('[', 1)[0] == target


def _whole_paths(config):
    invoked = config.invocation_params.dir
    return [(invoked / arg).resolve() for arg in config.args if '::' not in arg]


def _in_scope(config, target):
    # a row is held to account only when its file was asked for whole, so that
    # running one file or one test does not fail on rows for the others
    path = (config.rootpath / target.split('::', 1)[0]).resolve()
    if not path.exists():
        return True
    return any(path == whole or whole in path.parents for whole in _whole_paths(config))


@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(session, config, items):
    misses = _known_misses(config)
    if not misses:
        return

    matched = set()
    for item in items:
        for target, reason in misses.items():
            if _names(item.nodeid, target):
                item.add_marker(pytest.mark.xfail(reason=reason, strict=True))
                matched.add(target)

    # collection errors fail the session anyway and would hide their tests
    if session.testsfailed:
        return

    stale = [target for target in misses if target not in matched and _in_scope(config, target)]
    if stale:
        rows = ', '.join(MISS + target for target in stale)
        raise pytest.UsageError(f'{_pending_path(config)} names no collected test: {rows}')
