import functools
import os
import pathlib
import sys
import tempfile

import klayout.db as db

LIBRARY_NAME = 'SG13_dev'
DEFAULT_KIT = 'ihp-sg13g2'


class PdkError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get('PDK_ROOT')
    if not root:
        raise PdkError('PDK_ROOT is not set. Point it at the folder that holds the kits, such as /opt/pdk.')

    kit = os.environ.get('PDK') or DEFAULT_KIT
    path = pathlib.Path(root) / kit
    if not path.is_dir():
        raise PdkError(f'kit {kit} is not installed: {path} does not exist')
    return path


def _kit_file(*parts):
    path = kit_root().joinpath(*parts)
    if not path.exists():
        raise PdkError(f'the kit has no {path}')
    return path


def _import_pycells(python):
    saved_stdin = sys.stdin
    saved_tempdir = tempfile.tempdir

    # the preprocessor writes fixed file names into the temporary folder and
    # deletes them again, so two processes loading at once would collide
    with tempfile.TemporaryDirectory(prefix='proxel-pdk-') as scratch:
        tempfile.tempdir = scratch

        # the kit reads its own sources in the encoding of sys.stdin, which
        # fails when the process has no standard input
        sys.stdin = open(os.devnull, encoding='utf-8')

        try:
            import sg13g2_pycell_lib  # noqa: F401
        except (ImportError, SystemExit) as error:
            raise PdkError(f'could not load the PCells from {python}: {error}') from error
        finally:
            sys.stdin.close()
            sys.stdin = saved_stdin
            tempfile.tempdir = saved_tempdir


@functools.cache
def library():
    python = kit_root() / 'libs.tech' / 'klayout' / 'python'
    api = python / 'pycell4klayout-api' / 'source' / 'python'
    for folder in (python, api):
        if not folder.is_dir():
            raise PdkError(f'the kit has no KLayout python folder {folder}')

    for folder in (api, python):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    _import_pycells(python)

    found = db.Library.library_by_name(LIBRARY_NAME)
    if found is None:
        raise PdkError(f'library {LIBRARY_NAME} was not registered by {python / "sg13g2_pycell_lib"}')
    return found


def pcell(layout, name, **params):
    found = library()
    if name not in found.layout().pcell_names():
        raise PdkError(f'{LIBRARY_NAME} has no PCell {name}')

    # klayout ignores unknown parameter names and draws the default device
    declared = {p.name for p in found.layout().pcell_declaration(name).get_parameters()}
    unknown = sorted(set(params) - declared)
    if unknown:
        raise PdkError(f'PCell {name} has no parameter {", ".join(unknown)}')

    cell = layout.create_cell(name, LIBRARY_NAME, params)
    if cell is None:
        raise PdkError(f'{LIBRARY_NAME} could not make {name} from {params}')
    return cell


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = 'sg13g2'
    return layout


def model_dir():
    return _kit_file('libs.tech', 'ngspice', 'models')


def spiceinit():
    return _kit_file('libs.tech', 'ngspice', '.spiceinit')
