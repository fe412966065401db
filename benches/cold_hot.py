import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import osc  # noqa: E402
from eisrot import ngspice  # noqa: E402

COLD, HOT = -40.0, 125.0
TARGET = osc.TARGET
TEMPERATURE = re.compile(r"^\.temp\s+\S+\s*$", re.MULTILINE | re.IGNORECASE)


def set_temperature(text, temp):
    """The header with its one .temp line set to temp."""
    if len(TEMPERATURE.findall(text)) != 1:
        raise ValueError("the header must hold exactly one .temp line")
    return TEMPERATURE.sub(f".temp {temp:g}", text)


def pick_band(frequencies, target=TARGET):
    """The band nearest the target at mid-supply, as the search and its neighbour count leave it."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0 or not np.all(np.isfinite(frequencies)):
        raise ValueError("need one finite frequency a band")
    return int(np.argmin(np.abs(frequencies - target)))


def vctrl_for(vctrl, frequency, target, low, high):
    """vctrl (V) that gives the target, extended along the end gain past the window, and its
    margin to the nearer window end (V), negative outside the window."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.ndim != 1 or vctrl.size < 2 or vctrl.shape != frequency.shape:
        raise ValueError("need two or more points of vctrl and frequency")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise ValueError("NaN or infinite point")
    if not (np.all(np.diff(vctrl) > 0) and np.all(np.diff(frequency) > 0)):
        raise ValueError("vctrl and frequency must both rise")
    if not low < high:
        raise ValueError("window ends out of order")
    if target < frequency[0]:
        v = vctrl[0] - (frequency[0] - target) * (vctrl[1] - vctrl[0]) / (frequency[1] - frequency[0])
    elif target > frequency[-1]:
        v = vctrl[-1] + (target - frequency[-1]) * (vctrl[-1] - vctrl[-2]) / (frequency[-1] - frequency[-2])
    else:
        v = float(np.interp(target, frequency, vctrl))
    return float(v), float(min(v - low, high - v))


def tuning(name, band, env, vdd):
    """Frequency against vctrl over the window in one band, up and down ramps averaged as osc does."""
    low, high = osc.WINDOW_MARGIN, vdd - osc.WINDOW_MARGIN
    with ThreadPoolExecutor(2) as pool:
        rising = pool.submit(osc.ramp, f"{name}_up", band, low, high, env, vdd)
        falling = pool.submit(osc.ramp, f"{name}_down", band, high, low, env, vdd)
        v1, f1, _ = rising.result()
        v2, f2, _ = falling.result()
    grid = np.round(np.arange(low, high + osc.GAIN_STEP / 2, osc.GAIN_STEP), 6)
    for v in (v1, v2):
        if v[0] > grid[0] + 1e-3 or v[-1] < grid[-1] - 1e-3:
            raise RuntimeError(f"{name}: ramp covers {v[0]:.3f} to {v[-1]:.3f} V, not the window")
    return grid, (np.interp(grid, v1, f1) + np.interp(grid, v2, f2)) / 2


def main():
    header, netlist, folder = ngspice.signoff_environment()
    vdd = ngspice.corner_parameter("vdd")
    low, high = osc.WINDOW_MARGIN, vdd - osc.WINDOW_MARGIN
    text = header.read_text()
    envs = {}
    for label, temp in (("cold", COLD), ("hot", HOT)):
        path = folder / f"header_{label}.spice"
        path.write_text(set_temperature(text, temp))
        envs[label] = (path, netlist, folder)

    with ThreadPoolExecutor(2) as pool:
        sweeps = {label: pool.submit(osc.band_sweep, f"{label}_bands", vdd / 2, envs[label], vdd)
                  for label in envs}
        mid = {label: sweep.result() for label, sweep in sweeps.items()}
    bands = {label: pick_band(mid[label]) for label in envs}
    curves = {}
    for band in sorted(set(bands.values())):
        for label in envs:
            curves[label, band] = tuning(f"{label}_band{band}", band, envs[label], vdd)

    with open(folder / "cold_hot_table.txt", "w") as table:
        table.write("band temp vctrl_v f_ghz\n")
        for (label, band), (grid, frequency) in sorted(curves.items()):
            for v, f in zip(grid, frequency):
                table.write(f"{band} {label} {v:.3f} {f / 1e9:.5f}\n")

    margins = []
    for calibrated, other in (("cold", "hot"), ("hot", "cold")):
        band = bands[calibrated]
        v_cal, _ = vctrl_for(*curves[calibrated, band], TARGET, low, high)
        v_other, margin = vctrl_for(*curves[other, band], TARGET, low, high)
        grid, frequency = curves[other, band]
        drift = np.interp(v_cal, grid, frequency) - TARGET
        margins.append(margin)
        print(f"{calibrated}_mid_ghz = {mid[calibrated][band] / 1e9:.5f}")
        print(f"{calibrated}_band = {band}")
        print(f"{calibrated}_vctrl_v = {v_cal:.4f}")
        print(f"{calibrated}_band_at_{other}_vctrl_v = {v_other:.4f}")
        print(f"{calibrated}_band_at_{other}_margin_mv = {margin * 1e3:.1f}")
        print(f"{calibrated}_to_{other}_drift_mhz = {drift / 1e6:.2f}")
    print(f"window_margin_mv = {min(margins) * 1e3:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
