import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from eisrot import measure, spice_io, step  # noqa: E402

# WINDOW (s)
SETTLED = 5e-9        # the kicked ring and its phases have settled by then
END = 9.5e-9          # half a cycle and more before the run's end
PHASES = 8


def swing_levels(t, v, vdd, start, stop):
    """Lowest high and highest low (V) of v over the whole cycles in start to stop."""
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply {vdd!r} is not a positive voltage")
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise ValueError(f"window {start!r} to {stop!r} is empty")
    edges = measure.crossings(t, v, vdd / 2, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising edges through {vdd / 2:g} in {start:g} to {stop:g} s, need 2")
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    highs, lows = [], []
    for begin, end in zip(edges[:-1], edges[1:]):
        cycle = v[(t >= begin) & (t <= end)]
        highs.append(cycle.max())
        lows.append(cycle.min())
    return max(lows), min(highs)


def swing_share(t, v, vdd, start, stop):
    """Least swing of v over the whole cycles in start to stop, as a share of vdd.

    Each level is clipped to its rail, so that an overshoot does not hide a level short of the other.
    """
    low, high = swing_levels(t, v, vdd, start, stop)
    return (min(high, vdd) - max(low, 0.0)) / vdd


def report(wave, vdd):
    t, half = wave["time"], vdd / 2

    # sense check on the taps
    lag = measure.tap_lag_deg(t, wave["v(p0)"], wave["v(p1)"], half, SETTLED, END)
    if not 30 < lag < 60:
        raise RuntimeError(f"p1 follows p0 by {lag:.0f} degrees, not about 45 (sense or mode wrong)")

    # SWING AT THE SPINE ENDS
    # least over the ends, and the levels furthest from each rail
    shares = [swing_share(t, wave[f"v(end{k})"], vdd, SETTLED, END) for k in range(PHASES)]
    levels = [swing_levels(t, wave[f"v(end{k})"], vdd, SETTLED, END) for k in range(PHASES)]
    print(f"end_swing_min_pct = {min(shares) * 100:.2f}")
    print(f"end_low_max_v = {max(low for low, _ in levels):.4f}")
    print(f"end_high_min_v = {min(high for _, high in levels):.4f}")

    # SPACING AT THE SPINE ENDS
    # rising edges, as the clock's flip-flops take them
    ends = [wave[f"v(end{k})"] for k in range(PHASES)]
    deviations = measure.spacing_errors(t, ends, half, SETTLED, END)
    worst, deviation = measure.worst_spacing(deviations)
    frequency = measure.frequency(t, wave["v(end0)"], half, SETTLED)
    print(f"frequency_ghz = {frequency / 1e9:.4f}")
    for k in range(1, PHASES):
        print(f"phase{k}_deviation_deg = {deviations[k]:.3f}")
    print(f"worst_phase = {worst}")
    print(f"spacing_error_deg = {abs(deviation):.3f}")
    print(f"spacing_error_ps = {abs(deviation) / 360 / frequency * 1e12:.3f}")
    # slowest edge, 20 to 80% of the supply
    rises = [measure.rise_time(t, wave[f"v(end{k})"], 0.2 * vdd, 0.8 * vdd, SETTLED, END) for k in range(PHASES)]
    print(f"end_rise_ps = {max(rises) * 1e12:.2f}")

    # SPINE POWER AND INPUT LOAD
    power = step.mean_power(t, wave["i(vspine)"], vdd, SETTLED, END)
    print(f"spine_power_mw = {power * 1e3:.3f}")
    inputs = [measure.switched_capacitance(t, wave[f"v(p{k})"], wave[f"i(vsense{k})"], half, SETTLED, END)
              for k in range(PHASES)]
    print(f"input_ff = {np.mean(inputs) * 1e15:.2f}")
    print(f"input_max_ff = {max(inputs) * 1e15:.2f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    report(spice_io.read_wrdata(folder / "spine.txt"), float(os.environ["SIGNOFF_VDD"]))


if __name__ == "__main__":
    main()
