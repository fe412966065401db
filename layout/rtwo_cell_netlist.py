import re
import sys
from collections import OrderedDict

SOURCE = "build/extracted/rtwo_cell.spice"
TARGET = "build/layout/rtwo_cell.spice"
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
# Magic gives one device a finger; the ring simulates about eight times slower that way,
# so fingers that share all four nets become one device with ng fingers, as drawn.
# Magic lumps a net's diffusion onto one finger (a varactor's 18 um2 of junction read as 84), so the
# merged device drops ad, as, pd and ps and the kit's model computes them from w and ng (R6-6).


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def merged(text):
    lines = joined_lines(text)
    devices = OrderedDict()
    kept = []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6 or fields[5] not in TRANSISTORS:
            kept.append(line)
            continue
        drain, gate, source, body, model = fields[1:6]
        values = dict(field.split("=", 1) for field in fields[6:])
        if "ng" in values or "m" in values:
            raise ValueError(f"already merged: {line}")
        if set(values) - {"ad", "pd", "as", "ps", "w", "l", "pre_layout", "rfmode"}:
            raise ValueError(f"unexpected parameters in: {line}")
        if drain > source:
            drain, source = source, drain
        key = (drain, gate, source, body, model, values["l"], values.get("rfmode", "0"), values.get("pre_layout", "0"))
        one = devices.setdefault(key, {"name": fields[0], "w": 0.0, "ng": 0})
        one["w"] += number(values["w"])
        one["ng"] += 1
    out = []
    for line in kept:
        if line.startswith(".ends"):
            for (drain, gate, source, body, model, length, rfmode, pre_layout), one in devices.items():
                device = (f"{one['name']} {drain} {gate} {source} {body} {model} w={one['w'] * 1e6:.6g}u l={length} "
                          f"ng={one['ng']} pre_layout={pre_layout}")
                out.append(device + (f" rfmode={rfmode}" if rfmode != "0" else ""))
        out.append(line)
    if not devices or not any(line.startswith(".ends") for line in kept):
        raise ValueError("no transistor or no .ends in the extraction")
    head = f"* rtwo_cell, fingers of {SOURCE} merged by layout/rtwo_cell_netlist.py"
    return "\n".join([head] + [line for line in out if not line.startswith("* rtwo_cell, extracted by")]) + "\n", devices


if __name__ == "__main__":
    try:
        with open(SOURCE) as handle:
            text, devices = merged(handle.read())
    except (OSError, ValueError) as error:
        sys.exit(f"rtwo_cell_netlist: {error}")
    with open(TARGET, "w") as handle:
        handle.write(text)
    print(f"{TARGET}: {len(devices)} transistors from {sum(one['ng'] for one in devices.values())} fingers")
