import argparse
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from eisrot import spice_io

HERE = Path(__file__).resolve().parent


def read_bands(path):
    """Band rows of the oscillator bench's table: code, f at 0.3 V, f at vdd - 0.3 V."""
    rows = []
    for line in Path(path).read_text().splitlines()[1:]:
        if line.startswith("vctrl_v"):
            break
        rows.append([float(field) for field in line.split()[:3]])
    if not rows:
        raise ValueError(f"{path}: no band rows")
    return np.array(rows)


def tuning(table, corner, out):
    bands = read_bands(table)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=90)
    for code, low, high in bands:
        axes.plot([code, code], [low, high], color="tab:blue", linewidth=4)
    axes.axhspan(3.9, 4.1, color="tab:orange", alpha=0.2, label="3.9 to 4.1 GHz")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency, GHz")
    axes.set_title(f"Bands over vctrl 0.3 V to vdd - 0.3 V, {corner}, schematic", fontsize=9)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def lock(folder, out):
    wave = spice_io.read_wrdata(Path(folder) / "lock.txt")
    errors = np.loadtxt(Path(folder) / "phase_error.txt")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=90, sharex=False)
    top.plot(np.arange(errors.size), errors, marker=".")
    top.axhspan(-50, 50, color="tab:green", alpha=0.15, label="+-50 ps")
    top.set_ylabel("phase error, ps")
    top.set_xlabel("reference cycle after the loop closes")
    top.legend(fontsize=8)
    top.set_title("Whole loop in transistors, tt, schematic", fontsize=9)
    bottom.plot(wave["time"] * 1e9, wave["v(vctrl)"], linewidth=0.6)
    bottom.set_xlabel("time, ns")
    bottom.set_ylabel("vctrl, V")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--osc-table", help="osc_table.txt of an osc run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--lock-run", help="run folder of a lock run")
    args = parser.parse_args()
    if args.osc_table:
        tuning(args.osc_table, args.corner, HERE / "tuning.png")
    if args.lock_run:
        lock(args.lock_run, HERE / "lock.png")


if __name__ == "__main__":
    main()
