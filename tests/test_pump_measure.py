import numpy as np
import pytest

from eisrot.pump_measure import (cycle_charges, edge_pwl, lock_voltage, pulse_gain, ramp_capacitance,
                                 settled_charges, static_offset, transfer_edges, transfer_slope, transfer_zero,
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


# LOCK VOLTAGE

def parabola(v):
    return 4e9 + 200e6 * (v - 0.6) + 150e6 * (v - 0.6) ** 2


def test_lock_voltage_on_a_parabola_in_any_order():
    levels = [0.45, 0.6, 0.75]
    frequencies = [parabola(v) for v in levels]
    # 150 x^2 + 200 x = +-10 (MHz, x = v - 0.6): x = (-200 + sqrt(40000 +- 6000)) / 300; gain 200 + 300 x
    v, gain = lock_voltage(levels, frequencies, 4.01e9)
    assert v == pytest.approx(0.648254, abs=1e-6)
    assert gain == pytest.approx(214.476e6, rel=1e-5)
    assert lock_voltage(levels[::-1], frequencies[::-1], 4.01e9) == pytest.approx((v, gain), rel=1e-9)
    v, gain = lock_voltage([0.6, 0.75, 0.45], [frequencies[1], frequencies[2], frequencies[0]], 3.99e9)
    assert v == pytest.approx(0.547970, abs=1e-6)
    assert gain == pytest.approx(184.391e6, rel=1e-5)
    assert lock_voltage(levels, frequencies, 4e9) == pytest.approx((0.6, 200e6), rel=1e-9)


def test_lock_voltage_on_a_line_and_at_the_ends():
    levels = [0.45, 0.6, 0.75]
    frequencies = [4e9 + 220e6 * (v - 0.5) for v in levels]
    assert lock_voltage(levels, frequencies, 4e9) == pytest.approx((0.5, 220e6), rel=1e-6)
    assert lock_voltage(levels, frequencies, frequencies[0])[0] == pytest.approx(0.45, abs=1e-9)
    assert lock_voltage(levels, frequencies, frequencies[-1])[0] == pytest.approx(0.75, abs=1e-9)


def test_lock_voltage_rejects_outside_falling_and_turning():
    levels = [0.45, 0.6, 0.75]
    frequencies = [parabola(v) for v in levels]
    with pytest.raises(ValueError):
        lock_voltage(levels, frequencies, 4.2e9)
    with pytest.raises(ValueError):
        lock_voltage(levels, frequencies[::-1], 4e9)  # frequency falls with vctrl
    with pytest.raises(ValueError):
        # rises at every point but turns over between the last two
        lock_voltage(levels, [3.9e9, 4.05e9, 4.06e9], 4.055e9)


def test_lock_voltage_rejects_bad_input():
    with pytest.raises(ValueError):
        lock_voltage([0.45, 0.75], [3.97e9, 4.03e9], 4e9)
    with pytest.raises(ValueError):
        lock_voltage([0.45, 0.6, 0.6], [3.97e9, 4e9, 4.03e9], 4e9)
    with pytest.raises(ValueError):
        lock_voltage([0.45, 0.6, 0.75], [3.97e9, np.nan, 4.03e9], 4e9)
    with pytest.raises(ValueError):
        lock_voltage([0.45, 0.6, 0.75], [3.97e9, 4e9, 4.03e9], -4e9)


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


# TRANSFER

OFFSETS = np.array([-150, -110, -90, -60, -40, -30, -20, -10, 0, 10, 20, 30, 40, 60, 90, 110, 150]) * 1e-12


def kinked(below, above, zero=0.0):
    """Charge a cycle (C) with slope `below` (A) under the zero and `above` over it."""
    shifted = OFFSETS - zero
    return np.where(shifted < 0, below * shifted, above * shifted)


def test_slope_of_linear_transfer():
    charges = 3.7e-3 * OFFSETS
    for at in (0.0, 30e-12, -30e-12, 100e-12, -100e-12):
        assert transfer_slope(OFFSETS, charges, at, 10e-12) == pytest.approx(3.7e-3, rel=1e-9)


@pytest.mark.parametrize("below, above", [(2.0e-3, 4.0e-3), (4.0e-3, 2.0e-3)])
def test_slope_of_kinked_transfer(below, above):
    charges = kinked(below, above)
    assert transfer_slope(OFFSETS, charges, 30e-12, 10e-12) == pytest.approx(above, rel=1e-9)
    assert transfer_slope(OFFSETS, charges, -30e-12, 10e-12) == pytest.approx(below, rel=1e-9)
    assert transfer_slope(OFFSETS, charges, 100e-12, 10e-12) == pytest.approx(above, rel=1e-9)
    # across the kink: the mean of the two sides
    assert transfer_slope(OFFSETS, charges, 0.0, 10e-12) == pytest.approx((below + above) / 2, rel=1e-9)


def test_slope_sign_follows_the_charge():
    assert transfer_slope(OFFSETS, -3e-3 * OFFSETS, 20e-12, 10e-12) == pytest.approx(-3e-3, rel=1e-9)


@pytest.mark.parametrize("errors, charges, at", [
    (OFFSETS[::-1], 3e-3 * OFFSETS[::-1], 0.0),                              # unsorted
    (OFFSETS[:-1], 3e-3 * OFFSETS, 0.0),                                     # a point missing
    (OFFSETS, np.where(OFFSETS == 10e-12, np.nan, 3e-3 * OFFSETS), 0.0),     # NaN
    (OFFSETS, 3e-3 * OFFSETS, 145e-12),                                      # beyond the table
])
def test_slope_rejects(errors, charges, at):
    with pytest.raises(ValueError):
        transfer_slope(errors, charges, at, 10e-12)


@pytest.mark.parametrize("below, above", [(2.0e-3, 4.0e-3), (4.0e-3, 2.0e-3)])
@pytest.mark.parametrize("zero", [10e-12, -20e-12])
def test_zero_of_kinked_transfer(below, above, zero):
    assert transfer_zero(OFFSETS, kinked(below, above, zero)) == pytest.approx(zero, abs=1e-18)


@pytest.mark.parametrize("below, above, zero", [(2.0e-3, 4.0e-3, 10e-12 / 3), (4.0e-3, 2.0e-3, 20e-12 / 3)])
def test_zero_between_points_is_linear(below, above, zero):
    """A kink at 5 ps lies between the points at 0 and 10 ps: the line between them crosses elsewhere."""
    assert transfer_zero(OFFSETS, kinked(below, above, 5e-12)) == pytest.approx(zero, abs=1e-18)


def test_zero_on_a_point_and_its_sign():
    assert transfer_zero(OFFSETS, 3e-3 * (OFFSETS - 10e-12)) == pytest.approx(10e-12, abs=1e-18)
    assert transfer_zero(OFFSETS, -3e-3 * (OFFSETS + 25e-12)) == pytest.approx(-25e-12, abs=1e-18)


@pytest.mark.parametrize("errors, charges", [
    (OFFSETS, 3e-3 * OFFSETS + 1e-12),                          # no crossing
    (OFFSETS, 3e-3 * (np.abs(OFFSETS) - 50e-12)),               # two crossings
    (OFFSETS[::-1], 3e-3 * OFFSETS[::-1]),                      # unsorted
    (OFFSETS, np.where(OFFSETS == 0, np.nan, 3e-3 * OFFSETS)),  # NaN
    (OFFSETS[:1], OFFSETS[:1]),                                 # one point
])
def test_zero_rejects(errors, charges):
    with pytest.raises(ValueError):
        transfer_zero(errors, charges)


def test_cycle_charges_known():
    # triangles of 1 ns: 2 uA in the first cycle, -3 uA in the second
    t = np.array([0, 1, 2, 3, 8, 9, 9.5, 10, 10.5, 16]) * 1e-9
    current = np.array([0, 0, 2e-6, 0, 0, 0, -3e-6, 0, 0, 0])
    charges = cycle_charges(t, current, np.array([0.5, 8.5, 16]) * 1e-9)
    assert charges == pytest.approx([2e-15, -1.5e-15], abs=1e-22)


def test_cycle_charges_rejects():
    t = np.linspace(0, 16e-9, 33)
    with pytest.raises(ValueError):
        cycle_charges(t, np.zeros(33), np.array([0, 8, 17]) * 1e-9)     # past the record
    with pytest.raises(ValueError):
        cycle_charges(t, np.zeros(32), np.array([0, 8, 16]) * 1e-9)     # a point missing
    with pytest.raises(ValueError):
        cycle_charges(t, np.zeros(33), np.array([8, 0, 16]) * 1e-9)     # unsorted


def test_settled_charges_take_the_last_two_cycles():
    charges = np.array([1.0, 1.9, 2.0, -3.0, -3.05, -3.1]) * 1e-15
    assert settled_charges(charges, 3, 0.2e-15) == pytest.approx([1.95e-15, -3.075e-15], abs=1e-24)
    with pytest.raises(ValueError, match="moved"):
        settled_charges(charges, 3, 0.08e-15)
    with pytest.raises(ValueError):
        settled_charges(charges[:-1], 3, 0.2e-15)
    with pytest.raises(ValueError):
        settled_charges(np.where(charges > 0, np.nan, charges), 3, 0.2e-15)


def test_transfer_edges_and_pwl():
    ref, fb, each = transfer_edges([-20e-12, 30e-12], 2, 6e-9, 8e-9)
    assert ref == pytest.approx(np.array([6, 14, 22, 30]) * 1e-9)
    assert fb - ref == pytest.approx([-20e-12, -20e-12, 30e-12, 30e-12])
    assert each == pytest.approx([-20e-12, -20e-12, 30e-12, 30e-12])
    text = edge_pwl(fb[:1], 4e-9, 100e-12, 1.2).split()
    assert [float(value) for value in text] == pytest.approx(
        [0, 0, 5.93e-9, 0, 6.03e-9, 1.2, 9.93e-9, 1.2, 10.03e-9, 0], abs=1e-18)
    with pytest.raises(ValueError):
        transfer_edges([3e-9], 2, 6e-9, 8e-9)    # fb would cross the next edge
