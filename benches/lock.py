import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from eisrot import calibration, measure, ngspice, spice_io

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 8e-9
FIRST_EDGE = 2e-9
EDGE = 100e-12

# Force codes f1 f0 of the pump: 01, 10 and 11 hold 0.375, 0.5 and 0.625 of the supply. The logic
# leaves vctrl on the mid level before it closes the loop, and the residual follows how far that lies
# from the lock voltage: the loop moves C1 the rest of the way through R (R C1 = 300 ns), with fb off
# by about T dV/(Icp R) meanwhile. On the cell before its strap band at typical and 3 ps, band 7 ran
# 14 MHz fast on the mid level, the reference step made fb lead, and the frequency and phase errors
# settled together (39.9 ps over cycles 20 to 39, signoff sim on 9af6893). On the present cell band 7
# runs 6.0 MHz slow there, the two oppose, and the run read 119.08 ps (sign-off run of 57c0659;
# pending lock_typical). From the low level they oppose too (make settle-full: within 40 ps from
# cycle 71, on the older cell).
PRESETS = {"mid": (1, 0), "low": (0, 1), "high": (1, 1)}

# The start error is a reference phase step: from the first edge after the closing one, ref comes
# this much later, so fb leads by the step less the divider's release offset (-190 ps at typical).
# 0.4 ns keeps the start error above 500 ps over the release offsets of the divider bench (-336 to
# -118 ps at typical). At trim 16 and 5 ps, from 0.5 ns the overshoot reached 44 ps, past SETTLED, and
# the run took 39 cycles; from 0.4 ns it peaked at 34 ps and the run took 30.
REFERENCE_STEP = 0.4e-9
KICK_EDGE = 0                                     # hold released and kick on this reference edge
CLOSE_EDGE = 2                                    # the loop closes on this reference edge

# The bench reads the run every 5 reference cycles, then after every compared cycle once there are
# LAST, and stops it once the last LAST all lie within SETTLED, or after MOST_CYCLES (--cycles). Each
# read ends half a period and a margin after a stepped ref edge, so that edge is compared.
CHECK_CYCLES = 5
PAUSE_MARGIN = 0.1e-9
LAST = 20
SETTLED = 40e-12
MOST_CYCLES = 40
VECTORS = "v(ref) v(fb) v(vctrl) v(p0) v(win) i(vdd)"


def driven(name, points):
    """A control line from a 50 ohm source with 100 ps edges: (time, level 0 or 1) pairs."""
    level = points[0][1]
    wave = [f"0 {{{level}*vdd}}"]
    for at, new in points[1:]:
        wave.append(f"{at:.6g} {{{level}*vdd}} {at + EDGE:.6g} {{{new}*vdd}}")
        level = new
    source = f"pwl({' '.join(wave)})" if len(points) > 1 else f"{{{level}*vdd}}"
    return f"v{name} {name}_source 0 {source}\nr{name} {name}_source {name} 50\n"


def reference(stop):
    """125 MHz from 50 ohm with 100 ps edges, half-supply crossings at the edges, stepped after close."""
    points = []
    for index in range(int((stop - FIRST_EDGE) / PERIOD) + 1):
        edge = FIRST_EDGE + index * PERIOD + (REFERENCE_STEP if index > CLOSE_EDGE else 0)
        points += [(edge - EDGE / 2, 0), (edge + EDGE / 2, 1),
                   (edge + PERIOD / 2 - EDGE / 2, 1), (edge + PERIOD / 2 + EDGE / 2, 0)]
    wave = " ".join(f"{at:.6g} {{{level}*vdd}}" for at, level in points)
    return f"vref ref_source 0 pwl(0 0 {wave})\nrref ref_source ref 50\n"


def pause(close, cycles):
    """Time by which the given number of stepped ref edges after the close can be compared."""
    return close + cycles * PERIOD + REFERENCE_STEP + PERIOD / 2 + PAUSE_MARGIN


def body(band, trim, preset, cycles):
    """The loop and its sources, shared by the operating point and the transient."""
    header, netlist, _ = ngspice.signoff_environment()
    release = FIRST_EDGE + KICK_EDGE * PERIOD
    close = FIRST_EDGE + CLOSE_EDGE * PERIOD
    clear = close - PERIOD
    stop = pause(close, cycles) + PERIOD
    f1, f0 = PRESETS[preset]
    lines = [f"whole loop, band {band}, preset {preset}\n",
             f".include {header}\n", f".include {netlist}\n"]
    for parent in ("line", "ring", "divider", "loop"):
        lines.append(f".include {ROOT / 'spice' / (parent + '.sp')}\n")
    lines.append("vdd vdd 0 {vdd}\n")
    lines.append(reference(stop + PERIOD))

    # START-UP AND RELEASE
    # Every control switches on a reference edge, as the logic drives it. The ring is held from the
    # operating point and kicked on the first edge. The clear ends a cycle after the kick, once the
    # ring has settled div_in's run flip-flop (it powers up either way), then run, pfd_en and the
    # force release together on the closing edge.
    lines.append(driven("hold", [(0, 1), (release, 0)]))
    lines.append(driven("kick", [(0, 0), (release, 1)]))
    lines.append(driven("long", [(0, 0)]))
    lines.append(driven("div_clr", [(0, 1), (clear, 0)]))
    lines.append(driven("div_run", [(0, 0), (close, 1)]))
    lines.append(driven("pfd_en", [(0, 0), (close, 1)]))
    lines.append(driven("f1", [(0, f1), (close, 0)]))
    lines.append(driven("f0", [(0, f0), (close, 0)]))
    lines.append(driven("det_en", [(0, 0)]))
    lines.append(driven("bias_en", [(0, 1)]))
    for bit in range(4):
        lines.append(driven(f"b{bit}", [(0, (band >> bit) & 1)]))
    for bit in range(5):
        lines.append(driven(f"t{bit}", [(0, (trim >> bit) & 1)]))

    # LOOP
    lines.append("xloop ref vdd 0 pfd_en t0 t1 t2 t3 t4 f0 f1 b0 b1 b2 b3 hold kick long div_run div_clr "
                 "det_en bias_en vctrl fb win cw taps_ok q0 q1 q2 q3 q4 p0 p1 p2 p3 p4 p5 p6 p7 "
                 "end0 end1 end2 end3 end4 end5 end6 end7 loop\n")
    return lines, close, stop


# SOLVER
# trtol=30 costs about 0.3% of ring frequency, which the loop takes up; this bench judges phase.
# The looser reltol saves Newton iterations; with vntol=1e-5 and abstol=1e-10 as well, the operating
# point failed once the spine hung on the held ring's taps. KLU finds no operating point of the held
# loop on the extracted cell (gmin and source stepping fail), where the default solver finds it; so
# a deck without KLU solves it, and the transient, with KLU, starts from it through .ic. Without KLU
# the whole run took 4180 CPU s for 40 cycles at tt, with it 1795 s. The kit's models ignore bypass.
OPTIONS = "method=trap trtol=30 reltol=2e-3"

# Held runs of the ring at band 7, vctrl 0.556 and 0.616 V, with these options and KLU (the cycles
# bench's held deck, extracted ring, tt, on 763185c) read 205.84, 206.21, 206.61 and 206.77 MHz/V at
# 5, 4, 3 and 1.5 ps, and the ring 20.1, 12.6 and 6.4 MHz slower at 5, 4 and 3 ps than at 1.5 ps.
# The gain is within 0.5% from 5 ps, but the frequency is not, and the band and the start's offset
# follow it. This bench at 1.5 ps (lock.py of 9af6893 with TIME_STEP 1.5 ps, tt) picked band 8, 19.5
# MHz slow on the mid level against band 7 at 21.9 MHz fast, and read 299.7 ps in 4321 CPU s. 3 ps
# is the shortest step that CI can carry. The band sweep and the held runs that set the band and the
# trim run at the same step.
TIME_STEP = 3e-12
CALIBRATION_OPTIONS = f".option {OPTIONS} klu\n"


def operating_point(lines, folder):
    """Node voltages of the held loop at time zero, solved without KLU."""
    data = Path(folder) / "lock_operating_point.raw"
    data.unlink(missing_ok=True)
    deck = Path(folder) / "lock_operating_point.sp"
    deck.write_text("".join(lines + [f".option {OPTIONS}\n", ".control\n", "set num_threads=1\n", "op\n",
                                     "set filetype=ascii\n", f"write {data}\n", ".endc\n", ".end\n"]))
    ngspice.run(deck, folder)
    voltages = spice_io.read_operating_point(data)
    missing = {"vctrl", "xloop.vc1", "p0", "fb"} - set(voltages)
    if missing:
        raise RuntimeError(f"operating point without {', '.join(sorted(missing))}")
    return voltages


def deck(lines, voltages, stop, folder):
    """The transient with KLU from the operating point.

    Without uic: the operating point is solved again with every node held at its initial
    condition, which keeps the compact models' inner nodes too.
    """
    lines = lines + spice_io.initial_conditions(voltages, {"vdd"})
    lines += [f".save {VECTORS}\n", f".option {OPTIONS} klu\n",
              f".tran {TIME_STEP:.3g} {stop:.6g} 0 {TIME_STEP:.3g}\n", ".end\n"]
    path = Path(folder) / "lock.sp"
    path.write_text("".join(lines))
    return path


# RUN
# The transient runs in one go and the bench reads its raw file as ngspice writes it. With KLU, a
# stop and resume went wrong: every resume after about 50 ns failed at once with "timestep too
# small" (trouble with node hold), where the same run without the pause went on.
POLL = 5                                          # seconds between reads of the raw file


def cpu_seconds(process):
    """User and system CPU of a running process, from /proc."""
    fields = Path(f"/proc/{process.pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def wave_until(raw, until, process, log):
    """The saved vectors up to the given time, once the run has passed it."""
    while True:
        running = process.poll() is None
        # the file appears once the transient's operating point is solved
        columns = spice_io.read_binary_raw(raw, complete=False) if raw.exists() else None
        if columns is not None and columns["time"].size and columns["time"][-1] >= until:
            kept = columns["time"] <= until
            return {name: values[kept] for name, values in columns.items()}
        if not running:
            end = columns["time"][-1] if columns is not None and columns["time"].size else 0.0
            found = ngspice.FAILURE.search(Path(log).read_text(errors="replace"))
            cause = found.group(0).strip() if found else f"exit code {process.returncode}"
            raise RuntimeError(f"the transient ended at {end * 1e9:.1f} ns, before {until * 1e9:.1f} ns: "
                               f"{cause} (see {log})")
        time.sleep(POLL)


def report(progress, line):
    with open(progress, "a") as stream:
        stream.write(f"{time.strftime('%H:%M:%S')} {line}\n")


def calibrate(environment, vdd, progress):
    """Band and trim as the logic sets them, from ring decks at the loop's step."""
    codes, frequencies, cpu, _ = calibration.band_sweep(environment, vdd, largest=TIME_STEP,
                                                        options=CALIBRATION_OPTIONS, prefix="lock")
    band = calibration.lock_band(codes, frequencies)
    report(progress, f"band {band}")
    started = calibration.children_cpu()
    (f_low, f_high), drifts = calibration.force_levels(environment, vdd, band, TIME_STEP, CALIBRATION_OPTIONS,
                                                       "lock")
    cpu += calibration.children_cpu() - started
    trim, difference = calibration.level_trim(f_low, f_high)
    report(progress, f"trim {trim} from a count difference of {difference}")

    print("# band sweep at mid-supply, GHz: "
          + ", ".join(f"{code} {f / 1e9:.4f}" for code, f in zip(codes, frequencies)))
    print(f"# band {band} held at the force levels: {f_low / 1e9:.5f} and {f_high / 1e9:.5f} GHz, "
          f"drifts {drifts[0] / 1e6:.2f} and {drifts[1] / 1e6:.2f} MHz")
    print(f"time_step_ps = {TIME_STEP * 1e12:g}")
    print(f"lock_band = {band}")
    print(f"band_offset_mhz = {(frequencies[list(codes).index(band)] - calibration.TARGET) / 1e6:.1f}")
    print(f"gain_count_difference = {difference}")
    print(f"trim_code = {trim}", flush=True)
    return band, trim, cpu


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--preset", choices=sorted(PRESETS), default=os.environ.get("EISROT_PRESET", "mid"))
    parser.add_argument("--cycles", type=int, default=int(os.environ.get("EISROT_CYCLES", str(MOST_CYCLES))))
    args = parser.parse_args()

    environment = ngspice.signoff_environment()
    folder = environment[2]
    vdd = ngspice.corner_parameter("vdd")
    progress = Path(folder) / "progress.txt"
    progress.write_text("")
    band, trim, calibration_cpu = calibrate(environment, vdd, progress)

    lines, close, stop = body(band, trim, args.preset, args.cycles)
    cpu_before = calibration.children_cpu()
    voltages = operating_point(lines, folder)
    point_cpu = calibration.children_cpu() - cpu_before
    report(progress, f"operating point: {len(voltages)} nodes, {point_cpu:.0f} s")
    path = deck(lines, voltages, stop, folder)
    raw = Path(folder) / "lock.raw"
    raw.unlink(missing_ok=True)
    log_path = Path(folder) / "lock.log"

    limit = args.cycles
    cycles = 0
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "-r", str(raw), str(path)], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        try:
            while cycles < limit:
                cycles = min(cycles + (1 if cycles >= LAST else CHECK_CYCLES), limit)
                wave = wave_until(raw, pause(close, cycles), process, log_path)
                errors = measure.loop_phase_errors(wave["time"], wave["v(ref)"], wave["v(fb)"], vdd / 2,
                                                   PERIOD, close + PERIOD / 2)[1]
                cpu = cpu_seconds(process) if process.poll() is None else float("nan")
                report(progress, f"{cycles} cycles, last error {errors[-1] * 1e12:.1f} ps, "
                                 f"vctrl {wave['v(vctrl)'][-1]:.4f} V, cpu {cpu:.0f} s")
                if errors.size >= LAST and measure.residual(errors, LAST) < SETTLED:
                    break
        finally:
            stopped = process.poll() is None
            if stopped:
                process.terminate()
            process.wait()
    text = log_path.read_text(errors="replace")
    found = ngspice.FAILURE.search(text)
    if found:
        raise RuntimeError(f"ngspice failed: {found.group(0).strip()} (see {log_path})")
    if not stopped and process.returncode != 0:
        raise RuntimeError(f"ngspice exited {process.returncode}, see {log_path}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    lock_cpu = calibration.children_cpu() - cpu_before - point_cpu

    np.savetxt(Path(folder) / "phase_error.txt", errors * 1e12, fmt="%.2f", header="phase error, ps")
    # the waves as wrdata writes them, for doc/plots.py
    names = ["time"] + VECTORS.split()
    np.savetxt(Path(folder) / "lock.txt", np.column_stack([wave[name] for name in names]), fmt="%.10e",
               header=" ".join(names), comments="")
    # positive errors: fb lags ref
    print(f"start_error_ps = {abs(errors[0]) * 1e12:.1f}")
    print(f"start_lag_ps = {errors[0] * 1e12:.1f}")
    print(f"residual_ps = {measure.residual(errors, LAST) * 1e12:.2f}")
    print(f"lock_cycles = {errors.size}")
    print(f"lock_vctrl_v = {wave['v(vctrl)'][-1]:.4f}")
    print(f"calibration_cpu_s = {calibration_cpu:.0f}")
    print(f"operating_point_cpu_s = {point_cpu:.0f}")
    print(f"lock_cpu_s = {lock_cpu:.0f}")
    print(f"cpu_s = {calibration_cpu + point_cpu + lock_cpu:.0f}")
    print(f"lock_peak_mb = {usage.ru_maxrss / 1024:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
