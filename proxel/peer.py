"""Closed form of the charge-sharing front end, the peer that the simulated pixel is checked against."""

import math

import sympy

cf, cp, cs, vdd = sympy.symbols('C_f C_p C_s V_dd', positive=True)
cns = sympy.Symbol('C_ns', nonnegative=True)
ridge, valley = sympy.symbols('C_ridge C_valley', nonnegative=True)

# plate and sampling node share the charge of the precharge. the shield
# follows the plate, so Cps drops out, but Cns swings from -vdd to zero
SHARED = vdd * (cf + cp - cns) / (cf + cp + cs)
DIFFERENCE = SHARED.subs(cf, ridge) - SHARED.subs(cf, valley)

TOLERANCE = 0.01


def _read(values, keywords, names):
    given = {**(values or {}), **keywords}
    read = {}
    for name in names:
        if name not in given:
            raise ValueError(f'{name} is missing')
        try:
            number = float(given[name])
        except (TypeError, ValueError):
            raise ValueError(f'{name} is not a number: {given[name]!r}') from None
        if not math.isfinite(number):
            raise ValueError(f'{name} is not finite: {given[name]!r}')
        if number < 0:
            raise ValueError(f'{name} is negative: {number!r}')
        read[name] = number
    return read


def _check_total(read, finger):
    if read[finger] + read['cp'] + read['cs'] == 0:
        raise ValueError(f'total capacitance {finger} + cp + cs is zero')


def shared_voltage(values=None, **keywords):
    """Plate voltage at the end of evaluation, capacitances in farads and vdd in volts."""
    read = _read(values, keywords, ['cf', 'cp', 'cs', 'cns', 'vdd'])
    _check_total(read, 'cf')
    return float(SHARED.subs({cf: read['cf'], cp: read['cp'], cs: read['cs'], cns: read['cns'], vdd: read['vdd']}))


def rv_difference(values=None, **keywords):
    """Ridge minus valley plate voltage, in volts."""
    read = _read(values, keywords, ['cf_ridge', 'cf_valley', 'cp', 'cs', 'cns', 'vdd'])
    _check_total(read, 'cf_ridge')
    _check_total(read, 'cf_valley')
    return float(DIFFERENCE.subs({ridge: read['cf_ridge'], valley: read['cf_valley'], cp: read['cp'],
                                  cs: read['cs'], cns: read['cns'], vdd: read['vdd']}))


def agrees(first, second, tolerance=TOLERANCE):
    """True when two figures differ by at most the tolerance of the larger one, in either order."""
    return abs(first - second) <= tolerance * max(abs(first), abs(second))
