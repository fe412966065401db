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
