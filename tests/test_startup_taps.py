import numpy as np
import pytest

from eisrot import startup

VDD = 1.2
LEVEL = VDD / 2
F0 = 4.0e9
STEP = 2e-12


def tap(t, lag, amplitude=VDD, middle=VDD / 2):
    """Sine lagging a 4 GHz reference by lag degrees."""
    return middle + amplitude / 2 * np.sin(2 * np.pi * (F0 * t + 0.1 - lag / 360.0))


def taps_with(lags, amplitudes=(VDD,) * 4, stop=5e-9, middles=(VDD / 2,) * 4):
    t = np.arange(0.0, stop, STEP)
    return t, [tap(t, lag, amplitude, middle)
               for lag, amplitude, middle in zip((0.0, *lags), amplitudes, middles)]


# LAGS

def test_lags_intended():
    t, taps = taps_with([45, 90, 135])
    assert startup.tap_lags(t, taps, LEVEL, 1e-9, 5e-9) == pytest.approx([45, 90, 135], abs=1.0)


def test_lags_unequal_both_orders():
    t, taps = taps_with([20, 170, 300])
    assert startup.tap_lags(t, taps, LEVEL, 1e-9, 5e-9) == pytest.approx([20, 170, 300], abs=1.0)
    t, taps = taps_with([300, 170, 20])
    assert startup.tap_lags(t, taps, LEVEL, 1e-9, 5e-9) == pytest.approx([300, 170, 20], abs=1.0)


def test_lags_near_zero_do_not_split():
    t, taps = taps_with([359, 90, 135])
    lags = startup.tap_lags(t, taps, LEVEL, 1e-9, 5e-9)
    assert abs(((lags[0] + 180) % 360) - 180 + 1) < 0.5


def test_lags_dead_tap_is_nan():
    # a dead tap held low, as a stalled line node leaves its buffer
    t, taps = taps_with([45, 90, 135], amplitudes=(VDD, VDD, 0.02, VDD), middles=(0.6, 0.6, 0.1, 0.6))
    lags = startup.tap_lags(t, taps, LEVEL, 1e-9, 5e-9)
    assert np.isnan(lags[1])
    assert lags[0] == pytest.approx(45, abs=1.0)


def test_lags_dead_reference_fails():
    t, taps = taps_with([45, 90, 135], amplitudes=(0.02, VDD, VDD, VDD), middles=(1.1, 0.6, 0.6, 0.6))
    with pytest.raises(ValueError):
        startup.tap_lags(t, taps, LEVEL, 1e-9, 5e-9)


def test_lags_bad_input_fails():
    t, taps = taps_with([45, 90, 135])
    with pytest.raises(ValueError):
        startup.tap_lags(t, taps[:3], LEVEL, 1e-9, 5e-9)
    with pytest.raises(ValueError):
        startup.tap_lags(t, taps, LEVEL, 5e-9, 1e-9)
    taps[2] = taps[2].copy()
    taps[2][10] = np.nan
    with pytest.raises(ValueError):
        startup.tap_lags(t, taps, LEVEL, 1e-9, 5e-9)


# SWINGS

def test_swings_known():
    t, taps = taps_with([45, 90, 135], amplitudes=(1.2, 0.6, 0.02, 0.3))
    assert startup.tap_swings(t, taps, 1e-9, 5e-9) == pytest.approx([1.2, 0.6, 0.02, 0.3], rel=0.01)


def test_swings_window_only():
    t = np.arange(0.0, 4e-9, STEP)
    wave = np.where(t < 2e-9, tap(t, 0.0), VDD / 2 + 0.05 * np.sin(2 * np.pi * F0 * t))
    assert startup.tap_swings(t, [wave], 2.5e-9, 4e-9)[0] == pytest.approx(0.1, rel=0.02)
    assert startup.tap_swings(t, [wave], 0.0, 1.9e-9)[0] == pytest.approx(VDD, rel=0.01)


def test_swings_bad_input_fails():
    t, taps = taps_with([45, 90, 135])
    with pytest.raises(ValueError):
        startup.tap_swings(t, [taps[0][:-1]], 1e-9, 5e-9)
    with pytest.raises(ValueError):
        startup.tap_swings(t, [], 1e-9, 5e-9)
    with pytest.raises(ValueError):
        startup.tap_swings(t, taps, 6e-9, 7e-9)
    with pytest.raises(ValueError):
        startup.tap_swings(t, [np.full(t.shape, np.nan)], 1e-9, 5e-9)
