from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, least_squares, minimize_scalar

from eisrot import loop, measure, pump_measure

# Sampling readings. The PFD and pump act once a reference cycle. For the crossover and margin the
# model counts half a reference period of that as pure delay, with the PFD, pump and divider delays
# added to it: the conservative reading of a sampled loop whose crossover lies at 1/30 of the
# reference. The step response is the sampled loop itself: each edge's charge, Icp times its phase
# error, lands at once after the PFD delay and the divider's latency. The cycles bench showed the
# delay reading lagging the transistors by a cycle's correction.
SAMPLING_READING = ("crossover and margin count T_ref/2 of the PFD and pump sampling as delay; "
                    "the step response delivers each reference edge's pump charge at once")
SUBSTEPS = 512        # time steps a reference cycle in step_errors
FIT_MISFIT = 0.25     # largest rms misfit of a second-order fit, share of the step


def loop_delay(pfd_delay_s, divider_delay_s, f_ref_hz=125e6):
    """T_ref/2 for the sampling, plus the PFD and pump delay and the divider's latency."""
    loop._not_negative(pfd_delay_s=pfd_delay_s, divider_delay_s=divider_delay_s)
    loop._positive(f_ref_hz=f_ref_hz)
    return 1 / (2 * f_ref_hz) + pfd_delay_s + divider_delay_s


@dataclass(frozen=True)
class Loop:
    """Charge-pump loop in the phase domain; delay_s is the whole loop delay (see loop_delay).

    The ring's gain may lag vctrl (R5-1): Kvco(s) = Kvco ((1 - a)/(1 + s tau_fast) + a/(1 + s tau_slow))
    with a = lag_fraction, tau_slow = lag_tau_s and tau_fast = lag_fast_tau_s. The default is no lag.
    The step response leaves the lag out.
    """

    kvco_hz_per_v: float
    icp_a: float
    r_ohm: float
    c1_f: float
    c2_f: float
    delay_s: float
    ratio: int = 32
    f_ref_hz: float = 125e6
    lag_fraction: float = 0.0
    lag_tau_s: float = 0.0
    lag_fast_tau_s: float = 0.0

    def __post_init__(self):
        loop._positive(kvco_hz_per_v=self.kvco_hz_per_v, icp_a=self.icp_a, r_ohm=self.r_ohm,
                       c1_f=self.c1_f, ratio=self.ratio, f_ref_hz=self.f_ref_hz)
        loop._not_negative(c2_f=self.c2_f, delay_s=self.delay_s, lag_fraction=self.lag_fraction,
                           lag_tau_s=self.lag_tau_s, lag_fast_tau_s=self.lag_fast_tau_s)
        if self.lag_fraction > 1:
            raise ValueError(f"lag_fraction must not exceed 1, got {self.lag_fraction!r}")

    @property
    def _arguments(self):
        return (self.r_ohm, self.c1_f, self.c2_f, self.icp_a, self.kvco_hz_per_v, self.ratio, self.delay_s)

    # FREQUENCY DOMAIN

    def gain_lag(self, f_hz):
        """Kvco(s)/Kvco: 1 without a lag."""
        s = 2j * np.pi * np.asarray(f_hz, dtype=float)
        fraction = self.lag_fraction
        return (1 - fraction) / (1 + s * self.lag_fast_tau_s) + fraction / (1 + s * self.lag_tau_s)

    def open_loop(self, f_hz):
        """G = Icp/2pi Z(s) 2pi Kvco(s)/s 1/N exp(-s delay)."""
        return loop.open_loop(f_hz, *self._arguments[:-1], delay=self.delay_s) * self.gain_lag(f_hz)

    def error_transfer(self, f_hz):
        """1/(1 + G): ring noise to the output, reference to the phase error."""
        return 1 / (1 + self.open_loop(f_hz))

    def _crossover_margin(self):
        """(fc in Hz, margin in degrees) at |G| = 1, as loop.crossover_margin with the lag."""
        no_delay = lambda f: loop.open_loop(f, *self._arguments[:-1]) * self.gain_lag(f)
        # neither the delay nor the lag's mix of two falling poles makes |G| rise
        log_gain = lambda decade: np.log(abs(no_delay(10**decade)))
        if log_gain(0) <= 0 or log_gain(15) >= 0:
            raise ValueError("no crossover between 1 Hz and 1 PHz")
        fc = 10 ** brentq(log_gain, 0, 15, xtol=1e-12)
        # the filter's angle of -G lies in (0, 90) degrees and the lag's in (-180, 0]: no wrap
        filter_angle = np.angle(-loop.open_loop(fc, *self._arguments[:-1]))
        margin = np.degrees(filter_angle + np.angle(self.gain_lag(fc))) - 360 * fc * self.delay_s
        return float(fc), float(margin)

    def crossover_hz(self):
        return self._crossover_margin()[0]

    def phase_margin_deg(self):
        return self._crossover_margin()[1]

    def _closed_loop_bandwidth(self):
        """(-3 dB frequency in Hz, peaking in dB) of G/(1 + G), as loop.closed_loop_bandwidth."""
        fc = self.crossover_hz()
        decibels = lambda f: 20 * np.log10(np.abs(self.open_loop(f) / (1 + self.open_loop(f))))
        grid = fc * np.logspace(-2, 1, 601)
        top = int(np.argmax(decibels(grid)))
        bounds = (grid[max(top - 1, 0)], grid[min(top + 1, grid.size - 1)])
        peak = minimize_scalar(lambda f: -decibels(f), bounds=bounds, method="bounded",
                               options={"xatol": fc * 1e-9})
        below = np.nonzero((grid > peak.x) & (decibels(grid) < -loop.HALF_POWER_DB))[0]
        if below.size == 0:
            raise ValueError("closed loop stays above -3 dB up to ten times the crossover")
        edge = (grid[below[0] - 1], grid[below[0]])
        f3db = brentq(lambda f: decibels(f) + loop.HALF_POWER_DB, *edge, xtol=fc * 1e-9)
        return float(f3db), float(max(-peak.fun, 0.0))

    def closed_loop_3db_hz(self):
        return self._closed_loop_bandwidth()[0]

    def peaking_db(self):
        return self._closed_loop_bandwidth()[1]

    # STEP RESPONSE

    def _state_space(self):
        """x = (vc1, vctrl, fb shift in s), u = pump current; vctrl as an output when C2 = 0.

        C1 dvc1/dt = (vctrl - vc1)/R
        C2 dvctrl/dt = u - (vctrl - vc1)/R
        d(fb shift)/dt = -Kvco vctrl / (N f_ref)
        """
        r, c1, c2 = self.r_ohm, self.c1_f, self.c2_f
        slew = -self.kvco_hz_per_v / (self.ratio * self.f_ref_hz)
        if c2 > 0:
            a = np.array([[-1 / (r * c1), 1 / (r * c1), 0],
                          [1 / (r * c2), -1 / (r * c2), 0],
                          [0, slew, 0]])
            b = np.array([0, 1 / c2, 0])
        else:
            # vctrl = vc1 + R u
            a = np.array([[0, 0], [slew, 0]])
            b = np.array([1 / c1, slew * r])
        return a, b

    def step_errors(self, step_s, cycles):
        """fb minus ref (s) at each of the first `cycles` reference edges after a step of the edges.

        A positive step moves ref later, so fb leads at first and the error starts at -step_s.
        The pump current is Icp f_ref times the error one loop delay earlier.
        """
        if not (np.isfinite(step_s) and step_s != 0):
            raise ValueError(f"step_s must be finite and nonzero, got {step_s!r}")
        if cycles != int(cycles) or cycles < 1:
            raise ValueError(f"cycles must be a positive whole number, got {cycles!r}")
        cycles = int(cycles)
        a, b = self._state_space()
        dt = 1 / (self.f_ref_hz * SUBSTEPS)
        # zero-order hold of the pump current over one time step
        n = a.shape[0]
        block = np.zeros((n + 1, n + 1))
        block[:n, :n], block[:n, n] = a, b
        transition = expm(block * dt)
        a_step, b_step = transition[:n, :n], transition[:n, n]
        lag = int(round(self.delay_s / dt))
        steps = (cycles - 1) * SUBSTEPS + 1
        errors = np.zeros(steps)
        state = np.zeros(n)
        for k in range(steps):
            errors[k] = state[-1] - step_s
            late = errors[k - lag] if k >= lag else 0.0
            state = a_step @ state + b_step * self.icp_a * self.f_ref_hz * late
        return errors[::SUBSTEPS]

    def _sampled_arguments(self, step_s, cycles, charge_delay_s):
        """The reference period, once the step, cycle count and charge delay are checked."""
        if not (np.isfinite(step_s) and step_s != 0):
            raise ValueError(f"step_s must be finite and nonzero, got {step_s!r}")
        if cycles != int(cycles) or cycles < 1:
            raise ValueError(f"cycles must be a positive whole number, got {cycles!r}")
        period = 1 / self.f_ref_hz
        if not 0 <= charge_delay_s < period:
            raise ValueError(f"charge_delay_s must lie within one reference period, got {charge_delay_s!r}")
        return period

    def sampled_step_errors(self, step_s, cycles, charge_delay_s):
        """fb minus ref (s) at the first `cycles` reference edges after a step, as a sampled loop.

        At each edge the pump delivers the charge Icp e at once, charge_delay_s later (the PFD and
        pump delay plus the divider's latency, by which the fb edge trails the ring's phase). Signs
        as step_errors.
        """
        period = self._sampled_arguments(step_s, cycles, charge_delay_s)
        a, b = self._state_space()
        before, after = expm(a * charge_delay_s), expm(a * (period - charge_delay_s))
        state = np.zeros(a.shape[0])
        errors = np.zeros(int(cycles))
        for k in range(int(cycles)):
            errors[k] = state[-1] - step_s
            # an impulse of charge: vctrl steps by Q/C2, or with C2 = 0 vc1 by Q/C1 and fb by R Q
            state = after @ (before @ state + b * self.icp_a * errors[k])
        return errors

    def transfer_step_errors(self, step_s, cycles, charge_delay_s, table_errors_s, table_charges_c):
        """As sampled_step_errors, with each edge's charge Q(error) from the pump's measured transfer.

        The table is the net charge a reference cycle (C) against fb minus ref (s), strictly
        increasing in the error. The loop starts settled at the table's zero crossing, its static
        error, and the errors returned include it. icp_a is not used here. An error outside the
        table fails.
        """
        self._sampled_arguments(step_s, cycles, charge_delay_s)
        return self.transfer_errors([(0, step_s)], cycles, charge_delay_s, table_errors_s, table_charges_c)

    def transfer_errors(self, steps, cycles, charge_delay_s, table_errors_s, table_charges_c, start_vctrl_v=0.0):
        """fb minus ref (s) at `cycles` edges through the pump's transfer, with reference steps at given edges.

        `steps` lists (edge index, step in s), signs as step_errors; a step at edge k moves that edge
        and every later one, and no step leaves the loop at rest. The loop starts at the static error with vctrl and vc1 start_vctrl_v
        above the voltage of the target frequency, so the ring starts off frequency by Kvco times it.
        """
        period = self._sampled_arguments(1.0, cycles, charge_delay_s)
        for edge, step_s in steps:
            if edge != int(edge) or not 0 <= edge < cycles:
                raise ValueError(f"step at edge {edge!r} outside 0 to {cycles - 1}")
            if not np.isfinite(step_s):
                raise ValueError(f"step at edge {edge} must be finite, got {step_s!r}")
        if not np.isfinite(start_vctrl_v):
            raise ValueError(f"start_vctrl_v must be finite, got {start_vctrl_v!r}")
        table_errors = np.asarray(table_errors_s, dtype=float)
        table_charges = np.asarray(table_charges_c, dtype=float)
        static = pump_measure.transfer_zero(table_errors, table_charges)
        shifts = np.zeros(int(cycles))
        for edge, step_s in steps:
            shifts[int(edge):] += step_s
        a, b = self._state_space()
        before, after = expm(a * charge_delay_s), expm(a * (period - charge_delay_s))
        state = np.zeros(a.shape[0])
        # vc1 and vctrl with C2, vc1 alone without
        state[:-1] = start_vctrl_v
        errors = np.zeros(int(cycles))
        for k in range(int(cycles)):
            errors[k] = static + state[-1] - shifts[k]
            if not table_errors[0] <= errors[k] <= table_errors[-1]:
                raise ValueError(f"cycle {k}: error {errors[k]:.4g} s lies outside the transfer table, "
                                 f"{table_errors[0]:.4g} to {table_errors[-1]:.4g} s")
            charge = np.interp(errors[k], table_errors, table_charges)
            state = after @ (before @ state + b * charge)
        return errors


# LOCK SPAN

BANDWIDTH_LIMITS = (3e6, 5e6)  # the specification's loop bandwidth


def span_loops(kvco_ends, gain_ends, c2_ends, r_ohm, c1_f, delay_s, ratio=32, f_ref_hz=125e6, **lagging):
    """A Loop at each end of the lock span, each with its own ring gain, pump gain and C2."""
    if not len(kvco_ends) == len(gain_ends) == len(c2_ends) == 2:
        raise ValueError(f"two ends each: {len(kvco_ends)} ring gains, {len(gain_ends)} pump gains, "
                         f"{len(c2_ends)} C2")
    return [Loop(kvco, gain, r_ohm, c1_f, c2, delay_s, ratio, f_ref_hz, **lagging)
            for kvco, gain, c2 in zip(kvco_ends, gain_ends, c2_ends)]


def span_figures(loops, limits=BANDWIDTH_LIMITS):
    """bw_hz: the crossover nearest a bandwidth limit; pm_deg: the least margin; and each end's.

    The two may come from different ends; worst is the index of the end that sets bw_hz.
    """
    if len(loops) < 1:
        raise ValueError("no loops")
    low, high = limits
    if not 0 < low < high:
        raise ValueError(f"bandwidth limits must satisfy 0 < low < high, got {limits!r}")
    crossovers = [each.crossover_hz() for each in loops]
    margins = [each.phase_margin_deg() for each in loops]
    worst = min(range(len(loops)), key=lambda index: min(crossovers[index] - low, high - crossovers[index]))
    return {"bw_hz": crossovers[worst], "pm_deg": min(margins), "worst": worst,
            "crossovers": crossovers, "margins": margins}


# SECOND-ORDER FIT

def second_order_errors(times_s, crossover_hz, damping):
    """Error after a unit step of ref of G = wn^2 (1 + 2 zeta s/wn)/s^2: -s/(s^2 + 2 zeta wn s + wn^2)."""
    wn = 2 * np.pi * crossover_hz / np.sqrt(2 * damping**2 + np.sqrt(4 * damping**4 + 1))
    if abs(damping - 1) < 1e-6:
        damping = 1 + 1e-6
    decay = damping * wn
    wd = wn * np.sqrt(complex(1 - damping**2))
    t = np.asarray(times_s, dtype=float)
    response = np.exp(-decay * t) * (np.cos(wd * t) - decay / wd * np.sin(wd * t))
    return -np.real(response)


def fit_second_order(errors_s, step_s, f_ref_hz):
    """(crossover in Hz, damping) of the second-order loop whose step errors fit the sequence best.

    errors_s are fb minus ref at successive reference edges, the first at the step.
    """
    errors = np.asarray(errors_s, dtype=float)
    if errors.ndim != 1 or errors.size < 4:
        raise ValueError(f"need at least 4 errors in a 1-D sequence, got shape {errors.shape}")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors: NaN or infinite value")
    if not (np.isfinite(step_s) and step_s != 0):
        raise ValueError(f"step_s must be finite and nonzero, got {step_s!r}")
    loop._positive(f_ref_hz=f_ref_hz)
    times = np.arange(errors.size) / f_ref_hz
    shape = errors / step_s

    def misfit(parameters):
        return second_order_errors(times, 10 ** parameters[0], parameters[1]) - shape

    # a coarse grid first: the misfit has local minima in crossover
    lower, upper = np.log10(f_ref_hz) - 4, np.log10(f_ref_hz) - 0.5
    starts = [(decade, damping) for decade in np.linspace(lower, upper, 15) for damping in (0.3, 0.7, 1.2, 2.5)]
    best = min(starts, key=lambda start: np.sum(misfit(start) ** 2))
    fit = least_squares(misfit, best, bounds=([lower, 0.05], [upper, 20]), xtol=1e-12, ftol=1e-12)
    rms = np.sqrt(np.mean(fit.fun**2))
    if rms > FIT_MISFIT:
        raise ValueError(f"no second-order step response fits: rms misfit {rms:.2f} of the step")
    return float(10 ** fit.x[0]), float(fit.x[1])


# START-UP OUTCOMES

SENSE_LAG_DEG = (30, 60)     # p1 after p0 in the intended sense
RING_BAND_HZ = (3.3e9, 4.8e9)


def rotation(t, p0, p1, level, start, stop):
    """Outcome of a kick read from two adjacent taps over a window: "cw", "ccw", "mode3" or "none".

    The intended sense puts p1 45 degrees after p0 and the wrong one 45 degrees before it. A ring
    rotating outside 3.3 to 4.8 GHz runs in another mode, and fewer than two cycles is no rotation.
    """
    t, p0 = measure._pair(t, p0, "t", "p0")
    p1 = measure._vector("p1", p1)
    if p1.size != t.size:
        raise ValueError(f"t has {t.size} points, p1 has {p1.size}")
    if not start < stop:
        raise ValueError(f"window start {start!r} must lie before stop {stop!r}")
    inside = (t >= start) & (t <= stop)
    edges0 = measure.crossings(t[inside], p0[inside], level)
    edges1 = measure.crossings(t[inside], p1[inside], level)
    if edges0.size < 3 or edges1.size < 2:
        return "none"
    frequency = (edges0.size - 1) / (edges0[-1] - edges0[0])
    if not RING_BAND_HZ[0] <= frequency <= RING_BAND_HZ[1]:
        return "mode3"
    lags = []
    for first, second in zip(edges0[:-1], edges0[1:]):
        after = edges1[(edges1 > first) & (edges1 <= second)]
        if after.size:
            lags.append((after[0] - first) / (second - first) * 360)
    lag = float(np.median(lags))
    if SENSE_LAG_DEG[0] < lag < SENSE_LAG_DEG[1]:
        return "cw"
    if 360 - SENSE_LAG_DEG[1] < lag < 360 - SENSE_LAG_DEG[0]:
        return "ccw"
    return "none"
