import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from eisrot import ngspice, spice_io, startup  # noqa: E402
from kick import cell_includes, driven, transient  # noqa: E402

# TIMING (ns)
RELEASE = 0.5         # the ring starts quiet from its operating point, so a short hold serves
ENABLE = 3.0          # from the kick; the latch keeps the last sample, 5 ns after the kick,
ENABLED = 2.0         # beyond the 3.1 ns that band 8 needs at ss (kick bench)
READ = 1.0            # cw is read this long after det_en falls, from the hold latch
CELLS = ("rtwo_cell", "tap_buf", "kick", "dirdet")

# Each run kicks one way: the ring's own kick for the intended sense, or its dummy kick at taps 2
# and 3 fired in mirror order for the other.
RUNS = {"intended": "kick", "mirror": "kick_mirror"}


def deck(name, source, env, vdd):
    header, netlist, folder = env
    release = RELEASE
    stop = release + ENABLE + ENABLED + READ
    ring_file = folder / "ring_bench.sp"
    ring_file.write_text(startup.bench_ring((ROOT / "spice" / "ring.sp").read_text()))
    fired = [(0.0, 0), (release, vdd)]
    controls = [driven("hold", [(0.0, vdd), (release, 0)]),
                driven("kick", fired if source == "kick" else [(0.0, 0)]),
                driven("kick_mirror", fired if source == "kick_mirror" else [(0.0, 0)]),
                driven("long", [(0.0, 0)]),
                driven("det_en", [(0.0, 0), (release + ENABLE, vdd), (release + ENABLE + ENABLED, 0)])]
    for bit in range(4):
        controls.append(driven(f"b{bit}", [(0.0, vdd * ((8 >> bit) & 1))]))  # middle code
    data = folder / f"{name}.dat"
    vectors = "v(p0) v(p1) v(p2) v(p3) v(cw) v(det_en)"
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
{chr(10).join(controls)}
* RING, DETECTOR AND LOADS
xring p0 p1 p2 p3 p4 p5 p6 p7 vctrl b0 b1 b2 b3 hold kick long kick_mirror vdd 0 ring_bench
xdetect p0 p2 det_en cw vdd 0 dirdet
cload0 p0 0 10f  ; divider input
cload2 p2 0 10f  ; spine buffer input
cload1 p1 0 10f  ; spine buffer input
cload3 p3 0 10f  ; spine buffer input
cload4 p4 0 10f  ; spine buffer input
cload5 p5 0 10f  ; spine buffer input
cload6 p6 0 10f  ; spine buffer input
cload7 p7 0 10f  ; spine buffer input
ccw cw 0 5f      ; logic input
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
    t = wave["time"]
    taps = [wave[f"v(p{k})"] for k in range(4)]
    enabled = ((release + ENABLE) * 1e-9, (release + ENABLE + ENABLED) * 1e-9)
    sense = startup.sense(t, taps, vdd / 2, *enabled)
    read = t >= stop * 1e-9 - 0.2e-9
    cw = wave["v(cw)"][read]
    with open(folder / "progress.txt", "a") as handle:
        handle.write(f"{name}: turning {sense}, cw {cw.min():.3f} to {cw.max():.3f} V\n")
    return sense, cw


def main():
    env = ngspice.signoff_environment()
    vdd = ngspice.corner_parameter("vdd")
    (env[2] / "progress.txt").write_text("")
    with ThreadPoolExecutor(2) as pool:
        jobs = {name: pool.submit(simulate, name, source, env, vdd) for name, source in RUNS.items()}
        results = {name: job.result() for name, job in jobs.items()}

    senses = {name: result[0] for name, result in results.items()}
    if sorted(senses.values()) != ["ccw", "cw"]:
        raise RuntimeError(f"the runs did not turn both ways: {senses}")
    correct = 0
    for name, (sense, cw) in results.items():
        value = startup.logic_level(cw, vdd)
        expected = 1 if sense == "cw" else 0
        correct += value == expected
        print(f"turning_cw_{name} = {expected}")
        print(f"cw_v_{name} = {np.mean(cw):.4g}")
        if value is None:
            print(f"{name}: cw held between the rails ({cw.min():.3f} to {cw.max():.3f} V), no reading")
    print(f"senses_read = {correct}")


if __name__ == "__main__":
    main()
