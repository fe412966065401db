import itertools

import numpy as np
import pytest

from eisrot.loop import (TRIM_UNIT, closed_loop, closed_loop_bandwidth, crossover_margin, open_loop,
                         size_filter)

# first plan's loop: R, C1, C2, Icp, Kvco, N
FIRST = (5e3, 32e-12, 2e-12, 1.2e-3, 140e6, 32)
# revised plan's loop with C2 mid-range
PLAN = (2e3, 100e-12, 3.6e-12, 2.0e-3, 200e6, 32)
PLAN_DELAY = 4.4e-9  # T_ref/2 + 0.4 ns


# OPEN LOOP

def test_open_loop_by_hand():
    # C2 = 0: G = Icp Kvco (1 + sRC1) / (N C1 s^2)
    f, r, c1, icp, kvco, n = 1e6, 5e3, 32e-12, 1.2e-3, 140e6, 32
    s = 2j * np.pi * f
    expected = icp * kvco * (1 + s * r * c1) / (n * c1 * s**2)
    assert open_loop(f, r, c1, 0.0, icp, kvco, n) == pytest.approx(expected, rel=1e-12)


def test_open_loop_delay_turns_phase_only():
    f = np.array([1e6, 4e6])
    plain = open_loop(f, *FIRST)
    late = open_loop(f, *FIRST, delay=4e-9)
    assert np.abs(late) == pytest.approx(np.abs(plain))
    assert np.angle(late / plain) == pytest.approx(-2 * np.pi * f * 4e-9)


def test_closed_loop_tracks_below_crossover():
    assert abs(closed_loop(1e3, *FIRST)) == pytest.approx(1.0, abs=1e-6)
    assert abs(closed_loop(1e9, *FIRST)) < 1e-3


# CROSSOVER AND MARGIN

def test_first_plan_loop_without_delay():
    fc, margin = crossover_margin(*FIRST)
    assert fc == pytest.approx(3.95e6, abs=0.05e6)
    assert margin == pytest.approx(62.7, abs=0.1)


def test_first_plan_loop_with_delay():
    fc, margin = crossover_margin(*FIRST, delay=4e-9)
    assert fc == pytest.approx(3.95e6, abs=0.05e6)
    assert margin == pytest.approx(57.0, abs=0.1)


def test_crossover_is_unity_gain():
    fc, margin = crossover_margin(*FIRST, delay=4e-9)
    gain = open_loop(fc, *FIRST, delay=4e-9)
    assert abs(gain) == pytest.approx(1.0, rel=1e-9)
    assert margin == pytest.approx(180 + np.degrees(np.angle(gain)), abs=1e-6)


def test_plan_loop_keeps_margin_limit():
    # gain +-21%, R and C1 +-10% each on their own, C2 3.0 to 4.2 pF
    r, c1, _, icp, kvco, n = PLAN
    margins = [crossover_margin(r * dr, c1 * dc, c2, icp, kvco * dg, n, PLAN_DELAY)[1]
               for dg, dr, dc, c2 in itertools.product((0.79, 1.21), (0.9, 1.1), (0.9, 1.1), (3.0e-12, 4.2e-12))]
    assert min(margins) > 55


@pytest.mark.parametrize("index, value", [(0, 0.0), (1, -1e-12), (2, -1e-12), (3, np.nan), (5, 0)])
def test_crossover_rejects(index, value):
    loop = list(FIRST)
    loop[index] = value
    with pytest.raises(ValueError, match="must"):
        crossover_margin(*loop)


def test_crossover_rejects_negative_delay():
    with pytest.raises(ValueError, match="delay"):
        crossover_margin(*FIRST, delay=-1e-9)


# CLOSED-LOOP BANDWIDTH

def test_closed_loop_bandwidth_first_plan():
    fc, _ = crossover_margin(*FIRST)
    f3db, peaking = closed_loop_bandwidth(*FIRST)
    # above the crossover, and in Hz (a lost 2 pi moves it by 6.3 times)
    assert fc < f3db < 2 * fc
    assert 5.5e6 < f3db < 6.5e6
    assert 20 * np.log10(abs(closed_loop(f3db, *FIRST))) == pytest.approx(-3.0103, abs=1e-6)
    grid = np.logspace(5, 8, 30001)
    assert peaking == pytest.approx(np.max(20 * np.log10(np.abs(closed_loop(grid, *FIRST)))), abs=1e-4)
    assert 1.0 < peaking < 2.0


def test_delay_widens_and_peaks():
    plain = closed_loop_bandwidth(*FIRST)
    late = closed_loop_bandwidth(*FIRST, delay=4e-9)
    assert late[0] > plain[0]
    assert late[1] > plain[1]


def test_plan_loop_datasheet_range():
    fc, _ = crossover_margin(*PLAN, delay=PLAN_DELAY)
    f3db, peaking = closed_loop_bandwidth(*PLAN, delay=PLAN_DELAY)
    assert 3.5e6 < fc < 4.5e6
    assert 6.0e6 < f3db < 6.8e6
    assert 1.3 < peaking < 2.0


# SIZING

@pytest.mark.parametrize("units, c2, fc", [(24, 3.6e-12, 4e6), (16, 3.0e-12, 3e6), (47, 4.2e-12, 5e6)])
def test_size_filter_meets_crossover(units, c2, fc):
    r, c1, icp = size_filter(200e6, c2, PLAN_DELAY, 32, fc, 0.2, units=units)
    assert icp / TRIM_UNIT == pytest.approx(units)
    assert 1 / (2 * np.pi * r * c1) == pytest.approx(0.2 * fc)
    got, margin = crossover_margin(r, c1, c2, icp, 200e6, 32, PLAN_DELAY)
    assert got == pytest.approx(fc, rel=0.05)
    assert margin > 55


def test_size_filter_plan_values():
    r, c1, icp = size_filter(200e6, 3.6e-12, PLAN_DELAY, 32, 4e6, 0.2)
    assert icp == pytest.approx(1.992e-3)
    assert r == pytest.approx(2.09e3, rel=0.01)
    assert c1 == pytest.approx(95.3e-12, rel=0.01)


@pytest.mark.parametrize("units, ratio, message", [
    (15, 0.2, "trim grid"), (48, 0.2, "trim grid"), (24.5, 0.2, "trim grid"), (24, 1.5, "zero_ratio"),
])
def test_size_filter_rejects(units, ratio, message):
    with pytest.raises(ValueError, match=message):
        size_filter(200e6, 3.6e-12, PLAN_DELAY, 32, 4e6, ratio, units=units)


def test_size_filter_unreachable():
    # 1 kHz/V is far too little gain for any R
    with pytest.raises(ValueError, match="no R"):
        size_filter(1e3, 3.6e-12, PLAN_DELAY, 32, 4e6, 0.2)
