import math

import pytest

from harvester import fit

KNOWN = {"voc_915": 2.3, "voc_exp_915": 0.55, "ro_915": 7.1e4, "ro_exp_915": -0.49,
         "voc_2450": 1.9, "voc_exp_2450": 0.6, "ro_2450": 6.1e4, "ro_exp_2450": -0.69, "i_rev": 40e-9}
POWERS = (-14, -9, -4)
LEVELS = (0.8, 1.0)


def family(coefficients=KNOWN):
    return [(freq, float(power), level, fit.current(coefficients, freq, power, level))
            for freq in fit.BANDS for power in POWERS for level in LEVELS]


def test_recovers_known_coefficients():
    coefficients, residuals = fit.fit(family(), KNOWN["i_rev"])
    for name, value in KNOWN.items():
        assert coefficients[name] == pytest.approx(value, rel=1e-3), name
    assert max(abs(item[3]) for item in residuals) < 1e-3


def test_factor_of_two_is_seen():
    doubled = dict(KNOWN, ro_915=2 * KNOWN["ro_915"])
    coefficients, _ = fit.fit(family(doubled), KNOWN["i_rev"])
    assert coefficients["ro_915"] == pytest.approx(2 * KNOWN["ro_915"], rel=1e-3)
    assert coefficients["ro_2450"] == pytest.approx(KNOWN["ro_2450"], rel=1e-3)


def test_missing_run_fails():
    points = [point for point in family() if not (point[0] == 915e6 and point[1] == -9)]
    with pytest.raises(fit.FitError, match="needs three"):
        fit.fit(points, KNOWN["i_rev"])


def test_missing_level_fails():
    points = [point for point in family() if not (point[0] == 2.45e9 and point[1] == -4 and point[2] == 1.0)]
    with pytest.raises(fit.FitError, match="line needs two"):
        fit.fit(points, KNOWN["i_rev"])


@pytest.mark.parametrize("garble", [math.nan, math.inf, "21.3"])
def test_garbled_current_fails(garble):
    points = family()
    points[3] = points[3][:3] + (garble,)
    with pytest.raises(fit.FitError, match="four finite numbers"):
        fit.fit(points, KNOWN["i_rev"])


def test_rising_current_fails():
    points = family()
    low, high = points[0], points[1]
    points[0], points[1] = low[:3] + (high[3],), high[:3] + (low[3],)
    with pytest.raises(fit.FitError, match="not positive"):
        fit.fit(points, KNOWN["i_rev"])


def test_unknown_band_fails():
    points = family() + [(5.8e9, -9.0, 0.8, 1e-5)]
    with pytest.raises(fit.FitError, match="no band"):
        fit.fit(points, KNOWN["i_rev"])


def test_negative_reverse_current_fails():
    with pytest.raises(fit.FitError, match="reverse current"):
        fit.fit(family(), -1e-9)


def test_reverse_current_holds_above_open_circuit():
    assert fit.current(KNOWN, 915e6, -20, 1.2) == -KNOWN["i_rev"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    points = [(-14, 7.5), (-9, 20.1), (-4, 26.0)][::order]
    assert fit.worst(points, key=lambda item: item[1]) == (-14, 7.5)


def test_worst_of_nothing_fails():
    with pytest.raises(fit.FitError):
        fit.worst([], key=lambda item: item)
