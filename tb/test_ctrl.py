import copy
import json
import os

import cocotb

from eisrot.plant import Plant, check_table, interpolate, load_table
from harness import (BAND, BAND_OVERRIDE, CAL_FAILED, CLOSED, COMMAND, CONTROL, GAIN_LOW_STATE,
                     SEARCH, SENSE_FAILED, SEQUENCE, STATUS, TRIM, TRIM_OVERRIDE, Bench, UnknownOutput,
                     dither, expected_trim, nearest_band)

MIDDLE_BAND = 8
LOCK_CYCLES = 256
MAX_KICKS = 4  # first kick and three retries

TARGET_HZ = 4.0e9
LOCK_LIMIT_US = 20.0


# TABLE EDITS

def middle_frequency(table, band):
    return interpolate([float(v) for v in table["vctrl_v"]], table["band_hz"][band], table["vdd"] / 2)


def edit_table(table, edits):
    table = copy.deepcopy(table)
    middles = [middle_frequency(table, band) for band in range(16)]
    for edit in edits:
        kind = edit["kind"]
        if kind == "scale":
            table["band_hz"] = [[f * edit["factor"] for f in band] for band in table["band_hz"]]
        elif kind == "gain":
            table["band_hz"] = [[middles[b] + edit["factor"] * (f - middles[b]) for f in band]
                                for b, band in enumerate(table["band_hz"])]
        elif kind == "flat":
            table["band_hz"] = [[middles[b]] * len(band) for b, band in enumerate(table["band_hz"])]
        elif kind == "band_top":
            curve = table["band_hz"][edit["band"]]
            shift = max(curve) - edit["hz"]
            table["band_hz"][edit["band"]] = [f - shift for f in curve]
        elif kind == "starts":
            table["starts"] = edit["starts"]
        elif kind == "dead_bands":
            table["dead_bands"] = edit["bands"]
        elif kind == "target_step":
            # place the target a fraction of the way from the nearest band to its neighbour
            nearest = min(range(16), key=lambda band: abs(middles[band] - TARGET_HZ))
            neighbour = nearest - 1 if edit["side"] == "upper" else nearest + 1
            neighbour = min(15, max(0, neighbour))
            point = middles[nearest] + edit["fraction"] * (middles[neighbour] - middles[nearest])
            table["band_hz"] = [[f * TARGET_HZ / point for f in band] for band in table["band_hz"]]
        else:
            raise ValueError(f"unknown table edit {kind!r}")
        middles = [middle_frequency(table, band) for band in range(16)]
    return check_table(table)


def make_plant(spec):
    table = edit_table(load_table(spec["plant"]), spec.get("edits", []))
    return Plant(table, start=spec.get("start", 0), divider_state=spec.get("divider_state", 0))


# CHECKS

class Checks:
    def __init__(self):
        self.items = {}

    def add(self, name, passed):
        self.items[name] = bool(passed)

    def failed(self):
        return [name for name, passed in self.items.items() if not passed]


def done(bench):
    return bench.value("lock") or bench.value("cal_fail") or bench.value("sense_fail")


async def cold_start(bench, max_cycles, writes=()):
    await bench.start()
    await bench.reset()
    for address, data in writes:
        bench.write(address, data)
    end = await bench.run(max_cycles, until=lambda: done(bench))
    return end


def start_figures(bench, end):
    plant = bench.plant
    locked = bool(bench.value("lock"))
    figures = {
        "locked": locked,
        "lock_us": bench.time_us(end - bench.released_at) if locked else None,
        "band": bench.value("band"),
        "trim": bench.value("trim"),
        "cal_fail": bool(bench.value("cal_fail")),
        "sense_fail": bool(bench.value("sense_fail")),
        "kicks": plant.kicks,
        "band_count": int(bench.dut.sequencer.band_count.value),
        "gain_difference": int(bench.dut.sequencer.gain_difference.value.to_signed()),
    }
    return figures


async def settle_vctrl(bench, figures, cycles=64):
    await bench.run(cycles)
    figures["vctrl_v"] = bench.mean_vctrl(cycles)
    figures["still_locked"] = bool(bench.value("lock")) and not bench.value("lol")


def in_window(plant, vctrl):
    return 0.3 <= vctrl <= plant.vdd - 0.3


def lock_checks(checks, bench, figures, kicks=1):
    plant = bench.plant
    checks.add("locked", figures["locked"])
    checks.add("lock_time", figures["locked"] and figures["lock_us"] <= LOCK_LIMIT_US)
    checks.add("no_fail_flag", not figures["cal_fail"] and not figures["sense_fail"])
    checks.add("kicks", figures["kicks"] == kicks)
    order, distance = nearest_band(plant)
    # the count resolves 3.9 MHz, so a band within one count of the best one is as good
    checks.add("band", distance[figures["band"]] <= distance[order[0]] + 2 * 3.9e6)
    trim = expected_trim(plant, figures["band"])
    checks.add("trim", trim is not None and abs(figures["trim"] - max(0, min(31, trim))) <= 1)
    figures["trim_expected"] = trim
    if "vctrl_v" in figures:
        checks.add("vctrl_in_window", in_window(plant, figures["vctrl_v"]))
        checks.add("held_lock", figures["still_locked"])


# CASES

async def case_reset(dut, spec, checks):
    plant = make_plant(spec)
    bench = Bench(dut, plant)
    await bench.start()
    unknown = set()
    bench.set("rst_n", 0)
    for _ in range(4):
        await bench.cycle()
        unknown.update(bench.unknown_outputs())
    reset_values = {"ring_hold": 1, "kick": 0, "det_en": 0, "pfd_en": 0, "div_run": 0, "lock": 0,
                    "lol": 0, "cal_fail": 0, "sense_fail": 0, "force": 2}
    for name, expected in reset_values.items():
        checks.add(f"reset_{name}", not unknown and bench.value(name) == expected)
    bench.set("rst_n", 1)
    bench.released_at = bench.cycles
    for _ in range(64):
        await bench.cycle()
        unknown.update(bench.unknown_outputs())
    for address in range(16):
        bench.set("reg_addr", address)
        await bench.wait_until(bench.now_ps + 1)
        unknown.update(bench.unknown_outputs())
    checks.add("known_outputs", not unknown)
    return {"unknown_outputs": len(unknown), "unknown": sorted(unknown)}


def kick_checks(checks, bench, figures):
    """Every kick in the middle band, and taps_ok read with the detector on in the final band."""
    plant = bench.plant
    figures["kick_bands"] = plant.kick_bands
    figures["last_kick_band"] = plant.kick_bands[-1] if plant.kick_bands else None
    figures["kicks_outside_middle"] = sum(band != MIDDLE_BAND for band in plant.kick_bands)
    checks.add("kicks_in_middle_band", plant.kick_bands and figures["kicks_outside_middle"] == 0)
    history = bench.control_history
    reads = [index for index, (before, now) in enumerate(zip(history, history[1:]), 1)
             if now.det_en and not before.det_en]
    figures["detector_reads"] = len(reads)
    # the band in use while the detector is on, for each read
    figures["read_bands"] = [history[index].band for index in reads]
    figures["last_read_band"] = figures["read_bands"][-1] if reads else None


async def case_cold_start(dut, spec, checks):
    bench = Bench(dut, make_plant(spec))
    end = await cold_start(bench, spec.get("max_cycles", 4000), spec.get("writes", ()))
    figures = start_figures(bench, end or bench.cycles)
    kick_checks(checks, bench, figures)
    expect = spec.get("expect", "lock")
    if expect == "lock" and figures["locked"]:
        await settle_vctrl(bench, figures)
        status = await bench.read(STATUS)
        checks.add("status_register", status & 0b11111 == 0b10001)
        checks.add("band_register", await bench.read(BAND) == figures["band"])
        checks.add("trim_register", await bench.read(TRIM) == figures["trim"])
        figures["close_error_ps"] = close_error_ps(bench)
        figures["vctrl_after_close"] = closure_extremes(bench)
    if expect == "lock":
        lock_checks(checks, bench, figures, spec.get("kicks", 1))
        # one read after each kick, and the last one in the final band
        checks.add("final_band_read", figures["detector_reads"] == figures["kicks"] + 1
                   and figures["read_bands"][-1] == figures["band"])
        if "close_error_ps" in figures:
            # the logic's own share: a clear, then run on the edge, from any frozen state
            plant = bench.plant
            expected = (float(plant.table["release_to_fb_s"]) - plant.period) * 1e12
            checks.add("close_from_clear", abs(figures["close_error_ps"] - expected) <= 300)
        if spec.get("closure_window"):
            low, high = figures.get("vctrl_after_close", (0, 99))
            checks.add("closure_in_window", in_window(bench.plant, low) and in_window(bench.plant, high))
    elif expect == "cal_fail":
        checks.add("ended", end is not None)
        checks.add("cal_fail", figures["cal_fail"])
        checks.add("no_lock", not figures["locked"])
        checks.add("loop_open", not bench.value("pfd_en"))
        checks.add("stays_failed", await stays(bench, CAL_FAILED))
    elif expect == "sense_fail":
        checks.add("ended", end is not None)
        checks.add("sense_fail", figures["sense_fail"])
        checks.add("kicks", figures["kicks"] == 4)
        checks.add("ring_held", bench.value("ring_hold") == 1)
        checks.add("stays_failed", await stays(bench, SENSE_FAILED))
    final_band = spec.get("final_band_read")
    if final_band is not None:
        # each retry follows a read of the final band, then one more before sense_fail
        reads = figures["read_bands"]
        checks.add("final_band_read", reads[1::2] == [final_band] * 4 and reads[0::2] == [MIDDLE_BAND] * 4)
    return figures


async def stays(bench, state, cycles=64):
    await bench.run(cycles)
    return bench.state() == state and not bench.value("lock")


def close_error_ps(bench):
    plant = bench.plant
    if plant.closed_at is None or plant.first_fb_after_close is None:
        return None
    return (plant.first_fb_after_close - (plant.closed_at + plant.period)) * 1e12


def closure_extremes(bench, cycles=16):
    plant = bench.plant
    first = round((plant.closed_at - 0.0) / plant.period)
    window = bench.extremes[first:first + cycles]
    return (min(low for low, _ in window), max(high for _, high in window))


async def case_disturb(dut, spec, checks):
    """Cold start to lock, then a disturbance while locked."""
    bench = Bench(dut, make_plant(spec))
    end = await cold_start(bench, 4000)
    figures = start_figures(bench, end or bench.cycles)
    checks.add("locked_first", figures["locked"])
    if not figures["locked"]:
        return figures
    await bench.run(16)
    kind = spec["disturb"]
    plant = bench.plant

    if kind == "sweep":
        noise = dither(spec.get("seed", 1), 2e-12)
        steps = [(-200 + 5 * k) * 1e-12 for k in range(81)]
        hold = 16
        plant.override_fb(lambda index: steps[min(len(steps) - 1, (index - sweep_from) // hold)] + noise())
        sweep_from = plant.cycle_index
        # a first lock on the moved edges, then the sweep
        for _ in range(len(steps) * hold):
            await bench.cycle()
        figures["lol"] = bool(bench.value("lol"))
        figures["lock_cycles"] = sum(bench.lock_history[-len(steps) * hold:])
        checks.add("no_lol", not figures["lol"])
        checks.add("stayed_locked", figures["lock_cycles"] == len(steps) * hold)

    elif kind in ("slip", "excursion"):
        if kind == "slip":
            plant.slip()
        else:
            plant.jump(3e-9, bench.value("band"))
        before = bench.cycles
        reached = await bench.run(64, until=lambda: bench.value("lol"))
        figures["lol_after_cycles"] = None if reached is None else reached - before
        checks.add("lol", bool(bench.value("lol")))
        checks.add("lock_dropped", not bench.lock_history[-1] or reached is not None)

    elif kind == "override":
        start_band = figures["band"]
        for offset in spec["offsets"]:
            for label, band, control in ((f"band_{offset:+d}", start_band + offset, 1),
                                         (f"back_from_{offset:+d}", start_band, 0)):
                bench.write(BAND_OVERRIDE, band)
                bench.write(CONTROL, control)
                step_at = len(bench.lock_history)
                await bench.run(spec.get("cycles", 1500))
                history = bench.lock_history[step_at:]
                vctrl = bench.mean_vctrl(64)
                relock = len(history) - history[::-1].index(0) if 0 in history else 0
                figures[f"{label}_vctrl_v"] = vctrl
                figures[f"{label}_relock_us"] = bench.time_us(relock)
                checks.add(f"{label}_follows", bench.value("band") == band)
                checks.add(f"{label}_locked", bool(history[-1]) and history[-64:].count(1) == 64)
                checks.add(f"{label}_vctrl_in_window", in_window(plant, vctrl))
                step_checks(checks, figures, bench, label, step_at, band)
                checks.add(f"{label}_lock_fell", 0 in history)
                checks.add(f"{label}_no_kick", plant.kicks == figures["kicks"])
                checks.add(f"{label}_trim_kept", bench.value("trim") == figures["trim"])
                figures[f"{label}_lol"] = bench.value("lol")
                bench.write(COMMAND, 2)  # clear lol from the step
        await step_before_lock(bench, checks, figures, start_band, spec["offsets"][0])
        await dead_step_once(bench, checks, figures, start_band + spec.get("dead_once", -1))
        await dead_step_always(bench, checks, figures, spec.get("dead_always", 15))
    return figures


# BAND STEPS WHILE LOCKED (R5-4)

def detector_reads(history, start):
    """Detector reads from cycle start on: first cycle, last cycle, and the band if it held throughout."""
    reads, first = [], None
    for index in range(max(start, 1), len(history)):
        before, now = history[index - 1], history[index]
        if now.det_en and not before.det_en:
            first = index
        elif before.det_en and not now.det_en and first is not None:
            bands = {controls.band for controls in history[first:index]}
            reads.append((first, index - 1, bands.pop() if len(bands) == 1 else None))
            first = None
    return reads


def step_checks(checks, figures, bench, label, step_at, band):
    """The band moves with the loop open, and taps_ok is read in it before the loop closes again."""
    history = bench.control_history
    moved = next((index for index in range(step_at, len(history)) if history[index].band == band), None)
    checks.add(f"{label}_opened", moved is not None and not history[moved].pfd_en)
    reads = detector_reads(history, moved) if moved is not None else []
    read = reads[0] if reads else None
    figures[f"{label}_read_band"] = read[2] if read else None
    checks.add(f"{label}_read_in_band", read is not None and read[2] == band
               and not any(controls.pfd_en for controls in history[moved:read[1] + 1]))
    return moved, read


async def step_before_lock(bench, checks, figures, start_band, offset, cycles=1500):
    """A step written with the loop closed again but not yet locked."""
    label = "before_lock"
    bench.write(BAND_OVERRIDE, start_band + offset)
    bench.write(CONTROL, 1)
    opened = await bench.run(64, until=lambda: not bench.value("pfd_en"))
    closed = await bench.run(400, until=lambda: bench.value("pfd_en")) if opened else None
    await bench.run(16)
    checks.add(f"{label}_closed_unlocked", closed is not None and not bench.value("lock"))
    bench.write(BAND_OVERRIDE, start_band)
    step_at = bench.cycles
    end = await bench.run(cycles, until=lambda: bench.value("lock"))
    step_checks(checks, figures, bench, label, step_at, start_band)
    figures[f"{label}_relock_us"] = bench.time_us(end - step_at) if end else None
    checks.add(f"{label}_locked", end is not None and bench.value("band") == start_band)
    bench.write(CONTROL, 0)
    bench.write(COMMAND, 2)
    await bench.run(64)


async def dead_step_once(bench, checks, figures, band, cycles=2000):
    """A step that leaves dead taps once: hold, kick in band 8 as a retry, then lock in the band."""
    label, plant = "dead_once", bench.plant
    kicks = plant.kicks
    plant.dead_bands = {band}
    bench.write(BAND_OVERRIDE, band)
    bench.write(CONTROL, 1)
    step_at = bench.cycles
    held = await bench.run(64, until=lambda: bench.value("ring_hold"))
    # the ring held, a new kick in the band steps in cleanly
    plant.dead_bands = set()
    moved, read = step_checks(checks, figures, bench, label, step_at, band)
    history = bench.control_history
    checks.add(f"{label}_held", held is not None and read is not None and held > read[1]
               and not any(controls.pfd_en for controls in history[moved:held]))
    end = await bench.run(cycles, until=lambda: bench.value("lock") or bench.value("sense_fail"))
    figures[f"{label}_relock_us"] = bench.time_us(end - step_at) if end and bench.value("lock") else None
    figures[f"{label}_kicks"] = plant.kicks
    checks.add(f"{label}_retry", plant.kicks == kicks + 1 and plant.kick_bands[-1] == MIDDLE_BAND)
    checks.add(f"{label}_kicks_register", (await bench.read(SEQUENCE)) >> 4 == plant.kicks)
    checks.add(f"{label}_locked", end is not None and bool(bench.value("lock")) and bench.value("band") == band)
    reads = [read[2] for read in detector_reads(history, held or len(history))]
    checks.add(f"{label}_reads", reads == [MIDDLE_BAND, band])
    await bench.run(64)


async def dead_step_always(bench, checks, figures, band, cycles=4000):
    """A step into a band whose taps stay dead: retries up to the third, then sense_fail."""
    label, plant = "dead_always", bench.plant
    kicks = plant.kicks
    plant.dead_bands = {band}
    bench.write(BAND_OVERRIDE, band)
    bench.write(CONTROL, 1)
    step_at = bench.cycles
    end = await bench.run(cycles, until=lambda: bench.value("sense_fail"))
    step_checks(checks, figures, bench, label, step_at, band)
    figures[f"{label}_kicks"] = plant.kicks
    reads = [read[2] for read in detector_reads(bench.control_history, step_at)]
    figures[f"{label}_reads"] = len(reads)
    checks.add(f"{label}_sense_fail", end is not None and bool(bench.value("sense_fail")))
    checks.add(f"{label}_retries", kicks < MAX_KICKS and plant.kicks == MAX_KICKS)
    checks.add(f"{label}_kicks_in_middle_band", all(kick == MIDDLE_BAND for kick in plant.kick_bands))
    checks.add(f"{label}_reads", reads == [band] + [MIDDLE_BAND, band] * (MAX_KICKS - kicks))
    checks.add(f"{label}_held_open", bench.value("ring_hold") == 1 and not bench.value("pfd_en"))
    checks.add(f"{label}_stays_failed", await stays(bench, SENSE_FAILED))


async def case_railed(dut, spec, checks):
    """A band forced whose top lies short of the target, so vctrl rails."""
    bench = Bench(dut, make_plant(spec))
    await bench.start()
    bench.set("rst_n", 0)
    await bench.cycle()
    bench.set("rst_n", 1)
    bench.released_at = bench.cycles
    bench.write(BAND_OVERRIDE, spec["band"])
    bench.write(TRIM_OVERRIDE, 16)
    bench.write(CONTROL, 3)
    closed = await bench.run(1500, until=lambda: bench.state() == CLOSED)
    checks.add("closed", closed is not None)
    await bench.run(spec.get("cycles", 3000))
    figures = {
        "lock_cycles": sum(bench.lock_history),
        "vctrl_v": bench.mean_vctrl(64),
        "cal_fail": bool(bench.value("cal_fail")),
    }
    checks.add("never_locked", figures["lock_cycles"] == 0)
    checks.add("railed", bench.plant.vctrl > bench.plant.vdd - 0.3)
    return figures


async def case_reset_middle(dut, spec, checks):
    bench = Bench(dut, make_plant(spec))
    await bench.start()
    await bench.reset()
    await bench.run(spec.get("reset_at", 200))
    checks.add("in_calibration", SEARCH <= bench.state() < CLOSED)
    bench.set("rst_n", 0)
    unknown = set()
    for _ in range(3):
        await bench.cycle()
        unknown.update(bench.unknown_outputs())
    checks.add("known_in_reset", not unknown)
    checks.add("held_in_reset", not unknown and bench.value("ring_hold") == 1 and bench.value("pfd_en") == 0)
    bench.set("rst_n", 1)
    bench.released_at = bench.cycles
    end = await bench.run(4000, until=lambda: done(bench))
    figures = start_figures(bench, end or bench.cycles)
    if figures["locked"]:
        await settle_vctrl(bench, figures)
    lock_checks(checks, bench, figures, kicks=2)
    return figures



async def case_sequencer(dut, spec, checks):
    """Each start state through the sequencer, to the gain count or a failure."""
    table = edit_table(load_table(spec["plant"]), spec.get("edits", []))
    states = []
    for index in range(len(table["starts"])):
        plant = Plant(table, start=index)
        bench = Bench(dut, plant)
        await bench.start()
        await bench.reset()
        end = await bench.run(1200, until=lambda: bench.state() >= GAIN_LOW_STATE)
        sense_fail = bool(bench.value("sense_fail"))
        states.append({"sense": plant.last_outcome or "none",
                       "correct": plant.mode == "cw" and not sense_fail,
                       "retries": plant.kicks - 1, "sense_fail": sense_fail})
        checks.add(f"state_{index}_ended", end is not None)
        dut._log.info(f"start {index}: {states[-1]}")
    return {"states": states}


# R4-5 AND R5-4

async def locked_bench(dut, spec, checks):
    bench = Bench(dut, make_plant(spec))
    end = await cold_start(bench, 4000)
    checks.add("locked_first", end is not None and bench.value("lock"))
    await bench.run(16)
    return bench


async def win_burst(bench, cycles=4):
    """win in four cycles running drops lock and sets lol; returns the burst's last cycle."""
    first = bench.cycles
    for index in range(first, first + cycles):
        bench.win_forced[index] = 1
    await bench.run(cycles)
    await bench.run(16, until=lambda: bench.value("lol"))
    return first + cycles - 1


async def clear_lol(bench, cycles=6):
    bench.write(COMMAND, 2)
    await bench.run(cycles)


def rise_after(history, start):
    """First cycle from start on with the flag high, or None."""
    return next((index for index in range(start, len(history)) if history[index]), None)


def relock_after(history, start):
    """First cycle with the flag high after it was low, from start on, or None."""
    low = next((index for index in range(start, len(history)) if not history[index]), None)
    return None if low is None else rise_after(history, low)


async def case_lock_event(dut, spec, checks):
    """A win or a slip on each cycle about the one where the clean count reaches 256."""
    bench = await locked_bench(dut, spec, checks)
    figures = {}
    if not bench.value("lock"):
        return figures
    event = spec["event"]
    # the detector's clean flag ahead of each edge, by edge
    clean = {}

    async def watch(cycles):
        for _ in range(cycles):
            await bench.cycle()
            clean[bench.cycles] = int(bench.dut.lock_detector.clean.value)

    # relock time after a burst, with no event
    last = await win_burst(bench)
    await clear_lol(bench)
    await watch(LOCK_CYCLES + 16)
    rise = relock_after(bench.lock_history, last + 1)
    checks.add("relocked", rise is not None)
    if rise is None:
        return figures
    relock = rise - last
    figures["relock_cycles"] = relock

    # the event from eight cycles ahead of that lock up to the cycle before it
    unclean, delays = 0, []
    for ahead in range(8, 0, -1):
        await watch(16)
        last = await win_burst(bench)
        await clear_lol(bench)
        at = last + relock - ahead
        if event == "win":
            bench.win_forced[at] = 1
        else:
            bench.fb_dropped.add(at)
        await watch(at + LOCK_CYCLES + 24 - bench.cycles)
        rise = relock_after(bench.lock_history, last + 1)
        checks.add(f"event_{ahead}_ahead_relocked", rise is not None)
        if rise is None:
            continue
        unclean += clean.get(rise) == 0
        if clean.get(last + relock) == 0:
            # the event met the cycle that would have locked
            delays.append(rise - (last + relock))
        if event == "slip":
            # a slip restarts the count or, once locked, sets lol
            seen = rise - at > LOCK_CYCLES or any(bench.lol_history[at:])
            checks.add(f"slip_{ahead}_ahead_seen", seen)
    figures["locks_on_unclean_cycle"] = unclean
    figures["delay_by_event_on_256th"] = delays[0] if delays else None
    checks.add("event_on_256th_cycle", len(delays) == 1)
    checks.add("no_lock_on_unclean_cycle", unclean == 0)

    # lol works afterwards
    await clear_lol(bench)
    await bench.run(LOCK_CYCLES + 16, until=lambda: bench.value("lock"))
    bench.plant.slip()
    before = bench.cycles
    reached = await bench.run(64, until=lambda: bench.value("lol"))
    figures["lol_after_cycles"] = None if reached is None else reached - before
    checks.add("lol_after_slip", reached is not None)
    return figures


async def case_lol_clear(dut, spec, checks):
    """A slip on the edge of a lol clear, from lol clear and from lol set."""
    bench = await locked_bench(dut, spec, checks)
    figures = {}
    if not bench.value("lock"):
        return figures

    async def relock():
        await bench.run(LOCK_CYCLES + 64, until=lambda: bench.value("lock"))
        await bench.run(8)

    async def slip_at(at):
        bench.fb_dropped.add(at)
        await bench.run(at + 1 - bench.cycles)

    # the slip's and the clear's latency to lol
    at = bench.cycles + 2
    await slip_at(at)
    await bench.run(16)
    rise = rise_after(bench.lol_history, at)
    await relock()
    written = bench.cycles
    await clear_lol(bench, 8)
    fall = next((index for index in range(written, len(bench.lol_history)) if not bench.lol_history[index]),
                None)
    checks.add("latencies", rise is not None and fall is not None)
    if rise is None or fall is None:
        return figures
    slip_latency, clear_latency = rise - at, fall - written
    figures["slip_to_lol_cycles"] = slip_latency
    figures["clear_to_lol_cycles"] = clear_latency

    # offset of the clear's edge from the slip's: 0 on the same edge
    for start, offset, expected in (("clear", 0, 1), ("set", 0, 1), ("set", -1, 1), ("set", 1, 0)):
        await relock()
        if start == "clear" and bench.value("lol"):
            await clear_lol(bench)
        if start == "set" and not bench.value("lol"):
            await slip_at(bench.cycles + 2)
            await relock()
        label = f"from_{start}_{'same_edge' if offset == 0 else f'clear_{offset:+d}'}"
        checks.add(f"{label}_start", bench.value("lol") == (start == "set") and bench.value("lock"))
        at = bench.cycles + 8
        write_at = at + slip_latency - clear_latency + offset
        bench.fb_dropped.add(at)
        await bench.run(write_at - bench.cycles)
        bench.write(COMMAND, 2)
        await bench.run(16)
        figures[f"{label}_lol"] = bench.value("lol")
        checks.add(label, bench.value("lol") == expected)
    return figures


async def case_win_latency(dut, spec, checks):
    """Four cycles of win in lock: lol follows after two synchronizer stages, the history and lol."""
    bench = await locked_bench(dut, spec, checks)
    figures = {}
    if not bench.value("lock"):
        return figures
    first = bench.cycles
    await win_burst(bench)
    await bench.run(16)
    rise = rise_after(bench.lol_history, first)
    figures["win_to_lol_cycles"] = None if rise is None else rise - first
    checks.add("win_to_lol", figures["win_to_lol_cycles"] == spec["cycles"])
    return figures


async def case_trim_override(dut, spec, checks):
    """Trim override set from the start, cleared in lock: the calibrated code returns."""
    bench = Bench(dut, make_plant(spec))
    end = await cold_start(bench, 4000, [(TRIM_OVERRIDE, spec["trim"]), (CONTROL, 2)])
    figures = start_figures(bench, end or bench.cycles)
    checks.add("locked", figures["locked"])
    checks.add("override_in_use", figures["trim"] == spec["trim"])
    expected = expected_trim(bench.plant, figures["band"])
    figures["trim_expected"] = expected
    bench.write(CONTROL, 0)
    await bench.run(8)
    figures["trim_after_clear"] = bench.value("trim")
    checks.add("calibrated_after_clear", expected is not None
               and abs(figures["trim_after_clear"] - max(0, min(31, expected))) <= 1)
    checks.add("trim_register", await bench.read(TRIM) == figures["trim_after_clear"])
    return figures


async def case_restart_in_bias(dut, spec, checks):
    """A restart in the 16-cycle bias wait: the first kick comes no earlier than without it."""
    kicks_at = []
    for restart_at in (None, spec["restart_at"]):
        bench = Bench(dut, make_plant(spec))
        await bench.start()
        await bench.reset()
        if restart_at is not None:
            await bench.run(restart_at)
            bench.write(COMMAND, 1)
        kicked = await bench.run(64, until=lambda: bench.value("kick"))
        kicks_at.append(None if kicked is None else kicked - bench.released_at)
    figures = {"kick_after_release": kicks_at[0], "kick_after_release_with_restart": kicks_at[1]}
    checks.add("kicked", None not in kicks_at)
    checks.add("bias_wait_kept", None not in kicks_at and kicks_at[1] >= kicks_at[0])
    end = await bench.run(4000, until=lambda: done(bench))
    figures.update(start_figures(bench, end or bench.cycles))
    checks.add("locked", figures["locked"])
    checks.add("one_kick", figures["kicks"] == 1)
    return figures


async def case_restart_kick(dut, spec, checks):
    """A restart in lock kicks in the middle band, then searches again."""
    bench = await locked_bench(dut, spec, checks)
    figures = {"band_before": bench.value("band")}
    checks.add("band_not_middle", figures["band_before"] != MIDDLE_BAND)
    bench.write(COMMAND, 1)
    await bench.run(4)
    end = await bench.run(4000, until=lambda: done(bench))
    figures.update(start_figures(bench, end or bench.cycles))
    kick_checks(checks, bench, figures)
    checks.add("locked_again", figures["locked"])
    checks.add("kicks", figures["kicks"] == 2)
    return figures


async def case_override_kick(dut, spec, checks):
    """A band override written before the start: the kick fires in band 8, the override after."""
    bench = Bench(dut, make_plant(spec))
    await bench.start()
    await bench.reset()
    bench.write(BAND_OVERRIDE, spec["band"])
    bench.write(CONTROL, 1)
    end = await bench.run(4000, until=lambda: bench.state() in (CLOSED, CAL_FAILED, SENSE_FAILED))
    figures = start_figures(bench, end or bench.cycles)
    kick_checks(checks, bench, figures)
    figures["band_after_start"] = bench.value("band")
    checks.add("override_after_start", figures["band_after_start"] == spec["band"])
    checks.add("closed", bench.state() == CLOSED)
    checks.add("final_band_read", figures["read_bands"] == [MIDDLE_BAND, spec["band"]])
    return figures


CASES = {
    "reset": case_reset,
    "cold_start": case_cold_start,
    "disturb": case_disturb,
    "railed": case_railed,
    "reset_middle": case_reset_middle,
    "sequencer": case_sequencer,
    "lock_event": case_lock_event,
    "lol_clear": case_lol_clear,
    "win_latency": case_win_latency,
    "trim_override": case_trim_override,
    "restart_in_bias": case_restart_in_bias,
    "restart_kick": case_restart_kick,
    "override_kick": case_override_kick,
}


@cocotb.test()
async def case(dut):
    spec = json.loads(os.environ["EISROT_CASE"])
    checks = Checks()
    try:
        figures = await CASES[spec["kind"]](dut, spec, checks)
    except UnknownOutput as error:
        checks.add("known_outputs", False)
        figures = {"error": str(error)}
    result = {"case": spec["name"], "figures": figures, "checks": checks.items,
              "failed": checks.failed()}
    with open(os.environ["EISROT_RESULT"], "w") as handle:
        json.dump(result, handle, indent=1)
    assert not result["failed"], f"failed checks: {result['failed']}"
