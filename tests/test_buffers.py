"""Device lists of the buffers and the current mirror, as their schematics are written."""

import pytest

from proxel.blocks import buffers
from proxel.build import load_sizes
from proxel.primitives import current_mirror

SIZES = load_sizes()


def instances(devices):
    return {d.name: d for row in devices for d in row if d.kind in ('nmos', 'pmos') and not d.dummy}


@pytest.fixture
def new():
    return instances(buffers.devices_5t(SIZES['buffer']))


@pytest.fixture
def old():
    return instances(buffers.devices_6t(SIZES['buffer'], SIZES['buffer6t']))


def test_buffer5t_has_exactly_five_devices(new):
    assert sorted(new) == ['M1', 'M2', 'M3', 'M4', 'M5']


def test_buffer6t_has_exactly_six_devices(old):
    assert sorted(old) == ['M1', 'M2', 'M3', 'M4', 'M5', 'M6']


def test_follower_feeds_its_output_back_to_the_pair(new, old):
    # M1 takes the input; M2's gate is the output, in both buffers
    for buffer in (new, old):
        assert buffer['M1'].nets['g'] == 'IN'
        assert buffer['M2'].nets['g'] == 'OUT'
    assert new['M2'].nets['d'] == 'OUT'
    assert old['M6'].nets == {'d': 'GND', 'g': 'X', 's': 'OUT', 'b': 'VDD'}


def test_polarities(new, old):
    assert [new[n].kind for n in ('M1', 'M2', 'M3', 'M4', 'M5')] == ['nmos', 'nmos', 'pmos', 'pmos', 'nmos']
    assert [old[n].kind for n in ('M1', 'M2', 'M3', 'M4', 'M5', 'M6')] == ['pmos'] * 2 + ['nmos'] * 2 + ['pmos'] * 2


@pytest.mark.parametrize('role', ['M1', 'M2', 'M3', 'M4', 'M5'])
def test_shared_roles_have_equal_sizes(new, old, role):
    assert (new[role].w, new[role].l, new[role].ng) == (old[role].w, old[role].l, old[role].ng)


def test_tail_is_a_whole_number_of_mirror_units(new):
    unit = SIZES['current_mirror']
    tail = new['M5']
    assert tail.l == unit['unit_l']
    assert tail.w / tail.ng == unit['unit_w']


@pytest.mark.parametrize('diodes, outputs, expected', [
    (2, 2, 'DOOD'),
    (2, 4, 'DOOOOD'),
    (4, 2, 'DODDOD'),
])
def test_mirror_order_is_symmetric(diodes, outputs, expected):
    order = ''.join(current_mirror.order(diodes, outputs))
    assert order == expected
    for kind in 'DO':
        places = [index for index, unit in enumerate(order) if unit == kind]
        assert sum(places) / len(places) == (len(order) - 1) / 2


@pytest.mark.parametrize('diodes, outputs', [(1, 2), (2, 3)])
def test_mirror_with_an_odd_count_is_refused(diodes, outputs):
    with pytest.raises(ValueError, match='even number'):
        current_mirror.order(diodes, outputs)


def test_mirror_schematic_lists_every_unit_and_no_dummy():
    devices = current_mirror.devices(SIZES['current_mirror'])
    units = [d for d in devices if d.kind == 'nmos' and not d.dummy]
    assert len(units) == SIZES['current_mirror']['diode_units'] + SIZES['current_mirror']['output_units']
    assert all(d.nets['g'] == 'VB' for d in units)
