import numpy as np
from scipy.optimize import brentq, minimize_scalar

TRIM_UNIT = 83e-6
TRIM_UNITS = (16, 47)
HALF_POWER_DB = 10 * np.log10(2)


# LOOP GAIN

def filter_impedance(f, r, c1, c2):
    """(1 + sRC1) / (s(C1 + C2)(1 + sR C1C2/(C1 + C2)))."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(f, r, c1, c2, icp, kvco, n, delay=0.0):
    """Loop gain: PFD Icp/2pi, filter, VCO 2pi Kvco/s, 1/N, exp(-s delay)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    pfd = icp / (2 * np.pi)
    vco = 2 * np.pi * kvco / s
    return pfd * filter_impedance(f, r, c1, c2) * vco / n * np.exp(-s * delay)


def closed_loop(f, r, c1, c2, icp, kvco, n, delay=0.0):
    """Reference to output phase over N: G/(1 + G)."""
    gain = open_loop(f, r, c1, c2, icp, kvco, n, delay)
    return gain / (1 + gain)


# FIGURES

def crossover_margin(r, c1, c2, icp, kvco, n, delay=0.0):
    """(fc in Hz, phase margin in degrees) at |G| = 1."""
    _check_loop(r, c1, c2, icp, kvco, n, delay)
    # |G| falls monotonically and the delay leaves it alone: solve in decades of Hz
    log_gain = lambda decade: np.log(abs(open_loop(10**decade, r, c1, c2, icp, kvco, n)))
    if log_gain(0) <= 0 or log_gain(15) >= 0:
        raise ValueError("no crossover between 1 Hz and 1 PHz")
    fc = 10 ** brentq(log_gain, 0, 15, xtol=1e-12)
    # without delay the margin is the angle of -G, inside (0, 90) degrees
    margin = np.degrees(np.angle(-open_loop(fc, r, c1, c2, icp, kvco, n))) - 360 * fc * delay
    return float(fc), float(margin)


def closed_loop_bandwidth(r, c1, c2, icp, kvco, n, delay=0.0):
    """(-3 dB frequency in Hz, peaking in dB) of G/(1 + G)."""
    fc, _ = crossover_margin(r, c1, c2, icp, kvco, n, delay)
    decibels = lambda f: 20 * np.log10(abs(closed_loop(f, r, c1, c2, icp, kvco, n, delay)))
    # peak on a grid, refined between its neighbours
    grid = fc * np.logspace(-2, 1, 601)
    top = int(np.argmax(decibels(grid)))
    bounds = (grid[max(top - 1, 0)], grid[min(top + 1, grid.size - 1)])
    peak = minimize_scalar(lambda f: -decibels(f), bounds=bounds, method="bounded",
                           options={"xatol": fc * 1e-9})
    # first fall through -3 dB above the peak
    below = np.nonzero((grid > peak.x) & (decibels(grid) < -HALF_POWER_DB))[0]
    if below.size == 0:
        raise ValueError("closed loop stays above -3 dB up to ten times the crossover")
    edge = (grid[below[0] - 1], grid[below[0]])
    f3db = brentq(lambda f: decibels(f) + HALF_POWER_DB, *edge, xtol=fc * 1e-9)
    return float(f3db), float(max(-peak.fun, 0.0))


# SIZING

def size_filter(kvco, c2, delay, n, fc, zero_ratio, units=24):
    """(R, C1, Icp) for crossover fc, zero at zero_ratio * fc, Icp of `units` trim steps."""
    if not (TRIM_UNITS[0] <= units <= TRIM_UNITS[1] and units == int(units)):
        raise ValueError(f"Icp of {units} units is off the trim grid {TRIM_UNITS[0]} to {TRIM_UNITS[1]}")
    if not 0 < zero_ratio < 1:
        raise ValueError(f"zero_ratio must lie between 0 and 1, got {zero_ratio!r}")
    _positive(kvco=kvco, n=n, fc=fc)
    _not_negative(c2=c2, delay=delay)
    icp = units * TRIM_UNIT
    c1_for = lambda r: 1 / (2 * np.pi * zero_ratio * fc * r)
    # |G(fc)| rises with R: solve |G(fc)| = 1 in decades of ohms
    log_gain = lambda decade: np.log(abs(open_loop(fc, 10**decade, c1_for(10**decade), c2, icp, kvco, n)))
    if log_gain(0) >= 0 or log_gain(8) <= 0:
        raise ValueError(f"no R from 1 ohm to 100 Mohm gives a crossover of {fc:g} Hz")
    r = 10 ** brentq(log_gain, 0, 8, xtol=1e-12)
    return float(r), float(c1_for(r)), float(icp)


# CHECKS

def _check_loop(r, c1, c2, icp, kvco, n, delay):
    _positive(r=r, c1=c1, icp=icp, kvco=kvco, n=n)
    _not_negative(c2=c2, delay=delay)


def _positive(**values):
    for name, value in values.items():
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, got {value!r}")


def _not_negative(**values):
    for name, value in values.items():
        if not (np.isfinite(value) and value >= 0):
            raise ValueError(f"{name} must not be negative, got {value!r}")
