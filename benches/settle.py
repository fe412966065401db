import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from eisrot import fit, measure, ngspice, plant, spice_io
from pump_blocks import sense_check

ROOT = Path(os.getcwd())
EDGE = 100e-12
TARGET = 4.0e9
RATIO = 32
PERIOD = 8e-9
FIT_MARGIN = 0.25     # fitted over 0.25 V to vdd - 0.25 V: the first pump pulses leave the control window

# RING RUNS (times in ns)
FIRST_BAND = {"tt": 7, "ss": 6, "ff": 9}  # last found; the search moves on from there
HOLD_END = 0.5        # hold released and kick raised on one edge
START = 3.0           # the kicked ring rotates steadily by then
SEGMENT = 1.5         # one band code at mid-supply
SETTLE = 0.5          # after a band switch, before the frequency window
RAMP_RATE = 0.07      # V/ns, up and down; their mean cancels the varactor bias lag and leakage
RAMP_TAIL = 1.0       # beyond the window at both ends
RING_STEP = 3e-12     # fixed, as the osc bench: the trapezoidal frequency error must not wander
TRTOL = 30
DEGREE = 2
C2_HALF_SPAN = 0.1    # C2 over the lock vctrl -+ 0.1 V

# LOOP RUN
FIRST_EDGE = 2e-9     # mid-crossing of the first reference edge
CLEAR_EDGE = 3        # div_clr falls after this reference edge
CLOSE_EDGE = 4        # div_run, pfd_en and the force release follow this one
LOGIC_DELAY = 100e-12  # from a reference edge to the logic's outputs switching
FORCE = (1, 0)        # f1 f0: mid-supply, the level the gain count leaves
GAIN_LEVELS = (0.375, 0.625)  # force levels of the gain count, share of the supply
GAIN_CYCLES = 128     # reference cycles of each gain count
REFERENCE_STEP = 700e-12  # reference edges after the closing edge come this much later
DIVIDER_LEAD = 0.5    # cycles by which the cleared start state offsets the divider's latency
CLOSE_WINDOW = 0.5e-9  # first fb edge within this of the unstepped reference edge (R3-5)
CHECK_CYCLES = 5
LAST = 20
SETTLED = 40e-12
MOST_CYCLES = 150
LOOP_VECTORS = "v(ref) v(fb) v(vctrl) v(vc1)"
LOOP_STEP = 50e-12    # largest time step


# RING IN TRANSISTORS

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def ring_deck(folder, name, vctrl_points, codes, stop):
    """The ring started by hold and kick, vctrl from a 50 ohm source; codes as (ns, code) pairs."""
    header, netlist, _ = ngspice.signoff_environment()
    text = netlist.read_text().lower()
    missing = [cell for cell in ("rtwo_cell", "tap_buf", "kick") if f".subckt {cell} " not in text]
    if missing:
        raise RuntimeError(f"the cell netlist lacks {', '.join(missing)}: list them in the bench's cells")
    lines = [f"ring {name}\n", f".include {header}\n", f".include {netlist}\n",
             f".include {ROOT / 'spice' / 'line.sp'}\n", f".include {ROOT / 'spice' / 'ring.sp'}\n",
             "vdd vdd 0 {vdd}\n"]
    for bit in range(4):
        points = [(0.0, ((codes[0][1] >> bit) & 1))]
        for at, code in codes[1:]:
            level = (code >> bit) & 1
            if level != points[-1][1]:
                points += [(at, points[-1][1]), (at + EDGE * 1e9, level)]
        wave = " ".join(f"{t:.6g}n {{{level}*vdd}}" for t, level in points)
        lines.append(f"vb{bit} b{bit}_source 0 pwl({wave})\nrb{bit} b{bit}_source b{bit} 50\n")
    lines.append(f"vhold hold_source 0 pwl(0 {{vdd}} {HOLD_END}n {{vdd}} {HOLD_END + 0.1}n 0)\n"
                 "rhold hold_source hold 50\n")
    lines.append(f"vkick kick_source 0 pwl(0 0 {HOLD_END}n 0 {HOLD_END + 0.1}n {{vdd}})\n"
                 "rkick kick_source kick 50\n")
    lines.append("vlong long_source 0 0\nrlong long_source long 50\n")
    lines.append(f"vvctrl vctrl_source 0 {pwl(vctrl_points)}\nrvctrl vctrl_source vctrl 50\n")
    lines.append("xring p0 p1 p2 p3 p4 p5 p6 p7 vctrl b0 b1 b2 b3 hold kick long vdd 0 ring\n")
    for k in range(8):
        lines.append(f"cload{k} p{k} 0 17.1f  ; spine buffer input, switched charge in the spine bench at tt (5f9ffd4)\n")
    data = Path(folder) / f"{name}.dat"
    lines.append(f".option method=trap klu trtol={TRTOL}\n")
    lines.append(".save v(p0) v(p1) v(vctrl) i(vvctrl)\n")
    lines.append(f".tran {RING_STEP * 1e12:g}p {stop:.6g}n 0 {RING_STEP * 1e12:g}p\n")
    lines.append(".control\nset num_threads=1\nrun\nset wr_singlescale\nset wr_vecnames\n")
    lines.append(f"wrdata {data} v(p0) v(p1) v(vctrl) i(vvctrl)\n.endc\n.end\n")
    path = Path(folder) / f"{name}.sp"
    path.write_text("".join(lines))
    return path, data


def ring_wave(folder, path, data):
    ngspice.run(path, folder)
    wave = spice_io.read_wrdata(data)
    keep = np.concatenate(([True], np.diff(wave["time"]) > 0))  # a breakpoint can print a time twice
    return {name: values[keep] for name, values in wave.items()}


def band_frequencies(folder, vdd, codes, number):
    """Frequency of each code at mid-supply, one segment each after the start, as the osc bench."""
    times = [0.0] + [START + index * SEGMENT for index in range(1, len(codes))]
    stop = START + len(codes) * SEGMENT
    path, data = ring_deck(folder, f"bands_{number}", [(0, vdd / 2)], list(zip(times, codes)), stop)
    wave = ring_wave(folder, path, data)
    found = {}
    for index, code in enumerate(codes):
        end = (START + (index + 1) * SEGMENT) * 1e-9
        begin = end - (SEGMENT - SETTLE) * 1e-9
        inside = (wave["time"] >= begin) & (wave["time"] <= end)
        found[code] = measure.frequency(wave["time"][inside], wave["v(p0)"][inside], vdd / 2)
        sense_check(f"bands_{number} code {code}", wave, vdd, begin, end)
    return found


def ramp(folder, vdd, band, sign):
    """vctrl ramps over the fitted span in band, up for sign +1 and down for -1."""
    low, high = FIT_MARGIN, vdd - FIT_MARGIN
    first, last = (low, high) if sign > 0 else (high, low)
    slope = sign * RAMP_RATE
    stop = START + 2 * RAMP_TAIL + (high - low) / RAMP_RATE
    held = first - slope * RAMP_TAIL
    points = [(0, held), (START, held), (stop, last + slope * RAMP_TAIL)]
    name = "ramp_up" if sign > 0 else "ramp_down"
    path, data = ring_deck(folder, name, points, [(0, band)], stop)
    wave = ring_wave(folder, path, data)
    sense_check(name, wave, vdd, START * 1e-9, stop * 1e-9)
    return name, wave, START * 1e-9


def cycle_points(wave, vdd, begin):
    """(vctrl at the middle of each cycle, frequency of that cycle) from begin on."""
    edges = measure.crossings(wave["time"], wave["v(p0)"], vdd / 2)
    edges = edges[edges >= begin]
    if edges.size < 20:
        raise RuntimeError(f"{edges.size} cycles in a ramp")
    middle = (edges[:-1] + edges[1:]) / 2
    return np.interp(middle, wave["time"], wave["v(vctrl)"]), 1 / np.diff(edges), edges


def ramp_c2(wave, edges, low, high):
    """C2 between the first and last oscillator edges where vctrl lies within [low, high]."""
    v_edges = np.interp(edges, wave["time"], wave["v(vctrl)"])
    inside = edges[(v_edges >= low) & (v_edges <= high)]
    if inside.size < 10:
        raise RuntimeError(f"{inside.size} cycles between {low:.3f} and {high:.3f} V for C2")
    # the source's current flows into the ring's vctrl
    return fit.ramp_capacitance(wave["time"], wave["v(vctrl)"], -wave["i(vvctrl)"], inside[0], inside[-1])


def lock_band(folder, vdd, corner, progress):
    """The code whose frequency at mid-supply lies nearest the target, searched from the last found."""
    first = FIRST_BAND.get(corner)
    if first is None:
        raise RuntimeError(f"no first band for corner {corner!r}")
    measured = {}
    codes = [first - 1, first, first + 1]
    for number in range(4):
        measured.update(band_frequencies(folder, vdd, [code for code in codes if 0 <= code <= 15], number))
        progress.write("bands at mid-supply: " + ", ".join(f"{code} {value / 1e9:.4f} GHz"
                                                          for code, value in sorted(measured.items())) + "\n")
        progress.flush()
        best = min(measured, key=lambda code: abs(measured[code] - TARGET))
        unseen = [code for code in (best - 1, best + 1) if 0 <= code <= 15 and code not in measured]
        if not unseen:
            return best, measured
        codes = unseen
    raise RuntimeError(f"no band nearest {TARGET / 1e9:g} GHz in four searches: {measured}")


def ring_fit(folder, vdd, corner, progress):
    """Lock band, its frequency against vctrl over the fitted span, and C2 near the lock point."""
    band, table = lock_band(folder, vdd, corner, progress)
    with ThreadPoolExecutor(max_workers=2) as pool:
        ramps = list(pool.map(lambda sign: ramp(folder, vdd, band, sign), (1, -1)))
    low, high, centre = FIT_MARGIN, vdd - FIT_MARGIN, vdd / 2
    vctrl, frequency, edges = [], [], []
    for _, wave, begin in ramps:
        v_at, f_at, cycle_edges = cycle_points(wave, vdd, begin)
        keep = (v_at >= low) & (v_at <= high)
        vctrl.append(v_at[keep])
        frequency.append(f_at[keep])
        edges.append(cycle_edges)
    vctrl, frequency = np.concatenate(vctrl), np.concatenate(frequency)
    coefficients = fit.frequency_curve(vctrl, frequency, DEGREE, centre)
    scatter = float(np.sqrt(np.mean((frequency - fit.curve_value(coefficients, vctrl, centre)) ** 2)))
    v_lock = fit.curve_solve(coefficients, TARGET, centre, low, high)
    c2_low, c2_high = max(low, v_lock - C2_HALF_SPAN), min(high, v_lock + C2_HALF_SPAN)
    c2_pair = [ramp_c2(wave, cycle_edges, c2_low, c2_high) for (_, wave, _), cycle_edges in zip(ramps, edges)]
    np.savetxt(Path(folder) / "ring_points.txt", np.column_stack([vctrl, frequency / 1e9]), fmt="%.6f",
               header=f"band {band}: vctrl (V), frequency (GHz), both ramps")
    return {"band": band, "table": table, "coefficients": coefficients, "centre": centre,
            "scatter": scatter, "v_lock": v_lock, "c2_pair": c2_pair}


# LOOP ON THE BEHAVIOURAL OSCILLATOR AND DIVIDER

def logic_trim(coefficients, centre, vdd):
    """Trim code that the logic computes from the gain count of the fitted ring."""
    low, high = (fit.curve_value(coefficients, share * vdd, centre) for share in GAIN_LEVELS)
    difference = int(round((high - low) * GAIN_CYCLES * PERIOD))
    if difference <= 0:
        raise RuntimeError(f"gain count difference {difference}: calibration fails")
    try:
        code, _ = plant.logic_trim(difference)
    except ValueError as error:
        raise RuntimeError(str(error)) from None
    return code, difference


def edge_time(number):
    """Mid-crossing of reference edge number, with the step after the closing edge."""
    return FIRST_EDGE + number * PERIOD + (REFERENCE_STEP if number > CLOSE_EDGE else 0.0)


def reference_source(stop):
    points = ["0 0"]
    number = 0
    while edge_time(number) - EDGE / 2 < stop:
        rise = edge_time(number) - EDGE / 2
        fall = rise + PERIOD / 2
        points.append(f"{rise:.6g} 0 {rise + EDGE:.6g} {{vdd}} {fall:.6g} {{vdd}} {fall + EDGE:.6g} 0")
        number += 1
    return f"vref ref_source 0 pwl({' '.join(points)})\nrref ref_source ref 50\n"


def logic_line(name, points):
    """A logic output from a 50 ohm source: (time, level) pairs, 100 ps edges."""
    level = points[0][1]
    wave = [f"0 {{{level}*vdd}}"]
    for at, new in points[1:]:
        wave.append(f"{at:.6g} {{{level}*vdd}} {at + EDGE:.6g} {{{new}*vdd}}")
        level = new
    return f"v{name} {name}_source 0 pwl({' '.join(wave)})\nr{name} {name}_source {name} 50\n"


def loop_deck(folder, ring, trim, stop):
    header, netlist, _ = ngspice.signoff_environment()
    clear_end = edge_time(CLEAR_EDGE) + LOGIC_DELAY
    close = edge_time(CLOSE_EDGE) + LOGIC_DELAY
    lines = ["loop on the fitted behavioural oscillator and divider\n",
             f".include {header}\n", f".include {netlist}\n"]
    for model in ("osc_behavioural", "div_behavioural"):
        lines.append(f".include {ROOT / 'spice' / (model + '.sp')}\n")
    lines.append("vdd vdd 0 {vdd}\n")
    lines.append(reference_source(stop))

    # CLOSE
    # The force holds vctrl and vc1 until the divider runs; the pfd is enabled on the same edge.
    lines.append(logic_line("bias_en", [(0, 1)]))
    for bit in range(5):
        lines.append(logic_line(f"t{bit}", [(0, (trim >> bit) & 1)]))
    lines.append(logic_line("f1", [(0, FORCE[0]), (close, 0)]))
    lines.append(logic_line("f0", [(0, FORCE[1]), (close, 0)]))
    lines.append(logic_line("div_clr", [(0, 1), (clear_end, 0)]))
    lines.append(logic_line("div_run", [(0, 0), (close, 1)]))
    lines.append(logic_line("pfd_en", [(0, 0), (close, 1)]))

    # PUMP SIDE IN TRANSISTORS
    lines.append("xbias bias_en iref vbn vbp vdd 0 bias\n")
    lines.append("xpfd ref fb pfd_en up upb dn dnb win vdd 0 pfd\n")
    lines.append("xcp up upb dn dnb t0 t1 t2 t3 t4 f0 f1 iref vctrl vc1 vbn vbp vdd 0 cp\n")
    lines.append("xlpf vctrl vc1 0 lpf\n")
    lines.append("cw_up up 0 10f\ncw_upb upb 0 10f\ncw_dn dn 0 10f\ncw_dnb dnb 0 10f  ; 50 um each, as the loop\n")
    lines.append("cw_iref iref 0 40f\ncw_vbn vbn 0 40f\ncw_vbp vbp 0 40f  ; 200 um each, as the loop\n")
    lines.append("cw_vc1 vc1 0 20f\ncw_win win 0 20f\ncw_fb fb 0 20f  ; 100 um each, as the loop\n")

    # BEHAVIOURAL OSCILLATOR AND DIVIDER
    k = list(ring["coefficients"]) + [0.0] * (4 - len(ring["coefficients"]))
    c2 = float(np.mean(ring["c2_pair"]))
    lines.append(f"xosc vctrl phase 0 osc_behavioural centre={ring['centre']:.6g} f0={k[0]:.9g} "
                 f"k1={k[1]:.6g} k2={k[2]:.6g} k3={k[3]:.6g} f_nominal={TARGET:.6g} c_in={c2:.6g}\n")
    lines.append(f"xdiv phase div_clr div_run fb vdd 0 div_behavioural n={RATIO} lead={DIVIDER_LEAD} "
                 f"f_nominal={TARGET:.6g}\n")
    lines.append(".option method=trap\n")
    lines.append(f".save {LOOP_VECTORS} v(phase)\n")
    lines.append(f".tran 10p {stop:.6g} 0 {LOOP_STEP * 1e12:g}p\n")
    lines.append(".end\n")
    path = Path(folder) / "settle.sp"
    path.write_text("".join(lines))
    return path, close


def settle(folder, ring, trim, vdd, progress):
    stop = edge_time(CLOSE_EDGE + MOST_CYCLES + 1)
    path, close = loop_deck(folder, ring, trim, stop)
    data = Path(folder) / "settle.txt"
    session = ngspice.Session(path, folder)
    for command in ("set wr_singlescale", "set wr_vecnames"):
        session.command(command)
    started = time.time()
    cycles = 0
    errors = np.array([])
    while cycles < MOST_CYCLES:
        cycles += CHECK_CYCLES
        session.advance(edge_time(CLOSE_EDGE + cycles) + PERIOD / 2)
        session.command(f"wrdata {data} {LOOP_VECTORS}")
        wave = spice_io.read_wrdata(data)
        errors = measure.loop_phase_errors(wave["time"], wave["v(ref)"], wave["v(fb)"], vdd / 2, PERIOD,
                                           close)[1]
        worst = measure.residual(errors, min(LAST, errors.size))
        progress.write(f"cycle {errors.size}: error {errors[-1] * 1e12:.1f} ps, largest of the last "
                       f"{min(LAST, errors.size)} {worst * 1e12:.1f} ps, {time.time() - started:.0f} s\n")
        progress.flush()
        if errors.size >= LAST and worst < SETTLED:
            break
    session.close()
    return wave, errors, close


# FIGURES

def main():
    _, _, folder = ngspice.signoff_environment()
    vdd = ngspice.corner_parameter("vdd")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    with open(Path(folder) / "progress.txt", "w") as progress:
        progress.write("ring fit\n")
        progress.flush()
        ring = ring_fit(folder, vdd, corner, progress)
        trim, difference = logic_trim(ring["coefficients"], ring["centre"], vdd)
        progress.write(f"band {ring['band']}, lock vctrl {ring['v_lock']:.4f} V, trim {trim}; loop\n")
        progress.flush()
        wave, errors, close = settle(folder, ring, trim, vdd, progress)

    last = wave["time"] >= wave["time"][-1] - PERIOD
    after_close = wave["time"] >= close
    # the first fb edge against the reference edge that the close aims at, before the step
    fb_edges = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2)
    first_fb = fb_edges[fb_edges > close][0]
    aimed = FIRST_EDGE + (CLOSE_EDGE + 1) * PERIOD
    if abs(first_fb - aimed) > CLOSE_WINDOW:
        raise RuntimeError(f"first fb edge {(first_fb - aimed) * 1e12:.0f} ps from the aimed reference edge")
    low, high = wave["v(vctrl)"][after_close].min(), wave["v(vctrl)"][after_close].max()
    if low < FIT_MARGIN or high > vdd - FIT_MARGIN:
        raise RuntimeError(f"vctrl ran from {low:.3f} to {high:.3f} V, outside the fitted span")
    np.savetxt(Path(folder) / "phase_error.txt", errors * 1e12, fmt="%.2f", header="phase error fb - ref, ps")
    centre, coefficients = ring["centre"], ring["coefficients"]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"lock_band = {ring['band']}")
    for code, frequency in sorted(ring["table"].items()):
        print(f"band{code}_mid_ghz = {frequency / 1e9:.5f}")
    print(f"fit_f0_ghz = {coefficients[0] / 1e9:.6f}")
    for power in range(1, len(coefficients)):
        print(f"fit_k{power}_mhz_per_v{power} = {coefficients[power] / 1e6:.4f}")
    # includes the up and down ramps' lag, about equal and opposite
    print(f"fit_rms_mhz = {ring['scatter'] / 1e6:.3f}")
    print(f"fit_lock_vctrl_v = {ring['v_lock']:.4f}")
    print(f"kvco_mhz_per_v = {fit.curve_gain(coefficients, ring['v_lock'], centre) / 1e6:.2f}")
    print(f"c2_pf = {np.mean(ring['c2_pair']) * 1e12:.3f}")
    print(f"c2_up_pf = {ring['c2_pair'][0] * 1e12:.3f}")
    print(f"c2_down_pf = {ring['c2_pair'][1] * 1e12:.3f}")
    print(f"gain_count_difference = {difference}")
    print(f"trim = {trim}")
    print(f"first_fb_ps = {(first_fb - aimed) * 1e12:.1f}")
    print(f"reference_step_ps = {REFERENCE_STEP * 1e12:.0f}")
    # positive errors: fb lags ref
    print(f"start_error_ps = {abs(errors[0]) * 1e12:.1f}")
    print(f"start_lag_ps = {errors[0] * 1e12:.1f}")
    print(f"peak_error_ps = {np.max(np.abs(errors)) * 1e12:.1f}")
    print(f"residual_ps = {measure.residual(errors, LAST) * 1e12:.2f}")
    print(f"settle_cycles = {errors.size}")
    # 1 once the last 20 cycles lie within 40 ps, 0 when the run ended at its cycle limit
    print(f"settled = {int(measure.residual(errors, LAST) < SETTLED)}")
    print(f"lock_vctrl_v = {np.mean(wave['v(vctrl)'][last]):.4f}")
    print(f"vctrl_low_v = {low:.4f}")
    print(f"vctrl_high_v = {high:.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
