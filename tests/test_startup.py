from pathlib import Path

import numpy as np
import pytest

from eisrot import startup

VDD = 1.2
LEVEL = VDD / 2
F0 = 4.0e9
STEP = 2e-12
KICK = 1e-9


def waves(phase_cycles, lags, t, amplitude=VDD):
    """Square taps from a phase in cycles; tap k lags tap 0 by lags[k] degrees."""
    return [np.where(((phase_cycles - lag / 360.0) % 1.0) < 0.5, amplitude, 0.0) + (VDD - amplitude) / 2
            for lag in (0.0, *lags)]


def steady_taps(lags, stop=12e-9, frequency=F0):
    t = np.arange(0.0, stop, STEP)
    return t, waves(frequency * t + 0.1, lags, t)


# PHASES

def test_cycle_lags_known():
    lags = startup.cycle_lags([0.0, 1.0, 2.0, 3.0], [0.25, 1.5, 1.6])
    assert lags[0] == pytest.approx(90.0)
    assert lags[1] == pytest.approx(180.0)
    assert np.isnan(lags[2])


def test_mode_lags():
    assert startup.mode_lags("cw") == pytest.approx([45, 90, 135])
    assert startup.mode_lags("ccw") == pytest.approx([315, 270, 225])
    assert startup.mode_lags("mode3") == pytest.approx([225, 90, 315])
    with pytest.raises(ValueError):
        startup.mode_lags("mode5")


def test_classify_edges_of_tolerance():
    assert startup.classify([45 + 20, 90 - 20, 135]) == "cw"
    assert startup.classify([45 + 25, 90, 135]) == "none"
    assert startup.classify([350 + 45, 90, 135]) == "cw"  # wrapped
    with pytest.raises(ValueError):
        startup.classify([45, 90])


# SENSE

def test_sense_intended():
    t, taps = steady_taps([45, 90, 135])
    assert startup.sense(t, taps, LEVEL, 2e-9, 10e-9) == "cw"


def test_sense_swapped():
    t, taps = steady_taps([315, 270, 225])
    assert startup.sense(t, taps, LEVEL, 2e-9, 10e-9) == "ccw"
    # taps 1 and 3 swapped in the wiring: no mode fits
    t, taps = steady_taps([45, 90, 135])
    assert startup.sense(t, [taps[0], taps[3], taps[2], taps[1]], LEVEL, 2e-9, 10e-9) == "none"


def test_sense_wrong_mode():
    # reversed three fronts: tap 2 lags 90 degrees, as in the intended sense
    t, taps = steady_taps([225, 90, 315], frequency=3 * F0)
    assert startup.sense(t, taps, LEVEL, 2e-9, 10e-9) == "mode3"
    t, taps = steady_taps([135, 270, 45], frequency=3 * F0)
    assert startup.sense(t, taps, LEVEL, 2e-9, 10e-9) == "mode3_forward"


def test_sense_missing_tap():
    t, taps = steady_taps([45, 90, 135])
    taps[2] = np.full_like(t, VDD)
    assert startup.sense(t, taps, LEVEL, 2e-9, 10e-9) == "none"
    taps[0] = np.zeros_like(t)
    assert startup.sense(t, taps, LEVEL, 2e-9, 10e-9) == "none"


def test_sense_garbled_input():
    t, taps = steady_taps([45, 90, 135])
    with pytest.raises(ValueError):
        startup.sense(t, taps[:3], LEVEL, 2e-9, 10e-9)
    with pytest.raises(ValueError):
        startup.sense(t, [taps[0][:-1], *taps[1:]], LEVEL, 2e-9, 10e-9)
    bad = taps[1].copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        startup.sense(t, [taps[0], bad, *taps[2:]], LEVEL, 2e-9, 10e-9)
    with pytest.raises(ValueError):
        startup.sense(t, taps, LEVEL, 10e-9, 2e-9)


# ROTATION

def test_rotation_time_after_wrong_sense():
    t = np.arange(0.0, 12e-9, STEP)
    phase = F0 * t + 0.1
    switch = KICK + 3e-9
    wrong = waves(phase, [315, 270, 225], t)
    right = waves(phase, [45, 90, 135], t)
    taps = [np.where(t < switch, a, b) for a, b in zip(wrong, right)]
    rotate = startup.rotation_time(t, taps, LEVEL, KICK)
    assert rotate == pytest.approx(3e-9, abs=0.26e-9)


def test_rotation_time_frequency_settling():
    # f = F0 (1 - 0.1 exp(-t/tau)) is within 2% from tau ln 5 after the kick
    tau = 1e-9
    t = np.arange(0.0, 12e-9, STEP)
    after = np.clip(t - KICK, 0.0, None)
    phase = F0 * (t - 0.1 * tau * (1 - np.exp(-after / tau))) + 0.1
    taps = waves(phase, [45, 90, 135], t)
    rotate = startup.rotation_time(t, taps, LEVEL, KICK)
    assert rotate == pytest.approx(tau * np.log(5), abs=0.26e-9)
    # a 5% tolerance is met about 0.7 ns sooner
    sooner = startup.rotation_time(t, taps, LEVEL, KICK, frequency_tolerance=0.05)
    assert sooner == pytest.approx(tau * np.log(2), abs=0.26e-9)


def test_rotation_time_swing_growth():
    # line swing 1 - exp(-t/tau) is within 10% of its settled value from tau ln 10
    tau = 1e-9
    t = np.arange(0.0, 14e-9, STEP)
    phase = F0 * t + 0.1
    taps = waves(phase, [45, 90, 135], t)
    after = np.clip(t - KICK, 0.0, None)
    line = (1 - np.exp(-after / tau)) * np.sin(2 * np.pi * phase)
    rotate = startup.rotation_time(t, taps, LEVEL, KICK, swing=line)
    assert rotate == pytest.approx(tau * np.log(10), abs=0.26e-9)
    assert startup.rotation_time(t, taps, LEVEL, KICK) < 0.26e-9


def test_rotation_time_never_steady():
    t, taps = steady_taps([315, 270, 225])
    assert startup.rotation_time(t, taps, LEVEL, KICK) is None
    t, taps = steady_taps([225, 90, 315])
    assert startup.rotation_time(t, taps, LEVEL, KICK) is None
    assert startup.rotation_time(t, taps, LEVEL, KICK, mode="mode3") is not None


def test_rotation_time_missing_tap_or_short_run():
    t, taps = steady_taps([45, 90, 135])
    flat = [taps[0], taps[1], np.full_like(t, VDD), taps[3]]
    assert startup.rotation_time(t, flat, LEVEL, KICK) is None
    # half swing on one tap is not full swing
    weak = [taps[0], (taps[1] - LEVEL) / 2 + LEVEL, taps[2], taps[3]]
    assert startup.rotation_time(t, weak, LEVEL, KICK) is None
    # under ten periods after the kick
    assert startup.rotation_time(t, taps, LEVEL, 10.0e-9) is None
    with pytest.raises(ValueError):
        startup.rotation_time(t, taps[:3], LEVEL, KICK)


def test_logic_level():
    assert startup.logic_level([1.15, 1.19, 1.2], VDD) == 1
    assert startup.logic_level([0.0, 0.05, 0.11], VDD) == 0
    assert startup.logic_level([1.2, 0.9], VDD) is None   # sagging high
    assert startup.logic_level([0.0, 0.6], VDD) is None   # not held
    with pytest.raises(ValueError):
        startup.logic_level([], VDD)
    with pytest.raises(ValueError):
        startup.logic_level([1.2, np.nan], VDD)


def test_levels_at_rising_and_falling():
    # high from 10 to 30 ns, 100 ps edges
    t = np.array([0.0, 10e-9, 10.1e-9, 30e-9, 30.1e-9, 40e-9])
    v = np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0])
    assert startup.levels_at(t, v, [5e-9, 20e-9, 35e-9], VDD) == [0, 1, 0]
    # the same wave inverted reads the other way at the same times
    assert startup.levels_at(t, VDD - v, [5e-9, 20e-9, 35e-9], VDD) == [1, 0, 1]
    # mid-edge is no reading
    assert startup.levels_at(t, v, [10.05e-9], VDD) == [None]
    # a reading half a period early or late falls on the other level
    assert startup.levels_at(t, v, [9.9e-9, 30.2e-9], VDD) == [0, 0]


def test_levels_at_garbled():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, VDD, VDD])
    with pytest.raises(ValueError):
        startup.levels_at(t, v, [3e-9], VDD)          # after the wave
    with pytest.raises(ValueError):
        startup.levels_at(t, v, [], VDD)
    with pytest.raises(ValueError):
        startup.levels_at(t, np.array([0.0, np.nan, VDD]), [1e-9], VDD)
    with pytest.raises(ValueError):
        startup.levels_at(t[::-1], v, [1e-9], VDD)    # time not increasing
    with pytest.raises(ValueError):
        startup.levels_at(t, v[:2], [1e-9], VDD)


def test_worst_rotation_either_order():
    assert startup.worst_rotation([1e-9, 3e-9]) == 3e-9
    assert startup.worst_rotation([3e-9, 1e-9]) == 3e-9
    assert startup.worst_rotation([1e-9, None]) is None
    assert startup.worst_rotation([None, 1e-9]) is None
    with pytest.raises(ValueError):
        startup.worst_rotation([])


# BENCH RING

def test_bench_ring_mirror():
    text = (Path(__file__).parent.parent / "spice" / "ring.sp").read_text()
    bench = startup.bench_ring(text)
    assert ".subckt ring_bench p0 p1 p2 p3 p4 p5 p6 p7 vctrl b0 b1 b2 b3 hold kick long kick_mirror vdd vss" in bench
    assert "xkick1 kick_mirror vss la24 la16 vdd vss kick" in bench
    assert "xkick0 kick long la0 la8 vdd vss kick" in bench
    assert ".ends ring_bench" in bench


def test_bench_ring_garbled():
    text = (Path(__file__).parent.parent / "spice" / "ring.sp").read_text()
    with pytest.raises(ValueError):
        startup.bench_ring(text.replace("xkick1 vss vss la16 la24", "xkick1 vss vss la16 la20"))
    with pytest.raises(ValueError):
        startup.bench_ring("")
