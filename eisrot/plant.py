import bisect
import json
import math
from collections import deque
from dataclasses import dataclass, field

BANDS = 16
# "dead": the ring runs with one tap or more below the tap buffers' threshold (R4-1)
OUTCOMES = ("cw", "ccw", "mode3", "none", "dead")
RUNNING = ("cw", "ccw", "mode3", "dead")
FORCE_CODES = {1: 0, 2: 1, 3: 2}  # force code to index of force_fraction
KEYS = ("run", "corner", "vdd", "f_ref_hz", "ratio", "vctrl_v", "band_hz", "force_fraction",
        "icp_unit_a", "r_ohm", "c1_f", "c2_f", "pfd_delay_s", "divider_delay_s",
        "release_to_fb_s", "starts")
WINDOW_MARGIN = 0.3  # control window is 0.3 V to vdd - 0.3 V
GAIN_COUNT_CYCLES = 128
# Pump units times the 128-cycle count difference that the trim holds, as the logic's GAIN_PRODUCT:
# 24 units at 66 counts, 64.5 MHz between the force levels, 215 MHz/V at 1.2 V. The pump's pulse
# gain is a third above its DC current, so these 24 units act as the plan's 32.
GAIN_PRODUCT = 1584


def logic_trim(difference):
    """(trim code, pump units) the logic computes from a count difference, by repeated addition."""
    if difference <= 0:
        raise ValueError(f"count difference {difference}: calibration fails")
    units = 0
    while units * difference + difference // 2 < GAIN_PRODUCT and units < 47:
        units += 1
    if units * difference + difference // 2 < GAIN_PRODUCT or units < 16:
        raise ValueError(f"{units} pump units from a count difference of {difference}: calibration fails")
    return units - 16, units


def gain_count_difference(f_low_hz, f_high_hz, f_ref_hz):
    """The logic's count difference: ring cycles over GAIN_COUNT_CYCLES reference cycles at the high
    force level less those at the low one, rounded to a whole count."""
    for name, value in (("f_low_hz", f_low_hz), ("f_high_hz", f_high_hz), ("f_ref_hz", f_ref_hz)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive finite number, got {value!r}")
    return int(round((f_high_hz - f_low_hz) * GAIN_COUNT_CYCLES / f_ref_hz))


# TABLE

def check_table(table):
    """Raise ValueError unless the table holds every key with sane values."""
    missing = [key for key in KEYS if key not in table]
    if missing:
        raise ValueError(f"plant table lacks {', '.join(missing)}")
    if table["corner"] not in ("tt", "ss", "ff"):
        raise ValueError(f"unknown corner {table['corner']!r}")
    vdd = float(table["vdd"])
    points = [float(v) for v in table["vctrl_v"]]
    if len(points) < 2 or any(b <= a for a, b in zip(points, points[1:])):
        raise ValueError("vctrl_v must hold at least two increasing points")
    if points[0] > WINDOW_MARGIN + 1e-9 or points[-1] < vdd - WINDOW_MARGIN - 1e-9:
        raise ValueError(f"vctrl_v covers {points[0]} to {points[-1]} V, not the control window")
    bands = table["band_hz"]
    if len(bands) != BANDS or any(len(band) != len(points) for band in bands):
        raise ValueError("band_hz must hold 16 lists, one frequency a vctrl point")
    if any(not math.isfinite(float(f)) or float(f) <= 0 for band in bands for f in band):
        raise ValueError("band_hz holds a frequency that is not positive")
    if len(table["force_fraction"]) != 3:
        raise ValueError("force_fraction must hold three levels")
    for key in ("f_ref_hz", "ratio", "icp_unit_a", "r_ohm", "c1_f", "c2_f", "divider_delay_s",
                "release_to_fb_s"):
        if not float(table[key]) > 0:
            raise ValueError(f"{key} must be positive")
    if float(table["pfd_delay_s"]) < 0:
        raise ValueError("pfd_delay_s must not be negative")
    starts = table["starts"]
    if not starts or any(not state for state in starts):
        raise ValueError("starts must hold at least one state, each with one outcome or more")
    for state in starts:
        for outcome in state:
            if outcome not in OUTCOMES:
                raise ValueError(f"unknown kick outcome {outcome!r}")
    dead_bands = table.get("dead_bands", [])
    if not isinstance(dead_bands, list) or any(
            isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS
            for band in dead_bands):
        raise ValueError("dead_bands must list band codes 0 to 15")
    return table


def load_table(path):
    with open(path) as handle:
        return check_table(json.load(handle))


def interpolate(points, values, x):
    """Piecewise-linear, held flat beyond the end points."""
    if x <= points[0]:
        return values[0]
    if x >= points[-1]:
        return values[-1]
    index = bisect.bisect_right(points, x)
    x0, x1 = points[index - 1], points[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (x - x0) / (x1 - x0)


# FILTER

def filter_step(vctrl, vc1, current, duration, r_ohm, c1_f, c2_f):
    """vctrl and vc1 after a constant pump current into vctrl for a duration.

    C2 sits on vctrl, R runs from vctrl to vc1, C1 from vc1 to ground. The total charge grows
    with the current, and the voltage across R relaxes to i R C1 / (C1 + C2) with the time
    constant of R and the two capacitors in series.
    """
    total = c1_f + c2_f
    tau = r_ohm * c1_f * c2_f / total
    charge = c1_f * vc1 + c2_f * vctrl + current * duration
    across_final = current * r_ohm * c1_f / total
    across = across_final + (vctrl - vc1 - across_final) * math.exp(-duration / tau)
    vc1_new = (charge - c2_f * across) / total
    return vc1_new + across, vc1_new


# PHASE DETECTOR

class PhaseDetector:
    """Tri-state PFD: +1 while up is high, -1 while dn is high."""

    def __init__(self):
        self.state = 0
        self.since = 0.0

    def reset(self):
        self.state = 0

    def ref_edge(self, time):
        """Returns the width of the dn pulse that this edge ends, or None."""
        if self.state == -1:
            self.state = 0
            return time - self.since
        if self.state == 0:
            self.state, self.since = 1, time
        return None

    def fb_edge(self, time):
        """Returns the width of the up pulse that this edge ends, or None."""
        if self.state == 1:
            self.state = 0
            return time - self.since
        if self.state == 0:
            self.state, self.since = -1, time
        return None

    def open_width(self, time):
        return time - self.since if self.state else 0.0


# PLANT

@dataclass
class Controls:
    ring_hold: int = 1
    kick: int = 0
    kick_long: int = 0
    det_en: int = 0
    band: int = 8
    trim: int = 16
    force: int = 2
    pfd_en: int = 0
    div_run: int = 0
    div_clr: int = 0


@dataclass
class CycleOutput:
    fb_edges: list = field(default_factory=list)  # (time, level)
    q: int = 0
    win: int = 0
    cw: int = 0
    taps_ok: int = 0
    vctrl_low: float = 0.0
    vctrl_high: float = 0.0


class Plant:
    """The analog loop that the logic closes, stepped one reference cycle at a time.

    The divider counts ring cycles from the state its clear presets (5 as built). fb is the last
    stage's inverted output, so it falls at a count of 16 and rises at 32, each edge one divider
    latency late. The pump stops pushing vctrl when it comes within its saturation voltage of a
    rail, and the ring's frequency is held flat beyond the table's ends.

    A ring with dead taps runs at its band's frequency and its detector reads the intended sense,
    the worst case: only taps_ok tells it apart. A running ring stepped into one of the table's
    dead_bands (none unless listed) keeps dead taps until it is held.

    A long kick that fires with the detector already on reads as a dead tap until the detector is
    turned off: its pull holds taps 0 and 1 past the tap timers' dead time, as the transistors do at
    125 C. The rule holds at every corner, the worst case.
    """

    def __init__(self, table, start=0, divider_state=0, clear_state=5, saturation_v=0.15,
                 force_tau_s=10e-9, win_threshold_s=0.5e-9, mode3_factor=3.0, fine_step_s=50e-12,
                 coarse_step_s=0.5e-9):
        self.table = check_table(table)
        self.vdd = float(table["vdd"])
        self.period = 1.0 / float(table["f_ref_hz"])
        self.ratio = int(table["ratio"])
        self.points = [float(v) for v in table["vctrl_v"]]
        self.bands = [[float(f) for f in band] for band in table["band_hz"]]
        self.levels = [float(x) * self.vdd for x in table["force_fraction"]]
        self.icp_unit = float(table["icp_unit_a"])
        self.r_ohm, self.c1_f, self.c2_f = float(table["r_ohm"]), float(table["c1_f"]), float(table["c2_f"])
        self.pfd_delay = float(table["pfd_delay_s"])
        self.divider_delay = float(table["divider_delay_s"])
        # The clear presets the count, and run is retimed ahead of it, so that the first fb edge
        # lands release_to_fb_s after the release at the nominal ring frequency.
        self.clear_state = clear_state
        nominal = self.ratio * float(table["f_ref_hz"])
        self.start_latency = max(0.0, float(table["release_to_fb_s"]) - self.divider_delay
                                 - (self.ratio - clear_state) / nominal)
        self.outcomes = list(table["starts"][start])
        self.dead_bands = set(table.get("dead_bands", []))
        self.saturation_v = saturation_v
        self.force_tau = force_tau_s
        self.win_threshold = win_threshold_s
        self.mode3_factor = mode3_factor
        self.fine_step = fine_step_s
        self.coarse_step = min(coarse_step_s, self.divider_delay)

        self.time = 0.0
        self.cycle_index = 0
        self.vctrl = self.vc1 = self.levels[1]
        self.count = float(divider_state)
        self.threshold = self.next_threshold()
        self.counting = False
        self.count_from = None
        self.count_until = None
        self.fb = 1 if int(self.count) % self.ratio < self.ratio // 2 else 0
        self.mode = None  # ring held or quiet
        self.last_outcome = None
        self.kicks = 0
        self.kick_bands = []  # band at each kick edge
        self.cw = 0
        self.taps_ok = 0
        self.tap_fault = False  # latched by a long kick under the detector
        self.detector = PhaseDetector()
        self.pump = 0
        self.pump_changes = deque()
        self.fb_pending = deque()
        self.previous = Controls()
        self.fb_override = None  # cycle index -> fb rising edge offset from ref (s)
        self.override_fresh = False
        self.closed_at = None
        self.first_fb_after_close = None
        self.pulses = []  # widths ended in the last cycle

    # RING

    def frequency(self, band, vctrl):
        if self.mode in ("cw", "ccw", "dead"):
            return interpolate(self.points, self.bands[band], vctrl)
        if self.mode == "mode3":
            return self.mode3_factor * interpolate(self.points, self.bands[band], vctrl)
        return 0.0

    def icp(self, trim):
        return (16 + trim) * self.icp_unit

    # DISTURBANCES

    def override_fb(self, offset):
        """fb edges placed by a function of the cycle index (offset from ref, s) in place of the ring."""
        self.fb_override = offset
        self.override_fresh = True

    def next_threshold(self):
        half = self.ratio // 2
        return (math.floor(self.count / half) + 1) * half

    def slip(self):
        """The ring loses one fb period against the reference."""
        self.count -= self.ratio

    def jump(self, seconds, band):
        """A phase excursion of the ring by a time, early when positive."""
        self.count += seconds * self.frequency(band, self.vctrl)

    # ONE CYCLE

    def cycle(self, controls):
        """Advance from this reference edge to the next with the logic's outputs of this edge."""
        c, before = controls, self.previous
        start, end = self.time, self.time + self.period
        output = CycleOutput(vctrl_low=self.vctrl, vctrl_high=self.vctrl)
        self.pulses = []

        # ring, kick and detector
        if c.ring_hold:
            self.mode = None
        elif c.kick and not before.kick:
            self.mode = self.outcomes[min(self.kicks, len(self.outcomes) - 1)]
            self.last_outcome = self.mode
            self.kicks += 1
            self.kick_bands.append(c.band)
        if self.mode in ("cw", "ccw") and c.band in self.dead_bands:
            self.mode = "dead"
        if not c.det_en:
            self.tap_fault = False
        elif c.kick and not before.kick and c.kick_long:
            self.tap_fault = True
        # the detector holds its last reading while disabled
        if c.det_en:
            self.cw = 1 if self.mode in ("cw", "mode3", "dead") else 0
            self.taps_ok = 1 if self.mode in ("cw", "ccw", "mode3") and not self.tap_fault else 0

        # divider
        if c.div_clr:
            self.count, self.counting, self.count_from, self.count_until = float(self.clear_state), False, None, None
            self.threshold = self.next_threshold()
            self.fb_pending.clear()
            if self.fb == 0:
                self.fb_pending.append((start + 0.2e-9, 1))
        elif c.div_run and not before.div_run:
            self.count_from = start + self.start_latency
        elif before.div_run and not c.div_run:
            self.count_until = start + self.start_latency

        # phase detector sees this edge only if it was enabled before it
        if c.pfd_en and before.pfd_en:
            self.detector_edge(start, "ref")
        elif not c.pfd_en:
            self.detector.reset()
            self.set_pump(start, 0)
        if c.pfd_en and self.closed_at is None:
            self.closed_at = start
        if self.fb_override is not None and c.pfd_en:
            if self.override_fresh:
                # the ring's edges about this ref edge stay, then fb falls ahead of the first placed edge
                quarter = start + 0.25 * self.period
                self.fb_pending = deque(edge for edge in self.fb_pending if edge[0] < quarter)
                if (self.fb_pending[-1][1] if self.fb_pending else self.fb) == 1:
                    self.fb_pending.append((quarter, 0))
                self.override_fresh = False
            offset = self.fb_override(self.cycle_index)
            self.fb_pending.append((start + self.period + offset, 1))
            self.fb_pending.append((start + 1.5 * self.period + offset, 0))

        self.integrate(start, end, c, output)

        output.q = int(self.count) % self.ratio
        output.cw = self.cw
        output.taps_ok = self.taps_ok
        widths = self.pulses + [self.detector.open_width(end)]
        output.win = int(any(width > self.win_threshold for width in widths))
        self.time = end
        self.cycle_index += 1
        self.previous = c
        return output

    def detector_edge(self, time, source):
        width = self.detector.ref_edge(time) if source == "ref" else self.detector.fb_edge(time)
        if width is not None:
            self.pulses.append(width)
        self.set_pump(time + self.pfd_delay, self.detector.state)

    def set_pump(self, time, state):
        self.pump_changes.append((time, state))

    def pump_current(self, trim):
        current = self.pump * self.icp(trim)
        if current > 0 and self.vctrl >= self.vdd - self.saturation_v:
            return 0.0
        if current < 0 and self.vctrl <= self.saturation_v:
            return 0.0
        return current

    def integrate(self, start, end, c, output):
        time = start
        while time < end - 1e-15:
            stop = end
            if self.count_from is not None and not self.counting:
                stop = min(stop, max(self.count_from, time))
            if self.count_until is not None:
                stop = min(stop, max(self.count_until, time))
            if self.fb_pending:
                stop = min(stop, max(self.fb_pending[0][0], time))
            if self.pump_changes:
                stop = min(stop, max(self.pump_changes[0][0], time))
            self.apply_events(time, c, output)
            step = min(stop - time, self.fine_step if self.pump else self.coarse_step)
            if step <= 0:
                step = min(end - time, self.fine_step)
            self.advance(time, step, c)
            output.vctrl_low = min(output.vctrl_low, self.vctrl)
            output.vctrl_high = max(output.vctrl_high, self.vctrl)
            time += step
        self.apply_events(end, c, output)

    def apply_events(self, time, c, output):
        if self.count_from is not None and not self.counting and self.count_from <= time + 1e-15:
            self.counting = True
        # the divider's input gate retimes run, so a stop freezes the count on a whole cycle
        if self.count_until is not None and self.count_until <= time + 1e-15:
            self.counting, self.count_from, self.count_until = False, None, None
            self.count = math.floor(self.count + 1e-6)
        while self.fb_pending and self.fb_pending[0][0] <= time + 1e-15:
            edge_time, level = self.fb_pending.popleft()
            if level == self.fb:
                continue
            self.fb = level
            output.fb_edges.append((edge_time, level))
            if level == 1 and c.pfd_en:
                if self.closed_at is not None and self.first_fb_after_close is None:
                    self.first_fb_after_close = edge_time
                self.detector_edge(edge_time, "fb")
        while self.pump_changes and self.pump_changes[0][0] <= time + 1e-15:
            self.pump = self.pump_changes.popleft()[1]

    def advance(self, time, step, c):
        frequency_before = self.frequency(c.band, self.vctrl)
        if c.force in FORCE_CODES:
            target = self.levels[FORCE_CODES[c.force]]
            decay = math.exp(-step / self.force_tau)
            self.vctrl = target + (self.vctrl - target) * decay
            self.vc1 = target + (self.vc1 - target) * decay
        else:
            current = self.pump_current(c.trim)
            vctrl, vc1 = filter_step(self.vctrl, self.vc1, current, step, self.r_ohm, self.c1_f, self.c2_f)
            # A saturated pump holds vctrl at its limit while C1 charges from it through R.
            limit = self.vdd - self.saturation_v if current > 0 else self.saturation_v
            if current > 0 and vctrl > limit or current < 0 and vctrl < limit:
                self.vctrl = limit
                self.vc1 = limit + (vc1 - limit) * math.exp(-step / (self.r_ohm * self.c1_f))
            else:
                self.vctrl, self.vc1 = vctrl, vc1
        if not self.counting or self.fb_override is not None:
            return
        # fb falls at counts of 16 mod 32 and rises at 0 mod 32, one divider latency later
        cycles = step * 0.5 * (frequency_before + self.frequency(c.band, self.vctrl))
        while cycles > 0 and self.count + cycles >= self.threshold:
            crossing = time + step * max(0.0, self.threshold - self.count) / cycles
            level = 1 if self.threshold % self.ratio == 0 else 0
            self.fb_pending.append((crossing + self.divider_delay, level))
            self.threshold += self.ratio // 2
        self.count += cycles


# TABLE FROM THE OSCILLATOR BENCH

def read_osc_table(path):
    """Band ends and the lock band's curve from the osc bench's osc_table.txt."""
    bands, curve, section = {}, [], None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "code":
                section = "bands"
                continue
            if fields[0] == "vctrl_v":
                section = "curve"
                continue
            if section == "bands" and len(fields) == 4:
                bands[int(fields[0])] = (float(fields[1]) * 1e9, float(fields[2]) * 1e9)
            elif section == "curve" and len(fields) == 3:
                curve.append((float(fields[0]), float(fields[1]) * 1e9))
            else:
                raise ValueError(f"unreadable line in {path}: {line.strip()!r}")
    if sorted(bands) != list(range(BANDS)) or len(curve) < 2:
        raise ValueError(f"{path} lacks band ends or the lock band's curve")
    return [bands[k] for k in range(BANDS)], curve


def band_curves(band_ends, curve):
    """Every band takes the lock band's shape between its own ends at the window edges."""
    points = [v for v, _ in curve]
    bottom, top = curve[0][1], curve[-1][1]
    if not top > bottom:
        raise ValueError("the lock band's frequency does not rise with vctrl")
    shape = [(f - bottom) / (top - bottom) for _, f in curve]
    return points, [[low + (high - low) * s for s in shape] for low, high in band_ends]


def osc_plant_table(path, corner, vdd, run, loop, starts):
    """A plant table from an osc bench folder's osc_table.txt and the loop's values."""
    points, bands = band_curves(*read_osc_table(path))
    table = {"run": run, "corner": corner, "vdd": vdd, "f_ref_hz": 125e6, "ratio": 32,
             "vctrl_v": points, "band_hz": bands, "force_fraction": [0.375, 0.5, 0.625],
             "starts": starts}
    table.update(loop)
    return check_table(table)
