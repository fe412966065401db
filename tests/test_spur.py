import numpy as np
import pytest

from eisrot.spur import fundamental, last_cycles, sideband_dbc

F_REF = 125e6
PERIOD = 1 / F_REF


def ripple(t, amplitude=2e-3, phase=0.7):
    """Mid-supply offset, the fundamental and a second harmonic."""
    return (0.6 + amplitude * np.sin(2 * np.pi * F_REF * t + phase)
            + 0.5e-3 * np.cos(2 * np.pi * 2 * F_REF * t + 0.3))


# FUNDAMENTAL

def test_even_grid_gives_the_amplitude():
    t = np.linspace(0, 8 * PERIOD, 8 * 64 + 1)
    assert fundamental(t, ripple(t), F_REF) == pytest.approx(2e-3, rel=1e-9)


def test_uneven_grid_gives_the_amplitude():
    rng = np.random.default_rng(7)
    steps = rng.uniform(5e-12, 20e-12, 6000)
    t = np.concatenate(([0], np.cumsum(steps)))
    t = t[t < 8 * PERIOD]
    t = np.append(t, 8 * PERIOD)
    assert fundamental(t, ripple(t), F_REF) == pytest.approx(2e-3, rel=1e-4)


def test_last_cycles_drop_the_start():
    # a large start-up step in the first 3 ns must not reach the last 8 cycles
    t = np.linspace(0, 12.3 * PERIOD, 12 * 300 + 91)
    v = ripple(t) + np.where(t < 3e-9, 0.1, 0.0)
    window_t, window_v = last_cycles(t, v, F_REF, 8)
    assert window_t[-1] - window_t[0] == pytest.approx(8 * PERIOD, rel=1e-12)
    assert window_t[0] > 3e-9
    assert fundamental(window_t, window_v, F_REF) == pytest.approx(2e-3, rel=1e-4)


def test_cycles_ending_inside_the_record():
    # the window ends on an arbitrary point between samples
    t = np.linspace(0, 12 * PERIOD, 12 * 64 + 1)
    v = ripple(t) + np.where(t > 9e-9 * 8, 0.1, 0.0)
    window_t, window_v = last_cycles(t, v, F_REF, 4, end=8.7e-9 * 8)
    assert window_t[0] == pytest.approx(4.7 * PERIOD, rel=1e-12)
    assert window_t[-1] == pytest.approx(8.7 * PERIOD, rel=1e-12)
    assert fundamental(window_t, window_v, F_REF) == pytest.approx(2e-3, rel=1e-3)


def test_cycles_end_outside_the_record_fails():
    t = np.linspace(0, 12 * PERIOD, 1001)
    with pytest.raises(ValueError, match="outside"):
        last_cycles(t, ripple(t), F_REF, 4, end=13 * PERIOD)


def test_last_cycles_need_a_long_record():
    t = np.linspace(0, 7.5 * PERIOD, 1001)
    with pytest.raises(ValueError, match="cycles"):
        last_cycles(t, ripple(t), F_REF, 8)


@pytest.mark.parametrize("span", [7.5, 8.01, 0.5])
def test_not_whole_cycles_fail(span):
    t = np.linspace(0, span * PERIOD, 1001)
    with pytest.raises(ValueError, match="whole"):
        fundamental(t, ripple(t), F_REF)


def test_empty_fails():
    with pytest.raises(ValueError):
        fundamental([], [], F_REF)


def test_nan_fails():
    t = np.linspace(0, 8 * PERIOD, 1001)
    v = ripple(t)
    v[500] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        fundamental(t, v, F_REF)


def test_unequal_lengths_fail():
    t = np.linspace(0, 8 * PERIOD, 1001)
    with pytest.raises(ValueError, match="points"):
        fundamental(t, ripple(t)[:-1], F_REF)


def test_time_going_back_fails():
    t = np.linspace(0, 8 * PERIOD, 1001)
    t[10], t[11] = t[11], t[10]
    with pytest.raises(ValueError, match="increasing"):
        fundamental(t, ripple(t), F_REF)


# SIDEBAND

def test_sideband_by_hand():
    # 200 MHz/V times 2.5 mV is 0.5 MHz of deviation: index 0.004, sideband 0.002
    assert sideband_dbc(200e6, 2.5e-3, F_REF) == pytest.approx(20 * np.log10(0.002), abs=1e-9)


def test_double_amplitude_adds_six_db():
    low = sideband_dbc(210e6, 1e-3, F_REF)
    high = sideband_dbc(210e6, 2e-3, F_REF)
    assert high - low == pytest.approx(6.0206, abs=1e-4)


def test_measured_ripple_to_sideband():
    t = np.linspace(0, 8 * PERIOD, 8 * 64 + 1)
    low = sideband_dbc(210e6, fundamental(t, ripple(t, 1e-3), F_REF), F_REF)
    high = sideband_dbc(210e6, fundamental(t, ripple(t, 2e-3), F_REF), F_REF)
    assert high - low == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("kvco, amplitude, f_ref", [(0, 1e-3, F_REF), (210e6, 0, F_REF), (210e6, 1e-3, 0),
                                                     (np.nan, 1e-3, F_REF), (210e6, -1e-3, F_REF)])
def test_sideband_rejects(kvco, amplitude, f_ref):
    with pytest.raises(ValueError, match="positive"):
        sideband_dbc(kvco, amplitude, f_ref)


def test_wide_band_fails():
    with pytest.raises(ValueError, match="narrow-band"):
        sideband_dbc(210e6, 0.5, F_REF)
