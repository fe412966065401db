import argparse
import os
import sys
import resource
from pathlib import Path

import numpy as np

from eisrot import measure, ngspice, spice_io

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 8e-9
FIRST_EDGE = 2e-9
EDGE = 100e-12

# Force codes f1 f0 of the pump: 01, 10 and 11 hold 0.375, 0.5 and 0.625 of the supply. At
# typical the lock point of band 7 lies between the low and mid levels, nearer the low one.
PRESETS = {"mid": (1, 0), "low": (0, 1), "high": (1, 1)}

# The run pauses every 5 reference cycles and ends once the last 20 compared cycles all lie
# within SETTLED, or after MOST_CYCLES.
CHECK_CYCLES = 5
LAST = 20
SETTLED = 40e-12
MOST_CYCLES = 90
VECTORS = "v(ref) v(fb) v(vctrl) v(p0) v(win) i(vdd)"


def step(name, value, at):
    """A control line from a 50 ohm source with 100 ps edges, switching once."""
    high = "{vdd}"
    start, end = ("0", high) if value else (high, "0")
    return (f"v{name} {name}_source 0 pwl(0 {start} {at:.4g} {start} {at + EDGE:.4g} {end})\n"
            f"r{name} {name}_source {name} 50\n")


def constant(name, value):
    level = "{vdd}" if value else "0"
    return f"v{name} {name}_source 0 {level}\nr{name} {name}_source {name} 50\n"


def deck(band, trim, preset, folder):
    header, netlist, _ = ngspice.signoff_environment()
    release = FIRST_EDGE + PERIOD                 # hold for one cycle, then kick
    close = FIRST_EDGE + 2 * PERIOD               # loop closes on this reference edge
    enable = close + PERIOD / 2                   # the first compared edge is the next one
    stop = close + MOST_CYCLES * PERIOD
    f1, f0 = PRESETS[preset]
    lines = [f"whole loop, band {band}, preset {preset}\n",
             f".include {header}\n", f".include {netlist}\n"]
    for parent in ("line", "ring", "divider", "loop"):
        lines.append(f".include {ROOT / 'spice' / (parent + '.sp')}\n")
    lines.append("vdd vdd 0 {vdd}\n")

    # REFERENCE
    lines.append(f"vref ref_source 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.4g} {EDGE:.4g} {EDGE:.4g} "
                 f"{PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})\nrref ref_source ref 50\n")

    # START-UP AND PRESETS
    lines.append(step("hold", 0, release))
    lines.append(step("kick", 1, release))
    lines.append(constant("long", 0))
    lines.append(step("f1", 0, close) if f1 else constant("f1", 0))
    lines.append(step("f0", 0, close) if f0 else constant("f0", 0))
    # div_in passes run two input cycles late and the chain adds about 0.9 ns, so a divider
    # started 0.55 ns before the closing edge leaves fb about 0.65 ns behind ref.
    lines.append(step("div_clr", 0, close - 0.75e-9))
    lines.append(step("div_run", 1, close - 0.55e-9))
    lines.append(step("pfd_en", 1, enable))
    lines.append(constant("det_en", 0))
    lines.append(constant("bias_en", 1))
    for bit in range(4):
        lines.append(constant(f"b{bit}", (band >> bit) & 1))
    for bit in range(5):
        lines.append(constant(f"t{bit}", (trim >> bit) & 1))

    # LOOP
    lines.append("xloop ref vdd 0 pfd_en t0 t1 t2 t3 t4 f0 f1 b0 b1 b2 b3 hold kick long div_run div_clr "
                 "det_en bias_en vctrl fb win cw q0 q1 q2 q3 q4 p0 p1 p2 p3 p4 p5 p6 p7 loop\n")
    lines.append(".option method=trap klu\n")
    lines.append(f".tran 5p {stop:.6g} 0 5p\n")
    lines.append(".end\n")
    path = Path(folder) / "lock.sp"
    path.write_text("".join(lines))
    return path, enable, close


def phase_errors(path, vdd, enable):
    wave = spice_io.read_wrdata(path)
    return measure.loop_phase_errors(wave["time"], wave["v(ref)"], wave["v(fb)"], vdd / 2, PERIOD, enable)[1]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, default=7)
    parser.add_argument("--trim", type=int, default=8)
    parser.add_argument("--preset", choices=sorted(PRESETS), default=os.environ.get("EISROT_PRESET", "low"))
    parser.add_argument("--cycles", type=int, default=int(os.environ.get("EISROT_CYCLES", str(MOST_CYCLES))))
    args = parser.parse_args()

    _, _, folder = ngspice.signoff_environment()
    vdd = ngspice.corner_parameter("vdd")
    path, enable, close = deck(args.band, args.trim, args.preset, folder)
    data = Path(folder) / "lock.txt"
    session = ngspice.Session(path, folder)
    for command in ("set wr_singlescale", "set wr_vecnames", f"save {VECTORS}"):
        session.command(command)

    limit = min(args.cycles, MOST_CYCLES)
    cycles = 0
    while cycles < limit:
        cycles = min(cycles + CHECK_CYCLES, limit)
        session.advance(close + cycles * PERIOD)
        session.command(f"wrdata {data} {VECTORS}")
        errors = phase_errors(data, vdd, enable)
        if errors.size >= LAST and measure.residual(errors, LAST) < SETTLED:
            break
    session.close()
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    np.savetxt(Path(folder) / "phase_error.txt", errors * 1e12, fmt="%.2f", header="phase error, ps")
    wave = spice_io.read_wrdata(data)
    # positive errors: fb lags ref
    print(f"start_error_ps = {abs(errors[0]) * 1e12:.1f}")
    print(f"start_lag_ps = {errors[0] * 1e12:.1f}")
    print(f"residual_ps = {measure.residual(errors, LAST) * 1e12:.2f}")
    print(f"lock_cycles = {errors.size}")
    print(f"lock_vctrl_v = {wave['v(vctrl)'][-1]:.4f}")
    print(f"lock_cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
