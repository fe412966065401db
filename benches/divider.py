import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())
from eisrot import measure, ngspice, spice_io  # noqa: E402

ROOT = Path.cwd()

# SETTINGS
# 3 to 8 GHz on a 0.2 GHz grid: every third point from the bottom up to the first failure,
# then the two grid points below that failure
FREQUENCIES_GHZ = [round(3.0 + 0.2 * step, 1) for step in range(26)]
COARSE = 3
CLEAR_END = 0.6e-9
RUN_START = 1.0e-9
OUTPUT_PERIODS = 4          # rising out edges after the release, so 3 whole periods
TOLERANCE = 0.45            # of one input period: one count more or less is a whole period
# gate output, then the five stages; the last is checked at q4 and at out
STAGES = [["v(xdiv.c0)"], ["v(q0)"], ["v(q1)"], ["v(q2)"], ["v(q3)"], ["v(q4)", "v(out)"]]
FREEZE_START = 12e-9
FREEZE_END = 52e-9

# DECK
DECK = """divider at {ghz} GHz
.include {header}
.include {netlist}
.include {root}/spice/divider.sp

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
vclr clr 0 pwl(0 {vdd} {clear_end} {vdd} {clear_fall} 0)
vrun run 0 pwl({run_pwl})

* INPUT
* 50 ohm with 25 ps edges in place of the tap buffer.
vin s 0 pulse(0 {vdd} 0.2n 25p 25p {high} {period})
rin s in 50

* DIVIDER AND LOADS
* q0 to q4 each carry an estimated 5 fF logic input; out carries the PFD's fb clock input
* (one flip-flop clock pin, about 2.5 fF) and 10 um of wire, estimated 5 fF.
xdiv in run clr out q0 q1 q2 q3 q4 vdd 0 divider
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cout out 0 5f

.option method=trap
.tran {step} {stop} 0 {step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {data} v(in) v(xdiv.c0) v(q0) v(q1) v(q2) v(q3) v(q4) v(out)
.endc
.end
"""


def deck_text(folder, header, netlist, vdd, ghz, freeze=False):
    period = 1e-9 / ghz
    if freeze:
        run_pwl = (f"0 0 {RUN_START} 0 {RUN_START + 20e-12} {vdd} {FREEZE_START} {vdd} "
                   f"{FREEZE_START + 20e-12} 0")
        stop = FREEZE_END
        name = "freeze"
    else:
        run_pwl = f"0 0 {RUN_START} 0 {RUN_START + 20e-12} {vdd}"
        stop = RUN_START + (32 * OUTPUT_PERIODS + 16) * period   # 16 periods for the ripple delay
        name = f"div_{ghz:.1f}"
    text = DECK.format(ghz=ghz, header=header, netlist=netlist, root=ROOT, vdd=vdd,
                       clear_end=CLEAR_END, clear_fall=CLEAR_END + 20e-12, run_pwl=run_pwl,
                       high=period / 2 - 25e-12, period=period, step=period / 25, stop=stop,
                       data=f"{name}.txt")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


def simulate(folder, header, netlist, vdd, ghz, freeze=False):
    deck = deck_text(folder, header, netlist, vdd, ghz, freeze)
    ngspice.run(deck, folder)
    waves = spice_io.read_wrdata(folder / (deck.stem + ".txt"))
    # wrdata's printed digits can repeat a time point at a breakpoint
    keep = np.concatenate(([True], np.diff(waves["time"]) > 0))
    return {name: values[keep] for name, values in waves.items()}


# CHECKS
def rising_periods(waves, name, vdd):
    """Periods between rising half-supply crossings after run is released."""
    edges = measure.crossings(waves["time"], waves[name], vdd / 2, "rise")
    return np.diff(edges[edges > RUN_START])


def check(waves, vdd, ghz):
    """Index of the first stage that divides wrongly (0 the gate, 1 to 5 the stages), or None."""
    period = 1e-9 / ghz
    for index, names in enumerate(STAGES):
        expected = period * 2 ** index
        # every stage must show its periods over the span of out's three
        needed = (OUTPUT_PERIODS - 1) * 32 // 2 ** index
        for name in names:
            found = rising_periods(waves, name, vdd)
            if found.size < needed or np.any(np.abs(found - expected) > TOLERANCE * period):
                return index
    return None


def delay_ps(waves, vdd):
    """From the input edge that makes the 32nd count after the release to the first rising out edge."""
    t = waves["time"]
    counts = measure.crossings(t, waves["v(xdiv.c0)"], vdd / 2, "rise")
    counts = counts[counts > RUN_START]
    falls = measure.crossings(t, waves["v(in)"], vdd / 2, "fall")
    out = measure.crossings(t, waves["v(out)"], vdd / 2, "rise")
    out = out[out > RUN_START]
    if counts.size < 32 or out.size == 0:
        raise RuntimeError("no 32nd count or no out edge after run was released")
    # the gate inverts: each count is a falling input edge
    cause = falls[falls < counts[31]][-1]
    return (out[0] - cause) / 1e-12


def freeze_held(waves, vdd):
    """1 if no stage output moved across half supply while run was low, else 0."""
    t = waves["time"]
    start = FREEZE_START + 3e-9      # the run flip-flop and the ripple through five stages
    window = t >= start
    for name in ("v(q0)", "v(q1)", "v(q2)", "v(q3)", "v(q4)", "v(out)"):
        v = waves[name][window]
        if np.any(v > vdd / 2) and np.any(v < vdd / 2):
            return 0
        # and each stays within 10% of a rail
        if not (np.all(v > 0.9 * vdd) or np.all(v < 0.1 * vdd)):
            return 0
    return 1


# SWEEP
def sweep(run):
    """Results by frequency: coarse points up to the first failure, then the grid below it."""
    results = {}
    coarse = FREQUENCIES_GHZ[::COARSE]
    if coarse[-1] != FREQUENCIES_GHZ[-1]:
        coarse.append(FREQUENCIES_GHZ[-1])
    with ThreadPoolExecutor(max_workers=2) as pool:
        for pair in range(0, len(coarse), 2):
            batch = coarse[pair:pair + 2]
            results.update(zip(batch, pool.map(run, batch)))
            if any(results[ghz] is not None for ghz in batch):
                break
        failed = [ghz for ghz in coarse if ghz in results and results[ghz] is not None]
        if failed:
            top = FREQUENCIES_GHZ.index(failed[0])
            fill = [ghz for ghz in FREQUENCIES_GHZ[max(0, top - COARSE + 1):top] if ghz not in results]
            results.update(zip(fill, pool.map(run, fill)))
    return results


def main():
    header, netlist, folder = ngspice.signoff_environment()
    vdd = ngspice.corner_parameter("vdd")
    waves = {}

    def run(ghz):
        waves[ghz] = simulate(folder, header, netlist, vdd, ghz)
        return check(waves[ghz], vdd, ghz)

    results = sweep(run)
    fmax, failed_stage = 0.0, -1
    for ghz in FREQUENCIES_GHZ:
        if ghz not in results:
            continue
        if results[ghz] is not None:
            failed_stage = results[ghz]
            break
        fmax = ghz
    print(f"div_fmax_ghz = {fmax:.6g}")
    # 0 is the input gate, 1 to 5 the stages; -1: none failed up to the top of the sweep
    print(f"div_fail_stage = {failed_stage}")
    if 4.0 not in results or results[4.0] is not None:
        waves[4.0] = simulate(folder, header, netlist, vdd, 4.0)
        if check(waves[4.0], vdd, 4.0) is not None:
            raise RuntimeError("the divider fails at 4.0 GHz; no delay to measure")
    print(f"div_delay_ps = {delay_ps(waves[4.0], vdd):.6g}")
    frozen = simulate(folder, header, netlist, vdd, 4.0, freeze=True)
    print(f"div_freeze_held = {freeze_held(frozen, vdd)}")


if __name__ == "__main__":
    main()
