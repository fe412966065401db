import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from eisrot import measure, ngspice, spice_io  # noqa: E402

# TIMING (ns)
HOLD_END = 0.5        # hold released and kick raised on one edge
START = 3.0           # the kicked ring rotates steadily by then
SEGMENT = 1.5         # one band code at one vctrl: settling and 3 to 4 cycles
SETTLE = 0.5          # after a band switch, before the frequency window
RAMP_LEAD = 0.5       # vctrl ramps from this long after START
RAMP_TAIL = 1.0       # beyond the window at both ends
RAMP_RATE = 0.05      # V/ns, up and down; their mean cancels bias lag and slow drift
EDGE = 0.1            # source edges
STEP = 3e-12          # fixed: the trapezoidal frequency error goes as -1.2 MHz/ps^2,
TRTOL = 30            # so the truncation error must not shorten the step

TARGET = 4.0e9
CODES = range(16)
WINDOW_MARGIN = 0.3   # control window is 0.3 V to vdd - 0.3 V
HALF_SPAN = 0.15      # gain spread over mid-supply +- 0.15 V
GAIN_STEP = 0.02      # local gain in 20 mV steps
CELLS = ("rtwo_cell", "tap_buf", "kick")


def cell_includes(netlist):
    """Leaf cells that signoff did not hand over come from their schematics."""
    text = netlist.read_text().lower()
    lines = []
    for cell in CELLS:
        if f".subckt {cell} " not in text:
            lines.append(f".include {ROOT / 'spice' / (cell + '.sp')}")
    return "\n".join(lines)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4g}n {v:.6g}" for t, v in points) + ")"


def steps(levels, times):
    """PWL holding levels[k] from times[k], with source edges between."""
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times[1:]):
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
    return points


def deck(name, header, netlist, vdd, vctrl_points, code_levels, code_times, stop, folder):
    bits = []
    for bit in range(4):
        levels = [vdd * ((code >> bit) & 1) for code in code_levels]
        bits.append(f"vb{bit} b{bit}_source 0 {pwl(steps(levels, code_times))}\n"
                    f"rb{bit} b{bit}_source b{bit} 50")
    loads = "\n".join(f"cload{k} p{k} 0 17.1f  ; spine buffer input, switched charge in the spine bench at tt (5f9ffd4)" for k in range(8))
    data = folder / f"{name}.dat"
    text = f"""* {name}
.include {header}
.include {netlist}
{cell_includes(netlist)}
.include {ROOT / 'spice' / 'line.sp'}
.include {ROOT / 'spice' / 'ring.sp'}
* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
vctrl vctrl_source 0 {pwl(vctrl_points)}
rctrl vctrl_source vctrl 50
{chr(10).join(bits)}
vhold hold_source 0 {pwl([(0, vdd), (HOLD_END, vdd), (HOLD_END + EDGE, 0)])}
rhold hold_source hold 50
vkick kick_source 0 {pwl([(0, 0), (HOLD_END, 0), (HOLD_END + EDGE, vdd)])}
rkick kick_source kick 50
vlong long_source 0 0
rlong long_source long 50
* RING AND LOADS
xring p0 p1 p2 p3 p4 p5 p6 p7 vctrl b0 b1 b2 b3 hold kick long vdd 0 ring
{loads}
.option method=trap klu trtol={TRTOL}
.save v(p0) v(p1) v(vctrl) i(vdd)
.tran {STEP * 1e12:g}p {stop:.4g}n 0 {STEP * 1e12:g}p
.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata {data} v(p0) v(p1) v(vctrl) i(vdd)
.endc
.end
"""
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path, data


def window_frequency(t, v, level, start, stop):
    inside = (t >= start) & (t <= stop)
    return measure.frequency(t[inside], v[inside], level)


def band_sweep(name, vctrl, env, vdd):
    header, netlist, folder = env
    times = [0.0] + [START + k * SEGMENT for k in CODES][1:]
    stop = START + len(CODES) * SEGMENT
    path, data = deck(name, header, netlist, vdd, [(0, vctrl)], list(CODES), times, stop, folder)
    ngspice.run(path, folder)
    wave = spice_io.read_wrdata(data)
    t = wave["time"]
    frequencies, late = [], []  # late: the window's last two thirds, a settling check
    for k in CODES:
        end = (START + (k + 1) * SEGMENT) * 1e-9
        begin = end - (SEGMENT - SETTLE) * 1e-9
        frequencies.append(window_frequency(t, wave["v(p0)"], vdd / 2, begin, end))
        try:
            late.append(window_frequency(t, wave["v(p0)"], vdd / 2, (2 * begin + end) / 3, end))
        except ValueError:
            late.append(float("nan"))
        sense_check(f"{name} code {k}", t, wave["v(p0)"], wave["v(p1)"], vdd, begin, end)
    with open(folder / f"{name}_settling.txt", "w") as table:
        table.write("code f_window_ghz f_late_ghz\n")
        for k in CODES:
            table.write(f"{k} {frequencies[k] / 1e9:.5f} {late[k] / 1e9:.5f}\n")
    return np.array(frequencies)


def ramp(name, code, v_from, v_to, env, vdd):
    """Per-cycle frequency against vctrl over a linear ramp from v_from to v_to."""
    header, netlist, folder = env
    duration = abs(v_to - v_from) / RAMP_RATE
    slope = (v_to - v_from) / duration
    begin = START + RAMP_LEAD
    v_lead = v_from - slope * RAMP_TAIL
    ramp_start = begin - RAMP_TAIL
    stop = begin + duration + RAMP_TAIL
    points = [(0, v_lead), (ramp_start, v_lead), (stop, v_to + slope * RAMP_TAIL)]
    path, data = deck(name, header, netlist, vdd, points, [code], [0.0], stop, folder)
    ngspice.run(path, folder)
    wave = spice_io.read_wrdata(data)
    t, p0 = wave["time"], wave["v(p0)"]
    edges = measure.crossings(t, p0, vdd / 2)
    edges = edges[edges >= ramp_start * 1e-9]
    if edges.size < 10:
        raise RuntimeError(f"{name}: {edges.size} cycles in the ramp")
    middle = (edges[:-1] + edges[1:]) / 2
    frequency = 1 / np.diff(edges)
    v_at = np.interp(middle, t, wave["v(vctrl)"])
    sense_check(name, t, p0, wave["v(p1)"], vdd, ramp_start * 1e-9, stop * 1e-9)
    order = np.argsort(v_at)
    return v_at[order], frequency[order], (t, wave["i(vdd)"], wave["v(vctrl)"])


def power_near(waves, vctrl, vdd):
    """Supply power averaged where vctrl lies within one gain step of a voltage."""
    currents = []
    for t, current, v in waves:
        near = (t >= START * 1e-9) & (np.abs(v - vctrl) <= GAIN_STEP)
        currents.append(current[near])
    current = np.concatenate(currents)
    if current.size < 100:
        raise RuntimeError(f"too few points near vctrl {vctrl:.3f} V for the power")
    return -np.mean(current) * vdd


def sense_check(name, t, p0, p1, vdd, start, stop):
    """Phase of p1 after p0 in degrees; the intended sense is 45."""
    try:
        lag = measure.tap_lag_deg(t, p0, p1, vdd / 2, start, stop)
    except ValueError:
        raise RuntimeError(f"{name}: no p1 edge between p0 edges") from None
    if not 30 < lag < 60:
        raise RuntimeError(f"{name}: p1 follows p0 by {lag:.0f} degrees, not about 45 (sense or mode wrong)")
    return lag

def main():
    env = ngspice.signoff_environment()
    vdd = ngspice.corner_parameter("vdd")
    low, high, mid = WINDOW_MARGIN, vdd - WINDOW_MARGIN, vdd / 2

    with ThreadPoolExecutor(2) as pool:
        at_low = pool.submit(band_sweep, "bands_low", low, env, vdd)
        at_high = pool.submit(band_sweep, "bands_high", high, env, vdd)
        f_low, f_high = at_low.result(), at_high.result()

    # band k spans f_high[k] (window top) down to f_low[k] (window bottom)
    if np.any(f_high <= f_low):
        raise RuntimeError("a band's frequency does not rise with vctrl")
    bands = [(f_low[k], f_high[k]) for k in CODES]
    holding = []
    for k in CODES:
        if f_low[k] <= TARGET <= f_high[k]:
            v_target = low + (TARGET - f_low[k]) / (f_high[k] - f_low[k]) * (high - low)
            holding.append((abs(v_target - mid), k))
    if not holding:
        raise RuntimeError("no band holds the target frequency")
    lock_band = min(holding)[1]

    with ThreadPoolExecutor(2) as pool:
        rising = pool.submit(ramp, "ramp_up", lock_band, low, high, env, vdd)
        falling = pool.submit(ramp, "ramp_down", lock_band, high, low, env, vdd)
        v1, fr1, wave1 = rising.result()
        v2, fr2, wave2 = falling.result()
    grid = np.round(np.arange(low, high + GAIN_STEP / 2, GAIN_STEP), 6)
    for v in (v1, v2):
        if v[0] > grid[0] + 1e-3 or v[-1] < grid[-1] - 1e-3:
            raise RuntimeError(f"ramp covers {v[0]:.3f} to {v[-1]:.3f} V, not the window")
    f_grid = (np.interp(grid, v1, fr1) + np.interp(grid, v2, fr2)) / 2
    v_mid = (grid[:-1] + grid[1:]) / 2
    gain = np.array([measure.settled_gain(grid, f_grid, v, GAIN_STEP / 2) for v in v_mid])
    secant = (np.interp(mid + HALF_SPAN, grid, f_grid) - np.interp(mid - HALF_SPAN, grid, f_grid)) / (2 * HALF_SPAN)
    spread = measure.gain_spread(grid, f_grid, mid, HALF_SPAN)
    if not np.all(np.diff(f_grid) > 0):
        raise RuntimeError("frequency not monotonic in vctrl in the lock band")
    if not f_grid[0] <= TARGET <= f_grid[-1]:
        raise RuntimeError(f"lock band {lock_band} spans {f_grid[0] / 1e9:.4f} to {f_grid[-1] / 1e9:.4f} GHz in the ramp")
    v_target = float(np.interp(TARGET, f_grid, grid))
    fine = [measure.fine_range([f_low[k], f_high[k]]) for k in CODES]

    folder = env[2]
    with open(folder / "osc_table.txt", "w") as table:
        table.write("code f_low_ghz f_high_ghz fine_mhz\n")
        for k in CODES:
            table.write(f"{k} {f_low[k] / 1e9:.5f} {f_high[k] / 1e9:.5f} {fine[k] / 1e6:.2f}\n")
        table.write("vctrl_v f_ghz local_gain_mhz_per_v\n")
        for k, v in enumerate(grid):
            g = gain[k] / 1e6 if k < gain.size else float("nan")
            table.write(f"{v:.3f} {f_grid[k] / 1e9:.5f} {g:.1f}\n")

    figures = {
        "f_min_ghz": min(f_low.min(), f_high.min()) / 1e9,
        "f_max_ghz": max(f_low.max(), f_high.max()) / 1e9,
        "overlap_min_mhz": measure.band_overlap(bands) / 1e6,
        "lock_band": lock_band,
        "kvco_mhz_per_v": secant / 1e6,
        "gain_spread_pct": spread * 100,
        "fine_min_mhz": min(fine) / 1e6,
        "vctrl_4ghz_v": v_target,
        "ring_power_mw": power_near([wave1, wave2], mid, vdd) * 1e3,
    }
    for k in CODES:
        figures[f"band{k}_fine_mhz"] = fine[k] / 1e6
    for k, v in enumerate(v_mid):
        figures[f"gain_{v * 1000:.0f}mv_mhz_per_v"] = gain[k] / 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
