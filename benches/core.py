import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from eisrot import measure, ngspice, spice_io  # noqa: E402
from kick import transient  # noqa: E402

# TIMING (ns)
VCTRL_MOVE = 0.1      # vctrl leaves mid-supply for the case's end of the window, while held
HOLD_END = 0.5        # hold released and kick raised on one edge
BAND_STEP = 3.0       # the ring kicked in band 8 rotates steadily by then; then the case's band
SETTLE = 2.5          # after the band step
# On the extracted cell at ss band 15 still rises 2 MHz over the window (settling_lowest_mhz),
# on the side that does not bind there; a longer run costs 35 CPU s a ns.
WINDOW = 2.0          # about eight cycles
STOP = BAND_STEP + SETTLE + WINDOW
EDGE = 0.1            # source edges
STEP = 3e-12          # fixed, as the osc bench: the trapezoidal frequency error goes as -1.2 MHz/ps^2
TRTOL = 30

KICK_BAND = 8         # every kick fires in the middle band, as the logic does (R4-1, R5-4)
WINDOW_MARGIN = 0.3   # control window is 0.3 V to vdd - 0.3 V
SWING = 0.8           # a live tap swings over this share of the supply
LAG = (30.0, 60.0)    # p1 follows p0 by about 45 degrees in the intended sense
TAPS = 4
CELLS = ("tap_buf", "kick")
RING_CELLS = 16
SUPPLY = [f"i(v.xring.xcell{cell}.vsupply)" for cell in range(RING_CELLS)]


def cell_includes(netlist):
    """Tap buffers and kick stay schematics; the drawn cell comes from signoff alone."""
    text = netlist.read_text().lower()
    if ".subckt rtwo_cell " not in text:
        raise RuntimeError(f"{netlist}: no rtwo_cell subcircuit")
    return "\n".join(f".include {ROOT / 'spice' / (cell + '.sp')}" for cell in CELLS
                     if f".subckt {cell} " not in text)


def sensed(netlist, folder):
    """The drawn cell renamed and wrapped with a 0 V source in its vdd, so that each cell's supply
    current is read apart from the tap buffers and the kick (R6-8)."""
    text = netlist.read_text()
    found = re.search(r"^\.subckt\s+rtwo_cell\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise RuntimeError(f"{netlist}: no rtwo_cell subcircuit")
    ports = found.group(1).split()
    if "vdd" not in ports:
        raise RuntimeError(f"{netlist}: rtwo_cell has no vdd port")
    text = text[:found.start()] + ".subckt rtwo_cell_drawn " + " ".join(ports) + text[found.end():]
    text = re.sub(r"^\.ends\s+rtwo_cell\s*$", ".ends rtwo_cell_drawn", text, flags=re.IGNORECASE | re.MULTILINE)
    inner = " ".join("supply" if port == "vdd" else port for port in ports)
    path = folder / "rtwo_cell_sensed.spice"
    path.write_text(f"""{text}
.subckt rtwo_cell {' '.join(ports)}
vsupply vdd supply 0
xdrawn {inner} rtwo_cell_drawn
.ends rtwo_cell
""")
    return path


def deck(name, band, vctrl, env, vdd):
    header, netlist, folder = env
    # From 0.3 V at the start the extracted cell at ff collapses the time step at once (0.4 ps).
    waves = {"vctrl": [(0.0, vdd / 2), (VCTRL_MOVE, vctrl)],
             "hold": [(0.0, vdd), (HOLD_END, 0)],
             "kick": [(0.0, 0), (HOLD_END, vdd)],
             "long": [(0.0, 0)]}
    for bit in range(4):
        waves[f"b{bit}"] = [(0.0, vdd * ((KICK_BAND >> bit) & 1)), (BAND_STEP, vdd * ((band >> bit) & 1))]
    controls = "\n".join(spice_io.driven(control, points, EDGE) for control, points in waves.items())
    loads = "\n".join(f"cload{k} p{k} 0 17.1f  ; spine buffer input, as the osc bench" for k in range(8))
    data = folder / f"{name}.dat"
    vectors = " ".join([f"v(p{k})" for k in range(TAPS)] + SUPPLY)
    text = f"""* core {name}
.include {header}
.include {sensed(netlist, folder)}
{cell_includes(netlist)}
.include {ROOT / 'spice' / 'line.sp'}
.include {ROOT / 'spice' / 'ring.sp'}
* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
{controls}
* RING AND LOADS
xring p0 p1 p2 p3 p4 p5 p6 p7 vctrl b0 b1 b2 b3 hold kick long vdd 0 ring
{loads}
{transient(vectors, data, STOP, step=STEP, trtol=TRTOL)}"""
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path, data


def read_case(data, vdd, start, stop):
    """(frequency in Hz, p1's lag in degrees, least tap swing in V) over start to stop (s).

    Every tap must swing fully and p1 follow p0 by about 45 degrees, or the ring is not in the
    intended mode and its frequency is not the band's.
    """
    wave = spice_io.read_wrdata(data)
    missing = [f"v(p{k})" for k in range(TAPS) if f"v(p{k})" not in wave]
    if "time" not in wave or missing:
        raise RuntimeError(f"{data}: no {', '.join(missing or ['time'])}")
    t = wave["time"]
    # the last sample may round below the stop time
    if t[-1] < stop * (1 - 1e-6):
        raise RuntimeError(f"{data}: ends at {t[-1] * 1e9:.3f} ns, before the window's end at {stop * 1e9:.3f} ns")
    stop = min(stop, t[-1])
    swings = [measure.swing(t, wave[f"v(p{k})"], start, stop) for k in range(TAPS)]
    if min(swings) < SWING * vdd:
        dead = [k for k in range(TAPS) if swings[k] < SWING * vdd]
        raise RuntimeError(f"{data}: tap {', '.join(map(str, dead))} swings under {SWING * vdd:.3f} V")
    inside = (t >= start) & (t <= stop)
    try:
        lag = measure.tap_lag_deg(t, wave["v(p0)"], wave["v(p1)"], vdd / 2, start, stop)
        frequency = measure.frequency(t[inside], wave["v(p0)"][inside], vdd / 2)
    except ValueError as error:
        raise RuntimeError(f"{data}: {error}") from None
    if not LAG[0] < lag < LAG[1]:
        raise RuntimeError(f"{data}: p1 follows p0 by {lag:.0f} degrees, not about 45 (sense or mode wrong)")
    return frequency, lag, min(swings)


def read_supply(data, start, stop):
    """Each cell's mean supply current (A) over start to stop (s)."""
    wave = spice_io.read_wrdata(data)
    missing = [name for name in ["time"] + SUPPLY if name not in wave]
    if missing:
        raise RuntimeError(f"{data}: no {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    t = wave["time"]
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise RuntimeError(f"{data}: fewer than three points from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    t = t[inside]
    currents = np.array([np.trapezoid(wave[name][inside], t) / (t[-1] - t[0]) for name in SUPPLY])
    if np.any(currents <= 0):
        cell = int(np.argmin(currents))
        raise RuntimeError(f"{data}: cell {cell} draws {currents[cell] * 1e3:.3f} mA from vdd, not a running cell")
    return currents


def supply_figures(highest, lowest):
    """Each case's mean supply current a cell, and the largest of any one cell (A). Each inverter's
    supply wires carry about half of a cell's."""
    return {"cell_supply_highest_ma": float(np.mean(highest)), "cell_supply_lowest_ma": float(np.mean(lowest)),
            "cell_supply_max_ma": float(max(np.max(highest), np.max(lowest)))}


def write_cycles(path, data, vdd):
    """Each p0 cycle's frequency from the band step on, for the settling."""
    wave = spice_io.read_wrdata(data)
    edges = measure.crossings(wave["time"], wave["v(p0)"], vdd / 2)
    edges = edges[edges >= BAND_STEP * 1e-9]
    with open(path, "w") as table:
        table.write("t_ns f_mhz\n")
        for begin, end in zip(edges[:-1], edges[1:]):
            table.write(f"{(begin + end) / 2 * 1e9:.4f} {1e-6 / (end - begin):.2f}\n")


def simulate(name, band, vctrl, env, vdd):
    folder = env[2]
    path, data = deck(name, band, vctrl, env, vdd)
    started = time.time()
    log = ngspice.run(path, folder)
    start, stop = (BAND_STEP + SETTLE) * 1e-9, STOP * 1e-9
    frequency, lag, swing = read_case(data, vdd, start, stop)
    # the window's last half against the whole: a settling check
    late, _, _ = read_case(data, vdd, (start + stop) / 2, stop)
    supply = read_supply(data, start, stop)
    write_cycles(folder / f"{name}_cycles.txt", data, vdd)
    cpu = [line.strip() for line in log.splitlines() if "Total analysis time" in line]
    with open(folder / "progress.txt", "a") as handle:
        handle.write(f"{name}: band {band}, vctrl {vctrl:.3f} V, {frequency / 1e6:.1f} MHz "
                     f"({late / 1e6:.1f} over the last half), p1 lag {lag:.1f} degrees, least swing {swing:.3f} V, "
                     f"supply {supply.mean() * 1e3:.3f} mA a cell ({supply.min() * 1e3:.3f} to "
                     f"{supply.max() * 1e3:.3f}); {time.time() - started:.0f} s wall; {'; '.join(cpu)}\n")
    return frequency, late, supply


def main():
    env = ngspice.signoff_environment()
    vdd = ngspice.corner_parameter("vdd")
    (env[2] / "progress.txt").write_text("")
    # band 0 at the window's top, band 15 at its bottom
    cases = {"highest": (0, vdd - WINDOW_MARGIN), "lowest": (15, WINDOW_MARGIN)}
    with ThreadPoolExecutor(2) as pool:
        jobs = {name: pool.submit(simulate, f"band{band}_{name}", band, vctrl, env, vdd)
                for name, (band, vctrl) in cases.items()}
        results = {name: job.result() for name, job in jobs.items()}
    highest, lowest = results["highest"][0], results["lowest"][0]
    margin = measure.coverage_margin(highest, lowest)
    print(f"f_highest_mhz = {highest / 1e6:.6g}")
    print(f"f_lowest_mhz = {lowest / 1e6:.6g}")
    print(f"settling_highest_mhz = {(results['highest'][1] - highest) / 1e6:.4g}")
    print(f"settling_lowest_mhz = {(results['lowest'][1] - lowest) / 1e6:.4g}")
    print(f"coverage_margin_mhz = {margin / 1e6:.6g}")
    for name, value in supply_figures(results["highest"][2], results["lowest"][2]).items():
        print(f"{name} = {value * 1e3:.4g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
