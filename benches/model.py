import json
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from eisrot import measure, model, noise, pump_measure
from eisrot.blocks import (BASE_UNITS, F_REF, FORCE_FRACTION, PLAN_CODE, PULSE_OFFSET, RATIO, ROOT, TARGET,
                           Bench, band_table, divider_figures, filter_figures, lock_point, local_gain, logic_trim,
                           pump_figures, pump_transfer, pwl, ramps_capacitance, settled_gains, span_loop,
                           transfer_gain)

BOLTZMANN = 1.380649e-23
GAIN_SPREAD = (0.8, 1.2)  # R3-1, with C2 15% high at the upper end
C2_SPREAD = 1.15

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
# The sense is read 4 to 6 ns after each kick. The kick rotates the ring in 3.56 ns at ss (kick
# bench, sign-off run of 57c0659), and a read ending 3.5 ns after it found four seeded states not
# yet turning at ss. The logic itself reads 4 reference cycles after the kick.
AFTER_KICK = 6.0
KICK_HIGH = 3.0
RUN_BEFORE_HOLD = 3.5
RANDOM_SEEDS = (1, 2, 3, 4, 5, 6, 7)
RETRIES = 3
Z_SINGLE = 12.0           # one conductor in the differential mode, half of the line's 24 ohm


def logic_wave(vdd, changes, start_level=0):
    """PWL of a logic level with 100 ps edges centred on each change time (ns)."""
    points = [(0.0, start_level * vdd)]
    level = start_level
    for at, new in changes:
        points += [(at - 0.05, level * vdd), (at + 0.05, new * vdd)]
        level = new
    return pwl(points)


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
    """(frequencies, device names, noise current in A^2/Hz into node a of one cell from each device at
    each bias point, shaped devices x bias points x frequencies)."""
    lines = ["set filetype=ascii"]
    for index, (va, vb) in enumerate(held):
        lines += [f"alter va dc = {va:.6g}", f"alter vb dc = {vb:.6g}",
                  "noise v(probe) vdd dec 10 1k 10g 1",
                  f"setplot noise{2 * index + 1}",
                  f"write {bench.folder / f'cell_noise_{index}.raw'}"]
    path, _ = bench.deck("cell_noise", "cell_noise", VCTRL=f"{vctrl:.6g}", POINTS="\n".join(lines),
                         **bench.band_bits(band))
    bench.simulate(path)
    tables, frequency = [], None
    for index in range(len(held)):
        names, values = noise.read_ascii_raw(bench.folder / f"cell_noise_{index}.raw")
        at = values[:, names.index("frequency")]
        if frequency is not None and not np.array_equal(at, frequency):
            raise RuntimeError(f"cell noise: bias point {index} has other frequencies")
        frequency = at
        tables.append(noise.device_noise(names, values))
    devices = sorted(tables[0])
    if any(sorted(table) != devices for table in tables):
        raise RuntimeError("cell noise: the bias points list different devices")
    return frequency, devices, np.array([[table[device] for table in tables] for device in devices])


def ring_phase_noise(bench, f, phases, sensitivity, bias_phases, frequency, device_psd, carrier):
    """S_phi (rad^2/Hz) of the free ring: cell devices, and the line's skin resistors."""
    timing = noise.ring_timing_psd(f, phases, sensitivity, bias_phases, frequency, device_psd, CELL_NODES, WHITE_HZ)
    # a skin resistor joins nodes 1/64 of a cycle apart along the wave
    order = np.argsort(phases)
    grid = np.linspace(0, 1, 256, endpoint=False)
    h = np.interp(grid, phases[order], sensitivity[order], period=1.0)
    h_next = np.interp(grid - 1 / LINE_SECTIONS, phases[order], sensitivity[order], period=1.0)
    skin = 4 * BOLTZMANN * (bench.temp + 273.15) * bench.metal_r / LINE_SKIN_OHM
    timing_line = LINE_SECTIONS * np.mean((h - h_next) ** 2) * skin / (2 * np.pi * f) ** 2
    return noise.timing_to_phase(timing, carrier), noise.timing_to_phase(timing_line, carrier)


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

        # lock band, its gain and C2 at the lock point and the span's ends
        point = lock_point(bench)
        band, mid_frequencies, grid, curve = point["band"], point["band_frequencies"], point["grid"], point["curve"]
        lock_v, ends, ramps = point["lock_v"], point["ends"], point["ramps"]
        ramp_ends = [local_gain(grid, curve, at) for at in ends]
        ramp_lock = local_gain(grid, curve, lock_v)
        c2 = ramps_capacitance(ramps, lock_v)
        c2_ends = [ramps_capacitance(ramps, at) for at in ends]
        bench.progress(f"band {band}, lock at {lock_v:.3f} V, C2 {c2 * 1e12:.3f} pF, at the span's ends "
                       f"{c2_ends[0] * 1e12:.3f} and {c2_ends[1] * 1e12:.3f} pF")

        # the loop takes the settled gain; the ramp's curve serves C2 and the plant table
        kvco_lock, kvco_ends, lag = settled_gains(bench, band, lock_v, ends)
        bench.progress(f"settled gain {kvco_lock / 1e6:.1f} MHz/V, slow part {lag['fraction']:.3f}")

        # ring noise at the lock point
        phases, sensitivity, bias_phases, held, period = ring_sensitivity(bench, band, lock_v)
        cell_f, cell_devices, cell_psd = cell_noise(bench, band, lock_v, held)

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
    plant = {
        "run": f"model bench, {bench.corner}, schematic",
        "corner": bench.corner,
        "vdd": vdd,
        "f_ref_hz": F_REF,
        "ratio": RATIO,
        "vctrl_v": [float(v) for v in grid],
        "band_hz": band_table(mid_frequencies, grid, curve, vdd).tolist(),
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
    # the loop bench's trim, from the count difference on the same table
    count_trim, difference = logic_trim(grid, np.array(plant["band_hz"][band]), vdd)

    # LOOP AFTER TRIM
    with ThreadPoolExecutor(3) as pool:
        at_ends = list(pool.map(lambda index: pump_figures(bench, trim, ends[index], f"pump_trim_{index}"),
                                range(2)))
        transfer_ends = list(pool.map(lambda index: pump_transfer(bench, trim, ends[index], f"pump_transfer_{index}"),
                                      range(2)))
        pump_f, pump_psd, bias_psd = pool.submit(pump_noise, bench, trim, lock_v).result()
    icp_ends = [(found["up"] + found["down"]) / 2 for found in at_ends]
    # the loop's gain is the transfer's slope at the loop's static error (its zero crossing)
    loops, figures, static_ends, gain_ends = span_loop(kvco_ends, transfer_ends, c2_ends, r, c1, delay, lag)
    unlagged, figures_no_lag, _, _ = span_loop(kvco_ends, transfer_ends, c2_ends, r, c1, delay)
    pulse_ends = [pump_measure.transfer_slope(*table, 0.0, PULSE_OFFSET) for table in transfer_ends]
    (bench.folder / "pump_transfer.json").write_text(json.dumps(
        {name: {"errors_s": [float(e) for e in errors], "charges_c": [float(q) for q in charges]}
         for name, (errors, charges) in zip(("unit", "low_end", "high_end"), [unit_transfer, *transfer_ends])},
        indent=1) + "\n")
    crossovers, margins, worst = figures["crossovers"], figures["margins"], figures["worst"]
    # the centre and the gain spread take C2 at the lock point
    lagging = dict(lag_fraction=lag["fraction"], lag_tau_s=lag["slow"], lag_fast_tau_s=lag["fast"])
    centre = model.Loop(kvco_lock, float(np.mean(gain_ends)), r, c1, c2, delay, RATIO, F_REF, **lagging)
    spread = [model.Loop(kvco_lock * GAIN_SPREAD[0], centre.icp_a, r, c1, c2, delay, RATIO, F_REF, **lagging),
              model.Loop(kvco_lock * GAIN_SPREAD[1], centre.icp_a, r, c1, c2 * C2_SPREAD, delay, RATIO, F_REF,
                         **lagging)]

    # NOISE
    carrier = F_REF * RATIO
    f = noise.offset_grid()
    ring_cells, ring_line = ring_phase_noise(bench, f, phases, sensitivity, bias_phases, cell_f, cell_psd, carrier)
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
    print(f"vctrl_cap_low_end_pf = {c2_ends[0] * 1e12:.4f}")
    print(f"vctrl_cap_high_end_pf = {c2_ends[1] * 1e12:.4f}")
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
    print(f"count_trim_code = {count_trim}")
    print(f"gain_count_difference = {difference}")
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
    print(f"bw_mhz = {figures['bw_hz'] / 1e6:.4f}")
    print(f"pm_deg = {figures['pm_deg']:.3f}")
    print("# closed loop G/(1 + G) of the loop that sets bw_mhz, the lag counted")
    print(f"closed_bw_mhz = {model.loop.closed_loop_figures(loops[worst].open_loop)[0] / 1e6:.4f}")
    print(f"closed_peaking_db = {model.loop.closed_loop_figures(loops[worst].open_loop)[1]:.3f}")
    for each, label in zip(unlagged, ("low", "high")):
        print(f"bw_{label}_end_no_lag_mhz = {each.crossover_hz() / 1e6:.4f}")
        print(f"pm_{label}_end_no_lag_deg = {each.phase_margin_deg():.3f}")
    print(f"pm_no_lag_deg = {figures_no_lag['pm_deg']:.3f}")
    print(f"f3db_mhz = {centre.closed_loop_3db_hz() / 1e6:.4f}")
    print(f"peaking_db = {centre.peaking_db():.3f}")
    for each, label in zip(spread, ("gain_low", "gain_high")):
        print(f"bw_{label}_mhz = {each.crossover_hz() / 1e6:.4f}")
        print(f"pm_{label}_deg = {each.phase_margin_deg():.3f}")
    print("# estimate from device noise and simulated sensitivity; reference noiseless")
    print(f"# ring noise: flicker summed over {len(cell_devices)} devices of a cell as independent sources")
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
