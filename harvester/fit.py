"""Fit of the rectifier model (model/rectifier_model.va) to held runs on transistors.

Each held run gives the current into the storage node at one band, power and level. The two
levels of a power give a line, its open-circuit level V_oc and output resistance R_o, and across
the powers of a band V_oc and R_o are first fitted as power laws in the available power by least
squares in logs. Those coefficients start a second fit that minimizes the error of the
efficiency V * I / P at every held point, in percentage points, because the current is a small
difference of V_oc and V and a few percent in V_oc would move it by ten.
"""

import math

import numpy as np
from scipy.optimize import least_squares

P_REF = 100e-6
BANDS = {915e6: "915", 2.45e9: "2450"}
EXPONENT_LIMIT = 10.0


class FitError(Exception):
    pass


def available_power(pin_dbm):
    return 1e-3 * 10 ** (pin_dbm / 10.0)


def band_of(freq):
    for centre, name in BANDS.items():
        if math.isclose(freq, centre, rel_tol=0.05):
            return name
    raise FitError(f"{freq:g} Hz is in no band of the model")


def line(points):
    """V_oc and R_o through the two held points (V, I) of one power."""
    if len(points) != 2:
        raise FitError(f"{len(points)} held levels, a line needs two")
    (v1, i1), (v2, i2) = sorted(points)
    if v2 - v1 < 1e-3:
        raise FitError(f"both levels at {v1:g} V")
    if not i1 > i2:
        raise FitError(f"{i1 * 1e6:.4g} uA at {v1:g} V is not above {i2 * 1e6:.4g} uA at {v2:g} V, "
                       "so the output resistance is not positive")
    r_o = (v2 - v1) / (i1 - i2)
    return v1 + i1 * r_o, r_o


def power_law(watts, values):
    """Coefficient at P_REF and exponent, by least squares in logs."""
    slope, intercept = np.polyfit(np.log(np.asarray(watts) / P_REF), np.log(np.asarray(values)), 1)
    return float(math.exp(intercept)), float(slope)


def band_current(voc, voc_exp, ro, ro_exp, watts, v):
    ratio = np.asarray(watts) / P_REF
    return (voc * ratio ** voc_exp - np.asarray(v)) / (ro * ratio ** ro_exp)


def check(points):
    """Held points as (freq, pin_dbm, V, I), each finite and in a band."""
    if not points:
        raise FitError("no held points")
    for point in points:
        if len(point) != 4 or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in point):
            raise FitError(f"held point {point!r} is not four finite numbers")
        band_of(point[0])


def fit(points, i_rev):
    """Coefficients of the model from held points (freq, pin_dbm, V, I) and the reverse current
    at rest. Returns the coefficients and, for each point, the model's efficiency error in
    percentage points."""
    check(points)
    if not math.isfinite(i_rev) or i_rev < 0:
        raise FitError(f"reverse current {i_rev!r} A at rest is not a current into the rectifier")

    coefficients, residuals = {"i_rev": i_rev}, []
    for centre, band in BANDS.items():
        members = [point for point in points if band_of(point[0]) == band]
        powers = sorted({point[1] for point in members})
        if len(powers) < 3:
            raise FitError(f"{band} MHz band has powers {powers}, needs three")

        # start from the lines of each power
        lines = []
        for power in powers:
            held = [(v, i) for _, p, v, i in members if p == power]
            try:
                lines.append(line(held))
            except FitError as error:
                raise FitError(f"{band} MHz, {power:g} dBm: {error}")
        if any(v_oc <= 0 for v_oc, _ in lines):
            raise FitError(f"{band} MHz band: an open-circuit level is not positive")
        watts = [available_power(power) for power in powers]
        voc, voc_exp = power_law(watts, [v_oc for v_oc, _ in lines])
        ro, ro_exp = power_law(watts, [r_o for _, r_o in lines])

        # refine on the efficiency of every held point
        p = np.array([available_power(point[1]) for point in members])
        v = np.array([point[2] for point in members])
        i = np.array([point[3] for point in members])

        def errors(x):
            return 100.0 * (band_current(math.exp(x[0]), x[1], math.exp(x[2]), x[3], p, v) - i) * v / p

        start = [math.log(voc), voc_exp, math.log(ro), ro_exp]
        if not all(abs(value) < EXPONENT_LIMIT for value in start[1::2]):
            raise FitError(f"{band} MHz band: the lines give exponents {start[1]:.3g} and {start[3]:.3g}")
        limit = [-np.inf, -EXPONENT_LIMIT, -np.inf, -EXPONENT_LIMIT], [np.inf, EXPONENT_LIMIT, np.inf, EXPONENT_LIMIT]
        result = least_squares(errors, start, bounds=limit, x_scale=[1.0, 0.1, 1.0, 0.1], xtol=1e-12, ftol=1e-12)
        if not result.success:
            raise FitError(f"{band} MHz band: {result.message}")
        coefficients.update({f"voc_{band}": math.exp(result.x[0]), f"voc_exp_{band}": float(result.x[1]),
                             f"ro_{band}": math.exp(result.x[2]), f"ro_exp_{band}": float(result.x[3])})
        residuals += [(band, point[1], point[2], float(error)) for point, error in zip(members, result.fun)]
    return coefficients, residuals


def current(coefficients, freq, pin_dbm, v):
    """The model's current into the storage node, as the Verilog-A module gives it away from
    its smooth corner."""
    band = band_of(freq)
    forward = band_current(coefficients[f"voc_{band}"], coefficients[f"voc_exp_{band}"], coefficients[f"ro_{band}"],
                           coefficients[f"ro_exp_{band}"], available_power(pin_dbm), v)
    return max(float(forward), -coefficients["i_rev"])


def worst(points, key):
    """The point with the least key; of equal ones the first."""
    if not points:
        raise FitError("no points to pick the worst of")
    return min(points, key=key)
