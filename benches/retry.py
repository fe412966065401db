import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from eisrot import cosim, measure, ngspice, spice_io, startup  # noqa: E402
from eisrot.calibration import EDGE, KICK, LOGIC_DELAY, PERIOD, control, driven, header, run_deck  # noqa: E402

# TIMING
# The logic starts in HOLD after a failed read, as it stands before every retry. On the reference
# edge at KICK it releases the ring with the long kick. Its synchronizers hand READ the levels of cw
# and taps_ok at the reference edges 4 to 7 periods after the kick, and READ decides on the edge 9
# periods after it: the ring is held again, or left running for the band search.
READ_PERIODS = (4, 5, 6, 7)
DECIDE_PERIODS = 9
SETTLED = 2e-9              # after the deciding edge, hold and det_en are read
EDGES = DECIDE_PERIODS + 1
STOP = KICK + DECIDE_PERIODS * PERIOD + SETTLED + 0.5e-9
ROTATION = (10e-9, 30e-9)   # after the kick, the sense from the taps' waves

MIDDLE_BAND = 8
# The kick bench's step control: trtol 30 stopped the extracted cell at hold (time step too small).
MAX_STEP = 5e-12
OPTIONS = ".option method=trap klu trtol=7 xtrtol=7\n"

VECTORS = ["v(ref)", "v(p0)", "v(p1)", "v(p2)", "v(p3)", "v(cw)", "v(taps_ok)", "v(hold)", "v(kick)",
           "v(long)", "v(det_en)"]


def report(folder, line):
    with open(Path(folder) / "progress.txt", "a") as stream:
        stream.write(f"{time.strftime('%H:%M:%S')} {line}\n")


def build_logic(folder):
    """The RTL preloaded in HOLD before its first retry, compiled for d_cosim."""
    preload = ["cosim.control.sequencer.state = cosim.control.sequencer.HOLD;",
               "cosim.control.sequencer.ring_hold = 1'b1;",
               "cosim.control.sequencer.kicks = 3'd1;",
               f"cosim.control.sequencer.band = 4'd{MIDDLE_BAND};",
               "cosim.control.sequencer.force_level = 2'b10;"]
    return cosim.build(folder, "retry_logic", "Control logic preloaded in HOLD before its first retry.", preload)


def reference(vdd):
    """ref from a 50 ohm source, 100 ps edges, rising at KICK and every period after it."""
    points = [(0.0, 0.0)]
    for k in range(EDGES):
        edge = KICK + k * PERIOD
        points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdd),
                   (edge + PERIOD / 2 - EDGE / 2, vdd), (edge + PERIOD / 2 + EDGE / 2, 0.0)]
    wave = " ".join(f"{at:.6g} {level:.4g}" for at, level in points)
    return f"vref ref_source 0 pwl({wave})\nrref ref_source ref 50\n"


def deck(environment, vdd, library, data):
    """Ring, divider, detector and spine connected as in the loop; the logic drives the start-up lines."""
    lines = header(f"retry: the long kick from the logic in band {MIDDLE_BAND}, vctrl at mid-supply", environment)
    lines.append("vdd vdd 0 {vdd}\n")
    lines.append(reference(vdd))
    for bit in range(4):
        lines.append(driven(f"b{bit}", [(0, (MIDDLE_BAND >> bit) & 1)], vdd))
    # the divider stays cleared and frozen: a running divider on the held ring's mid-supply tap
    # leaves the operating point without a solution under KLU
    lines.append(driven("div_run", [(0, 0)], vdd))
    lines.append(driven("div_clr", [(0, 1)], vdd))
    lines.append(f"vvctrl vctrl_source 0 {vdd / 2:.6g}\nrvctrl vctrl_source vctrl 50\n")
    lines.append("xring p0 p1 p2 p3 p4 p5 p6 p7 vctrl b0 b1 b2 b3 hold kick long vdd 0 ring\n")
    lines.append("xdivider p0 div_run div_clr fb q0 q1 q2 q3 q4 vdd 0 divider\n")
    # tap 0 read on p4, as in the loop
    lines.append("xdirdet p0 p2 p4 p1 p2 p3 det_en cw taps_ok vdd 0 dirdet\n")
    lines.append("vspine_supply vdd vdd_spine 0\n"
                 "xspine p0 p1 p2 p3 p4 p5 p6 p7 end0 end1 end2 end3 end4 end5 end6 end7 vdd_spine 0 spine\n")
    # the loop's wires to the logic
    lines.append("cw_fb fb 0 20f\ncw_cw cw 0 20f\ncw_taps_ok taps_ok 0 20f\n")
    lines += [f"cq{k} q{k} 0 2f\n" for k in range(5)]

    # The preloaded ring_hold reaches the line one d_cosim delay into the run, so a start pulse holds
    # the ring until then: the operating point sees it held.
    settled = 3 * LOGIC_DELAY
    pulses = {"hold": f"pwl(0 {vdd:.4g} {settled:.6g} {vdd:.4g} {settled + EDGE:.6g} 0)"}
    analog = {"ref": "ref", "cw": "cw", "taps_ok": "taps_ok", "fb": "fb", "rst_n": "logic_high"}
    analog.update({f"q{k}": f"q{k}" for k in range(5)})
    sources = {"hold": "ring_hold", "kick": "kick", "long": "long", "det_en": "det_en"}
    lines += cosim.lines(library, vdd, analog, sources, pulses)
    lines += control(data, VECTORS, STOP, MAX_STEP, OPTIONS)
    return lines


def first_crossing(t, v, level, edge, after):
    edges = measure.crossings(t, v, level, edge)
    edges = edges[edges > after]
    return float(edges[0]) if edges.size else None


def judge(wave, vdd):
    """Figures of one run: the reads that READ gets, the logic's decision and the taps' timing."""
    keep = np.concatenate(([True], np.diff(wave["time"]) > 0))  # a breakpoint can repeat a time
    wave = {key: value[keep] for key, value in wave.items()}
    t, half = wave["time"], vdd / 2
    reads = [KICK + k * PERIOD for k in READ_PERIODS]
    taps = startup.levels_at(t, wave["v(taps_ok)"], reads, vdd)
    senses = startup.levels_at(t, wave["v(cw)"], reads, vdd)

    kick = first_crossing(t, wave["v(kick)"], half, "rise", 0.0)
    if kick is None or abs(kick - KICK - LOGIC_DELAY) > 0.5e-9:
        raise RuntimeError(f"the logic's kick rose at {kick}, not one d_cosim delay after {KICK:g} s")
    if first_crossing(t, wave["v(long)"], half, "rise", 0.0) is None:
        raise RuntimeError("the logic did not set long for the retry")
    enabled = first_crossing(t, wave["v(det_en)"], half, "rise", 0.0)
    if enabled is None:
        raise RuntimeError("det_en never rose")

    # READ's decision: det_en falls on the deciding edge, and the ring is held again or left running
    decided = KICK + DECIDE_PERIODS * PERIOD
    disabled = first_crossing(t, wave["v(det_en)"], half, "fall", enabled)
    if disabled is None or not decided < disabled < decided + SETTLED:
        raise RuntimeError(f"det_en fell at {disabled}, not on the deciding edge at {decided:g} s")
    hold = startup.levels_at(t, wave["v(hold)"], [decided + SETTLED], vdd)[0]
    if hold is None:
        raise RuntimeError("hold between the rails after the deciding edge")

    rise = first_crossing(t, wave["v(taps_ok)"], half, "rise", kick)
    fall = first_crossing(t, wave["v(taps_ok)"], half, "fall", rise) if rise is not None else None
    phases = [wave[f"v(p{k})"] for k in range(4)]
    sense = startup.sense(t, phases, half, kick + ROTATION[0], kick + ROTATION[1])
    return {"taps_reads": sum(level == 1 for level in taps), "sense_reads": sum(level == 1 for level in senses),
            "taps_levels": taps, "sense_levels": senses, "search_started": int(hold == 0),
            "det_en_after_kick_ns": (enabled - kick) * 1e9,
            "taps_rise_ns": None if rise is None else (rise - kick) * 1e9,
            "taps_fall_ns": None if fall is None else (fall - kick) * 1e9,
            "rotation_intended": int(sense == "cw"), "sense": sense}


def main():
    environment = ngspice.signoff_environment()
    vdd = ngspice.corner_parameter("vdd")
    folder = environment[2]
    (folder / "progress.txt").write_text("")
    library = build_logic(folder)
    data = folder / "retry.txt"
    report(folder, f"retry started: {STOP * 1e9:.0f} ns of ring, detector, divider and spine, "
                   "about 5 s of CPU a ns")
    _, cpu, wall = run_deck("retry", deck(environment, vdd, library, data), folder)
    report(folder, f"retry done: {cpu:.0f} CPU s")
    figures = judge(spice_io.read_wrdata(data), vdd)

    print(f"taps_reads = {figures['taps_reads']}")
    print(f"sense_reads = {figures['sense_reads']}")
    print(f"search_started = {figures['search_started']}")
    print(f"rotation_intended = {figures['rotation_intended']}")
    print(f"det_en_after_kick_ns = {figures['det_en_after_kick_ns']:.4g}")
    for name in ("taps_rise_ns", "taps_fall_ns"):
        if figures[name] is None:
            print(f"{name}: no such edge after the kick")
        else:
            print(f"{name} = {figures[name]:.4g}")
    print(f"taps_ok levels at READ's samples: {figures['taps_levels']}, cw: {figures['sense_levels']}, "
          f"turning {figures['sense']}")
    print(f"retry_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
