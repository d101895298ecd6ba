import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import tempfile
import tomllib

from proxel import pdk

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = ROOT / 'signoff' / 'pixel.limits.toml'
CONFIG = ROOT / 'signoff' / 'pixel.toml'


class SpiceError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = 'typ'
    cap: str = 'typ'

    def header(self):
        return [
            f'.lib cornerMOShv.lib mos_{self.process}',
            f'.lib cornerRES.lib res_{self.res}',
            f'.lib cornerCAP.lib cap_{self.cap}',
            f'.temp {self.temp}',
            f'.param vdd={self.vdd}',
        ]


def _corners(path):
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f'cannot read the corners from {path}: {error}') from error
    found = {}
    for entry in table.get('corner', []):
        found[entry['name']] = Corner(entry['name'], entry['process'], float(entry['vdd']), float(entry['temp']),
                                      entry.get('res', 'typ'), entry.get('cap', 'typ'))
    if not found:
        raise SpiceError(f'{path} lists no corner')
    return found


CORNERS = _corners(SPEC)


def _options(path):
    """The sign-off's [spice] options, so that a project run converges as the sign-off's runs do."""
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f'cannot read the simulator options from {path}: {error}') from error
    return table.get('spice', {}).get('options', '')


OPTIONS = _options(CONFIG)

# the log lines that make a run worthless, on top of failed measures
ERRORS = re.compile(
    r'^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|no such command|'
    r'is not a valid .* line, ignored|Undefined parameter|Unable to open|Could not find|cannot open|'
    r'^Too (few|many) parameters for subcircuit|^Warning from checkvalid|^Warning: (upper|lower) limit|'
    r'^Warning ?: IC on non-existent node')
FAILED_MEASURE = re.compile(r'^\s*(?:Error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)', re.I)
FIGURE = re.compile(r'^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$')
INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.I | re.M)
NUMBER = re.compile(r'([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk]?)', re.I)
SCALE = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3, 'meg': 1e6, '': 1.0}


def number(word):
    """A SPICE number with an optional scale suffix, such as 0.34p or 1meg."""
    match = NUMBER.fullmatch(word.strip())
    if not match:
        raise SpiceError(f'{word!r} is no number')
    return float(match[1]) * SCALE[match[2].lower()]


def _deck_text(deck):
    if isinstance(deck, pathlib.Path) or '\n' not in deck:
        path = pathlib.Path(deck)
        if not path.is_file():
            raise SpiceError(f'no deck at {path}')
        return path.read_text()
    return deck


def _included(text):
    """The texts of the files that a deck includes by absolute path."""
    texts = []
    for match in INCLUDE.finditer(text):
        path = pathlib.Path(match[1])
        if not path.is_absolute():
            continue
        if not path.is_file():
            raise SpiceError(f'no included file at {path}')
        texts.append(path.read_text())
        # ngspice reads an included file as it stands
        if '$ROOT' in texts[-1]:
            raise SpiceError(f'{path} uses $ROOT, which only a deck may')
    return texts


def compose(deck, corner='tt', params=None, includes=()):
    # a Corner of its own serves the crossings of the specification's ranges, which name no corner
    if not isinstance(corner, Corner):
        if corner not in CORNERS:
            raise SpiceError(f'unknown corner {corner!r}; the spec names {", ".join(CORNERS)}')
        corner = CORNERS[corner]
    text = _deck_text(deck)
    params = dict(params or {})
    title, _, body = text.partition('\n')
    if not title.strip() or not body.strip():
        raise SpiceError('the deck needs a title line and a body')
    body = body.replace('$ROOT', str(ROOT))
    included = _included(body)

    # a deck's own .param of a supplied name would win, being later
    supplied = ['vdd', *params]
    for name in supplied:
        for part in (body, *included):
            if re.search(rf'(?im)^\.param\b.*\b{re.escape(name)}\s*=', part):
                raise SpiceError(f'the deck sets its own {name}, which the runner supplies')

    lines = [title, *corner.header()]
    if OPTIONS:
        lines.append(f'.options {OPTIONS}')
    lines += [f'.param {name}={value}' for name, value in params.items()]
    for path in includes:
        path = pathlib.Path(path).resolve()
        if not path.is_file():
            raise SpiceError(f'no netlist at {path}')
        lines.append(f'.include "{path}"')
    return '\n'.join(lines) + '\n' + body.rstrip('\n') + '\n'


def _spiceinit(folder):
    try:
        source = pdk.spiceinit()
    except pdk.PdkError as error:
        raise SpiceError(str(error)) from error
    extra = ['set num_threads=1', 'set numdgt=10', 'set norefvalue']
    (folder / '.spiceinit').write_text(source.read_text().rstrip('\n') + '\n' + '\n'.join(extra) + '\n')


def _tail(log, count=25):
    return '\n'.join(log.splitlines()[-count:])


def parse(log, expect=()):
    errors, failed, figures = [], [], {}
    for line in log.splitlines():
        if match := FAILED_MEASURE.match(line):
            failed.append(match[1] or match[2])
            continue
        if ERRORS.search(line):
            errors.append(line.strip())
            continue
        match = FIGURE.match(line)
        if not match or match[3].strip() == 'bytes.':
            continue
        name, word = match[1].lower(), match[2]
        if word == 'failed':
            failed.append(name)
            continue
        try:
            value = float(word)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            errors.append(f'unreadable figure: {line.strip()}')
            continue
        figures[name] = value
    if errors:
        raise SpiceError(f'ngspice reported: {errors[0]}\n{_tail(log)}')
    if failed:
        raise SpiceError(f'measure {", ".join(dict.fromkeys(failed))} failed\n{_tail(log)}')
    missing = [name for name in expect if name.lower() not in figures]
    if missing or not figures:
        what = ', '.join(missing) if missing else 'no figure'
        raise SpiceError(f'the deck printed {what}\n{_tail(log)}')
    return figures


def run(deck_path_or_text, corner='tt', params=None, includes=(), workdir=None, timeout_count=None, expect=()):
    ngspice = shutil.which('ngspice')
    if not ngspice:
        raise SpiceError('ngspice is not on the PATH')
    text = compose(deck_path_or_text, corner, params, includes)

    if workdir is None:
        folder = pathlib.Path(tempfile.mkdtemp(prefix='spice-'))
    else:
        folder = pathlib.Path(workdir)
        folder.mkdir(parents=True, exist_ok=True)
    _spiceinit(folder)
    (folder / 'deck.sp').write_text(text)

    environment = os.environ | {'PDK': pdk.kit_root().name, 'OMP_NUM_THREADS': '1'}
    # without line buffering a message on stderr can land inside a printed number
    command = [ngspice, '-b', 'deck.sp']
    if stdbuf := shutil.which('stdbuf'):
        command = [stdbuf, '-oL', *command]
    lines = []
    with subprocess.Popen(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors='replace') as process:
        for line in process.stdout:
            lines.append(line)
            if timeout_count is not None and len(lines) > timeout_count:
                process.kill()
                break
        code = process.wait()
    log = ''.join(lines)
    (folder / 'run.log').write_text(log)

    if timeout_count is not None and len(lines) > timeout_count:
        raise SpiceError(f'stopped after {timeout_count} lines of log in {folder}\n{_tail(log)}')
    if code != 0:
        raise SpiceError(f'ngspice exited with {code} in {folder}\n{_tail(log)}')
    return parse(log, expect)
