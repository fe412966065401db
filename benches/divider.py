import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, os.getcwd())
from eisrot import measure, ngspice, spice_io  # noqa: E402
from spine_post import swing_levels, swing_share  # noqa: E402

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

# TAP WAVE
# Tap 0 on the line (xring.la0), the ring kicked in the band nearest 4.0 GHz with vctrl at mid-supply
# (bands 7, 5 and 9 at tt, ss and ff, running at 4.022, 4.033 and 4.018 GHz), read by tap_wave() over
# 5 to 9 ns. The runs are the osc bench's ring deck on the extracted cell (signoff sim osc --corner tt
# on 763185c, with that run's cells and each corner's header), run by hand at a 1 ps step with the
# tap saved and p0 loaded with 27.1 fF as in the kick bench; the tap buffers' second stage was not yet
# resized, which the line does not see. Levels are shares of the supply and the 20 to 80% edges
# shares of the period, so the sweep keeps the line's wave shape at every frequency.
TAP_WAVES = {
    "tt": {"low": 0.0463, "high": 0.9520, "rise": 0.0906, "fall": 0.0829},
    "ss": {"low": 0.0772, "high": 0.9256, "rise": 0.1248, "fall": 0.1139},
    "ff": {"low": 0.0336, "high": 0.9701, "rise": 0.0708, "fall": 0.0654},
}
# The kick's pull-downs take a tap as about 6 ohm, the line both ways with the cells on it.
TAP_OHM = 6
# p0's levels over the run, from the tap buffer's first whole cycles to the deck's end
SWING_START = 1e-9

# TAP BUFFER AND P0 LOADS
# Tap buffer 0 drives p0 as in the ring. Besides the divider, p0 carries the detector's data gate
# (dirdet's ph_a NAND, en high as in its read windows, its output on the sampler's input, estimated
# 10 fF) and spine buffer 4 (its output on the spine's 100 fF and 50 fF end load, lumped), and a route
# of 50 um (10 fF) to the three inputs beside the buffer's own 20 um. {s} names the copy.
TAP = """
* TAP{s}
vtap{s} line{s} 0 pulse({low} {high} {delay} {rise} {fall} {width} {period})
rtap{s} line{s} tap{s} {tap_ohm}
xtap{s} tap{s} p0{s} vdd 0 tap_buf

* P0 LOADS{s}
xnand_p{s} dab{s} p0{s} vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xnand_en{s} dab{s} vdd na{s} 0 sg13_lv_nmos w=2u l=0.13u ng=2
xnand_n{s} na{s} p0{s} 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
cdab{s} dab{s} 0 10f
xspine{s} p0{s} spine{s} vdd 0 spine_buf
cspine{s} spine{s} 0 150f
cw_p0{s} p0{s} 0 10f
"""

# The tap check's Schmitt input stack as it stood on p0 at 2b063bb (1.2 um, 4.8 um of gate, en
# high), which stopped the first stage at ss: the margin deck adds it to p0.
CHECK_STACK = """
* TAP CHECK STACK
xcheck_p1 pu p0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xcheck_p2 inv p0 pu vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xcheck_n2 inv p0 pd 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
xcheck_n1 pd p0 foot 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
xcheck_n3 vdd inv pd 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xcheck_p3 0 inv pu vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xcheck_enable foot vdd 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xcheck_n4 seen inv 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xcheck_p4 seen inv vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
"""

# DECK
DECK = """divider at {ghz} GHz
.include {header}
.include {netlist}
.include {root}/spice/divider.sp

* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
vclr clr 0 pwl(0 {vdd} {clear_end} {vdd} {clear_fall} 0)
vrun run 0 pwl({run_pwl})
{tap}{extra}
* DIVIDER AND LOADS
* q0 to q4 each carry an estimated 5 fF logic input; out carries the PFD's fb clock input
* (one flip-flop clock pin, about 2.5 fF) and 10 um of wire, estimated 5 fF.
xdiv p0 run clr out q0 q1 q2 q3 q4 vdd 0 divider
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
wrdata {data} v(tap) v(p0) v(xdiv.c0) v(q0) v(q1) v(q2) v(q3) v(q4) v(out)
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

# Each case has its own 50 ohm sources with 100 ps edges, switching at the reference edges, and its
# own tap buffer and p0 loads.
RELEASE_CASE = """
* PHASE {index}
{tap}
vclr{index} clr_s{index} 0 pwl(0 {vdd} {clear_edge} {vdd} {clear_end} 0)
rclr{index} clr_s{index} clr{index} 50
vrun{index} run_s{index} 0 pwl(0 0 {run_edge} 0 {run_end} {vdd})
rrun{index} run_s{index} run{index} 50
xdiv{index} p0{index} run{index} clr{index} out{index} q0_{index} q1_{index} q2_{index} q3_{index} q4_{index} vdd 0 divider
cq0_{index} q0_{index} 0 5f
cq1_{index} q1_{index} 0 5f
cq2_{index} q2_{index} 0 5f
cq3_{index} q3_{index} 0 5f
cq4_{index} q4_{index} 0 5f
cout{index} out{index} 0 5f
"""


def tap_text(wave, vdd, ghz, delay=0.2e-9, suffix=""):
    """Tap source, tap buffer and p0's loads; linear edges with the ring's 20 to 80% slopes."""
    period = 1e-9 / ghz
    rise, fall = wave["rise"] * period / 0.6, wave["fall"] * period / 0.6
    return TAP.format(s=suffix, low=wave["low"] * vdd, high=wave["high"] * vdd, delay=delay, rise=rise,
                      fall=fall, width=period / 2 - (rise + fall) / 2, period=period, tap_ohm=TAP_OHM)


def deck_text(folder, header, netlist, vdd, wave, ghz, freeze=False, margin=False):
    period = 1e-9 / ghz
    if freeze:
        run_pwl = (f"0 0 {RUN_START} 0 {RUN_START + 20e-12} {vdd} {FREEZE_START} {vdd} "
                   f"{FREEZE_START + 20e-12} 0")
        stop = FREEZE_END
        name = "freeze"
    else:
        run_pwl = f"0 0 {RUN_START} 0 {RUN_START + 20e-12} {vdd}"
        stop = RUN_START + (32 * OUTPUT_PERIODS + 16) * period   # 16 periods for the ripple delay
        name = f"div_{ghz:.1f}" + ("_margin" if margin else "")
    text = DECK.format(ghz=ghz, header=header, netlist=netlist, root=ROOT, vdd=vdd,
                       clear_end=CLEAR_END, clear_fall=CLEAR_END + 20e-12, run_pwl=run_pwl,
                       tap=tap_text(wave, vdd, ghz), extra=CHECK_STACK if margin else "",
                       step=period / 50, stop=stop, data=f"{name}.txt")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


def release_deck(folder, header, netlist, vdd, wave, ghz):
    period = 1e-9 / ghz
    cases, vectors = [], []
    for index in range(RELEASE_PHASES):
        tap = tap_text(wave, vdd, ghz, delay=0.2e-9 + index * period / RELEASE_PHASES, suffix=str(index))
        cases.append(RELEASE_CASE.format(index=index, vdd=vdd, clear_edge=CLEAR_EDGE, clear_end=CLEAR_EDGE + EDGE,
                                         run_edge=RUN_EDGE, run_end=RUN_EDGE + EDGE, tap=tap))
        vectors += [f"v(out{index})"] + [f"v(q{bit}_{index})" for bit in range(5)]
    text = RELEASE_DECK.format(ghz=ghz, header=header, netlist=netlist, root=ROOT, vdd=vdd, cases="".join(cases),
                               step=period / 25, stop=RUN_EDGE + REFERENCE_PERIOD + 3e-9, data="release.txt",
                               vectors=" ".join(vectors))
    deck = folder / "release.sp"
    deck.write_text(text)
    return deck


def progress(folder, message):
    with open(Path(folder) / "progress.txt", "a") as stream:
        stream.write(f"{time.strftime('%H:%M:%S')} {message}\n")


def read_run(path):
    waves = spice_io.read_wrdata(path)
    # wrdata's printed digits can repeat a time point at a breakpoint
    keep = np.concatenate(([True], np.diff(waves["time"]) > 0))
    return {name: values[keep] for name, values in waves.items()}


def simulate(folder, header, netlist, vdd, wave, ghz, freeze=False, margin=False):
    deck = deck_text(folder, header, netlist, vdd, wave, ghz, freeze, margin)
    ngspice.run(deck, folder)
    progress(folder, f"{deck.stem} done")
    return read_run(folder / (deck.stem + ".txt"))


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
    falls = measure.crossings(t, waves["v(p0)"], vdd / 2, "fall")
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


def tap_wave(t, v, vdd, start, stop):
    """The line's wave over the whole cycles in start to stop: mean low and high levels as shares of
    vdd, and the mean 20 to 80% rise and fall as shares of the mean period."""
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply {vdd!r} is not a positive voltage")
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    edges = measure.crossings(t, v, vdd / 2, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising edges through {vdd / 2:g} in {start:g} to {stop:g} s, need 3")
    lows, highs = [], []
    for begin, end in zip(edges[:-1], edges[1:]):
        cycle = v[(t >= begin) & (t <= end)]
        lows.append(cycle.min())
        highs.append(cycle.max())
    low, high = float(np.mean(lows)), float(np.mean(highs))
    period = float(np.mean(np.diff(edges)))
    swing = high - low
    # rises up to the last but one edge and falls before the last, so each edge ends in the window
    rise = measure.rise_time(t, v, low + 0.2 * swing, low + 0.8 * swing, edges[0] - period / 2, edges[-2])
    fall = measure.rise_time(t, -v, -(low + 0.8 * swing), -(low + 0.2 * swing), edges[0], edges[-1])
    return {"low": low / vdd, "high": high / vdd, "rise": rise / period, "fall": fall / period,
            "frequency": 1 / period}


def p0_figures(waves, vdd, stop):
    """Least swing of p0 and its levels, in % of the supply, and the furthest level from its rail (0 for
    levels at or past both rails)."""
    t, p0 = waves["time"], waves["v(p0)"]
    low, high = swing_levels(t, p0, vdd, SWING_START, stop)
    low_pct, high_pct = 100 * low / vdd, 100 * high / vdd
    return {"swing_pct": 100 * swing_share(t, p0, vdd, SWING_START, stop), "low_pct": low_pct,
            "high_pct": high_pct, "rail_gap_pct": max(low_pct, 100 - high_pct, 0.0)}


def tap_wave_of(corner):
    process = os.environ.get("SIGNOFF_PROCESS", corner)
    if process not in TAP_WAVES:
        raise RuntimeError(f"no tap wave for process {process!r}")
    return TAP_WAVES[process]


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
    wave = tap_wave_of(os.environ.get("SIGNOFF_CORNER", ""))
    (Path(folder) / "progress.txt").write_text("")
    waves = {}

    def run(ghz):
        waves[ghz] = simulate(folder, header, netlist, vdd, wave, ghz)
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
    if 4.0 not in waves:
        waves[4.0] = simulate(folder, header, netlist, vdd, wave, 4.0)

    # P0 AT 4.0 GHZ
    # with the loop's loads, then with the old tap check's stack added
    stop = waves[4.0]["time"][-1] - 0.25e-9
    for label, found in (("p0", waves[4.0]), ("p0_margin", simulate(folder, header, netlist, vdd, wave, 4.0,
                                                                    margin=True))):
        figures = p0_figures(found, vdd, stop)
        for name in ("swing_pct", "low_pct", "high_pct", "rail_gap_pct"):
            print(f"{label}_{name} = {figures[name]:.2f}")
        stage = check(found, vdd, 4.0)
        print(f"{label}_fail_stage = {-1 if stage is None else stage}")

    if check(waves[4.0], vdd, 4.0) is not None:
        raise RuntimeError("the divider fails at 4.0 GHz; no delay to measure")
    print(f"div_delay_ps = {delay_ps(waves[4.0], vdd):.6g}")
    frozen = simulate(folder, header, netlist, vdd, wave, 4.0, freeze=True)
    print(f"div_freeze_held = {freeze_held(frozen, vdd)}")

    deck = release_deck(folder, header, netlist, vdd, wave, 4.0)
    ngspice.run(deck, folder)
    progress(folder, "release done")
    start, offsets = release_offsets(read_run(folder / "release.txt"), vdd)
    print(f"div_preset = {start}")
    # the worst of the ring phases, then the span
    print(f"release_offset_ps = {offsets[np.argmax(np.abs(offsets))] / 1e-12:.1f}")
    print(f"release_offset_min_ps = {offsets.min() / 1e-12:.1f}")
    print(f"release_offset_max_ps = {offsets.max() / 1e-12:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
