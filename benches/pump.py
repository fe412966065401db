import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import pump_blocks as blocks
from eisrot import fit, measure, ngspice, pump_measure, spur
from pump_blocks import EDGE, F_REF, ROOT, START, TARGET, driven, header, progress, transient, wave_of


# VCTRL CAPACITANCE AT THE LOCK VOLTAGE (ns)
# Up and down ramps about the lock voltage, each from its own operating point: the mean of the two
# cancels the ring's leakage in the current and the varactor bias lag in the frequency. Their slope
# is not the ring's gain, since the lag's slow part has not settled two nanoseconds into a ramp.
RAMP_RATE = 0.04      # V/ns: 0.1 V of ramp holds 10 ring cycles
RAMP_LEAD = 2.0       # ramp before the window
RAMP_TAIL = 0.5
RAMP_HALF = 0.05      # C2 over the lock voltage -+ 50 mV
RAMP_FLOOR = 0.2      # at ff the varactors stall the time step near 0.14 V


def ramp_deck(folder, vdd, band, v_lock, sign):
    """vctrl held, then ramped through the lock voltage from START, up for sign +1 and down for -1."""
    before = v_lock - sign * (RAMP_HALF + RAMP_LEAD * RAMP_RATE)
    if not RAMP_FLOOR <= before <= vdd - RAMP_FLOOR:
        raise RuntimeError(f"ramp start {before:.3f} V lies within {RAMP_FLOOR} V of a rail")
    stop = START + RAMP_LEAD + 2 * RAMP_HALF / RAMP_RATE + RAMP_TAIL
    points = [(0, before), (START, before), (stop, before + sign * RAMP_RATE * (stop - START))]
    name = "ring_ramp_" + ("up" if sign > 0 else "down")
    return blocks.ring_deck(folder, name, points, [(0, band)], stop) + (name,)


def ramp_figures(wave, vdd, v_lock, name):
    """(C2 in F, vctrl at the target in V) over the whole cycles within v_lock -+ RAMP_HALF."""
    t, vctrl = wave["time"], wave["v(vctrl)"]
    edges = blocks.window_edges(wave, vdd, START * 1e-9, t[-1])
    at = np.interp(edges, t, vctrl)
    inside = edges[np.abs(at - v_lock) <= RAMP_HALF]
    if inside.size < 8:
        raise RuntimeError(f"{name}: {inside.size} ring cycles within {RAMP_HALF} V of {v_lock:.4f} V")
    blocks.sense_check(name, wave, vdd, inside[0], inside[-1])
    c2 = pump_measure.ramp_capacitance(t, -wave["i(vvctrl)"], vctrl, inside[0], inside[-1])
    middles = (inside[:-1] + inside[1:]) / 2
    curve = fit.frequency_curve(np.interp(middles, t, vctrl), 1 / np.diff(inside), 1, v_lock)
    if not curve[1] > 0:
        raise RuntimeError(f"{name}: the frequency does not rise with vctrl ({curve[1]:g} Hz/V)")
    return c2, float(v_lock + (TARGET - curve[0]) / curve[1])


def lock_capacitance(folder, vdd, band, v_lock, pool):
    """C2 and the ramps' own vctrl at the target, each the mean of the up and down ramps; C2 of each."""
    decks = [ramp_deck(folder, vdd, band, v_lock, sign) for sign in (1, -1)]
    waves = list(pool.map(lambda deck: wave_of(deck[0], deck[1], folder), decks))
    (c2_up, crossing_up), (c2_down, crossing_down) = (ramp_figures(wave, vdd, v_lock, deck[2])
                                                      for wave, deck in zip(waves, decks))
    return {"c2": (c2_up + c2_down) / 2, "c2_up": c2_up, "c2_down": c2_down,
            "crossing": (crossing_up + crossing_down) / 2}


# REFERENCE SPUR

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


def spur_deck(folder, c2, delay, number, code, v_lock):
    """pfd, pump and filter at the trim, with vctrl's measured capacitance; ref and fb at 125 MHz."""
    period = 1 / F_REF
    lines = pump_side("reference spur", code)
    for name, lag in (("ref", 0.0), ("fb", delay)):
        lines.append(f"v{name} {name}_source 0 pulse(0 {{vdd}} {2e-9 - EDGE / 2 + lag:.6g} {EDGE:.6g} "
                     f"{EDGE:.6g} {period / 2 - EDGE:.6g} {period:.6g})\nr{name} {name}_source {name} 50\n")
    lines.append(driven("pfd_en", [(0, 0), (1e-9, 1)]))
    lines.append("xlpf vctrl vc1 0 lpf\n")
    # C2 stands in for the ring: the kit's area and edge capacitance at this corner give its side
    lines.append(f".param c2_side='1e-6*(sqrt(2.56e-32 + 4*cap_carea*{c2:.6g}) - 1.6e-16)/(2*cap_carea)'\n")
    lines.append("xc2 vctrl 0 cap_cmim w={c2_side} l={c2_side}  ; the ring's vctrl capacitance, measured\n")
    lines.append(f".ic v(vctrl)={v_lock:.6g} v(vc1)={v_lock:.6g}\n")
    # The mean pump current is a small difference of two large charges: at the default reltol the
    # offset that nulls it moves by over a picosecond.
    return transient(lines, folder, f"spur_{number}", ("v(vctrl)", "v(vc1)", "v(ref)", "v(xside.up)"),
                     5e-12, 2e-9 + SPUR_CYCLES * period, 50e-12, "method=trap reltol=1e-4")


def spur_run(folder, c2, delay, number, vdd, code, v_lock):
    """(ripple A1 in V, drift of vctrl in V per cycle, ref-to-up delay in s, A1 of the window's halves)."""
    wave = wave_of(*spur_deck(folder, c2, delay, number, code, v_lock), folder)
    t, vctrl = wave["time"], wave["v(vctrl)"]
    period = 1 / F_REF
    window_t, window_v = spur.last_cycles(t, vctrl, F_REF, SPUR_WINDOW)
    ripple = spur.fundamental(window_t, window_v, F_REF)
    ends = (t[-1] - SPUR_WINDOW / 2 * period, t[-1])
    halves = [spur.last_cycles(t, vctrl, F_REF, SPUR_WINDOW // 2, end) for end in ends]
    halves = tuple(spur.fundamental(*half, F_REF) for half in halves)
    # cycle means of vctrl over the window, fitted by a line
    means = []
    for k in range(SPUR_WINDOW):
        inside = (window_t >= window_t[0] + k * period) & (window_t <= window_t[0] + (k + 1) * period)
        cycle_t, cycle_v = window_t[inside], window_v[inside]
        means.append(np.sum((cycle_v[1:] + cycle_v[:-1]) / 2 * np.diff(cycle_t)) / (cycle_t[-1] - cycle_t[0]))
    drift = np.polyfit(np.arange(SPUR_WINDOW), means, 1)[0]
    delays = measure.edge_delay(t, wave["v(ref)"], wave["v(xside.up)"], vdd / 2)
    return ripple, drift, float(np.mean(delays[-SPUR_WINDOW:])), halves


def next_offset(runs, held):
    """The next fb offset from (offset, drift) runs, with the drift rising at `held` V a cycle a s.

    Once the zero is bracketed the secant of the nearest pair across it is taken, or their middle
    when the secant falls outside them or on a run already made; before that, the secant of the
    two best runs, or the held slope when that secant strays more than a factor of 3 from it.
    """
    best = min(runs, key=lambda run: abs(run[1]))
    across = [run for run in runs if run[1] * best[1] < 0]
    if across:
        other = min(across, key=lambda run: abs(run[0] - best[0]))
        (delay_a, drift_a), (delay_b, drift_b) = sorted((other, best))
        guess = delay_a - drift_a * (delay_b - delay_a) / (drift_b - drift_a)
        inside = min(delay_a, delay_b) < guess < max(delay_a, delay_b)
        if not inside or any(abs(guess - run[0]) < 1e-15 for run in runs):
            guess = (delay_a + delay_b) / 2
        return guess
    rate = held
    if len(runs) > 1:
        other = min((run for run in runs if run is not best), key=lambda run: abs(run[0] - best[0]))
        secant = (best[1] - other[1]) / (best[0] - other[0])
        if 1 / 3 < secant / held < 3:
            rate = secant
    return best[0] - best[1] / rate


def spur_figures(folder, c1, c2, start, slope, vdd, code, v_lock):
    """(fb offset, its error, runs, ripple A1, ref-to-up delay) with the pump's mean current at zero.

    The drift is read as an offset error through the held pump's slope and the filter's C1. Only
    the run that meets the tolerance gives the ripple, so only its ripple must be periodic.
    """
    held = slope / (F_REF * (c1 + c2))
    runs = []
    delay = start
    for number in range(SPUR_RUNS):
        progress(folder, f"spur run {number} at {delay * 1e12:.3f} ps")
        ripple, drift, pfd_delay, (first, second) = spur_run(folder, c2, delay, number, vdd, code, v_lock)
        runs.append((delay, drift))
        error = drift / held
        if abs(error) <= SPUR_TOLERANCE:
            if abs(first - second) > PERIODIC * ripple:
                raise RuntimeError(f"spur run {number}: ripple {first * 1e3:.4f} then {second * 1e3:.4f} mV, "
                                   "not periodic")
            return delay, error, len(runs), ripple, pfd_delay
        delay = next_offset(runs, held)
    raise RuntimeError(f"spur: fb offset still {error * 1e12:.3f} ps from zero mean current "
                       f"after {SPUR_RUNS} runs")


def main():
    _, _, folder = ngspice.signoff_environment()
    vdd = ngspice.corner_parameter("vdd")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    (Path(folder) / "progress.txt").write_text("")
    decks = {name: blocks.prepare(name, folder) for name in blocks.DECKS}
    progress(folder, "block decks and ring started")
    with ThreadPoolExecutor(max_workers=len(decks) + 2) as pool:
        calibration = pool.submit(blocks.calibration, folder, vdd, corner, pool)
        runs = {name: pool.submit(ngspice.run, path, folder) for name, path in decks.items()}
        found = calibration.result()
        band, trim, v_lock = found["band"], found["trim"], found["v_lock"]
        offset = blocks.prepare("pump_offset", folder, blocks.SETTING, code=trim, level=v_lock)
        runs["pump_offset"] = pool.submit(ngspice.run, offset, folder)
        progress(folder, "ramps at the lock voltage")
        ring = lock_capacitance(folder, vdd, band, v_lock, pool)
        texts = {name: run.result() for name, run in runs.items()}
        progress(folder, "block decks done")
    values = {name: blocks.figures(texts[name], name) for name in texts}

    # BLOCKS
    blocks.currents(values["pump_currents"], vdd)
    zero, slope = blocks.static_error(values["pump_offset"])
    blocks.force(values["pump_force"], vdd)
    blocks.bias(values["pump_bias"])
    _, c1 = blocks.passives(values["pump_passives"])

    # CALIBRATION, LOCK VOLTAGE AND C2
    for code, frequency in sorted(found["table"].items()):
        print(f"band{code}_mid_ghz = {frequency / 1e9:.5f}")
    blocks.print_calibration(found)
    print(f"ramp_lock_vctrl_v = {ring['crossing']:.4f}")
    print(f"vctrl_cap_pf = {ring['c2'] * 1e12:.4f}")
    print(f"vctrl_cap_up_pf = {ring['c2_up'] * 1e12:.4f}")
    print(f"vctrl_cap_down_pf = {ring['c2_down'] * 1e12:.4f}")

    # REFERENCE SPUR
    delay, error, count, ripple, pfd_delay = spur_figures(folder, c1, ring["c2"], zero, slope, vdd, trim, v_lock)
    print(f"spur_offset_ps = {delay * 1e12:.3f}")
    print(f"spur_offset_error_ps = {error * 1e12:.4f}")
    print(f"spur_runs = {count}")
    print(f"spur_ripple_mv = {ripple * 1e3:.5f}")
    print(f"pfd_delay_ps = {pfd_delay * 1e12:.1f}")
    print(f"spur_dbc = {spur.sideband_dbc(found['kvco'], ripple, F_REF):.2f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    progress(folder, "done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
