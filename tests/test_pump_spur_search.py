import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import pump  # noqa: E402

HELD = 1e9  # V a cycle per s of offset


def line(zero, slope=HELD):
    return lambda delay: slope * (delay - zero)


def test_secant_before_the_bracket():
    drift = line(4e-12, 1.5 * HELD)
    runs = [(0.0, drift(0.0)), (1e-12, drift(1e-12))]
    assert pump.next_offset(runs, HELD) == pytest.approx(4e-12, abs=1e-18)


def test_held_slope_when_the_secant_strays():
    # secants of 10 and 0.01 times the held slope are not trusted; the best run steps by the held slope
    runs = [(0.0, -20e-3), (1e-12, -10e-3)]
    assert pump.next_offset(runs, HELD) == pytest.approx(11e-12)
    runs = [(0.0, -2e-3), (1e-12, -1.99e-3)]
    assert pump.next_offset(runs, HELD) == pytest.approx(2.99e-12)


def test_first_run_takes_the_held_slope_either_sign():
    assert pump.next_offset([(2e-12, -3e-3)], HELD) == pytest.approx(5e-12)
    assert pump.next_offset([(2e-12, 3e-3)], HELD) == pytest.approx(-1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_secant_across_the_zero_in_either_order(order):
    drift = line(3e-12)
    points = [(1e-12, drift(1e-12)), (4e-12, drift(4e-12))]
    runs = [points[index] for index in order]
    assert pump.next_offset(runs, HELD) == pytest.approx(3e-12, abs=1e-18)


def test_bisects_when_the_secant_repeats_a_run():
    # the stall of the ff sign-off run: the secant of a bent drift lands on a run already made
    runs = [(3.917e-12, 2e-4), (3.674e-12, -1e-4), (3.0e-12, -1e-4 * 3.674 / 3.0)]
    runs.append((3.674e-12 + 1e-16, -1e-4))
    guess = pump.next_offset(runs, HELD)
    assert 3.674e-12 < guess < 3.917e-12
    assert all(abs(guess - run[0]) > 1e-15 for run in runs)


def test_bisects_when_the_secant_leaves_the_bracket():
    # strongly bent drift: the chord's zero falls outside the bracket only if it is garbled
    runs = [(1e-12, -1e-3), (2e-12, 1e-9)]
    guess = pump.next_offset(runs, HELD)
    assert 1e-12 < guess <= 2e-12
