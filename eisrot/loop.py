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


# CLOSED LOOP FROM ANY OPEN LOOP

CROSSOVER_DECADES = (0, 12)   # 1 Hz to 1 THz
CROSSOVER_STEPS = 10          # grid points a decade before the root is refined


def closed_loop_figures(gain):
    """(-3 dB frequency in Hz, peaking in dB) of G/(1 + G) for an open loop G(f), f in Hz.

    gain takes an array of frequencies and returns G there, complex and of the same shape. The
    loop must track at low frequencies (|G| above 1 at 1 Hz) and cross unity once below 1 THz.
    """
    if not callable(gain):
        raise ValueError(f"the open loop must be a function of frequency, got {type(gain).__name__}")
    grid = np.logspace(*CROSSOVER_DECADES, (CROSSOVER_DECADES[1] - CROSSOVER_DECADES[0]) * CROSSOVER_STEPS + 1)
    magnitude = np.abs(_open_loop_values(gain, grid))
    if magnitude[0] <= 1:
        raise ValueError(f"|G| is {magnitude[0]:.3g} at 1 Hz: the loop does not track")
    falls = np.nonzero(magnitude < 1)[0]
    if falls.size == 0:
        raise ValueError("|G| stays above 1 up to 1 THz")

    # first fall through unity, refined in decades of Hz
    log_gain = lambda decade: np.log(np.abs(_open_loop_values(gain, np.array([10**decade])))[0])
    fc = 10 ** brentq(log_gain, np.log10(grid[falls[0] - 1]), np.log10(grid[falls[0]]), xtol=1e-12)
    # a lagging angle short of -180 degrees; anything else is positive feedback or an unstable loop
    angle = np.degrees(np.angle(_open_loop_values(gain, np.array([fc]))[0]))
    if not -180 < angle < 0:
        raise ValueError(f"G has an angle of {angle:.1f} degrees at its crossover: no phase margin")

    decibels = lambda f: 20 * np.log10(np.abs(_closed_values(gain, f)))
    if abs(decibels(np.array([fc / 100]))[0]) > 0.1:
        raise ValueError("G/(1 + G) is off 0 dB at a hundredth of the crossover")

    # peak on a grid, refined between its neighbours
    search = fc * np.logspace(-2, 1, 601)
    level = decibels(search)
    top = int(np.argmax(level))
    bounds = (search[max(top - 1, 0)], search[min(top + 1, search.size - 1)])
    peak = minimize_scalar(lambda f: -decibels(np.array([f]))[0], bounds=bounds, method="bounded",
                           options={"xatol": fc * 1e-9})
    highest = max(-peak.fun, level[top])

    # first fall through -3 dB above the peak
    below = np.nonzero((search > search[top]) & (level < -HALF_POWER_DB))[0]
    if below.size == 0:
        raise ValueError("closed loop stays above -3 dB up to ten times the crossover")
    edge = (search[below[0] - 1], search[below[0]])
    f3db = brentq(lambda f: decibels(np.array([f]))[0] + HALF_POWER_DB, *edge, xtol=fc * 1e-9)
    return float(f3db), float(max(highest, 0.0))


def _open_loop_values(gain, f):
    values = np.asarray(gain(f), dtype=complex)
    if values.shape != f.shape:
        raise ValueError(f"the open loop returned shape {values.shape} for {f.shape} frequencies")
    if not np.all(np.isfinite(values)):
        raise ValueError("the open loop returned a value that is not finite")
    return values


def _closed_values(gain, f):
    values = _open_loop_values(gain, np.asarray(f, dtype=float))
    return values / (1 + values)
