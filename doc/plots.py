import argparse
import csv
import re
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from eisrot import noise, spice_io

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
CORNERS = ("tt", "ss", "ff")
CARRIER_HZ = 4.0e9
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
BEGIN_MARK = ".. results begin"
END_MARK = ".. results end"

# other figures: label, bench, printed name, unit
FIGURES = [
    ("Band holding 4.0 GHz nearest mid-window", "osc", "lock_band", ""),
    ("Kvco in that band, secant over mid-supply +-0.15 V", "osc", "kvco_mhz_per_v", "MHz/V"),
    ("Ring with its tap buffers, power", "osc", "ring_power_mw", "mW"),
    ("Trim code after calibration", "model", "trim_code", ""),
    ("Jitter 10 kHz to 40 MHz, estimate", "model", "jitter_ps", "ps rms"),
    ("of which pump", "model", "jitter_pump_ps", "ps rms"),
    ("of which bias", "model", "jitter_bias_ps", "ps rms"),
    ("of which filter resistor", "model", "jitter_filter_ps", "ps rms"),
    ("of which ring", "model", "jitter_ring_ps", "ps rms"),
    ("Ring phase noise at 1 MHz, free-running, estimate", "model", "ring_noise_1mhz_dbc", "dBc/Hz"),
    ("Analog blocks in lock, spine not included", "cycles", "analog_power_mw", "mW"),
]
CLOSED_LOOP = [
    ("Open-loop crossover, worst over the lock span (loop_bw)", "model", "bw_mhz", "MHz"),
    ("Phase margin, worst over the lock span", "model", "pm_deg", "deg"),
    ("Closed-loop -3 dB bandwidth of the loop that sets the crossover", "model", "closed_bw_mhz", "MHz"),
    ("Closed-loop peaking of that loop", "model", "closed_peaking_db", "dB"),
]


# RUN FOLDERS

def printed(folder):
    """{name: text} of the `name = value` lines of a bench's command.log."""
    path = Path(folder) / "command.log"
    if not path.exists():
        return {}
    return dict(FIGURE_LINE.findall(path.read_text()))


def netlist_kind(spec_folder):
    """schematic, or the cells that were extracted, from the run's netlists folder."""
    netlists = Path(spec_folder).resolve().parent / "netlists"
    if not netlists.is_dir():
        raise ValueError(f"{netlists}: no netlists folder beside the run's spec folder")
    # signoff names a schematic CELL.schematic.spice, its own extraction CELL.extracted.spice and a
    # project's own extracted netlist CELL.spice
    extracted = sorted(path.name.split(".")[0] for path in netlists.glob("*.spice")
                       if not path.name.endswith(".schematic.spice"))
    return f"extracted {', '.join(extracted)}, the rest schematic" if extracted else "schematic"


def shown(path):
    """A run's folder from its build/ on, as it is named in captions."""
    text = str(Path(path).resolve())
    return text[text.find("build/"):] if "build/" in text else text


# TUNING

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


def read_band_curve(path):
    """(vctrl, GHz) of the oscillator bench's table for the band holding 4.0 GHz."""
    lines = Path(path).read_text().splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.startswith("vctrl_v")) + 1
    except StopIteration:
        raise ValueError(f"{path}: no vctrl table") from None
    rows = [[float(field) for field in line.split()[:2]] for line in lines[start:] if line.strip()]
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than 2 vctrl rows")
    return np.array(rows).T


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


def tuning_corners(osc_folder, out):
    """Every band's span at each corner, and the band holding 4.0 GHz against vctrl."""
    figure, (spans, curves) = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=90)
    colours = dict(zip(CORNERS, ("tab:blue", "tab:red", "tab:green")))
    for offset, corner in zip((-0.25, 0.0, 0.25), CORNERS):
        table = Path(osc_folder) / corner / "osc_table.txt"
        band = printed(table.parent).get("lock_band")
        if band is None:
            raise ValueError(f"{table.parent}: the osc bench printed no lock_band")
        bands = read_bands(table)
        for index, (code, low, high) in enumerate(bands):
            spans.plot([code + offset] * 2, [low, high], color=colours[corner], linewidth=2.2,
                       label=corner if index == 0 else None)
        vctrl, frequency = read_band_curve(table)
        curves.plot(vctrl, frequency, color=colours[corner], label=f"{corner}, band {band}")
    for axes in (spans, curves):
        axes.axhspan(3.9, 4.1, color="tab:orange", alpha=0.15)
        axes.set_ylabel("frequency, GHz", fontsize=8)
        axes.legend(fontsize=7)
        axes.tick_params(labelsize=8)
    spans.set_xticks(range(0, 16, 2))
    spans.set_xlabel("band code, span over vctrl 0.3 V to vdd - 0.3 V", fontsize=8)
    curves.set_xlabel("vctrl, V", fontsize=8)
    curves.axhline(4.0, color="grey", linewidth=0.6)
    figure.suptitle(f"osc bench, {netlist_kind(Path(osc_folder).parent)}; {shown(osc_folder)}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# LOCK

def lock(folder, out):
    wave = spice_io.read_wrdata(Path(folder) / "lock.txt")
    errors = np.loadtxt(Path(folder) / "phase_error.txt")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=90, sharex=False)
    top.plot(np.arange(errors.size), errors, marker=".")
    top.axhspan(-50, 50, color="tab:green", alpha=0.15, label="+-50 ps")
    top.set_ylabel("phase error, ps")
    top.set_xlabel("reference cycle after the loop closes")
    top.legend(fontsize=8)
    top.set_title(f"Whole loop in transistors, tt, {netlist_kind(Path(folder).parent.parent)}; "
                  f"{shown(folder)}", fontsize=8)
    bottom.plot(wave["time"] * 1e9, wave["v(vctrl)"], linewidth=0.6)
    bottom.set_xlabel("time, ns")
    bottom.set_ylabel("vctrl, V")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# MODEL AGREEMENT

def read_step_runs(path):
    """Columns of the cycles bench's phase_error.txt (ps), by name, from the step's edge on."""
    names = ["edge", "still", "stepped", "model_still", "model_stepped", "difference", "model_difference"]
    try:
        rows = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if rows.shape[1] != len(names) or rows.shape[0] < 3:
        raise ValueError(f"{path}: expected rows of {len(names)} numbers, got {rows.shape}")
    if not np.all(np.diff(rows[:, 0]) == 1):
        raise ValueError(f"{path}: the edges do not count up one by one")
    return dict(zip(names, rows.T))


def worst_agreement(spec_folder):
    """The corner whose step_error_pct is largest in the run, with its value."""
    found = read_values(spec_folder).get("model_agreement", {})
    corners = {corner: entry[0] for corner, entry in found.items() if corner in CORNERS}
    if not corners:
        raise ValueError(f"{spec_folder}: no model_agreement value")
    corner = max(corners, key=corners.get)
    return corner, corners[corner]


def agreement(spec_folder, out):
    corner, value = worst_agreement(spec_folder)
    folder = Path(spec_folder) / "cycles" / corner
    runs = read_step_runs(folder / "phase_error.txt")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.4), dpi=90, sharex=True)
    for name, style, label in (("still", "-", "transistors, no step"), ("stepped", "-", "transistors, step"),
                               ("model_still", "--", "model, no step"), ("model_stepped", "--", "model, step")):
        top.plot(runs["edge"], runs[name], style, marker=".", linewidth=0.9, label=label)
    top.set_ylabel("phase error, ps")
    top.legend(fontsize=7)
    bottom.plot(runs["edge"], runs["difference"], marker=".", label="transistors")
    bottom.plot(runs["edge"], runs["model_difference"], "--", marker=".", label="model")
    bottom.set_ylabel("difference, ps")
    bottom.set_xlabel("reference edge from the 75 ps step")
    bottom.legend(fontsize=7)
    top.set_title(f"Step response, two runs from one start, {corner} ({value:.2f}% of the step), "
                  f"{netlist_kind(spec_folder)}; {shown(folder)}", fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    return corner


# PHASE NOISE BY SOURCE

def read_noise(path):
    """(offsets in Hz, {source: L in dBc/Hz}) of the model bench's noise_by_source.txt."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("f_hz "):
        raise ValueError(f"{path}: no header line starting with f_hz")
    names = [name.removesuffix("_dbc_per_hz") for name in lines[0].split()[1:]]
    if not names:
        raise ValueError(f"{path}: no sources in the header")
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(names) + 1:
        raise ValueError(f"{path}: expected rows of {len(names) + 1} numbers")
    return rows[:, 0], dict(zip(names, rows[:, 1:].T))


def phase_noise(corner_folder, out):
    f, sources = read_noise(Path(corner_folder) / "noise_by_source.txt")
    total = 10 * np.log10(sum(10 ** (level / 10) for level in sources.values()))
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    for name, level in [*sources.items(), ("total", total)]:
        jitter = noise.integrated_jitter(f, noise.phase_from_dbc(level), CARRIER_HZ)
        axes.semilogx(f, level, linewidth=1.6 if name == "total" else 1.0,
                      color="black" if name == "total" else None, label=f"{name}, {jitter * 1e12:.2f} ps")
    axes.set_xlabel("offset from 4.0 GHz, Hz")
    axes.set_ylabel("L(f), dBc/Hz")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=7, title="rms jitter 10 kHz to 40 MHz", title_fontsize=7)
    corner = Path(corner_folder).name
    axes.set_title(f"Output phase noise by source, model bench, {corner}, estimate\n{shown(corner_folder)}",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# RESULTS TABLE

def spec_rows():
    """[[spec]] rows of the limits file and the project's configuration, in that order."""
    rows = []
    for name, project in (("eisrot.limits.toml", False), ("eisrot.toml", True)):
        with open(ROOT / "signoff" / name, "rb") as stream:
            for row in tomllib.load(stream).get("spec", []):
                rows.append({**row, "project": project})
    return rows


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    number = lambda value: f"{value:g}"
    if low is not None and high is not None:
        text = f"exactly {number(low)}" if low == high else f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        raise ValueError(f"row {row['name']} has no limit")
    unit = row.get("unit", "")
    text += f" {unit}" if unit else ""
    if row.get("stretch"):
        text += " (stretch)"
    if row["project"]:
        text += " (project)"
    return text


def read_values(spec_folder):
    """{row: {corner: (value, unit, netlist)}} of the run's values.csv."""
    path = Path(spec_folder) / "values.csv"
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path}: unexpected columns {reader.fieldnames}")
        values = {}
        for entry in reader:
            values.setdefault(entry["row"], {})[entry["where"]] = (float(entry["value"]), entry["unit"],
                                                                   entry["netlist"])
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def read_status(spec_folder, rows):
    """The sign-off's own status of each row, from the run's table.md, matched in order."""
    lines = [line for line in (Path(spec_folder) / "table.md").read_text().splitlines()
             if line.startswith("| ") and not line.startswith("| Row ")]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) != len(rows):
        raise ValueError(f"table.md has {len(cells)} rows, the configuration {len(rows)}")
    for row, cell in zip(rows, cells):
        if cell[0] != row["about"]:
            raise ValueError(f"table.md row {cell[0]!r} is not {row['name']}")
    return [cell[-1] for cell in cells]


def netlist_text(bench, kinds):
    kinds = ", ".join(sorted(kinds)) or "none"
    kinds = kinds.replace("configured", "RTL")
    return f"model on {kinds} blocks" if bench == "model" else kinds


def number(value):
    return f"{value:.4g}"


def figure_rows(figures, spec_folder):
    body = []
    for label, bench, name, unit in figures:
        found = [printed(Path(spec_folder) / bench / corner).get(name) for corner in CORNERS]
        cells = ["" if text is None else number(float(text)) for text in found]
        if not any(cells):
            cells = ["not printed in this run", "", ""]
        body.append([label, unit, *cells, f"``{bench}``"])
    return body


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *body]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def results_block(spec_folder, run_name, model_folder, model_name, noise_corner):
    rows = spec_rows()
    values = read_values(spec_folder)
    status = read_status(spec_folder, rows)
    body = []
    for row, verdict in zip(rows, status):
        found = values.get(row["name"], {})
        bench = row["figure"].split(".")[0]
        cells = [number(found[corner][0]) if corner in found else "" for corner in CORNERS]
        if not found:
            cells = ["not measured", "", ""]
        kinds = {entry[2] for entry in found.values()}
        body.append([f"``{row['name']}``", limit_text(row), *cells, f"``{bench}``",
                     netlist_text(bench, kinds) if found else "", verdict])
    lines = [f"Rows from {run_name} (``{shown(spec_folder)}``). The status column is the sign-off's own.",
             ""]
    lines += list_table(["Row", "Limit", "tt", "ss", "ff", "Bench", "Netlist", "Status"], body,
                        [16, 16, 8, 8, 8, 8, 14, 22])

    # other figures
    lines += ["", f"Other figures from {run_name}, the ``model`` bench's from the model fed by "
              f"{netlist_kind(spec_folder)} blocks. A blank is a corner that the row does not cover or that "
              f"the run did not reach.", ""]
    lines += list_table(["Figure", "Unit", "tt", "ss", "ff", "Bench"], figure_rows(FIGURES, spec_folder),
                        [40, 10, 10, 10, 10, 10])
    lines += ["", f"The closed loop beside the crossover, from {model_name} (``{shown(model_folder)}``), "
              f"{netlist_text('model', [netlist_kind(model_folder)])}. The closed loop is G/(1 + G) of the "
              f"lock span's end that sets ``loop_bw``, the varactors' lag counted.", ""]
    lines += list_table(["Figure", "Unit", "tt", "ss", "ff", "Bench"], figure_rows(CLOSED_LOOP, model_folder),
                        [40, 10, 10, 10, 10, 10])

    # plots
    captions = [
        ("tuning_corners.png", f"Tuning at tt, ss and ff: each band's span over the control window (left) and "
                               f"the band holding 4.0 GHz against vctrl (right). ``osc`` bench, "
                               f"{netlist_kind(spec_folder)}, {run_name} (``{shown(Path(spec_folder) / 'osc')}``)."),
        ("lock.png", f"Lock transient of the whole loop in transistors at tt, from band 7 with the reference "
                     f"stepped late. ``lock`` bench, {netlist_kind(spec_folder)}, {run_name} "
                     f"(``{shown(Path(spec_folder) / 'lock' / 'tt')}``)."),
        ("agreement.png", f"The model against the transistors on a 75 ps reference step at the corner that "
                          f"agrees worst: the whole loop run twice from one start, with and without the step, "
                          f"the model on the same two cases, and the two differences that ``model_agreement`` "
                          f"compares. ``cycles`` bench, {netlist_kind(spec_folder)}, {run_name} "
                          f"(``{shown(Path(spec_folder) / 'cycles')}``)."),
        ("phase_noise.png", f"Output phase noise by source at {noise_corner}, an estimate from device noise and "
                            f"simulated sensitivity, reference noiseless. ``model`` bench, "
                            f"{netlist_text('model', [netlist_kind(model_folder)])}, {model_name} "
                            f"(``{shown(Path(model_folder) / 'model' / noise_corner)}``)."),
    ]
    for image, caption in captions:
        lines += ["", f".. figure:: {image}", "", f"   {caption}"]
    return lines


def write_block(document, lines):
    text = document.read_text()
    begin, end = text.find(BEGIN_MARK), text.find(END_MARK)
    if begin < 0 or end < begin:
        raise ValueError(f"{document}: no {BEGIN_MARK!r} ... {END_MARK!r} block")
    head = text[:begin + len(BEGIN_MARK)]
    document.write_text(head + "\n\n" + "\n".join(lines) + "\n\n" + text[end:])


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", help="spec folder of a sign-off run (values.csv, table.md, BENCH/CORNER)")
    parser.add_argument("--run-name", help="how the datasheet names that run, such as its commit")
    parser.add_argument("--model-run", help="spec folder whose model/CORNER runs give the model figures")
    parser.add_argument("--model-run-name", help="how the datasheet names the model run")
    parser.add_argument("--noise-corner", default="tt")
    parser.add_argument("--osc-table", help="osc_table.txt of an osc run, for tuning.png")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--lock-run", help="run folder of a lock run")
    args = parser.parse_args()
    if args.osc_table:
        tuning(args.osc_table, args.corner, HERE / "tuning.png")
    if args.lock_run:
        lock(args.lock_run, HERE / "lock.png")
    if args.run:
        model_run = args.model_run or args.run
        run_name = args.run_name or "the run"
        model_name = args.model_run_name or (run_name if model_run == args.run else "the model run")
        tuning_corners(Path(args.run) / "osc", HERE / "tuning_corners.png")
        lock(Path(args.run) / "lock" / "tt", HERE / "lock.png")
        phase_noise(Path(model_run) / "model" / args.noise_corner, HERE / "phase_noise.png")
        agreement(args.run, HERE / "agreement.png")
        block = results_block(args.run, run_name, model_run, model_name, args.noise_corner)
        write_block(HERE / "datasheet.rst", block)


if __name__ == "__main__":
    main()
