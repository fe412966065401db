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


# LOCK VOLTAGE

def lock_voltage(levels, frequencies, target):
    """(vctrl in V, gain in Hz/V) where the parabola through three (vctrl, frequency) points meets the
    target frequency. The frequency must rise with vctrl over the points and the target must lie within them.
    """
    levels, frequencies = _vector("levels", levels), _vector("frequencies", frequencies)
    if levels.size != 3 or frequencies.size != 3:
        raise ValueError("need exactly three (vctrl, frequency) points")
    _positive(target=target)
    order = np.argsort(levels)
    levels, frequencies = levels[order], frequencies[order]
    if np.any(np.diff(levels) == 0):
        raise ValueError("two points share one vctrl")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("the frequency does not rise with vctrl over the points")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise ValueError(f"{target:g} Hz lies outside the points, {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    curve = np.polyfit(levels, frequencies, 2)
    slopes = np.polyval(np.polyder(curve), levels[[0, -1]])
    if np.any(slopes <= 0):
        raise ValueError("the parabola through the points turns over between them")
    roots = np.roots(curve - np.array([0.0, 0.0, target]))
    inside = [root.real for root in roots
              if abs(root.imag) < 1e-12 and levels[0] - 1e-9 <= root.real <= levels[-1] + 1e-9]
    if len(inside) != 1:
        raise ValueError(f"{len(inside)} solutions for {target:g} Hz between the points")
    return float(inside[0]), float(np.polyval(np.polyder(curve), inside[0]))


# TRANSFER

def transfer_edges(offsets, repeats, first_s, period_s):
    """(ref rising edges, fb rising edges, offset of each cycle): each offset held `repeats` cycles."""
    offsets = _vector("offsets", offsets)
    _positive(repeats=repeats, first_s=first_s, period_s=period_s)
    if repeats != int(repeats):
        raise ValueError(f"repeats must be a whole number, got {repeats!r}")
    if np.any(np.abs(offsets) >= period_s / 4):
        raise ValueError("an offset reaches a quarter period: the fb edges would cross")
    each = np.repeat(offsets, int(repeats))
    ref = first_s + period_s * np.arange(each.size)
    return ref, ref + each, each


def edge_pwl(rises, high_s, edge_s, vdd):
    """PWL text of a clock with one pulse of width high_s at each rise, edges of edge_s, from low."""
    rises = _vector("rises", rises)
    _positive(high_s=high_s, edge_s=edge_s)
    if rises[0] < edge_s or np.any(np.diff(rises) <= high_s + 2 * edge_s):
        raise ValueError("pulses overlap or start before the first edge")
    points = [(0.0, 0.0)]
    for rise in rises:
        # the edge's middle lies on the rise time
        points += [(rise - edge_s / 2, 0.0), (rise + edge_s / 2, vdd),
                   (rise + high_s - edge_s / 2, vdd), (rise + high_s + edge_s / 2, 0.0)]
    return " ".join(f"{at:.9g} {level:.6g}" for at, level in points)


def cycle_charges(t, current, boundaries):
    """Charge (C) of the current over each interval between successive boundaries, trapezoidal."""
    t, current = _vector("t", t), _vector("current", current)
    boundaries = _vector("boundaries", boundaries)
    if t.size != current.size:
        raise ValueError(f"t has {t.size} points, current has {current.size}")
    if np.any(np.diff(t) <= 0) or np.any(np.diff(boundaries) <= 0):
        raise ValueError("t and boundaries must be strictly increasing")
    if boundaries.size < 2 or boundaries[0] < t[0] or boundaries[-1] > t[-1]:
        raise ValueError(f"boundaries {boundaries[0]:g} to {boundaries[-1]:g} s lie outside the record")
    charges = []
    for begin, end in zip(boundaries[:-1], boundaries[1:]):
        grid = np.concatenate(([begin], t[(t > begin) & (t < end)], [end]))
        values = np.interp(grid, t, current)
        charges.append(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))
    return np.array(charges)


def settled_charges(charges, repeats, tolerance_c):
    """Mean charge of the last two cycles of each offset, held `repeats` cycles; the two must agree."""
    charges = _vector("charges", charges)
    _positive(tolerance_c=tolerance_c)
    if repeats != int(repeats) or repeats < 2:
        raise ValueError(f"repeats must be a whole number of at least 2, got {repeats!r}")
    if charges.size % repeats:
        raise ValueError(f"{charges.size} cycle charges are not a whole number of {repeats}-cycle groups")
    groups = charges.reshape(-1, int(repeats))
    moved = np.abs(groups[:, -1] - groups[:, -2])
    if np.any(moved > tolerance_c):
        worst = int(np.argmax(moved))
        raise ValueError(f"offset {worst}: the charge moved {moved[worst]:.3g} C in its last cycle, "
                         f"more than {tolerance_c:.3g} C")
    return (groups[:, -1] + groups[:, -2]) / 2


def _table(errors, charges):
    errors, charges = _vector("errors", errors), _vector("charges", charges)
    if errors.size != charges.size or errors.size < 2:
        raise ValueError("need at least two (error, charge) points of equal count")
    if np.any(np.diff(errors) <= 0):
        raise ValueError("errors must be strictly increasing")
    return errors, charges


def transfer_slope(errors, charges, at, half):
    """Secant of the piecewise-linear transfer over at -+ half (C per s of error, i.e. A)."""
    errors, charges = _table(errors, charges)
    _finite(at=at)
    _positive(half=half)
    low, high = at - half, at + half
    if low < errors[0] or high > errors[-1]:
        raise ValueError(f"{low:g} to {high:g} s lies outside the table, {errors[0]:g} to {errors[-1]:g} s")
    ends = np.interp([low, high], errors, charges)
    return float((ends[1] - ends[0]) / (2 * half))


def transfer_zero(errors, charges):
    """Error (s) where the transfer crosses zero charge: the loop's static error. One crossing only."""
    errors, charges = _table(errors, charges)
    signs = np.sign(charges)
    exact = np.flatnonzero(signs == 0)
    changes = np.flatnonzero(signs[:-1] * signs[1:] < 0)
    if exact.size + changes.size != 1:
        raise ValueError(f"the charge crosses zero {exact.size + changes.size} times, not once")
    if exact.size:
        return float(errors[exact[0]])
    k = changes[0]
    return float(errors[k] - charges[k] * (errors[k + 1] - errors[k]) / (charges[k + 1] - charges[k]))
