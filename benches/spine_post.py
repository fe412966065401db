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


def report(wave, vdd):
    t, half = wave["time"], vdd / 2

    # sense check on the taps
    lag = measure.tap_lag_deg(t, wave["v(p0)"], wave["v(p1)"], half, SETTLED, END)
    if not 30 < lag < 60:
        raise RuntimeError(f"p1 follows p0 by {lag:.0f} degrees, not about 45 (sense or mode wrong)")

    # SPACING AT THE SPINE ENDS
    # rising edges, as the clock's flip-flops take them
    ends = [wave[f"v(end{k})"] for k in range(PHASES)]
    deviations = measure.spacing_errors(t, ends, half, SETTLED, END)
    worst, deviation = measure.worst_spacing(deviations)
    frequency = measure.frequency(t, wave["v(end0)"], half, SETTLED)
    inside = (t >= SETTLED) & (t <= END)
    print(f"frequency_ghz = {frequency / 1e9:.4f}")
    for k in range(1, PHASES):
        print(f"phase{k}_deviation_deg = {deviations[k]:.3f}")
    print(f"worst_phase = {worst}")
    print(f"spacing_error_deg = {abs(deviation):.3f}")
    print(f"spacing_error_ps = {abs(deviation) / 360 / frequency * 1e12:.3f}")
    swings = [np.ptp(wave[f"v(end{k})"][inside]) for k in range(PHASES)]
    print(f"end_swing_min_v = {min(swings):.4f}")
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
