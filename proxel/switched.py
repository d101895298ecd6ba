"""Hand sum of the charge that the comparator's switching nets draw from VDD in a conversion."""

import math
import re
import sys
from pathlib import Path

from proxel import spice

EPSILON0 = 8.854e-12

# kit model constants, typical, from sg13g2_moshv_parm.lib: oxide, overlap length, zero-bias junctions
MODELS = {
    'sg13_hv_nmos': {'tox': 7.4256e-9, 'lov': 6.3866e-8, 'cj': 8.5856e-4, 'cjsw': 2.4557e-11},
    'sg13_hv_pmos': {'tox': 6.945e-9, 'lov': 3.471e-8, 'cj': 8.095e-4, 'cjsw': 4.2583e-11},
}
EPSILON_OXIDE = 3.9

# full swings from VDD in a period, for an input whose sign turns every conversion. Each driver output rises
# and falls once; one of Q1 and Q2, of S1 and R1, and of OUT and OUTB swings; P1 and P2 both fall to
# ground while STROBE is high and are reset to VDD; LS is reset only to DA2 less a threshold, about 0.4 VDD.
# EN falls once the latch has decided and rises at its reset; EP, inside the NOR's PMOS stack, follows the
# side that decided
SWINGS = {
    'sd_a': 1, 'sd_b': 1, 'sdn_a': 1, 'sdn_b': 1,
    'q1': 0.5, 'q2': 0.5, 'p1': 1, 'p2': 1, 'ls': 0.4,
    's1': 0.5, 'r1': 0.5, 'out': 0.5, 'outb': 0.5, 'ps': 0.5, 'pr': 0.5,
    'en': 1, 'ep': 0.5,
}



class SwitchedError(RuntimeError):
    pass


def value(word):
    try:
        return spice.number(word)
    except spice.SpiceError as error:
        raise SwitchedError(str(error)) from None


def subcircuit(text, cell='comparator'):
    lines = text.splitlines()
    start = next((k for k, line in enumerate(lines) if re.match(rf'\.subckt\s+{cell}\s', line, re.I)), None)
    if start is None:
        raise SwitchedError(f'the netlist holds no subcircuit {cell}')
    end = next((k for k in range(start, len(lines)) if re.match(r'\.ends\b', lines[k], re.I)), None)
    if end is None:
        raise SwitchedError(f'the subcircuit {cell} has no .ends')
    return lines[start + 1:end]


def gate(model, width, length):
    oxide = EPSILON_OXIDE * EPSILON0 / model['tox']
    return oxide * width * (length + 2 * model['lov'])


def junction(model, area, perimeter):
    return model['cj'] * area + model['cjsw'] * perimeter


def capacitances(text, nets=SWINGS, cell='comparator'):
    """Wiring and device capacitance on each of nets, in farads, from the subcircuit's elements."""
    wiring = dict.fromkeys(nets, 0.0)
    devices = dict.fromkeys(nets, 0.0)
    seen = set()
    for line in subcircuit(text, cell):
        words = line.split()
        if not words or words[0].startswith('*'):
            continue
        if words[0].startswith('+'):
            raise SwitchedError(f'{cell}: continuation lines are not read')
        name = words[0].upper()
        if name.startswith('C'):
            if len(words) != 4:
                raise SwitchedError(f'{cell}: cannot read the capacitor {line.strip()!r}')
            for net in words[1:3]:
                if net.lower() in wiring:
                    wiring[net.lower()] += value(words[3])
                    seen.add(net.lower())
            continue
        if not name.startswith('X'):
            raise SwitchedError(f'{cell}: cannot read {line.strip()!r}')
        model_at = next((k for k, word in enumerate(words) if '=' in word), len(words)) - 1
        kind = words[model_at]
        if kind == 'cap_cmim':
            if any(net.lower() in nets for net in words[1:3]):
                raise SwitchedError(f'{cell}: a capacitor {words[0]} sits on a switching net')
            continue
        if kind not in MODELS:
            raise SwitchedError(f'{cell}: no capacitance for the device {line.strip()!r}')
        drain, gate_net, source = (net.lower() for net in words[1:4])
        seen.update({drain, gate_net, source} & set(nets))
        size = {key: value(word) for key, word in (item.split('=', 1) for item in words[model_at + 1:])
                if key in ('w', 'l', 'ad', 'as', 'pd', 'ps')}
        for key in ('w', 'l'):
            if key not in size:
                raise SwitchedError(f'{cell}: the device {words[0]} has no {key}')
        # the kit's w is the total over the fingers
        width = size['w']
        model = MODELS[kind]
        if gate_net in devices:
            devices[gate_net] += gate(model, width, size['l'])
        # a schematic device without diffusion sizes gets the kit's own default of 0.34 um by its width
        for net, area, perimeter in ((drain, 'ad', 'pd'), (source, 'as', 'ps')):
            if net in devices:
                devices[net] += junction(model, size.get(area, 0.34e-6 * width), size.get(perimeter, 2 * (0.34e-6 + width)))
    absent = [net for net in nets if net not in seen]
    if absent:
        raise SwitchedError(f'{cell}: no element reaches the switching nets {", ".join(absent)}')
    return wiring, devices


def hand_sum(text, vdd, frequency=40e6, swings=SWINGS):
    """Each net's wiring and device capacitance and its current C V f in uA, with the total."""
    wiring, devices = capacitances(text, swings)
    rows = []
    for net, swing in swings.items():
        current = (wiring[net] + devices[net]) * vdd * swing * frequency
        rows.append((net, wiring[net] * 1e15, devices[net] * 1e15, swing, current * 1e6))
    return rows, sum(row[-1] for row in rows)


def main(argv):
    if len(argv) < 2:
        raise SystemExit('usage: python -m proxel.switched NETLIST [CORNER]')
    path = Path(argv[1])
    if not path.is_file():
        raise SystemExit(f'no netlist at {path}')
    corner = spice.CORNERS[argv[2] if len(argv) > 2 else 'tt']
    rows, total = hand_sum(path.read_text(), corner.vdd)
    print(f'{"net":8} {"wiring (fF)":>12} {"devices (fF)":>13} {"swings":>7} {"C V f (uA)":>11}')
    for net, wiring, devices, swing, current in rows:
        print(f'{net:8} {wiring:12.2f} {devices:13.2f} {swing:7.2f} {current:11.2f}')
    print(f'{"total":8} {sum(r[1] for r in rows):12.2f} {sum(r[2] for r in rows):13.2f} {"":7} {total:11.2f}')


if __name__ == '__main__':
    main(sys.argv)
