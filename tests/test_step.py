import numpy as np
import pytest

from scipy.linalg import expm

from eisrot.model import Loop
from eisrot.step import (LaggedLoop, chain_latency, cycles_between, error_drop, mean_power, run_difference,
                         step_error_pct, superposed)

T_OSC = 250e-12
T_REF = 8e-9


# OSCILLATOR COUNT

def test_cycles_between_counts_ten_reference_cycles():
    edges = 0.1e-9 + np.arange(400) * T_OSC
    assert cycles_between(edges, 1e-9, 1e-9 + 10 * T_REF) == 320


def test_cycles_between_sees_a_fast_oscillator():
    edges = np.arange(400) * T_OSC / 1.004  # 16 MHz fast: 321.3 cycles in 80 ns
    assert cycles_between(edges, 0.5e-9, 0.5e-9 + 10 * T_REF) == 321


def test_cycles_between_window_on_an_edge():
    edges = np.arange(400) * T_OSC
    assert cycles_between(edges, 2 * T_OSC, 2 * T_OSC + 10 * T_REF) == 320
    assert cycles_between(edges, 2 * T_OSC - 1e-15, 2 * T_OSC + 10 * T_REF + 1e-15) == 320


@pytest.mark.parametrize("edges, start, stop, message", [
    (np.arange(10) * T_OSC, 0.0, 20 * T_OSC, "cover"),
    (np.arange(10) * T_OSC, 5 * T_OSC, 2 * T_OSC, "follow"),
    ([], 0.0, 1e-9, "empty"),
    ([0.0, 2e-10, 1e-10, 3e-10], 0.0, 2e-10, "order"),
])
def test_cycles_between_rejects(edges, start, stop, message):
    with pytest.raises(ValueError, match=message):
        cycles_between(edges, start, stop)


# PHASE ERROR

def test_error_drop_from_a_lag():
    errors = 100e-12 * 0.8 ** np.arange(12)
    assert error_drop(errors, 10) == pytest.approx(100e-12 * (1 - 0.8 ** 10))


def test_error_drop_negative_when_the_lag_grows():
    errors = np.array([100e-12, 120e-12, 150e-12])
    assert error_drop(errors, 2) == pytest.approx(-50e-12)


@pytest.mark.parametrize("errors, cycles, message", [
    ([-100e-12, -50e-12, 0.0], 2, "not a lag"),
    ([100e-12, 50e-12], 2, "need 3"),
    ([100e-12, 50e-12], 0, "at least 1"),
    ([100e-12, np.nan, 0.0], 2, "NaN"),
])
def test_error_drop_rejects(errors, cycles, message):
    with pytest.raises(ValueError, match=message):
        error_drop(errors, cycles)


def test_step_error_worst_in_either_order():
    measured = np.array([100e-12, 60e-12, 30e-12, 10e-12])
    model = np.array([100e-12, 70e-12, 25e-12, 10e-12])
    assert step_error_pct(measured, model, -100e-12) == pytest.approx(10.0)
    assert step_error_pct(model, measured, 100e-12) == pytest.approx(10.0)
    late = np.array([100e-12, 62e-12, 30e-12, -10e-12])
    assert step_error_pct(measured, late, 100e-12) == pytest.approx(20.0)


@pytest.mark.parametrize("model, step, message", [
    ([1e-12, 2e-12], 100e-12, "model has 2"),
    ([1e-12, 2e-12, 3e-12], 0.0, "non-zero"),
    ([1e-12, np.inf, 3e-12], 100e-12, "infinite"),
])
def test_step_error_rejects(model, step, message):
    with pytest.raises(ValueError, match=message):
        step_error_pct([1e-12, 2e-12, 3e-12], model, step)


def first_order(step, count):
    return -step * 0.5 ** np.arange(count)


def test_superposed_adds_a_later_step():
    total = superposed(first_order, [(0, -40e-12), (3, -100e-12)], 6)
    expected = 40e-12 * 0.5 ** np.arange(6)
    expected[3:] += 100e-12 * 0.5 ** np.arange(3)
    assert total == pytest.approx(expected)


@pytest.mark.parametrize("steps, message", [
    ([], "no step"),
    ([(6, 1e-12)], "outside"),
    ([(-1, 1e-12)], "outside"),
])
def test_superposed_rejects(steps, message):
    with pytest.raises(ValueError, match=message):
        superposed(first_order, steps, 6)


def test_superposed_rejects_a_short_response():
    with pytest.raises(ValueError, match="asked for 6"):
        superposed(lambda step, count: np.zeros(count - 1), [(0, 1e-12)], 6)


# DELAY THROUGH A CHAIN

def ripple(delays, cycles=64, start=0.1e-9):
    """Edges of an input and a divide-by-2 chain with the given stage delays."""
    nodes = [start + np.arange(cycles) * T_OSC]
    for delay in delays:
        nodes.append(nodes[-1][::2] + delay)
    return nodes


def test_chain_latency_sums_the_stages():
    nodes = ripple([30e-12, 150e-12, 140e-12, 160e-12])
    assert chain_latency(nodes) == pytest.approx(np.full(nodes[-1].size, 480e-12))


def test_chain_latency_longer_than_the_input_period():
    # 1.1 ns in all, over four input periods: a search on the input alone would be wrong
    nodes = ripple([40e-12, 200e-12, 250e-12, 300e-12, 310e-12])
    assert chain_latency(nodes) == pytest.approx(np.full(nodes[-1].size, 1.1e-9))
    assert chain_latency(nodes)[0] > 4 * T_OSC


def test_chain_latency_skips_an_edge_with_no_cause():
    nodes = ripple([100e-12, 100e-12])
    nodes[2] = np.concatenate(([0.05e-9], nodes[2]))
    assert chain_latency(nodes).size == nodes[2].size - 1


@pytest.mark.parametrize("nodes, message", [
    ([[1e-9]], "at least 2"),
    ([[2e-9], [1e-9]], "traces back"),
    ([[1e-9, 0.5e-9], [2e-9]], "order"),
    ([[], [1e-9]], "empty"),
])
def test_chain_latency_rejects(nodes, message):
    with pytest.raises(ValueError, match=message):
        chain_latency(nodes)


# POWER

def test_mean_power_of_a_pulsed_load():
    t = np.linspace(0, 16e-9, 1601)
    current = np.where(np.mod(t, 8e-9) < 2e-9, -40e-3, -20e-3)  # drawn from the supply
    assert mean_power(t, current, 1.2, 0, 8e-9) == pytest.approx(1.2 * 25e-3, rel=2e-3)
    assert mean_power(t, current, 1.2, 2.5e-9, 7.5e-9) == pytest.approx(1.2 * 20e-3)


def test_mean_power_sign():
    t = np.linspace(0, 1e-9, 11)
    assert mean_power(t, np.full(11, -10e-3), 1.0, 0, 1e-9) > 0
    assert mean_power(t, np.full(11, 10e-3), 1.0, 0, 1e-9) < 0


@pytest.mark.parametrize("start, stop, vdd, message", [
    (0.0, 2e-9, 1.2, "outside"),
    (0.5e-9, 0.2e-9, 1.2, "outside"),
    (0.0, 1e-9, 0.0, "positive"),
])
def test_mean_power_rejects(start, stop, vdd, message):
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match=message):
        mean_power(t, np.full(11, -10e-3), vdd, start, stop)


# STEP RESPONSE FROM TWO RUNS

def test_run_difference_drops_the_start():
    start = np.array([30e-12, 24e-12, 10e-12, -5e-12, -12e-12, -8e-12])
    step = np.array([0.0, 0.0, 75e-12, 55e-12, 30e-12, 12e-12])
    found = run_difference(start + step, start, 2, 1e-12)
    assert found == pytest.approx([75e-12, 55e-12, 30e-12, 12e-12])
    assert run_difference(start, start + step, 2, 1e-12) == pytest.approx([-75e-12, -55e-12, -30e-12, -12e-12])


def test_run_difference_at_the_first_edge():
    assert run_difference([5e-12, 3e-12], [1e-12, 2e-12], 0, 0.0) == pytest.approx([4e-12, 1e-12])


@pytest.mark.parametrize("stepped, still, edge, message", [
    ([10e-12, 9e-12, 80e-12], [10e-12, 7e-12, 5e-12], 2, "before the step"),
    ([12e-12, 9e-12, 80e-12], [10e-12, 9e-12, 5e-12], 2, "before the step"),
    ([10e-12, 9e-12, 80e-12], [10e-12, 9e-12], 2, "still has 2"),
    ([10e-12, 9e-12, 80e-12], [10e-12, 9e-12, 5e-12], 3, "outside"),
    ([10e-12, np.nan, 80e-12], [10e-12, 9e-12, 5e-12], 2, "NaN"),
    ([], [], 0, "empty"),
])
def test_run_difference_rejects(stepped, still, edge, message):
    with pytest.raises(ValueError, match=message):
        run_difference(stepped, still, edge, 1e-12)


# MODEL WITH THE LAG

# Kvco, Icp, R, C1, C2, delay
PLANT = (200e6, 2.6e-3, 1.5e3, 200e-12, 6e-12, 0.0)
TABLE = np.linspace(-500e-12, 500e-12, 101)


@pytest.mark.parametrize("fraction, fast, slow", [(0.2, 0.3e-9, 5e-9), (0.7, 2e-9, 0.4e-9)])
def test_lagged_ring_follows_a_held_vctrl(fraction, fast, slow):
    """vctrl held at v from t = 0 with both lagged voltages at 0: fb moves by the integral of v_ring."""
    loop = LaggedLoop(*PLANT, lag_fraction=fraction, lag_tau_s=slow, lag_fast_tau_s=fast)
    a, _ = loop._state_space()
    v, t = 0.01, 3e-9
    state = expm(a * t) @ np.array([v, v, 0.0, 0.0, 0.0])
    ring = (1 - fraction) * (t - fast * (1 - np.exp(-t / fast))) + fraction * (t - slow * (1 - np.exp(-t / slow)))
    assert state[-1] == pytest.approx(-200e6 / (32 * 125e6) * v * ring, rel=1e-9)
    assert state[2:4] == pytest.approx([v * (1 - np.exp(-t / fast)), v * (1 - np.exp(-t / slow))], rel=1e-9)


def test_lagged_loop_without_a_lag_is_the_plain_loop():
    plain = Loop(*PLANT).transfer_errors([(0, 20e-12), (2, -75e-12)], 12, 1e-9, TABLE, 3e-3 * TABLE, 0.01)
    lagged = LaggedLoop(*PLANT).transfer_errors([(0, 20e-12), (2, -75e-12)], 12, 1e-9, TABLE, 3e-3 * TABLE, 0.01)
    assert lagged == pytest.approx(plain, abs=1e-18)
    # a lag of no length is none
    direct = LaggedLoop(*PLANT, lag_fraction=0.3).transfer_errors([(2, -75e-12)], 12, 1e-9, TABLE, 3e-3 * TABLE)
    assert direct == pytest.approx(Loop(*PLANT).transfer_errors([(2, -75e-12)], 12, 1e-9, TABLE, 3e-3 * TABLE),
                                   abs=1e-18)


@pytest.mark.parametrize("step", [-75e-12, 40e-12])
def test_lag_slows_the_first_correction(step):
    plain = Loop(*PLANT).sampled_step_errors(step, 4, 1e-9)
    lagged = LaggedLoop(*PLANT, lag_fraction=0.5, lag_tau_s=20e-9, lag_fast_tau_s=1e-9).sampled_step_errors(
        step, 4, 1e-9)
    assert lagged[0] == plain[0] == pytest.approx(-step)
    # the first charge moves fb by less, in the same direction
    assert 0 < (lagged[1] - lagged[0]) / (plain[1] - plain[0]) < 0.75


def test_lagged_start_off_frequency_is_settled():
    """Every voltage starts at start_v: the ring runs off frequency at once, as without the lag."""
    lagged = LaggedLoop(*PLANT, lag_fraction=0.4, lag_tau_s=5e-9, lag_fast_tau_s=0.3e-9)
    found = lagged.transfer_errors([], 2, 1e-9, TABLE, 3e-3 * TABLE, start_vctrl_v=0.01)
    assert found[1] == pytest.approx(-200e6 * 0.01 / (32 * 125e6) * 8e-9, rel=1e-9)


def test_lagged_loop_rejects():
    with pytest.raises(ValueError, match="C2"):
        LaggedLoop(200e6, 2.6e-3, 1.5e3, 200e-12, 0.0, 0.0, lag_fraction=0.2, lag_tau_s=5e-9,
                   lag_fast_tau_s=0.3e-9).sampled_step_errors(-75e-12, 4, 1e-9)
    with pytest.raises(ValueError, match="lag_fraction"):
        LaggedLoop(*PLANT, lag_fraction=1.5, lag_tau_s=5e-9)
    with pytest.raises(ValueError):
        LaggedLoop(*PLANT, lag_fraction=0.2, lag_tau_s=np.nan)
