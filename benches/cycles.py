import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from eisrot import calibration, cosim, measure, model, ngspice, noise, pump_measure, spice_io, step  # noqa: E402
from eisrot.calibration import (CLOSE, EDGE, F_REF, KICK, LOGIC_DELAY, OPTIONS, PERIOD,  # noqa: E402
                                TARGET, children_cpu, divider_chain, divider_nodes, driven, header, lock_band,
                                lock_voltage, oscillator_side, run_deck)

# TIMING
# The ring is held and kicked at KICK; the logic, preloaded in the cycle before it closes the loop,
# raises div_run and pfd_en on the reference edge at CLOSE. The loop starts from its operating point.
FORCE_OPEN = 5.0e-9
LOCKED = 2                  # compared cycles in lock before the step
# Reference edges 75 ps earlier, so fb lags. The loop makes up the step and its overshoot within the
# ten counted cycles; under half a ring cycle of it (125 ps) leaves the count whole.
STEP = -75e-12
AFTER = int(os.environ.get("EISROT_CYCLES", "10"))  # cycles compared after the step, 10 to 20

# STEP CONTROL
# The same in every ring deck here: the trapezoidal error slows the ring (6.4 MHz at 3 ps, 12.5 at
# 4 ps against 1.5 ps at tt), so the lock voltage must be found at the step the loop runs with.
# The longest step whose held gain lies within 0.5% of the 1.5 ps one at every corner (R6-2; osc
# deck, band 5, 7, 9 held at the lock voltage -+30 mV over 8 to 20 ns, extracted ring, by hand on
# 763185c): 4 ps reads -0.64% at ss; 3 ps -0.36, 0.00 and -0.11% at ss, tt and ff. At 5 ps the ff
# gain read 332 MHz/V against 196.
# The decks take eisrot.calibration's options (trap, KLU, trtol=30 with xtrtol).
MAX_STEP = 3e-12

# CALIBRATION
# Bands, the release run and the force levels are eisrot.calibration's, as in the lock bench. The
# trim comes from the ring held at each force level from the start, as the logic counts it after
# its wait: the release run's windows 1.2 ns after each vctrl step read 54 counts (trim 13) at tt
# against the settled 63 (trim 9), missing the varactors' slow part (R6-1).
DESIGN_GAIN = 200e6         # Hz/V, first guess of the lock voltage only

# RING GAIN AT THE LOCK
# Settled points, vctrl held from the start at the lock voltage -+ 30 mV. The model takes this local
# gain, not the logic's secant between the force levels nor a ramp's (R4-2).
SETTLED_HALF = 0.03         # V
HELD_RECORD = 6e-9          # frequency window from CLOSE
HELD_SOURCE = 5.0           # ohm, as the lag's step

# VARACTORS' LAG
# The lower held run goes on as the reference of a 30 mV step from its level to the lock voltage,
# 4 ns after the kick as in the model bench; through 5 ohm vctrl steps within about 30 ps, not
# through 50 ohm and C2 (0.3 ns, as long as the fast part).
LAG_AT = CLOSE
LAG_RECORD = 16e-9          # the slow part takes about 20 ns at tt
LAG_FIT_FROM = 0.5e-9       # the step's edge kicks the phase over the first two cycles
LAG_SHARES = (1e-9, 3e-9)
# The divider's first stage loads p0 on alternate cycles: single cycles read the lag with about
# 0.24 MHz rms of misfit on a 6 MHz step at ff, pairs of cycles 0.08 (signoff sim on f3f5231).
LAG_STRIDE = 2

# PUMP TRANSFER
# As the model bench's offsets, after a lead-in group at the first offset that is not read. Two
# cycles an offset, both read: the first cycle after a step of the offset lay within 0.2 to 0.6 fC
# of the third at ff, beside the 2 fC allowed (signoff sim on f3f5231).
TRANSFER_OFFSETS = np.array([-150, -110, -90, -60, -40, -30, -20, -10, 0, 10, 20, 30, 40, 60, 90, 110, 150]) * 1e-12
TRANSFER_REPEATS = 2
TRANSFER_FIRST = 6e-9
TRANSFER_TOLERANCE = 2e-15  # C
SLOPE_HALF = 10e-12         # the transfer's slope over the static error -+ 10 ps

# TWO RUNS
AGREE_BEFORE_STEP = 1e-12   # the runs share every edge before the step

SPINE_SUPPLY = "i(v.xloop.vspine_supply)"  # the loop's probe on the spine's supply


# DECK PIECES

def report(folder, line):
    with open(Path(folder) / "progress.txt", "a") as stream:
        stream.write(f"{time.strftime('%H:%M:%S')} {line}\n")


def control(data, vectors, stop):
    return calibration.control(data, vectors, stop, MAX_STEP)


# RING GAIN AND LAG AT THE LOCK VOLTAGE

def held_run(environment, vdd, band, levels, stop, name):
    """Rising p0 edges from CLOSE, vctrl held at levels[0] and, from LAG_AT, at levels[-1]."""
    folder = environment[2]
    release = CLOSE + LOGIC_DELAY
    data = Path(folder) / f"{name}.txt"
    wave = [f"0 {levels[0]:.6g}"]
    if levels[-1] != levels[0]:
        wave.append(f"{LAG_AT:.6g} {levels[0]:.6g} {LAG_AT + EDGE:.6g} {levels[-1]:.6g}")
    lines = header(f"cycles: band {band}, vctrl {' then '.join(f'{v:.4f}' for v in levels)} V", environment)
    lines += oscillator_side(vdd, [(0.0, band)], [(0, 0), (release, 1)], [(0, 1), (release, 0)])
    lines.append(f"vvctrl vctrl_source 0 pwl({' '.join(wave)})\nrvctrl vctrl_source vctrl {HELD_SOURCE:g}\n")
    lines += control(data, ["v(p0)"], stop)
    run_deck(name, lines, folder)
    wave = spice_io.read_wrdata(data)
    rising = measure.crossings(wave["time"], wave["v(p0)"], vdd / 2, "rise")
    edges = rising[rising >= CLOSE]
    if edges.size < 16:
        raise RuntimeError(f"{name}: {edges.size} ring cycles after the close")
    return edges


def held_frequency(edges, name):
    """(frequency over the held window, its change from the window's first half to its second)."""
    edges = edges[edges <= CLOSE + HELD_RECORD]
    if edges.size < 16:
        raise RuntimeError(f"{name}: {edges.size} ring cycles in the held window")
    half = edges.size // 2
    first = half / (edges[half] - edges[0])
    second = (edges.size - 1 - half) / (edges[-1] - edges[half])
    return (edges.size - 1) / (edges[-1] - edges[0]), second - first


def ring_at_lock(runs, v_lock):
    """The gain at the lock voltage from the held runs, and the lag from the step against the lower one."""
    voltages = [v_lock - SETTLED_HALF, v_lock + SETTLED_HALF]
    held = [held_frequency(runs[name], name) for name in ("cycles_held_low", "cycles_held_high")]
    frequencies = [frequency for frequency, _ in held]
    try:
        gain = measure.settled_gain(voltages, frequencies, v_lock, SETTLED_HALF)
        lag = measure.varactor_lag(runs["cycles_lag_step"], runs["cycles_held_low"], LAG_AT + EDGE / 2,
                                   LAG_FIT_FROM, LAG_SHARES, LAG_STRIDE)
    except ValueError as error:
        raise RuntimeError(f"ring at the lock voltage: {error}") from None
    if not gain > 0:
        raise RuntimeError(f"ring gain {gain:g} Hz/V at the lock voltage")
    return {"settled": gain, "voltages": voltages, "frequencies": frequencies,
            "drifts": [drift for _, drift in held], "lag": lag}


# PUMP AND FILTER

def pump_run(environment, vdd, trim, v_lock):
    """Icp up and down at the lock voltage and trim, and the filter's R and C1 at 1 MHz."""
    folder = environment[2]
    lines = header("cycles: pump at the lock voltage", environment)
    lines.append("vdd vdd 0 {vdd}\n")
    lines.append(driven("bias_en", [(0, 1)], vdd))
    for bit in range(5):
        lines.append(driven(f"t{bit}", [(0, (trim >> bit) & 1)], vdd))
    lines.append(driven("f0", [(0, 0)], vdd) + driven("f1", [(0, 0)], vdd))
    # ref rises once and up stays high; pfd_en then clears it and fb rises once: dn stays high
    lines.append(driven("ref", [(0, 0), (10e-9, 1)], vdd))
    lines.append(driven("fb", [(0, 0), (70e-9, 1)], vdd))
    lines.append(driven("pfd_en", [(0, 0), (3e-9, 1), (60e-9, 0), (64e-9, 1)], vdd))
    lines.append("xbias bias_en iref vbn vbp vdd 0 bias\n")
    lines.append("xpfd ref fb pfd_en up upb dn dnb win vdd 0 pfd\n")
    lines.append("cwin win 0 20f\n")
    lines.append("xcp up upb dn dnb t0 t1 t2 t3 t4 f0 f1 iref vctrl vc1 vbn vbp vdd 0 cp\n")
    lines.append(f"vvctrl vctrl 0 {v_lock:.6g}\nvvc1 vc1 0 {v_lock:.6g}\n")
    lines.append(f"xfilter probe probe_c1 0 lpf\nvprobe probe 0 dc {v_lock:.6g} ac 1\n")
    lines += [OPTIONS, ".control\n", "set num_threads=1\n", "tran 20p 120n 0 200p\n",
              "meas tran up avg i(vvctrl) from=35n to=58n\n",
              "meas tran down avg i(vvctrl) from=95n to=118n\n",
              "echo FIGURE up $&up\n", "echo FIGURE down $&down\n",
              "ac lin 1 1meg 1meg\n", "let z = -1/vprobe#branch\n",
              "let z_real = real(z)\n", "let z_imag = imag(z)\n",
              "echo FIGURE z_real $&z_real\n", "echo FIGURE z_imag $&z_imag\n",
              ".endc\n", ".end\n"]
    text, cpu, wall = run_deck("cycles_pump", lines, folder)
    figures = spice_io.deck_figures(text, "cycles_pump")
    missing = {"up", "down", "z_real", "z_imag"} - set(figures)
    if missing:
        raise RuntimeError(f"pump run gave no {', '.join(sorted(missing))}")
    # a sourcing pump drives current into vctrl's source
    up, down = figures["up"], -figures["down"]
    if not (up > 0 and down > 0):
        raise RuntimeError(f"pump currents of the wrong sign: up {up:g} A, down {down:g} A")
    omega = 2 * np.pi * 1e6
    return {"up": up, "down": down, "r": figures["z_real"], "c1": -1 / (omega * figures["z_imag"]),
            "cpu": cpu, "wall": wall}


def pump_transfer(environment, vdd, trim, v_lock):
    """(fb minus ref in s, net charge a reference cycle in C) at the trim, vctrl held at the lock voltage.

    The model bench's deck: PFD and pump, fb's offset stepped over +-150 ps.
    """
    netlist_header, netlist, folder = environment
    offsets = np.concatenate((TRANSFER_OFFSETS[:1], TRANSFER_OFFSETS))
    ref, fb, _ = pump_measure.transfer_edges(offsets, TRANSFER_REPEATS, TRANSFER_FIRST, PERIOD)
    data = Path(folder) / "cycles_pump_transfer.txt"
    values = {"HEADER": netlist_header, "NETLIST": netlist, "VCTRL": f"{v_lock:.6g}",
              "STOP": f"{ref[-1] + PERIOD / 2 + 0.1e-9:.6g}", "DATA": data,
              "REF_PWL": pump_measure.edge_pwl(ref, PERIOD / 2, EDGE, vdd),
              "FB_PWL": pump_measure.edge_pwl(fb, PERIOD / 2, EDGE, vdd),
              **{f"T{bit}": f"{vdd * ((trim >> bit) & 1):.6g}" for bit in range(5)}}
    text = (ROOT / "benches" / "model_pump_transfer.sp").read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if re.search(r"@\w+@", text):
        raise RuntimeError("model_pump_transfer.sp: a token is left unfilled")
    run_deck("cycles_pump_transfer", [text], folder)
    wave = spice_io.read_wrdata(data)
    # a breakpoint can print one time twice
    keep = np.concatenate(([True], np.diff(wave["time"]) > 0))
    wave = {key: value[keep] for key, value in wave.items()}
    # cycles run from one quiet mid-point to the next
    boundaries = np.concatenate((ref - PERIOD / 2, [ref[-1] + PERIOD / 2]))
    try:
        charges = pump_measure.cycle_charges(wave["time"], wave["i(vvctrl)"] + wave["i(vvc1)"], boundaries)
        charges = pump_measure.settled_charges(charges[TRANSFER_REPEATS:], TRANSFER_REPEATS, TRANSFER_TOLERANCE)
        static = pump_measure.transfer_zero(TRANSFER_OFFSETS, charges)
        slope = pump_measure.transfer_slope(TRANSFER_OFFSETS, charges, static, SLOPE_HALF)
    except ValueError as error:
        raise RuntimeError(f"pump transfer: {error}") from None
    if not slope > 0:
        raise RuntimeError(f"pump transfer slope {slope:g} A at the static error")
    return {"errors": TRANSFER_OFFSETS.copy(), "charges": charges, "static": static, "slope": slope}


# LOGIC

def build_logic(folder, band, trim):
    """The RTL preloaded one cycle before it closes the loop, compiled for d_cosim."""
    # CLEAR has passed, the counter clears the divider, and div_run and pfd_en rise on the next
    # reference edge. The force is already released, so vctrl and vc1 keep the lock voltage that the
    # operating point gives them.
    preload = ["cosim.control.registers.band_override_enable = 1'b1;",
               f"cosim.control.registers.band_override = 4'd{band};",
               "cosim.control.registers.trim_override_enable = 1'b1;",
               f"cosim.control.registers.trim_override = 5'd{trim};",
               f"cosim.control.sequencer.band = 4'd{band};",
               f"cosim.control.sequencer.trim = 5'd{trim};",
               "cosim.control.sequencer.ring_hold = 1'b0;",
               "cosim.control.sequencer.force_level = 2'b00;",
               "cosim.control.sequencer.state = cosim.control.sequencer.CLOSED;",
               "cosim.control.sequencer.counter.phase = cosim.control.sequencer.counter.LOOP_CLEAR;",
               "cosim.control.sequencer.counter.div_clr = 1'b1;"]
    return cosim.build(folder, "cycles_logic", "Control logic preloaded one cycle before it closes the loop.",
                       preload)


DRIVEN = {"kick", "long", "det_en", "b0", "b1", "b2", "b3", "t0", "t1", "t2", "t3", "t4", "f0", "f1", "pfd_en",
          "div_run", "div_clr"}


def logic_lines(library, vdd, preloaded_high):
    """The logic in d_cosim driving every control line of the loop."""
    analog = {"ref": "ref", "fb": "fb", "cw": "cw", "taps_ok": "taps_ok", "win": "win", "rst_n": "logic_high"}
    analog.update({f"q{k}": f"q{k}" for k in range(5)})
    # The ring was held and kicked before the preloaded state; those start pulses join the logic's own
    # ring_hold and kick lines, crossing mid-supply at KICK as the lines do in the release run.
    # d_cosim gives its first outputs one delay into the run, so every line that the preloaded state
    # holds high also gets a start pulse until then: the operating point sees the preloaded state.
    early, late = KICK - EDGE / 2, KICK + EDGE / 2
    settled = 3 * LOGIC_DELAY
    pulses = {"hold": f"pwl(0 {vdd:.4g} {early:.6g} {vdd:.4g} {late:.6g} 0)",
              "kick": f"pwl(0 0 {early:.6g} 0 {late:.6g} {vdd:.4g} {CLOSE:.6g} {vdd:.4g} {CLOSE + EDGE:.6g} 0)"}
    for name in preloaded_high:
        pulses[name] = f"pwl(0 {vdd:.4g} {settled:.6g} {vdd:.4g} {settled + EDGE:.6g} 0)"
    sources = {name: name for name in DRIVEN}
    sources["hold"] = "ring_hold"
    return cosim.lines(library, vdd, analog, sources, pulses)


# WHOLE LOOP

def reference_edges(first_fb, shift):
    """Mid-crossings of ref: CLOSE, then on the predicted fb edges, LOCKED cycles, then `shift` on."""
    edges = [CLOSE]
    for k in range(LOCKED + AFTER + 1):
        edges.append(first_fb + k * PERIOD + (shift if k >= LOCKED else 0.0))
    return np.array(edges)


def reference_source(edges, vdd):
    """ref from a 50 ohm source, 100 ps edges, high for half a period after each rising edge."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdd),
                   (edge + PERIOD / 2 - EDGE / 2, vdd), (edge + PERIOD / 2 + EDGE / 2, 0.0)]
    wave = " ".join(f"{at:.6g} {level:.4g}" for at, level in points)
    return f"vref ref_source 0 pwl({wave})\nrref ref_source ref 50\n"


def loop_body(environment, vdd, v_lock, reference, title):
    lines = header(title, environment)
    lines.append("vdd vdd 0 {vdd}\n")
    lines.append(reference)
    lines.append(driven("bias_en", [(0, 1)], vdd))
    lines.append("xloop ref vdd 0 pfd_en t0 t1 t2 t3 t4 f0 f1 b0 b1 b2 b3 hold kick long div_run div_clr "
                 "det_en bias_en vctrl fb win cw taps_ok q0 q1 q2 q3 q4 p0 p1 p2 p3 p4 p5 p6 p7 "
                 "end0 end1 end2 end3 end4 end5 end6 end7 loop\n")
    # logic inputs: the wire loads are in the loop; q carries the logic's own input
    lines += [f"cq{k} q{k} 0 2f\n" for k in range(5)]
    # vctrl is held at the lock voltage until FORCE_OPEN; vc1 follows it through R
    lines.append(f"vforce vctrl_force 0 {v_lock:.6g}\nsforce vctrl_force vctrl force_on 0 force_switch\n")
    lines.append(f".model force_switch sw vt={vdd / 2:.4g} vh=0 ron=10 roff=1e12\n")
    return lines


# OPERATING POINT

def operating_point(environment, vdd, band, trim, v_lock):
    """Node voltages of the whole loop with the logic's lines at their preloaded levels.

    The loop deck starts from these. From a supply ramp the bias core and the pump's matching
    amplifier still drift after 200 ns, and the pump's charge a cycle at zero phase error with them.
    """
    folder = environment[2]
    lines = loop_body(environment, vdd, v_lock, driven("ref", [(0, 0)], vdd),
                      f"cycles: operating point of the whole loop, band {band}")
    lines.append(f"vforce_on force_on 0 {vdd:.4g}\n")
    levels = {"hold": 1, "kick": 0, "long": 0, "det_en": 0, "f0": 0, "f1": 0, "pfd_en": 0, "div_run": 0,
              "div_clr": 1}
    levels.update({f"b{bit}": (band >> bit) & 1 for bit in range(4)})
    levels.update({f"t{bit}": (trim >> bit) & 1 for bit in range(5)})
    for name, level in sorted(levels.items()):
        lines.append(driven(name, [(0, level)], vdd))
    data = Path(folder) / "cycles_operating_point.raw"
    lines += [".control\n", "set num_threads=1\n", "op\n", "set filetype=ascii\n",
              f"write {data}\n", ".endc\n", ".end\n"]
    _, cpu, wall = run_deck("cycles_operating_point", lines, folder)
    voltages = spice_io.read_operating_point(data)
    missing = {"vctrl", "xloop.vc1", "p0", "fb"} - set(voltages)
    if missing:
        raise RuntimeError(f"operating point without {', '.join(sorted(missing))}")
    if abs(voltages["vctrl"] - v_lock) > 1e-3:
        raise RuntimeError(f"vctrl {voltages['vctrl']:.4f} V at the operating point, forced to {v_lock:.4f} V")
    return voltages, cpu, wall


# driven by the deck's sources: no initial condition
SOURCED = {"vdd", "vctrl_force", "force_on"}


def loop_run(environment, vdd, band, trim, v_lock, voltages, library, edges, name):
    folder = environment[2]
    stop = edges[-1] + PERIOD / 2 + 1e-9
    data = Path(folder) / f"{name}.txt"
    high = {"div_clr"} | {f"b{bit}" for bit in range(4) if (band >> bit) & 1} \
        | {f"t{bit}" for bit in range(5) if (trim >> bit) & 1}
    lines = loop_body(environment, vdd, v_lock, reference_source(edges, vdd),
                      f"cycles: whole loop, band {band}, started in lock, {name}")
    lines.append(f"vforce_on force_on 0 pwl(0 {vdd:.4g} {FORCE_OPEN:.6g} {vdd:.4g} {FORCE_OPEN + EDGE:.6g} 0)\n")
    lines += spice_io.initial_conditions(voltages, SOURCED)
    lines += logic_lines(library, vdd, high)
    vectors = (["v(ref)", "v(p0)", "v(vctrl)", "v(xloop.vc1)", "i(vdd)", SPINE_SUPPLY, "v(xloop.up)", "v(xloop.dn)",
                "v(pfd_en)", "v(div_run)", "v(hold)", "v(kick)", "v(b0)", "v(t0)"]
               + divider_nodes("xloop.xdivider"))
    # Without uic: the operating point, solved with every node held at its initial condition, keeps
    # the compact models' inner nodes too. With uic they start at 0 V, and the bias core fell into
    # its slow start (iref 0.26 V in place of 0.37 V) as if from power-up.
    lines += control(data, vectors, stop)
    # A stop and resume in the deck would give progress, but a "stop when time >" condition fires again
    # at every later point, so the run would end at the first mark.
    report(folder, f"{name} started: {stop * 1e9:.0f} ns of the whole loop, about 10 to 20 s of CPU a ns")
    run_deck(name, lines, folder)
    report(folder, f"{name} done")
    return spice_io.read_wrdata(data)


# MAIN

def main():
    environment = ngspice.signoff_environment()
    folder = environment[2]
    vdd = ngspice.corner_parameter("vdd")
    (Path(folder) / "progress.txt").write_text("")
    if not 10 <= AFTER <= 20:
        raise RuntimeError(f"EISROT_CYCLES {AFTER} outside 10 to 20")

    codes, band_frequencies, cpu_bands, wall_bands = calibration.band_sweep(environment, vdd, largest=MAX_STEP)
    band = lock_band(codes, band_frequencies)
    f_mid = float(band_frequencies[list(codes).index(band)])
    v_start = min(max(vdd / 2 + (TARGET - f_mid) / DESIGN_GAIN, 0.3), vdd - 0.3)
    report(folder, f"band {band}, {f_mid / 1e9:.4f} GHz at mid-supply, {cpu_bands:.0f} CPU s")

    release = calibration.release_run(environment, vdd, band, v_start, largest=MAX_STEP)
    v_lock, kvco = lock_voltage(release["points"], vdd)
    cpu = children_cpu()
    (f_low, f_high), _ = calibration.force_levels(environment, vdd, band, MAX_STEP)
    release["cpu"] += children_cpu() - cpu
    trim, difference = calibration.level_trim(f_low, f_high)
    report(folder, f"lock voltage {v_lock:.4f} V, gain {kvco / 1e6:.1f} MHz/V, trim {trim}, "
                   f"{release['cpu']:.0f} CPU s")

    # the two long runs first, then the short ones on whichever slot frees
    low, high = v_lock - SETTLED_HALF, v_lock + SETTLED_HALF
    long_stop, short_stop = LAG_AT + LAG_RECORD, CLOSE + HELD_RECORD
    cpu = children_cpu()
    with ThreadPoolExecutor(2) as pool:
        held_jobs = {"cycles_held_low": pool.submit(held_run, environment, vdd, band, [low], long_stop,
                                                    "cycles_held_low"),
                     "cycles_lag_step": pool.submit(held_run, environment, vdd, band, [low, v_lock], long_stop,
                                                    "cycles_lag_step"),
                     "cycles_held_high": pool.submit(held_run, environment, vdd, band, [high], short_stop,
                                                     "cycles_held_high")}
        pump_job = pool.submit(pump_run, environment, vdd, trim, v_lock)
        transfer_job = pool.submit(pump_transfer, environment, vdd, trim, v_lock)
        runs = {name: job.result() for name, job in held_jobs.items()}
        pump, transfer = pump_job.result(), transfer_job.result()
    cpu_ring_pump = children_cpu() - cpu
    ring = ring_at_lock(runs, v_lock)
    lag = ring["lag"]
    write_lag(folder, lag)
    report(folder, f"ring gain at the lock {ring['settled'] / 1e6:.1f} MHz/V from settled points; lag: slow part "
                   f"{lag['fraction']:.3f}, {lag['slow'] * 1e9:.2f} ns, fast {lag['fast'] * 1e9:.3f} ns")
    report(folder, f"pump up {pump['up'] * 1e3:.3f} mA, down {pump['down'] * 1e3:.3f} mA, "
                   f"transfer {transfer['slope'] * 1e3:.3f} mA at {transfer['static'] * 1e12:.1f} ps; "
                   f"ring and pump decks {cpu_ring_pump:.0f} CPU s")

    cpu = children_cpu()
    library = build_logic(folder, band, trim)
    cpu_logic = children_cpu() - cpu
    report(folder, f"logic compiled, {cpu_logic:.0f} CPU s")

    voltages, cpu_point, _ = operating_point(environment, vdd, band, trim, v_lock)
    report(folder, f"operating point: {len(voltages)} nodes, {cpu_point:.0f} CPU s")

    # The first fb edge comes where the release run put it, moved by the ring's frequency change
    # from the start voltage to the lock voltage over the cycles before it.
    cycles_before = (release["trigger"] - KICK) * release["f_start"]
    first_fb = release["first_fb"] + cycles_before * (1 / TARGET - 1 / release["f_start"])
    edges = {"stepped": reference_edges(first_fb, STEP), "still": reference_edges(first_fb, 0.0)}
    cpu, started = children_cpu(), time.time()
    with ThreadPoolExecutor(2) as pool:
        jobs = {case: pool.submit(loop_run, environment, vdd, band, trim, v_lock, voltages, library, edges[case],
                                  f"cycles_loop_{case}") for case in edges}
        waves = {case: job.result() for case, job in jobs.items()}
    cpu_loop, wall_loop = children_cpu() - cpu, time.time() - started
    report(folder, f"loops done, {cpu_loop:.0f} CPU s")
    cpu_parts = {"bands": cpu_bands, "release": release["cpu"], "ring_pump": cpu_ring_pump, "logic": cpu_logic,
                 "point": cpu_point, "loop": cpu_loop}
    ring["secant"] = kvco
    return analyse(waves, edges, vdd, folder, band, v_lock, ring, trim, difference, pump, transfer,
                   release, cpu_parts, wall_loop)


def write_lag(folder, lag):
    with open(Path(folder) / "lag_response.txt", "w") as table:
        table.write("t_ns change_mhz fit_mhz\n")
        for row in zip(lag["times"], lag["change"], lag["fit"]):
            table.write(f"{row[0] * 1e9:.4f} {row[1] / 1e6:.4f} {row[2] / 1e6:.4f}\n")


def phase_errors(wave, edges, half):
    """(reference edges, fb minus ref) at the LOCKED + AFTER + 1 compared edges of one run."""
    t = wave["time"]
    ref_edges, errors = measure.loop_phase_errors(t, wave["v(ref)"], wave["v(fb)"], half, PERIOD,
                                                  after=edges[1] - PERIOD / 2)
    compared = LOCKED + AFTER + 1
    if errors.size < compared:
        raise RuntimeError(f"{errors.size} compared reference edges, need {compared}")
    return ref_edges[:compared], errors[:compared]


def analyse(waves, edges, vdd, folder, band, v_lock, ring, trim, difference, pump, transfer, release, cpu,
            wall_loop):
    # PHASE ERRORS
    half = vdd / 2
    compared = LOCKED + AFTER + 1
    ref_edges, errors = phase_errors(waves["stepped"], edges["stepped"], half)
    _, still = phase_errors(waves["still"], edges["still"], half)
    try:
        response = step.run_difference(errors, still, LOCKED, AGREE_BEFORE_STEP)
    except ValueError as error:
        raise RuntimeError(f"the two loop runs: {error}") from None
    after_step = errors[LOCKED:]

    # OSCILLATOR COUNT AND POWER
    wave = waves["stepped"]
    t = wave["time"]
    p0_rising = measure.crossings(t, wave["v(p0)"], half, "rise")
    osc_cycles = step.cycles_between(p0_rising, ref_edges[LOCKED], ref_edges[LOCKED + 10])
    power = step.mean_power(t, wave["i(vdd)"], vdd, ref_edges[0], ref_edges[LOCKED])
    # the spine's probe carries its current from vdd into the spine: the sign of a source's load is opposite
    spine_power = step.mean_power(t, -wave[SPINE_SUPPLY], vdd, ref_edges[0], ref_edges[LOCKED])

    # START
    # From the close to the first compared edge the pump is idle and vctrl floats at the lock voltage.
    start_edges = p0_rising[(p0_rising > CLOSE) & (p0_rising < ref_edges[0])]
    if start_edges.size < 8:
        raise RuntimeError(f"{start_edges.size} ring cycles between the close and the first compared edge")
    f_start = (start_edges.size - 1) / (start_edges[-1] - start_edges[0])

    # MODEL
    latency = step.chain_latency(divider_chain(wave, "xloop.xdivider", half))
    pfd_delay = float(np.median(measure.edge_delay(t, wave["v(ref)"], wave["v(xloop.up)"], half)))
    delay = model.loop_delay(pfd_delay, float(np.median(latency)), F_REF)
    charge_delay = pfd_delay + float(np.median(latency))
    lag = ring["lag"]
    plant = dict(kvco_hz_per_v=ring["settled"], icp_a=transfer["slope"], r_ohm=pump["r"], c1_f=pump["c1"],
                 c2_f=release["c2"], delay_s=delay)
    loop = step.LaggedLoop(**plant, lag_fraction=lag["fraction"], lag_tau_s=lag["slow"], lag_fast_tau_s=lag["fast"])
    unlagged = model.Loop(**plant)
    # The model runs both cases from the transistors' start: the close error as a step at the first
    # edge, and the ring off frequency by what it ran at before the first edge.
    start_v = (f_start - TARGET) / ring["settled"]
    offset = transfer["static"] - still[0]
    cases = {"still": [(0, offset)], "stepped": [(0, offset), (LOCKED, STEP)]}
    try:
        modelled = {case: loop.transfer_errors(steps, compared, charge_delay, transfer["errors"],
                                               transfer["charges"], start_v) for case, steps in cases.items()}
        plain = {case: unlagged.transfer_errors(steps, compared, charge_delay, transfer["errors"],
                                                transfer["charges"], start_v) for case, steps in cases.items()}
    except ValueError as error:
        raise RuntimeError(f"model through the pump's transfer: {error}") from None
    model_response = modelled["stepped"][LOCKED:] - modelled["still"][LOCKED:]
    step_error = step.step_error_pct(response, model_response, STEP)
    step_error_no_lag = step.step_error_pct(response, plain["stepped"][LOCKED:] - plain["still"][LOCKED:], STEP)
    # beside it: the linear sampled loop at the transfer's slope, and one run alone against its model
    linear = loop.sampled_step_errors(STEP, AFTER + 1, charge_delay)
    step_error_linear = step.step_error_pct(response, linear, STEP)
    single_error = step.step_error_pct(errors, modelled["stepped"], STEP)
    still_error = step.step_error_pct(still, modelled["still"], STEP)

    np.savetxt(Path(folder) / "phase_error.txt",
               np.column_stack([np.arange(compared) - LOCKED, still * 1e12, errors * 1e12,
                                modelled["still"] * 1e12, modelled["stepped"] * 1e12,
                                np.concatenate((np.zeros(LOCKED), response)) * 1e12,
                                np.concatenate((np.zeros(LOCKED), model_response)) * 1e12]),
               fmt=["%d"] + ["%.2f"] * 6,
               header="edge from the step; ps: transistors without the step, with it; model without, with; "
                      "difference of the transistors, of the model")

    print("# whole loop in transistors (extracted ring, other blocks schematic), logic in d_cosim (Verilator), "
          "preloaded one cycle before the close; two runs from one start, with and without the step")
    print("# model: sampled loop through the pump's transfer measured in this run, the varactors' lag measured "
          "in this run, both runs' cases from the transistors' start; step_error_pct on the difference of the two runs")
    print(f"# ring gain: settled points at the lock voltage -+ {SETTLED_HALF * 1e3:.0f} mV, vctrl held "
          f"(eisrot.measure.settled_gain), {', '.join(f'{f / 1e9:.5f}' for f in ring['frequencies'])} GHz at "
          f"{', '.join(f'{v:.4f}' for v in ring['voltages'])} V")
    print(f"# lag: {SETTLED_HALF * 1e3:.0f} mV step of vctrl to the lock voltage against the lower held run "
          "(eisrot.measure.varactor_lag)")
    print(f"time_step_ps = {MAX_STEP * 1e12:g}")
    print(f"lock_band = {band}")
    print(f"lock_vctrl_v = {v_lock:.4f}")
    print(f"kvco_mhz_per_v = {ring['secant'] / 1e6:.1f}")
    print(f"kvco_lock_mhz_per_v = {ring['settled'] / 1e6:.1f}")
    print(f"held_drift_mhz = {max(ring['drifts'], key=abs) / 1e6:.2f}")
    print(f"lag_step_mhz = {lag['final'] / 1e6:.4f}")
    print(f"lag_share_1ns = {lag['shares'][0]:.4f}")
    print(f"lag_share_3ns = {lag['shares'][1]:.4f}")
    print(f"a_slow = {lag['fraction']:.4f}")
    print(f"tau_slow_ns = {lag['slow'] * 1e9:.4f}")
    print(f"tau_fast_ns = {lag['fast'] * 1e9:.4f}")
    print(f"start_offset_mhz = {(f_start - TARGET) / 1e6:.2f}")
    print(f"trim_code = {trim}")
    print(f"gain_count_difference = {difference}")
    print(f"icp_up_ma = {pump['up'] * 1e3:.4f}")
    print(f"icp_down_ma = {pump['down'] * 1e3:.4f}")
    print(f"transfer_slope_ma = {transfer['slope'] * 1e3:.4f}")
    print(f"transfer_static_ps = {transfer['static'] * 1e12:.2f}")
    print(f"filter_r_ohm = {pump['r']:.1f}")
    print(f"filter_c1_pf = {pump['c1'] * 1e12:.2f}")
    print(f"vctrl_cap_pf = {release['c2'] * 1e12:.3f}")
    print(f"pfd_delay_ps = {pfd_delay * 1e12:.1f}")
    print(f"divider_latency_ps = {np.median(latency) * 1e12:.1f}")
    print(f"release_margin_ps = {release['release_margin'] * 1e12:.1f}")
    print(f"close_error_ps = {errors[0] * 1e12:.1f}")
    print(f"start_lag_ps = {after_step[0] * 1e12:.1f}")
    print(f"osc_cycles = {osc_cycles}")
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"spine_power_mw = {spine_power * 1e3:.2f}")
    print(f"analog_power_mw = {(power - spine_power) * 1e3:.2f}")
    print(f"compared_cycles = {compared - 1}")
    print(f"step_error_pct = {step_error:.2f}")
    print(f"step_error_no_lag_pct = {step_error_no_lag:.2f}")
    print(f"step_error_linear_pct = {step_error_linear:.2f}")
    print(f"step_error_one_run_pct = {single_error:.2f}")
    print(f"still_error_pct = {still_error:.2f}")
    print(f"model_open_loop_crossover_mhz = {loop.crossover_hz() / 1e6:.3f}")
    print(f"model_phase_margin_deg = {loop.phase_margin_deg():.2f}")
    print(f"model_phase_margin_no_lag_deg = {unlagged.phase_margin_deg():.2f}")
    for part in ("bands", "release", "ring_pump", "logic", "point"):
        print(f"cpu_{part}_s = {cpu[part]:.0f}")
    print(f"loop_cpu_s = {cpu['loop']:.0f}")
    print(f"loop_wall_s = {wall_loop:.0f}")
    # as before the lag runs: every deck, the logic's compilation left out
    print(f"cpu_s = {sum(cpu.values()) - cpu['logic']:.0f}", flush=True)
    # last, since it fails when the step did not leave fb lagging
    print(f"error_drop_ps = {step.error_drop(after_step, 10) * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
