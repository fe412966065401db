import importlib.util

import numpy as np
import pytest

from conftest import ROOT
from eisrot import calibration

SPEC = importlib.util.spec_from_file_location("lock_bench", ROOT / "benches" / "lock.py")
lock = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lock)

VDD = 1.2
GRID = 1e-12


# SYNTHETIC RUNS

def ring(t, pieces, start=calibration.KICK):
    """A sine about vdd/2 that starts from 0 V at `start` and runs at each (from, frequency) of pieces."""
    frequency = np.zeros_like(t)
    for at, value in pieces:
        frequency[t >= at] = value
    frequency[t < start] = 0.0
    phase = np.concatenate(([0.0], np.cumsum(frequency[1:] * np.diff(t))))
    return VDD / 2 - VDD / 2 * np.cos(2 * np.pi * phase)


def square(t, rises, width, ramp=10e-12):
    """High for `width` after each rise, edges centred on the given times."""
    v = np.zeros_like(t)
    for rise in rises:
        v = np.maximum(v, np.interp(t, [rise - ramp / 2, rise + ramp / 2, rise + width - ramp / 2,
                                        rise + width + ramp / 2], [0, VDD, VDD, 0], left=0, right=0))
    return v


def release_wave(f_start, f_low, f_high, c2=6e-12, v_start=0.6, stage_delay=30e-12):
    """The release run's vectors: the ring, vctrl at the start level and the force levels, the divider."""
    t = np.arange(0, calibration.LEVELS_START + 2 * calibration.LEVEL_SEGMENT, GRID)
    low_at = calibration.LEVELS_START
    high_at = low_at + calibration.LEVEL_SEGMENT
    p0 = ring(t, [(0, f_start), (low_at, f_low), (high_at, f_high)])
    levels = [(0, v_start), (low_at, calibration.FORCE_LOW * VDD), (high_at, calibration.FORCE_HIGH * VDD)]
    vctrl = np.full_like(t, v_start)
    for (_, before), (at, after) in zip(levels[:-1], levels[1:]):
        vctrl = np.where(t >= at, np.interp(t, [at, at + calibration.EDGE], [before, after]), vctrl)
    release = calibration.CLOSE + calibration.LOGIC_DELAY
    wave = {"time": t, "v(p0)": p0, "v(vctrl)": vctrl, "i(vvctrl)": -c2 * np.gradient(vctrl, t),
            "v(div_run)": square(t, [release], 1.0)}
    # each stage's clock rises a stage delay after every second edge of the one before
    falling = calibration.measure.crossings(t, p0, VDD / 2, "fall")
    edges = falling[falling > release] + stage_delay
    for node in calibration.divider_nodes("xdivider"):
        wave[node] = square(t, edges, 60e-12)
        edges = edges[1::2] + stage_delay
    return wave


@pytest.fixture
def runs(tmp_path, monkeypatch):
    """Decks written but not run; each run reads the wave that the test gives for its deck."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    decks, waves = {}, {}

    def run_deck(name, lines, folder):
        decks[name] = "".join(lines)
        return "", 2.0, 3.0

    monkeypatch.setattr(calibration, "run_deck", run_deck)
    monkeypatch.setattr(calibration.spice_io, "read_wrdata", lambda path: waves[path.stem])
    return (tmp_path / "header.spice", netlist, tmp_path), decks, waves


# RELEASE RUN

def test_release_run_reads_the_force_levels_in_order(runs):
    environment, decks, waves = runs
    # 66 counts between the levels: 24 units, trim 8 (the logic's gain product)
    f_low = 3.95e9
    f_high = f_low + 66 / calibration.GAIN_WINDOW
    waves["lock_release"] = release_wave(4.01e9, f_low, f_high)
    release = calibration.release_run(environment, VDD, 7, 0.6, 4e-12, ".option reltol=2e-3\n", "lock")
    (v_start, f_start), (v_low, low), (v_high, high) = release["points"]
    assert (v_start, v_low, v_high) == pytest.approx((0.6, 0.45, 0.75))
    assert f_start == pytest.approx(4.01e9, rel=1e-6)
    assert low == pytest.approx(f_low, rel=1e-6)
    assert high == pytest.approx(f_high, rel=1e-6)
    assert calibration.logic_trim(release["points"]) == (8, 66)
    assert release["c2"] == pytest.approx(6e-12, rel=0.02)
    # six hops of 30 ps from p0's falling edge through the five stages to fb
    assert release["latency"] == pytest.approx(180e-12, abs=1e-13)
    assert release["first_fb"] < calibration.LEVELS_START
    assert release["cpu"] == 2.0


def test_release_run_at_the_given_step_and_options(runs):
    environment, decks, waves = runs
    waves["lock_release"] = release_wave(4.01e9, 3.95e9, 4.02e9)
    calibration.release_run(environment, VDD, 7, 0.6, 4e-12, ".option reltol=2e-3\n", "lock")
    deck = decks["lock_release"]
    assert ".tran 4e-12 " in deck and deck.rstrip().endswith(".end")
    assert ".option reltol=2e-3\n" in deck and "xtrtol" not in deck
    # band 7 on b0 to b2, b3 low
    assert "vb0 b0_source 0 1.2\n" in deck and "vb3 b3_source 0 0\n" in deck
    assert "0.45" in deck and "0.75" in deck


def test_release_run_defaults_to_the_cycles_decks(runs):
    environment, decks, waves = runs
    waves["cycles_release"] = release_wave(4.01e9, 3.95e9, 4.02e9)
    calibration.release_run(environment, VDD, 7, 0.6)
    assert ".tran 5e-12 " in decks["cycles_release"]
    assert calibration.OPTIONS in decks["cycles_release"]


def test_release_run_with_swapped_levels_fails_the_trim(runs):
    environment, _, waves = runs
    waves["lock_release"] = release_wave(4.01e9, 4.02e9, 3.95e9)
    release = calibration.release_run(environment, VDD, 7, 0.6, prefix="lock")
    with pytest.raises(RuntimeError, match="calibration fails"):
        calibration.logic_trim(release["points"])


def test_release_run_without_an_fb_edge_fails(runs):
    environment, _, waves = runs
    wave = release_wave(4.01e9, 3.95e9, 4.02e9)
    wave["v(fb)"] = np.zeros_like(wave["time"])
    waves["lock_release"] = wave
    with pytest.raises(RuntimeError, match="no fb edge"):
        calibration.release_run(environment, VDD, 7, 0.6, prefix="lock")


def test_release_run_with_a_stopped_ring_fails(runs):
    environment, _, waves = runs
    wave = release_wave(4.01e9, 3.95e9, 4.02e9)
    stopped = wave["time"] > calibration.LEVELS_START + calibration.LEVEL_SEGMENT
    wave["v(p0)"] = np.where(stopped, VDD, wave["v(p0)"])
    waves["lock_release"] = wave
    with pytest.raises(RuntimeError, match="ring cycles at vctrl 0.750"):
        calibration.release_run(environment, VDD, 7, 0.6, prefix="lock")


# BAND SWEEP

def band_wave(codes, frequencies):
    t = np.arange(0, calibration.BAND_START + len(codes) * calibration.BAND_SEGMENT, GRID)
    pieces = [(0, frequencies[0])] + [(calibration.BAND_START + k * calibration.BAND_SEGMENT, f)
                                      for k, f in enumerate(frequencies)][1:]
    return {"time": t, "v(p0)": ring(t, pieces), "v(p1)": ring(t, pieces)}


def test_band_sweep_reads_each_band_at_the_given_step(runs):
    environment, decks, waves = runs
    codes = range(5, 10)
    frequencies = [4.09e9, 4.05e9, 4.007e9, 3.968e9, 3.92e9]
    waves["lock_bands"] = band_wave(list(codes), frequencies)
    found_codes, found, cpu, _ = calibration.band_sweep(environment, VDD, codes, 4e-12, ".option reltol=2e-3\n",
                                                        "lock")
    assert list(found_codes) == list(codes)
    assert found == pytest.approx(frequencies, rel=1e-4)
    assert calibration.lock_band(found_codes, found) == 7
    assert ".tran 4e-12 " in decks["lock_bands"]
    assert cpu == 2.0


# HELD RING

def held_wave(frequency, drift=0.0):
    """The ring held at one vctrl, its frequency moving by `drift` over the held window."""
    t = np.arange(0, calibration.CLOSE + calibration.HELD_RECORD, GRID)
    middle = calibration.CLOSE + calibration.HELD_RECORD / 2
    return {"time": t, "v(p0)": ring(t, [(0, frequency - drift / 2), (middle, frequency + drift / 2)])}


def test_held_run_reads_the_window_and_its_drift(runs):
    environment, decks, waves = runs
    waves["held"] = held_wave(4.0e9, -2e6)
    frequency, drift = calibration.held_run(environment, VDD, 7, 0.45, "held", 4e-12, ".option reltol=2e-3\n")
    assert frequency == pytest.approx(4.0e9, abs=0.2e6)
    assert drift == pytest.approx(-2e6, abs=0.2e6)
    assert ".tran 4e-12 " in decks["held"] and "vvctrl vctrl_source 0 0.45\n" in decks["held"]


def test_held_run_defaults_to_the_held_step(runs):
    environment, decks, waves = runs
    waves["held"] = held_wave(4.0e9)
    calibration.held_run(environment, VDD, 7, 0.6, "held")
    assert f".tran {calibration.HELD_STEP:.3g} " in decks["held"]


def test_held_run_with_a_stopped_ring_fails(runs):
    environment, _, waves = runs
    wave = held_wave(4.0e9)
    wave["v(p0)"] = np.where(wave["time"] > calibration.CLOSE + 1e-9, 0.0, wave["v(p0)"])
    waves["held"] = wave
    with pytest.raises(RuntimeError, match="ring cycles in the held window"):
        calibration.held_run(environment, VDD, 7, 0.6, "held")


def test_force_levels_low_then_high(runs):
    environment, decks, waves = runs
    waves["lock_force_0"] = held_wave(3.95e9, 1e6)
    waves["lock_force_1"] = held_wave(4.01e9, -3e6)
    frequencies, drifts = calibration.force_levels(environment, VDD, 7, 4e-12, prefix="lock")
    assert frequencies == pytest.approx([3.95e9, 4.01e9], abs=0.3e6)
    assert drifts == pytest.approx([1e6, -3e6], abs=0.3e6)
    assert "vvctrl vctrl_source 0 0.45\n" in decks["lock_force_0"]
    assert "vvctrl vctrl_source 0 0.75\n" in decks["lock_force_1"]


# LOCK BAND

@pytest.mark.parametrize("frequencies, band", [
    ([4.10e9, 4.05e9, 4.007e9, 3.968e9, 3.92e9], 7),    # 7 MHz over against 32 under
    ([4.10e9, 4.05e9, 4.030e9, 3.992e9, 3.95e9], 8),    # 30 over against 8 under
    ([4.10e9, 4.03e9, 3.995e9, 3.94e9, 3.90e9], 7),     # 30 over against 5 under, one band down
])
def test_lock_band_is_the_nearest_either_side(frequencies, band):
    assert calibration.lock_band(np.arange(5, 10), np.array(frequencies)) == band


def test_lock_band_at_the_end_of_the_sweep_fails():
    with pytest.raises(RuntimeError, match="band 9 at the end"):
        calibration.lock_band(np.arange(5, 10), np.array([4.2e9, 4.15e9, 4.1e9, 4.05e9, 4.01e9]))


# LOCK VOLTAGE AND TRIM

def test_lock_voltage_from_the_secant():
    # 200 MHz/V; 10 MHz fast at 0.6 V locks 50 mV lower
    points = [(0.6, 4.01e9), (0.45, 3.94e9), (0.75, 4.00e9)]
    v_lock, gain = calibration.lock_voltage(points, VDD)
    assert gain == pytest.approx(200e6)
    assert v_lock == pytest.approx(0.55)


@pytest.mark.parametrize("points, message", [
    ([(0.6, 4.01e9), (0.45, 4.00e9), (0.75, 3.94e9)], "ring gain"),
    ([(0.6, 4.10e9), (0.45, 3.94e9), (0.75, 4.00e9)], "outside the control window"),
])
def test_lock_voltage_rejects(points, message):
    with pytest.raises(RuntimeError, match=message):
        calibration.lock_voltage(points, VDD)


@pytest.mark.parametrize("counts, trim", [(66, 8), (54, 13), (61, 10), (34, 31)])
def test_logic_trim_from_the_count_difference(counts, trim):
    points = [(0.6, 4.0e9), (0.45, 3.95e9), (0.75, 3.95e9 + counts / calibration.GAIN_WINDOW)]
    assert calibration.logic_trim(points) == (trim, counts)


# DIVIDER

def test_divider_nodes_are_the_five_stage_clocks_then_fb():
    nodes = calibration.divider_nodes("xloop.xdivider")
    assert len(nodes) == 6 and nodes[-1] == "v(fb)"
    assert all(node.startswith("v(xloop.xdivider.") for node in nodes[:-1])
    assert len(set(nodes)) == 6


@pytest.mark.parametrize("f_low, f_high, trim", [(3.95e9, 3.95e9 + 61 / 1.024e-6, 10),
                                                  (3.95e9, 3.95e9 + 54 / 1.024e-6, 13)])
def test_level_trim_low_then_high(f_low, f_high, trim):
    assert calibration.level_trim(f_low, f_high)[0] == trim
    with pytest.raises(RuntimeError, match="calibration fails"):
        calibration.level_trim(f_high, f_low)


def test_count_difference_of_32_fails_the_trim():
    points = [(0.6, 4.0e9), (0.45, 3.95e9), (0.75, 3.95e9 + 32 / calibration.GAIN_WINDOW)]
    with pytest.raises(RuntimeError, match="calibration fails"):
        calibration.logic_trim(points)


# LOCK BENCH

def test_lock_calibrates_at_its_own_step(runs, capsys):
    environment, decks, waves = runs
    waves["lock_bands"] = band_wave(list(calibration.BANDS),
                                    [4.146e9, 4.098e9, 4.052e9, 4.007e9, 3.968e9, 3.922e9, 3.881e9, 3.840e9])
    waves["lock_force_0"] = held_wave(3.97e9)
    waves["lock_force_1"] = held_wave(3.97e9 + 61 / calibration.GAIN_WINDOW)
    band, trim, cpu = lock.calibrate(environment, VDD, environment[2] / "progress.txt")
    assert (band, trim, cpu) == (7, 10, 2.0)
    tran = f".tran {lock.TIME_STEP:.3g} "
    assert all(tran in deck and lock.OPTIONS in deck for deck in decks.values()) and len(decks) == 3
    assert "held at 0.4500 V" in decks["lock_force_0"] and "held at 0.7500 V" in decks["lock_force_1"]
    figures = calibration.spice_io.read_figures(capsys.readouterr().out)
    assert figures["lock_band"] == 7 and figures["trim_code"] == 10 and figures["gain_count_difference"] == 61
    assert figures["time_step_ps"] == lock.TIME_STEP * 1e12
    assert figures["band_offset_mhz"] == pytest.approx(7.0, abs=0.1)


def test_lock_deck_runs_at_the_calibration_step(tmp_path):
    path = lock.deck(["* loop\n"], {"vctrl": 0.6, "vdd": 1.2}, 300e-9, tmp_path)
    text = path.read_text()
    assert f".tran {lock.TIME_STEP:.3g} 3e-07 0 {lock.TIME_STEP:.3g}\n" in text
    assert f".option {lock.OPTIONS} klu\n" == lock.CALIBRATION_OPTIONS
    assert ".ic v(vctrl)=0.6\n" in text
