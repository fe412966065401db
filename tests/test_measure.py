import numpy as np
import pytest

from eisrot import measure
from eisrot.measure import (band_overlap, crossings, edge_delay, fine_range, frequency,
                            gain_spread, local_gain, loop_phase_errors, phase_errors, tap_lag_deg,
                            residual)

F_OSC = 4.0e9
T_OSC = 1 / F_OSC
T_REF = 8e-9


def sine(f, cycles=10.3, points=50, phase=0.0):
    t = np.arange(0, cycles / f, 1 / (f * points))
    return t, np.sin(2 * np.pi * f * t + phase)


def square(f, duty=0.5, delay=0.0, cycles=10, edge=10e-12, step=1e-12):
    """0 to 1.2 V square wave with linear edges, rising at delay + k/f."""
    t = np.arange(0, cycles / f, step)
    phase = np.mod(t - delay, 1 / f)
    high = duty / f
    v = np.clip(np.minimum(phase / edge, (high - phase) / edge + 1), 0, 1)
    return t, 1.2 * v


# CROSSINGS

def test_crossings_interpolate_linearly():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 2.0, 4.0, 0.0]
    assert crossings(t, v, 1.0, "rise") == pytest.approx([0.5])
    assert crossings(t, v, 1.0, "fall") == pytest.approx([2.75])


def test_crossings_of_sine():
    t, v = sine(F_OSC, phase=0.3)
    rise = crossings(t, v, 0.0, "rise")
    fall = crossings(t, v, 0.0, "fall")
    first = (2 * np.pi - 0.3) / (2 * np.pi * F_OSC)
    assert rise == pytest.approx(first + np.arange(rise.size) * T_OSC, abs=1e-3 * T_OSC)
    assert fall == pytest.approx(first - T_OSC / 2 + np.arange(fall.size) * T_OSC, abs=1e-3 * T_OSC)


def test_crossings_sample_on_level_counted_once():
    assert crossings([0, 1, 2, 3], [0, 1, 1, 2], 1.0) == pytest.approx([1.0])


@pytest.mark.parametrize("t, v, edge, message", [
    ([], [], "rise", "empty"),
    ([0, 1, 2], [0, 1], "rise", "3 points"),
    ([0, 1, 2], [0, np.nan, 1], "rise", "NaN"),
    ([0, 2, 1], [0, 1, 2], "rise", "increasing"),
    ([0, 1, 1], [0, 1, 2], "rise", "increasing"),
    ([0, 1, 2], [0, 1, 2], "rising", "edge"),
])
def test_crossings_reject(t, v, edge, message):
    with pytest.raises(ValueError, match=message):
        crossings(t, v, 0.5, edge)


def test_crossings_reject_nan_level():
    with pytest.raises(ValueError, match="level"):
        crossings([0, 1], [0, 1], np.nan)


# FREQUENCY

def test_frequency_of_sine():
    t, v = sine(F_OSC)
    assert frequency(t, v, 0.0) == pytest.approx(F_OSC, rel=1e-6)


def test_frequency_of_narrow_square():
    t, v = square(F_OSC, duty=0.3, delay=20e-12)
    assert frequency(t, v, 0.6) == pytest.approx(F_OSC, rel=1e-6)


def test_frequency_after_start():
    t1, v1 = sine(3.0e9, cycles=5, points=200)
    t2, v2 = sine(F_OSC, cycles=6, points=200)
    t = np.concatenate([t1, t1[-1] + 1e-13 + t2])
    v = np.concatenate([v1, v2])
    assert frequency(t, v, 0.0, start=t1[-1]) == pytest.approx(F_OSC, rel=1e-3)
    assert frequency(t, v, 0.0) < 3.7e9


def test_frequency_needs_three_crossings():
    t, v = sine(F_OSC, cycles=2.5)
    with pytest.raises(ValueError, match="need 3"):
        frequency(t, v, 0.0, start=T_OSC / 2)


# PHASE ERRORS

REF = np.arange(10) * T_REF


@pytest.mark.parametrize("offset", [10e-12, -10e-12, 0.3 * T_REF, -0.3 * T_REF])
def test_phase_errors_sign(offset):
    errors = phase_errors(REF, REF + offset, T_REF)
    assert errors == pytest.approx(np.full(10, offset), abs=1e-18)
    assert phase_errors(REF + offset, REF, T_REF) == pytest.approx(-errors, abs=1e-18)


def test_phase_errors_nearest_edge():
    # fb 0.6 T late is 0.4 T early for the next reference edge
    errors = phase_errors(REF, REF + 0.6 * T_REF, T_REF)
    assert errors == pytest.approx(np.full(9, -0.4 * T_REF))


def test_phase_errors_skip_unmatched():
    errors = phase_errors(REF, REF[:5] + 25e-12, T_REF)
    assert errors == pytest.approx(np.full(5, 25e-12))


def test_phase_errors_from_waveforms():
    t, ref = square(1 / T_REF, cycles=4, step=5e-12)
    _, fb = square(1 / T_REF, cycles=4, delay=40e-12, step=5e-12)
    errors = phase_errors(crossings(t, ref, 0.6), crossings(t, fb, 0.6), T_REF)
    assert errors == pytest.approx(np.full(4, 40e-12), abs=1e-15)


@pytest.mark.parametrize("ref, fb, period, message", [
    ([], [1e-9], T_REF, "ref_edges: empty"),
    ([1e-9], [], T_REF, "fb_edges: empty"),
    ([2e-9, 1e-9], [1e-9], T_REF, "time order"),
    ([1e-9], [1e-9], 0.0, "period"),
    ([1e-9], [np.nan], T_REF, "NaN"),
])
def test_phase_errors_reject(ref, fb, period, message):
    with pytest.raises(ValueError, match=message):
        phase_errors(ref, fb, period)


# EDGE DELAY

def test_edge_delay_rise_and_fall():
    t, a = square(1e9, delay=100e-12, cycles=4)
    _, b = square(1e9, delay=137e-12, cycles=4)
    assert edge_delay(t, a, b, 0.6) == pytest.approx(np.full(4, 37e-12), abs=1e-15)
    assert edge_delay(t, a, b, 0.6, "fall", "fall") == pytest.approx(np.full(4, 37e-12), abs=1e-15)
    assert edge_delay(t, a, b, 0.6, "rise", "fall") == pytest.approx(np.full(4, 537e-12), abs=1e-15)


def test_edge_delay_divider():
    t, clock = square(1e9, delay=100e-12, cycles=8)
    _, half = square(0.5e9, delay=150e-12, cycles=4)
    assert edge_delay(t, clock, half, 0.6) == pytest.approx(np.full(4, 50e-12), abs=1e-15)


def test_edge_delay_without_edges():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="no rise edge"):
        edge_delay(t, np.zeros(11), np.linspace(0, 1, 11), 0.5)


# RESIDUAL

@pytest.mark.parametrize("errors, count, expected", [
    ([5, -1, 3, -7, 2], 2, 7),
    ([5, -1, 3, 2, -7], 2, 7),
    ([5, -1, 3, -7, 2], 1, 2),
    ([5, -1, 3, -7, 2], 5, 7),
    ([-9, 1, 4], 3, 9),
    ([1, 4, -9], 3, 9),
])
def test_residual(errors, count, expected):
    assert residual(errors, count) == expected


@pytest.mark.parametrize("errors, count, message", [
    ([1, 2], 3, "need the last 3"),
    ([], 1, "empty"),
    ([1, np.nan], 1, "NaN"),
    ([1, 2], 0, "count"),
])
def test_residual_reject(errors, count, message):
    with pytest.raises(ValueError, match=message):
        residual(errors, count)


# FINE RANGE AND OVERLAP

def test_fine_range():
    assert fine_range([4.00e9, 4.10e9, 3.95e9]) == pytest.approx(150e6)
    assert fine_range([4.10e9, 3.95e9, 4.00e9]) == pytest.approx(150e6)


@pytest.mark.parametrize("frequencies, message", [([4e9], "at least 2"), ([], "empty"), ([4e9, np.nan], "NaN")])
def test_fine_range_reject(frequencies, message):
    with pytest.raises(ValueError, match=message):
        fine_range(frequencies)


@pytest.mark.parametrize("bands, expected", [
    ([(1.0, 3.0), (2.0, 5.0), (4.5, 6.0)], 0.5),
    ([(1.0, 3.0), (2.5, 5.0), (3.0, 6.0)], 0.5),
    ([(4.5, 6.0), (2.0, 5.0), (1.0, 3.0)], 0.5),
    ([(1.0, 2.0), (3.0, 4.0), (3.5, 5.0)], -1.0),
    ([(3.5, 5.0), (3.0, 4.0), (1.0, 2.0)], -1.0),
])
def test_band_overlap(bands, expected):
    assert band_overlap(np.array(bands) * 1e9) == pytest.approx(expected * 1e9)


@pytest.mark.parametrize("bands, message", [
    ([(1.0, 2.0)], "need at least 2"),
    ([], "pairs"),
    ([(1.0, 2.0), (3.0, 2.5)], "band 1"),
    ([(1.0, 2.0), (np.nan, 3.0)], "NaN"),
])
def test_band_overlap_reject(bands, message):
    with pytest.raises(ValueError, match=message):
        band_overlap(bands)


# GAIN

VCTRL = np.round(np.arange(0.30, 0.9001, 0.02), 10)


def test_local_gain_of_quadratic():
    k, a = 200e6, 50e6
    v_mid, gain = local_gain(VCTRL, 3.9e9 + k * VCTRL + a * VCTRL**2)
    assert v_mid == pytest.approx(VCTRL[:-1] + 0.01)
    assert gain == pytest.approx(k + 2 * a * v_mid, rel=1e-9)


@pytest.mark.parametrize("vctrl, frequency, message", [
    ([0.5, 0.4], [4.0e9, 4.1e9], "increasing"),
    ([0.5], [4.0e9], "at least 2"),
    ([0.4, 0.5], [4.0e9], "2 points"),
])
def test_local_gain_reject(vctrl, frequency, message):
    with pytest.raises(ValueError, match=message):
        local_gain(vctrl, frequency)


def stepped_sweep(gains):
    """Sweep over VCTRL with the given gain in each 20 mV step."""
    return 4.0e9 + np.concatenate([[0.0], np.cumsum(np.asarray(gains) * 0.02)])


def bumps(first, second, at_first=10, at_second=18):
    gains = np.full(VCTRL.size - 1, 200e6)
    gains[at_first], gains[at_second] = first, second
    return gains


def test_gain_spread_linear_is_zero():
    assert gain_spread(VCTRL, 4e9 + 200e6 * VCTRL, 0.6, 0.15) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second, worst", [
    (260e6, 180e6, 260e6),
    (180e6, 260e6, 260e6),
    (130e6, 230e6, 130e6),
    (230e6, 130e6, 130e6),
])
def test_gain_spread_picks_worst(first, second, worst):
    secant = 200e6 + (first + second - 400e6) * 0.02 / 0.30
    spread = gain_spread(VCTRL, stepped_sweep(bumps(first, second)), 0.6, 0.15)
    assert spread == pytest.approx(abs(worst / secant - 1), rel=1e-6)


def test_gain_spread_ignores_outside_window():
    gains = bumps(400e6, 210e6, at_first=2, at_second=12)
    spread = gain_spread(VCTRL, stepped_sweep(gains), 0.6, 0.15)
    assert spread == pytest.approx(210e6 / (200e6 + 10e6 * 0.02 / 0.30) - 1, rel=1e-6)


@pytest.mark.parametrize("centre, half_width, message", [
    (0.8, 0.15, "outside the sweep"),
    (0.6, 0.0, "half_width"),
])
def test_gain_spread_reject(centre, half_width, message):
    with pytest.raises(ValueError, match=message):
        gain_spread(VCTRL, 4e9 + 200e6 * VCTRL, centre, half_width)


def test_gain_spread_flat_sweep():
    with pytest.raises(ValueError, match="secant"):
        gain_spread(VCTRL, np.full(VCTRL.size, 4e9), 0.6, 0.15)


# LOOP PHASE ERRORS

def test_loop_phase_errors_lag_and_lead():
    t, ref = square(1 / T_REF, cycles=6, step=5e-12)
    _, late = square(1 / T_REF, cycles=6, delay=300e-12, step=5e-12)
    edges, errors = loop_phase_errors(t, ref, late, 0.6, T_REF)
    assert errors == pytest.approx(np.full(edges.size, 300e-12), abs=1e-14)
    _, errors = loop_phase_errors(t, late, ref, 0.6, T_REF)
    assert errors == pytest.approx(np.full(errors.size, -300e-12), abs=1e-14)


def test_loop_phase_errors_after_and_last_edge():
    t, ref = square(1 / T_REF, cycles=6, step=5e-12)
    _, fb = square(1 / T_REF, cycles=6, delay=50e-12, step=5e-12)
    edges, _ = loop_phase_errors(t, ref, fb, 0.6, T_REF)
    later, _ = loop_phase_errors(t, ref, fb, 0.6, T_REF, after=edges[2])
    assert later.size == edges.size - 3
    assert edges[-1] < t[-1] - T_REF / 2


def test_loop_phase_errors_missing_fb():
    t, ref = square(1 / T_REF, cycles=6, step=5e-12)
    _, slow = square(0.5 / T_REF, cycles=3, delay=20e-12, step=5e-12)
    with pytest.raises(ValueError, match="no fb edge"):
        loop_phase_errors(t, ref, slow, 0.6, T_REF)
    with pytest.raises(ValueError, match="no rising ref or fb edge"):
        loop_phase_errors(t, ref, np.zeros_like(ref), 0.6, T_REF)


# TAP LAG

@pytest.mark.parametrize("lag_deg", [45.0, 90.0, 315.0])
def test_tap_lag_of_known_phases(lag_deg):
    t, first = square(F_OSC, cycles=12, step=0.5e-12)
    _, second = square(F_OSC, cycles=12, delay=lag_deg / 360 * T_OSC, step=0.5e-12)
    assert tap_lag_deg(t, first, second, 0.6, 0.0, t[-1]) == pytest.approx(lag_deg, abs=0.5)


def test_tap_lag_swapped_taps_read_the_other_way():
    t, first = square(F_OSC, cycles=12, step=0.5e-12)
    _, second = square(F_OSC, cycles=12, delay=T_OSC / 8, step=0.5e-12)
    assert tap_lag_deg(t, second, first, 0.6, 0.0, t[-1]) == pytest.approx(315.0, abs=0.5)


def test_tap_lag_window_and_missing_tap():
    t, first = square(F_OSC, cycles=12, step=0.5e-12)
    with pytest.raises(ValueError, match="no edge of the second tap"):
        tap_lag_deg(t, first, np.zeros_like(first), 0.6, 0.0, t[-1])
    with pytest.raises(ValueError, match="no edge of the second tap"):
        tap_lag_deg(t, first, first, 0.6, t[-1] + 1e-9, t[-1] + 2e-9)


# RAMP GAIN

def ramp_edges(gain, rate=0.048e9, lag=0.0, f0=4.0e9, v0=0.45, centre=0.58, stop=6e-9):
    """Rising p0 edges of a ring whose frequency follows vctrl = v0 + rate t, lag seconds late."""
    t = np.linspace(0, stop, 60001)
    vctrl = v0 + rate * t
    frequency = f0 + gain * (v0 + rate * (t - lag) - centre)
    cycles = np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(t))))
    edges = np.interp(np.arange(1, int(cycles[-1])), cycles, t)
    return edges, t, vctrl


@pytest.mark.parametrize("gain", [200e6, 100e6])
def test_ramp_gain_known(gain):
    edges, t, vctrl = ramp_edges(gain)
    assert measure.ramp_gain(edges, t, vctrl, 0.52, 0.64) == pytest.approx(gain, rel=0.01)


def test_ramp_gain_ignores_a_steady_lag():
    edges, t, vctrl = ramp_edges(200e6, lag=0.5e-9)
    assert measure.ramp_gain(edges, t, vctrl, 0.52, 0.64) == pytest.approx(200e6, rel=0.01)


def test_ramp_gain_reads_its_window():
    # a gain that grows with vctrl: the fitted slope is the one of the window's middle
    t = np.linspace(0, 6e-9, 60001)
    vctrl = 0.45 + 0.048e9 * t
    frequency = 4.0e9 + 200e6 * (vctrl - 0.58) + 500e6 * (vctrl - 0.58) ** 2
    cycles = np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(t))))
    edges = np.interp(np.arange(1, int(cycles[-1])), cycles, t)
    low = measure.ramp_gain(edges, t, vctrl, 0.46, 0.56)
    high = measure.ramp_gain(edges, t, vctrl, 0.62, 0.72)
    assert low == pytest.approx(200e6 + 1000e6 * (0.51 - 0.58), rel=0.02)
    assert high == pytest.approx(200e6 + 1000e6 * (0.67 - 0.58), rel=0.02)


def test_ramp_gain_rejects():
    edges, t, vctrl = ramp_edges(200e6)
    with pytest.raises(ValueError, match="need 8"):
        measure.ramp_gain(edges, t, vctrl, 0.58, 0.585)
    with pytest.raises(ValueError, match="does not rise"):
        measure.ramp_gain(edges, t, vctrl[::-1], 0.52, 0.64)
    with pytest.raises(ValueError, match="empty"):
        measure.ramp_gain(edges, t, vctrl, 0.64, 0.52)
    with pytest.raises(ValueError, match="time order"):
        measure.ramp_gain(edges[::-1], t, vctrl, 0.52, 0.64)
    bad = vctrl.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.ramp_gain(edges, t, bad, 0.52, 0.64)
    with pytest.raises(ValueError):
        measure.ramp_gain(edges, t[:-1], vctrl, 0.52, 0.64)


# SETTLED GAIN

def bowed(v, gain=200e6):
    """4 GHz at 0.5 V, slope gain there, growing 800 MHz/V a volt."""
    v = np.asarray(v, dtype=float)
    return 4.0e9 + gain * (v - 0.5) + 400e6 * (v - 0.5) ** 2


@pytest.mark.parametrize("points", [(0.52, 0.55, 0.58), (0.51, 0.56, 0.57, 0.60)])
def test_settled_gain_known_curve(points):
    # slope at 0.55 V: 200 + 800 * 0.05 MHz/V
    assert measure.settled_gain(points, bowed(points), 0.55, 0.05) == pytest.approx(240e6, rel=1e-9)


def test_settled_gain_centred_difference():
    points = (0.62, 0.68)
    assert measure.settled_gain(points, bowed(points), 0.65, 0.03) == pytest.approx(320e6, rel=1e-9)


@pytest.mark.parametrize("gain", [100e6, 200e6])
def test_settled_gain_factor_two(gain):
    points = (0.47, 0.50, 0.53)
    assert measure.settled_gain(points, bowed(points, gain), 0.50, 0.03) == pytest.approx(gain, rel=1e-9)


def test_settled_gain_sign():
    points = np.array((0.47, 0.50, 0.53))
    assert measure.settled_gain(points, 8e9 - bowed(points), 0.50, 0.03) == pytest.approx(-200e6, rel=1e-9)


def test_settled_gain_order_and_repeats():
    points = np.array((0.58, 0.52, 0.55, 0.55, 0.40))
    # unsorted, a voltage twice, and a point outside the window that must not count
    frequencies = bowed(points)
    frequencies[-1] += 50e6
    assert measure.settled_gain(points, frequencies, 0.55, 0.03) == pytest.approx(240e6, rel=1e-9)


def test_settled_gain_rejects():
    points = np.array((0.52, 0.55, 0.58))
    with pytest.raises(ValueError, match="outside the points"):
        measure.settled_gain(points, bowed(points), 0.60, 0.05)
    with pytest.raises(ValueError, match="need 2"):
        measure.settled_gain(points, bowed(points), 0.55, 0.01)
    with pytest.raises(ValueError, match="need 2"):
        measure.settled_gain((0.55, 0.55), (4.0e9, 4.0e9), 0.55, 0.03)
    bad = bowed(points)
    bad[1] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.settled_gain(points, bad, 0.55, 0.05)
    with pytest.raises(ValueError, match="points"):
        measure.settled_gain(points, bowed(points)[:2], 0.55, 0.05)
    with pytest.raises(ValueError, match="half_width"):
        measure.settled_gain(points, bowed(points), 0.55, 0.0)
    with pytest.raises(ValueError, match="at must"):
        measure.settled_gain(points, bowed(points), np.nan, 0.05)


# STEP LAG

LAG_TIMES = np.arange(0.125e-9, 16e-9, 0.25e-9)


@pytest.mark.parametrize("fraction, fast, slow", [(0.15, 0.3e-9, 5e-9), (0.7, 0.5e-9, 2.5e-9)])
def test_step_lag_known(fraction, fast, slow):
    change = measure.two_pole_step(LAG_TIMES, 6e6, fraction, fast, slow)
    final, found, found_fast, found_slow = measure.step_lag(LAG_TIMES, change)
    assert final == pytest.approx(6e6, rel=1e-4)
    assert found == pytest.approx(fraction, abs=1e-3)
    assert found_fast == pytest.approx(fast, rel=1e-3)
    assert found_slow == pytest.approx(slow, rel=1e-3)


def test_step_lag_either_pole_order():
    # the slow pole given first: the fit still names the longer time constant slow
    change = measure.two_pole_step(LAG_TIMES, 6e6, 0.85, 5e-9, 0.3e-9)
    _, fraction, fast, slow = measure.step_lag(LAG_TIMES, change)
    assert (fraction, fast, slow) == pytest.approx((0.15, 0.3e-9, 5e-9), rel=1e-3)


def test_step_lag_factor_two_and_sign():
    one = measure.step_lag(LAG_TIMES, measure.two_pole_step(LAG_TIMES, 6e6, 0.2, 0.3e-9, 3e-9))
    two = measure.step_lag(LAG_TIMES, measure.two_pole_step(LAG_TIMES, -12e6, 0.2, 0.3e-9, 6e-9))
    assert two[0] == pytest.approx(-2 * one[0], rel=1e-3)
    assert two[1] == pytest.approx(one[1], abs=1e-3)
    assert two[3] == pytest.approx(2 * one[3], rel=1e-3)


def test_step_lag_noise():
    change = measure.two_pole_step(LAG_TIMES, 6e6, 0.15, 0.3e-9, 5e-9)
    change = change + np.random.default_rng(1).normal(0, 0.05e6, LAG_TIMES.size)
    final, fraction, _, slow = measure.step_lag(LAG_TIMES, change)
    assert final == pytest.approx(6e6, rel=0.01)
    assert fraction == pytest.approx(0.15, abs=0.02)
    assert slow == pytest.approx(5e-9, rel=0.1)


def test_step_lag_rejects():
    change = measure.two_pole_step(LAG_TIMES, 6e6, 0.15, 0.3e-9, 5e-9)
    with pytest.raises(ValueError, match="no two-pole"):
        measure.step_lag(LAG_TIMES, np.random.default_rng(2).normal(0, 1e6, LAG_TIMES.size))
    with pytest.raises(ValueError, match="no two-pole"):
        # a ringing response is no lag
        measure.step_lag(LAG_TIMES, 6e6 * (1 - np.exp(-LAG_TIMES / 2e-9) * np.cos(LAG_TIMES * 2e9)))
    with pytest.raises(ValueError, match="beyond the"):
        measure.step_lag(LAG_TIMES, measure.two_pole_step(LAG_TIMES, 6e6, 0.5, 0.3e-9, 40e-9))
    with pytest.raises(ValueError, match="need 8"):
        measure.step_lag(LAG_TIMES[:6], change[:6])
    with pytest.raises(ValueError, match="no change"):
        measure.step_lag(LAG_TIMES, np.zeros_like(LAG_TIMES))
    bad = change.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.step_lag(LAG_TIMES, bad)
    with pytest.raises(ValueError, match="increasing"):
        measure.step_lag(LAG_TIMES[::-1], change)


def test_step_share():
    change = measure.two_pole_step(LAG_TIMES, 6e6, 0.15, 0.3e-9, 5e-9)
    expected = 1 - 0.85 * np.exp(-1 / 0.3) - 0.15 * np.exp(-1 / 5)
    assert measure.step_share(LAG_TIMES, change, 6e6, 1e-9) == pytest.approx(expected, abs=0.01)
    assert measure.step_share(LAG_TIMES, -change, -6e6, 1e-9) == pytest.approx(expected, abs=0.01)
    with pytest.raises(ValueError, match="outside the record"):
        measure.step_share(LAG_TIMES, change, 6e6, 20e-9)
    with pytest.raises(ValueError, match="nonzero"):
        measure.step_share(LAG_TIMES, change, 0.0, 1e-9)


def stepped_edges(step_hz, at=4.5e-9, stop=20e-9, f0=4.0e9):
    """Edges of a ring at f0 that jumps by step_hz at a time."""
    t = np.linspace(0, stop, 400001)
    frequency = f0 + np.where(t >= at, step_hz, 0.0)
    cycles = np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(t))))
    return np.interp(np.arange(1, int(cycles[-1])), cycles, t)


@pytest.mark.parametrize("step", [6e6, -12e6])
def test_cycle_change(step):
    times, change = measure.cycle_change(stepped_edges(step), stepped_edges(0.0), 4.5e-9)
    assert np.all(np.abs(change[times < -0.2e-9]) < 1e3)
    assert change[times > 0.2e-9] == pytest.approx(np.full(np.count_nonzero(times > 0.2e-9), step), rel=1e-3)
    assert times[-1] < 20e-9 - 4.5e-9


def test_cycle_change_rejects():
    edges = stepped_edges(6e6)
    with pytest.raises(ValueError, match="need 3"):
        measure.cycle_change(edges[:2], edges, 4.5e-9)
    with pytest.raises(ValueError, match="time order"):
        measure.cycle_change(edges[::-1], edges, 4.5e-9)
    with pytest.raises(ValueError, match="outside the reference"):
        measure.cycle_change(edges[-10:], edges[:10], 4.5e-9)
    with pytest.raises(ValueError, match="step_at"):
        measure.cycle_change(edges, edges, np.nan)


def test_step_lag_record_from_later():
    # the bench leaves out the first cycles after the step; times still count from the step
    late = LAG_TIMES[LAG_TIMES >= 0.5e-9]
    change = measure.two_pole_step(late, 6e6, 0.15, 0.3e-9, 5e-9)
    final, fraction, fast, slow = measure.step_lag(late, change)
    assert (final, fraction, fast, slow) == pytest.approx((6e6, 0.15, 0.3e-9, 5e-9), rel=1e-3)
