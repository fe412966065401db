import re

import numpy as np

from eisrot.measure import _pair, crossings

# Taps 0 to 3 sit a quarter lap apart on one conductor, so a mode of m fronts a period puts tap k
# at m * 45 * k degrees after tap 0. The crossover allows odd m only, and four taps alias m modulo 8.
# "mode3" is the reversed three-front mode, whose tap 2 lags by 90 degrees as in the intended sense.
MODES = {"cw": 1, "ccw": -1, "mode3": -3, "mode3_forward": 3}
TAP_STEP = 45.0


# CHECKS

def _taps(t, taps):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("t: expected a 1-D array of at least two points")
    if len(taps) != 4:
        raise ValueError(f"expected four taps (0 to 3), got {len(taps)}")
    arrays = []
    for number, tap in enumerate(taps):
        tap = np.asarray(tap, dtype=float)
        if tap.shape != t.shape:
            raise ValueError(f"tap {number} has shape {tap.shape}, t has {t.shape}")
        if not np.all(np.isfinite(tap)):
            raise ValueError(f"tap {number}: NaN or infinite value")
        arrays.append(tap)
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise ValueError("t: not finite and strictly increasing")
    return t, arrays


def _wrap(degrees):
    """Into -180 to 180."""
    return (np.asarray(degrees) + 180.0) % 360.0 - 180.0


# PHASES

def cycle_lags(reference_edges, edges):
    """Phase (degrees, 0 to 360) of the first edge in each period between reference edges; NaN where none."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    edges = np.asarray(edges, dtype=float)
    lags = np.full(max(reference_edges.size - 1, 0), np.nan)
    for k, (start, stop) in enumerate(zip(reference_edges[:-1], reference_edges[1:])):
        inside = edges[(edges >= start) & (edges < stop)]
        if inside.size:
            lags[k] = (inside[0] - start) / (stop - start) * 360.0
    return lags


def mode_lags(mode):
    """Lags (degrees) of taps 1 to 3 after tap 0 for a rotation mode name."""
    if mode not in MODES:
        raise ValueError(f"unknown mode {mode!r}")
    return np.array([(MODES[mode] * TAP_STEP * k) % 360.0 for k in (1, 2, 3)])


def classify(lags, tolerance=22.5):
    """Mode whose tap lags (taps 1 to 3) all lie within the tolerance, or 'none'."""
    lags = np.asarray(lags, dtype=float)
    if lags.shape != (3,):
        raise ValueError(f"expected the lags of taps 1 to 3, got shape {lags.shape}")
    if not np.all(np.isfinite(lags)):
        return "none"
    for mode in MODES:
        if np.all(np.abs(_wrap(lags - mode_lags(mode))) <= tolerance):
            return mode
    return "none"


def sense(t, taps, level, start, stop, tolerance=22.5):
    """Rotation of the taps between two times: 'cw', 'ccw', 'mode3', 'mode3_forward' or 'none'.

    Each tap's lag is its median over the periods of tap 0 in the window, so a few cycles of
    settling do not decide the answer; under three periods of tap 0 is 'none'.
    """
    t, taps = _taps(t, taps)
    if not stop > start:
        raise ValueError(f"window {start:g} to {stop:g} is empty")
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2:
        raise ValueError(f"no samples between {start:g} and {stop:g}")
    edges = [crossings(t[window], tap[window], level, "rise") for tap in taps]
    if edges[0].size < 4:
        return "none"
    lags = []
    for tap_edges in edges[1:]:
        per_cycle = cycle_lags(edges[0], tap_edges)
        if np.count_nonzero(np.isfinite(per_cycle)) < per_cycle.size / 2:
            return "none"
        lags.append(_circular_median(per_cycle[np.isfinite(per_cycle)]))
    return classify(lags, tolerance)


def _circular_median(degrees):
    """Median about the circular mean, so lags near 0 and 360 do not split."""
    centre = np.degrees(np.angle(np.mean(np.exp(1j * np.radians(degrees)))))
    return (centre + np.median(_wrap(degrees - centre))) % 360.0


# ROTATION

def steady_cycles(t, taps, level, start, swing=None, mode="cw", frequency_tolerance=0.02,
                  phase_tolerance=22.5, swing_tolerance=0.1, settled_cycles=10):
    """Tap 0 rising edges after start, and for each period whether the ring rotates steadily in a mode.

    A period is steady when taps 1 to 3 follow tap 0 by the mode's lags within the phase tolerance,
    every tap swings over 80% of 2 * level, its frequency lies within the tolerance of the settled
    frequency, and (with a swing waveform such as a differential line voltage) its peak-to-peak
    swing lies within the tolerance of the settled swing. Settled values are medians of the last
    settled_cycles periods.
    """
    t, taps = _taps(t, taps)
    target = mode_lags(mode)
    edges = crossings(t, taps[0], level, "rise")
    edges = edges[edges >= start]
    if swing is not None:
        swing = np.asarray(swing, dtype=float)
        if swing.shape != t.shape or not np.all(np.isfinite(swing)):
            raise ValueError("swing: shape differs from t or has NaN")
    if edges.size < settled_cycles + 1:
        return edges, np.zeros(max(edges.size - 1, 0), dtype=bool)

    periods = np.diff(edges)
    frequency = 1.0 / periods
    settled = np.median(frequency[-settled_cycles:])
    good = np.abs(frequency / settled - 1.0) <= frequency_tolerance

    for k, tap in enumerate(taps[1:]):
        lags = cycle_lags(edges, crossings(t, tap, level, "rise"))
        good &= np.isfinite(lags) & (np.abs(_wrap(lags - target[k])) <= phase_tolerance)

    index = np.searchsorted(t, edges)
    swings = []
    for k in range(periods.size):
        cycle = slice(index[k], index[k + 1] + 1)
        low = min(tap[cycle].min() for tap in taps)
        high = min(tap[cycle].max() for tap in taps)
        good[k] &= (high - low) >= 0.8 * 2 * level
        if swing is not None:
            swings.append(np.ptp(swing[cycle]))
    if swing is not None:
        swings = np.array(swings)
        reference = np.median(swings[-settled_cycles:])
        good &= np.abs(swings / reference - 1.0) <= swing_tolerance
    return edges, good


def rotation_time(t, taps, level, kick_time, swing=None, mode="cw", settled_cycles=10, **tolerances):
    """Time from the kick to the first period from which every later one is steady, or None.

    At least settled_cycles steady periods must follow, so a run that ends unsettled, turns the
    wrong way or runs in another mode gives None.
    """
    edges, good = steady_cycles(t, taps, level, kick_time, swing, mode,
                                settled_cycles=settled_cycles, **tolerances)
    if good.size < settled_cycles or not good[-1]:
        return None
    bad = np.nonzero(~good)[0]
    first = 0 if bad.size == 0 else bad[-1] + 1
    if good.size - first < settled_cycles:
        return None
    return float(edges[first] - kick_time)


def logic_level(values, vdd, margin=0.1):
    """1 or 0 for samples held within the margin (share of vdd) of one rail, else None."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("values: expected a non-empty 1-D array of finite samples")
    if values.min() > (1 - margin) * vdd:
        return 1
    if values.max() < margin * vdd:
        return 0
    return None


def levels_at(t, v, times, vdd, margin=0.1):
    """logic_level of v at each time, interpolated: 1, 0, or None between the margins."""
    t, v = _pair(t, v)
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)):
        raise ValueError("times: expected a non-empty 1-D array of finite times")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"times {times.min():g} to {times.max():g} outside the wave, {t[0]:g} to {t[-1]:g}")
    return [logic_level(np.array([value]), vdd, margin) for value in np.interp(times, t, v)]


def worst_rotation(times):
    """Longest time to steady rotation over seeded states; None if any state never got there."""
    times = list(times)
    if not times:
        raise ValueError("no seeded states")
    if any(time is None for time in times):
        return None
    return max(times)


# BENCH RING

def bench_ring(text):
    """The ring netlist with its dummy kick at taps 2 and 3 wired as a mirror kick on port kick_mirror.

    The dummy fires tap 3 first and tap 2 one buffer delay later, which launches the wrong sense.
    Its devices and tap loads are those of the ring, so the ring is unchanged while kick_mirror is low.
    """
    swaps = [
        (r"^\.subckt ring (.*) long vdd vss$", r".subckt ring_bench \1 long kick_mirror vdd vss"),
        (r"^xkick1 vss vss la16 la24 vdd vss kick$", "xkick1 kick_mirror vss la24 la16 vdd vss kick"),
        (r"^\.ends ring$", ".ends ring_bench"),
    ]
    return swap_lines(text, swaps)


def swap_lines(text, swaps):
    """text with each (pattern, replacement) of swaps made on exactly one line."""
    for pattern, replacement in swaps:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"ring netlist: {pattern!r} matched {count} times, expected once")
    return text


# TAPS AFTER A KICK

def tap_lags(t, taps, level, start, stop):
    """Lags (degrees, 0 to 360) of taps 1 to 3 after tap 0, each its median over tap 0's periods in a window.

    NaN for a tap with an edge in under half of those periods; ValueError under three periods of tap 0.
    """
    t, taps = _taps(t, taps)
    if not stop > start:
        raise ValueError(f"window {start:g} to {stop:g} is empty")
    window = (t >= start) & (t <= stop)
    edges = [crossings(t[window], tap[window], level, "rise") for tap in taps]
    if edges[0].size < 4:
        raise ValueError(f"tap 0: {edges[0].size} rising edges between {start:g} and {stop:g}, need 4")
    lags = []
    for tap_edges in edges[1:]:
        per_cycle = cycle_lags(edges[0], tap_edges)
        found = per_cycle[np.isfinite(per_cycle)]
        lags.append(_circular_median(found) if found.size >= per_cycle.size / 2 else np.nan)
    return np.array(lags)


def tap_swings(t, waves, start, stop):
    """Peak-to-peak swing of each wave between two times."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise ValueError("t: expected a finite, strictly increasing 1-D array")
    if not stop > start:
        raise ValueError(f"window {start:g} to {stop:g} is empty")
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2:
        raise ValueError(f"no samples between {start:g} and {stop:g}")
    swings = []
    for number, wave in enumerate(waves):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != t.shape or not np.all(np.isfinite(wave)):
            raise ValueError(f"wave {number}: shape differs from t or has NaN")
        swings.append(np.ptp(wave[window]))
    if not swings:
        raise ValueError("no waves")
    return np.array(swings)
