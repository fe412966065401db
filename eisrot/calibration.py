import resource
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from eisrot import measure, ngspice, plant, spice_io, step

ROOT = Path(__file__).resolve().parent.parent

# REFERENCE AND LOOP
PERIOD = 8e-9
F_REF = 125e6
RATIO = 32
TARGET = RATIO * F_REF
EDGE = 100e-12

# TIMING
# The ring is held and kicked at KICK; the logic raises div_run and pfd_en on the reference edge at
# CLOSE, and its lines follow that edge by LOGIC_DELAY.
KICK = 2.0e-9
CLOSE = 6.0e-9
LOGIC_DELAY = 200e-12       # d_cosim clock to output

# STEP CONTROL
# Defaults of the decks here. A bench runs them at the step and options of its own loop decks: the
# trapezoidal error slows the ring by about 20 MHz at 5 ps, so the band, the lock voltage and the
# gain count must be found at the step the loop runs with.
# ngspice drops trtol to 1 in a deck with XSPICE devices unless xtrtol says otherwise; that would run
# the loop at other steps than the ring decks that set the lock voltage, and about three times slower.
OPTIONS = ".option method=trap klu trtol=30 xtrtol=30\n"
MAX_STEP = 5e-12

# CALIBRATION
BANDS = range(4, 12)        # swept at mid-supply; the lock band lies inside at every corner
BAND_START = 3e-9           # the kicked ring rotates steadily by then
BAND_SEGMENT = 1.5e-9
BAND_SETTLE = 0.5e-9
LEVELS_START = 16e-9        # after the first fb edge, vctrl steps to the force levels
LEVEL_SEGMENT = 3e-9
LEVEL_SETTLE = 1.2e-9
FORCE_LOW, FORCE_HIGH = 0.375, 0.625

# RING HELD
HELD_RECORD = 6e-9          # frequency window from CLOSE
# The osc and model benches' 3 ps step. At the loop's 5 ps the trapezoidal error steepened the held
# slope by a fifth at tt and by 43% at ff (245 and 270 MHz/V against 206 and 188), and not at ss.
HELD_STEP = 3e-12
GAIN_WINDOW = plant.GAIN_COUNT_CYCLES * PERIOD  # the logic's gain count

CELLS = ("rtwo_cell", "tap_buf", "kick", "dirdet", "pfd", "cp", "lpf", "div_in", "div2", "bias")
PARENTS = ("line", "ring", "divider", "loop")


# DECK PIECES

def header(title, environment):
    netlist_header, netlist, _ = environment
    lines = [f"{title}\n", f".include {netlist_header}\n", f".include {netlist}\n"]
    text = netlist.read_text().lower()
    for cell in CELLS:
        if f".subckt {cell} " not in text:
            lines.append(f".include {ROOT / 'spice' / (cell + '.sp')}\n")
    for parent in PARENTS:
        lines.append(f".include {ROOT / 'spice' / (parent + '.sp')}\n")
    return lines


def driven(name, points, vdd):
    """A control line from a 50 ohm source: (time, level 0 or 1) pairs, 100 ps edges."""
    if len(points) == 1:
        # a one-point pwl upsets the operating point of the held ring
        return f"v{name} {name}_source 0 {points[0][1] * vdd:.4g}\nr{name} {name}_source {name} 50\n"
    wave = [f"0 {points[0][1] * vdd:.4g}"]
    level = points[0][1]
    for at, new in points[1:]:
        wave.append(f"{at:.6g} {level * vdd:.4g} {at + EDGE:.6g} {new * vdd:.4g}")
        level = new
    return f"v{name} {name}_source 0 pwl({' '.join(wave)})\nr{name} {name}_source {name} 50\n"


def levels(name, points, end=None):
    """A voltage from a 50 ohm source: (time, volts) steps with 100 ps edges, then a ramp to `end`."""
    wave = [f"0 {points[0][1]:.6g}"]
    for (_, before), (at, after) in zip(points[:-1], points[1:]):
        wave.append(f"{at:.6g} {before:.6g} {at + EDGE:.6g} {after:.6g}")
    if end is not None:
        wave.append(f"{end[0]:.6g} {end[1]:.6g}")
    return f"v{name} {name}_source 0 pwl({' '.join(wave)})\nr{name} {name}_source {name} 50\n"


def oscillator_side(vdd, band_points, run_points, clear_points):
    """Ring, divider and detector with the loop's loads, held, then kicked at KICK.

    The divider must be cleared and frozen at the operating point: a running divider on the held
    ring's mid-supply tap leaves the operating point without a solution under KLU.
    """
    lines = ["vdd vdd 0 {vdd}\n"]
    for bit in range(4):
        lines.append(driven(f"b{bit}", [(at, (code >> bit) & 1) for at, code in band_points], vdd))
    lines.append(driven("hold", [(0, 1), (KICK, 0)], vdd))
    lines.append(driven("kick", [(0, 0), (KICK, 1)], vdd))
    lines.append(driven("long", [(0, 0)], vdd))
    lines.append(driven("div_run", run_points, vdd))
    lines.append(driven("div_clr", clear_points, vdd))
    lines.append(driven("det_en", [(0, 0)], vdd))
    lines.append("xring p0 p1 p2 p3 p4 p5 p6 p7 vctrl b0 b1 b2 b3 hold kick long vdd 0 ring\n")
    lines.append("xdivider p0 div_run div_clr fb q0 q1 q2 q3 q4 vdd 0 divider\n")
    # tap 0 read on p4, as in the loop
    lines.append("xdirdet p0 p2 p4 p1 p2 p3 det_en cw taps_ok vdd 0 dirdet\ncw_taps_ok taps_ok 0 20f\n")
    # the loop's own loads on the phases, fb and cw
    lines += [f"cs{k} p{k} 0 20f\n" for k in range(8)]
    lines.append("cw_fb fb 0 20f\ncw_cw cw 0 20f\n")
    return lines


def control(data, vectors, stop, largest=MAX_STEP, options=OPTIONS):
    """Transient, then the vectors to a file."""
    lines = [options, f".tran {largest:.3g} {stop:.6g} 0 {largest:.3g}\n", ".control\n",
             "set num_threads=1\n", f"save {' '.join(vectors)}\n", "run\n"]
    lines += ["set wr_singlescale\n", "set wr_vecnames\n",
              f"wrdata {data} {' '.join(vectors)}\n", ".endc\n", ".end\n"]
    return lines


def run_deck(name, lines, folder):
    """(log, CPU seconds, wall seconds) of one batch run."""
    path = Path(folder) / f"{name}.sp"
    path.write_text("".join(lines))
    started, cpu = time.time(), children_cpu()
    text = ngspice.run(path, folder)
    return text, children_cpu() - cpu, time.time() - started


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# LOCK BAND

def band_sweep(environment, vdd, bands=BANDS, largest=MAX_STEP, options=OPTIONS, prefix="cycles"):
    """Frequency of each band at mid-supply."""
    folder = environment[2]
    codes = list(bands)
    switches = [(0.0, codes[0])] + [(BAND_START + k * BAND_SEGMENT, code) for k, code in enumerate(codes)][1:]
    stop = BAND_START + len(codes) * BAND_SEGMENT
    data = Path(folder) / f"{prefix}_bands.txt"
    lines = header(f"{prefix}: bands at mid-supply", environment)
    lines += oscillator_side(vdd, switches, [(0, 0), (KICK, 1)], [(0, 1), (KICK, 0)])
    lines.append(f"vvctrl vctrl_source 0 {vdd / 2:.6g}\nrvctrl vctrl_source vctrl 50\n")
    lines += control(data, ["v(p0)", "v(p1)"], stop, largest, options)
    _, cpu, wall = run_deck(f"{prefix}_bands", lines, folder)
    wave = spice_io.read_wrdata(data)
    frequencies = []
    for k in range(len(codes)):
        end = BAND_START + (k + 1) * BAND_SEGMENT
        inside = (wave["time"] >= end - BAND_SEGMENT + BAND_SETTLE) & (wave["time"] <= end)
        frequencies.append(measure.frequency(wave["time"][inside], wave["v(p0)"][inside], vdd / 2))
    return np.array(codes), np.array(frequencies), cpu, wall


def lock_band(codes, frequencies):
    """The band nearest 4.0 GHz at mid-supply, as the logic's search picks it."""
    nearest = int(np.argmin(np.abs(frequencies - TARGET)))
    if nearest in (0, len(codes) - 1):
        raise RuntimeError(f"band {codes[nearest]} at the end of the sweep is nearest {TARGET / 1e9:g} GHz")
    return int(codes[nearest])


# LOCK VOLTAGE, GAIN, C2 AND THE FIRST FB EDGE

def release_run(environment, vdd, band, v_start, largest=MAX_STEP, options=OPTIONS, prefix="cycles"):
    """The lock band started as in the loop: kick, clear, release at CLOSE; then the force levels."""
    folder = environment[2]
    release = CLOSE + LOGIC_DELAY
    low, high = FORCE_LOW * vdd, FORCE_HIGH * vdd
    steps = [(0.0, v_start), (LEVELS_START, low), (LEVELS_START + LEVEL_SEGMENT, high)]
    stop = LEVELS_START + 2 * LEVEL_SEGMENT
    data = Path(folder) / f"{prefix}_release.txt"
    lines = header(f"{prefix}: band {band} released as in the loop", environment)
    lines += oscillator_side(vdd, [(0.0, band)], [(0, 0), (release, 1)], [(0, 1), (release, 0)])
    lines.append(levels("vctrl", steps))
    vectors = ["v(p0)", "v(vctrl)", "i(vvctrl)", "v(div_run)"] + divider_nodes("xdivider")
    lines += control(data, vectors, stop, largest, options)
    _, cpu, wall = run_deck(f"{prefix}_release", lines, folder)
    wave = spice_io.read_wrdata(data)
    t = wave["time"]
    half = vdd / 2

    # first fb edge and the p0 edge that set it off
    chain = divider_chain(wave, "xdivider", half)
    fb_edges = chain[-1]
    first = fb_edges[(fb_edges > release) & (fb_edges < LEVELS_START)]
    if first.size == 0:
        raise RuntimeError("no fb edge after the release before the level steps")
    latency = step.chain_latency(chain)
    trigger = first[0] - float(step.chain_latency(chain[:-1] + [first[:1]])[0])
    rising = measure.crossings(t, wave["v(p0)"], half, "rise")
    start_window = (rising > CLOSE) & (rising < first[0])
    start_edges = rising[start_window]
    if start_edges.size < 8:
        raise RuntimeError(f"{start_edges.size} ring cycles between the close and the first fb edge")
    f_start = (start_edges.size - 1) / (start_edges[-1] - start_edges[0])
    falling = chain[0]
    margin = float(np.min(np.abs(falling - measure.crossings(t, wave["v(div_run)"], half, "rise")[0])))

    # frequency and C2 at the force levels
    points = [(v_start, f_start)]
    capacitances = []
    for at, level in steps[1:]:
        end = at + LEVEL_SEGMENT
        window = (rising >= at + LEVEL_SETTLE) & (rising <= end)
        edges = rising[window]
        if edges.size < 4:
            raise RuntimeError(f"{edges.size} ring cycles at vctrl {level:.3f} V")
        points.append((level, (edges.size - 1) / (edges[-1] - edges[0])))
        # charge through the source over whole ring cycles around the step
        before = rising[rising < at][-1]
        after = edges[-1]
        inside = (t >= before) & (t <= after)
        charge = -np.trapezoid(wave["i(vvctrl)"][inside], t[inside])
        change = np.interp(after, t, wave["v(vctrl)"]) - np.interp(before, t, wave["v(vctrl)"])
        capacitances.append(charge / change)
    return {"first_fb": float(first[0]), "trigger": float(trigger), "f_start": float(f_start),
            "latency": float(np.mean(latency)), "release_margin": margin, "points": points,
            "c2": float(np.mean(capacitances)), "c2_each": capacitances,
            "cpu": cpu, "wall": wall}


# RING HELD

def held_run(environment, vdd, band, vctrl, name, largest=HELD_STEP, options=OPTIONS):
    """(frequency over the window, its change from the window's first half to its second) at a held vctrl."""
    folder = environment[2]
    release = CLOSE + LOGIC_DELAY
    stop = CLOSE + HELD_RECORD
    data = Path(folder) / f"{name}.txt"
    lines = header(f"{name}: band {band} held at {vctrl:.4f} V", environment)
    lines += oscillator_side(vdd, [(0.0, band)], [(0, 0), (release, 1)], [(0, 1), (release, 0)])
    lines.append(f"vvctrl vctrl_source 0 {vctrl:.6g}\nrvctrl vctrl_source vctrl 50\n")
    lines += control(data, ["v(p0)"], stop, largest, options)
    run_deck(name, lines, folder)
    wave = spice_io.read_wrdata(data)
    rising = measure.crossings(wave["time"], wave["v(p0)"], vdd / 2, "rise")
    edges = rising[rising >= CLOSE]
    if edges.size < 16:
        raise RuntimeError(f"{name}: {edges.size} ring cycles in the held window")
    half = edges.size // 2
    first = half / (edges[half] - edges[0])
    second = (edges.size - 1 - half) / (edges[-1] - edges[half])
    return (edges.size - 1) / (edges[-1] - edges[0]), second - first


# DIVIDER

def divider_nodes(instance):
    """The clock of each div2 stage, read from the divider's netlist, then fb."""
    clocks = []
    for line in (ROOT / "spice" / "divider.sp").read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == "div2":
            clocks.append(f"v({instance}.{words[1].lower()})")
    if len(clocks) != 5:
        raise RuntimeError(f"{len(clocks)} div2 stages in the divider's netlist, expected 5")
    return clocks + ["v(fb)"]


def divider_chain(wave, instance, half):
    """Edges that ripple through the divider: p0 falls, each stage's clock rises, then fb."""
    t = wave["time"]
    chain = [measure.crossings(t, wave["v(p0)"], half, "fall")]
    for node in divider_nodes(instance):
        chain.append(measure.crossings(t, wave[node], half, "rise"))
    return chain


# LOCK VOLTAGE AND TRIM

def lock_voltage(points, vdd):
    """vctrl at 4.0 GHz and the ring's gain, the secant between the force levels.

    The start point is the one measured over many cycles; the level windows follow a step of vctrl
    and read a little of the varactor bias network's settling, so they set the slope only.
    """
    (v_start, f_start), (v_low, f_low), (v_high, f_high) = points
    gain = (f_high - f_low) / (v_high - v_low)
    if not gain > 0:
        raise RuntimeError(f"ring gain {gain:g} Hz/V between the force levels")
    v_lock = v_start + (TARGET - f_start) / gain
    if not 0.3 <= v_lock <= vdd - 0.3:
        raise RuntimeError(f"lock voltage {v_lock:.3f} V outside the control window")
    return float(v_lock), float(gain)


def logic_trim(points):
    """The trim code the logic computes from its count difference between the force levels."""
    (_, f_low), (_, f_high) = points[1], points[2]
    return level_trim(f_low, f_high)


def level_trim(f_low, f_high):
    """(trim code, count difference) from the ring's frequencies at the low and high force levels."""
    difference = int(round((f_high - f_low) * GAIN_WINDOW))
    try:
        trim, _ = plant.logic_trim(difference)
    except ValueError as error:
        raise RuntimeError(f"the logic's calibration fails: {error}") from None
    return trim, difference


def force_levels(environment, vdd, band, largest=HELD_STEP, options=OPTIONS, prefix="cycles"):
    """(frequencies, drifts) of the ring held at the low and high force levels from the start.

    The logic counts 128 cycles after a wait of 16 at each level, so it reads the ring settled. A
    window that follows a step of vctrl by a few ns misses the slow part of the varactors' lag and
    reads the difference about a tenth short.
    """
    voltages = (FORCE_LOW * vdd, FORCE_HIGH * vdd)
    with ThreadPoolExecutor(2) as pool:
        runs = list(pool.map(lambda index: held_run(environment, vdd, band, voltages[index],
                                                    f"{prefix}_force_{index}", largest, options), range(2)))
    return [frequency for frequency, _ in runs], [drift for _, drift in runs]
