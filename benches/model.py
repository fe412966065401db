import heapq
import json
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from eisrot import measure, model, ngspice, noise, pump_measure, spice_io

ROOT = Path.cwd()
BENCHES = ROOT / "benches"
TOKEN = re.compile(r"@([A-Z0-9_]+)@")
FIGURE = re.compile(r"^FIGURE (\w+) (\S+)\s*$", re.MULTILINE)
BOLTZMANN = 1.380649e-23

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
TRANSFER_OFFSETS = np.array([-150, -110, -90, -60, -40, -30, -20, -10, 0, 10, 20, 30, 40, 60, 90, 110, 150]) * 1e-12
TRANSFER_REPEATS = 3      # cycles at each offset; the last two are read
TRANSFER_FIRST = 6e-9     # first ref edge, 3 ns after the PFD's enable
TRANSFER_TOLERANCE = 2e-15  # C; the time step alone scatters one cycle's charge by about 1 fC
SLOPE_HALF = 10e-12       # slope over the static error -+ 10 ps
GAIN_SPREAD = (0.8, 1.2)  # R3-1, with C2 15% high at the upper end
C2_SPREAD = 1.15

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
C2_HALF = 0.05            # C2 over the lock point +-50 mV

# SETTLED GAIN AND LAG (ns)
HELD_FROM = 2.5           # frequency window, vctrl held from the start
HELD_TO = 4.5
SETTLED_HALF = 0.03       # settled points at a voltage +-30 mV
LAG_STEP = 0.03           # vctrl step about the lock point (R5-1)
LAG_RECORD = 16.0         # after the step, at HELD_TO; the slow part takes about 20 ns at tt
LAG_EDGE = 0.1
LAG_FIT_FROM = 0.5        # the step's edge kicks the phase over the first two cycles

# IMPULSE SENSITIVITY
KICKS = 20
KICK_CHARGE = 20e-15      # 2 mA for 10 ps: some 0.1 ps of shift, small beside the 62 ps detector margin
KICK_WIDTH = 10e-12
KICK_FIRST = 3.0          # ns, after the start-up; both runs share its transient
KICK_PERIODS = 2          # whole periods between kicks, plus 1/KICKS of a period to walk the phase
BIAS_POINTS = 16
WHITE_HZ = 1e9            # flicker has died out; the short-circuit current is still white
CELL_NODES = 32           # 16 cells, a and b each
LINE_SECTIONS = 64        # 32 sections on each conductor, one skin resistor each
LINE_SKIN_OHM = 100.0     # the line's rskin, scaled by metal_r

# SEEDED STATES (ns)
HOLD_CYCLE = 8.0          # the sequencer holds the ring one reference cycle before each kick
AFTER_KICK = 3.5
KICK_HIGH = 3.0
RUN_BEFORE_HOLD = 3.5
RANDOM_SEEDS = (1, 2, 3, 4, 5, 6, 7)
RETRIES = 3
Z_SINGLE = 12.0           # one conductor in the differential mode, half of the line's 24 ohm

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


def logic_wave(vdd, changes, start_level=0):
    """PWL of a logic level with 100 ps edges centred on each change time (ns)."""
    points = [(0.0, start_level * vdd)]
    level = start_level
    for at, new in changes:
        points += [(at - 0.05, level * vdd), (at + 0.05, new * vdd)]
        level = new
    return pwl(points)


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
        raise RuntimeError(f"{inside.size} edges within {C2_HALF} V of the lock point for C2")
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


# RING NOISE

def kick_times(period):
    """Centre of each kick (s), walking once round the cycle."""
    spacing = (KICK_PERIODS + 1 / KICKS) * period
    return KICK_FIRST * 1e-9 + np.arange(KICKS) * spacing


def kick_pwl(times, current):
    points = ["0 0"]
    ramp_time = KICK_WIDTH / 2
    for centre in times:
        begin = centre - KICK_WIDTH
        points.append(f"{begin:.6g} 0 {begin + ramp_time:.6g} {current:.6g} "
                      f"{begin + ramp_time + KICK_WIDTH:.6g} {current:.6g} {begin + 2 * ramp_time + KICK_WIDTH:.6g} 0")
    return " ".join(points)


def ring_sensitivity(bench, band, vctrl):
    """(kick phases, sensitivity in s/C, bias phases, (va, vb) at each, period) on the ring at lock."""
    period = 1 / TARGET
    times = kick_times(period)
    stop = times[-1] * 1e9 + KICK_PERIODS * period * 1e9 + 1.0
    common = dict(VCTRL=f"{vctrl:.6g}", STOP=f"{stop:.4g}n", **bench.band_bits(band))
    current = KICK_CHARGE / KICK_WIDTH
    with ThreadPoolExecutor(2) as pool:
        kicked = pool.submit(bench.wave, "isf", "isf_kicked", KICK_PWL=kick_pwl(times, current), **common)
        reference = pool.submit(bench.wave, "isf", "isf_reference", KICK_PWL=kick_pwl(times, 0.0), **common)
        kicked, reference = kicked.result(), reference.result()
    level = bench.vdd / 2
    window = (KICK_FIRST - 2.0) * 1e-9
    edges = [measure.crossings(wave["time"], wave["v(p0)"], level) for wave in (reference, kicked)]
    edges = [found[found > window] for found in edges]
    count = min(found.size for found in edges) - 1
    if abs(edges[0].size - edges[1].size) > 1 or count < KICKS * KICK_PERIODS:
        raise RuntimeError(f"kick runs: {edges[0].size} and {edges[1].size} edges after the start")
    phases, sensitivity = noise.impulse_sensitivity(edges[0][:count], edges[1][:count], times, KICK_CHARGE)
    measured_period = float(np.median(np.diff(edges[0])))
    # bias points over the last whole cycle of the unkicked run
    t = reference["time"]
    last = edges[0][count - 2]
    bias_phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    at = last + bias_phases * measured_period
    held = np.column_stack([np.interp(at, t, reference["v(la0)"]), np.interp(at, t, reference["v(lb0)"])])
    return phases, sensitivity, bias_phases, held, measured_period


def cell_noise(bench, band, vctrl, held):
    """Noise current (A^2/Hz) into node a of one cell at each bias point, and its frequencies."""
    lines = []
    for index, (va, vb) in enumerate(held):
        lines += [f"alter va dc = {va:.6g}", f"alter vb dc = {vb:.6g}",
                  "noise v(probe) vdd dec 10 1k 10g",
                  f"setplot noise{2 * index + 1}",
                  f"wrdata {bench.folder / f'cell_noise_{index}.dat'} onoise_spectrum"]
    path, _ = bench.deck("cell_noise", "cell_noise", VCTRL=f"{vctrl:.6g}", POINTS="\n".join(lines),
                         **bench.band_bits(band))
    bench.simulate(path)
    rows, frequency = [], None
    for index in range(len(held)):
        table = spice_io.read_wrdata(bench.folder / f"cell_noise_{index}.dat")
        frequency = np.real(table["frequency"])
        rows.append(np.real(table["onoise_spectrum"]) ** 2)
    return frequency, np.array(rows)


def ring_phase_noise(bench, f, phases, sensitivity, bias_phases, frequency, rows, carrier):
    """S_phi (rad^2/Hz) of the free ring: cell devices, and the line's skin resistors."""
    timing = noise.ring_timing_psd(f, phases, sensitivity, bias_phases, frequency, rows, CELL_NODES, WHITE_HZ)
    # a skin resistor joins nodes 1/64 of a cycle apart along the wave
    order = np.argsort(phases)
    grid = np.linspace(0, 1, 256, endpoint=False)
    h = np.interp(grid, phases[order], sensitivity[order], period=1.0)
    h_next = np.interp(grid - 1 / LINE_SECTIONS, phases[order], sensitivity[order], period=1.0)
    skin = 4 * BOLTZMANN * (bench.temp + 273.15) * bench.metal_r / LINE_SKIN_OHM
    timing_line = LINE_SECTIONS * np.mean((h - h_next) ** 2) * skin / (2 * np.pi * f) ** 2
    return noise.timing_to_phase(timing, carrier), noise.timing_to_phase(timing_line, carrier)


# PUMP, FILTER AND DIVIDER

def pump_figures(bench, code, vctrl, name):
    found = bench.figures("pump", name, VCTRL=f"{vctrl:.6g}", **bench.trim_bits(code))
    return {
        "up": found["up_plateau"],
        "down": -found["down_plateau"],
        "delay": found["up_edge"] - found["ref_edge"],
        "reset": found["reset_end"] - found["reset_start"],
        "reset_down": found["reset_end_down"] - found["reset_start_down"],
    }


def pump_transfer(bench, code, vctrl, name):
    """(fb minus ref in s, net charge a reference cycle in C) at the code, vctrl held at vctrl.

    fb's offset steps once every few cycles from -150 to +150 ps, so neighbouring offsets follow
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


def pump_noise(bench, code, vctrl):
    """(frequency, pump and bias noise current into vctrl in A^2/Hz) with both sources on."""
    path, data = bench.deck("pump_noise", "pump_noise", VCTRL=f"{vctrl:.6g}", **bench.trim_bits(code))
    bench.simulate(path)
    names, values = noise.read_ascii_raw(data)
    devices = noise.device_noise(names, values)
    bias = [psd for device, psd in devices.items() if ".xbias." in device]
    if not bias:
        raise RuntimeError("pump noise: no device of the bias block in the noise table")
    pump = [psd for device, psd in devices.items() if ".xbias." not in device]
    return values[:, names.index("frequency")], sum(pump), sum(bias)


def filter_figures(bench):
    path, data = bench.deck("filter", "filter", R_TOP=f"{bench.vdd / 2 + 0.05:.6g}",
                            R_BOTTOM=f"{bench.vdd / 2 - 0.05:.6g}")
    text = bench.simulate(path)
    found = {key: float(value) for key, value in FIGURE.findall(text)}
    if set(found) != {"r_ohm", "c1_f"}:
        raise RuntimeError(f"filter: measured {sorted(found)}, not R and C1")
    table = spice_io.read_wrdata(data)
    return found["r_ohm"], found["c1_f"], np.real(table["frequency"]), np.real(table["onoise_spectrum"]) ** 2


FIRST_FB_COUNT = 32 - 5  # the divider's clear presets its count to 5


def divider_run(bench, period):
    """(first counted input edges after the release, fb edges, release time) at one input period."""
    high = period / 2 - 100e-12
    wave = bench.wave("divider", f"divider_{period * 1e12:.0f}ps", PERIOD=f"{period:.6g}", HIGH=f"{high:.6g}")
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


def divider_figures(bench):
    """(latency from the counted input edge to fb, release to the first fb edge).

    The clear presets the count to 5, so the first fb edge follows the 27th counted input edge. The
    counted edges are read at the gate's output, so a late run sampler only moves the first of them.
    """
    causes, fb, release = divider_run(bench, 1 / TARGET)
    latency = fb[0] - causes[FIRST_FB_COUNT - 1]
    if not 0 < latency < 4e-9:
        raise RuntimeError(f"divider: latency {latency * 1e9:.3f} ns from count {FIRST_FB_COUNT}")
    return latency, fb[0] - release


# SEEDED STATES

def seeded_states(vdd):
    """Each state: name, line levels and currents, hold and kick changes before the sequence (ns)."""
    quiet = dict(levels=None, currents=None, hold=1, changes=[], kicks=[], running=None)
    states = [dict(quiet, name="quiet")]
    # running in the intended sense: started by hold and kick, then held by the sequencer
    states.append(dict(quiet, name="running_cw", changes=[(0.5, 0), (RUN_BEFORE_HOLD, 1)],
                       kicks=[(0.5, 1), (0.5 + KICK_HIGH, 0)], running="cw"))
    # running the wrong way: a travelling wave seeded with its line currents, no kick
    angle = np.pi * np.arange(32) / 32
    amplitude = 0.4 * vdd
    levels = vdd / 2 + amplitude * np.array([np.cos(angle), -np.cos(angle)])
    # reversed sense: the current on conductor a runs towards lower k
    current = amplitude * np.cos(angle + np.pi / 64) / Z_SINGLE
    states.append(dict(name="running_ccw", levels=levels, currents=np.array([-current, current]), hold=0,
                       changes=[(RUN_BEFORE_HOLD, 1)], kicks=[], running="ccw"))
    for number in RANDOM_SEEDS:
        levels = np.random.default_rng(number).uniform(0, vdd, size=(2, 32))
        # the seed is the state before the sequencer's hold
        states.append(dict(quiet, name=f"random_{number}", levels=levels, hold=0, changes=[(0.5, 1)]))
    return states


def seed_lines(bench, state):
    """(.ic lines, alter lines) of a state: its line levels, every other node at their operating point.

    An .ic on the line alone leaves the operating point to hold the levels through the line's
    inductors, amps of current that stalled the varactors' time step within 50 ps. The seed is
    instead the operating point of the cells with the line nodes held, and the line's own currents.
    """
    levels = state["levels"]
    sources = [f"vseed_{side}{k} l{side}{k} 0 {levels[row, k]:.6g}"
               for row, side in enumerate("ab") for k in range(32)]
    path, data = bench.deck("seed", f"seed_{state['name']}", LINE_LEVELS="\n".join(sources),
                            HOLD=bench.level(state["hold"]))
    bench.simulate(path, priority=1)
    names, values = noise.read_ascii_raw(data)
    seed = []
    for name, value in zip(names, values[0]):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else None
        # device-internal nodes carry a '#' and cannot take an .ic
        if node is None or "#" in node or node.endswith("_source") or node in ("vdd", "vss"):
            continue
        seed.append(f".ic v({node})={value:.6g}")
    if not any(line.startswith(".ic v(xcell0.ga0)=") for line in seed):
        raise RuntimeError(f"seed_{state['name']}: no varactor gate node in the operating point")
    for row, side in enumerate("ab"):
        seed += [f".ic v(xline.m{side}{k})={levels[row, k]:.6g}" for k in range(32)]
    alter = []
    if state["currents"] is not None:
        alter = [f"alter @l.xline.l{side}{k}[ic] = {state['currents'][row, k]:.6g}"
                 for row, side in enumerate("ab") for k in range(32)]
    return "\n".join(seed), "\n".join(alter)


def sense_run(bench, state, retries):
    """Outcomes of the first kick and of `retries` long-kick retries, in one transient from the state.

    Hold is asserted for one reference cycle before every kick and released as the kick rises.
    """
    first = (state["changes"][-1][0] if state["changes"] else 0.0) + HOLD_CYCLE
    kicks = [first + attempt * (AFTER_KICK + HOLD_CYCLE) for attempt in range(retries + 1)]
    hold, kick, long_kick = list(state["changes"]), list(state["kicks"]), []
    for attempt, at in enumerate(kicks):
        if attempt:
            hold.append((at - HOLD_CYCLE, 1))
            long_kick = [(kicks[1] - HOLD_CYCLE, 1)]
        hold.append((at, 0))
        kick += [(at, 1), (at + KICK_HIGH, 0)]
    stop = kicks[-1] + AFTER_KICK
    seed, alter = seed_lines(bench, state) if state["levels"] is not None else ("", "")
    # seeded line levels go with zero line currents unless given, and need uic to take them
    wave = bench.wave("sense", f"sense_{state['name']}_{retries}", priority=1, SEED=seed,
                      ALTER=alter, UIC="uic" if seed else "", STOP=f"{stop:.4g}n",
                      HOLD_PWL=logic_wave(bench.vdd, hold, state["hold"]),
                      KICK_PWL=logic_wave(bench.vdd, kick), LONG_PWL=logic_wave(bench.vdd, long_kick))
    t, half = wave["time"], bench.vdd / 2
    read = lambda end: model.rotation(t, wave["v(p0)"], wave["v(p1)"], half, (end - 2.0) * 1e-9, end * 1e-9)
    outcomes = [read(at + AFTER_KICK) for at in kicks]
    prior = read(state["changes"][-1][0]) if state["running"] else None
    return outcomes, prior


def seeded_outcomes(bench, state):
    """Outcomes of successive kicks until the intended sense or the last retry."""
    for retries in range(RETRIES + 1):
        outcomes, prior = sense_run(bench, state, retries)
        if outcomes[-1] == "cw":
            break
    return outcomes, prior


# LOGIC

def run_logic(bench, test, plant_path):
    script = ROOT / "tb" / "run.py"
    if not script.exists():
        raise RuntimeError("tb/run.py is missing: the logic cannot run around the model")
    out = bench.folder / f"logic_{test}.json"
    workdir = bench.folder / f"logic_{test}"
    workdir.mkdir(exist_ok=True)
    command = [sys.executable, str(script), "--test", test, "--plant", str(plant_path), "--out", str(out),
               "--workdir", str(workdir), "--seed", "1"]
    bench.progress(f"start logic {test}")
    with open(bench.folder / f"logic_{test}.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    bench.progress(f"done logic {test}")
    if result.returncode != 0:
        raise RuntimeError(f"tb/run.py --test {test} exited {result.returncode}, see logic_{test}.log")
    return json.loads(out.read_text())


# MAIN

def main():
    bench = Bench()
    vdd = bench.vdd
    mid = vdd / 2
    states = seeded_states(vdd)

    with ThreadPoolExecutor(8) as pool:
        side = [pool.submit(seeded_outcomes, bench, state) for state in states]
        unit_run = pool.submit(pump_figures, bench, PLAN_CODE, mid, "pump_unit")
        unit_transfer_run = pool.submit(pump_transfer, bench, PLAN_CODE, mid, "pump_transfer_unit")
        divider_run = pool.submit(divider_figures, bench)
        filter_run = pool.submit(filter_figures, bench)

        # lock band, its gain and C2
        mid_frequencies = band_frequencies(bench)
        band = int(np.argmin(np.abs(mid_frequencies - TARGET)))
        with ThreadPoolExecutor(2) as ramps:
            up, down = ramps.map(lambda sign: ramp(bench, band, sign), (1, -1))
        grid = np.round(np.arange(WINDOW_MARGIN, vdd - WINDOW_MARGIN + 1e-6, 0.01), 6)
        curves = [ramp_curve(*run) for run in (up, down)]
        for v, _ in curves:
            if v[0] > grid[0] + 0.005 or v[-1] < grid[-1] - 0.005:
                raise RuntimeError(f"ramp covers {v[0]:.3f} to {v[-1]:.3f} V, not the window")
        curve = np.mean([np.interp(grid, v, f) for v, f in curves], axis=0)
        if np.any(np.diff(curve) <= 0) or not curve[0] <= TARGET <= curve[-1]:
            raise RuntimeError(f"band {band} does not hold {TARGET / 1e9:g} GHz monotonically in the window")
        lock_v = float(np.interp(TARGET, curve, grid))
        ends = (lock_v - LOCK_SPAN, lock_v + LOCK_SPAN)
        ramp_ends = [local_gain(grid, curve, at) for at in ends]
        ramp_lock = local_gain(grid, curve, lock_v)
        c2 = float(np.mean([ramp_capacitance(*run, lock_v) for run in (up, down)]))
        bench.progress(f"band {band}, lock at {lock_v:.3f} V, C2 {c2 * 1e12:.3f} pF")

        # the loop takes the settled gain; the ramp's curve serves C2 and the plant table
        kvco_lock, kvco_ends, lag = settled_gains(bench, band, lock_v, ends)
        bench.progress(f"settled gain {kvco_lock / 1e6:.1f} MHz/V, slow part {lag['fraction']:.3f}")

        # ring noise at the lock point
        phases, sensitivity, bias_phases, held, period = ring_sensitivity(bench, band, lock_v)
        cell_f, cell_rows = cell_noise(bench, band, lock_v, held)

        unit, unit_transfer, (divider_delay, release_to_fb), (r, c1, filter_f, filter_psd) = (
            unit_run.result(), unit_transfer_run.result(), divider_run.result(), filter_run.result())
        outcomes = [run.result() for run in side]

    icp_unit = (unit["up"] + unit["down"]) / 2 / (BASE_UNITS + PLAN_CODE)
    # The plant's pump unit is its share of the transfer's slope at the static error (code 16, mid-supply),
    # the gain the loop sees in lock, not the DC current or the pulse gain over -+30 ps.
    unit_static, unit_slope = transfer_gain(*unit_transfer)
    gain_unit = unit_slope / (BASE_UNITS + PLAN_CODE)
    unit_pulse = pump_measure.transfer_slope(*unit_transfer, 0.0, PULSE_OFFSET) / (BASE_UNITS + PLAN_CODE)
    pfd_delay = unit["delay"]
    delay = model.loop_delay(pfd_delay, divider_delay, F_REF)

    # PLANT TABLE
    scale = curve / np.interp(mid, grid, curve)
    plant = {
        "run": f"model bench, {bench.corner}, schematic",
        "corner": bench.corner,
        "vdd": vdd,
        "f_ref_hz": F_REF,
        "ratio": RATIO,
        "vctrl_v": [float(v) for v in grid],
        "band_hz": [[float(f) for f in frequency * scale] for frequency in mid_frequencies],
        "force_fraction": FORCE_FRACTION,
        "icp_unit_a": float(gain_unit),  # transfer slope at the static error, per unit
        "r_ohm": r,
        "c1_f": c1,
        "c2_f": c2,
        "pfd_delay_s": float(pfd_delay),
        "divider_delay_s": float(divider_delay),
        "release_to_fb_s": float(release_to_fb),
        "starts": [found for found, _ in outcomes],
    }
    plant_path = bench.folder / "plant.json"
    plant_path.write_text(json.dumps(plant, indent=1) + "\n")
    bench.progress("plant table written")

    cold = run_logic(bench, "cold_start", plant_path)
    sequencer = run_logic(bench, "sequencer", plant_path)
    trim = int(cold["trim"])
    if not 0 <= trim <= 31:
        raise RuntimeError(f"cold start left trim code {trim}")

    # LOOP AFTER TRIM
    with ThreadPoolExecutor(3) as pool:
        at_ends = list(pool.map(lambda index: pump_figures(bench, trim, ends[index], f"pump_trim_{index}"),
                                range(2)))
        transfer_ends = list(pool.map(lambda index: pump_transfer(bench, trim, ends[index], f"pump_transfer_{index}"),
                                      range(2)))
        pump_f, pump_psd, bias_psd = pool.submit(pump_noise, bench, trim, lock_v).result()
    icp_ends = [(found["up"] + found["down"]) / 2 for found in at_ends]
    # the loop's gain is the transfer's slope at the loop's static error (its zero crossing)
    static_ends, gain_ends = zip(*(transfer_gain(*table) for table in transfer_ends))
    pulse_ends = [pump_measure.transfer_slope(*table, 0.0, PULSE_OFFSET) for table in transfer_ends]
    (bench.folder / "pump_transfer.json").write_text(json.dumps(
        {name: {"errors_s": [float(e) for e in errors], "charges_c": [float(q) for q in charges]}
         for name, (errors, charges) in zip(("unit", "low_end", "high_end"), [unit_transfer, *transfer_ends])},
        indent=1) + "\n")
    lagging = dict(lag_fraction=lag["fraction"], lag_tau_s=lag["slow"], lag_fast_tau_s=lag["fast"])
    loops = [model.Loop(kvco, gain, r, c1, c2, delay, RATIO, F_REF, **lagging)
             for kvco, gain in zip(kvco_ends, gain_ends)]
    crossovers = [each.crossover_hz() for each in loops]
    margins = [each.phase_margin_deg() for each in loops]
    # worst crossover: the one nearest a limit of 3 to 5 MHz
    worst = min(range(2), key=lambda index: min(crossovers[index] - 3e6, 5e6 - crossovers[index]))
    unlagged = [model.Loop(kvco, gain, r, c1, c2, delay, RATIO, F_REF) for kvco, gain in zip(kvco_ends, gain_ends)]
    centre = model.Loop(kvco_lock, float(np.mean(gain_ends)), r, c1, c2, delay, RATIO, F_REF, **lagging)
    spread = [model.Loop(kvco_lock * GAIN_SPREAD[0], centre.icp_a, r, c1, c2, delay, RATIO, F_REF, **lagging),
              model.Loop(kvco_lock * GAIN_SPREAD[1], centre.icp_a, r, c1, c2 * C2_SPREAD, delay, RATIO, F_REF,
                         **lagging)]

    # NOISE
    carrier = F_REF * RATIO
    f = noise.offset_grid()
    ring_cells, ring_line = ring_phase_noise(bench, f, phases, sensitivity, bias_phases, cell_f, cell_rows, carrier)
    duty = unit["reset"] * F_REF
    c_series = c1 + c2 + 2j * np.pi * filter_f * r * c1 * c2
    sources = {
        "ring": ("ring_phase", f, ring_cells + ring_line),
        "pump": ("pump_current", pump_f, pump_psd * duty),
        "bias": ("pump_current", pump_f, bias_psd * duty),
        "filter": ("vctrl_voltage", filter_f, filter_psd * r**2 * np.abs(c1 / c_series) ** 2),
    }
    jitter = noise.jitter_by_source(centre, sources)
    with open(bench.folder / "noise_by_source.txt", "w") as table:
        table.write("f_hz " + " ".join(f"{name}_dbc_per_hz" for name in sources) + "\n")
        at_output = [noise.output_phase_psd(centre, kind, f, noise.log_interpolate(f_source, psd, f, name))
                     for name, (kind, f_source, psd) in sources.items()]
        for row in zip(f, *at_output):
            table.write(f"{row[0]:.6g} " + " ".join(f"{10 * np.log10(value / 2):.3f}" for value in row[1:]) + "\n")
    ring_1mhz = 10 * np.log10(np.interp(1e6, f, ring_cells + ring_line) / 2)  # L = S_phi/2

    # FIGURES
    print("# model: phase domain, " + model.SAMPLING_READING + "; blocks in schematic transistors at this corner")
    print(f"lock_band = {band}")
    print(f"lock_vctrl_v = {lock_v:.4f}")
    for code, frequency in enumerate(mid_frequencies):
        print(f"band{code}_mid_ghz = {frequency / 1e9:.5f}")
    print("# the loop takes the settled gain; the ramp's beside it")
    print(f"kvco_lock_mhz_per_v = {kvco_lock / 1e6:.4g}")
    print(f"kvco_low_end_mhz_per_v = {kvco_ends[0] / 1e6:.4g}")
    print(f"kvco_high_end_mhz_per_v = {kvco_ends[1] / 1e6:.4g}")
    for label, settled, ramped in zip(("lock", "low_end", "high_end"), (kvco_lock, *kvco_ends),
                                      (ramp_lock, *ramp_ends)):
        print(f"kvco_settled_{label}_mhz_per_v = {settled / 1e6:.4g}")
        print(f"kvco_ramp_{label}_mhz_per_v = {ramped / 1e6:.4g}")
    print(f"lag_step_mhz = {lag['final'] / 1e6:.4f}")
    print(f"lag_share_1ns = {lag['shares'][0]:.4f}")
    print(f"lag_share_3ns = {lag['shares'][1]:.4f}")
    print(f"a_slow = {lag['fraction']:.4f}")
    print(f"tau_slow_ns = {lag['slow'] * 1e9:.4f}")
    print(f"tau_fast_ns = {lag['fast'] * 1e9:.4f}")
    print(f"vctrl_cap_pf = {c2 * 1e12:.4f}")
    print(f"r_kohm = {r / 1e3:.4f}")
    print(f"c1_pf = {c1 * 1e12:.2f}")
    print(f"icp_unit_ua = {icp_unit * 1e6:.3f}")
    print(f"pulse_gain_unit_ua = {unit_pulse * 1e6:.3f}")
    print(f"transfer_unit_ua = {gain_unit * 1e6:.3f}")
    print(f"transfer_unit_static_error_ps = {unit_static * 1e12:.2f}")
    print(f"pfd_delay_ps = {pfd_delay * 1e12:.1f}")
    print(f"reset_width_ps = {unit['reset'] * 1e12:.1f}")
    print(f"divider_delay_ps = {divider_delay * 1e12:.1f}")
    print(f"release_to_fb_ns = {release_to_fb * 1e9:.4f}")
    print(f"loop_delay_ns = {delay * 1e9:.3f}")
    print(f"trim_code = {trim}")
    print(f"cold_band = {int(cold['band'])}")
    for index, label in enumerate(("low", "high")):
        print(f"icp_{label}_end_ma = {icp_ends[index] * 1e3:.4f}")
        print(f"up_{label}_end_ma = {at_ends[index]['up'] * 1e3:.4f}")
        print(f"down_{label}_end_ma = {at_ends[index]['down'] * 1e3:.4f}")
        print(f"pulse_gain_{label}_end_ma = {pulse_ends[index] * 1e3:.4f}")
        print(f"static_error_{label}_end_ps = {static_ends[index] * 1e12:.2f}")
        print(f"transfer_slope_{label}_end_ma = {gain_ends[index] * 1e3:.4f}")
        print(f"bw_{label}_end_mhz = {crossovers[index] / 1e6:.4f}")
        print(f"pm_{label}_end_deg = {margins[index]:.3f}")
    print(f"bw_mhz = {crossovers[worst] / 1e6:.4f}")
    print(f"pm_deg = {min(margins):.3f}")
    print("# closed loop G/(1 + G) of the loop that sets bw_mhz, the lag counted")
    print(f"closed_bw_mhz = {model.loop.closed_loop_figures(loops[worst].open_loop)[0] / 1e6:.4f}")
    print(f"closed_peaking_db = {model.loop.closed_loop_figures(loops[worst].open_loop)[1]:.3f}")
    for each, label in zip(unlagged, ("low", "high")):
        print(f"bw_{label}_end_no_lag_mhz = {each.crossover_hz() / 1e6:.4f}")
        print(f"pm_{label}_end_no_lag_deg = {each.phase_margin_deg():.3f}")
    print(f"pm_no_lag_deg = {min(each.phase_margin_deg() for each in unlagged):.3f}")
    print(f"f3db_mhz = {centre.closed_loop_3db_hz() / 1e6:.4f}")
    print(f"peaking_db = {centre.peaking_db():.3f}")
    for each, label in zip(spread, ("gain_low", "gain_high")):
        print(f"bw_{label}_mhz = {each.crossover_hz() / 1e6:.4f}")
        print(f"pm_{label}_deg = {each.phase_margin_deg():.3f}")
    print("# estimate from device noise and simulated sensitivity; reference noiseless")
    print(f"ring_noise_1mhz_dbc = {ring_1mhz:.2f}")
    print(f"isf_mean_s_per_c = {np.mean(sensitivity):.4g}")
    print(f"isf_rms_s_per_c = {np.sqrt(np.mean(sensitivity**2)):.4g}")
    print(f"jitter_ps = {jitter['total'] * 1e12:.4f}")
    for name in sources:
        print(f"jitter_{name}_ps = {jitter[name] * 1e12:.4f}")

    for state, (found, prior) in zip(states, outcomes):
        before = f", {prior} before the hold" if prior else ""
        print(f"# seeded state {state['name']}: {' then '.join(found)}{before}")
    results = sequencer["states"]
    if len(results) != len(states):
        raise RuntimeError(f"sequencer ran {len(results)} states of {len(states)}")
    print(f"sense_correct = {sum(1 for state in results if state['correct'])}")
    print(f"sense_retries = {sum(1 for state in results if state['retries'] > 0)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    if not cold["locked"]:
        print("# cold start did not lock", file=sys.stderr)
        return 1
    print(f"cold_lock_us = {float(cold['lock_us']):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
