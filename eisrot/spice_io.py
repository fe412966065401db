import math
import re
from pathlib import Path

import numpy as np

from eisrot import noise

_NAME = r"[A-Za-z_][A-Za-z0-9_.]*"
_FIGURE = re.compile(rf"^\s*({_NAME})\s*=\s*(.*?)\s*$")
# ngspice .meas lines trail the value with fields such as "targ= 1e-9 trig= 2e-9"
_VALUE = re.compile(r"^(\S+)((?:\s+[A-Za-z_]\w*=\s*\S+)*)$")


# WAVEFORMS

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    if not lines:
        raise ValueError(f"{path}: empty file")
    names, rows = lines[0], lines[1:]
    if all(_is_number(field) for field in names):
        raise ValueError(f"{path}: no header of vector names (set wr_vecnames)")
    if not rows:
        raise ValueError(f"{path}: header but no rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise ValueError(f"{path}: row {number} has {len(row)} fields, header has {len(names)}")
        bad = [field for field in row if not _is_number(field)]
        if bad:
            raise ValueError(f"{path}: row {number} has non-numeric field {bad[0]!r}")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite value")
    return _columns(path, names, data)


def read_binary_raw(path, complete=True):
    """Columns of an ngspice binary raw file of real vectors, by vector name.

    A batch run with -r writes its points as it goes: complete=False reads a file still being
    written, up to its last whole point, and returns None while its header is not all there.
    """
    try:
        text = Path(path).read_bytes()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    marker = text.find(b"Binary:\n")
    if marker < 0:
        if complete:
            raise ValueError(f"{path}: not an ngspice binary raw file")
        return None
    lines = text[:marker].decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith(("\t", " ")))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        start = lines.index("Variables:") + 1
    except (KeyError, ValueError):
        raise ValueError(f"{path}: not an ngspice binary raw file") from None
    if fields.get("Flags", "").strip() != "real":
        raise ValueError(f"{path}: only real vectors are read")
    names = [line.split()[1] for line in lines[start:start + count] if len(line.split()) >= 3]
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} vector names, expected {count}")
    if len(set(names)) != count:
        raise ValueError(f"{path}: a vector name appears twice")
    data = text[marker + len(b"Binary:\n"):]
    whole = len(data) // (8 * count)
    if complete and (whole != points or len(data) != 8 * count * points):
        raise ValueError(f"{path}: {len(data)} bytes of data, expected {points} points of {count} vectors")
    values = np.frombuffer(data[:whole * 8 * count], dtype="<f8").reshape(whole, count)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: NaN or infinite value")
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def _columns(path, names, data):
    """Name each column; a complex vector comes as two columns of one name (real, imaginary)."""
    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if name in columns:
            raise ValueError(f"{path}: vector {name!r} appears twice apart")
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# OPERATING POINT

def read_operating_point(path):
    """Node voltages of an ASCII raw file of one operating point, by node name."""
    names, values = noise.read_ascii_raw(path)
    if values.shape[0] != 1:
        raise ValueError(f"{path}: {values.shape[0]} points, expected one")
    voltages = {name.lower()[2:-1]: float(value) for name, value in zip(names, values[0])
                if name.lower().startswith("v(") and name.endswith(")")}
    if not voltages:
        raise ValueError(f"{path}: no node voltage in the raw file")
    if not all(math.isfinite(value) for value in voltages.values()):
        raise ValueError(f"{path}: NaN or infinite node voltage")
    return voltages


def initial_conditions(voltages, sourced=()):
    """.ic lines for every node of an operating point but those that sources drive.

    Driven nodes are those named in sourced and those ending in _source (the 50 ohm sources'
    inner nodes); the compact models' own internal nodes (named with #) take none.
    """
    held = [f"v({name})={value:.6g}" for name, value in sorted(voltages.items())
            if name not in sourced and not name.endswith("_source") and "#" not in name]
    if not held:
        raise ValueError("no node left for an initial condition")
    return [".ic " + " ".join(held[start:start + 8]) + "\n" for start in range(0, len(held), 8)]


# FIGURES

def read_figures(text):
    """Every `name = number` line of a run's output; other lines are ignored."""
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        value = _VALUE.match(rest)
        if not value or not _is_number(value.group(1)):
            raise ValueError(f"figure {name!r}: {rest!r} is not a number")
        number = float(value.group(1))
        if not math.isfinite(number):
            raise ValueError(f"figure {name!r}: {rest!r} is not finite")
        if name in figures and figures[name] != number:
            raise ValueError(f"figure {name!r} given twice ({figures[name]:g} and {number:g})")
        figures[name] = number
    return figures


_DECK_FIGURE = re.compile(r"^FIGURE (\w+) (\S+)\s*$", re.MULTILINE)


def deck_figures(text, deck):
    """The `FIGURE name value` lines that a deck echoes; a value that is no number fails."""
    figures = {}
    for name, value in _DECK_FIGURE.findall(text):
        if not _is_number(value) or not math.isfinite(float(value)):
            raise RuntimeError(f"{deck}: {name} was not measured ({value!r})")
        figures[name] = float(value)
    return figures



def pwl(points):
    """A pwl source's value from (ns, level) points."""
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def driven(name, points, edge_ns=0.1):
    """A control from a 50 ohm source; points are (ns, level) steps, each taking edge_ns."""
    wave = [(0.0, points[0][1])]
    for at, level in points[1:]:
        wave += [(at, wave[-1][1]), (at + edge_ns, level)]
    return f"v{name} {name}_source 0 {pwl(wave)}\nr{name} {name}_source {name} 50"
