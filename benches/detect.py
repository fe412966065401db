import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from eisrot import measure, ngspice, spice_io, startup  # noqa: E402
from kick import TAP_LOADS, cell_includes, transient  # noqa: E402

# TIMING (ns)
RELEASE = 0.5         # the ring starts quiet from its operating point, so a short hold serves
ENABLE = 3.0          # from the kick; the latch keeps the last sample, 5 ns after the kick,
ENABLED = 2.0         # beyond the 3.1 ns that band 8 needs at ss (kick bench)
READ = 1.0            # cw is read this long after det_en falls, from the hold latch
TAPS_READ = 0.2       # taps_ok is read over the last 0.2 ns of each window
HELD = 5.5            # from the kick, as det_en falls: tap 2's buffer input is held, mirror run only
# With the tap buffer's 4.2/12.6 um second stage, the held buffer's output falls through a whole
# swing 1 to 1.8 ns after the hold at tt; a window opened 0.6 ns after the hold took that edge for
# a live tap (taps_ok high over its last 1.1 ns, sign-off run of 57c0659). The window opens once
# the held output has settled.
DEAD_ENABLE = 8.0     # from the kick: a second window after cw is read
SETTLED = 1.0         # tap 2's swing is taken over the last 1 ns of the second window
CELLS = ("rtwo_cell", "tap_buf", "kick", "dirdet")

# Each run kicks one way: the ring's own kick for the intended sense, or its dummy kick at taps 2
# and 3 fired in mirror order for the other.
RUNS = {"intended": "kick", "mirror": "kick_mirror"}
DEAD_RUN = "mirror"


def dead_tap_ring(text):
    """The bench ring with tap 2's buffer input switched from the line to the level on port held.

    An honest dead tap comes from a band-15 kick at ss and -40 C (R4-1), outside this bench's
    corners, so the mirror run makes one on its running ring: from HELD on, tap 2's buffer sees
    the fixed level instead of the line, the line runs on, and p2 stops toggling.
    """
    swaps = [
        (r"^\.subckt ring_bench (.*) kick_mirror vdd vss$",
         r".subckt ring_detect \1 kick_mirror held level vdd vss"),
        (r"^xbuf2 la16 p2 vdd vss tap_buf$",
         "xbuf2 buffer2 p2 vdd vss tap_buf\n"
         "sline2 la16 buffer2 vss held line_switch\n"
         "sheld2 level buffer2 held vss held_switch"),
        (r"^\.ends ring_bench$", ".ends ring_detect"),
    ]
    return startup.swap_lines(text, swaps)


def deck(name, source, env, vdd):
    header, netlist, folder = env
    release = RELEASE
    dead = name == DEAD_RUN
    stop = release + (DEAD_ENABLE + ENABLED if dead else ENABLE + ENABLED + READ)
    ring_file = folder / "ring_detect.sp"
    ring_file.write_text(dead_tap_ring(startup.bench_ring((ROOT / "spice" / "ring.sp").read_text())))
    fired = [(0.0, 0), (release, vdd)]
    enable = [(0.0, 0), (release + ENABLE, vdd), (release + ENABLE + ENABLED, 0)]
    if dead:
        enable += [(release + DEAD_ENABLE, vdd), (release + DEAD_ENABLE + ENABLED, 0)]
    controls = [spice_io.driven("hold", [(0.0, vdd), (release, 0)]),
                spice_io.driven("kick", fired if source == "kick" else [(0.0, 0)]),
                spice_io.driven("kick_mirror", fired if source == "kick_mirror" else [(0.0, 0)]),
                spice_io.driven("long", [(0.0, 0)]),
                spice_io.driven("det_en", enable),
                spice_io.driven("held", [(0.0, 0), (release + HELD, vdd)] if dead else [(0.0, 0)])]
    for bit in range(4):
        controls.append(spice_io.driven(f"b{bit}", [(0.0, vdd * ((8 >> bit) & 1))]))  # middle code
    data = folder / f"{name}.dat"
    vectors = "v(p0) v(p1) v(p2) v(p3) v(cw) v(det_en) v(taps_ok)"
    text = f"""* detect {name}
.include {header}
.include {netlist}
{cell_includes(netlist, CELLS)}
.include {ROOT / 'spice' / 'line.sp'}
.include {ring_file}
* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
vctrl vctrl_source 0 {vdd / 2}
rctrl vctrl_source vctrl 50
vlevel level 0 {vdd / 2}
.model line_switch sw vt={-vdd / 2:.4g} vh=0 ron=10 roff=1e12
.model held_switch sw vt={vdd / 2:.4g} vh=0 ron=10 roff=1e12
{chr(10).join(controls)}
* RING, DETECTOR AND LOADS
xring p0 p1 p2 p3 p4 p5 p6 p7 vctrl b0 b1 b2 b3 hold kick long kick_mirror held level vdd 0 ring_detect
xdetect p0 p2 p4 p1 p2 p3 det_en cw taps_ok vdd 0 dirdet
{TAP_LOADS}
ccw cw 0 5f      ; logic input
ctaps taps_ok 0 5f  ; logic input
{transient(vectors, data, stop)}"""
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path, data, release, stop


def simulate(name, source, env, vdd):
    folder = env[2]
    path, data, release, stop = deck(name, source, env, vdd)
    ngspice.run(path, folder)
    wave = spice_io.read_wrdata(data)
    keep = np.concatenate(([True], np.diff(wave["time"]) > 0))  # a breakpoint can repeat a time
    wave = {key: value[keep] for key, value in wave.items()}
    t = wave["time"] * 1e9
    taps = [wave[f"v(p{k})"] for k in range(4)]
    enabled = (release + ENABLE, release + ENABLE + ENABLED)
    sense = startup.sense(t * 1e-9, taps, vdd / 2, enabled[0] * 1e-9, enabled[1] * 1e-9)
    read = enabled[1] + READ
    cw = wave["v(cw)"][(t >= read - 0.2) & (t <= read)]
    live = wave["v(taps_ok)"][(t >= enabled[1] - TAPS_READ) & (t <= enabled[1])]
    result = {"sense": sense, "cw": cw, "live": live}
    if name == DEAD_RUN:
        window = (release + DEAD_ENABLE, release + DEAD_ENABLE + ENABLED)
        result["dead"] = wave["v(taps_ok)"][(t >= window[0]) & (t <= window[1])]
        # p2 settles from its last level for up to 1 ns after the hold; the swing is taken after that
        result["swing"] = measure.swing(t, taps[2], window[1] - SETTLED, window[1])
    with open(folder / "progress.txt", "a") as handle:
        handle.write(f"{name}: turning {sense}, cw {cw.min():.3f} to {cw.max():.3f} V, "
                     f"taps_ok {live.min():.3f} to {live.max():.3f} V\n")
    return result


def report(figure, value, samples):
    """A taps_ok reading and its range; a level between the rails is no reading."""
    if value is None:
        print(f"{figure}: held between the rails ({samples.min():.3f} to {samples.max():.3f} V), no reading")
    else:
        print(f"{figure} = {value}")
    print(f"{figure}_min_v = {samples.min():.4g}")
    print(f"{figure}_max_v = {samples.max():.4g}")


def main():
    env = ngspice.signoff_environment()
    vdd = ngspice.corner_parameter("vdd")
    (env[2] / "progress.txt").write_text("")
    with ThreadPoolExecutor(2) as pool:
        jobs = {name: pool.submit(simulate, name, source, env, vdd) for name, source in RUNS.items()}
        results = {name: job.result() for name, job in jobs.items()}

    senses = {name: result["sense"] for name, result in results.items()}
    if sorted(senses.values()) != ["ccw", "cw"]:
        raise RuntimeError(f"the runs did not turn both ways: {senses}")
    correct = 0
    for name, result in results.items():
        cw = result["cw"]
        value = startup.logic_level(cw, vdd)
        expected = 1 if result["sense"] == "cw" else 0
        correct += value == expected
        print(f"turning_cw_{name} = {expected}")
        print(f"cw_v_{name} = {np.mean(cw):.4g}")
        if value is None:
            print(f"{name}: cw held between the rails ({cw.min():.3f} to {cw.max():.3f} V), no reading")
    print(f"senses_read = {correct}")

    # taps_ok: 1 on the running ring in both runs, 0 once tap 2 is held
    dead = results[DEAD_RUN]
    if dead["swing"] > vdd / 2:
        raise RuntimeError(f"tap 2 still swings {dead['swing']:.3f} V with its buffer input held")
    print(f"dead_tap_swing_v = {dead['swing']:.4g}")
    taps_read = 0
    for name, result in results.items():
        value = startup.logic_level(result["live"], vdd)
        report("taps_ok_" + name, value, result["live"])
        taps_read += name == "intended" and value == 1
    value = startup.logic_level(dead["dead"], vdd)
    report("taps_ok_dead", value, dead["dead"])
    taps_read += value == 0
    print(f"taps_read = {taps_read}")


if __name__ == "__main__":
    main()
