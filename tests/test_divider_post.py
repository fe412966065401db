import importlib.util
import re
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("divider_bench", ROOT / "benches" / "divider.py")
divider = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(divider)

VDD = 1.2
F = 4e9
T = 1 / F


def trapezoid(low, high, rise, fall, period=T, cycles=12, step=0.25e-12, delay=20e-12):
    """Linear edges, rise and fall from 0 to 100%, high for half a period at mid-level, as ngspice's pulse."""
    t = np.arange(0, cycles * period, step)
    width = period / 2 - (rise + fall) / 2
    phase = np.mod(t - delay, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - rise - width) / fall, 0, 1)
    return t, low + (high - low) * (up - down)


def pulse_fields(text):
    found = re.search(r"pulse\(([^)]*)\)", text)
    assert found, text
    return [float(field) for field in found.group(1).split()]


# TAP WAVE

def test_tap_wave_reads_levels_and_edges():
    t, v = trapezoid(0.06, 1.14, 40e-12 / 0.6, 30e-12 / 0.6)
    wave = divider.tap_wave(t, v, VDD, 0.5e-9, 2.8e-9)
    assert wave["low"] == pytest.approx(0.05, abs=1e-4)
    assert wave["high"] == pytest.approx(0.95, abs=1e-4)
    assert wave["rise"] == pytest.approx(40e-12 / T, abs=1e-3)
    assert wave["fall"] == pytest.approx(30e-12 / T, abs=1e-3)
    assert wave["frequency"] == pytest.approx(F, rel=1e-4)


@pytest.mark.parametrize("rise, fall", [(40e-12, 25e-12), (25e-12, 40e-12)])
def test_tap_wave_keeps_rise_and_fall_apart(rise, fall):
    t, v = trapezoid(0.0, VDD, rise / 0.6, fall / 0.6)
    wave = divider.tap_wave(t, v, VDD, 0.5e-9, 2.8e-9)
    assert wave["rise"] * T == pytest.approx(rise, abs=0.3e-12)
    assert wave["fall"] * T == pytest.approx(fall, abs=0.3e-12)


def test_tap_wave_shares_scale_with_the_supply_and_period():
    t, v = trapezoid(0.1, 1.1, 60e-12, 60e-12, period=2 * T)
    wave = divider.tap_wave(t, v, VDD, 1e-9, 5.5e-9)
    assert wave["low"] == pytest.approx(0.1 / VDD, abs=1e-4)
    assert wave["rise"] == pytest.approx(0.6 * 60e-12 / (2 * T), abs=1e-3)
    assert wave["frequency"] == pytest.approx(F / 2, rel=1e-4)


def test_tap_wave_needs_whole_cycles():
    t, v = trapezoid(0.0, VDD, 50e-12, 50e-12)
    with pytest.raises(ValueError, match="need 3"):
        divider.tap_wave(t, v, VDD, 0.5e-9, 0.7e-9)


def test_tap_wave_refuses_a_flat_tap():
    t = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(ValueError, match="0 rising edges"):
        divider.tap_wave(t, np.full(t.size, 0.6), VDD, 0.5e-9, 2.8e-9)


def test_tap_wave_refuses_nan():
    t, v = trapezoid(0.0, VDD, 50e-12, 50e-12)
    v[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        divider.tap_wave(t, v, VDD, 0.5e-9, 2.8e-9)


# TAP SOURCE

def test_tap_source_fields():
    wave = {"low": 0.05, "high": 0.95, "rise": 0.12, "fall": 0.06}
    low, high, delay, rise, fall, width, period = pulse_fields(divider.tap_text(wave, VDD, 4.0, delay=0.3e-9))
    assert (low, high, delay, period) == (pytest.approx(0.06), pytest.approx(1.14), pytest.approx(0.3e-9),
                                          pytest.approx(T))
    # 0 to 100% edges from the 20 to 80% shares
    assert rise == pytest.approx(0.12 * T / 0.6)
    assert fall == pytest.approx(0.06 * T / 0.6)
    assert rise / 2 + width + fall / 2 == pytest.approx(T / 2)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_tap_source_gives_back_the_ring_wave(corner):
    wave = divider.TAP_WAVES[corner]
    low, high, delay, rise, fall, _, period = pulse_fields(divider.tap_text(wave, VDD, 4.0))
    t, v = trapezoid(low, high, rise, fall, period=period, delay=delay)
    found = divider.tap_wave(t, v, VDD, 0.5e-9, 2.8e-9)
    for name in ("low", "high", "rise", "fall"):
        assert found[name] == pytest.approx(wave[name], abs=2e-3)


def test_tap_copies_are_named_apart():
    text = divider.tap_text(divider.TAP_WAVES["tt"], VDD, 4.0, suffix="3")
    assert "xtap3 tap3 p03 vdd 0 tap_buf" in text
    assert "xspine3 p03 spine3 vdd 0 spine_buf" in text
    assert not re.search(r"\bp0\b", text)


def test_tap_wave_of_process(monkeypatch):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    assert divider.tap_wave_of("ss") is divider.TAP_WAVES["ss"]
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    assert divider.tap_wave_of("ss") is divider.TAP_WAVES["ff"]


def test_tap_wave_of_unknown_process(monkeypatch):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    with pytest.raises(RuntimeError, match="no tap wave"):
        divider.tap_wave_of("")


# P0 LEVELS

def p0_run(low, high, edge=60e-12, dip=None):
    """p0 as a trapezoid; dip = (cycle, level) lowers one cycle's high level."""
    t, v = trapezoid(low, high, edge, edge, cycles=20)
    if dip is not None:
        cycle, level = dip
        inside = (t > 20e-12 + cycle * T) & (t < 20e-12 + (cycle + 1) * T)
        v[inside] = np.minimum(v[inside], level)
    return {"time": t, "v(p0)": v}


def test_p0_full_swing():
    figures = divider.p0_figures(p0_run(0.0, VDD), VDD, 4.5e-9)
    assert figures["swing_pct"] == pytest.approx(100, abs=1e-6)
    assert figures["rail_gap_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("low, high, gap", [(0.12, 1.14, 10.0), (0.06, 1.08, 10.0),
                                            (0.144, 1.14, 12.0), (0.06, 1.056, 12.0)])
def test_p0_rail_gap_takes_the_further_level(low, high, gap):
    figures = divider.p0_figures(p0_run(low, high), VDD, 4.5e-9)
    assert figures["low_pct"] == pytest.approx(100 * low / VDD, abs=1e-6)
    assert figures["high_pct"] == pytest.approx(100 * high / VDD, abs=1e-6)
    assert figures["rail_gap_pct"] == pytest.approx(gap, abs=1e-6)
    assert figures["swing_pct"] == pytest.approx(100 * (high - low) / VDD, abs=1e-6)


def test_p0_overshoot_reads_no_gap():
    figures = divider.p0_figures(p0_run(-0.03, 1.25), VDD, 4.5e-9)
    assert figures["low_pct"] == pytest.approx(-2.5, abs=1e-6)
    assert figures["rail_gap_pct"] == 0
    assert figures["swing_pct"] == pytest.approx(100, abs=1e-6)


def test_p0_least_swing_is_the_worst_cycle():
    figures = divider.p0_figures(p0_run(0.0, VDD, dip=(10, 0.9)), VDD, 4.5e-9)
    assert figures["high_pct"] == pytest.approx(75, abs=1e-6)
    assert figures["swing_pct"] == pytest.approx(75, abs=1e-6)
    assert figures["rail_gap_pct"] == pytest.approx(25, abs=1e-6)


def test_p0_stuck_fails():
    t = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(ValueError, match="rising edges"):
        divider.p0_figures({"time": t, "v(p0)": np.full(t.size, 0.3)}, VDD, 4.5e-9)


def test_p0_missing_fails():
    run = p0_run(0.0, VDD)
    with pytest.raises(KeyError):
        divider.p0_figures({"time": run["time"], "v(in)": run["v(p0)"]}, VDD, 4.5e-9)


def test_garbled_run_fails(cases):
    with pytest.raises(ValueError, match="non-numeric"):
        divider.read_run(cases / "divider_garbled.txt")
