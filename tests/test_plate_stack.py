"""Plate stack figures: reading the extracted shell, and the parallel-plate hand calculation against the fixture."""

import re

import pytest

from proxel import build, plate_stack
from proxel.plate_stack import PlateStackError

ROOT = plate_stack.ROOT
CASE = ROOT / 'tests' / 'cases' / 'pixel_shell_extracted.spice'


def test_pairs_add_up_in_either_order():
    values = plate_stack.figures(plate_stack.extracted(CASE.read_text()))
    assert values == pytest.approx({'cps': 19.5, 'cshield': 63.5, 'cplate': 9.0})


@pytest.mark.parametrize('text, message', [
    ('', 'no .subckt'),
    ('.subckt pixel_shell PLATE SHIELD GND\nCw0 GND PLATE 9e-15\nCw1 GND SHIELD 6e-14\n.ends\n', 'PLATE and SHIELD'),
    ('.subckt pixel_shell PLATE SHIELD GND\nCw0 GND PLATE nine\n.ends\n', 'cannot read the capacitance'),
    ('.subckt pixel_shell PLATE SHIELD GND\nCw0 GND PLATE\n.ends\n', 'cannot read the line'),
])
def test_garbled_or_short_netlist_fails(text, message):
    with pytest.raises(PlateStackError, match=message):
        plate_stack.figures(plate_stack.extracted(text))


def test_capacitance_to_a_node_that_is_no_port_fails():
    text = CASE.read_text().replace('.ends', 'Cw4 PLATE a_10_10# 1e-16\n.ends')
    with pytest.raises(PlateStackError, match='no port'):
        plate_stack.figures(plate_stack.extracted(text))


def test_missing_netlist_fails(tmp_path):
    assert plate_stack.main(['plate_stack', str(tmp_path / 'none.spice'), 'run']) == 1


def test_fixture_round_trip():
    text = plate_stack.fixture({'cps': 19.5, 'cshield': 63.5, 'cplate': 9.0}, 'a run')
    assert '.param cps=19.500f cshield=63.500f cplate=9.000f' in text


def test_finger_capacitance_through_the_passivation():
    # 1.5 um of oxide and 0.4 um of nitride: 8.854 aF/um / (1.5 / 4.1 + 0.4 / 6.6)
    assert plate_stack.finger_capacitance() == pytest.approx(20.76e-3, rel=1e-3)


def test_area_capacitance_of_each_pair():
    # 36.30 aF/um over 2.80 um, 0.85 um and 5.65 um
    assert plate_stack.area_capacitance(plate_stack.layers.TOPMETAL1, plate_stack.layers.TOPMETAL2) == \
        pytest.approx(12.965e-3, rel=2e-3)
    assert plate_stack.area_capacitance(plate_stack.layers.METAL5, plate_stack.layers.TOPMETAL1) == \
        pytest.approx(42.708e-3, rel=2e-3)
    assert plate_stack.area_capacitance(plate_stack.layers.METAL5, plate_stack.layers.TOPMETAL2) == \
        pytest.approx(6.425e-3, rel=2e-3)


# hand calculation against the committed fixture

@pytest.fixture(scope='module')
def hand(tmp_path_factory):
    folder = tmp_path_factory.mktemp('shell')
    build.build(['pixel_shell'], gds_dir=folder, cell_dir=folder)
    estimates = plate_stack.estimates(*plate_stack.read_layout(folder / 'pixel_shell.gds'))
    return dict(zip(('cps', 'cshield', 'cplate'), estimates))


def fixture_values():
    text = (ROOT / 'benches' / 'plate_stack.sp').read_text()
    return {name: float(value) for name, value in re.findall(r'(\w+)=([0-9.]+)f', text)}


@pytest.mark.parametrize('name', ['cps', 'cshield', 'cplate'])
def test_extracted_figure_within_a_quarter_of_the_hand_calculation(hand, name):
    estimate = hand[name]
    assert fixture_values()[name] == pytest.approx(estimate.total_ff, rel=0.25)
