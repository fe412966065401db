import os
import resource
import sys
from pathlib import Path

import numpy as np

from eisrot import measure, ngspice, spice_io

ROOT = Path(os.getcwd())
PERIOD = 8e-9
FIRST_EDGE = 2e-9
EDGE = 100e-12
STOP = 1.5e-6
TRIM = 8
FORCE_END = 100e-9
COMPARED_EDGE = FIRST_EDGE + 13 * PERIOD      # first reference edge the pfd sees
START_LAG = 0.6e-9                            # fb lag wanted at that edge

# The frozen divider's output rises 3/8 of its period after run, at f0.
RISE_AFTER_RUN = 3 / 8 * 32 / 4.0e9


def driven(name, points):
    """A control line from a 50 ohm source: (time, level 0 or 1) pairs, 100 ps edges."""
    level = points[0][1]
    wave = [f"0 {{{level}*vdd}}"]
    for at, new in points[1:]:
        wave.append(f"{at:.6g} {{{level}*vdd}} {at + EDGE:.6g} {{{new}*vdd}}")
        level = new
    return f"v{name} {name}_source 0 pwl({' '.join(wave)})\nr{name} {name}_source {name} 50\n"


def deck(folder):
    netlist_header, netlist, _ = ngspice.signoff_environment()
    run_at = COMPARED_EDGE + START_LAG - RISE_AFTER_RUN
    lines = ["loop on behavioural oscillator and divider\n",
             f".include {netlist_header}\n", f".include {netlist}\n"]
    for model in ("osc_behavioural", "div_behavioural"):
        lines.append(f".include {ROOT / 'spice' / (model + '.sp')}\n")
    lines.append("vdd vdd 0 {vdd}\nvlogic vlogic 0 {vdd}\n")

    # REFERENCE
    lines.append(f"vref ref_source 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.6g} {EDGE:.6g} {EDGE:.6g} "
                 f"{PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})\nrref ref_source ref 50\n")

    # CONTROLS
    # vctrl is forced to mid-supply, then the force opens, the divider starts and the pfd is
    # enabled between two reference edges.
    lines.append(driven("bias_en", [(0, 1)]))
    for bit in range(5):
        lines.append(driven(f"t{bit}", [(0, (TRIM >> bit) & 1)]))
    lines.append(driven("f1", [(0, 1), (FORCE_END, 0)]))
    lines.append(driven("f0", [(0, 0)]))
    lines.append(driven("pfd_en", [(0, 0), (run_at - 0.5e-9, 1)]))
    lines.append(driven("run", [(0, 0), (run_at, 1)]))

    # LOOP
    lines.append("xbias bias_en iref vbn vbp vdd 0 bias\n")
    lines.append("xpfd ref fb pfd_en up upb dn dnb win vlogic 0 pfd\n")
    lines.append("cwin win 0 5f  ; logic input, estimated\n")
    lines.append("xcp up upb dn dnb t0 t1 t2 t3 t4 f0 f1 iref vctrl vc1 vbn vbp vdd 0 cp\n")
    lines.append("xlpf vctrl vc1 0 lpf\n")
    lines.append("xosc vctrl out phase vdd 0 osc_behavioural f0=4e9 v0=0.6 kvco=200e6 c_in=3.6p\n")
    lines.append("xdiv phase fb run vdd 0 div_behavioural n=32\n")
    lines.append(".option method=trap\n")
    lines.append(f".tran 10p {STOP:.6g} 0 100p\n")
    lines.append(".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                 "save v(ref) v(fb) v(vctrl) v(up) v(dn)\nrun\n"
                 "wrdata loop_behavioural.txt v(ref) v(fb) v(vctrl) v(up) v(dn)\n.endc\n.end\n")
    path = Path(folder) / "loop_behavioural.sp"
    path.write_text("".join(lines))
    return path, run_at


def main():
    _, _, folder = ngspice.signoff_environment()
    vdd = ngspice.corner_parameter("vdd")
    path, run_at = deck(folder)
    ngspice.run(path, folder)

    wave = spice_io.read_wrdata(Path(folder) / "loop_behavioural.txt")
    edges, errors = measure.loop_phase_errors(wave["time"], wave["v(ref)"], wave["v(fb)"], vdd / 2, PERIOD,
                                              run_at)
    if errors.size < 40:
        raise RuntimeError(f"only {errors.size} compared cycles")
    np.savetxt(Path(folder) / "loop_phase_error.txt", np.column_stack([edges * 1e9, errors * 1e12]),
               fmt="%.4f", header="reference edge (ns), phase error fb - ref (ps)")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"start_error_ps = {errors[0] * 1e12:.1f}")
    print(f"residual_ps = {measure.residual(errors, 20) * 1e12:.2f}")
    print(f"lock_vctrl_v = {wave['v(vctrl)'][-1]:.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
