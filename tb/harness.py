import random

from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from eisrot.plant import GAIN_PRODUCT, Controls, interpolate

OUTPUTS = ("ring_hold", "kick", "kick_long", "det_en", "band", "trim", "force", "pfd_en", "div_run",
           "div_clr", "lock", "lol", "cal_fail", "sense_fail", "reg_rdata")
INPUTS = ("ref_clk", "rst_n", "fb_clk", "q", "cw", "taps_ok", "win", "reg_addr", "reg_wdata", "reg_we")

# REGISTERS
CONTROL, BAND_OVERRIDE, TRIM_OVERRIDE, COMMAND, STATUS, SEQUENCE = 0x0, 0x1, 0x2, 0x3, 0x4, 0x5
BAND, TRIM, BAND_COUNT_LOW, BAND_COUNT_HIGH, GAIN_LOW, GAIN_HIGH = 0x6, 0x7, 0x8, 0x9, 0xA, 0xB

# SEQUENCER STATES
SEARCH, GAIN_LOW_STATE, CLOSED, CAL_FAILED, SENSE_FAILED = 5, 7, 11, 12, 13


class UnknownOutput(Exception):
    pass


def port(dut, name):
    # force is a Verilog keyword and reaches the simulator as an escaped identifier
    if name == "force":
        return dut._id("\\force ", extended=False)
    return getattr(dut, name)


class Bench:
    """Drives the reference, the plant's fb, q, cw, taps_ok and win, and the register port, in ps."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.period_ps = round(plant.period * 1e12)
        self.now_ps = 0
        self.origin_ps = None
        self.writes = []
        self.write_active = False
        self.cycles = 0
        self.released_at = None
        self.vctrl = []  # one sample a cycle
        self.extremes = []
        self.lock_history = []
        self.lol_history = []
        self.control_history = []  # the logic's outputs at each edge
        self.win_forced = {}  # cycle -> win level driven in place of the plant's
        self.fb_dropped = set()  # cycles whose fb fall, and the rise after it, the logic does not see
        self.rise_dropped = False

    # SIGNALS

    def set(self, name, value):
        port(self.dut, name).value = value

    def value(self, name):
        signal = port(self.dut, name).value
        if not signal.is_resolvable:
            raise UnknownOutput(f"{name} = {signal}")
        return int(signal)

    def unknown_outputs(self):
        return [name for name in OUTPUTS if not port(self.dut, name).value.is_resolvable]

    def controls(self):
        return Controls(**{name: self.value(name) for name in
                           ("ring_hold", "kick", "kick_long", "det_en", "band", "trim", "force",
                            "pfd_en", "div_run", "div_clr")})

    async def wait_until(self, time_ps):
        if time_ps > self.now_ps:
            await Timer(time_ps - self.now_ps, unit="ps")
            self.now_ps = time_ps

    async def start(self):
        for name in INPUTS:
            self.set(name, 0)
        self.set("fb_clk", self.plant.fb)
        self.set("q", int(self.plant.count) % self.plant.ratio)
        await Timer(1, unit="ps")
        self.now_ps = round(get_sim_time("ps"))
        self.origin_ps = self.now_ps + 1000
        await self.wait_until(self.origin_ps)

    # ONE REFERENCE CYCLE

    async def cycle(self):
        edge_ps = self.origin_ps + self.cycles * self.period_ps
        await self.wait_until(edge_ps)
        self.set("ref_clk", 1)
        await self.wait_until(edge_ps + 1)
        controls = self.controls()
        self.control_history.append(controls)
        output = self.plant.cycle(controls)
        index = self.cycles
        self.cycles += 1
        self.vctrl.append(self.plant.vctrl)
        self.extremes.append((output.vctrl_low, output.vctrl_high))

        events = self.fb_events(index, output.fb_edges)
        middle = edge_ps + self.period_ps // 2
        win = self.win_forced.get(index, output.win)
        events += [(middle, "ref_clk", 0), (middle, "q", output.q), (middle, "win", win),
                   (middle, "cw", output.cw), (middle, "taps_ok", output.taps_ok),
                   (middle, "registers", None)]
        for time_ps, name, level in sorted(events, key=lambda event: event[0]):
            await self.wait_until(max(time_ps, self.now_ps))
            if name == "registers":
                self.drive_registers()
            else:
                self.set(name, level)
        self.lock_history.append(self.value("lock"))
        self.lol_history.append(self.value("lol"))
        await self.wait_until(edge_ps + self.period_ps)

    def fb_events(self, index, edges):
        """fb edges as driven; a dropped period loses one fall and the rise after it."""
        events, fall_dropped = [], False
        for time, level in edges:
            if level == 0 and index in self.fb_dropped and not fall_dropped:
                fall_dropped = self.rise_dropped = True
            elif level == 1 and self.rise_dropped:
                self.rise_dropped = False
            else:
                events.append((self.ps(time), "fb_clk", level))
        if index in self.fb_dropped and not fall_dropped:
            raise RuntimeError(f"cycle {index} holds no fb fall to drop")
        return events

    def ps(self, seconds):
        return self.origin_ps + round(seconds * 1e12)

    def drive_registers(self):
        if self.write_active:
            self.set("reg_we", 0)
            self.write_active = False
        elif self.writes:
            address, data = self.writes.pop(0)
            self.set("reg_addr", address)
            self.set("reg_wdata", data)
            self.set("reg_we", 1)
            self.write_active = True

    def write(self, address, data):
        self.writes.append((address, data))

    async def read(self, address):
        self.set("reg_addr", address)
        await Timer(1, unit="ps")
        self.now_ps += 1
        return self.value("reg_rdata")

    def state(self):
        return int(self.dut.sequencer.state.value)

    # SEQUENCES

    async def reset(self, cycles=4):
        self.set("rst_n", 0)
        for _ in range(cycles):
            await self.cycle()
        self.set("rst_n", 1)
        self.released_at = self.cycles

    async def run(self, cycles, until=None):
        """Runs up to a number of cycles; returns the cycle count at which until() held, or None."""
        for _ in range(cycles):
            await self.cycle()
            if until is not None and until():
                return self.cycles
        return None

    def time_us(self, cycles):
        return cycles * self.plant.period * 1e6

    def mean_vctrl(self, cycles=64):
        recent = self.vctrl[-cycles:]
        return sum(recent) / len(recent)


def dither(seed, amplitude_s):
    generator = random.Random(seed)
    return lambda: generator.uniform(-amplitude_s, amplitude_s)


def nearest_band(plant, target_hz=4.0e9):
    """Bands ordered by the distance of their mid-supply frequency from the target."""
    middle = plant.levels[1]
    distance = [abs(plant_frequency(plant, band, middle) - target_hz) for band in range(16)]
    return sorted(range(16), key=lambda band: distance[band]), distance


def plant_frequency(plant, band, vctrl):
    return interpolate(plant.points, plant.bands[band], vctrl)


def expected_trim(plant, band):
    """Trim from the plant's own gain between the low and high force levels, over 128 cycles."""
    low = plant_frequency(plant, band, plant.levels[0])
    high = plant_frequency(plant, band, plant.levels[2])
    difference = (high - low) * 128 * plant.period
    if difference <= 0:
        return None
    return round(GAIN_PRODUCT / difference) - 16
