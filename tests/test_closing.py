import importlib.util

import numpy as np
import pytest

from conftest import ROOT
from eisrot import spice_io


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sampler = load("sampler_post")
cold_hot = load("cold_hot")


VDD = 1.2
LAGS = np.arange(-33, 34, 3) * 1e-12


def threshold(lags, at, high_after=True):
    """cw as an ideal sampler with its decision moved to lag 'at'."""
    after = lags > at
    return np.where(after == high_after, VDD, 0.0)


# SAMPLER

def test_margins_of_a_late_threshold():
    after, before = sampler.read_margins(LAGS, threshold(LAGS, 5e-12), VDD)
    assert after == pytest.approx(6e-12)
    assert before == pytest.approx(-3e-12)


def test_margins_of_an_early_threshold_swap():
    after, before = sampler.read_margins(LAGS, threshold(LAGS, -10e-12), VDD)
    assert after == pytest.approx(-9e-12)
    assert before == pytest.approx(12e-12)


def test_margins_on_the_falling_edge_read_low_after():
    after, before = sampler.read_margins(LAGS, threshold(LAGS, 5e-12, False), VDD, high_after=False)
    assert after == pytest.approx(6e-12)
    assert before == pytest.approx(-3e-12)


def test_wrong_sense_fails():
    with pytest.raises(ValueError):
        sampler.read_margins(LAGS, threshold(LAGS, 5e-12), VDD, high_after=False)


def test_half_level_reads_neither():
    levels = threshold(LAGS, 0.0)
    levels[np.argmin(np.abs(LAGS - 9e-12))] = VDD / 2
    after, before = sampler.read_margins(LAGS, levels, VDD)
    assert after == pytest.approx(12e-12)
    assert before == pytest.approx(0.0, abs=1e-15)


def test_a_lone_wrong_reading_far_out_counts():
    levels = threshold(LAGS, 0.0)
    levels[np.argmin(np.abs(LAGS - 27e-12))] = 0.0
    after, _ = sampler.read_margins(LAGS, levels, VDD)
    assert after == pytest.approx(30e-12)


def test_order_of_readings_does_not_matter():
    order = np.random.default_rng(3).permutation(LAGS.size)
    levels = threshold(LAGS, 5e-12)
    assert sampler.read_margins(LAGS[order], levels[order], VDD) == pytest.approx((6e-12, -3e-12))


def test_threshold_past_the_sweep_fails():
    with pytest.raises(ValueError):
        sampler.read_margins(LAGS, threshold(LAGS, 40e-12), VDD)


@pytest.mark.parametrize("lags, levels", [
    ([], []),
    (LAGS, threshold(LAGS, 0.0)[:-1]),
    (np.append(LAGS[:-1], np.nan), threshold(LAGS, 0.0)),
])
def test_garbled_readings_fail(lags, levels):
    with pytest.raises(ValueError):
        sampler.read_margins(lags, levels, VDD)


def square(t, delay, period=250e-12):
    phase = np.mod(t - delay, period)
    return np.where(phase < period / 2, VDD, 0.0)


def test_readings_pair_each_clock_edge_with_its_data_edge():
    t = np.arange(0, 4e-9, 0.5e-12)
    wave = {"time": t, "v(p0)": square(t, 0.5e-9), "v(clk)": square(t, 0.5e-9 + 20e-12),
            "v(cw)": np.full_like(t, VDD)}
    lags, levels = sampler.readings(wave, "v(clk)", "v(cw)", VDD, "rise")
    assert np.allclose(lags, 20e-12, atol=1e-12)
    assert np.allclose(levels, VDD)
    wave["v(clk)"] = square(t, 0.5e-9 + 125e-12 - 20e-12)
    lags, _ = sampler.readings(wave, "v(clk)", "v(cw)", VDD, "fall")
    assert np.allclose(lags, -20e-12, atol=1e-12)


def test_readings_without_edges_fail():
    t = np.arange(0, 4e-9, 1e-12)
    wave = {"time": t, "v(p0)": square(t, 0.5e-9), "v(clk)": np.zeros_like(t), "v(cw)": np.zeros_like(t)}
    with pytest.raises(ValueError):
        sampler.readings(wave, "v(clk)", "v(cw)", VDD, "rise")


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(ValueError):
        spice_io.read_wrdata(tmp_path / "sampler.txt")


# COLD AND HOT CALIBRATION

GRID = np.round(np.arange(0.3, 0.8401, 0.02), 6)


def line(v, at_mid, gain=210e6, mid=0.57):
    return at_mid + gain * (np.asarray(v) - mid)


def test_band_nearest_the_target_either_order():
    assert cold_hot.pick_band([3.95e9, 4.03e9, 4.12e9]) == 1
    assert cold_hot.pick_band([4.12e9, 3.99e9, 3.95e9]) == 1
    assert cold_hot.pick_band([3.90e9, 3.97e9, 4.05e9]) == 1


@pytest.mark.parametrize("frequencies", [[], [4e9, np.nan], [[4e9, 4.1e9]]])
def test_band_of_garbled_sweep_fails(frequencies):
    with pytest.raises(ValueError):
        cold_hot.pick_band(frequencies)


def test_vctrl_inside_the_window():
    v, margin = cold_hot.vctrl_for(GRID, line(GRID, 4.0e9), 4.0e9, 0.3, 0.84)
    assert v == pytest.approx(0.57, abs=1e-6)
    assert margin == pytest.approx(0.27, abs=1e-6)


def test_vctrl_near_each_end_takes_the_nearer():
    # 4.0 GHz at 0.40 V, then at 0.80 V
    v, margin = cold_hot.vctrl_for(GRID, line(GRID, 4.0e9 + 210e6 * 0.17), 4.0e9, 0.3, 0.84)
    assert v == pytest.approx(0.40, abs=1e-6)
    assert margin == pytest.approx(0.10, abs=1e-6)
    v, margin = cold_hot.vctrl_for(GRID, line(GRID, 4.0e9 - 210e6 * 0.23), 4.0e9, 0.3, 0.84)
    assert v == pytest.approx(0.80, abs=1e-6)
    assert margin == pytest.approx(0.04, abs=1e-6)


def test_vctrl_past_the_window_is_negative():
    # the band tops out 21 MHz short: 0.1 V past the top at 210 MHz/V
    v, margin = cold_hot.vctrl_for(GRID, line(GRID, 4.0e9 - 210e6 * 0.37), 4.0e9, 0.3, 0.84)
    assert v == pytest.approx(0.94, abs=1e-6)
    assert margin == pytest.approx(-0.10, abs=1e-6)
    v, margin = cold_hot.vctrl_for(GRID, line(GRID, 4.0e9 + 210e6 * 0.32), 4.0e9, 0.3, 0.84)
    assert v == pytest.approx(0.25, abs=1e-6)
    assert margin == pytest.approx(-0.05, abs=1e-6)


@pytest.mark.parametrize("vctrl, frequency", [
    (GRID[:1], line(GRID[:1], 4e9)),
    (GRID, line(GRID, 4e9)[:-1]),
    (GRID, line(GRID[::-1], 4e9)),
    (GRID, np.append(line(GRID[:-1], 4e9), np.nan)),
])
def test_vctrl_of_garbled_curve_fails(vctrl, frequency):
    with pytest.raises(ValueError):
        cold_hot.vctrl_for(vctrl, frequency, 4e9, 0.3, 0.84)


def test_header_temperature_is_set_once(cases):
    text = (cases / "closing" / "header.spice").read_text()
    assert ".temp -40\n" in cold_hot.set_temperature(text, -40.0)
    assert ".temp 125" not in cold_hot.set_temperature(text, -40.0)
    with pytest.raises(ValueError):
        cold_hot.set_temperature(text.replace(".temp 125.0\n", ""), -40.0)
    with pytest.raises(ValueError):
        cold_hot.set_temperature(text + ".temp 27\n", -40.0)


# CROSSINGS BY HAND

crossings = load("block_crossings")


def test_passives_rewritten_against_the_transistors(cases):
    text = crossings.rewrite((cases / "closing" / "run.sp").read_text(), "bcs", 125, 1.14, (0.917, 0.95))
    assert "cornerRES.lib res_bcs\n" in text and "res_wcs" not in text
    assert "cornerCAP.lib cap_bcs\n" in text and "cornerHBT.lib hbt_bcs\n" in text
    assert "cornerMOSlv.lib mos_ss\n" in text
    assert ".temp 125\n" in text and ".temp -40" not in text
    assert text.count(".param vdd=1.14\n") == 2
    assert text.count(".param metal_r=0.917\n") == 2 and "metal_c=1.05" not in text


def test_supply_rewritten_in_both_places(cases):
    text = crossings.rewrite((cases / "closing" / "run.sp").read_text(), "wcs", -40, 1.26, (1.1, 1.05))
    assert text.count(".param vdd=1.26\n") == 2 and "vdd=1.14" not in text


@pytest.mark.parametrize("line", [".lib /kit/models/cornerCAP.lib cap_wcs\n", ".temp -40.0\n"])
def test_header_without_a_corner_line_fails(cases, line):
    text = (cases / "closing" / "run.sp").read_text().replace(line, "")
    with pytest.raises(ValueError):
        crossings.rewrite(text, "bcs", 125, 1.14, (0.917, 0.95))
