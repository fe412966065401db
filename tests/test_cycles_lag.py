import numpy as np
import pytest

from eisrot import measure

STEP_AT = 6.05e-9
STOP = 22e-9


def lagging_edges(step_hz, fraction, fast, slow, f0=4.0e9, at=STEP_AT, stop=STOP, alternate=0.0):
    """Rising edges of a ring at f0 whose frequency follows a two-pole step of step_hz from `at`;
    `alternate` (s) lengthens every even cycle and shortens every odd one by as much."""
    t = np.linspace(0, stop, 880001)
    frequency = f0 + measure.two_pole_step(t - at, step_hz, fraction, fast, slow)
    cycles = np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(t))))
    count = np.arange(1, int(cycles[-1]))
    return np.interp(count, cycles, t) + np.where(count % 2 == 0, alternate, 0.0)


HELD = lagging_edges(0.0, 0.5, 1e-9, 2e-9)


@pytest.mark.parametrize("fraction, fast, slow", [(0.15, 0.3e-9, 5e-9), (0.6, 0.5e-9, 2.5e-9)])
def test_varactor_lag_known(fraction, fast, slow):
    lag = measure.varactor_lag(lagging_edges(6e6, fraction, fast, slow), HELD, STEP_AT, 0.5e-9, (1e-9, 3e-9))
    assert lag["final"] == pytest.approx(6e6, rel=0.01)
    assert lag["fraction"] == pytest.approx(fraction, abs=0.02)
    assert lag["slow"] == pytest.approx(slow, rel=0.05)
    expected = [1 - (1 - fraction) * np.exp(-at / fast) - fraction * np.exp(-at / slow) for at in (1e-9, 3e-9)]
    assert lag["shares"] == pytest.approx(expected, abs=0.02)
    assert lag["times"].size == lag["change"].size == lag["fit"].size


def test_varactor_lag_sign_and_scale():
    # a step down twice as large: the same shape, the final change negative and doubled
    up = measure.varactor_lag(lagging_edges(6e6, 0.15, 0.3e-9, 5e-9), HELD, STEP_AT, 0.5e-9, (1e-9,))
    down = measure.varactor_lag(lagging_edges(-12e6, 0.15, 0.3e-9, 5e-9), HELD, STEP_AT, 0.5e-9, (1e-9,))
    assert down["final"] == pytest.approx(-2 * up["final"], rel=0.01)
    assert down["fraction"] == pytest.approx(up["fraction"], abs=0.01)
    assert down["shares"] == pytest.approx(up["shares"], abs=0.01)


def test_varactor_lag_runs_swapped():
    # the held run given as the stepped one reads the step with its sign turned
    stepped = lagging_edges(6e6, 0.15, 0.3e-9, 5e-9)
    lag = measure.varactor_lag(HELD, stepped, STEP_AT, 0.5e-9, ())
    assert lag["final"] == pytest.approx(-6e6, rel=0.01)


def test_varactor_lag_slow_taken_as_slow():
    # the two poles given the other way round: the longer one is still named slow
    lag = measure.varactor_lag(lagging_edges(6e6, 0.85, 5e-9, 0.3e-9), HELD, STEP_AT, 0.5e-9, ())
    assert (lag["fraction"], lag["slow"]) == pytest.approx((0.15, 5e-9), rel=0.1)


def test_varactor_lag_rejects():
    stepped = lagging_edges(6e6, 0.15, 0.3e-9, 5e-9)
    with pytest.raises(ValueError, match="no change"):
        measure.varactor_lag(HELD, HELD, STEP_AT, 0.5e-9, ())
    with pytest.raises(ValueError, match="fit_from"):
        measure.varactor_lag(stepped, HELD, STEP_AT, np.nan, ())
    with pytest.raises(ValueError, match="need 3"):
        measure.varactor_lag(stepped[:2], HELD, STEP_AT, 0.5e-9, ())
    with pytest.raises(ValueError, match="time order"):
        measure.varactor_lag(stepped[::-1], HELD, STEP_AT, 0.5e-9, ())
    garbled = stepped.copy()
    garbled[40] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.varactor_lag(garbled, HELD, STEP_AT, 0.5e-9, ())
    with pytest.raises(ValueError, match="outside the record"):
        measure.varactor_lag(stepped, HELD, STEP_AT, 0.5e-9, (30e-9,))


def test_varactor_lag_by_pairs_of_cycles():
    # alternate edges 0.1 and 0.05 ps late: the runs differ by about +-3 MHz a cycle, half the step;
    # pairs of cycles take it out
    stepped = lagging_edges(6e6, 0.15, 0.3e-9, 5e-9, alternate=0.1e-12)
    held = lagging_edges(0.0, 0.5, 1e-9, 2e-9, alternate=0.05e-12)
    with pytest.raises(ValueError, match="no two-pole"):
        measure.varactor_lag(stepped, held, STEP_AT, 0.5e-9, ())
    lag = measure.varactor_lag(stepped, held, STEP_AT, 0.5e-9, (1e-9, 3e-9), stride=2)
    assert lag["final"] == pytest.approx(6e6, rel=0.01)
    assert lag["fraction"] == pytest.approx(0.15, abs=0.02)
    assert lag["slow"] == pytest.approx(5e-9, rel=0.05)
    assert np.all(np.diff(lag["times"]) > 0.45e-9)


@pytest.mark.parametrize("stride", [0, 1.5, -2, True])
def test_varactor_lag_rejects_a_stride(stride):
    with pytest.raises(ValueError, match="stride"):
        measure.varactor_lag(lagging_edges(6e6, 0.15, 0.3e-9, 5e-9), HELD, STEP_AT, 0.5e-9, (), stride=stride)
