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


# Magic's area term against the hand area term

STRUCTURE_CASE = ROOT / 'tests' / 'cases' / 'plate_cplate_20_extracted.spice'


def test_structure_coupling_leaves_out_the_shield_and_the_substrate():
    assert plate_stack.coupling(STRUCTURE_CASE.read_text()) == pytest.approx(2.57)


@pytest.mark.parametrize('text, message', [
    ('', 'no .subckt'),
    (STRUCTURE_CASE.read_text().replace('C2 UPPER LOWER 2.57f\n', ''), 'between UPPER and LOWER'),
    (STRUCTURE_CASE.read_text().replace('2.57f', '2.57q'), 'cannot read the capacitance'),
])
def test_garbled_or_short_structure_netlist_fails(text, message):
    with pytest.raises(PlateStackError, match=message):
        plate_stack.coupling(text)


def test_fit_separates_area_from_perimeter():
    points = [(side * side, 4 * side, 12.965e-3 * side * side + 31.9e-3 * 4 * side) for side in (10, 20, 40)]
    assert plate_stack.fit(points) == pytest.approx((12.965e-3, 31.9e-3))


@pytest.mark.parametrize('points, message', [
    ([], '0 structure'),
    ([(100, 40, 2.57)], '1 structure'),
    ([(100, 40, 2.57), (100, 40, 2.57)], 'one shape'),
    ([(100, 40, 2.57), (400, 80, 7.74), (1600, 160, 40.0)], 'off a\\*area'),
    ([(100, 40, 2.57), (400, 80, float('nan'))], 'cannot fit'),
    ([(100, 40, 2.57), (400, 80, None)], 'cannot fit'),
    ([(100, 40, 2.57), (400, 80)], 'cannot fit'),
])
def test_fit_of_too_few_or_garbled_structures_fails(points, message):
    with pytest.raises(PlateStackError, match=message):
        plate_stack.fit(points)


@pytest.mark.parametrize('magic_ff', [12.49, 7.51])
def test_area_terms_just_inside_a_quarter_agree(magic_ff):
    assert plate_stack.area_agreement('cps', magic_ff, 10.0) == pytest.approx(magic_ff / 10.0)


@pytest.mark.parametrize('magic_ff', [12.51, 7.49])
def test_area_terms_just_past_a_quarter_fail(magic_ff):
    with pytest.raises(PlateStackError, match='outside 25%'):
        plate_stack.area_agreement('cps', magic_ff, 10.0)


@pytest.mark.parametrize('magic_ff, hand_ff', [
    (None, 10.0), (10.0, None), ('10.0', 10.0), (float('nan'), 10.0), (10.0, float('inf')), (10.0, 0.0), (-10.0, 10.0),
])
def test_missing_or_garbled_area_term_fails(magic_ff, hand_ff):
    with pytest.raises(PlateStackError, match='cannot compare'):
        plate_stack.area_agreement('cps', magic_ff, hand_ff)


def test_structures_without_the_kit_fail(tmp_path, monkeypatch):
    monkeypatch.setenv('PDK', 'nokit')
    with pytest.raises(PlateStackError, match='nokit is not installed'):
        plate_stack.magic_coefficients(tmp_path)


def test_structures_without_magic_fail(tmp_path, monkeypatch):
    monkeypatch.setenv('PATH', str(tmp_path))
    with pytest.raises(PlateStackError, match='magic is not on the PATH'):
        plate_stack.magic_coefficients(tmp_path)


def test_structure_that_magic_cannot_load_fails(tmp_path, monkeypatch):
    gds = tmp_path / 'plate_structures.gds'
    plate_stack.draw_structures(gds)
    with pytest.raises(PlateStackError, match='plate_none was not read'):
        plate_stack.run_magic(tmp_path, gds, ['plate_cps_10', 'plate_none'])


@pytest.fixture(scope='module')
def magic(tmp_path_factory):
    return plate_stack.magic_coefficients(tmp_path_factory.mktemp('structures'))


@pytest.mark.parametrize('name', ['cps', 'cshield', 'cplate'])
def test_magic_area_term_within_a_quarter_of_the_hand_area_term(hand, magic, name):
    area, _ = magic[name]
    estimate = hand[name]
    plate_stack.area_agreement(name, area * estimate.area_um2, estimate.area_ff)


def test_area_terms_of_a_missing_layout_fail(tmp_path):
    assert plate_stack.main(['plate_stack', '--area-terms', str(tmp_path / 'none.gds')]) == 1


def test_fixture_without_a_figure_fails(tmp_path):
    path = tmp_path / 'plate_stack.sp'
    path.write_text('.param cps=19.792f cshield=63.736f\n')
    with pytest.raises(PlateStackError, match='no cplate'):
        plate_stack.fixture_values(path)
