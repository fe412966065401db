import numpy as np
import pytest

from eisrot.measure import swing


def square(f=4e9, low=0.0, high=1.2, cycles=10, step=1e-12):
    t = np.arange(0, cycles / f, step)
    return t, np.where(np.mod(t, 1 / f) < 0.5 / f, high, low)


def test_swing_of_full_square():
    t, v = square()
    assert swing(t, v, 0.5e-9, 2e-9) == pytest.approx(1.2)


def test_swing_of_small_sine_about_mid_supply():
    t = np.arange(0, 2.5e-9, 1e-12)
    v = 0.6 + 0.01 * np.sin(2 * np.pi * 4e9 * t)
    assert swing(t, v, 0.5e-9, 2e-9) == pytest.approx(0.02, rel=1e-3)


def test_swing_counts_only_the_window():
    # full swing before 1 ns, 0.3 V after it, in both orders
    t = np.arange(0, 2.5e-9, 1e-12)
    wave = np.where(np.mod(t, 250e-12) < 125e-12, 1.0, 0.0)
    late = np.where(t < 1e-9, 1.2 * wave, 0.3 * wave + 0.45)
    early = np.where(t < 1e-9, 0.3 * wave + 0.45, 1.2 * wave)
    assert swing(t, late, 1.1e-9, 2.4e-9) == pytest.approx(0.3)
    assert swing(t, late, 0.1e-9, 0.9e-9) == pytest.approx(1.2)
    assert swing(t, early, 1.1e-9, 2.4e-9) == pytest.approx(1.2)
    assert swing(t, early, 0.1e-9, 0.9e-9) == pytest.approx(0.3)


def test_swing_of_held_tap_is_zero():
    t = np.arange(0, 2e-9, 1e-12)
    assert swing(t, np.full(t.size, 1.2), 0.5e-9, 1.5e-9) == 0.0


@pytest.mark.parametrize("start, stop", [(1.5e-9, 0.5e-9), (1e-9, 1e-9), (np.nan, 1e-9),
                                         (-1e-9, 1e-9), (1e-9, 3e-9)])
def test_swing_rejects_bad_window(start, stop):
    t, v = square(cycles=8)
    with pytest.raises(ValueError):
        swing(t, v, start, stop)


def test_swing_rejects_window_between_samples():
    t = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(ValueError):
        swing(t, np.array([0.0, 1.2, 0.0]), 0.2e-9, 0.8e-9)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1e-9, 2e-9], [0.0, 1.2]),
    ([0.0, 1e-9, 1e-9], [0.0, 1.2, 0.0]),
    ([0.0, 1e-9, 2e-9], [0.0, np.nan, 0.0]),
    ([], []),
    ([[0.0, 1e-9]], [[0.0, 1.2]]),
])
def test_swing_rejects_garbled_input(t, v):
    with pytest.raises(ValueError):
        swing(t, v, 0.0, 2e-9)
