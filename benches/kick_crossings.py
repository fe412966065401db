"""Runs of the kick bench outside CI (doc/crossings.rst): python3 benches/kick_crossings.py NAME ..."""
import os
import subprocess
import sys
from pathlib import Path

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
    # one quiet state a sample, two samples at once; a failed first kick gets the long retry
    "ss_cold_mismatch": (COLD_SLOW + ["--samples", "20", "-j", "2"],
                         {"EISROT_KICK_STATES": "random1", "EISROT_KICK_RETRY": "1"}),
}


def main(names):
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
