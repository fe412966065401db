import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from eisrot import measure, ngspice, spice_io, startup  # noqa: E402

# TIMING (ns)
HOLD = 8.0            # one reference cycle
RUN_UP = 3.0          # a seeded wave turns the wrong way this long before the hold
AFTER_KICK = 13.0     # the 10 ns limit and ten settled periods
KICK_HIGH = 8.0       # the logic holds kick for one reference cycle
EDGE = 0.1
STEP_AFTER = 10.0     # a running ring changes band this long after the kick
STEP = 5e-12
# The default truncation: with 30, the reverse-running state on the extracted cell at ff stopped at
# 1.05 ns (time step too small at hold); with 7 it runs in the same 95 s.
TRTOL = 7

CELLS = ("rtwo_cell", "tap_buf", "kick", "dirdet")
LINE_Z_OHM = 11.7     # one conductor: its 2.924 nH over both laps times 4 GHz

# SEEDED STATES
# Every kick fires in the middle band, as the logic does (R4-1, R5-4).
MIDDLE_BAND = 8
STATES = {
    "tt": [("reverse", 4), ("random1", 1), ("random2", 2)],
    "ss": [("reverse", 4), ("random1", 1), ("random2", 2)],
    "ff": [("reverse", 4), ("random1", 1), ("mode3", 3)],
}

# RUNS OUTSIDE CI (doc/crossings.rst); unset, the bench is the CI run.
# EISROT_KICK_BAND: kick in this band; EISROT_KICK_STATES: these states only, with commas;
# EISROT_KICK_STEP: step the running ring into this band STEP_AFTER ns after the kick;
# EISROT_KICK_RETRY=1: hold a state that failed and kick it again with the long kick;
# EISROT_KICK_LONG=1: the first kick is the long one.
SETTINGS = ("EISROT_KICK_BAND", "EISROT_KICK_STATES", "EISROT_KICK_STEP", "EISROT_KICK_RETRY",
            "EISROT_KICK_LONG")


# Each phase feeds one spine buffer (17.1 fF switched, spine bench at tt, 5f9ffd4); p0 also feeds
# the divider. The detector is in the deck itself.
TAP_LOADS = "\n".join(["cload0 p0 0 27.1f  ; spine buffer and divider inputs"]
                      + [f"cload{k} p{k} 0 17.1f  ; spine buffer input" for k in range(1, 8)])


def cell_includes(netlist, cells=CELLS):
    """Leaf cells that signoff did not hand over come from their schematics."""
    text = netlist.read_text().lower()
    return "\n".join(f".include {ROOT / 'spice' / (cell + '.sp')}" for cell in cells
                     if f".subckt {cell} " not in text)


def transient(vectors, data, stop, initial=False, step=STEP, trtol=TRTOL):
    """Fixed-step transient (stop in ns) that writes the vectors to data."""
    start = " uic" if initial else ""
    return f"""\
.option method=trap klu trtol={trtol}
.save {vectors}
.tran {step * 1e12:g}p {stop:.6g}n 0 {step * 1e12:g}p{start}
.control
set num_threads=1
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata {data} {vectors}
.endc
.end
"""


def travelling_state(vdd, seed, fronts):
    """A wave turning the wrong way on the line: node voltages and inductor currents for uic.

    Position n of 64 runs a0 to a31, then b0 to b31 past the crossover. The given number of
    periods fits the loop at a phase drawn from the seed, and a wave travelling towards lower n
    carries current against the section direction.
    """
    rng = np.random.default_rng(seed)
    offset = rng.uniform(0.0, 1.0)
    position = np.arange(64)
    node = np.where(((fronts * position / 64 + offset) % 1.0) < 0.5, vdd, 0.0)
    middle = np.where(((fronts * (position + 0.5) / 64 + offset) % 1.0) < 0.5, vdd, 0.0)
    current = -(middle - vdd / 2) / LINE_Z_OHM
    return node, current


def random_state(vdd, seed):
    """Line node voltages drawn from a fixed seed, no current."""
    rng = np.random.default_rng(seed)
    return rng.uniform(0.0, vdd, 64), None


def line_text(currents):
    """The line netlist, with each section inductor's initial current where given."""
    text = (ROOT / "spice" / "line.sp").read_text()
    if currents is None:
        return text
    lines, found = [], 0
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0][:2] in ("la", "lb") and fields[3] == "{lsection}":
            conductor, section = fields[0][1], int(fields[0][2:])
            current = currents[section + (32 if conductor == "b" else 0)]
            line = f"{line} ic={current:.6g}"
            found += 1
        lines.append(line)
    if found != 64:
        raise RuntimeError(f"line netlist: {found} section inductors found, expected 64")
    return "\n".join(lines) + "\n"


def deck(name, state, band, seed, env, vdd, step_band=None, long=False):
    header, netlist, folder = env
    if state == "reverse":
        release = RUN_UP + HOLD
        hold = [(0.0, 0), (RUN_UP, vdd), (release, 0)]
        nodes, currents = travelling_state(vdd, seed, 1)
    elif state == "mode3":
        release = HOLD
        hold = [(0.0, vdd), (release, 0)]
        nodes, currents = travelling_state(vdd, seed, 3)
    else:
        release = HOLD
        hold = [(0.0, vdd), (release, 0)]
        nodes, currents = random_state(vdd, seed)
    stop = release + AFTER_KICK
    kick = [(0.0, 0), (release, vdd), (release + KICK_HIGH, 0)]
    step = None
    if step_band is not None:
        step = release + STEP_AFTER
        stop = step + AFTER_KICK

    line_file = folder / f"{name}_line.sp"
    line_file.write_text(line_text(currents))
    waves = {"hold": hold, "kick": kick, "long": [(0.0, vdd if long else 0)], "det_en": [(0.0, 0)]}
    for bit in range(4):
        waves[f"b{bit}"] = [(0.0, vdd * ((band >> bit) & 1))]
        if step is not None:
            waves[f"b{bit}"].append((step, vdd * ((step_band >> bit) & 1)))
    controls = [spice_io.driven(control, points, EDGE) for control, points in waves.items()]
    # Without the supply, vctrl and the controls at their levels, uic starts the varactors
    # from 0 V and the time step collapses at ff.
    start = {"vdd": vdd, "vctrl": vdd / 2}
    start.update({control: points[0][1] for control, points in waves.items()})
    line_nodes = [f"xring.l{conductor}{k}" for conductor in "ab" for k in range(32)]
    start.update(zip(line_nodes, nodes))
    initial = "\n".join(f".ic v({node})={value:.6g}" for node, value in start.items())
    data = folder / f"{name}.dat"
    vectors = " ".join([f"v(p{k})" for k in range(8)] + [f"v({node})" for node in TAP_NODES])
    text = f"""* kick {name}
.include {header}
.include {netlist}
{cell_includes(netlist)}
.include {line_file}
.include {ROOT / 'spice' / 'ring.sp'}
* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
vctrl vctrl_source 0 {vdd / 2}
rctrl vctrl_source vctrl 50
{chr(10).join(controls)}
* RING AND LOADS
xring p0 p1 p2 p3 p4 p5 p6 p7 vctrl b0 b1 b2 b3 hold kick long vdd 0 ring
xdetect p0 p2 p4 p1 p2 p3 det_en cw taps_ok vdd 0 dirdet
ccw cw 0 5f      ; logic input
ctaps taps_ok 0 5f  ; logic input
{TAP_LOADS}
{initial}
{transient(vectors, data, stop, initial=True)}"""
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path, data, release, step, stop


TAP_NODES = [f"xring.l{conductor}{section}" for conductor in "ab" for section in (0, 8, 16, 24)]


def simulate(name, state, band, seed, env, vdd, step_band=None, long=False):
    folder = env[2]
    path, data, release, step, stop = deck(name, state, band, seed, env, vdd, step_band, long)
    started = time.time()
    log = ngspice.run(path, folder)
    wave = spice_io.read_wrdata(data)
    keep = np.concatenate(([True], np.diff(wave["time"]) > 0))  # a breakpoint can repeat a time
    wave = {key: value[keep] for key, value in wave.items()}
    t = wave["time"]
    taps = [wave[f"v(p{k})"] for k in range(4)]
    line = wave["v(xring.la0)"] - wave["v(xring.lb0)"]
    level = vdd / 2
    kick = release * 1e-9

    result = {"band": band, "seeded": True}
    if state == "reverse":
        # a state that was not made counts as a failed start, never as a pass
        result["before"] = startup.sense(t, taps, level, (RUN_UP - 2.0) * 1e-9, RUN_UP * 1e-9)
        result["seeded"] = result["before"] == "ccw"
        result["running_swing_mv"] = np.ptp(line[(t >= (RUN_UP - 1.0) * 1e-9) & (t <= RUN_UP * 1e-9)]) * 1e3
    held = (t >= kick - 1e-9) & (t <= kick)
    result["held_swing_mv"] = np.max(np.abs(line[held])) * 1e3
    last = (stop * 1e-9 - 2.5e-9, stop * 1e-9)
    result["sense"] = startup.sense(t, taps, level, *last)
    # with a band step, the kick's rotation is judged before the step
    before = t < step * 1e-9 if step is not None else t <= t[-1]
    rotate = startup.rotation_time(t[before], [tap[before] for tap in taps], level, kick,
                                   swing=line[before])
    result["rotate"] = rotate
    # every tap after the kick: buffer outputs p0 to p7, then their line nodes
    outputs = [wave[f"v(p{k})"] for k in range(8)]
    result["output_swing_mv"] = startup.tap_swings(t, outputs, *last) * 1e3
    result["line_swing_mv"] = startup.tap_swings(t, [wave[f"v({node})"] for node in TAP_NODES], *last) * 1e3
    result["alive"] = int(np.count_nonzero(result["output_swing_mv"] >= 0.8 * vdd * 1e3))
    try:
        result["lags"] = startup.tap_lags(t, taps, level, *last)
    except ValueError:
        result["lags"] = None
    if step is not None:
        result["step_band"] = step_band
        result["before_step"] = startup.sense(t, taps, level, (step - 2.5) * 1e-9, step * 1e-9)
        result["rotate_after_step"] = startup.rotation_time(t, taps, level, step * 1e-9, swing=line)
    end = t >= stop * 1e-9 - 2.5e-9
    edges = measure.crossings(t[end], taps[0][end], level, "rise")
    result["frequency_ghz"] = 1e-9 / np.mean(np.diff(edges)) if edges.size >= 2 else None
    cpu = [entry.strip() for entry in log.splitlines() if "Total analysis time" in entry]
    with open(folder / "progress.txt", "a") as handle:
        handle.write(f"{name}: {time.time() - started:.0f} s wall, sense {result['sense']}, "
                     f"rotate {rotate}; {'; '.join(cpu)}\n")
    return result


def settings():
    """Band, states, step band and retry of a run outside CI; the CI run when none is set."""
    unknown = [name for name in os.environ if name.startswith("EISROT_KICK_") and name not in SETTINGS]
    if unknown:
        raise RuntimeError(f"unknown setting {', '.join(unknown)}; known: {', '.join(SETTINGS)}")
    band = int(os.environ.get("EISROT_KICK_BAND", MIDDLE_BAND))
    step = os.environ.get("EISROT_KICK_STEP")
    step = None if step is None else int(step)
    for value in (band, step):
        if value is not None and not 0 <= value <= 15:
            raise RuntimeError(f"band {value} outside 0 to 15")
    names = os.environ.get("EISROT_KICK_STATES")
    names = None if names is None else [name.strip() for name in names.split(",")]
    flags = []
    for name in ("EISROT_KICK_RETRY", "EISROT_KICK_LONG"):
        value = os.environ.get(name, "0")
        if value not in ("0", "1"):
            raise RuntimeError(f"{name}={value!r}: expected 0 or 1")
        flags.append(value == "1")
    return band, names, step, *flags


def intended(result):
    return (result["seeded"] and result["rotate"] is not None and result["sense"] == "cw"
            and result["alive"] == 8)


def print_taps(label, result):
    for k in range(8):
        print(f"output_swing_mv_{label}_p{k} = {result['output_swing_mv'][k]:.4g}")
        print(f"line_swing_mv_{label}_p{k} = {result['line_swing_mv'][k]:.4g}")
    print(f"taps_alive_{label} = {result['alive']}")
    if result["lags"] is not None:
        for k, lag in zip((1, 2, 3), result["lags"]):
            if np.isfinite(lag):
                print(f"lag_deg_{label}_p{k} = {lag:.4g}")
            else:
                print(f"{label}: tap {k} has too few edges for a lag")
    else:
        print(f"{label}: tap 0 has too few edges for lags")


def main():
    env = ngspice.signoff_environment()
    vdd = ngspice.corner_parameter("vdd")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    process = os.environ.get("SIGNOFF_PROCESS", corner)
    if process not in STATES:
        raise RuntimeError(f"no seeded states for process {process!r}")
    band, names, step_band, retry, long = settings()
    states = STATES[process]
    if names is not None:
        missing = [name for name in names if name not in dict(states)]
        if missing:
            raise RuntimeError(f"no seeded state {', '.join(missing)} at {process}")
        states = [(name, seed) for name, seed in states if name in names]
    (env[2] / "progress.txt").write_text("")

    def state_of(name):
        return name if name in ("reverse", "mode3") else "random"

    with ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(simulate, name, state_of(name), band, seed, env, vdd, step_band, long)
                for name, seed in states]
        results = {name: job.result() for (name, _), job in zip(states, jobs)}
    retries = {}
    if retry:
        # The logic holds the ring one reference cycle and kicks it long; the hold quenches the
        # failed ring (R3-3), so the retry starts from the seeded state held as the first kick did.
        failed = [(name, seed) for name, seed in states if not intended(results[name])]
        with ThreadPoolExecutor(2) as pool:
            jobs = [pool.submit(simulate, f"{name}_retry", state_of(name), band, seed, env, vdd,
                                None, True) for name, seed in failed]
            retries = {name: job.result() for (name, _), job in zip(failed, jobs)}

    correct = 0
    for name, result in results.items():
        if not result["seeded"]:
            print(f"{name}: the seeded wave turned {result['before']} before the hold, not the wrong way")
        correct += intended(result)
        print(f"intended_{name} = {int(intended(result))}")
        print(f"band_{name} = {result['band']}")
        print_taps(name, result)
        if "step_band" in result:
            print(f"step_band_{name} = {result['step_band']}")
            print(f"{name}: turning {result['before_step']} before the step, {result['sense']} at the end")
            if result["rotate_after_step"] is not None:
                print(f"rotate_after_step_ns_{name} = {result['rotate_after_step'] * 1e9:.4g}")
            else:
                print(f"{name}: no steady rotation in the intended sense within {AFTER_KICK:g} ns of the step")
        print(f"held_swing_mv_{name} = {result['held_swing_mv']:.4g}")
        if result["frequency_ghz"] is not None:
            print(f"frequency_ghz_{name} = {result['frequency_ghz']:.5g}")
        else:
            print(f"{name}: tap 0 has under two rising edges at the end, no frequency")
        if "running_swing_mv" in result:
            print(f"running_swing_mv_{name} = {result['running_swing_mv']:.4g}")
        if result["rotate"] is not None:
            print(f"rotate_ns_{name} = {result['rotate'] * 1e9:.4g}")
        else:
            print(f"{name}: no steady rotation in the intended sense within {AFTER_KICK:g} ns "
                  f"of the kick (ends turning {result['sense']})")
    for name, result in retries.items():
        print(f"retry_intended_{name} = {int(intended(result))}")
        print_taps(f"{name}_retry", result)
        if result["rotate"] is not None:
            print(f"retry_rotate_ns_{name} = {result['rotate'] * 1e9:.4g}")
        else:
            print(f"{name}: the retry ends turning {result['sense']}, not steadily in the intended sense")
    print(f"correct_starts = {correct}")
    worst = startup.worst_rotation([result["rotate"] for result in results.values()])
    if worst is not None:
        print(f"rotate_ns = {worst * 1e9:.4g}")
    else:
        print("rotate_ns is not printed: a state never rotated steadily in the intended sense")


if __name__ == "__main__":
    main()
