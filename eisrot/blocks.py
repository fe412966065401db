import heapq
import os
import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from eisrot import measure, model, ngspice, plant, pump_measure, spice_io

ROOT = Path.cwd()
BENCHES = ROOT / "benches"
TOKEN = re.compile(r"@([A-Z0-9_]+)@")
FIGURE = re.compile(r"^FIGURE (\w+) (\S+)\s*$", re.MULTILINE)

F_REF = 125e6
RATIO = 32
TARGET = 4.0e9
WINDOW_MARGIN = 0.3       # control window is 0.3 V to vdd - 0.3 V
LOCK_SPAN = 0.13          # calibration leaves vctrl within the lock point +-0.13 V (DR-4)
FORCE_FRACTION = [0.375, 0.5, 0.625]
BASE_UNITS = 16           # Icp = (16 + trim) units
PLAN_CODE = 16            # trim code of the unit measurement
PULSE_OFFSET = 30e-12     # the old pulse gain's offset, printed beside the transfer's slope
# PUMP TRANSFER
# The loop reads the slope over the static error -+ SLOPE_HALF and the pulse gain over 0 -+ PULSE_OFFSET.
# Static errors stay within 15 ps at every corner, with the pump unit halved as well.
TRANSFER_OFFSETS = np.array([-40, -30, -20, -10, 0, 10, 20, 30, 40]) * 1e-12
TRANSFER_REPEATS = 3      # cycles at each offset; the last two are read
TRANSFER_FIRST = 6e-9     # first ref edge, 3 ns after the PFD's enable
TRANSFER_TOLERANCE = 2e-15  # C; the time step alone scatters one cycle's charge by about 1 fC
SLOPE_HALF = 10e-12       # slope over the static error -+ 10 ps

# BANDS (ns)
START = 2.5               # the kicked ring runs steadily 2 ns after its kick at 0.5 ns, also in the ramps
SEGMENT = 1.5             # a shorter settled part holds too few edges at the slowest band
SETTLE = 0.5

# RAMPS
RAMP_RATE = 0.048         # V/ns, up and down; their mean cancels the varactor bias lag
RAMP_LEAD = 2.0           # ns of ramp before the window; the rest of the bias lag cancels in the mean
RAMP_TAIL = 1.0
RAMP_FLOOR = 0.2          # at ff the varactors stall the time step at 0.14 V
HELD_MOVE = 0.3           # ns: vctrl moves from mid-supply to the ramp's start while the ring is held
GAIN_HALF = 0.03          # local gain from a line over +-30 mV
C2_HALF = 0.05            # C2 over a point +-50 mV

# SETTLED GAIN AND LAG (ns)
HELD_FROM = 2.5           # frequency window, vctrl held from the start
HELD_TO = 4.5
SETTLED_HALF = 0.03       # settled points at a voltage +-30 mV
LAG_STEP = 0.03           # vctrl step about the lock point (R5-1)
LAG_RECORD = 16.0         # after the step, at HELD_TO; the slow part takes about 20 ns at tt
LAG_EDGE = 0.1
LAG_FIT_FROM = 0.5        # the step's edge kicks the phase over the first two cycles

SLOT_COUNT = 2            # ngspice runs at once


# RUNS

class Slots:
    """At most SLOT_COUNT ngspice runs; a waiting run of lower priority number goes first.

    A slot freed by a priority-0 run is kept for priority 0 for a few seconds, so that the next
    step of the critical path, read from the run just ended, is not overtaken by a side run.
    """

    HANDOVER = 10.0

    def __init__(self, count):
        self.free = count
        self.waiting = []
        self.order = 0
        self.kept = []
        self.lock = threading.Condition()

    def take(self, priority):
        with self.lock:
            self.order += 1
            entry = (priority, self.order)
            heapq.heappush(self.waiting, entry)
            while True:
                now = time.time()
                self.kept = [until for until in self.kept if until > now]
                usable = self.free - (len(self.kept) if priority > 0 else 0)
                if usable > 0 and self.waiting[0] == entry:
                    break
                self.lock.wait(timeout=1.0)
            heapq.heappop(self.waiting)
            self.free -= 1
            if priority == 0 and self.kept:
                self.kept.pop(0)
            self.lock.notify_all()

    def give(self, priority):
        with self.lock:
            self.free += 1
            if priority == 0:
                self.kept.append(time.time() + self.HANDOVER)
            self.lock.notify_all()


SLOTS = Slots(SLOT_COUNT)


class Bench:
    def __init__(self):
        self.header, self.netlist, self.folder = ngspice.signoff_environment()
        self.vdd = ngspice.corner_parameter("vdd")
        self.temp = ngspice.corner_parameter("temp")
        self.metal_r = ngspice.corner_parameter("metal_r", 1.0)
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.progress_path = self.folder / "progress.txt"
        self.progress_path.write_text("")
        self.started = time.time()
        self.ring_body = ring_body()
        self.ring_cells = "\n".join(line for line in self.ring_body.splitlines()
                                    if not line.lower().startswith("xline "))

    def progress(self, message):
        with open(self.progress_path, "a") as stream:
            stream.write(f"{time.time() - self.started:7.0f} s  {message}\n")

    def deck(self, template, name, **values):
        values = {"HEADER": self.header, "NETLIST": self.netlist, "ROOT": ROOT,
                  "DATA": self.folder / f"{name}.dat", "HALF": f"{self.vdd / 2:.6g}",
                  "RING": self.ring_body, "RING_CELLS": self.ring_cells, **values}
        text = (BENCHES / f"model_{template}.sp").read_text()
        unknown = sorted(set(TOKEN.findall(text)) - set(values))
        if unknown:
            raise RuntimeError(f"model_{template}.sp: no value for {', '.join(unknown)}")
        path = self.folder / f"{name}.sp"
        path.write_text(TOKEN.sub(lambda match: str(values[match.group(1)]), text))
        return path, self.folder / f"{name}.dat"

    def simulate(self, path, priority=0):
        SLOTS.take(priority)
        try:
            self.progress(f"start {path.name}")
            text = ngspice.run(path, self.folder)
            self.progress(f"done {path.name}")
            return text
        finally:
            SLOTS.give(priority)

    def wave(self, template, name, priority=0, **values):
        path, data = self.deck(template, name, **values)
        self.simulate(path, priority)
        wave = spice_io.read_wrdata(data)
        # a breakpoint can print one time twice
        keep = np.concatenate(([True], np.diff(wave["time"]) > 0))
        return {key: value[keep] for key, value in wave.items()}

    def figures(self, template, name, priority=0, **values):
        path, _ = self.deck(template, name, **values)
        text = self.simulate(path, priority)
        found = {}
        for key, value in FIGURE.findall(text):
            try:
                found[key] = float(value)
            except ValueError:
                raise RuntimeError(f"{path.name}: {key} was not measured ({value!r})") from None
        return found

    def level(self, bit):
        return f"{self.vdd * bit:.6g}"

    def band_bits(self, band):
        return {f"B{bit}": self.level((band >> bit) & 1) for bit in range(4)}

    def trim_bits(self, code):
        return {f"T{bit}": self.level((code >> bit) & 1) for bit in range(5)}


def ring_body():
    """The ring netlist's body, for decks that reach its line nodes; its ports become top-level nodes."""
    lines = (ROOT / "spice" / "ring.sp").read_text().splitlines()
    begin = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt ring "))
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    if lines[begin + 1].startswith("+"):
        raise RuntimeError("ring.sp: a continued .subckt line is not read here")
    return "\n".join(lines[begin + 1:end])


def pwl(points):
    return " ".join(f"{at:.6g}n {level:.6g}" for at, level in points)


# BANDS AND GAIN

def band_pulses(vdd):
    """Band bit sources: code 0 until START + SEGMENT, then one code a segment; bit k toggles every 2^k."""
    pulses = {}
    for bit in range(4):
        length = SEGMENT * 2**bit
        pulses[f"B{bit}_PULSE"] = (f"pulse(0 {vdd:.6g} {START + length - 0.05:.6g}n 100p 100p "
                                   f"{length - 0.1:.6g}n {2 * length:.6g}n)")
    return pulses


def band_frequencies(bench):
    stop = START + 16 * SEGMENT
    wave = bench.wave("bands", "bands", STOP=f"{stop:.6g}n", **band_pulses(bench.vdd))
    t = wave["time"]
    frequencies = []
    for code in range(16):
        end = (START + (code + 1) * SEGMENT) * 1e-9
        begin = end - (SEGMENT - SETTLE) * 1e-9
        outcome = model.rotation(t, wave["v(p0)"], wave["v(p1)"], bench.vdd / 2, begin, end)
        if outcome != "cw":
            raise RuntimeError(f"bands: code {code} reads {outcome}, not the intended sense")
        inside = (t >= begin) & (t <= end)
        frequencies.append(measure.frequency(t[inside], wave["v(p0)"][inside], bench.vdd / 2))
    return np.array(frequencies)


def rotating_edges(bench, wave, name, start, stop):
    """Rising p0 edges from start (ns) of a ring run, which must turn the intended way."""
    t, p0 = wave["time"], wave["v(p0)"]
    outcome = model.rotation(t, p0, wave["v(p1)"], bench.vdd / 2, start * 1e-9, stop * 1e-9)
    if outcome != "cw":
        raise RuntimeError(f"{name}: the ring reads {outcome}, not the intended sense")
    edges = measure.crossings(t, p0, bench.vdd / 2)
    return edges[edges >= start * 1e-9]


def ramp(bench, band, sign):
    low, high = WINDOW_MARGIN, bench.vdd - WINDOW_MARGIN
    first, last = (low, high) if sign > 0 else (high, low)
    entry = START + RAMP_LEAD
    duration = abs(high - low) / RAMP_RATE
    stop = entry + duration + RAMP_TAIL
    # the ramp starts no nearer a rail than RAMP_FLOOR: the varactors stall the step below it
    before = np.clip(first - sign * RAMP_RATE * RAMP_LEAD, RAMP_FLOOR, bench.vdd - RAMP_FLOOR)
    begin = entry - abs(first - before) / RAMP_RATE
    # On the extracted cell at ff a run that starts at 0.2 V stopped at 0.4 ps (time step too small
    # at vctrl); from mid-supply, moved while the ring is held, it runs.
    points = [(0, bench.vdd / 2), (HELD_MOVE, before), (begin, before),
              (stop, last + sign * RAMP_RATE * RAMP_TAIL)]
    name = "ramp_up" if sign > 0 else "ramp_down"
    wave = bench.wave("ramp", name, VCTRL_PWL=pwl(points), STOP=f"{stop:.4g}n", **bench.band_bits(band))
    return wave, rotating_edges(bench, wave, name, START, stop)


def ramp_curve(wave, edges):
    """(vctrl, frequency) of each cycle, in increasing vctrl."""
    middle = (edges[:-1] + edges[1:]) / 2
    vctrl = np.interp(middle, wave["time"], wave["v(vctrl)"])
    order = np.argsort(vctrl)
    return vctrl[order], 1 / np.diff(edges)[order]


def ramp_capacitance(wave, edges, centre):
    """Mean current into vctrl over whole cycles from centre - C2_HALF to centre + C2_HALF, over the rate."""
    t, vctrl = wave["time"], wave["v(vctrl)"]
    at = np.interp(edges, t, vctrl)
    inside = edges[np.abs(at - centre) <= C2_HALF]
    # 0.1 V of ramp at 40 mV/ns holds 9 to 10 edges at 4 GHz
    if inside.size < 8:
        raise RuntimeError(f"{inside.size} edges within {C2_HALF} V of {centre:.3f} V for C2")
    grid = np.concatenate(([inside[0]], t[(t > inside[0]) & (t < inside[-1])], [inside[-1]]))
    current = -np.interp(grid, t, wave["i(vvctrl)"])
    mean = np.trapezoid(current, grid) / (inside[-1] - inside[0])
    rate = (np.interp(inside[-1], t, vctrl) - np.interp(inside[0], t, vctrl)) / (inside[-1] - inside[0])
    return mean / rate


def held_run(bench, band, name, levels, stop):
    """Rising p0 edges after HELD_FROM, vctrl at levels[0] from the start and at levels[-1] from HELD_TO."""
    points = [(0, levels[0])]
    if levels[-1] != levels[0]:
        points += [(HELD_TO, levels[0]), (HELD_TO + LAG_EDGE, levels[-1])]
    wave = bench.wave("lag", name, VCTRL_PWL=pwl(points), STOP=f"{stop:.4g}n", **bench.band_bits(band))
    return rotating_edges(bench, wave, name, HELD_FROM, stop)


def held_frequency(edges):
    """Mean frequency over the whole cycles in the window, vctrl held."""
    inside = edges[edges <= HELD_TO * 1e-9]
    if inside.size < 4:
        raise RuntimeError(f"{inside.size} edges in the held window")
    return (inside.size - 1) / (inside[-1] - inside[0])


def settled_gains(bench, band, lock_v, ends):
    """(gain at the lock point, gains at the ends, lag figures): held runs at each voltage +-30 mV,
    and a 30 mV step about the lock point against a run held at its lower level."""
    low, high = lock_v - LAG_STEP / 2, lock_v + LAG_STEP / 2
    points = [at + sign * SETTLED_HALF for at in (lock_v, *ends) for sign in (-1, 1)]
    stop = HELD_TO + LAG_RECORD
    with ThreadPoolExecutor(2) as pool:
        held = pool.map(lambda v: held_run(bench, band, f"held_{v * 1000:.0f}mv", [v], HELD_TO), points)
        stepped = pool.submit(held_run, bench, band, "lag_step", [low, high], stop)
        reference = pool.submit(held_run, bench, band, "lag_held", [low], stop)
        frequencies = [held_frequency(edges) for edges in held]
        stepped, reference = stepped.result(), reference.result()
    # a centred difference at each voltage. At ss the lock point reads 229 MHz/V against 211 to 215 of
    # the osc bench's steps, with or without the lag runs' points: cause not found (start transient?)
    gains = [measure.settled_gain(points, frequencies, at, SETTLED_HALF) for at in (lock_v, *ends)]
    times, change = measure.cycle_change(stepped, reference, (HELD_TO + LAG_EDGE / 2) * 1e-9)
    fitted = times >= LAG_FIT_FROM * 1e-9
    final, fraction, fast, slow = measure.step_lag(times[fitted], change[fitted])
    shares = [measure.step_share(times, change, final, at) for at in (1e-9, 3e-9)]
    with open(bench.folder / "lag_response.txt", "w") as table:
        table.write("t_ns change_mhz fit_mhz\n")
        fitted = measure.two_pole_step(times, final, fraction, fast, slow)
        for row in zip(times, change, fitted):
            table.write(f"{row[0] * 1e9:.4f} {row[1] / 1e6:.4f} {row[2] / 1e6:.4f}\n")
    lag = dict(final=final, shares=shares, fraction=fraction, fast=fast, slow=slow)
    return gains[0], gains[1:], lag


def local_gain(grid, frequency, at):
    near = np.abs(grid - at) <= GAIN_HALF + 1e-9
    if np.count_nonzero(near) < 3:
        raise RuntimeError(f"vctrl {at:.3f} V lies outside the swept window")
    return float(np.polyfit(grid[near], frequency[near], 1)[0])


# LOCK POINT

def window_grid(vdd):
    """vctrl every 10 mV over the control window."""
    return np.round(np.arange(WINDOW_MARGIN, vdd - WINDOW_MARGIN + 1e-6, 0.01), 6)


def mean_curve(grid, curves):
    """Mean of (vctrl, frequency) curves on the grid; each must cover it, the mean must rise through TARGET."""
    for v, _ in curves:
        if v[0] > grid[0] + 0.005 or v[-1] < grid[-1] - 0.005:
            raise RuntimeError(f"ramp covers {v[0]:.3f} to {v[-1]:.3f} V, not the window")
    curve = np.mean([np.interp(grid, v, f) for v, f in curves], axis=0)
    if np.any(np.diff(curve) <= 0) or not curve[0] <= TARGET <= curve[-1]:
        raise RuntimeError(f"the band does not hold {TARGET / 1e9:g} GHz monotonically in the window")
    return curve


def lock_point(bench):
    """The band nearest TARGET at mid-supply; in it the ramps, their mean curve and the lock voltage."""
    frequencies = band_frequencies(bench)
    band = int(np.argmin(np.abs(frequencies - TARGET)))
    with ThreadPoolExecutor(2) as pool:
        up, down = pool.map(lambda sign: ramp(bench, band, sign), (1, -1))
    grid = window_grid(bench.vdd)
    try:
        curve = mean_curve(grid, [ramp_curve(*run) for run in (up, down)])
    except RuntimeError as error:
        raise RuntimeError(f"band {band}: {error}") from None
    lock_v = float(np.interp(TARGET, curve, grid))
    return {"band": band, "band_frequencies": frequencies, "grid": grid, "curve": curve, "lock_v": lock_v,
            "ends": (lock_v - LOCK_SPAN, lock_v + LOCK_SPAN), "ramps": (up, down)}


def ramps_capacitance(ramps, centre):
    """C2 at centre: the mean of the up and down ramps' readings, which cancels the bias lag."""
    return float(np.mean([ramp_capacitance(*run, centre) for run in ramps]))


def band_table(frequencies, grid, curve, vdd):
    """Each band's frequency on the grid: its mid-supply frequency times the lock band's curve shape."""
    scale = curve / np.interp(vdd / 2, grid, curve)
    return np.outer(frequencies, scale)


def force_count_difference(grid, frequency, vdd):
    """The logic's 128-cycle count difference between the force levels, as the cycles bench counts it."""
    low, high = (np.interp(FORCE_FRACTION[index] * vdd, grid, frequency) for index in (0, -1))
    return int(round((high - low) * plant.GAIN_COUNT_CYCLES / F_REF))


def logic_trim(grid, frequency, vdd):
    """(trim code, count difference) that the logic's calibration sets on this curve."""
    difference = force_count_difference(grid, frequency, vdd)
    try:
        code, _ = plant.logic_trim(difference)
    except ValueError as error:
        raise RuntimeError(f"the logic's calibration fails: {error}") from None
    return code, difference


# LOOP AT THE SPAN'S ENDS

def span_loop(kvco_ends, transfer_ends, c2_ends, r, c1, delay, lag=None):
    """(loops, figures, static errors, transfer slopes) at the lock span's ends.

    Each end's loop takes its settled ring gain, the pump transfer's slope at its static error and its
    own C2; with lag, the varactors' lag as settled_gains fits it. figures is model.span_figures'.
    """
    static_ends, gain_ends = zip(*(transfer_gain(*table) for table in transfer_ends))
    lagging = {} if lag is None else dict(lag_fraction=lag["fraction"], lag_tau_s=lag["slow"],
                                          lag_fast_tau_s=lag["fast"])
    loops = model.span_loops(kvco_ends, gain_ends, c2_ends, r, c1, delay, RATIO, F_REF, **lagging)
    return loops, model.span_figures(loops), list(static_ends), list(gain_ends)


# PUMP, FILTER AND DIVIDER

def pump_figures(bench, code, vctrl, name, priority=0):
    found = bench.figures("pump", name, priority, VCTRL=f"{vctrl:.6g}", **bench.trim_bits(code))
    return {
        "up": found["up_plateau"],
        "down": -found["down_plateau"],
        "delay": found["up_edge"] - found["ref_edge"],
        "reset": found["reset_end"] - found["reset_start"],
        "reset_down": found["reset_end_down"] - found["reset_start_down"],
    }


def pump_transfer(bench, code, vctrl, name):
    """(fb minus ref in s, net charge a reference cycle in C) at the code, vctrl held at vctrl.

    fb's offset steps once every few cycles from -40 to +40 ps, so neighbouring offsets follow
    each other and the pump's state moves little between them.
    """
    period = 1 / F_REF
    # A lead-in group at the first offset, not read: from the idle start, the first group's charge
    # still moved 2.04 fC in its last cycle at ss (signoff sim of 39a57c7).
    offsets = np.concatenate((TRANSFER_OFFSETS[:1], TRANSFER_OFFSETS))
    ref, fb, _ = pump_measure.transfer_edges(offsets, TRANSFER_REPEATS, TRANSFER_FIRST, period)
    wave = bench.wave("pump_transfer", name, VCTRL=f"{vctrl:.6g}", STOP=f"{ref[-1] + period / 2 + 0.1e-9:.6g}",
                      REF_PWL=pump_measure.edge_pwl(ref, period / 2, 100e-12, bench.vdd),
                      FB_PWL=pump_measure.edge_pwl(fb, period / 2, 100e-12, bench.vdd), **bench.trim_bits(code))
    # cycles run from one quiet mid-point to the next
    boundaries = np.concatenate((ref - period / 2, [ref[-1] + period / 2]))
    charges = pump_measure.cycle_charges(wave["time"], wave["i(vvctrl)"] + wave["i(vvc1)"], boundaries)
    # the lead-in group is neither read nor judged
    charges = charges[TRANSFER_REPEATS:]
    return TRANSFER_OFFSETS.copy(), pump_measure.settled_charges(charges, TRANSFER_REPEATS, TRANSFER_TOLERANCE)


def transfer_gain(errors, charges):
    """(static error in s, the transfer's slope there in A): the pump's gain as the loop in lock sees it."""
    static = pump_measure.transfer_zero(errors, charges)
    return static, pump_measure.transfer_slope(errors, charges, static, SLOPE_HALF)


def filter_figures(bench, priority=0):
    path, data = bench.deck("filter", "filter", R_TOP=f"{bench.vdd / 2 + 0.05:.6g}",
                            R_BOTTOM=f"{bench.vdd / 2 - 0.05:.6g}")
    text = bench.simulate(path, priority)
    found = {key: float(value) for key, value in FIGURE.findall(text)}
    if set(found) != {"r_ohm", "c1_f"}:
        raise RuntimeError(f"filter: measured {sorted(found)}, not R and C1")
    table = spice_io.read_wrdata(data)
    return found["r_ohm"], found["c1_f"], np.real(table["frequency"]), np.real(table["onoise_spectrum"]) ** 2


FIRST_FB_COUNT = 32 - 5  # the divider's clear presets its count to 5


def divider_run(bench, period, priority=0):
    """(first counted input edges after the release, fb edges, release time) at one input period."""
    high = period / 2 - 100e-12
    wave = bench.wave("divider", f"divider_{period * 1e12:.0f}ps", priority, PERIOD=f"{period:.6g}",
                      HIGH=f"{high:.6g}")
    t, half = wave["time"], bench.vdd / 2
    release = measure.crossings(t, wave["v(run)"], half)
    if release.size != 1:
        raise RuntimeError("divider: run released more than once")
    counts = measure.crossings(t, wave["v(xdiv.c0)"], half)
    counts = counts[counts > release[0]]
    falls = measure.crossings(t, wave["v(p0)"], half, "fall")
    fb = measure.crossings(t, wave["v(fb)"], half)
    fb = fb[fb > release[0]]
    if counts.size < 40 or fb.size == 0:
        raise RuntimeError("divider: too few counts or no fb edge after the release")
    # the gate inverts: each count is a falling input edge
    causes = np.array([falls[falls < count][-1] for count in counts])
    return causes, fb, release[0]


def divider_figures(bench, priority=0):
    """(latency from the counted input edge to fb, release to the first fb edge).

    The clear presets the count to 5, so the first fb edge follows the 27th counted input edge. The
    counted edges are read at the gate's output, so a late run sampler only moves the first of them.
    """
    causes, fb, release = divider_run(bench, 1 / TARGET, priority)
    latency = fb[0] - causes[FIRST_FB_COUNT - 1]
    if not 0 < latency < 4e-9:
        raise RuntimeError(f"divider: latency {latency * 1e9:.3f} ns from count {FIRST_FB_COUNT}")
    return latency, fb[0] - release
