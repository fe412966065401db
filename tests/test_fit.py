import numpy as np
import pytest

from eisrot.fit import curve_gain, curve_solve, curve_value, frequency_curve, ramp_capacitance

CENTRE = 0.6


def line(v):
    return 4.0e9 + 200e6 * (v - CENTRE)


def quadratic(v):
    return 4.0e9 + 200e6 * (v - CENTRE) - 150e6 * (v - CENTRE) ** 2


# FREQUENCY AGAINST VCTRL

def test_line_recovered():
    v = np.linspace(0.3, 0.9, 13)
    coefficients = frequency_curve(v, line(v), 1, CENTRE)
    assert coefficients == pytest.approx([4.0e9, 200e6], rel=1e-9)


def test_quadratic_recovered_in_either_order():
    v = np.linspace(0.3, 0.9, 31)
    rising = frequency_curve(v, quadratic(v), 2, CENTRE)
    falling = frequency_curve(v[::-1], quadratic(v[::-1]), 2, CENTRE)
    shuffled = np.random.default_rng(7).permutation(v.size)
    mixed = frequency_curve(v[shuffled], quadratic(v[shuffled]), 2, CENTRE)
    for coefficients in (rising, falling, mixed):
        assert coefficients == pytest.approx([4.0e9, 200e6, -150e6], rel=1e-6)


def test_quadratic_about_another_centre():
    # the same curve about 0.5 V: f0 and the slope move, the curvature stays
    v = np.linspace(0.3, 0.9, 31)
    coefficients = frequency_curve(v, quadratic(v), 2, 0.5)
    assert coefficients[0] == pytest.approx(quadratic(0.5), rel=1e-9)
    assert coefficients[1] == pytest.approx(200e6 + 2 * 150e6 * 0.1, rel=1e-6)
    assert coefficients[2] == pytest.approx(-150e6, rel=1e-6)


def test_line_fitted_through_a_quadratic_is_the_mean_slope():
    v = np.linspace(0.4, 0.8, 41)
    coefficients = frequency_curve(v, quadratic(v), 1, CENTRE)
    assert coefficients[1] == pytest.approx(200e6, rel=1e-6)
    assert coefficients[0] < 4.0e9


def test_noise_averages_out():
    v = np.linspace(0.3, 0.9, 200)
    noise = np.random.default_rng(3).normal(0, 1e6, v.size)
    coefficients = frequency_curve(v, quadratic(v) + noise, 2, CENTRE)
    assert coefficients[1] == pytest.approx(200e6, rel=0.02)


@pytest.mark.parametrize("v, f, degree, message", [
    ([0.3, 0.5, 0.7], [1e9, 2e9, 3e9], 1, "distinct"),
    ([0.3, 0.4, 0.5, 0.6], [1e9, 2e9, 3e9, 4e9], 2, "distinct"),
    ([0.3, 0.3, 0.3, 0.5, 0.5], [1e9] * 5, 1, "distinct"),
    ([0.3, 0.4, 0.5, 0.6], [1e9, 2e9, 3e9], 1, "points"),
    ([0.3, 0.4, np.nan, 0.6], [1e9, 2e9, 3e9, 4e9], 1, "NaN"),
    ([0.3, 0.4, 0.5, 0.6], [1e9, np.inf, 3e9, 4e9], 1, "NaN"),
    ([[0.3, 0.4], [0.5, 0.6]], [1e9, 2e9, 3e9, 4e9], 1, "1-D"),
    ([0.3, 0.4, 0.5, 0.6, 0.7], [1e9, 2e9, 3e9, 4e9, 5e9], 0, "degree"),
    ([0.3, 0.4, 0.5, 0.6, 0.7], [1e9, 2e9, 3e9, 4e9, 5e9], 1.5, "degree"),
])
def test_frequency_curve_rejects(v, f, degree, message):
    with pytest.raises(ValueError, match=message):
        frequency_curve(v, f, degree, CENTRE)


def test_garbled_text_points_fail():
    with pytest.raises(ValueError):
        frequency_curve(["0.3", "0.4", "x", "0.6", "0.7"], [1e9] * 5, 1, CENTRE)


def test_value_gain_and_solve():
    coefficients = [4.0e9, 200e6, -150e6]
    assert curve_value(coefficients, 0.7, CENTRE) == pytest.approx(quadratic(0.7))
    assert curve_gain(coefficients, 0.7, CENTRE) == pytest.approx(200e6 - 2 * 150e6 * 0.1)
    assert curve_gain(coefficients, 0.5, CENTRE) == pytest.approx(200e6 + 2 * 150e6 * 0.1)
    target = quadratic(0.52)
    assert curve_solve(coefficients, target, CENTRE, 0.3, 0.9) == pytest.approx(0.52, abs=1e-9)


def test_solve_outside_span_fails():
    with pytest.raises(ValueError, match="0 solutions"):
        curve_solve([4.0e9, 200e6], 4.2e9, CENTRE, 0.3, 0.9)
    with pytest.raises(ValueError, match="empty span"):
        curve_solve([4.0e9, 200e6], 4.0e9, CENTRE, 0.9, 0.3)


def test_solve_two_solutions_fails():
    # a parabola with its top inside the span meets a level below it twice
    with pytest.raises(ValueError, match="2 solutions"):
        curve_solve([4.0e9, 0.0, -1e9], 4.0e9 - 1e9 * 0.01, CENTRE, 0.3, 0.9)


# VCTRL CAPACITANCE

def ramp(c2, rate, leak, f_osc=4e9, ripple=1e-3, step=5e-12, span=20e-9):
    """vctrl ramping at rate through a capacitance, with a leak and the ring's ripple current."""
    t = np.arange(0, span, step)
    vctrl = 0.3 + rate * t if rate > 0 else 0.9 + rate * t
    current = c2 * rate + leak + ripple * np.sin(2 * np.pi * f_osc * t)
    return t, vctrl, current


def test_capacitance_of_a_ramp():
    t, v, i = ramp(6e-12, 0.02e9, 0.0)
    assert ramp_capacitance(t, v, i, 1e-9, 16e-9) == pytest.approx(6e-12, rel=1e-3)


def test_capacitance_up_and_down_cancel_the_leak():
    c2, rate, leak = 6e-12, 0.02e9, 20e-6
    up = ramp_capacitance(*ramp(c2, rate, leak), 1e-9, 16e-9)
    down = ramp_capacitance(*ramp(c2, -rate, leak), 1e-9, 16e-9)
    # the leak reads as +-1 pF, one way in each ramp
    assert up == pytest.approx(7e-12, rel=1e-3)
    assert down == pytest.approx(5e-12, rel=1e-3)
    assert (up + down) / 2 == pytest.approx(c2, rel=1e-3)


def test_capacitance_in_either_direction_is_positive():
    t, v, i = ramp(3e-12, -0.05e9, 0.0)
    assert ramp_capacitance(t, v, i, 2e-9, 10e-9) == pytest.approx(3e-12, rel=1e-3)


@pytest.mark.parametrize("begin, end, message", [
    (-1e-9, 10e-9, "outside"),
    (1e-9, 30e-9, "outside"),
    (10e-9, 1e-9, "outside"),
])
def test_capacitance_window_checked(begin, end, message):
    with pytest.raises(ValueError, match=message):
        ramp_capacitance(*ramp(6e-12, 0.02e9, 0.0), begin, end)


def test_capacitance_rejects_garbled_samples():
    t, v, i = ramp(6e-12, 0.02e9, 0.0)
    bad = i.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        ramp_capacitance(t, v, bad, 1e-9, 10e-9)
    with pytest.raises(ValueError, match="one length"):
        ramp_capacitance(t, v[:-1], i, 1e-9, 10e-9)
    with pytest.raises(ValueError, match="increasing"):
        ramp_capacitance(t[::-1], v, i, 1e-9, 10e-9)
    with pytest.raises(ValueError, match="does not change"):
        ramp_capacitance(t, np.full(t.size, 0.6), i, 1e-9, 10e-9)
