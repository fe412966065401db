import numpy as np

from eisrot import model
from eisrot.measure import _increasing, _pair, _vector


# OSCILLATOR COUNT

def cycles_between(edges, start, stop):
    """Oscillator cycles from start to stop, to the nearest whole cycle.

    The edge index is interpolated linearly in time at both ends, so a window that opens or
    closes close to an edge counts the same as one a little way off it.
    """
    edges = _increasing("edges", edges)
    if not stop > start:
        raise ValueError(f"stop {stop!r} must follow start {start!r}")
    if edges.size < 2 or start < edges[0] or stop > edges[-1]:
        raise ValueError("the edges do not cover the window")
    index = np.arange(edges.size, dtype=float)
    return int(round(float(np.interp(stop, edges, index) - np.interp(start, edges, index))))


# PHASE ERROR

def error_drop(errors, cycles):
    """Initial lag less the error `cycles` reference cycles later (s); positive is a correction."""
    errors = _vector("errors", errors)
    if cycles < 1:
        raise ValueError(f"cycles must be at least 1, got {cycles}")
    if errors.size <= cycles:
        raise ValueError(f"{errors.size} errors, need {cycles + 1}")
    if not errors[0] > 0:
        raise ValueError(f"the first error {errors[0]:g} s is not a lag")
    return float(errors[0] - errors[cycles])


def step_error_pct(measured, model, step):
    """Largest |model - measured| as a percentage of |step|."""
    measured = _vector("measured", measured)
    model = _vector("model", model)
    if measured.size != model.size:
        raise ValueError(f"measured has {measured.size} errors, model has {model.size}")
    if not np.isfinite(step) or step == 0:
        raise ValueError(f"step must be finite and non-zero, got {step!r}")
    return float(np.max(np.abs(model - measured)) / abs(step) * 100)


def superposed(response, steps, cycles):
    """Errors of a linear loop at `cycles` reference edges after phase steps at given edges.

    `steps` is a list of (edge index, step in s); `response(step, count)` gives the errors at the
    first `count` edges after one step.
    """
    if cycles < 1:
        raise ValueError(f"cycles must be at least 1, got {cycles}")
    if not steps:
        raise ValueError("no step")
    total = np.zeros(cycles)
    for edge, step in steps:
        if not 0 <= edge < cycles:
            raise ValueError(f"step at edge {edge} outside 0 to {cycles - 1}")
        errors = _vector("response", response(step, cycles - edge))
        if errors.size != cycles - edge:
            raise ValueError(f"response gave {errors.size} errors, asked for {cycles - edge}")
        total[edge:] += errors
    return total


# DELAY THROUGH A CHAIN

def chain_latency(stages):
    """Delay from the first node's edge to the last node's edge through a ripple chain (s).

    `stages` lists the edge times of each node in order, each edge taken on the polarity that
    triggers the next node. Every output edge is traced back to the latest edge of the node before
    it, so each stage delay must be shorter than the period of its input.
    """
    if len(stages) < 2:
        raise ValueError(f"{len(stages)} nodes, need at least 2")
    nodes = [_increasing(f"node {index}", edges) for index, edges in enumerate(stages)]
    latencies = []
    for end in nodes[-1]:
        time = end
        for node in reversed(nodes[:-1]):
            earlier = node[node < time]
            if earlier.size == 0:
                break
            time = earlier[-1]
        else:
            latencies.append(end - time)
    if not latencies:
        raise ValueError("no output edge traces back to an input edge")
    return np.array(latencies)


# POWER

def mean_power(t, current, vdd, start, stop):
    """Mean power (W) drawn from a supply over a window; current flows into the source's + node."""
    t, current = _pair(t, current, "t", "current")
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, got {vdd!r}")
    if not stop > start or start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s outside the run {t[0]:g} to {t[-1]:g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, current)
    charge = np.sum((values[1:] + values[:-1]) / 2 * np.diff(times))
    # ngspice gives a source's current from + to - through the source: a load draws a negative one
    return float(-charge / (stop - start) * vdd)


# STEP RESPONSE FROM TWO RUNS

def run_difference(stepped, still, edge, tolerance):
    """Errors of the stepped run less the still run's, from the step's edge on (s).

    Both runs start alike, so before `edge` they must agree within `tolerance`; the start's own
    transient then drops out of the difference.
    """
    stepped = _vector("stepped", stepped)
    still = _vector("still", still)
    if stepped.size != still.size:
        raise ValueError(f"stepped has {stepped.size} errors, still has {still.size}")
    if edge != int(edge) or not 0 <= edge < stepped.size:
        raise ValueError(f"step edge {edge!r} outside 0 to {stepped.size - 1}")
    if not (np.isfinite(tolerance) and tolerance >= 0):
        raise ValueError(f"tolerance must be finite and not negative, got {tolerance!r}")
    apart = np.abs(stepped[:edge] - still[:edge])
    if apart.size and np.max(apart) > tolerance:
        raise ValueError(f"the runs differ by {np.max(apart):.3g} s before the step, more than {tolerance:.3g} s")
    return stepped[edge:] - still[edge:]


# MODEL WITH THE VARACTORS' LAG

class LaggedLoop(model.Loop):
    """model.Loop whose step responses carry the ring's lag behind vctrl as well (R5-1, R6-4).

    The ring follows v_ring = (1 - a) v_fast + a v_slow, each a first-order lag of vctrl:
    tau_fast dv_fast/dt = vctrl - v_fast, tau_slow dv_slow/dt = vctrl - v_slow, with a the slow
    fraction; a zero time constant makes that part follow vctrl at once. The state is (vc1, vctrl,
    the lagged voltages, fb shift), voltages first, as the parent's step responses expect.
    """

    def _state_space(self):
        if self.lag_fraction == 0 and self.lag_fast_tau_s == 0:
            return super()._state_space()
        if self.c2_f <= 0:
            raise ValueError("the lag needs C2 above zero: vctrl jumps with each charge otherwise")
        r, c1, c2 = self.r_ohm, self.c1_f, self.c2_f
        slew = -self.kvco_hz_per_v / (self.ratio * self.f_ref_hz)
        parts = [(1 - self.lag_fraction, self.lag_fast_tau_s), (self.lag_fraction, self.lag_tau_s)]
        lagged = [(weight, tau) for weight, tau in parts if tau > 0]
        direct = sum(weight for weight, tau in parts if tau == 0)
        size = 3 + len(lagged)
        a = np.zeros((size, size))
        a[0, :2] = [-1 / (r * c1), 1 / (r * c1)]
        a[1, :2] = [1 / (r * c2), -1 / (r * c2)]
        a[-1, 1] = slew * direct
        for index, (weight, tau) in enumerate(lagged, start=2):
            a[index, 1], a[index, index] = 1 / tau, -1 / tau
            a[-1, index] = slew * weight
        b = np.zeros(size)
        b[1] = 1 / c2
        return a, b
