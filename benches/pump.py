import json
import os
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import pump_blocks as blocks
from eisrot import loop, measure, ngspice, pump_measure, spice_io, spur

ROOT = Path(os.getcwd())
EDGE = 100e-12
NOMINAL_CODE = 16
SLOTS = threading.Semaphore(2)  # two ngspice runs at once


def simulate(path, folder):
    with SLOTS:
        return ngspice.run(path, folder)


def progress(folder, text):
    with open(Path(folder) / "progress.txt", "a") as stream:
        stream.write(f"{time.strftime('%H:%M:%S')} {text}\n")


# DECKS WRITTEN HERE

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


def transient(lines, folder, name, vectors, step, stop, largest, options):
    """Close a deck with a fixed save list and wrdata of those vectors; write it."""
    data = Path(folder) / f"{name}.dat"
    listed = " ".join(vectors)
    lines.append(f".option {options}\n.save {listed}\n")
    lines.append(f".tran {step:.6g} {stop:.6g} 0 {largest:.6g}\n")
    lines.append(".control\nset num_threads=1\nrun\nset wr_singlescale\nset wr_vecnames\n")
    lines.append(f"wrdata {data} {listed}\n.endc\n.end\n")
    path = Path(folder) / f"{name}.sp"
    path.write_text("".join(lines))
    return path, data


def wave_of(path, data, folder):
    simulate(path, folder)
    wave = spice_io.read_wrdata(data)
    # a breakpoint can print one time twice
    keep = np.concatenate(([True], np.diff(wave["time"]) > 0))
    return {name: values[keep] for name, values in wave.items()}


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
# first gain point, so that the current and the bias lag are near their steady state there.
RAMP_LEAD = 12.0
RAMP_RATE = 0.02      # V/ns
SPAN = 0.13           # lock span, mid-supply -+ 0.13 V
CENTRES = (-SPAN, 0.0, SPAN)
GAIN_HALF = 0.05      # gain and C2 between centre -+ 50 mV
GAIN_WINDOW = 2.0     # frequency window centred where the ramp passes a gain point
REACH = SPAN + GAIN_HALF


def ring_deck(folder, name, vctrl, codes, stop):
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
        lines.append(f"cload{k} p{k} 0 17.1f  ; spine buffer input, switched charge in the spine bench at tt (5f9ffd4)\n")
    return transient(lines, folder, name, ("v(p0)", "v(p1)", "v(vctrl)", "i(vvctrl)"),
                     RING_STEP, stop * 1e-9, RING_STEP, "method=trap klu")


def window_edges(wave, vdd, start, stop):
    edges = measure.crossings(wave["time"], wave["v(p0)"], vdd / 2)
    return edges[(edges >= start) & (edges <= stop)]


def sense_check(name, wave, vdd, start, stop):
    """p1 must follow p0 by about 45 degrees: the intended sense and mode."""
    try:
        lag = measure.tap_lag_deg(wave["time"], wave["v(p0)"], wave["v(p1)"], vdd / 2, start, stop)
    except ValueError:
        lag = None
    if lag is None or not 30 < lag < 60:
        found = f"{lag:.0f} degrees" if lag is not None else "no p1 edge"
        raise RuntimeError(f"{name}: p1 follows p0 by {found}, not about 45 (sense or mode wrong)")

def band_frequencies(folder, vdd, codes, number):
    """Frequency at mid-supply of each code, one segment each after the start."""
    times = [0.0] + [START + index * SEGMENT for index in range(1, len(codes))]
    stop = START + len(codes) * SEGMENT
    name = f"ring_bands_{number}"
    wave = wave_of(*ring_deck(folder, name, [(0, vdd / 2)], list(zip(times, codes)), stop), folder)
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
        progress(folder, f"band search {number}: codes {codes}")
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

def gain_times(sign):
    """{(centre, side): time in ns} where the ramp passes centre + side * GAIN_HALF; the run's end."""
    times = {}
    for centre in CENTRES:
        for side in (-1, 1):
            offset = centre + side * GAIN_HALF
            times[(centre, side)] = RAMP_LEAD + (REACH + sign * offset) / RAMP_RATE
    return times, max(times.values()) + GAIN_WINDOW / 2


def ramp_deck(folder, vdd, band, sign):
    """vctrl ramps across the lock span from the start, up for sign +1 and down for -1."""
    _, stop = gain_times(sign)
    start_level = vdd / 2 - sign * (REACH + RAMP_LEAD * RAMP_RATE)
    points = [(0, start_level), (stop, start_level + sign * RAMP_RATE * stop)]
    name = "ring_ramp_" + ("up" if sign > 0 else "down")
    return ring_deck(folder, name, points, [(0, band)], stop) + (name,)


def ramp_figures(wave, vdd, name, sign):
    """Per centre: (C2 in F, mean current in A, Kvco in Hz/V); and every (vctrl, frequency) point."""
    t, vctrl = wave["time"], wave["v(vctrl)"]
    times, _ = gain_times(sign)
    points = {}
    for key, centre_time in times.items():
        begin, end = (centre_time - GAIN_WINDOW / 2) * 1e-9, (centre_time + GAIN_WINDOW / 2) * 1e-9
        inside = (t >= begin) & (t <= end)
        frequency = measure.frequency(t[inside], wave["v(p0)"][inside], vdd / 2)
        edges = window_edges(wave, vdd, begin, end)
        points[key] = (float(np.interp((edges[0] + edges[-1]) / 2, t, vctrl)), frequency)
        sense_check(name, wave, vdd, begin, end)
    found = {}
    for centre in CENTRES:
        low, high = points[(centre, -1)], points[(centre, 1)]
        # mean current into vctrl over whole oscillator cycles between the centre's gain points
        first, second = sorted((times[(centre, -1)], times[(centre, 1)]))
        edges = window_edges(wave, vdd, first * 1e-9, second * 1e-9)
        if edges.size < 10:
            raise RuntimeError(f"{name}: {edges.size} cycles between the gain points at {centre:+.2f} V")
        current = -wave["i(vvctrl)"]
        c2 = pump_measure.ramp_capacitance(t, current, vctrl, edges[0], edges[-1])
        mean = c2 * (np.interp(edges[-1], t, vctrl) - np.interp(edges[0], t, vctrl)) / (edges[-1] - edges[0])
        found[centre] = (c2, float(mean), (high[1] - low[1]) / (high[0] - low[0]))
    return found, list(points.values())


def ring_figures(folder, vdd, corner):
    """Lock band, band table, per centre (C2 up, C2 down, common current, Kvco), calibration gain, f_mid,
    and the lock voltage (4.0 GHz in the lock band)."""
    band, table = lock_band(folder, vdd, corner)
    progress(folder, f"lock band {band}, ramps")
    decks = [ramp_deck(folder, vdd, band, sign) + (sign,) for sign in (1, -1)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        waves = list(pool.map(lambda deck: wave_of(deck[0], deck[1], folder), decks))
    results = [ramp_figures(wave, vdd, deck[2], deck[3]) for wave, deck in zip(waves, decks)]
    centres = {}
    for centre in CENTRES:
        (c2_up, mean_up, gain_up), (c2_down, mean_down, gain_down) = (found[centre] for found, _ in results)
        # leakage and the ring's start-up drift flow the same way in both ramps
        centres[centre] = ((c2_up, c2_down), (mean_up + mean_down) / 2, (gain_up + gain_down) / 2)
    # the calibration's gain: the secant between the low and high force levels
    calibration = np.mean([pump_measure.secant_gain(*zip(*points), FORCE_SHARES[0] * vdd,
                                                    FORCE_SHARES[1] * vdd) for _, points in results])
    middles, locks = [], []
    for _, points in results:
        v, f = (np.array(values) for values in zip(*points))
        middles.append(float(np.interp(vdd / 2, np.sort(v), f[np.argsort(v)])))
        if not f.min() <= TARGET <= f.max():
            raise RuntimeError(f"band {band}: {TARGET / 1e9:g} GHz lies outside the ramp's gain points, "
                               f"{f.min() / 1e9:.4f} to {f.max() / 1e9:.4f} GHz")
        locks.append(float(np.interp(TARGET, np.sort(f), v[np.argsort(f)])))
    progress(folder, "ramps done")
    return band, table, centres, float(calibration), float(np.mean(middles)), float(np.mean(locks))


# REFERENCE SPUR

F_REF = 125e6
SPUR_CYCLES = 14      # 6 to settle through R and C2, the last 8 measured
SPUR_WINDOW = 8
PERIODIC = 0.05       # largest change of the ripple between the window's halves
SPUR_RUNS = 6
# At reltol 1e-4 the net charge per cycle still scatters by about 0.5 fC from run to run, some
# 0.2 ps of fb offset; within 0.25 ps of the zero the ripple moves by a few percent.
SPUR_TOLERANCE = 0.25e-12


def pump_side(title, code):
    """Deck lines up to the PFD, pump and bias at the code, force off."""
    lines = header(title)
    lines.append(f".include {ROOT / 'benches' / 'pump_core.sp'}\n")
    lines.append("vdd vdd 0 {vdd}\n")
    lines.append(driven("f0", [(0, 0)]))
    lines.append(driven("f1", [(0, 0)]))
    lines.append(f"xside ref fb pfd_en f0 f1 vctrl vc1 vdd pump_side code={code}\n")
    return lines


def spur_deck(folder, c2, delay, number, vdd):
    """pfd, pump and filter, with vctrl's measured capacitance; ref and fb at 125 MHz."""
    period = 1 / F_REF
    lines = pump_side("reference spur", NOMINAL_CODE)
    for name, lag in (("ref", 0.0), ("fb", delay)):
        lines.append(f"v{name} {name}_source 0 pulse(0 {{vdd}} {2e-9 - EDGE / 2 + lag:.6g} {EDGE:.6g} "
                     f"{EDGE:.6g} {period / 2 - EDGE:.6g} {period:.6g})\nr{name} {name}_source {name} 50\n")
    lines.append(driven("pfd_en", [(0, 0), (1e-9, 1)]))
    lines.append("xlpf vctrl vc1 0 lpf\n")
    # C2 stands in for the ring: the kit's area and edge capacitance at this corner give its side
    lines.append(f".param c2_side='1e-6*(sqrt(2.56e-32 + 4*cap_carea*{c2:.6g}) - 1.6e-16)/(2*cap_carea)'\n")
    lines.append("xc2 vctrl 0 cap_cmim w={c2_side} l={c2_side}  ; the ring's vctrl capacitance, measured\n")
    lines.append(f".ic v(vctrl)={vdd / 2:.6g} v(vc1)={vdd / 2:.6g}\n")
    # The mean pump current is a small difference of two large charges: at the default reltol the
    # offset that nulls it moves by over a picosecond.
    return transient(lines, folder, f"spur_{number}", ("v(vctrl)", "v(vc1)", "v(ref)", "v(xside.up)"),
                     5e-12, 2e-9 + SPUR_CYCLES * period, 50e-12, "method=trap reltol=1e-4")


def spur_run(folder, c2, delay, number, vdd):
    """(ripple A1 in V, drift of vctrl in V per cycle, ref-to-up delay in s) at one fb offset."""
    wave = wave_of(*spur_deck(folder, c2, delay, number, vdd), folder)
    t, vctrl = wave["time"], wave["v(vctrl)"]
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
    delays = measure.edge_delay(t, wave["v(ref)"], wave["v(xside.up)"], vdd / 2)
    return ripple, drift, float(np.mean(delays[-SPUR_WINDOW:]))


def spur_figures(folder, c1, c2, start, slope, vdd):
    """(fb offset, its error, runs, ripple A1, ref-to-up delay) with the pump's mean current at zero.

    The drift is read as an offset error through the held pump's slope and the filter's C1. The next
    offset steps from the best run along a secant, or along that slope when the secant strays more
    than a factor of 3 from it.
    """
    held = slope / (F_REF * (c1 + c2))
    runs = []
    delay = start
    for number in range(SPUR_RUNS):
        progress(folder, f"spur run {number} at {delay * 1e12:.3f} ps")
        ripple, drift, pfd_delay = spur_run(folder, c2, delay, number, vdd)
        runs.append((delay, drift))
        error = drift / held
        if abs(error) <= SPUR_TOLERANCE:
            return delay, error, len(runs), ripple, pfd_delay
        rate = held
        best = min(runs, key=lambda run: abs(run[1]))
        if len(runs) > 1:
            # The drift bends near its zero, so the secant takes the best run and, once the zero is
            # bracketed, the nearest run on the other side.
            across = [run for run in runs if run[1] * best[1] < 0]
            other = min(across, key=lambda run: abs(run[0] - best[0])) if across else \
                min((run for run in runs if run is not best), key=lambda run: abs(run[0] - best[0]))
            (delay_a, drift_a), (delay_b, drift_b) = other, best
            secant = (drift_b - drift_a) / (delay_b - delay_a)
            if 1 / 3 < secant / held < 3:
                rate = secant
        delay = best[0] - best[1] / rate
    raise RuntimeError(f"spur: fb offset still {error * 1e12:.3f} ps from zero mean current "
                       f"after {SPUR_RUNS} runs")


# PUMP TRANSFER

TRANSFER_OFFSETS = np.array([-150, -110, -90, -60, -40, -30, -20, -10, 0, 10, 20, 30, 40, 60, 90, 110, 150]) * 1e-12
TRANSFER_REPEATS = 3      # cycles at each offset; the last two are read
TRANSFER_FIRST = 6e-9     # first ref edge, 3 ns after the PFD's enable
TRANSFER_TOLERANCE = 2e-15  # C; the time step alone scatters one cycle's charge by about 1 fC
SLOPE_HALF = 10e-12       # each slope over its error -+ 10 ps
SLOPES = (("0", 0.0), ("p30", 30e-12), ("m30", -30e-12), ("p100", 100e-12), ("m100", -100e-12))


def transfer_deck(folder, code, vctrl, vdd):
    """PFD, pump and bias at the code, vctrl and vc1 held; fb's offset steps up every few cycles."""
    period = 1 / F_REF
    # A lead-in group at the first offset, not read: from the idle start, the first group's charge
    # still moved 2.04 fC in its last cycle at ss (signoff sim of 39a57c7).
    offsets = np.concatenate((TRANSFER_OFFSETS[:1], TRANSFER_OFFSETS))
    ref, fb, _ = pump_measure.transfer_edges(offsets, TRANSFER_REPEATS, TRANSFER_FIRST, period)
    lines = pump_side("pump transfer", code)
    for name, edges in (("ref", ref), ("fb", fb)):
        lines.append(f"v{name} {name}_source 0 pwl({pump_measure.edge_pwl(edges, period / 2, EDGE, vdd)})\n"
                     f"r{name} {name}_source {name} 50\n")
    lines.append(driven("pfd_en", [(0, 0), (TRANSFER_FIRST - 3e-9 - EDGE / 2, 1)]))
    # the charge into both held nodes is the pump's net charge a cycle
    lines.append(f"vvctrl vctrl 0 {vctrl:.6g}\nvvc1 vc1 0 {vctrl:.6g}\n")
    # a 20 ps largest step moved the charge by up to 6 fC and left one offset unsettled at ff
    path, data = transient(lines, folder, "pump_transfer", ("i(vvctrl)", "i(vvc1)"), 5e-12,
                           ref[-1] + period / 2 + 0.1e-9, 10e-12, "method=trap")
    return path, data, ref


def transfer(folder, code, vctrl, vdd):
    """(fb minus ref in s, net charge a reference cycle in C) at the code and vctrl."""
    path, data, ref = transfer_deck(folder, code, vctrl, vdd)
    wave = wave_of(path, data, folder)
    period = 1 / F_REF
    # cycles run from one quiet mid-point to the next
    boundaries = np.concatenate((ref - period / 2, [ref[-1] + period / 2]))
    charges = pump_measure.cycle_charges(wave["time"], wave["i(vvctrl)"] + wave["i(vvc1)"], boundaries)
    # the lead-in group is neither read nor judged
    charges = charges[TRANSFER_REPEATS:]
    return TRANSFER_OFFSETS.copy(), pump_measure.settled_charges(charges, TRANSFER_REPEATS, TRANSFER_TOLERANCE)


def transfer_figures(errors, charges):
    """Print the transfer, its zero crossing and its slopes; return (static error in s, slope there in A)."""
    for error, charge in zip(errors, charges):
        label = "0" if error == 0 else f"{'p' if error > 0 else 'm'}{abs(error) * 1e12:.0f}"
        print(f"transfer_q_{label}_fc = {charge * 1e15:.3f}")
    static = pump_measure.transfer_zero(errors, charges)
    print(f"transfer_static_error_ps = {static * 1e12:.2f}")
    # slopes as mean current a ps of error, the review's unit
    per_ps = 1e-12 * F_REF * 1e6
    for label, at in SLOPES:
        slope = pump_measure.transfer_slope(errors, charges, at, SLOPE_HALF)
        print(f"transfer_slope_{label}_ua_per_ps = {slope * per_ps:.4f}")
    slope = pump_measure.transfer_slope(errors, charges, static, SLOPE_HALF)
    print(f"transfer_slope_static_ua_per_ps = {slope * per_ps:.4f}")
    print(f"transfer_gain_static_ma = {slope * 1e3:.4f}")
    return static, slope


# LOOP

N = 32
KVCO_DESIGN = 215e6   # the gain the filter is sized for, at 32 units and the nominal supply
DESIGN_UNITS = 32
VDD_NOMINAL = 1.2
# The gain count reads the frequency step between the low and high force levels, which are shares of
# the supply, as is the pump's reference: the trim on that step cancels the supply from Icp R Kvco.
FORCE_SHARES = (0.375, 0.625)
# divider bench's div_delay_ps at each corner; the divider is not simulated here
DIVIDER_DELAY = {"tt": 0.93e-9, "ss": 1.30e-9, "ff": 0.68e-9}
GAIN_SPREAD = (0.8, 1.2)
C2_MARGIN = 1.15


def loop_figures(r, c1, cases, delay):
    """Crossover and margin of each case (kvco, c2, icp), with the worst of them."""
    found = {}
    for name, (kvco, c2, icp) in cases.items():
        fc, margin = loop.crossover_margin(r, c1, c2, icp, kvco, N, delay)
        found[name] = (fc, margin)
        print(f"loop_fc{name}_mhz = {fc / 1e6:.4g}")
        print(f"loop_pm{name}_deg = {margin:.4g}")
    return found


def main():
    _, _, folder = ngspice.signoff_environment()
    vdd = ngspice.corner_parameter("vdd")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in DIVIDER_DELAY:
        raise RuntimeError(f"no divider delay for corner {corner!r}")
    (Path(folder) / "progress.txt").write_text("")
    decks = {name: blocks.prepare(name, folder) for name in blocks.DECKS}
    progress(folder, "block decks and ring started")
    with ThreadPoolExecutor(max_workers=len(decks) + 1) as pool:
        ring = pool.submit(ring_figures, folder, vdd, corner)
        runs = {name: pool.submit(simulate, path, folder) for name, path in decks.items()}
        texts = {name: run.result() for name, run in runs.items()}
        progress(folder, "block decks done")
        band, band_table, centres, kvco_calibration, f_mid, v_lock = ring.result()
    values = {name: blocks.figures(texts[name], name) for name in decks}

    # the trim as the calibration sets it, and the pump's transfer there at the lock voltage
    share = FORCE_SHARES[1] - FORCE_SHARES[0]
    step = kvco_calibration * share * vdd
    trim = pump_measure.trim_code(step, KVCO_DESIGN * share * VDD_NOMINAL, DESIGN_UNITS)
    progress(folder, f"transfer at code {trim}, {v_lock:.4f} V")
    errors, charges = transfer(folder, trim, v_lock, vdd)
    progress(folder, "transfer done")

    # BLOCKS
    levels, up, down = blocks.currents(values["pump_currents"], vdd)
    zero, slope = blocks.static_error(values["pump_offset"])
    blocks.force(values["pump_force"], vdd)
    blocks.bias(values["pump_bias"])
    r, c1 = blocks.passives(values["pump_passives"])

    # VCTRL CAPACITANCE AND GAIN
    print(f"lock_band = {band}")
    for code, frequency in sorted(band_table.items()):
        print(f"band{code}_mid_ghz = {frequency / 1e9:.5f}")
    print(f"f_mid_ghz = {f_mid / 1e9:.5f}")
    c2 = {centre: sum(pair) / 2 for centre, (pair, _, _) in centres.items()}
    kvco = {centre: gain for centre, (_, _, gain) in centres.items()}
    (c2_up, c2_down), common, _ = centres[0.0]
    print(f"vctrl_cap_pf = {c2[0.0] * 1e12:.4f}")
    print(f"vctrl_cap_up_pf = {c2_up * 1e12:.4f}")
    print(f"vctrl_cap_down_pf = {c2_down * 1e12:.4f}")
    print(f"vctrl_cap_low_pf = {c2[-SPAN] * 1e12:.4f}")
    print(f"vctrl_cap_high_pf = {c2[SPAN] * 1e12:.4f}")
    print(f"vctrl_common_ua = {common * 1e6:.3f}")
    print(f"kvco_mhz_per_v = {kvco[0.0] / 1e6:.4g}")
    print(f"kvco_low_mhz_per_v = {kvco[-SPAN] / 1e6:.4g}")
    print(f"kvco_high_mhz_per_v = {kvco[SPAN] / 1e6:.4g}")
    print(f"kvco_calibration_mhz_per_v = {kvco_calibration / 1e6:.4g}")

    # PUMP TRANSFER
    print(f"transfer_code = {trim}")
    print(f"transfer_vctrl_v = {v_lock:.4f}")
    transfer_figures(errors, charges)
    (Path(folder) / "pump_transfer.json").write_text(json.dumps(
        {"code": trim, "vctrl_v": v_lock, "errors_s": [float(e) for e in errors],
         "charges_c": [float(q) for q in charges]}, indent=1) + "\n")

    # REFERENCE SPUR
    delay, error, count, ripple, pfd_delay = spur_figures(folder, c1, c2[0.0], zero, slope, vdd)
    print(f"spur_offset_ps = {delay * 1e12:.3f}")
    print(f"spur_offset_error_ps = {error * 1e12:.4f}")
    print(f"spur_runs = {count}")
    print(f"spur_ripple_mv = {ripple * 1e3:.5f}")
    print(f"spur_dbc = {spur.sideband_dbc(kvco[0.0], ripple, F_REF):.2f}")

    # what the loop figures rest on, kept beside the run's decks
    measured = {"corner": corner, "vdd": vdd, "r_ohm": r, "c1_f": c1, "levels_v": levels, "up_a": up,
                "down_a": down, "c2_f": {f"{centre:+.2f}": c2[centre] for centre in CENTRES},
                "kvco_hz_per_v": {f"{centre:+.2f}": kvco[centre] for centre in CENTRES},
                "kvco_calibration_hz_per_v": kvco_calibration, "pfd_delay_s": pfd_delay,
                "divider_delay_s": DIVIDER_DELAY[corner]}
    (Path(folder) / "pump_measured.json").write_text(json.dumps(measured, indent=1) + "\n")

    # LOOP
    # Icp of one unit along the window, from code 16's up and down currents
    order = np.argsort(levels)
    unit = lambda v: (np.interp(v, np.array(levels)[order], np.array(up)[order])
                      + np.interp(v, np.array(levels)[order], np.array(down)[order])) / 2 / DESIGN_UNITS
    units = pump_measure.TRIM_BASE + trim
    mid = vdd / 2
    loop_delay = 1 / (2 * F_REF) + pfd_delay + DIVIDER_DELAY[corner]
    print(f"calibration_step_mhz = {step / 1e6:.4g}")
    print(f"trim_code = {trim}")
    print(f"icp_ma = {unit(mid) * DESIGN_UNITS * 1e3:.4f}")
    print(f"icp_trim_ma = {unit(mid) * units * 1e3:.4f}")
    print(f"icp_r_v = {unit(mid) * DESIGN_UNITS * r:.4f}")
    print(f"pfd_delay_ps = {pfd_delay * 1e12:.1f}")
    print(f"loop_delay_ns = {loop_delay * 1e9:.3f}")
    cases = {
        "": (kvco[0.0], c2[0.0], unit(mid) * units),
        "_code16": (kvco[0.0], c2[0.0], unit(mid) * DESIGN_UNITS),
        "_span_low": (kvco[-SPAN], c2[-SPAN], unit(mid - SPAN) * units),
        "_span_high": (kvco[SPAN], c2[SPAN], unit(mid + SPAN) * units),
        "_gain_low": (GAIN_SPREAD[0] * kvco[0.0], C2_MARGIN * c2[0.0], unit(mid) * units),
        "_gain_high": (GAIN_SPREAD[1] * kvco[0.0], C2_MARGIN * c2[0.0], unit(mid) * units),
    }
    found = loop_figures(r, c1, cases, loop_delay)
    trimmed = [value for name, value in found.items() if name != "_code16"]
    print(f"loop_fc_min_mhz = {min(fc for fc, _ in trimmed) / 1e6:.4g}")
    print(f"loop_fc_max_mhz = {max(fc for fc, _ in trimmed) / 1e6:.4g}")
    print(f"loop_pm_min_deg = {min(margin for _, margin in trimmed):.4g}")
    built = (r, c1, c2[0.0], unit(mid) * units, kvco[0.0], N, loop_delay)
    f3db, peaking = loop.closed_loop_bandwidth(*built)
    print(f"loop_f3db_mhz = {f3db / 1e6:.4g}")
    print(f"loop_peaking_db = {peaking:.3g}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    progress(folder, "done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
