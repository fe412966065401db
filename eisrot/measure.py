import numpy as np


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
