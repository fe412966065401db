import numpy as np


# CHECKS

def _points(vctrl, frequency):
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.ndim != 1 or frequency.ndim != 1:
        raise ValueError("vctrl and frequency must be 1-D")
    if vctrl.size != frequency.size:
        raise ValueError(f"vctrl has {vctrl.size} points, frequency has {frequency.size}")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise ValueError("NaN or infinite point")
    return vctrl, frequency


# FREQUENCY AGAINST VCTRL

def frequency_curve(vctrl, frequency, degree, centre):
    """Coefficients (f0, k1, k2, ...) of f = f0 + k1 (v - centre) + k2 (v - centre)^2 + ...

    Least squares over the points in any order. Each coefficient needs at least two distinct
    points beyond the number of unknowns, so a fit always has some points to spare.
    """
    vctrl, frequency = _points(vctrl, frequency)
    if int(degree) != degree or degree < 1:
        raise ValueError(f"degree must be a whole number of at least 1, got {degree!r}")
    distinct = np.unique(vctrl).size
    if distinct < degree + 3:
        raise ValueError(f"{distinct} distinct vctrl points, a degree {degree} fit needs {degree + 3}")
    if not np.isfinite(centre):
        raise ValueError(f"centre must be finite, got {centre!r}")
    offset = vctrl - centre
    basis = np.vander(offset, degree + 1, increasing=True)
    coefficients, _, _, _ = np.linalg.lstsq(basis, frequency, rcond=None)
    return coefficients


def curve_value(coefficients, vctrl, centre):
    """Frequency of the fitted curve at vctrl."""
    offset = np.asarray(vctrl, dtype=float) - centre
    return np.polynomial.polynomial.polyval(offset, coefficients)


def curve_gain(coefficients, vctrl, centre):
    """df/dvctrl (Hz/V) of the fitted curve at vctrl."""
    offset = np.asarray(vctrl, dtype=float) - centre
    return np.polynomial.polynomial.polyval(offset, np.polynomial.polynomial.polyder(coefficients))


def curve_solve(coefficients, frequency, centre, low, high):
    """The one vctrl in [low, high] where the fitted curve reaches frequency."""
    if not low < high:
        raise ValueError(f"empty span {low!r} to {high!r}")
    shifted = np.array(coefficients, dtype=float)
    shifted[0] -= frequency
    roots = np.polynomial.polynomial.polyroots(shifted)
    real = roots[np.abs(roots.imag) < 1e-9 * max(1.0, high - low)].real + centre
    inside = real[(real >= low) & (real <= high)]
    if inside.size != 1:
        raise ValueError(f"{inside.size} solutions for {frequency:g} Hz between {low:g} and {high:g} V")
    return float(inside[0])


# VCTRL CAPACITANCE

def ramp_capacitance(t, vctrl, current, begin, end):
    """Charge into vctrl over [begin, end] divided by the change of vctrl over it.

    begin and end should lie a whole number of oscillator cycles apart, so that the ring's
    ripple current cancels. A leakage current adds the same charge to an up and a down ramp: the
    mean of the two capacitances cancels it.
    """
    t = np.asarray(t, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.size != vctrl.size or t.size != current.size:
        raise ValueError("t, vctrl and current must be 1-D of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vctrl)) and np.all(np.isfinite(current))):
        raise ValueError("NaN or infinite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t: not strictly increasing")
    if not t[0] <= begin < end <= t[-1]:
        raise ValueError(f"window {begin:g} to {end:g} s outside the samples {t[0]:g} to {t[-1]:g} s")
    inside = (t > begin) & (t < end)
    grid = np.concatenate(([begin], t[inside], [end]))
    flow = np.interp(grid, t, current)
    charge = np.sum((flow[1:] + flow[:-1]) / 2 * np.diff(grid))
    change = np.interp(end, t, vctrl) - np.interp(begin, t, vctrl)
    if change == 0:
        raise ValueError("vctrl does not change over the window")
    return float(charge / change)
