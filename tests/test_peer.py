"""The lumped front end in ngspice against its closed form in proxel.peer, at tt."""

import math

import pytest
import sympy

from benchkit import CASES, require_tools
from proxel import peer, spice

DECK = CASES / 'peer_ideal.sp'
FIGURES = ['ridge_plate', 'valley_plate', 'rv_diff']
VDD = spice.CORNERS['tt'].vdd
FEMTO = 1e-15

# femtofarads
MAIN = dict(cf_ridge=43, cf_valley=0.1, cp=12, cs=12, cps=22, csh=80, cns=0.15)


def point(**changes):
    return {name: value * FEMTO for name, value in (MAIN | changes).items()}


def simulate(factory, values):
    require_tools()
    return spice.run(DECK, 'tt', params=values, workdir=factory.mktemp('peer'), expect=FIGURES)


def predict(values):
    return {
        'ridge_plate': peer.shared_voltage(values, cf=values['cf_ridge'], vdd=VDD),
        'valley_plate': peer.shared_voltage(values, cf=values['cf_valley'], vdd=VDD),
        'rv_diff': peer.rv_difference(values, vdd=VDD),
    }


def assert_agree(simulated, predicted):
    for name in FIGURES:
        assert peer.agrees(simulated[name], predicted[name]), \
            f'{name}: ngspice {simulated[name]:.6g} V, sympy {predicted[name]:.6g} V'


# simulated points
@pytest.fixture(scope='module')
def main(tmp_path_factory):
    return simulate(tmp_path_factory, point())


@pytest.fixture(scope='module')
def unequal(tmp_path_factory):
    return simulate(tmp_path_factory, point(cp=8, cs=14))


@pytest.fixture(scope='module')
def swapped(tmp_path_factory):
    return simulate(tmp_path_factory, point(cp=14, cs=8))


@pytest.fixture(scope='module')
def coupled(tmp_path_factory):
    return simulate(tmp_path_factory, point(cns=1))


def test_main_point_agrees(main):
    assert_agree(main, predict(point()))


def test_exchange_of_cp_and_cs_moves_as_predicted(unequal, swapped):
    before, after = predict(point(cp=8, cs=14)), predict(point(cp=14, cs=8))
    predicted = after['rv_diff'] - before['rv_diff']
    simulated = swapped['rv_diff'] - unequal['rv_diff']
    assert predicted != 0
    assert math.copysign(1, simulated) == math.copysign(1, predicted)
    assert_agree(swapped, after)


def test_coupling_lowers_the_valley_as_predicted(main, coupled):
    predicted_valley = predict(point(cns=1))['valley_plate']
    predicted = predict(point())['valley_plate'] - predicted_valley
    simulated = main['valley_plate'] - coupled['valley_plate']
    assert predicted > 0
    assert abs(simulated - predicted) <= peer.TOLERANCE * predicted_valley


def test_difference_equals_the_reference_design():
    # "Design of a Fingerprint Authentication Sensor with 128x144 pixel array", section II,
    # with Cp1 = Cp, Cp2 = Cs and a valley finger of zero
    cox = sympy.Symbol('C_ox', positive=True)
    total = peer.cp + peer.cs
    reference = peer.cs * cox * peer.vdd / (total**2 + total * cox)
    ours = peer.DIFFERENCE.subs({peer.ridge: cox, peer.valley: 0, peer.cns: 0})
    assert sympy.simplify(ours - reference) == 0


# agreement at the edge of the tolerance
@pytest.mark.parametrize('factor, accepted', [(1.011, False), (0.989, False), (1.009, True), (0.991, True)])
def test_agreement_edge(factor, accepted):
    predicted = 1.6363
    assert peer.agrees(predicted * factor, predicted) is accepted
    assert peer.agrees(predicted, predicted * factor) is accepted


# rejected inputs
SHARED = dict(cf=43e-15, cp=12e-15, cs=12e-15, cns=0.15e-15, vdd=3.3)
DIFFERENCE = dict(cf_ridge=43e-15, cf_valley=0.1e-15, cp=12e-15, cs=12e-15, cns=0.15e-15, vdd=3.3)
BAD = [
    (peer.shared_voltage, SHARED, 'cf', '12f'),
    (peer.shared_voltage, SHARED, 'cp', None),
    (peer.shared_voltage, SHARED, 'cs', math.nan),
    (peer.shared_voltage, SHARED, 'cns', -0.15e-15),
    (peer.shared_voltage, SHARED, 'vdd', math.inf),
    (peer.rv_difference, DIFFERENCE, 'cf_ridge', '43f'),
    (peer.rv_difference, DIFFERENCE, 'cf_valley', -math.inf),
]


@pytest.mark.parametrize('function, good', [(peer.shared_voltage, SHARED), (peer.rv_difference, DIFFERENCE)])
def test_missing_input_is_named(function, good):
    for name in good:
        values = {key: value for key, value in good.items() if key != name}
        with pytest.raises(ValueError, match=rf'^{name} is missing'):
            function(values)


@pytest.mark.parametrize('function, good, name, value', BAD)
def test_garbled_input_is_named(function, good, name, value):
    with pytest.raises(ValueError, match=rf'^{name} is (not a number|not finite|negative)'):
        function(good | {name: value})


@pytest.mark.parametrize('function, good, finger', [
    (peer.shared_voltage, SHARED, 'cf'),
    (peer.rv_difference, DIFFERENCE, 'cf_ridge'),
    (peer.rv_difference, DIFFERENCE, 'cf_valley'),
])
def test_zero_total_is_named(function, good, finger):
    with pytest.raises(ValueError, match=rf'total capacitance {finger} \+ cp \+ cs is zero'):
        function(good | {finger: 0, 'cp': 0, 'cs': 0})


def test_keywords_override_the_dictionary():
    assert peer.shared_voltage(SHARED, cns=0) == pytest.approx(3.3 * 55 / 67)
