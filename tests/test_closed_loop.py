import numpy as np
import pytest

from eisrot import model
from eisrot.loop import closed_loop_bandwidth, closed_loop_figures

NATURAL_HZ = 2e6


def second_order(natural_hz, damping):
    """G = (2 zeta wn s + wn^2)/s^2, so G/(1 + G) is the classic type-2 loop."""
    def gain(f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        wn = 2 * np.pi * natural_hz
        return (2 * damping * wn * s + wn**2) / s**2
    return gain


def expected_3db(natural_hz, damping):
    """f3dB = fn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1))."""
    a = 1 + 2 * damping**2
    return natural_hz * np.sqrt(a + np.sqrt(a**2 + 1))


def expected_peaking(damping):
    """|H|^2 = (1 + 4 zeta^2 x)/((1 - x)^2 + 4 zeta^2 x) at its top, x = (w/wn)^2."""
    x = (np.sqrt(1 + 8 * damping**2) - 1) / (4 * damping**2)
    return 10 * np.log10((1 + 4 * damping**2 * x) / ((1 - x) ** 2 + 4 * damping**2 * x))


# KNOWN LOOPS

@pytest.mark.parametrize("damping", [0.5, 0.707, 1.0, 2.0])
def test_second_order_loop(damping):
    f3db, peaking = closed_loop_figures(second_order(NATURAL_HZ, damping))
    assert f3db == pytest.approx(expected_3db(NATURAL_HZ, damping), rel=1e-6)
    assert peaking == pytest.approx(expected_peaking(damping), abs=1e-4)


def test_by_hand_at_0_707():
    # sqrt(2 + sqrt(5)) = 2.058; the top at x = 0.618 is 10 log10(1.618) = 2.09 dB
    f3db, peaking = closed_loop_figures(second_order(NATURAL_HZ, 0.707))
    assert f3db == pytest.approx(4.116e6, rel=1e-3)
    assert peaking == pytest.approx(2.09, abs=0.01)


def test_first_order_loop_has_no_peaking():
    crossover = 3e6
    f3db, peaking = closed_loop_figures(lambda f: crossover / (1j * np.asarray(f, dtype=float)))
    assert f3db == pytest.approx(crossover, rel=1e-6)
    assert peaking == 0.0


def test_twice_the_natural_frequency_doubles_the_bandwidth():
    low, _ = closed_loop_figures(second_order(NATURAL_HZ, 0.8))
    high, _ = closed_loop_figures(second_order(2 * NATURAL_HZ, 0.8))
    assert high / low == pytest.approx(2.0, rel=1e-6)
    assert low == pytest.approx(expected_3db(NATURAL_HZ, 0.8), rel=1e-6)


def test_less_damping_peaks_more():
    # both orders, so a swapped comparison shows
    figures = [closed_loop_figures(second_order(NATURAL_HZ, damping))[1] for damping in (0.4, 1.2)]
    assert figures[0] > figures[1] + 2
    reversed_figures = [closed_loop_figures(second_order(NATURAL_HZ, damping))[1] for damping in (1.2, 0.4)]
    assert reversed_figures == figures[::-1]


def test_delay_raises_peaking():
    plain = second_order(NATURAL_HZ, 0.707)
    late = lambda f: plain(f) * np.exp(-2j * np.pi * np.asarray(f, dtype=float) * 20e-9)
    assert closed_loop_figures(late)[1] > closed_loop_figures(plain)[1] + 0.5


def test_agrees_with_the_filter_routine():
    # R, C1, C2, Icp, Kvco, N, delay of the plan's loop
    arguments = (1.5e3, 200e-12, 6.5e-12, 2.8e-3, 209e6, 32, 5.2e-9)
    by_filter = closed_loop_bandwidth(*arguments)
    loop = model.Loop(arguments[4], arguments[3], *arguments[:3], arguments[6])
    assert closed_loop_figures(loop.open_loop) == pytest.approx(by_filter, rel=1e-6)


def test_lag_moves_the_figures():
    arguments = dict(kvco_hz_per_v=209e6, icp_a=2.8e-3, r_ohm=1.5e3, c1_f=200e-12, c2_f=6.5e-12, delay_s=5.2e-9)
    plain = closed_loop_figures(model.Loop(**arguments).open_loop)
    lagged = closed_loop_figures(model.Loop(**arguments, lag_fraction=0.23, lag_tau_s=4.3e-9,
                                            lag_fast_tau_s=0.23e-9).open_loop)
    assert lagged[1] > plain[1]
    assert lagged[0] != pytest.approx(plain[0], rel=1e-3)


# GARBLED INPUT

def test_rejects_a_number():
    with pytest.raises(ValueError, match="function of frequency"):
        closed_loop_figures(4e6)


def test_rejects_a_scalar_answer():
    with pytest.raises(ValueError, match="shape"):
        closed_loop_figures(lambda f: 1e6)


def test_rejects_nan():
    gain = second_order(NATURAL_HZ, 0.7)
    with pytest.raises(ValueError, match="not finite"):
        closed_loop_figures(lambda f: np.where(np.asarray(f) > 1e5, np.nan, gain(f)))


def test_rejects_a_loop_that_does_not_track():
    with pytest.raises(ValueError, match="does not track"):
        closed_loop_figures(lambda f: 0.5 * np.ones_like(f, dtype=complex))


def test_rejects_a_loop_without_crossover():
    with pytest.raises(ValueError, match="above 1 up to 1 THz"):
        closed_loop_figures(lambda f: 10 * np.ones_like(f, dtype=complex))


def test_rejects_a_wrong_sign():
    # -G leads by a few degrees at its crossover, so its |G/(1 + G)| alone would look harmless
    gain = second_order(NATURAL_HZ, 0.7)
    with pytest.raises(ValueError, match="no phase margin"):
        closed_loop_figures(lambda f: -gain(f) / 1e3)


def test_rejects_an_unstable_loop():
    gain = second_order(NATURAL_HZ, 0.7)
    with pytest.raises(ValueError, match="no phase margin"):
        closed_loop_figures(lambda f: gain(f) * np.exp(-2j * np.pi * np.asarray(f, dtype=float) * 200e-9))
