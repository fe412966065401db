import numpy as np
import pytest

from eisrot.model import Loop

# Kvco, Icp, R, C1, C2
RESIZED = (200e6, 2.6e-3, 1.5e3, 200e-12, 6e-12)
GRID = np.linspace(-500e-12, 500e-12, 101)


def kinked(below, above, zero=0.0):
    """Charge a cycle with slope `below` under the zero and `above` over it (A)."""
    shifted = GRID - zero
    return np.where(shifted < 0, below * shifted, above * shifted)


@pytest.mark.parametrize("step", [-100e-12, 75e-12])
def test_linear_table_equals_sampled(step):
    model = Loop(*RESIZED, delay_s=0.0)
    gain = 3.7e-3
    table = Loop(RESIZED[0], gain, *RESIZED[2:], delay_s=0.0)
    expected = table.sampled_step_errors(step, 12, 1.0e-9)
    found = model.transfer_step_errors(step, 12, 1.0e-9, GRID, gain * GRID)
    assert found == pytest.approx(expected, abs=1e-18)


@pytest.mark.parametrize("below, above", [(2.0e-3, 4.0e-3), (4.0e-3, 2.0e-3)])
@pytest.mark.parametrize("step", [-100e-12, 100e-12])
def test_kinked_first_charge(below, above, step):
    """C2 = 0: the first charge steps fb by -Kvco R Q/(N f_ref) and slews it by Q/C1 to the next edge."""
    kvco, r, c1, delay = 200e6, 1.5e3, 200e-12, 1.0e-9
    model = Loop(kvco, 1e-3, r, c1, 0.0, 0.0)
    errors = model.transfer_step_errors(step, 2, delay, GRID, kinked(below, above))
    first = -step
    charge = (above if first > 0 else below) * first
    slew = -kvco / (32 * 125e6)
    assert errors[0] == pytest.approx(first)
    assert errors[1] == pytest.approx(first + slew * r * charge + slew * charge / c1 * (8e-9 - delay), rel=1e-9)


def test_static_error_is_the_start():
    gain, zero = 3.0e-3, 6e-12
    model = Loop(*RESIZED, delay_s=0.0)
    shifted = model.transfer_step_errors(-80e-12, 10, 1.0e-9, GRID, gain * (GRID - zero))
    plain = Loop(RESIZED[0], gain, *RESIZED[2:], delay_s=0.0).sampled_step_errors(-80e-12, 10, 1.0e-9)
    assert shifted == pytest.approx(plain + zero, abs=1e-18)


def test_error_outside_table_fails():
    model = Loop(*RESIZED, delay_s=0.0)
    narrow = np.linspace(-50e-12, 50e-12, 11)
    with pytest.raises(ValueError, match="outside"):
        model.transfer_step_errors(-100e-12, 4, 1.0e-9, narrow, 3e-3 * narrow)


@pytest.mark.parametrize("errors, charges", [
    (GRID[::-1], 3e-3 * GRID[::-1]),                       # unsorted
    (GRID[:1], 3e-3 * GRID[:1]),                           # one point
    (GRID, np.where(GRID == GRID[60], np.nan, 3e-3 * GRID)),  # NaN
    (GRID, 3e-3 * GRID + 2e-12),                           # no zero crossing
])
def test_bad_table_fails(errors, charges):
    with pytest.raises(ValueError):
        Loop(*RESIZED, delay_s=0.0).transfer_step_errors(-50e-12, 4, 1.0e-9, errors, charges)


# TWO RUNS, SEVERAL STEPS, A START OFF FREQUENCY

@pytest.mark.parametrize("first, second", [(-30e-12, -75e-12), (20e-12, 60e-12)])
def test_two_steps_add_on_a_linear_table(first, second):
    gain = 3.2e-3
    model = Loop(*RESIZED, delay_s=0.0)
    plain = Loop(RESIZED[0], gain, *RESIZED[2:], delay_s=0.0)
    expected = np.zeros(12)
    expected += plain.sampled_step_errors(first, 12, 1.0e-9)
    expected[2:] += plain.sampled_step_errors(second, 10, 1.0e-9)
    found = model.transfer_errors([(0, first), (2, second)], 12, 1.0e-9, GRID, gain * GRID)
    assert found == pytest.approx(expected, abs=1e-18)


def test_no_step_rests_at_the_static_error():
    zero = -4e-12
    model = Loop(*RESIZED, delay_s=0.0)
    found = model.transfer_errors([], 6, 1.0e-9, GRID, 3e-3 * (GRID - zero))
    assert found == pytest.approx(np.full(6, zero), abs=1e-18)


@pytest.mark.parametrize("start_v", [0.01, -0.025])
def test_start_off_frequency_slews_fb(start_v):
    """vc1 = vctrl: no current in R before the first charge, so fb moves by -Kvco v T/(N f_ref)."""
    model = Loop(*RESIZED, delay_s=0.0)
    found = model.transfer_errors([], 2, 1.0e-9, GRID, 3e-3 * GRID, start_vctrl_v=start_v)
    assert found[0] == pytest.approx(0.0, abs=1e-18)
    # 200 MHz/V, 10 mV: 2 MHz fast, fb 4 ps earlier in one reference cycle
    assert found[1] == pytest.approx(-200e6 * start_v / (32 * 125e6) * 8e-9, rel=1e-9)


def test_start_off_frequency_without_c2():
    model = Loop(RESIZED[0], 1e-3, 1.5e3, 200e-12, 0.0, 0.0)
    found = model.transfer_errors([], 2, 1.0e-9, GRID, 3e-3 * GRID, start_vctrl_v=0.01)
    assert found[1] == pytest.approx(-4e-12, rel=1e-9)


@pytest.mark.parametrize("steps, start_v, message", [
    ([(12, 1e-12)], 0.0, "outside"),
    ([(-1, 1e-12)], 0.0, "outside"),
    ([(1.5, 1e-12)], 0.0, "outside"),
    ([(0, np.nan)], 0.0, "finite"),
    ([(0, 1e-12)], np.inf, "finite"),
])
def test_transfer_errors_rejects(steps, start_v, message):
    with pytest.raises(ValueError, match=message):
        Loop(*RESIZED, delay_s=0.0).transfer_errors(steps, 12, 1.0e-9, GRID, 3e-3 * GRID, start_v)


def test_transfer_errors_rejects_a_late_charge():
    with pytest.raises(ValueError, match="within one reference period"):
        Loop(*RESIZED, delay_s=0.0).transfer_errors([(0, 1e-12)], 4, 9e-9, GRID, 3e-3 * GRID)
