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
# div_in's run flip-flop powers up either way; the clear outlasts its first input cycles
CLEAR_END = 1.2e-9
EDGE = 100e-12
RUN_START = 1.5e-9
OUTPUT_PERIODS = 4          # rising out edges after the release, so 3 whole periods
TOLERANCE = 0.45            # of one input period: one count more or less is a whole period
# gate output, then the five stages; the last is checked at q4 and at out
STAGES = [["v(xdiv.c0)"], ["v(q0)"], ["v(q1)"], ["v(q2)"], ["v(q3)"], ["v(q4)", "v(out)"]]
FREEZE_START = 12e-9
FREEZE_END = 52e-9
# clear released on one reference edge and run on the next, as the logic does; the ring's phase
# against the reference is arbitrary, so eight input phases an eighth of a cycle apart
REFERENCE_PERIOD = 8e-9
CLEAR_EDGE = 2e-9
RUN_EDGE = CLEAR_EDGE + REFERENCE_PERIOD
RELEASE_PHASES = 8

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


RELEASE_DECK = """divider release at {ghz} GHz
.include {header}
.include {netlist}
.include {root}/spice/divider.sp

* SUPPLY
vsup vdd 0 {vdd}
{cases}
.option method=trap
.tran {step} {stop} 0 {step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {data} {vectors}
.endc
.end
"""

# Each case has its own 50 ohm sources with 100 ps edges, switching at the reference edges.
RELEASE_CASE = """
* PHASE {index}
vclr{index} clr_s{index} 0 pwl(0 {vdd} {clear_edge} {vdd} {clear_end} 0)
rclr{index} clr_s{index} clr{index} 50
vrun{index} run_s{index} 0 pwl(0 0 {run_edge} 0 {run_end} {vdd})
rrun{index} run_s{index} run{index} 50
vin{index} s{index} 0 pulse(0 {vdd} {delay} 25p 25p {high} {period})
rin{index} s{index} in{index} 50
xdiv{index} in{index} run{index} clr{index} out{index} q0_{index} q1_{index} q2_{index} q3_{index} q4_{index} vdd 0 divider
cq0_{index} q0_{index} 0 5f
cq1_{index} q1_{index} 0 5f
cq2_{index} q2_{index} 0 5f
cq3_{index} q3_{index} 0 5f
cq4_{index} q4_{index} 0 5f
cout{index} out{index} 0 5f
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


def release_deck(folder, header, netlist, vdd, ghz):
    period = 1e-9 / ghz
    cases, vectors = [], []
    for index in range(RELEASE_PHASES):
        cases.append(RELEASE_CASE.format(index=index, vdd=vdd, clear_edge=CLEAR_EDGE, clear_end=CLEAR_EDGE + EDGE,
                                         run_edge=RUN_EDGE, run_end=RUN_EDGE + EDGE,
                                         delay=0.2e-9 + index * period / RELEASE_PHASES,
                                         high=period / 2 - 25e-12, period=period))
        vectors += [f"v(out{index})"] + [f"v(q{bit}_{index})" for bit in range(5)]
    text = RELEASE_DECK.format(ghz=ghz, header=header, netlist=netlist, root=ROOT, vdd=vdd, cases="".join(cases),
                               step=period / 25, stop=RUN_EDGE + REFERENCE_PERIOD + 3e-9, data="release.txt",
                               vectors=" ".join(vectors))
    deck = folder / "release.sp"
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


def preset(waves, vdd, before, names):
    """Count that the clear leaves in the stages, read from q0 to q4 just before run."""
    index = np.searchsorted(waves["time"], before)
    return sum(int(waves[name][index] > vdd / 2) << bit for bit, name in enumerate(names))


def delay_ps(waves, vdd):
    """From the input edge whose count first raises out after the release to that out edge."""
    t = waves["time"]
    start = preset(waves, vdd, RUN_START, [f"v(q{bit})" for bit in range(5)])
    counts = measure.crossings(t, waves["v(xdiv.c0)"], vdd / 2, "rise")
    counts = counts[counts > RUN_START]
    falls = measure.crossings(t, waves["v(in)"], vdd / 2, "fall")
    out = measure.crossings(t, waves["v(out)"], vdd / 2, "rise")
    out = out[out > RUN_START]
    if counts.size < 32 - start or out.size == 0:
        raise RuntimeError(f"no count {32 - start} or no out edge after run was released")
    # the gate inverts: each count is a falling input edge
    cause = falls[falls < counts[31 - start]][-1]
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


def release_offsets(waves, vdd):
    """(preset count, first out edge minus the reference edge one period after run, for each phase)."""
    t = waves["time"]
    presets, offsets = set(), []
    for index in range(RELEASE_PHASES):
        presets.add(preset(waves, vdd, RUN_EDGE, [f"v(q{bit}_{index})" for bit in range(5)]))
        out = measure.crossings(t, waves[f"v(out{index})"], vdd / 2, "rise")
        out = out[out > RUN_EDGE]
        if out.size == 0:
            raise RuntimeError(f"phase {index}: no out edge after run was released")
        offsets.append(out[0] - (RUN_EDGE + REFERENCE_PERIOD))
    if len(presets) != 1:
        raise RuntimeError(f"the clear left different counts in the phases: {sorted(presets)}")
    return presets.pop(), np.array(offsets)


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

    deck = release_deck(folder, header, netlist, vdd, 4.0)
    ngspice.run(deck, folder)
    waves = spice_io.read_wrdata(folder / "release.txt")
    keep = np.concatenate(([True], np.diff(waves["time"]) > 0))
    start, offsets = release_offsets({name: values[keep] for name, values in waves.items()}, vdd)
    print(f"div_preset = {start}")
    # the worst of the ring phases, then the span
    print(f"release_offset_ps = {offsets[np.argmax(np.abs(offsets))] / 1e-12:.1f}")
    print(f"release_offset_min_ps = {offsets.min() / 1e-12:.1f}")
    print(f"release_offset_max_ps = {offsets.max() / 1e-12:.1f}")


if __name__ == "__main__":
    main()
