import numpy as np
from scipy.optimize import least_squares


# CHECKS

def _vector(name, values):
    """1-D float array, no NaN."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: NaN or infinite value")
    return array


def _pair(t, v, t_name="t", v_name="v"):
    t = _vector(t_name, t)
    v = _vector(v_name, v)
    if t.size != v.size:
        raise ValueError(f"{t_name} has {t.size} points, {v_name} has {v.size}")
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{t_name}: not strictly increasing")
    return t, v


def _edge_sign(edge):
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    return 1.0 if edge == "rise" else -1.0


def _increasing(name, edges):
    edges = _vector(name, edges)
    if np.any(np.diff(edges) < 0):
        raise ValueError(f"{name}: not in time order")
    return edges


# EDGES

def crossings(t, v, level, edge="rise"):
    """Times where v crosses level on the given edge, by linear interpolation."""
    t, v = _pair(t, v)
    if not isinstance(level, (int, float, np.number)) or not np.isfinite(level):
        raise ValueError(f"level must be finite, got {level!r}")
    sign = _edge_sign(edge)
    above = sign * (v - level)
    # before the level, then at or past it: each crossing counted once
    index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level, start=0.0):
    """Mean frequency over the whole periods between rising crossings after start."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= start]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings of {level:g} after {start:g} s, need 3")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(ref_edges, fb_edges, period):
    """fb minus ref (s) for each ref edge with a fb edge within half a period; positive: fb lags."""
    ref = _increasing("ref_edges", ref_edges)
    fb = _increasing("fb_edges", fb_edges)
    if not period > 0:
        raise ValueError(f"period must be positive, got {period!r}")
    index = np.searchsorted(fb, ref)
    after, before = np.minimum(index, fb.size - 1), np.maximum(index - 1, 0)
    late, early = fb[after] - ref, fb[before] - ref
    nearest = np.where(np.abs(late) <= np.abs(early), late, early)
    return nearest[np.abs(nearest) < period / 2]


def loop_phase_errors(t, ref, fb, level, period, after=0.0):
    """(reference edges, fb minus ref in s) for the rising ref edges after a time.

    The last reference edge is dropped when the run ends within half a period of it, since its fb
    edge may not have come yet.
    """
    ref_edges = crossings(t, ref, level, "rise")
    fb_edges = crossings(t, fb, level, "rise")
    ref_edges = ref_edges[(ref_edges > after) & (ref_edges < t[-1] - period / 2)]
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise ValueError(f"no rising ref or fb edge after {after:g} s")
    errors = phase_errors(ref_edges, fb_edges, period)
    if errors.size != ref_edges.size:
        raise ValueError(f"{ref_edges.size - errors.size} of {ref_edges.size} ref edges have no fb edge "
                         "within half a period")
    return ref_edges, errors


def tap_lag_deg(t, first, second, level, start, stop):
    """Mean phase (degrees) by which second's rising edges follow first's, over first's cycles in
    start to stop; 45 for adjacent taps of the ring turning in the intended sense."""
    edges = crossings(t, first, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    following = crossings(t, second, level, "rise")
    lags = []
    for a, b in zip(edges[:-1], edges[1:]):
        after = following[(following > a) & (following <= b)]
        if after.size:
            lags.append((after[0] - a) / (b - a) * 360)
    if not lags:
        raise ValueError("no edge of the second tap between edges of the first")
    return float(np.mean(lags))


def edge_delay(t, v_from, v_to, level, edge_from="rise", edge_to="rise"):
    """Delay from each v_from edge to the first v_to edge before the next v_from edge."""
    starts = crossings(t, v_from, level, edge_from)
    ends = crossings(t, v_to, level, edge_to)
    if starts.size == 0 or ends.size == 0:
        raise ValueError(f"no {edge_from} edge on v_from or no {edge_to} edge on v_to at {level:g}")
    following = np.searchsorted(ends, starts)
    paired = following < ends.size
    delays = ends[following[paired]] - starts[paired]
    next_starts = np.append(starts[1:], np.inf)[paired]
    delays = delays[starts[paired] + delays < next_starts]
    if delays.size == 0:
        raise ValueError("no v_to edge follows a v_from edge within one v_from period")
    return delays


def residual(errors, count):
    """Largest |error| over the last count entries."""
    errors = _vector("errors", errors)
    if count < 1:
        raise ValueError(f"count must be at least 1, got {count}")
    if errors.size < count:
        raise ValueError(f"{errors.size} errors, need the last {count}")
    return float(np.max(np.abs(errors[-count:])))


# OSCILLATOR SWEEPS

def fine_range(frequencies):
    """max - min (Hz) of one band's sweep."""
    frequencies = _vector("frequencies", frequencies)
    if frequencies.size < 2:
        raise ValueError("a fine range needs at least 2 frequencies")
    return float(np.max(frequencies) - np.min(frequencies))


def band_overlap(bands):
    """Least overlap (Hz) between adjacent bands in code order; negative is a gap."""
    bands = np.asarray(bands, dtype=float)
    if bands.ndim != 2 or bands.shape[1] != 2:
        raise ValueError(f"bands must be (f_low, f_high) pairs, got shape {bands.shape}")
    if bands.shape[0] < 2:
        raise ValueError(f"{bands.shape[0]} bands, need at least 2")
    if not np.all(np.isfinite(bands)):
        raise ValueError("bands: NaN or infinite value")
    low, high = bands[:, 0], bands[:, 1]
    if np.any(low > high):
        code = int(np.argmax(low > high))
        raise ValueError(f"band {code}: f_low {low[code]:g} above f_high {high[code]:g}")
    overlaps = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    return float(np.min(overlaps))


def local_gain(vctrl, frequency):
    """(v_mid, gain in Hz/V) by finite differences of a sweep with increasing vctrl."""
    vctrl, frequency = _pair(vctrl, frequency, "vctrl", "frequency")
    if vctrl.size < 2:
        raise ValueError("a local gain needs at least 2 points")
    v_mid = (vctrl[:-1] + vctrl[1:]) / 2
    return v_mid, np.diff(frequency) / np.diff(vctrl)


def gain_spread(vctrl, frequency, centre, half_width):
    """Largest |local/secant - 1| over centre +- half_width, secant between the window ends."""
    if not half_width > 0:
        raise ValueError(f"half_width must be positive, got {half_width!r}")
    vctrl, frequency = _pair(vctrl, frequency, "vctrl", "frequency")
    v_mid, gain = local_gain(vctrl, frequency)
    low, high = centre - half_width, centre + half_width
    if low < vctrl[0] or high > vctrl[-1]:
        raise ValueError(f"window {low:g} to {high:g} V outside the sweep {vctrl[0]:g} to {vctrl[-1]:g} V")
    secant = (np.interp(high, vctrl, frequency) - np.interp(low, vctrl, frequency)) / (high - low)
    if secant == 0:
        raise ValueError("secant gain is zero")
    inside = (v_mid >= low) & (v_mid <= high)
    if not np.any(inside):
        raise ValueError("no sweep step inside the window")
    return float(np.max(np.abs(gain[inside] / secant - 1)))


def ramp_gain(edges, t, vctrl, low, high):
    """Ring gain (Hz/V) on a vctrl ramp: the curvature of the cycle count against time over the rate.

    The edges whose vctrl lies within [low, high] are fitted with n = a + b t + c t^2, so the
    frequency slews at 2c; vctrl's own slope over the same span is the rate. A steady lag of the
    varactors' bias behind vctrl shifts the curve in time and leaves the slope.
    """
    edges = _increasing("edges", edges)
    t, vctrl = _pair(t, vctrl, "t", "vctrl")
    if not (np.isfinite(low) and np.isfinite(high) and low < high):
        raise ValueError(f"window {low!r} to {high!r} is empty")
    at = np.interp(edges, t, vctrl)
    inside = edges[(at >= low) & (at <= high) & (edges >= t[0]) & (edges <= t[-1])]
    if inside.size < 8:
        raise ValueError(f"{inside.size} edges with vctrl within {low:.3f} to {high:.3f} V, need 8")
    centre = inside.mean()
    curvature = np.polyfit(inside - centre, np.arange(inside.size), 2)[0]
    span = (t >= inside[0]) & (t <= inside[-1])
    if np.count_nonzero(span) < 2:
        raise ValueError("no vctrl samples within the fitted edges")
    rate = np.polyfit(t[span], vctrl[span], 1)[0]
    if rate <= 0:
        raise ValueError(f"vctrl does not rise over the fitted edges: {rate!r} V/s")
    return float(2 * curvature / rate)


# TAPS

def swing(t, v, start, stop):
    """Peak-to-peak of v over the samples within [start, stop]."""
    t, v = _pair(t, v)
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise ValueError(f"window {start!r} to {stop!r} is empty")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} outside the samples {t[0]:g} to {t[-1]:g}")
    inside = v[(t >= start) & (t <= stop)]
    if inside.size < 2:
        raise ValueError(f"{inside.size} samples within {start:g} to {stop:g}, need 2")
    return float(inside.max() - inside.min())


def settled_gain(vctrl, frequency, at, half_width):
    """Ring gain (Hz/V) at a voltage from settled points: the slope at `at` of a line (two voltages) or a
    parabola (three or more) through the points within at +- half_width. The points may come in any
    order; a repeated voltage counts as a repeated measurement."""
    vctrl = _vector("vctrl", vctrl)
    frequency = _vector("frequency", frequency)
    if vctrl.size != frequency.size:
        raise ValueError(f"vctrl has {vctrl.size} points, frequency has {frequency.size}")
    if not (isinstance(at, (int, float, np.number)) and np.isfinite(at)):
        raise ValueError(f"at must be finite, got {at!r}")
    if not (np.isfinite(half_width) and half_width > 0):
        raise ValueError(f"half_width must be positive, got {half_width!r}")
    # a tolerance for grid points computed by sums of steps
    near = np.abs(vctrl - at) <= half_width * (1 + 1e-9)
    distinct = np.unique(vctrl[near])
    if distinct.size < 2:
        raise ValueError(f"{distinct.size} distinct voltages within {at:.4f} +- {half_width:g} V, need 2")
    if not distinct[0] <= at <= distinct[-1]:
        raise ValueError(f"{at:.4f} V lies outside the points {distinct[0]:.4f} to {distinct[-1]:.4f} V")
    degree = 1 if distinct.size == 2 else 2
    offset = vctrl[near] - at
    centred = frequency[near] - np.mean(frequency[near])
    return float(np.polyfit(offset, centred, degree)[degree - 1])


# STEP RESPONSE

LAG_MISFIT = 0.05     # largest rms misfit of the two-pole fit, share of the final change


def two_pole_step(times, final, slow_fraction, fast_tau, slow_tau):
    """final (1 - (1 - a) exp(-t/fast_tau) - a exp(-t/slow_tau)) for t >= 0, zero before."""
    t = np.asarray(times, dtype=float)
    late = np.maximum(t, 0.0)
    shape = 1 - (1 - slow_fraction) * np.exp(-late / fast_tau) - slow_fraction * np.exp(-late / slow_tau)
    return np.where(t >= 0, final * shape, 0.0)


def step_lag(times, change):
    """(final change, slow fraction, fast and slow time constants in s) of a step response.

    times are from the step; change is the response (e.g. the frequency's change) at each. The fit is
    two_pole_step; the slow pole is the one of the longer time constant, which must lie within the
    record so that the final change is seen.
    """
    t, y = _pair(times, change, "times", "change")
    after = t >= 0
    t, y = t[after], y[after]
    if t.size < 8:
        raise ValueError(f"{t.size} points after the step, need 8")
    span = t[-1]
    late = np.mean(y[t >= 0.75 * span])
    if late == 0:
        raise ValueError("no change at the end of the record")

    # in units of the record and of the late change
    x, shape = t / span, y / late

    def misfit(parameters):
        final, fraction, fast, slow = parameters
        return two_pole_step(x, final, fraction, 10**fast, 10**slow) - shape

    lower, upper = [0.5, 0.0, -4.0, -4.0], [2.0, 1.0, 0.3, 0.3]
    starts = [(1.0, fraction, fast, slow) for fraction in (0.1, 0.3, 0.6, 0.9)
              for fast in (-3.0, -2.0, -1.5) for slow in (-1.0, -0.5)]
    best = None
    for start in starts:
        fit = least_squares(misfit, start, bounds=(lower, upper), xtol=1e-12, ftol=1e-12)
        if best is None or fit.cost < best.cost:
            best = fit
    final, fraction, fast, slow = best.x
    rms = np.sqrt(np.mean(best.fun**2)) / final
    if rms > LAG_MISFIT:
        raise ValueError(f"no two-pole step response fits: rms misfit {rms:.3f} of the final change")
    fast, slow = 10**fast * span, 10**slow * span
    if fast > slow:
        fast, slow, fraction = slow, fast, 1 - fraction
    # a slow part of a few percent leaves its time constant loose
    if slow > span and fraction > 0.02:
        raise ValueError(f"slow time constant {slow:.3g} s beyond the {span:.3g} s record")
    return float(final * late), float(fraction), float(fast), float(slow)


def step_share(times, change, final, at):
    """Share of the final change reached at a time after the step, interpolated between samples."""
    t, y = _pair(times, change, "times", "change")
    if not (np.isfinite(final) and final != 0):
        raise ValueError(f"final must be finite and nonzero, got {final!r}")
    if not t[0] <= at <= t[-1]:
        raise ValueError(f"{at:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")
    return float(np.interp(at, t, y) / final)


def cycle_change(step_edges, reference_edges, step_at):
    """(time from the step, frequency change in Hz) of each whole cycle of a stepped run against an
    unstepped run from the same start; the reference's cycle frequency is interpolated to the stepped
    run's cycle middles, and a stepped cycle beyond the reference's is left out."""
    step_edges = _increasing("step_edges", step_edges)
    reference_edges = _increasing("reference_edges", reference_edges)
    if step_edges.size < 3 or reference_edges.size < 3:
        raise ValueError(f"{step_edges.size} and {reference_edges.size} edges, need 3 in each run")
    if not np.isfinite(step_at):
        raise ValueError(f"step_at must be finite, got {step_at!r}")
    middle = (step_edges[:-1] + step_edges[1:]) / 2
    reference_middle = (reference_edges[:-1] + reference_edges[1:]) / 2
    frequency = 1 / np.diff(step_edges)
    inside = (middle >= reference_middle[0]) & (middle <= reference_middle[-1])
    if np.count_nonzero(inside) < 2:
        raise ValueError("the stepped run's cycles lie outside the reference's")
    reference = np.interp(middle[inside], reference_middle, 1 / np.diff(reference_edges))
    return middle[inside] - step_at, frequency[inside] - reference


def varactor_lag(step_edges, reference_edges, step_at, fit_from, share_times, stride=1):
    """The ring's frequency lag behind a vctrl step, from two runs that share their start.

    cycle_change of the stepped run against the held one, over `stride` ring cycles at a time (2
    takes out a load that alternates from cycle to cycle, such as a divider's first stage), then
    step_lag fitted to the periods from fit_from after the step (the step's edge kicks the phase
    over the first cycles), and the share of the final change reached at each of share_times.
    Returns a dict: final (Hz), fraction (the slow part), fast and slow (time constants in s),
    shares, and times, change and fit (Hz) of every period.
    """
    if not (np.isfinite(fit_from) and fit_from >= 0):
        raise ValueError(f"fit_from must be finite and not negative, got {fit_from!r}")
    if isinstance(stride, bool) or stride != int(stride) or stride < 1:
        raise ValueError(f"stride must be a whole number of cycles, got {stride!r}")
    stride = int(stride)
    step_edges = _increasing("step_edges", step_edges)[::stride]
    reference_edges = _increasing("reference_edges", reference_edges)[::stride]
    times, change = cycle_change(step_edges, reference_edges, step_at)
    change = change * stride
    fitted = times >= fit_from
    final, fraction, fast, slow = step_lag(times[fitted], change[fitted])
    shares = [step_share(times, change, final, at) for at in share_times]
    return {"final": final, "fraction": fraction, "fast": fast, "slow": slow, "shares": shares,
            "times": times, "change": change, "fit": two_pole_step(times, final, fraction, fast, slow)}


# DRAWN CORE

def coverage_margin(highest, lowest, low_edge=3.9e9, high_edge=4.1e9):
    """Least margin (Hz) by which a tuning range covers low_edge to high_edge: the smaller of
    highest - high_edge and low_edge - lowest; negative where the range misses an edge."""
    values = {"highest": highest, "lowest": lowest, "low_edge": low_edge, "high_edge": high_edge}
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise ValueError(f"{name} must be a number in Hz, got {value!r}")
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be finite and positive, got {value!r}")
    if not low_edge < high_edge:
        raise ValueError(f"low_edge {low_edge:g} not below high_edge {high_edge:g}")
    if not lowest < highest:
        raise ValueError(f"lowest {lowest:g} Hz not below highest {highest:g} Hz")
    # a factor of 2 off the edge is a unit slip, both edges counted or another mode, never a margin
    for name, value, edge in (("highest", highest, high_edge), ("lowest", lowest, low_edge)):
        if not edge / 2 < value < 2 * edge:
            raise ValueError(f"{name} {value:g} Hz is not within a factor of 2 of {edge:g} Hz")
    return float(min(highest - high_edge, low_edge - lowest))


# PHASE SPACING

def spacing_errors(t, phases, level, start, stop, step=45.0):
    """Deviation (degrees) of each phase from k steps after phase 0, uncorrected.

    For each whole cycle of phase 0's rising edges in start to stop, phase k's rising edge nearest to
    k steps after phase 0's edge is taken, and its deviation averaged over the cycles. Phase 0's own
    deviation is 0: it is the reference.
    """
    if len(phases) < 2 or abs(len(phases) * step - 360) > 1e-9:
        raise ValueError(f"{len(phases)} phases in steps of {step:g} degrees do not make a turn")
    waves = [_pair(t, wave, "t", f"phase {k}") for k, wave in enumerate(phases)]
    t = waves[0][0]
    if not start < stop:
        raise ValueError(f"window {start!r} to {stop!r} is empty")
    reference = crossings(t, waves[0][1], level, "rise")
    reference = reference[(reference >= start) & (reference <= stop)]
    if reference.size < 3:
        raise ValueError(f"{reference.size} rising edges of phase 0 in the window, need 3")
    begins, periods = reference[:-1], np.diff(reference)
    deviations = np.zeros(len(phases))
    for k in range(1, len(phases)):
        edges = crossings(t, waves[k][1], level, "rise")
        expected = begins + k * step / 360 * periods
        # an edge's search spans half a cycle either side, so it must lie inside the run
        if expected[0] - periods[0] / 2 < t[0] or expected[-1] + periods[-1] / 2 > t[-1]:
            raise ValueError(f"phase {k}: the window reaches within half a cycle of the run's end")
        if edges.size == 0:
            raise ValueError(f"phase {k}: no rising edge")
        index = np.clip(np.searchsorted(edges, expected), 1, max(edges.size - 1, 1))
        before, after = edges[index - 1], edges[np.minimum(index, edges.size - 1)]
        nearest = np.where(np.abs(after - expected) < np.abs(before - expected), after, before)
        offset = (nearest - expected) / periods * 360
        if np.any(np.abs(offset) >= 180):
            raise ValueError(f"phase {k}: a cycle has no rising edge within half a cycle of its place")
        deviations[k] = float(np.mean(offset))
    return deviations


def worst_spacing(deviations):
    """(phase, deviation in degrees) of the largest deviation from equal steps."""
    deviations = _vector("deviations", deviations)
    worst = int(np.argmax(np.abs(deviations)))
    return worst, float(deviations[worst])


def switched_capacitance(t, v, current, level, start, stop):
    """Charge (F) into a node over each rising swing, per volt of that swing, averaged.

    A rising swing runs from the middle of the low half-cycle before a rising crossing to the
    middle of the high half-cycle after it. current flows into the node.
    """
    t, v = _pair(t, v)
    _, current = _pair(t, current, "t", "current")
    rising = crossings(t, v, level, "rise")
    falling = crossings(t, v, level, "fall")
    values = []
    for edge in rising[(rising >= start) & (rising <= stop)]:
        low = falling[falling < edge]
        high = falling[falling > edge]
        if low.size == 0 or high.size == 0:
            continue
        begin, end = (low[-1] + edge) / 2, (edge + high[0]) / 2
        inside = (t > begin) & (t < end)
        times = np.concatenate(([begin], t[inside], [end]))
        flowing = np.interp(times, t, current)
        charge = np.sum((flowing[1:] + flowing[:-1]) / 2 * np.diff(times))
        swing = np.interp(end, t, v) - np.interp(begin, t, v)
        values.append(charge / swing)
    if not values:
        raise ValueError(f"no whole rising swing of v in {start:g} to {stop:g} s")
    capacitance = float(np.mean(values))
    if capacitance <= 0:
        raise ValueError(f"charge per volt {capacitance:.3g} F: the current does not flow into the node")
    return capacitance


def rise_time(t, v, low, high, start, stop):
    """Mean time (s) from low to high over the rising edges that pass low in start to stop."""
    t, v = _pair(t, v)
    if not low < high:
        raise ValueError(f"levels {low!r} to {high!r}: low must lie below high")
    begins = crossings(t, v, low, "rise")
    begins = begins[(begins >= start) & (begins <= stop)]
    if begins.size == 0:
        raise ValueError(f"no rising edge through {low:g} in {start:g} to {stop:g} s")
    ends = crossings(t, v, high, "rise")
    falls = crossings(t, v, low, "fall")
    times = []
    for begin in begins:
        after = ends[ends > begin]
        # the edge must reach high before it falls back through low
        back = falls[falls > begin]
        if after.size == 0 or (back.size and back[0] < after[0]):
            raise ValueError(f"the edge at {begin:g} s does not reach {high:g}")
        times.append(after[0] - begin)
    return float(np.mean(times))
