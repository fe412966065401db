import os
import re
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from eisrot import loop, measure, ngspice, spice_io, spur

ROOT = Path(os.getcwd())
EDGE = 100e-12
NOMINAL_CODE = 8
FIGURE = re.compile(r"^FIGURE (\w+) (\S+)\s*$", re.MULTILINE)
SLOTS = threading.Semaphore(2)  # two ngspice runs at once

# Force codes f1 f0 and the share of the supply that each holds.
FORCE_LEVELS = {(0, 1): 0.375, (1, 0): 0.5, (1, 1): 0.625}


def header(title):
    netlist_header, netlist, _ = ngspice.signoff_environment()
    return [f"{title}\n", f".include {netlist_header}\n", f".include {netlist}\n"]


def driven(name, points):
    """A logic line from a 50 ohm source: (time, level 0 or 1) pairs, 100 ps edges."""
    wave = []
    level = points[0][1]
    wave.append(f"0 {{{level}*vdd}}")
    for at, new in points[1:]:
        wave.append(f"{at:.9g} {{{level}*vdd}} {at + EDGE:.9g} {{{new}*vdd}}")
        level = new
    return f"v{name} {name}_source 0 pwl({' '.join(wave)})\nr{name} {name}_source {name} 50\n"


def trim_lines(code):
    return "".join(driven(f"t{bit}", [(0, (code >> bit) & 1)]) for bit in range(5))


def pump_core(code, f1, f0):
    """Bias, pfd and pump with the controls; the bench adds what drives vctrl and vc1."""
    lines = ["vdd vdd 0 {vdd}\n", "vlogic vlogic 0 {vdd}\n"]
    lines.append(driven("bias_en", [(0, 1)]))
    lines.append(trim_lines(code))
    lines.append(driven("f1", f1))
    lines.append(driven("f0", f0))
    lines.append("xbias bias_en iref_out vbn vbp vdd 0 bias\n")
    lines.append("viref iref_out iref 0\n")
    lines.append("xpfd ref fb pfd_en up upb dn dnb win vlogic 0 pfd\n")
    lines.append("cwin win 0 5f  ; logic input, estimated\n")
    lines.append("xcp up upb dn dnb t0 t1 t2 t3 t4 f0 f1 iref vctrl vc1 vbn vbp vdd 0 cp\n")
    return lines


# CURRENTS

def current_deck(folder, code, levels, vdd):
    """Up, then down, held by the pfd while a source walks vctrl through the levels."""
    dwell = 150e-9
    lines = header(f"pump currents, code {code}")
    lines += pump_core(code, [(0, 0)], [(0, 0)])
    up_end = 20e-9 + dwell * len(levels)
    start_down = up_end + 30e-9
    # ref rises once: up stays high. pfd_en low clears it, then fb rises once: down stays high.
    # pfd_en starts low, so the flip-flops leave the operating point cleared.
    lines.append(driven("ref", [(0, 0), (8e-9, 1)]))
    lines.append(driven("fb", [(0, 0), (start_down - 10e-9, 1)]))
    lines.append(driven("pfd_en", [(0, 0), (3e-9, 1), (up_end, 0), (up_end + 10e-9, 1)]))
    times, windows = [], []
    for phase, begin in (("up", 20e-9), ("dn", start_down)):
        for index, level in enumerate(levels):
            t0 = begin + index * dwell
            times.append((t0, level))
            windows.append((phase, index, t0 + dwell - 50e-9, t0 + dwell - 5e-9))
    wave = [f"0 {levels[0]:.4f}"]
    for t0, level in times:
        wave.append(f"{t0:.6g} {wave[-1].split()[-1]} {t0 + 5e-9:.6g} {level:.4f}")
    # The sources stand in for the filter: vctrl is held at each level and vc1 follows it, so
    # the current into vctrl is the pump's alone.
    lines.append(f"vvctrl vctrl 0 pwl({' '.join(wave)})\n")
    lines.append(f"vvc1 vc1 0 pwl({' '.join(wave)})\n")
    stop = start_down + dwell * len(levels)
    lines.append(".option method=trap\n")
    lines.append(f".tran 20p {stop:.6g} 0 200p\n")
    lines.append(".control\nset num_threads=1\nrun\n")
    for phase, index, begin, end in windows:
        name = f"{phase}_{index}"
        lines.append(f"meas tran {name} avg i(vvctrl) from={begin:.6g} to={end:.6g}\n")
        lines.append(f"meas tran leak_{name} avg i(vvc1) from={begin:.6g} to={end:.6g}\n")
        lines.append(f'echo "FIGURE {name} $&{name}"\necho "FIGURE leak_{name} $&leak_{name}"\n')
    lines.append(f"meas tran iref_avg avg i(viref) from={windows[0][2]:.6g} to={windows[0][3]:.6g}\n")
    lines.append('echo "FIGURE iref $&iref_avg"\n')
    lines.append(".endc\n.end\n")
    path = Path(folder) / f"pump_currents_{code}.sp"
    path.write_text("".join(lines))
    return path


# STATIC PHASE ERROR

def offset_deck(folder, delays):
    """Average pump current in lock-like cycles for two fb delays; it is zero at the static error."""
    period = 8e-9
    lines = header("pump static phase error")
    lines += pump_core(NOMINAL_CODE, [(0, 0)], [(0, 0)])
    lines.append(".param fb_delay=0\n")
    lines.append(f"vref ref_source 0 pulse(0 {{vdd}} {2e-9 - EDGE / 2:.6g} {EDGE:.6g} {EDGE:.6g} "
                 f"{period / 2 - EDGE:.6g} {period:.6g})\nrref ref_source ref 50\n")
    lines.append(f"vfb fb_source 0 pulse(0 {{vdd}} {{{2e-9 - EDGE / 2:.6g}+fb_delay}} {EDGE:.6g} {EDGE:.6g} "
                 f"{period / 2 - EDGE:.6g} {period:.6g})\nrfb fb_source fb 100  ; divider output\n")
    lines.append(driven("pfd_en", [(0, 0), (1e-9, 1)]))
    # vctrl and vc1 held at mid-supply; the current into both is the net charge per cycle
    lines.append("vvctrl vctrl 0 {vdd/2}\nvvc1 vc1 0 {vdd/2}\n")
    lines.append(".option method=trap\n")
    lines.append(".control\nset num_threads=1\n")
    for index, delay in enumerate(delays):
        lines.append(f"alterparam fb_delay={delay:.6g}\nreset\n")
        lines.append("tran 5p 120n 0 50p\n")
        lines.append(f"meas tran net_{index} avg i(vvctrl) from=40n to=120n\n")
        lines.append(f"meas tran leak_{index} avg i(vvc1) from=40n to=120n\n")
        lines.append(f'echo "FIGURE net_{index} $&net_{index}"\necho "FIGURE leak_{index} $&leak_{index}"\n')
    lines.append(".endc\n.end\n")
    path = Path(folder) / "pump_offset.sp"
    path.write_text("".join(lines))
    return path


# FORCE SETTLING

def force_deck(folder):
    """Force steps 01 -> 11 -> 01 -> 10, then the loop; vctrl and vc1 carry the real filter."""
    steps = [(0, (0, 1)), (400e-9, (1, 1)), (800e-9, (0, 1)), (1200e-9, (1, 0)), (1400e-9, (0, 0))]
    stop = 1600e-9
    lines = header("pump force settling")
    lines += pump_core(NOMINAL_CODE, [(at, code[0]) for at, code in steps],
                       [(at, code[1]) for at, code in steps])
    lines.append(driven("ref", [(0, 0)]))
    lines.append(driven("fb", [(0, 0)]))
    lines.append(driven("pfd_en", [(0, 0)]))
    lines.append("xlpf vctrl vc1 0 lpf\n")
    # The ring's varactors and vctrl wire are not built yet: 3.6 pF of cap_cmim stands in for them.
    lines.append("xcring vctrl 0 cap_cmim w=49u l=49u\n")
    lines.append(".option method=trap\n")
    lines.append(f".tran 50p {stop:.6g} 0 500p\n")
    lines.append(".control\nset num_threads=1\nrun\n")
    for number, (at, code) in enumerate(steps[1:4], start=1):
        settled = steps[number + 1][0] - 10e-9
        lines.append(f"meas tran early_{number} find v(vctrl) at={at + EDGE / 2 + 76e-9:.6g}\n")
        lines.append(f"meas tran late_{number} find v(vctrl) at={settled:.6g}\n")
        lines.append(f"meas tran early_c1_{number} find v(vc1) at={at + EDGE / 2 + 76e-9:.6g}\n")
        for name in (f"early_{number}", f"late_{number}", f"early_c1_{number}"):
            lines.append(f'echo "FIGURE {name} $&{name}"\n')
    lines.append("meas tran supply_forced avg i(vdd) from=300n to=390n\n")
    lines.append("meas tran supply_loop avg i(vdd) from=1500n to=1590n\n")
    lines.append("meas tran iref_avg avg i(viref) from=1500n to=1590n\n")
    for name in ("supply_forced", "supply_loop"):
        lines.append(f'echo "FIGURE {name} $&{name}"\n')
    lines.append('echo "FIGURE iref $&iref_avg"\n')
    lines.append(".endc\n.end\n")
    path = Path(folder) / "pump_force.sp"
    path.write_text("".join(lines))
    return path, steps


# BIAS START-UP

def startup_deck(folder, ramp):
    """Supply ramp with the bias enabled from the start, then disabled; the pump is its load."""
    off_at = ramp + 1.5e-6
    stop = off_at + 1e-6
    lines = header(f"bias start-up, {ramp:g} s ramp")
    lines.append(f"vdd vdd 0 pwl(0 0 {ramp:.6g} {{vdd}})\n")
    # en follows the supply through 50 ohm, then falls
    lines.append(f"vbias_en bias_en_source 0 pwl(0 0 {ramp:.9g} {{vdd}} {off_at:.9g} {{vdd}} "
                 f"{off_at + EDGE:.9g} 0)\nrbias_en bias_en_source bias_en 50\n")
    lines.append("xbias bias_en iref_out vbn vbp vdd 0 bias\n")
    lines.append("viref iref_out iref 0\n")
    for name in ("up", "dn", "f0", "f1", "t0", "t1", "t2", "t4"):
        lines.append(f"r{name} {name} 0 50\n")
    for name in ("upb", "dnb", "t3"):
        lines.append(f"r{name} vdd {name} 50\n")
    lines.append("xcp up upb dn dnb t0 t1 t2 t3 t4 f0 f1 iref vctrl vc1 vbn vbp vdd 0 cp\n")
    lines.append("xlpf vctrl vc1 0 lpf\n")
    lines.append("xcring vctrl 0 cap_cmim w=49u l=49u  ; ring load, estimated\n")
    lines.append(".option method=gear\n")
    # A step of ramp/500 stalls at ff near 0.45 V of supply; ramp/1000 runs.
    lines.append(f".tran {ramp / 2000:.3g} {stop:.6g} 0 {max(ramp / 1000, 1e-9):.3g}\n")
    lines.append(".control\nset num_threads=1\nrun\n")
    lines.append(f"meas tran iref_end find i(viref) at={off_at - 10e-9:.6g}\n")
    lines.append("let half = iref_end/2\n")
    lines.append("meas tran iref_half when i(viref)=half rise=1\n")
    lines.append(f"meas tran iref_off find i(viref) at={stop:.6g}\n")
    lines.append(f"meas tran supply_off find i(vdd) at={stop:.6g}\n")
    for name in ("iref_end", "iref_half", "iref_off", "supply_off"):
        lines.append(f'echo "FIGURE {name} $&{name}"\n')
    lines.append(".endc\n.end\n")
    path = Path(folder) / f"bias_startup_{ramp:g}.sp".replace("-", "m")
    path.write_text("".join(lines))
    return path


# RING (times in ns)
TARGET = 4.0e9
RING_CELLS = ("rtwo_cell", "tap_buf", "kick")
FIRST_BAND = {"tt": 7, "ss": 6, "ff": 9}  # last found; the search moves on from there
HOLD_END = 0.5        # hold falls and kick rises on one edge
START = 3.0           # the kicked ring rotates steadily by then
SEGMENT = 1.5         # one band code in the search
SETTLE = 0.5          # after a band switch, before the frequency window
RING_STEP = 3e-12     # fixed step, as the oscillator bench: the trapezoidal frequency error must not wander
# A branch of the varactor bias settles with about 4 ns: the ramp runs 12 ns before the
# lower gain point, so that the current and the bias lag are near their steady state there.
RAMP_LEAD = 12.0
RAMP_RATE = 0.02      # V/ns
GAIN_HALF = 0.05      # gain between mid-supply -+ 50 mV
GAIN_WINDOW = 2.0     # frequency window centred where the ramp passes a gain point


def ring_deck(folder, name, vdd, vctrl, codes, stop):
    """The ring started by hold and kick, vctrl straight from a source; codes as (ns, code) pairs."""
    netlist_text = ngspice.signoff_environment()[1].read_text().lower()
    missing = [cell for cell in RING_CELLS if f".subckt {cell} " not in netlist_text]
    if missing:
        raise RuntimeError(f"the cell netlist lacks {', '.join(missing)}: list them in the bench's cells")
    lines = header(f"ring {name}")
    lines.append(f".include {ROOT / 'spice' / 'line.sp'}\n.include {ROOT / 'spice' / 'ring.sp'}\n")
    lines.append("vdd vdd 0 {vdd}\n")
    for bit in range(4):
        lines.append(driven(f"b{bit}", [(at * 1e-9, (code >> bit) & 1) for at, code in codes]))
    lines.append(driven("hold", [(0, 1), (HOLD_END * 1e-9, 0)]))
    lines.append(driven("kick", [(0, 0), (HOLD_END * 1e-9, 1)]))
    lines.append(driven("long", [(0, 0)]))
    wave = " ".join(f"{at:.6g}n {level:.6f}" for at, level in vctrl)
    # nothing between the source and vctrl: its current is the ring's
    lines.append(f"vvctrl vctrl 0 pwl({wave})\n")
    lines.append("xring p0 p1 p2 p3 p4 p5 p6 p7 vctrl b0 b1 b2 b3 hold kick long vdd 0 ring\n")
    for k in range(8):
        lines.append(f"cload{k} p{k} 0 10f  ; spine buffer or divider input, as the oscillator bench\n")
    data = Path(folder) / f"{name}.dat"
    lines.append(".option method=trap klu\n")
    lines.append(".save v(p0) v(p1) v(vctrl) i(vvctrl)\n")
    lines.append(f".tran {RING_STEP * 1e12:g}p {stop:.6g}n 0 {RING_STEP * 1e12:g}p\n")
    lines.append(".control\nset num_threads=1\nrun\nset wr_singlescale\nset wr_vecnames\n")
    lines.append(f"wrdata {data} v(p0) v(p1) v(vctrl) i(vvctrl)\n.endc\n.end\n")
    path = Path(folder) / f"{name}.sp"
    path.write_text("".join(lines))
    return path, data


def ring_wave(path, data, folder):
    simulate(path, folder)
    wave = spice_io.read_wrdata(data)
    # a breakpoint can print one time twice
    keep = np.concatenate(([True], np.diff(wave["time"]) > 0))
    return {name: values[keep] for name, values in wave.items()}


def window_edges(wave, vdd, start, stop):
    edges = measure.crossings(wave["time"], wave["v(p0)"], vdd / 2)
    return edges[(edges >= start) & (edges <= stop)]


def sense_check(name, wave, vdd, start, stop):
    """p1 must follow p0 by about 45 degrees: the intended sense and mode."""
    t = wave["time"]
    edges0 = window_edges(wave, vdd, start, stop)
    edges1 = measure.crossings(t, wave["v(p1)"], vdd / 2)
    lags = []
    for a, b in zip(edges0[:-1], edges0[1:]):
        after = edges1[(edges1 > a) & (edges1 <= b)]
        if after.size:
            lags.append((after[0] - a) / (b - a) * 360)
    if not lags or not 30 < np.mean(lags) < 60:
        found = f"{np.mean(lags):.0f} degrees" if lags else "no p1 edge"
        raise RuntimeError(f"{name}: p1 follows p0 by {found}, not about 45 (sense or mode wrong)")


def band_frequencies(folder, vdd, codes, number):
    """Frequency at mid-supply of each code, one segment each after the start."""
    times = [0.0] + [START + index * SEGMENT for index in range(1, len(codes))]
    stop = START + len(codes) * SEGMENT
    name = f"ring_bands_{number}"
    path, data = ring_deck(folder, name, vdd, [(0, vdd / 2)], list(zip(times, codes)), stop)
    wave = ring_wave(path, data, folder)
    frequencies = {}
    for index, code in enumerate(codes):
        end = (START + (index + 1) * SEGMENT) * 1e-9
        begin = end - (SEGMENT - SETTLE) * 1e-9
        inside = (wave["time"] >= begin) & (wave["time"] <= end)
        frequencies[code] = measure.frequency(wave["time"][inside], wave["v(p0)"][inside], vdd / 2)
        sense_check(f"{name} code {code}", wave, vdd, begin, end)
    return frequencies


def lock_band(folder, vdd, corner):
    """The code whose frequency at mid-supply lies nearest the target.

    A neighbour not run is taken one step on from the last; it is run only when that guess comes
    within a quarter step of the best code's distance from the target.
    """
    first = FIRST_BAND.get(corner, 7)
    measured = {}
    codes = [first - 1, first, first + 1]
    for number in range(4):
        measured.update(band_frequencies(folder, vdd, [code for code in codes if 0 <= code <= 15], number))
        best = min(measured, key=lambda code: abs(measured[code] - TARGET))
        distance = abs(measured[best] - TARGET)
        unseen = [code for code in (best - 1, best + 1) if 0 <= code <= 15 and code not in measured]
        if not unseen:
            return best, measured
        code = unseen[0]
        seen = 2 * best - code
        step = measured[best] - measured[seen]
        guess = measured[best] + step
        if abs(guess - TARGET) > distance + abs(step) / 4:
            return best, measured
        # a close call runs the neighbour alone; a target beyond it runs three more codes
        direction = code - best
        codes = [code] if abs(guess - TARGET) >= distance else [code + k * direction for k in range(3)]
    raise RuntimeError(f"no band found near {TARGET / 1e9:g} GHz in four searches: {measured}")


# VCTRL CAPACITANCE AND GAIN

def ramp_deck(folder, vdd, band, sign):
    """vctrl ramps through mid-supply from the start, up for sign +1 and down for -1."""
    _, _, stop = gain_points()
    start_level = vdd / 2 - sign * (GAIN_HALF + RAMP_LEAD * RAMP_RATE)
    points = [(0, start_level), (stop, start_level + sign * RAMP_RATE * stop)]
    name = "ring_ramp_" + ("up" if sign > 0 else "down")
    return ring_deck(folder, name, vdd, points, [(0, band)], stop) + (name,)


def gain_points():
    """Times (ns) where the ramp passes mid-supply -+ GAIN_HALF, and the end of the run."""
    first = RAMP_LEAD
    second = first + 2 * GAIN_HALF / RAMP_RATE
    return first, second, second + GAIN_WINDOW / 2


def ramp_figures(wave, vdd, name):
    """(C2 in F, mean current in A, ramp rate in V/s, ((v, f), (v, f)) at the gain points)."""
    t, vctrl = wave["time"], wave["v(vctrl)"]
    first, second, _ = gain_points()
    points = []
    for centre in (first, second):
        begin, end = (centre - GAIN_WINDOW / 2) * 1e-9, (centre + GAIN_WINDOW / 2) * 1e-9
        inside = (t >= begin) & (t <= end)
        frequency = measure.frequency(t[inside], wave["v(p0)"][inside], vdd / 2)
        edges = window_edges(wave, vdd, begin, end)
        points.append((float(np.interp((edges[0] + edges[-1]) / 2, t, vctrl)), frequency))
        sense_check(name, wave, vdd, begin, end)
    # mean current into vctrl over whole oscillator cycles between the gain points
    edges = window_edges(wave, vdd, first * 1e-9, second * 1e-9)
    if edges.size < 10:
        raise RuntimeError(f"{name}: {edges.size} cycles between the gain points")
    grid = np.concatenate(([edges[0]], t[(t > edges[0]) & (t < edges[-1])], [edges[-1]]))
    current = -np.interp(grid, t, wave["i(vvctrl)"])
    mean = np.sum((current[1:] + current[:-1]) / 2 * np.diff(grid)) / (edges[-1] - edges[0])
    rate = (np.interp(edges[-1], t, vctrl) - np.interp(edges[0], t, vctrl)) / (edges[-1] - edges[0])
    return mean / rate, mean, rate, points


def ring_figures(folder, vdd, corner):
    """Lock band, band frequencies, C2 (up, down), common current, Kvco, frequency at mid-supply."""
    band, table = lock_band(folder, vdd, corner)
    with ThreadPoolExecutor(max_workers=2) as pool:
        decks = [ramp_deck(folder, vdd, band, sign) for sign in (1, -1)]
        waves = list(pool.map(lambda deck: ring_wave(deck[0], deck[1], folder), decks))
    found = [ramp_figures(wave, vdd, deck[2]) for wave, deck in zip(waves, decks)]
    c2_pair = (found[0][0], found[1][0])
    # leakage and the ring's start-up drift flow the same way in both ramps
    common = (found[0][1] + found[1][1]) / 2
    gains, middles = [], []
    for _, _, _, ((v_low, f_low), (v_high, f_high)) in found:
        gains.append((f_high - f_low) / (v_high - v_low))
        middles.append(f_low + (vdd / 2 - v_low) * gains[-1])
    return band, table, c2_pair, common, float(np.mean(gains)), float(np.mean(middles))


# REFERENCE SPUR

F_REF = 125e6
SPUR_CYCLES = 14      # 6 to settle through R and C2, the last 8 measured
SPUR_WINDOW = 8
PERIODIC = 0.05       # largest change of the ripple between the window's halves
SPUR_RUNS = 4
# At reltol 1e-4 the net charge per cycle still scatters by about 0.5 fC from run to run, some
# 0.2 ps of fb offset; within 0.25 ps of the zero the ripple moves by a few percent.
SPUR_TOLERANCE = 0.25e-12
C1_PLAN = 100e-12     # turns the drift into a current for the held pump's slope


def spur_deck(folder, c2, delay, number, vdd):
    """pfd, pump and filter, with vctrl's measured capacitance; ref and fb at 125 MHz."""
    period = 1 / F_REF
    stop = 2e-9 + SPUR_CYCLES * period
    lines = header("reference spur")
    lines += pump_core(NOMINAL_CODE, [(0, 0)], [(0, 0)])
    for name, lag in (("ref", 0.0), ("fb", delay)):
        lines.append(f"v{name} {name}_source 0 pulse(0 {{vdd}} {2e-9 - EDGE / 2 + lag:.6g} {EDGE:.6g} "
                     f"{EDGE:.6g} {period / 2 - EDGE:.6g} {period:.6g})\nr{name} {name}_source {name} 50\n")
    lines.append(driven("pfd_en", [(0, 0), (1e-9, 1)]))
    lines.append("xlpf vctrl vc1 0 lpf\n")
    # C2 stands in for the ring: the kit's area and edge capacitance at this corner give its side
    lines.append(f".param c2_side='1e-6*(sqrt(2.56e-32 + 4*cap_carea*{c2:.6g}) - 1.6e-16)/(2*cap_carea)'\n")
    lines.append("xc2 vctrl 0 cap_cmim w={c2_side} l={c2_side}  ; the ring's vctrl capacitance, measured\n")
    lines.append(f".ic v(vctrl)={vdd / 2:.6g} v(vc1)={vdd / 2:.6g}\n")
    data = Path(folder) / f"spur_{number}.dat"
    # The mean pump current is a small difference of two large charges: at the default reltol the
    # offset that nulls it moves by over a picosecond.
    lines.append(".option method=trap reltol=1e-4\n")
    lines.append(".save v(vctrl) v(vc1) v(ref) v(up)\n")
    lines.append(f".tran 5p {stop:.6g} 0 50p\n")
    lines.append(".control\nset num_threads=1\nrun\nset wr_singlescale\nset wr_vecnames\n")
    lines.append(f"wrdata {data} v(vctrl) v(vc1) v(ref) v(up)\n.endc\n.end\n")
    path = Path(folder) / f"spur_{number}.sp"
    path.write_text("".join(lines))
    return path, data


def spur_run(folder, c2, delay, number, vdd):
    """(ripple A1 in V, drift of vctrl in V per cycle, ref-to-up delay in s) at one fb offset."""
    path, data = spur_deck(folder, c2, delay, number, vdd)
    simulate(path, folder)
    wave = spice_io.read_wrdata(data)
    keep = np.concatenate(([True], np.diff(wave["time"]) > 0))
    t, vctrl = wave["time"][keep], wave["v(vctrl)"][keep]
    period = 1 / F_REF
    window_t, window_v = spur.last_cycles(t, vctrl, F_REF, SPUR_WINDOW)
    ripple = spur.fundamental(window_t, window_v, F_REF)
    ends = (t[-1] - SPUR_WINDOW / 2 * period, t[-1])
    halves = [spur.last_cycles(t, vctrl, F_REF, SPUR_WINDOW // 2, end) for end in ends]
    first, second = (spur.fundamental(*half, F_REF) for half in halves)
    if abs(first - second) > PERIODIC * ripple:
        raise RuntimeError(f"spur run {number}: ripple {first * 1e3:.4f} then {second * 1e3:.4f} mV, "
                           "not periodic")
    # cycle means of vctrl over the window, fitted by a line
    means = []
    for k in range(SPUR_WINDOW):
        inside = (window_t >= window_t[0] + k * period) & (window_t <= window_t[0] + (k + 1) * period)
        cycle_t, cycle_v = window_t[inside], window_v[inside]
        means.append(np.sum((cycle_v[1:] + cycle_v[:-1]) / 2 * np.diff(cycle_t)) / (cycle_t[-1] - cycle_t[0]))
    drift = np.polyfit(np.arange(SPUR_WINDOW), means, 1)[0]
    delays = measure.edge_delay(t, wave["v(ref)"][keep], wave["v(up)"][keep], vdd / 2)
    return ripple, drift, float(np.mean(delays[-SPUR_WINDOW:]))


def spur_figures(folder, c2, start, slope, vdd):
    """(fb offset, its error, runs, ripple A1, ref-to-up delay) with the pump's mean current at zero.

    The drift is read as an offset error through the held pump's slope and the plan's C1. The next
    offset comes from the secant through the last two runs, or from that slope when the secant
    strays more than a factor of 3 from it.
    """
    held = slope / (F_REF * (C1_PLAN + c2))
    runs = []
    delay = start
    for number in range(SPUR_RUNS):
        ripple, drift, pfd_delay = spur_run(folder, c2, delay, number, vdd)
        runs.append((delay, drift))
        error = drift / held
        if abs(error) <= SPUR_TOLERANCE:
            return delay, error, len(runs), ripple, pfd_delay
        rate = held
        if len(runs) > 1:
            (delay_a, drift_a), (delay_b, drift_b) = runs[-2:]
            secant = (drift_b - drift_a) / (delay_b - delay_a)
            if 1 / 3 < secant / held < 3:
                rate = secant
        delay -= drift / rate
    raise RuntimeError(f"spur: fb offset still {error * 1e12:.3f} ps from zero mean current "
                       f"after {SPUR_RUNS} runs")


# LOOP

N = 32
R_BUILT = 2.0e3
C1_BUILT = 100e-12
# divider bench's div_delay_ps at each corner; the divider is not simulated here
DIVIDER_DELAY = {"tt": 0.93e-9, "ss": 1.30e-9, "ff": 0.68e-9}
FC_TARGET = 4.0e6
ZERO_RATIO = 0.2
SIZED_UNITS = 24      # 2.0 mA, the plan's pump


def simulate(path, folder):
    with SLOTS:
        return ngspice.run(path, folder)


def figures(text, deck):
    found = {name: value for name, value in FIGURE.findall(text)}
    values = {}
    for name, value in found.items():
        try:
            values[name] = float(value)
        except ValueError:
            raise RuntimeError(f"{deck.name}: {name} was not measured ({value!r})") from None
    return values


def main():
    _, _, folder = ngspice.signoff_environment()
    vdd = ngspice.corner_parameter("vdd")
    levels = [0.3, 0.6, vdd - 0.3, 0.45, 0.75]
    decks = {
        "nominal": current_deck(folder, NOMINAL_CODE, levels, vdd),
        "lowest": current_deck(folder, 0, [0.6], vdd),
        "highest": current_deck(folder, 31, [0.6], vdd),
        "slow": startup_deck(folder, 100e-6),
        "fast": startup_deck(folder, 10e-9),
    }
    delays = (-30e-12, 30e-12)
    decks["offset"] = offset_deck(folder, delays)
    force, steps = force_deck(folder)
    decks["force"] = force
    corner = os.environ.get("SIGNOFF_CORNER", "")
    with ThreadPoolExecutor(max_workers=len(decks) + 1) as pool:
        ring = pool.submit(ring_figures, folder, vdd, corner)
        runs = {key: pool.submit(simulate, path, folder) for key, path in decks.items()}
        texts = {key: run.result() for key, run in runs.items()}
        band, band_table, c2_pair, common, kvco, f_mid = ring.result()
    results = {key: figures(texts[key], decks[key]) for key in decks}

    nominal = results["nominal"]
    up = [nominal[f"up_{index}"] for index in range(len(levels))]
    down = [-nominal[f"dn_{index}"] for index in range(len(levels))]
    mismatch = max(abs(a - b) / ((a + b) / 2) for a, b in zip(up, down)) * 100
    for index, label in enumerate(("0v3", "0v6", "top")):
        print(f"up_{label}_ma = {up[index] * 1e3:.4f}")
        print(f"down_{label}_ma = {down[index] * 1e3:.4f}")
    print(f"mismatch_pct = {mismatch:.3f}")
    for key, code in (("lowest", 0), ("highest", 31)):
        pair = (results[key]["up_0"], -results[key]["dn_0"])
        print(f"up_code{code}_ma = {pair[0] * 1e3:.4f}")
        print(f"down_code{code}_ma = {pair[1] * 1e3:.4f}")
        print(f"mismatch_code{code}_pct = {abs(pair[0] - pair[1]) / (sum(pair) / 2) * 100:.3f}")
    print(f"iref_ua = {nominal['iref'] * 1e6:.3f}")
    # leakage of the force switches into vc1 in loop mode, worst over the window
    leak = max(abs(value) for name, value in nominal.items() if name.startswith("leak_"))
    print(f"leak_vc1_na = {leak * 1e9:.3f}")

    # fb lag at which the net charge per cycle is zero
    offset = results["offset"]
    net = [offset[f"net_{index}"] + offset[f"leak_{index}"] for index in range(2)]
    if net[0] == net[1]:
        raise RuntimeError("static error: the net current does not move with the fb delay")
    zero = delays[0] - net[0] * (delays[1] - delays[0]) / (net[1] - net[0])
    print(f"static_offset_ps = {zero * 1e12:.2f}")
    print(f"static_error_ps = {abs(zero) * 1e12:.2f}")

    # vctrl 76 ns after each force step, against the value it settles to and the ladder's share
    force_figures = results["force"]
    settling, offset = [], []
    for number, (at, code) in enumerate(steps[1:4], start=1):
        settling.append(abs(force_figures[f"early_{number}"] - force_figures[f"late_{number}"]))
        offset.append(abs(force_figures[f"late_{number}"] - FORCE_LEVELS[code] * vdd))
    print(f"force_error_mv = {max(settling) * 1e3:.4f}")
    print(f"force_level_error_mv = {max(offset) * 1e3:.3f}")
    print(f"supply_loop_ma = {-force_figures['supply_loop'] * 1e3:.4f}")
    print(f"supply_forced_ma = {-force_figures['supply_forced'] * 1e3:.4f}")

    for key in ("slow", "fast"):
        start = results[key]
        print(f"bias_{key}_iref_ua = {start['iref_end'] * 1e6:.3f}")
        print(f"bias_{key}_half_us = {start['iref_half'] * 1e6:.4f}")
        print(f"bias_{key}_off_ua = {start['iref_off'] * 1e6:.4f}")
        print(f"supply_{key}_off_ua = {-start['supply_off'] * 1e6:.3f}")

    # VCTRL CAPACITANCE AND GAIN
    c2 = sum(c2_pair) / 2
    print(f"lock_band = {band}")
    for code, frequency in sorted(band_table.items()):
        print(f"band{code}_mid_ghz = {frequency / 1e9:.5f}")
    print(f"f_mid_ghz = {f_mid / 1e9:.5f}")
    print(f"vctrl_cap_pf = {c2 * 1e12:.4f}")
    print(f"vctrl_cap_up_pf = {c2_pair[0] * 1e12:.4f}")
    print(f"vctrl_cap_down_pf = {c2_pair[1] * 1e12:.4f}")
    print(f"vctrl_common_ua = {common * 1e6:.3f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.4g}")

    # REFERENCE SPUR
    slope = (net[1] - net[0]) / (delays[1] - delays[0])
    delay, error, count, ripple, pfd_delay = spur_figures(folder, c2, zero, slope, vdd)
    print(f"spur_offset_ps = {delay * 1e12:.3f}")
    print(f"spur_offset_error_ps = {error * 1e12:.4f}")
    print(f"spur_runs = {count}")
    print(f"spur_ripple_mv = {ripple * 1e3:.5f}")
    print(f"spur_dbc = {spur.sideband_dbc(kvco, ripple, F_REF):.2f}")

    # LOOP
    mid = vdd / 2
    order = np.argsort(levels)
    icp = (np.interp(mid, np.array(levels)[order], np.array(up)[order])
           + np.interp(mid, np.array(levels)[order], np.array(down)[order])) / 2
    if corner not in DIVIDER_DELAY:
        raise RuntimeError(f"no divider delay for corner {corner!r}")
    loop_delay = 1 / (2 * F_REF) + pfd_delay + DIVIDER_DELAY[corner]
    built = (R_BUILT, C1_BUILT, c2, icp, kvco, N, loop_delay)
    fc, margin = loop.crossover_margin(*built)
    f3db, peaking = loop.closed_loop_bandwidth(*built)
    print(f"icp_ma = {icp * 1e3:.4f}")
    print(f"pfd_delay_ps = {pfd_delay * 1e12:.1f}")
    print(f"loop_delay_ns = {loop_delay * 1e9:.3f}")
    print(f"loop_fc_mhz = {fc / 1e6:.4g}")
    print(f"loop_pm_deg = {margin:.4g}")
    print(f"loop_f3db_mhz = {f3db / 1e6:.4g}")
    print(f"loop_peaking_db = {peaking:.3g}")
    r, c1, icp_sized = loop.size_filter(kvco, c2, loop_delay, N, FC_TARGET, ZERO_RATIO, SIZED_UNITS)
    _, margin_sized = loop.crossover_margin(r, c1, c2, icp_sized, kvco, N, loop_delay)
    print(f"sized_r_kohm = {r / 1e3:.4g}")
    print(f"sized_c1_pf = {c1 * 1e12:.4g}")
    print(f"sized_icp_ma = {icp_sized * 1e3:.4g}")
    print(f"sized_pm_deg = {margin_sized:.4g}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
