import numpy as np

# A record spans whole cycles when its length is an integer number of periods to this share of one.
WHOLE_CYCLE_TOLERANCE = 1e-6
# Above this modulation index the first sideband is no longer beta/2.
NARROW_BAND_INDEX = 0.5


# CHECKS

def _record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError(f"expected 1-D arrays, got shapes {t.shape} and {v.shape}")
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points, v has {v.size}")
    if t.size < 3:
        raise ValueError(f"{t.size} points, need at least 3")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("NaN or infinite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t: not strictly increasing")
    return t, v


def _positive(**values):
    for name, value in values.items():
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, got {value!r}")


# FUNDAMENTAL

def last_cycles(t, v, frequency, cycles, end=None):
    """The `cycles` whole periods ending at `end` (the record's end by default), the boundary points
    interpolated."""
    t, v = _record(t, v)
    _positive(frequency=frequency, cycles=cycles)
    if cycles != int(cycles):
        raise ValueError(f"cycles must be whole, got {cycles!r}")
    end = t[-1] if end is None else end
    if not t[0] <= end <= t[-1]:
        raise ValueError(f"end {end:g} s outside the record {t[0]:g} to {t[-1]:g} s")
    start = end - cycles / frequency
    if start < t[0]:
        raise ValueError(f"record of {(end - t[0]) * frequency:.3g} cycles before its end, need {cycles}")
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    return times, np.interp(times, t, v)


def fundamental(t, v, frequency):
    """Peak amplitude of the component at `frequency`, the record spanning whole cycles of it.

    The record may be sampled unevenly: the product with exp(-j w t) is integrated by trapezoids,
    which over whole cycles of an even grid is the DFT bin exactly.
    """
    t, v = _record(t, v)
    _positive(frequency=frequency)
    cycles = (t[-1] - t[0]) * frequency
    if cycles < 1 - WHOLE_CYCLE_TOLERANCE or abs(cycles - round(cycles)) > WHOLE_CYCLE_TOLERANCE:
        raise ValueError(f"record spans {cycles:.9g} cycles, not a whole number")
    # the offset integrates to zero over whole cycles; removed first, it leaves no trapezoid error
    v = v - np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0])
    product = v * np.exp(-2j * np.pi * frequency * (t - t[0]))
    integral = np.sum((product[1:] + product[:-1]) / 2 * np.diff(t))
    return float(2 * abs(integral) / (t[-1] - t[0]))


# SIDEBAND

def sideband_dbc(kvco, amplitude, f_ref):
    """First sideband of narrow-band FM, dBc: the control ripple moves the frequency by
    kvco * amplitude, the index is that over f_ref, and each sideband is half the index."""
    _positive(kvco=kvco, amplitude=amplitude, f_ref=f_ref)
    index = kvco * amplitude / f_ref
    if index > NARROW_BAND_INDEX:
        raise ValueError(f"modulation index {index:.3g} is not narrow-band")
    return float(20 * np.log10(index / 2))
