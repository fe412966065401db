"""Runs of the kick bench outside CI (doc/crossings.rst).

python3 benches/kick_crossings.py NAME ... runs them; with --table first, it tabulates their folders.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path.cwd()))

from eisrot import spice_io  # noqa: E402

COLD_SLOW = ["--corner", "ss", "--at", "temp=-40"]
HOT_FAST_LOW = ["--corner", "ff", "--at", "temp=125", "--at", "vdd=1.14"]

# name: signoff sim options, the bench's settings
RUNS = {
    "ss_cold_band0": (COLD_SLOW, {"EISROT_KICK_BAND": "0"}),
    "ss_cold_band8": (COLD_SLOW, {}),
    "ss_cold_band15": (COLD_SLOW, {"EISROT_KICK_BAND": "15"}),
    "ff_hot_band0": (HOT_FAST_LOW, {"EISROT_KICK_BAND": "0"}),
    "ff_hot_band8": (HOT_FAST_LOW, {}),
    "ff_hot_band15": (HOT_FAST_LOW, {"EISROT_KICK_BAND": "15"}),
    "ss_cold_step15": (COLD_SLOW, {"EISROT_KICK_STATES": "random1,random2", "EISROT_KICK_STEP": "15"}),
    "ss_cold_long8": (COLD_SLOW, {"EISROT_KICK_STATES": "random1", "EISROT_KICK_LONG": "1"}),
    "ss_cold_long15": (COLD_SLOW, {"EISROT_KICK_STATES": "random1", "EISROT_KICK_LONG": "1",
                                   "EISROT_KICK_BAND": "15"}),
    # one quiet state a sample, two samples at once; a failed first kick gets the long retry
    "ss_cold_mismatch": (COLD_SLOW + ["--samples", "20", "-j", "2"],
                         {"EISROT_KICK_STATES": "random1", "EISROT_KICK_RETRY": "1"}),
}


def cpu_seconds(folder):
    """ngspice analysis time of each deck in a run folder."""
    text = (folder / "progress.txt").read_text()
    return {name: float(seconds) for name, seconds in
            re.findall(r"^(\w+): .*Total analysis time \(seconds\) = ([\d.]+)", text, re.MULTILINE)}


def table(name):
    """One line for each state of each run in a run's folder: the kick and, where run, the retry."""
    runs = sorted((Path("build/crossings") / name / "spec" / "kick").iterdir(),
                  key=lambda folder: [int(part) if part.isdigit() else part
                                      for part in re.split(r"(\d+)$", folder.name)])
    if not runs:
        raise RuntimeError(f"{name}: no run folders")
    for folder in runs:
        figures = spice_io.read_figures((folder / "command.log").read_text())
        cpu = cpu_seconds(folder)
        states = [key[len("intended_"):] for key in figures if key.startswith("intended_")]
        if not states:
            raise RuntimeError(f"{folder}: no state was judged")
        for state in states:
            for label, prefix in ((state, ""), (f"{state}_retry", "retry_")):
                if f"{prefix}intended_{state}" not in figures:
                    continue
                output = [figures.get(f"output_swing_mv_{label}_p{k}") for k in range(8)]
                line = [figures.get(f"line_swing_mv_{label}_p{k}") for k in range(8)]
                lags = [figures.get(f"lag_deg_{label}_p{k}") for k in (1, 2, 3)]
                rotate = figures.get(f"{prefix}rotate_ns_{state}")
                words = [folder.name, label, f"intended {figures[f'{prefix}intended_{state}']:.0f}",
                         f"alive {figures[f'taps_alive_{label}']:.0f}",
                         "rotate " + ("none" if rotate is None else f"{rotate:.3g} ns"),
                         "outputs " + " ".join("-" if value is None else f"{value:.0f}" for value in output),
                         "line " + " ".join("-" if value is None else f"{value:.0f}" for value in line),
                         "lags " + " ".join("-" if value is None else f"{value:.1f}" for value in lags),
                         f"cpu {cpu.get(label, float('nan')):.0f} s"]
                if not prefix and f"frequency_ghz_{state}" in figures:
                    words.append(f"{figures[f'frequency_ghz_{state}']:.4f} GHz")
                if not prefix and f"rotate_after_step_ns_{state}" in figures:
                    words.append(f"after step {figures[f'rotate_after_step_ns_{state}']:.3g} ns")
                print(" | ".join(words))


def main(names):
    if names[:1] == ["--table"]:
        for name in names[1:]:
            table(name)
        return 0
    unknown = [name for name in names if name not in RUNS]
    if not names or unknown:
        sys.exit(f"runs: {', '.join(RUNS)}" + (f"; unknown: {', '.join(unknown)}" if unknown else ""))
    failed = 0
    for name in names:
        options, settings = RUNS[name]
        folder = Path("build/crossings") / name
        command = ["signoff", "sim", "signoff/eisrot.toml", "kick", *options, "--out", str(folder)]
        if "-j" not in options:
            command += ["-j", "1"]  # the bench runs two decks itself
        print(" ".join([*(f"{key}={value}" for key, value in settings.items()), *command]), flush=True)
        folder.parent.mkdir(parents=True, exist_ok=True)
        with open(folder.parent / f"{name}.log", "w") as log:
            result = subprocess.run(command, env=os.environ | settings, stdout=log, stderr=subprocess.STDOUT)
        print(f"{name}: exit {result.returncode}, see {folder.parent / (name + '.log')}", flush=True)
        failed += result.returncode != 0
    return failed


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
