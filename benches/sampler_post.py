import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())
from eisrot import measure, spice_io  # noqa: E402

READ_AFTER = 150e-12      # cw read this long after ph_b's edge, before the next one
FIRST_READ = 1.0e-9       # en rises at 0.45 ns
CLEAN = 0.1               # of the supply: cw within it of a rail reads, else it reads neither


def read_margins(lags, levels, vdd, high_after=True):
    """Least lag of ph_b after ph_a's edge from which every later lag reads correctly, and least
    lead before it from which every earlier one does (s); either is negative where the sampler
    reads correctly past the edge. high_after: cw reads 1 when ph_b follows the edge."""
    lags = np.asarray(lags, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if lags.ndim != 1 or lags.size == 0 or lags.shape != levels.shape:
        raise ValueError(f"need one reading per lag, got {lags.shape} lags and {levels.shape} readings")
    if not (np.all(np.isfinite(lags)) and np.all(np.isfinite(levels))):
        raise ValueError("NaN or infinite lag or reading")
    if not vdd > 0:
        raise ValueError(f"supply must be positive, got {vdd!r}")
    high = levels > (1 - CLEAN) * vdd
    low = levels < CLEAN * vdd
    after_ok, before_ok = (high, low) if high_after else (low, high)

    order = np.argsort(lags)
    lags, after_ok, before_ok = lags[order], after_ok[order], before_ok[order]
    if not after_ok[-1]:
        raise ValueError(f"the latest lag, {lags[-1] * 1e12:.1f} ps, does not read correctly")
    if not before_ok[0]:
        raise ValueError(f"the earliest lag, {lags[0] * 1e12:.1f} ps, does not read correctly")
    wrong_after = np.nonzero(~after_ok)[0]
    least_after = lags[wrong_after[-1] + 1] if wrong_after.size else lags[0]
    wrong_before = np.nonzero(~before_ok)[0]
    least_before = -lags[wrong_before[0] - 1] if wrong_before.size else -lags[-1]
    return float(least_after), float(least_before)


def readings(wave, clock, cw, vdd, data_edge):
    """Each ph_b edge's lag behind the nearest data edge of its kind, and cw read after it."""
    t = wave["time"]
    edges = measure.crossings(t, wave[clock], vdd / 2, "rise")
    data = measure.crossings(t, wave["v(p0)"], vdd / 2, data_edge)
    edges = edges[(edges >= FIRST_READ) & (edges + READ_AFTER <= t[-1])]
    if edges.size == 0 or data.size == 0:
        raise ValueError(f"no {clock} or p0 edges to read")
    nearest = data[np.argmin(np.abs(edges[:, None] - data[None, :]), axis=1)]
    return edges - nearest, np.interp(edges + READ_AFTER, t, wave[cw])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = spice_io.read_wrdata(folder / "sampler.txt")
    keep = np.concatenate(([True], np.diff(wave["time"]) > 0))
    wave = {name: values[keep] for name, values in wave.items()}

    margins = {}
    for name, clock, cw, edge, high_after in (("rise", "v(clk_rise)", "v(cw_rise)", "rise", True),
                                             ("fall", "v(clk_fall)", "v(cw_fall)", "fall", False)):
        lags, levels = readings(wave, clock, cw, vdd, edge)
        after, before = read_margins(lags, levels, vdd, high_after)
        margins[name] = (after, before)
        print(f"sampler_{name}_reads = {lags.size}")
        print(f"sampler_{name}_after_ps = {after * 1e12:.2f}")
        print(f"sampler_{name}_before_ps = {before * 1e12:.2f}")
        print(f"sampler_{name}_offset_ps = {(after - before) / 2 * 1e12:.2f}")
    # the closest ph_b may come to either edge of ph_a and still be read, either way
    least = max(max(pair) for pair in margins.values())
    print(f"sampler_least_ps = {least * 1e12:.2f}")


if __name__ == "__main__":
    main()
