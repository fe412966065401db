import numpy as np
import pytest

from eisrot import blocks

VDD = 1.2
GAIN = 200e6  # Hz/V


def line(v, at=0.6, frequency=4.0e9, gain=GAIN):
    return frequency + gain * (np.asarray(v, dtype=float) - at)


# LOCK POINT

def test_window_grid():
    grid = blocks.window_grid(VDD)
    assert grid.size == 61
    assert (grid[0], grid[-1]) == (0.3, 0.9)
    assert blocks.window_grid(1.26)[-1] == pytest.approx(0.96, rel=1e-9, abs=0)


def test_mean_curve_of_up_and_down():
    # the up ramp reads 10 MHz low and the down ramp 30 MHz high: the mean is 10 MHz high
    grid = blocks.window_grid(VDD)
    v = np.linspace(0.2, 1.0, 81)
    curve = blocks.mean_curve(grid, [(v, line(v) - 10e6), (v, line(v) + 30e6)])
    assert curve == pytest.approx(line(grid) + 10e6, rel=1e-12, abs=0)
    assert float(np.interp(blocks.TARGET, curve, grid)) == pytest.approx(0.55, rel=1e-9, abs=0)


def test_mean_curve_rejects():
    grid = blocks.window_grid(VDD)
    v = np.linspace(0.2, 1.0, 81)
    short = np.linspace(0.35, 1.0, 66)
    with pytest.raises(RuntimeError, match="not the window"):
        blocks.mean_curve(grid, [(v, line(v)), (short, line(short))])
    with pytest.raises(RuntimeError, match="monotonically"):
        blocks.mean_curve(grid, [(v, line(v, gain=-GAIN))] * 2)
    # the whole band above 4.0 GHz
    with pytest.raises(RuntimeError, match="monotonically"):
        blocks.mean_curve(grid, [(v, line(v, frequency=4.2e9))] * 2)


def ramp_wave(rate, capacitance, start=0.3, period=250e-12, stop=20e-9):
    """vctrl ramping at `rate` V/s from `start`, its source sinking C times the rate, p0 edges each period."""
    t = np.linspace(0, stop, 20001)
    wave = {"time": t, "v(vctrl)": start + rate * t, "i(vvctrl)": np.full(t.size, -capacitance * rate)}
    return wave, np.arange(period, stop, period)


@pytest.mark.parametrize("capacitance, rate", [(7.4e-12, 48e6), (3.0e-12, 48e6), (7.4e-12, -48e6)])
def test_ramp_capacitance(capacitance, rate):
    start = 0.3 if rate > 0 else 1.2
    wave, edges = ramp_wave(rate, capacitance, start)
    assert blocks.ramp_capacitance(wave, edges, 0.7) == pytest.approx(capacitance, rel=1e-6, abs=0)


def test_ramps_capacitance_is_the_mean():
    up, down = ramp_wave(48e6, 6e-12), ramp_wave(-48e6, 8e-12, 1.2)
    assert blocks.ramps_capacitance((up, down), 0.7) == pytest.approx(7e-12, rel=1e-6, abs=0)


def test_ramp_capacitance_rejects_a_point_off_the_ramp():
    wave, edges = ramp_wave(48e6, 7.4e-12)
    with pytest.raises(RuntimeError, match="edges within"):
        blocks.ramp_capacitance(wave, edges, 1.5)


def test_ramp_curve():
    # edges at a rising frequency: each cycle's frequency and vctrl at its middle
    t = np.linspace(0, 10e-9, 10001)
    wave = {"time": t, "v(vctrl)": 0.5 + 50e6 * t}
    periods = np.array([260e-12, 255e-12, 250e-12, 245e-12])
    edges = 1e-9 + np.concatenate(([0.0], np.cumsum(periods)))
    v, frequency = blocks.ramp_curve(wave, edges)
    assert frequency == pytest.approx(1 / periods, rel=1e-9, abs=0)
    assert v == pytest.approx(0.5 + 50e6 * (edges[:-1] + edges[1:]) / 2, rel=1e-6, abs=0)
    # a falling ramp comes back in increasing vctrl
    wave["v(vctrl)"] = 0.9 - 50e6 * t
    v, frequency = blocks.ramp_curve(wave, edges)
    assert np.all(np.diff(v) > 0)
    assert frequency == pytest.approx(1 / periods[::-1], rel=1e-9, abs=0)


def test_band_table_scales_each_band_by_the_curve():
    grid = blocks.window_grid(VDD)
    curve = line(grid, frequency=4.02e9)
    table = blocks.band_table(np.array([3.8e9, 4.0e9]), grid, curve, VDD)
    assert table.shape == (2, grid.size)
    assert table[1] == pytest.approx(4.0e9 * curve / 4.02e9, rel=1e-12, abs=0)
    assert table[0][30] == pytest.approx(3.8e9, rel=1e-12, abs=0)


# LOGIC'S TRIM

@pytest.mark.parametrize("vdd, gain, difference, code", [(1.2, 200e6, 61, 10), (1.26, 200e6, 65, 8),
                                                         (1.2, 250e6, 77, 5)])
def test_trim_from_the_count_difference(vdd, gain, difference, code):
    # force levels 0.375 and 0.625 of the supply; 128 reference cycles of 8 ns
    # 1.2 V, 200 MHz/V: 60 MHz, 61.44 counts, and 26 units the least with 26 x 61 + 30 >= 1584
    grid = blocks.window_grid(vdd)
    frequency = line(grid, gain=gain)
    assert blocks.force_count_difference(grid, frequency, vdd) == difference
    assert blocks.logic_trim(grid, frequency, vdd) == (code, difference)


def test_trim_rejects_a_falling_curve():
    grid = blocks.window_grid(VDD)
    with pytest.raises(RuntimeError, match="calibration fails"):
        blocks.logic_trim(grid, line(grid, gain=-GAIN), VDD)


# GAINS

@pytest.mark.parametrize("static", [5e-12, -12e-12])
def test_transfer_gain_on_a_line(static):
    errors = blocks.TRANSFER_OFFSETS
    charges = 2.6e-3 * (errors - static)
    found_static, slope = blocks.transfer_gain(errors, charges)
    assert found_static == pytest.approx(static, rel=1e-9, abs=0)
    assert slope == pytest.approx(2.6e-3, rel=1e-9, abs=0)


def test_transfer_gain_on_a_kink():
    # 3 mA below zero error, 2 mA above, static error 0: the secant over -+10 ps is 2.5 mA
    errors = blocks.TRANSFER_OFFSETS
    charges = np.where(errors < 0, 3e-3, 2e-3) * errors
    assert blocks.transfer_gain(errors, charges) == pytest.approx((0.0, 2.5e-3), rel=1e-9, abs=1e-18)


def test_transfer_gain_rejects_no_crossing():
    errors = blocks.TRANSFER_OFFSETS
    with pytest.raises(ValueError, match="crosses zero 0 times"):
        blocks.transfer_gain(errors, 2.6e-3 * errors + 1e-12)


def test_local_gain():
    grid = blocks.window_grid(VDD)
    assert blocks.local_gain(grid, line(grid), 0.55) == pytest.approx(GAIN, rel=1e-9, abs=0)
    with pytest.raises(RuntimeError, match="outside the swept window"):
        blocks.local_gain(grid, line(grid), 1.0)


def test_held_frequency():
    edges = np.arange(2.5e-9, 6e-9, 250e-12)
    assert blocks.held_frequency(edges) == pytest.approx(4e9, rel=1e-9, abs=0)
    with pytest.raises(RuntimeError, match="edges in the held window"):
        blocks.held_frequency(edges[edges > 4.0e-9])
