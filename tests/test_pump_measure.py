import numpy as np
import pytest

from eisrot.pump_measure import (pulse_gain, ramp_capacitance, secant_gain, static_offset, trim_code,
                                 worst_mismatch_pct)


# MISMATCH

def test_mismatch_picks_worst_in_both_orders():
    # 10% at the second point, 2% at the first
    up = [1.01e-3, 2.1e-3]
    down = [0.99e-3, 1.9e-3]
    assert worst_mismatch_pct(up, down) == pytest.approx(10.0)
    assert worst_mismatch_pct(up[::-1], down[::-1]) == pytest.approx(10.0)
    assert worst_mismatch_pct(down, up) == pytest.approx(10.0)


def test_mismatch_rejects_bad_input():
    with pytest.raises(ValueError):
        worst_mismatch_pct([1e-3], [1e-3, 2e-3])
    with pytest.raises(ValueError):
        worst_mismatch_pct([1e-3], [-1e-3])  # down given with the wrong sign
    with pytest.raises(ValueError):
        worst_mismatch_pct([], [])
    with pytest.raises(ValueError):
        worst_mismatch_pct([np.nan], [1e-3])


# STATIC OFFSET

def test_static_offset_sign():
    # net = 2 uA/ps * (delay - 5 ps): zero at +5 ps
    delays = [-30e-12, 30e-12]
    net = [2e-6 * (d - 5e-12) / 1e-12 for d in delays]
    assert static_offset(delays, net) == pytest.approx(5e-12)
    assert static_offset(delays[::-1], net[::-1]) == pytest.approx(5e-12)
    net = [-value for value in net]
    assert static_offset(delays, net) == pytest.approx(5e-12)


def test_static_offset_rejects_flat_or_missing():
    with pytest.raises(ValueError):
        static_offset([-30e-12, 30e-12], [1e-6, 1e-6])
    with pytest.raises(ValueError):
        static_offset([-30e-12], [1e-6])
    with pytest.raises(ValueError):
        static_offset([1e-12, 1e-12], [1e-6, 2e-6])


# RAMP CAPACITANCE

def test_ramp_capacitance_known():
    # 6 pF ramped at 20 mV/ns draws 120 uA
    t = np.linspace(0, 20e-9, 2001)
    voltage = 0.3 + 0.02e9 * t
    current = np.full_like(t, 120e-6)
    assert ramp_capacitance(t, current, voltage, 5e-9, 15e-9) == pytest.approx(6e-12, rel=1e-9)


def test_ramp_capacitance_down_ramp_and_ripple():
    # falling ramp with current of the matching sign and whole cycles of ripple
    t = np.linspace(0, 20e-9, 20001)
    voltage = 0.9 - 0.02e9 * t
    current = -120e-6 + 50e-6 * np.sin(2 * np.pi * 4e9 * t)
    value = ramp_capacitance(t, current, voltage, 5e-9, 15e-9)
    assert value == pytest.approx(6e-12, rel=1e-3)


def test_ramp_capacitance_rejects_bad_window():
    t = np.linspace(0, 20e-9, 201)
    with pytest.raises(ValueError):
        ramp_capacitance(t, np.ones_like(t), t, 15e-9, 25e-9)
    with pytest.raises(ValueError):
        ramp_capacitance(t, np.ones_like(t), np.ones_like(t), 5e-9, 15e-9)
    with pytest.raises(ValueError):
        ramp_capacitance(t, np.ones(10), t, 5e-9, 15e-9)


# SECANT GAIN

def test_secant_gain_interpolates_unsorted_points():
    # f = 4 GHz + 200 MHz/V (v - 0.6) below 0.6 V, 250 MHz/V above
    v = np.array([0.75, 0.4, 0.6, 0.8])
    f = np.where(v < 0.6, 4e9 + 200e6 * (v - 0.6), 4e9 + 250e6 * (v - 0.6))
    assert secant_gain(v, f, 0.45, 0.75) == pytest.approx((4e9 + 37.5e6 - (4e9 - 30e6)) / 0.3)
    assert secant_gain(v, f, 0.45, 0.55) == pytest.approx(200e6)


def test_secant_gain_rejects_outside_and_swapped():
    v, f = [0.4, 0.8], [3.9e9, 4.1e9]
    with pytest.raises(ValueError):
        secant_gain(v, f, 0.3, 0.7)
    with pytest.raises(ValueError):
        secant_gain(v, f, 0.7, 0.5)
    with pytest.raises(ValueError):
        secant_gain([0.4], [3.9e9], 0.4, 0.4)


# TRIM

def test_trim_code_holds_the_product():
    assert trim_code(210e6, 210e6) == 16
    # gain 20% high: 32/1.2 = 26.7 units, code 11
    assert trim_code(252e6, 210e6) == 11
    # gain 20% low: 40 units, code 24
    assert trim_code(168e6, 210e6) == 24


def test_trim_code_clamps():
    assert trim_code(50e6, 210e6) == 31
    assert trim_code(2e9, 210e6) == 0


def test_trim_code_rejects_bad_gain():
    with pytest.raises(ValueError):
        trim_code(0.0, 210e6)
    with pytest.raises(ValueError):
        trim_code(-210e6, 210e6)
    with pytest.raises(ValueError):
        trim_code(float("nan"), 210e6)


# PULSE GAIN

def test_pulse_gain_known():
    # 160 fC more a cycle over 60 ps of phase: 2.667 mA
    assert pulse_gain(-10e-6, 10e-6, 30e-12, 8e-9) == pytest.approx(2.6667e-3, rel=1e-4)
    # unequal lead and lag: an offset shifts both, the slope stays
    assert pulse_gain(-14.27e-6, 10.10e-6, 30e-12, 8e-9) == pytest.approx(3.2493e-3, rel=1e-4)
    assert pulse_gain(-5e-6, 15e-6, 60e-12, 8e-9) == pytest.approx(1.3333e-3, rel=1e-4)


@pytest.mark.parametrize("lead, lag, offset, period", [
    (10e-6, -10e-6, 30e-12, 8e-9),       # swapped: lead gives more charge
    (10e-6, 10e-6, 30e-12, 8e-9),        # no slope
    (-10e-6, 10e-6, -30e-12, 8e-9),      # negative offset
    (-10e-6, 10e-6, 5e-9, 8e-9),         # offset beyond half a period
    (float("nan"), 10e-6, 30e-12, 8e-9),
    (None, 10e-6, 30e-12, 8e-9),
    (-10e-6, "10u", 30e-12, 8e-9),
])
def test_pulse_gain_rejects(lead, lag, offset, period):
    with pytest.raises(ValueError):
        pulse_gain(lead, lag, offset, period)
