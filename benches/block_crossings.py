import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from eisrot import ngspice, spice_io  # noqa: E402

OUT = ROOT / "build" / "crossings"
CONFIG = "signoff/eisrot.toml"

# block: bench, command for a hand run (None for a deck), settings
BLOCKS = {
    "divider": ("divider", "python3 benches/divider.py", {}),
    "pfd": ("pfd", None, {}),
    "dirdet": ("dirdet", None, {}),
    "pump": ("pump_match", "python3 benches/pump_match.py", {"EISROT_MATCH_BIAS": "1"}),
    "osc": ("osc", "python3 benches/osc.py", {}),
    "detect": ("detect", "python3 benches/detect.py", {}),
    "sampler": ("sampler_match", None, {}),
}

# The slow process cold and the fast one hot at the low supply, through signoff.
CROSSINGS = {
    "ss_cold": ("ss", {"temp": "-40"}),
    "ff_hot": ("ff", {"temp": "125", "vdd": "1.14"}),
}

# Passives against the transistors at the corner's own supply and temperature, the line's metal
# with the passives. signoff's --at sets vdd, temp and parameters but not res, cap or hbt, so these
# rerun a crossing's folder by hand with its header rewritten.
PASSIVES = {
    "ss_bcs": ("ss_cold", "bcs", 125, 1.14, (0.917, 0.95)),
    "ff_wcs": ("ff_hot", "wcs", -40, 1.26, (1.1, 1.05)),
}

# figures put in the table, each with the row it is read against
TABLE = {
    "divider": ["div_fmax_ghz", "div_delay_ps", "release_offset_ps", "release_offset_min_ps",
                "release_offset_max_ps"],
    "pfd": ["win_correct", "up_width_ps", "dn_width_ps", "reset_width_ps"],
    "dirdet": ["senses_unit", "taps_unit", "cw_ripple_mv", "taps_rise_ns", "taps_stop_ns"],
    "pump": ["match_up_ma", "match_down_ma", "match_pct", "bias_fast_iref_ua", "bias_fast_half_us",
             "bias_fast_settle_us", "bias_fast_supply_off_ua"],
    "osc": ["f_min_ghz", "f_max_ghz", "overlap_min_mhz", "lock_band", "vctrl_4ghz_v", "kvco_mhz_per_v",
            "gain_spread_pct", "fine_min_mhz"],
    "detect": ["senses_read", "taps_read", "cw_v_intended", "cw_v_mirror"],
    "sampler": ["sampler_rise_after_ps", "sampler_rise_before_ps", "sampler_fall_after_ps",
                "sampler_fall_before_ps", "sampler_least_ps"],
}


def rewrite(text, passives, temp, vdd, metal):
    """A run's header with the passives' corner, the metal, temperature and supply replaced."""
    # a deck's run.sp sets vdd again after the deck, so that line may come twice
    changes = [(rf"^(\.lib \S+/cornerRES\.lib) res_\w+$", rf"\1 res_{passives}", (1,)),
               (rf"^(\.lib \S+/cornerCAP\.lib) cap_\w+$", rf"\1 cap_{passives}", (1,)),
               (rf"^(\.lib \S+/cornerHBT\.lib) hbt_\w+$", rf"\1 hbt_{passives}", (1,)),
               (r"^\.temp \S+$", f".temp {temp:g}", (1,)),
               (r"^\.param vdd=\S+$", f".param vdd={vdd:g}", (1, 2)),
               (r"^\.param metal_r=\S+$", f".param metal_r={metal[0]:g}", (1, 2)),
               (r"^\.param metal_c=\S+$", f".param metal_c={metal[1]:g}", (1, 2))]
    for pattern, replacement, counts in changes:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count not in counts:
            raise ValueError(f"header: {count} lines match {pattern!r}, need {' or '.join(map(str, counts))}")
    return f"* passives {passives}, {temp:g} C, {vdd:g} V, rewritten by hand\n" + text


def run_folder(name, bench):
    folders = [path for path in (OUT / name / "spec" / bench).iterdir() if path.is_dir()]
    if len(folders) != 1:
        raise RuntimeError(f"{name}: {len(folders)} run folders under spec/{bench}, need one")
    return folders[0]


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def through_signoff(block, crossing):
    bench, _, settings = BLOCKS[block]
    corner, at = CROSSINGS[crossing]
    name = f"{block}_{crossing}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(OUT / name), "-j", "1"]
    for key, value in at.items():
        command += ["--at", f"{key}={value}"]
    before = children_cpu()
    with open(OUT / f"{name}.out", "w") as stream:
        result = subprocess.run(command, env={**os.environ, **settings}, stdout=stream, stderr=subprocess.STDOUT)
    (OUT / name / "cpu_s.txt").write_text(f"{children_cpu() - before:.1f}\n")
    if result.returncode != 0:
        raise RuntimeError(f"{name}: signoff sim exited {result.returncode}, see {name}.out")


def by_hand(block, crossing):
    bench, command, settings = BLOCKS[block]
    base, passives, temp, vdd, metal = PASSIVES[crossing]
    source = run_folder(f"{block}_{base}", bench)
    target = OUT / f"{block}_{crossing}" / "spec" / bench / "hand"
    if target.parent.parent.parent.exists():
        shutil.rmtree(target.parent.parent.parent)
    target.mkdir(parents=True)
    shutil.copy(source / "cells.spice", target)
    # signoff writes the kit's .spiceinit (OSDI models) into the spice folder of its output
    home = str(OUT / f"{block}_{base}" / "spice")
    before = children_cpu()
    if command is None:
        (target / "run.sp").write_text(rewrite((source / "run.sp").read_text(), passives, temp, vdd, metal))
        os.environ["HOME"] = home
        ngspice.run(target / "run.sp", target)
    else:
        (target / "header.spice").write_text(rewrite((source / "header.spice").read_text(), passives, temp, vdd, metal))
        corner = CROSSINGS[base][0]
        environment = {**os.environ, **settings, "HOME": home, "PYTHONPATH": ".",
                       "SIGNOFF_HEADER": str(target / "header.spice"),
                       "SIGNOFF_NETLIST": str(target / "cells.spice"), "SIGNOFF_DIR": str(target),
                       "SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": corner,
                       "SIGNOFF_VDD": f"{vdd:g}", "SIGNOFF_TEMP": f"{temp:g}",
                       "SIGNOFF_METAL_R": f"{metal[0]:g}", "SIGNOFF_METAL_C": f"{metal[1]:g}"}
        with open(target / "command.log", "w") as stream:
            result = subprocess.run(command.split(), env=environment, stdout=stream, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise RuntimeError(f"{block}_{crossing}: {command} exited {result.returncode}, see {target}/command.log")
    (OUT / f"{block}_{crossing}" / "cpu_s.txt").write_text(f"{children_cpu() - before:.1f}\n")


def figures(block, crossing):
    """Figures of one run, from its log; None where the run is missing."""
    bench, command, _ = BLOCKS[block]
    try:
        folder = run_folder(f"{block}_{crossing}", bench)
    except (FileNotFoundError, RuntimeError):
        return None
    log = folder / ("run.log" if command is None else "command.log")
    if not log.exists():
        return None
    values = spice_io.read_figures(log.read_text(errors="replace"))
    # a deck's post script prints its figures into its own log; a hand run does not run it
    post = folder / "post.log"
    if post.exists():
        values.update(spice_io.read_figures(post.read_text(errors="replace")))
    cpu = OUT / f"{block}_{crossing}" / "cpu_s.txt"
    if cpu.exists():
        values["cpu_s"] = float(cpu.read_text())
    return values


def table():
    for block, names in TABLE.items():
        print(f"== {block}")
        for crossing in list(CROSSINGS) + list(PASSIVES):
            values = figures(block, crossing)
            if values is None:
                print(f"{crossing}: not run")
                continue
            shown = [f"{name} {values[name]:.4g}" if name in values else f"{name} missing"
                     for name in names + ["cpu_s"]]
            print(f"{crossing}: " + ", ".join(shown))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("block", nargs="?", choices=sorted(BLOCKS))
    parser.add_argument("crossing", nargs="?", choices=list(CROSSINGS) + list(PASSIVES))
    parser.add_argument("--table", action="store_true")
    arguments = parser.parse_args()
    if arguments.table:
        table()
        return
    if not (arguments.block and arguments.crossing):
        parser.error("need a block and a crossing, or --table")
    OUT.mkdir(parents=True, exist_ok=True)
    if arguments.crossing in CROSSINGS:
        through_signoff(arguments.block, arguments.crossing)
    else:
        by_hand(arguments.block, arguments.crossing)


if __name__ == "__main__":
    main()
