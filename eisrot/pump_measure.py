import numpy as np

TRIM_BASE = 16
TRIM_CODES = (0, 31)


# CHECKS

def _finite(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float, np.number)) and np.isfinite(value)):
            raise ValueError(f"{name} must be a finite number, got {value!r}")


def _positive(**values):
    _finite(**values)
    for name, value in values.items():
        if value <= 0:
            raise ValueError(f"{name} must be positive, got {value!r}")


def _vector(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: expected a non-empty 1-D array, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: NaN or infinite value")
    return array


# PUMP CURRENTS

def worst_mismatch_pct(up, down):
    """Largest |up - down| over their mean, in percent, over matching points."""
    up, down = _vector("up", up), _vector("down", down)
    if up.size != down.size:
        raise ValueError(f"up has {up.size} points, down has {down.size}")
    if np.any(up <= 0) or np.any(down <= 0):
        raise ValueError("up and down currents must be positive (down as the current drawn)")
    return float(np.max(np.abs(up - down) / ((up + down) / 2)) * 100)


def static_offset(delays, net):
    """fb delay (s) at which the net pump current is zero, by the line through two runs."""
    delays, net = _vector("delays", delays), _vector("net", net)
    if delays.size != 2 or net.size != 2:
        raise ValueError("need exactly two runs")
    if delays[0] == delays[1]:
        raise ValueError("the two runs have the same fb delay")
    if net[0] == net[1]:
        raise ValueError("the net current does not move with the fb delay")
    return float(delays[0] - net[0] * (delays[1] - delays[0]) / (net[1] - net[0]))


def pulse_gain(lead_current, lag_current, offset_s, period_s):
    """Net pump charge per second of phase error (A), from the mean currents into the held vctrl
    with fb leading and lagging ref by offset_s: the pump's current as the loop sees it."""
    _finite(lead_current=lead_current, lag_current=lag_current)
    _positive(offset_s=offset_s, period_s=period_s)
    if offset_s >= period_s / 2:
        raise ValueError(f"offset_s {offset_s!r} is not small beside the period {period_s!r}")
    gain = (lag_current - lead_current) * period_s / (2 * offset_s)
    if gain <= 0:
        raise ValueError(f"a lagging fb gives no more charge than a leading one: {gain!r} A")
    return float(gain)


# RING RAMP

def ramp_capacitance(t, current, voltage, begin, end):
    """Mean current over [begin, end] over the mean ramp rate there (F): the node's capacitance."""
    t, current, voltage = _vector("t", t), _vector("current", current), _vector("voltage", voltage)
    if not t.size == current.size == voltage.size:
        raise ValueError("t, current and voltage differ in length")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t: not strictly increasing")
    _finite(begin=begin, end=end)
    if not t[0] <= begin < end <= t[-1]:
        raise ValueError(f"window {begin:g} to {end:g} s lies outside the record")
    grid = np.concatenate(([begin], t[(t > begin) & (t < end)], [end]))
    values = np.interp(grid, t, current)
    charge = np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))
    step = np.interp(end, t, voltage) - np.interp(begin, t, voltage)
    if step == 0:
        raise ValueError("the voltage does not move over the window")
    return float(charge / step)


def secant_gain(vctrl, frequency, low, high):
    """(f(high) - f(low)) / (high - low) on the piecewise-linear curve through the points (Hz/V)."""
    vctrl, frequency = _vector("vctrl", vctrl), _vector("frequency", frequency)
    if vctrl.size != frequency.size or vctrl.size < 2:
        raise ValueError("need at least two (vctrl, frequency) points of equal count")
    _finite(low=low, high=high)
    if not low < high:
        raise ValueError(f"low {low!r} must lie below high {high!r}")
    order = np.argsort(vctrl)
    vctrl, frequency = vctrl[order], frequency[order]
    if np.any(np.diff(vctrl) == 0):
        raise ValueError("two points share one vctrl")
    if low < vctrl[0] or high > vctrl[-1]:
        raise ValueError(f"{low:g} to {high:g} V lies outside the points, {vctrl[0]:g} to {vctrl[-1]:g} V")
    ends = np.interp([low, high], vctrl, frequency)
    return float((ends[1] - ends[0]) / (high - low))


# TRIM

def trim_code(gain, gain_design, design_units=32):
    """Code that holds (16 + code) times the measured gain at design_units times the design gain,
    rounded and clamped to 0 to 31. Both gains in one unit (Hz/V, or Hz of a count's step)."""
    _positive(gain=gain, gain_design=gain_design, design_units=design_units)
    code = int(np.floor(design_units * gain_design / gain - TRIM_BASE + 0.5))
    return min(max(code, TRIM_CODES[0]), TRIM_CODES[1])
