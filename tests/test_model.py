import numpy as np
import pytest

from eisrot import loop
from eisrot.model import (Loop, fit_second_order, loop_delay, rotation, second_order_errors, span_figures,
                          span_loops)

# first plan's loop: Kvco, Icp, R, C1, C2
FIRST = (140e6, 1.2e-3, 5e3, 32e-12, 2e-12)
HALF_PERIOD = 4e-9


# FREQUENCY DOMAIN

def test_first_plan_without_delay():
    model = Loop(*FIRST, delay_s=0.0)
    assert model.crossover_hz() == pytest.approx(3.95e6, abs=0.02e6)
    assert model.phase_margin_deg() == pytest.approx(62.7, abs=0.1)


def test_first_plan_with_half_period():
    model = Loop(*FIRST, delay_s=HALF_PERIOD)
    assert model.crossover_hz() == pytest.approx(3.95e6, abs=0.02e6)
    assert model.phase_margin_deg() == pytest.approx(57.0, abs=0.1)


def test_loop_delay_adds_half_period():
    assert loop_delay(0.4e-9, 1.0e-9) == pytest.approx(5.4e-9)
    assert loop_delay(0.0, 0.0, 100e6) == pytest.approx(5e-9)
    with pytest.raises(ValueError, match="divider_delay_s"):
        loop_delay(0.4e-9, -1e-9)


def test_closed_loop_figures_are_not_the_crossover():
    model = Loop(*FIRST, delay_s=HALF_PERIOD)
    f3db = model.closed_loop_3db_hz()
    # -3 dB of G/(1 + G) in Hz, above the crossover but not by 2 pi
    assert 1.3 * model.crossover_hz() < f3db < 2 * model.crossover_hz()
    assert abs(model.open_loop(f3db) / (1 + model.open_loop(f3db))) == pytest.approx(2**-0.5, rel=1e-6)
    assert 1.0 < model.peaking_db() < 2.5


def test_error_transfer_high_pass():
    model = Loop(*FIRST, delay_s=HALF_PERIOD)
    assert abs(model.error_transfer(1e3)) < 1e-4
    assert abs(model.error_transfer(1e9)) == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("field, value", [("icp_a", 0.0), ("c1_f", -1e-12), ("c2_f", -1e-15),
                                          ("delay_s", -1e-9), ("kvco_hz_per_v", np.nan)])
def test_loop_rejects(field, value):
    arguments = dict(zip(("kvco_hz_per_v", "icp_a", "r_ohm", "c1_f", "c2_f"), FIRST), delay_s=0.0)
    arguments[field] = value
    with pytest.raises(ValueError, match="must"):
        Loop(**arguments)


# VARACTOR LAG

def hand_open_loop(f, kvco, icp, r, c1, c2, delay, ratio, lag):
    """Icp/2pi (1 + sRC1)/(s(C1 + C2)(1 + sRC1C2/(C1 + C2))) 2pi Kvco lag(s)/s /N exp(-s delay)."""
    s = 2j * np.pi * f
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return icp * z * kvco * lag(s) / (s * ratio) * np.exp(-s * delay)


def test_no_lag_is_the_plain_loop():
    model = Loop(*FIRST, delay_s=HALF_PERIOD)
    arguments = (FIRST[2], FIRST[3], FIRST[4], FIRST[1], FIRST[0], 32, HALF_PERIOD)
    assert (model.crossover_hz(), model.phase_margin_deg()) == pytest.approx(
        loop.crossover_margin(*arguments), rel=1e-12)
    assert (model.closed_loop_3db_hz(), model.peaking_db()) == pytest.approx(
        loop.closed_loop_bandwidth(*arguments), rel=1e-9)


def test_lag_open_loop_closed_form():
    model = Loop(*FIRST, delay_s=HALF_PERIOD, lag_fraction=0.2, lag_tau_s=5e-9, lag_fast_tau_s=0.4e-9)
    lag = lambda s: 0.8 / (1 + s * 0.4e-9) + 0.2 / (1 + s * 5e-9)
    f = np.array([1e5, 1e6, 4e6, 3e7])
    assert model.open_loop(f) == pytest.approx(hand_open_loop(f, *FIRST, HALF_PERIOD, 32, lag), rel=1e-12)


@pytest.mark.parametrize("tau", [4e-9, 8e-9])
def test_lag_margin_closed_form(tau):
    # the whole gain behind one pole: the margin loses atan(2 pi fc tau) at the new crossover
    model = Loop(*FIRST, delay_s=HALF_PERIOD, lag_fraction=1.0, lag_tau_s=tau)
    fc = model.crossover_hz()
    gain = hand_open_loop(fc, *FIRST, HALF_PERIOD, 32, lambda s: 1 / (1 + s * tau))
    assert abs(gain) == pytest.approx(1.0, rel=1e-9)
    assert model.phase_margin_deg() == pytest.approx(180 + np.degrees(np.angle(gain)), abs=1e-6)
    plain = Loop(*FIRST, delay_s=HALF_PERIOD)
    loss = plain.phase_margin_deg() - model.phase_margin_deg()
    assert loss == pytest.approx(np.degrees(np.arctan(2 * np.pi * fc * tau)), rel=0.05)


def test_lag_margin_scales_with_fraction():
    plain = Loop(*FIRST, delay_s=HALF_PERIOD).phase_margin_deg()
    losses = [plain - Loop(*FIRST, delay_s=HALF_PERIOD, lag_fraction=fraction, lag_tau_s=5e-9).phase_margin_deg()
              for fraction in (0.1, 0.2)]
    # about a omega tau = 0.7 degrees at 3.95 MHz
    assert 0.5 < losses[0] < 1.0
    assert losses[1] / losses[0] == pytest.approx(2.0, rel=0.1)
    lagged = Loop(*FIRST, delay_s=HALF_PERIOD, lag_fraction=0.2, lag_tau_s=5e-9)
    assert abs(lagged.open_loop(lagged.closed_loop_3db_hz()) / (1 + lagged.open_loop(lagged.closed_loop_3db_hz()))) \
        == pytest.approx(2**-0.5, rel=1e-6)


@pytest.mark.parametrize("field, value", [("lag_fraction", -0.1), ("lag_fraction", 1.5), ("lag_tau_s", -1e-9),
                                          ("lag_fast_tau_s", np.nan)])
def test_lag_rejects(field, value):
    with pytest.raises(ValueError, match="lag"):
        Loop(*FIRST, delay_s=0.0, **{field: value})


# LOCK SPAN
# Ends of the first plan's loop: at 1.0 mA and C2 2 pF it crosses at 3.35 MHz with 57.4 degrees, at
# 1.45 mA 4.68 MHz with 55.8, at 1.55 mA 4.97 MHz with 55.1, and at 1.2 mA with C2 6 pF 3.27 MHz
# with 41.0.

def test_span_loops_take_each_end_own_c2():
    ends = span_loops([140e6, 150e6], [1.0e-3, 1.2e-3], [2e-12, 6e-12], 5e3, 32e-12, HALF_PERIOD)
    assert ends[0] == Loop(140e6, 1.0e-3, 5e3, 32e-12, 2e-12, HALF_PERIOD)
    assert ends[1] == Loop(150e6, 1.2e-3, 5e3, 32e-12, 6e-12, HALF_PERIOD)
    lagged = span_loops([140e6] * 2, [1e-3] * 2, [2e-12] * 2, 5e3, 32e-12, HALF_PERIOD, lag_fraction=0.2,
                        lag_tau_s=5e-9, lag_fast_tau_s=0.4e-9)
    assert lagged[1] == Loop(140e6, 1e-3, 5e3, 32e-12, 2e-12, HALF_PERIOD, lag_fraction=0.2, lag_tau_s=5e-9,
                             lag_fast_tau_s=0.4e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_span_figures_pick_the_end_nearest_a_limit(order):
    # 3.35 MHz lies 0.35 from 3; 4.68 MHz 0.32 from 5, so the high end sets bw; its margin is the least
    gains = np.array([1.0e-3, 1.45e-3])[list(order)]
    figures = span_figures(span_loops([140e6] * 2, gains, [2e-12] * 2, 5e3, 32e-12, HALF_PERIOD))
    high = order.index(1)
    assert figures["worst"] == high
    assert figures["bw_hz"] == pytest.approx(4.681e6, rel=1e-3, abs=0)
    assert figures["pm_deg"] == pytest.approx(55.79, abs=0.01)
    assert figures["crossovers"][1 - high] == pytest.approx(3.353e6, rel=1e-3, abs=0)
    assert figures["margins"][1 - high] == pytest.approx(57.43, abs=0.01)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_span_figures_margin_from_the_other_end(order):
    # 3.27 MHz with C2 6 pF against 4.97 MHz at 1.55 mA: the high end sets bw, the large C2 the margin
    gains = np.array([1.2e-3, 1.55e-3])[list(order)]
    c2 = np.array([6e-12, 2e-12])[list(order)]
    figures = span_figures(span_loops([140e6] * 2, gains, c2, 5e3, 32e-12, HALF_PERIOD))
    assert figures["worst"] == order.index(1)
    assert figures["bw_hz"] == pytest.approx(4.970e6, rel=1e-3, abs=0)
    assert figures["pm_deg"] == pytest.approx(40.96, abs=0.01)


def test_span_figures_below_the_band():
    # 2.83 MHz lies outside 3 to 5 MHz; it is the worst and is reported as it is
    figures = span_figures(span_loops([140e6] * 2, [1.0e-3, 1.2e-3], [6e-12, 2e-12], 5e3, 32e-12, HALF_PERIOD))
    assert figures["worst"] == 0
    assert figures["bw_hz"] == pytest.approx(2.834e6, rel=1e-3, abs=0)


def test_span_rejects():
    with pytest.raises(ValueError, match="two ends"):
        span_loops([140e6], [1e-3, 1e-3], [2e-12, 2e-12], 5e3, 32e-12, HALF_PERIOD)
    with pytest.raises(ValueError, match="two ends"):
        span_loops([140e6] * 2, [1e-3] * 2, [2e-12] * 3, 5e3, 32e-12, HALF_PERIOD)
    with pytest.raises(ValueError, match="c2_f"):
        span_loops([140e6] * 2, [1e-3] * 2, [2e-12, np.nan], 5e3, 32e-12, HALF_PERIOD)
    ends = span_loops([140e6] * 2, [1e-3] * 2, [2e-12] * 2, 5e3, 32e-12, HALF_PERIOD)
    with pytest.raises(ValueError, match="limits"):
        span_figures(ends, (5e6, 3e6))
    with pytest.raises(ValueError, match="no loops"):
        span_figures([])


# STEP RESPONSE

def second_order_loop(crossover_hz, damping, f_ref=125e6):
    """A loop with C2 = 0 and no delay, exactly second order: wn^2 = Icp Kvco/(N C1), zeta = R C1 wn/2."""
    wn = 2 * np.pi * crossover_hz / np.sqrt(2 * damping**2 + np.sqrt(4 * damping**4 + 1))
    icp, kvco, ratio = 2e-3, 200e6, 32
    c1 = icp * kvco / (ratio * wn**2)
    return Loop(kvco, icp, 2 * damping / (wn * c1), c1, 0.0, 0.0, ratio, f_ref)


@pytest.mark.parametrize("crossover, damping", [(3.9e6, 0.8), (2.0e6, 1.5)])
def test_step_errors_second_order(crossover, damping):
    model = second_order_loop(crossover, damping)
    assert model.crossover_hz() == pytest.approx(crossover, rel=1e-6)
    errors = model.step_errors(100e-12, 30)
    expected = 100e-12 * second_order_errors(np.arange(30) / 125e6, crossover, damping)
    assert errors[0] == pytest.approx(-100e-12)
    assert np.max(np.abs(errors - expected)) < 0.5e-12


def test_step_errors_sign_and_scale():
    model = Loop(*FIRST, delay_s=HALF_PERIOD)
    late = model.step_errors(100e-12, 20)
    early = model.step_errors(-50e-12, 20)
    # ref later: fb leads at first, and the error falls towards zero
    assert late[0] == pytest.approx(-100e-12)
    assert abs(late[5]) < 50e-12
    assert early == pytest.approx(-late / 2, abs=1e-18)


def test_step_errors_delay_slows_first_correction():
    plain = Loop(*FIRST, delay_s=0.0).step_errors(100e-12, 3)
    late = Loop(*FIRST, delay_s=HALF_PERIOD).step_errors(100e-12, 3)
    assert late[1] < plain[1]


@pytest.mark.parametrize("step, cycles", [(0.0, 10), (np.nan, 10), (1e-10, 0), (1e-10, 2.5)])
def test_step_errors_rejects(step, cycles):
    with pytest.raises(ValueError):
        Loop(*FIRST, delay_s=0.0).step_errors(step, cycles)


# SAMPLED STEP RESPONSE

# resized loop: Kvco, Icp, R, C1, C2
RESIZED = (200e6, 2.6e-3, 1.5e3, 200e-12, 6e-12)


@pytest.mark.parametrize("delay", [0.0, 1.0e-9])
def test_sampled_first_correction_without_c2(delay):
    """C2 = 0: the charge Icp e steps fb by -Kvco R Q/(N f_ref), then vc1's Q/C1 slews it until the next edge."""
    kvco, icp, r, c1 = 200e6, 2.6e-3, 1.5e3, 200e-12
    model = Loop(kvco, icp, r, c1, 0.0, 0.0)
    errors = model.sampled_step_errors(-100e-12, 3, delay)
    slew = -kvco / (32 * 125e6)
    charge = icp * 100e-12
    expected = 100e-12 + slew * r * charge + slew * charge / c1 * (8e-9 - delay)
    assert errors[0] == pytest.approx(100e-12)
    assert errors[1] == pytest.approx(expected, rel=1e-9)


def test_sampled_matches_fine_integration():
    """With C2 the impulse lands on vctrl; a fine Euler run of the same equations agrees."""
    kvco, icp, r, c1, c2 = RESIZED
    delay = 1.0e-9
    model = Loop(kvco, icp, r, c1, c2, 0.0)
    errors = model.sampled_step_errors(-100e-12, 6, delay)
    substeps = 200000
    dt = 8e-9 / substeps
    slew = -kvco / (32 * 125e6)
    vc1 = vctrl = shift = 0.0
    fine = []
    for edge in range(6):
        error = shift + 100e-12
        fine.append(error)
        for k in range(substeps):
            if k == round(delay / dt):
                vctrl += icp * error / c2
            current = (vctrl - vc1) / r
            vc1, vctrl, shift = vc1 + dt * current / c1, vctrl - dt * current / c2, shift + dt * slew * vctrl
    assert np.max(np.abs(errors - np.array(fine))) < 0.05e-12


def test_sampled_sign_scale_and_delay():
    model = Loop(*RESIZED, delay_s=0.0)
    late = model.sampled_step_errors(100e-12, 12, 0.5e-9)
    early = model.sampled_step_errors(-50e-12, 12, 0.5e-9)
    # ref later: fb leads at first and the loop pulls it back
    assert late[0] == pytest.approx(-100e-12)
    assert -100e-12 < late[1] < -50e-12
    assert early == pytest.approx(-late / 2, abs=1e-18)
    # a later charge corrects less within the first cycle
    slower = model.sampled_step_errors(100e-12, 2, 4e-9)
    assert slower[1] < late[1]


def test_sampled_faster_than_delay_reading():
    """The T_ref/2 reading lags the sampled loop in the first cycles."""
    sampled = Loop(*RESIZED, delay_s=0.0).sampled_step_errors(-100e-12, 4, 1e-9)
    delayed = Loop(*RESIZED, delay_s=5e-9).step_errors(-100e-12, 4)
    assert np.all(sampled[1:] < delayed[1:])


@pytest.mark.parametrize("step, cycles, delay", [(0.0, 10, 0.0), (np.nan, 10, 0.0), (1e-10, 0, 0.0),
                                                 (1e-10, 2.5, 0.0), (1e-10, 10, -1e-12), (1e-10, 10, 8e-9)])
def test_sampled_rejects(step, cycles, delay):
    with pytest.raises(ValueError):
        Loop(*RESIZED, delay_s=0.0).sampled_step_errors(step, cycles, delay)


# SECOND-ORDER FIT

@pytest.mark.parametrize("crossover, damping", [(3.9e6, 0.9), (3.0e6, 0.5), (5.0e6, 2.0)])
def test_fit_recovers_known_loop(crossover, damping):
    errors = 100e-12 * second_order_errors(np.arange(20) / 125e6, crossover, damping)
    fitted, zeta = fit_second_order(errors, 100e-12, 125e6)
    assert fitted == pytest.approx(crossover, rel=0.01)
    assert zeta == pytest.approx(damping, rel=0.01)


def test_fit_of_model_sequence():
    model = second_order_loop(3.9e6, 0.8)
    fitted, zeta = fit_second_order(model.step_errors(-80e-12, 20), -80e-12, 125e6)
    assert fitted == pytest.approx(3.9e6, rel=0.02)
    assert zeta == pytest.approx(0.8, rel=0.02)


def test_fit_rejects_wrong_sign():
    errors = 100e-12 * second_order_errors(np.arange(20) / 125e6, 3.9e6, 0.9)
    with pytest.raises(ValueError, match="fits"):
        fit_second_order(errors, -100e-12, 125e6)


@pytest.mark.parametrize("errors, step", [([1e-12, 2e-12, 3e-12], 1e-10), ([0, np.nan, 0, 0, 0], 1e-10),
                                          ([-1e-10, -5e-11, 0, 1e-11], 0.0)])
def test_fit_rejects_garbled(errors, step):
    with pytest.raises(ValueError):
        fit_second_order(errors, step, 125e6)


# START-UP OUTCOMES

def taps(frequency, lag_deg, stop=5e-9, step=1e-12):
    t = np.arange(0, stop, step)
    p0 = 0.6 + 0.6 * np.sin(2 * np.pi * frequency * t)
    p1 = 0.6 + 0.6 * np.sin(2 * np.pi * frequency * t - np.radians(lag_deg))
    return t, p0, p1


@pytest.mark.parametrize("frequency, lag, outcome", [
    (4.0e9, 45, "cw"), (4.0e9, -45, "ccw"), (3.5e9, 45, "cw"), (12e9, 135, "mode3"), (2.0e9, 45, "mode3"),
    (4.0e9, 180, "none"),
])
def test_rotation(frequency, lag, outcome):
    t, p0, p1 = taps(frequency, lag)
    assert rotation(t, p0, p1, 0.6, 1e-9, 5e-9) == outcome


def test_rotation_swapped_taps_read_the_other_sense():
    t, p0, p1 = taps(4.0e9, 45)
    assert rotation(t, p1, p0, 0.6, 1e-9, 5e-9) == "ccw"


def test_rotation_quiet_ring():
    t = np.arange(0, 5e-9, 1e-12)
    quiet = 0.6 + 0.01 * np.sin(2 * np.pi * 4e9 * t)
    assert rotation(t, quiet, quiet, 0.6 + 0.1, 1e-9, 5e-9) == "none"


def test_rotation_rejects():
    t, p0, p1 = taps(4.0e9, 45)
    with pytest.raises(ValueError, match="p1"):
        rotation(t, p0, p1[:-1], 0.6, 1e-9, 5e-9)
    with pytest.raises(ValueError, match="window"):
        rotation(t, p0, p1, 0.6, 5e-9, 1e-9)


def test_rotation_needs_two_cycles():
    t, p0, p1 = taps(4.0e9, 45)
    assert rotation(t, p0, p1, 0.6, 0.9e-9, 1.55e-9) == "cw"
    assert rotation(t, p0, p1, 0.6, 0.9e-9, 1.3e-9) == "none"
