import re
import time
from pathlib import Path

import numpy as np

from eisrot import measure, ngspice, plant, pump_measure, spice_io

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
FIGURE = re.compile(r"^FIGURE (\w+) (\S+)\s*$", re.MULTILINE)
DECKS = ("pump_currents", "pump_force", "pump_bias", "pump_passives")
EDGE = 100e-12
# the hand-run defaults of the decks that run at the trim and lock voltage, replaced by the run's
SETTING = ".param code=16 level=0.6"

LEVELS = (0.3, 0.6, None, 0.45, 0.75)   # None is vdd - 0.3, as in the currents deck
CODES = (16, 0, 31)
OFFSET_DELAYS = (-30e-12, 30e-12)
# force codes f1 f0 of the three steps and the share of the supply that each holds
FORCE_STEPS = ((1, 1), (0, 1), (1, 0))
FORCE_LEVELS = {(0, 1): 0.375, (1, 0): 0.5, (1, 1): 0.625}


def progress(folder, text):
    with open(Path(folder) / "progress.txt", "a") as stream:
        stream.write(f"{time.strftime('%H:%M:%S')} {text}\n")


def prepare(name, folder, defaults=None, **values):
    """Copy a plain deck into the run folder with the header, netlist and root filled in.

    With defaults, the deck's line of that text is replaced by a .param line of the values.
    """
    header, netlist, _ = ngspice.signoff_environment()
    text = (BENCHES / f"{name}.sp").read_text()
    for key, value in (("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist), ("$ROOT", ROOT)):
        text = text.replace(key, str(value))
    if defaults is not None:
        if text.count(defaults + "\n") != 1:
            raise RuntimeError(f"{name}.sp: no single line '{defaults}' to set {', '.join(values)}")
        settings = " ".join(f"{key}={value:.6g}" for key, value in values.items())
        text = text.replace(defaults + "\n", f".param {settings}\n")
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    return path


# DECKS WRITTEN HERE

def header(title):
    netlist_header, netlist, _ = ngspice.signoff_environment()
    return [f"{title}\n", f".include {netlist_header}\n", f".include {netlist}\n"]


def driven(name, points):
    """A logic line from a 50 ohm source: (time, level 0 or 1) pairs, 100 ps edges."""
    wave = []
    level = points[0][1]
    wave.append(f"0 {{{level}*vdd}}")
    for at, new in points[1:]:
        wave.append(f"{at:.9g} {{{level}*vdd}} {at + EDGE:.9g} {{{new}*vdd}}")
        level = new
    return f"v{name} {name}_source 0 pwl({' '.join(wave)})\nr{name} {name}_source {name} 50\n"


def transient(lines, folder, name, vectors, step, stop, largest, options):
    """Close a deck with a fixed save list and wrdata of those vectors; write it."""
    data = Path(folder) / f"{name}.dat"
    listed = " ".join(vectors)
    lines.append(f".option {options}\n.save {listed}\n")
    lines.append(f".tran {step:.6g} {stop:.6g} 0 {largest:.6g}\n")
    lines.append(".control\nset num_threads=1\nrun\nset wr_singlescale\nset wr_vecnames\n")
    lines.append(f"wrdata {data} {listed}\n.endc\n.end\n")
    path = Path(folder) / f"{name}.sp"
    path.write_text("".join(lines))
    return path, data


def wave_of(path, data, folder):
    ngspice.run(path, folder)
    wave = spice_io.read_wrdata(data)
    # a breakpoint can print one time twice
    keep = np.concatenate(([True], np.diff(wave["time"]) > 0))
    return {name: values[keep] for name, values in wave.items()}


def figures(text, deck):
    """FIGURE lines of a deck's log; a measure that failed leaves its name unset and fails here."""
    values = {}
    for name, value in FIGURE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            raise RuntimeError(f"{deck}: {name} was not measured ({value!r})") from None
    return values


def need(values, deck, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise RuntimeError(f"{deck}: no figure {', '.join(missing)} in its log")
    return [values[name] for name in names]


# CURRENTS

def currents(values, vdd):
    """Print the pump currents; return (levels, up, down) at code 16, down as the current drawn."""
    levels = [vdd - 0.3 if level is None else level for level in LEVELS]
    table = {}
    for code in CODES:
        up = need(values, "pump_currents", *(f"up{k}_c{code}" for k in range(len(levels))))
        down = need(values, "pump_currents", *(f"dn{k}_c{code}" for k in range(len(levels))))
        table[code] = (up, [-value for value in down])
    up, down = table[16]
    for index, label in enumerate(("0v3", "0v6", "top")):
        print(f"up_{label}_ma = {up[index] * 1e3:.4f}")
        print(f"down_{label}_ma = {down[index] * 1e3:.4f}")
    print(f"mismatch_pct = {pump_measure.worst_mismatch_pct(up, down):.3f}")
    for code in (0, 31):
        code_up, code_down = table[code]
        print(f"up_code{code}_ma = {code_up[1] * 1e3:.4f}")
        print(f"down_code{code}_ma = {code_down[1] * 1e3:.4f}")
        print(f"mismatch_code{code}_pct = "
              f"{pump_measure.worst_mismatch_pct(code_up[1:2], code_down[1:2]):.3f}")
    # the trim's ends over the whole window, not only at 0.6 V
    ends = max(pump_measure.worst_mismatch_pct(*table[code]) for code in (0, 31))
    print(f"mismatch_trim_ends_pct = {ends:.3f}")
    print(f"iref_ua = {need(values, 'pump_currents', 'iref_c16')[0] * 1e6:.3f}")
    # leakage of the force switches into vc1 in loop mode, worst over the window and the codes
    leak = max(abs(value) for name, value in values.items() if name.startswith("leak_"))
    print(f"leak_vc1_na = {leak * 1e9:.3f}")
    return levels, up, down


# STATIC PHASE ERROR

def static_error(values):
    """Print the static phase error; return (zero offset in s, held-pump slope in A/s)."""
    net = need(values, "pump_offset", "net_0", "net_1")
    leak = need(values, "pump_offset", "leak_0", "leak_1")
    total = [a + b for a, b in zip(net, leak)]
    zero = pump_measure.static_offset(OFFSET_DELAYS, total)
    print(f"static_offset_ps = {zero * 1e12:.2f}")
    print(f"static_error_ps = {abs(zero) * 1e12:.2f}")
    return zero, (total[1] - total[0]) / (OFFSET_DELAYS[1] - OFFSET_DELAYS[0])


# FORCE SETTLING

def force(values, vdd):
    """vctrl and vc1 when the gain count starts (76 ns after each step) against their settled values."""
    names = [f"{kind}_{number}" for kind in ("early", "late", "early_c1", "late_c1") for number in (1, 2, 3)]
    found = dict(zip(names, need(values, "pump_force", *names)))
    settling = [abs(found[f"early_{n}"] - found[f"late_{n}"]) for n in (1, 2, 3)]
    settling_c1 = [abs(found[f"early_c1_{n}"] - found[f"late_c1_{n}"]) for n in (1, 2, 3)]
    level = [abs(found[f"late_{n}"] - FORCE_LEVELS[code] * vdd) for n, code in zip((1, 2, 3), FORCE_STEPS)]
    print(f"force_error_mv = {max(settling) * 1e3:.4f}")
    print(f"force_c1_error_mv = {max(settling_c1) * 1e3:.4f}")
    print(f"force_level_error_mv = {max(level) * 1e3:.3f}")
    supply_loop, supply_forced = need(values, "pump_force", "supply_loop", "supply_forced")
    print(f"supply_loop_ma = {-supply_loop * 1e3:.4f}")
    print(f"supply_forced_ma = {-supply_forced * 1e3:.4f}")


# BIAS START-UP

def bias(values):
    for key in ("slow", "fast"):
        end, half, off, supply, own = need(values, "pump_bias", f"{key}_iref_end", f"{key}_iref_half",
                                           f"{key}_iref_off", f"{key}_supply_off", f"{key}_bias_supply_off")
        print(f"bias_{key}_iref_ua = {end * 1e6:.3f}")
        print(f"bias_{key}_half_us = {half * 1e6:.4f}")
        print(f"bias_{key}_off_ua = {off * 1e6:.4f}")
        print(f"supply_{key}_off_ua = {-supply * 1e6:.3f}")
        print(f"bias_{key}_supply_off_ua = {own * 1e6:.4f}")
    settle, vbn, vbp = need(values, "pump_bias", "fast_iref_settle", "fast_vbn", "fast_vbp")
    print(f"bias_fast_settle_us = {settle * 1e6:.4f}")
    print(f"bias_vbn_v = {vbn:.5f}")
    print(f"bias_vbp_v = {vbp:.5f}")


# FILTER

def passives(values):
    """Print and return the filter's R and C1 at the corner."""
    r, c1 = need(values, "pump_passives", "filter_r", "filter_c1")
    print(f"filter_r_kohm = {r / 1e3:.4f}")
    print(f"filter_c1_pf = {c1 * 1e12:.3f}")
    return r, c1


# RING (times in ns)

TARGET = 4.0e9
F_REF = 125e6
RING_CELLS = ("rtwo_cell", "tap_buf", "kick")
FIRST_BAND = {"tt": 7, "ss": 6, "ff": 9}  # last found; the search moves on from there
HOLD_END = 0.5        # hold falls and kick rises on one edge
# At ss the held ring's frequency still rose by 15 MHz from 3 to 5 ns after the kick (held at 0.375
# of the supply, signoff sim of the pump bench at ss on 63f6d62, extracted cell), and by 0.3 MHz
# across a held window from 4.5 ns. Every window starts after START.
START = 4.5
SEGMENT = 1.5         # one band code in the search
SETTLE = 0.5          # after a band switch, before the frequency window
HELD_WINDOW = 2.5     # 9 cycles at ss
HELD_DRIFT = 1e6      # Hz between the window's halves, about one count of the logic's
RING_STEP = 3e-12     # fixed step, as the oscillator bench: the trapezoidal frequency error must not wander
FORCE_SHARES = (0.375, 0.625)  # the logic's force levels, shares of the supply


def ring_deck(folder, name, vctrl, codes, stop):
    """The ring started by hold and kick, vctrl straight from a source; codes as (ns, code) pairs."""
    netlist_text = ngspice.signoff_environment()[1].read_text().lower()
    missing = [cell for cell in RING_CELLS if f".subckt {cell} " not in netlist_text]
    if missing:
        raise RuntimeError(f"the cell netlist lacks {', '.join(missing)}: list them in the bench's cells")
    lines = header(f"ring {name}")
    lines.append(f".include {ROOT / 'spice' / 'line.sp'}\n.include {ROOT / 'spice' / 'ring.sp'}\n")
    lines.append("vdd vdd 0 {vdd}\n")
    for bit in range(4):
        lines.append(driven(f"b{bit}", [(at * 1e-9, (code >> bit) & 1) for at, code in codes]))
    lines.append(driven("hold", [(0, 1), (HOLD_END * 1e-9, 0)]))
    lines.append(driven("kick", [(0, 0), (HOLD_END * 1e-9, 1)]))
    lines.append(driven("long", [(0, 0)]))
    wave = " ".join(f"{at:.6g}n {level:.6f}" for at, level in vctrl)
    # nothing between the source and vctrl: its current is the ring's
    lines.append(f"vvctrl vctrl 0 pwl({wave})\n")
    lines.append("xring p0 p1 p2 p3 p4 p5 p6 p7 vctrl b0 b1 b2 b3 hold kick long vdd 0 ring\n")
    for k in range(8):
        lines.append(f"cload{k} p{k} 0 17.1f  ; spine buffer input, switched charge in the spine bench at tt (5f9ffd4)\n")
    return transient(lines, folder, name, ("v(p0)", "v(p1)", "v(vctrl)", "i(vvctrl)"),
                     RING_STEP, stop * 1e-9, RING_STEP, "method=trap klu")


def window_edges(wave, vdd, start, stop):
    edges = measure.crossings(wave["time"], wave["v(p0)"], vdd / 2)
    return edges[(edges >= start) & (edges <= stop)]


def sense_check(name, wave, vdd, start, stop):
    """p1 must follow p0 by about 45 degrees: the intended sense and mode."""
    try:
        lag = measure.tap_lag_deg(wave["time"], wave["v(p0)"], wave["v(p1)"], vdd / 2, start, stop)
    except ValueError:
        lag = None
    if lag is None or not 30 < lag < 60:
        found = f"{lag:.0f} degrees" if lag is not None else "no p1 edge"
        raise RuntimeError(f"{name}: p1 follows p0 by {found}, not about 45 (sense or mode wrong)")


def band_frequencies(folder, vdd, codes, number):
    """Frequency at mid-supply of each code, one segment each after the start."""
    times = [0.0] + [START + index * SEGMENT for index in range(1, len(codes))]
    stop = START + len(codes) * SEGMENT
    name = f"ring_bands_{number}"
    wave = wave_of(*ring_deck(folder, name, [(0, vdd / 2)], list(zip(times, codes)), stop), folder)
    frequencies = {}
    for index, code in enumerate(codes):
        end = (START + (index + 1) * SEGMENT) * 1e-9
        begin = end - (SEGMENT - SETTLE) * 1e-9
        inside = (wave["time"] >= begin) & (wave["time"] <= end)
        frequencies[code] = measure.frequency(wave["time"][inside], wave["v(p0)"][inside], vdd / 2)
        sense_check(f"{name} code {code}", wave, vdd, begin, end)
    return frequencies


def lock_band(folder, vdd, corner):
    """The code whose frequency at mid-supply lies nearest the target.

    A neighbour not run is taken one step on from the last; it is run only when that guess comes
    within a quarter step of the best code's distance from the target.
    """
    first = FIRST_BAND.get(corner, 7)
    measured = {}
    codes = [first - 1, first, first + 1]
    for number in range(4):
        progress(folder, f"band search {number}: codes {codes}")
        measured.update(band_frequencies(folder, vdd, [code for code in codes if 0 <= code <= 15], number))
        best = min(measured, key=lambda code: abs(measured[code] - TARGET))
        distance = abs(measured[best] - TARGET)
        unseen = [code for code in (best - 1, best + 1) if 0 <= code <= 15 and code not in measured]
        if not unseen:
            return best, measured
        code = unseen[0]
        seen = 2 * best - code
        step = measured[best] - measured[seen]
        guess = measured[best] + step
        if abs(guess - TARGET) > distance + abs(step) / 4:
            return best, measured
        # a close call runs the neighbour alone; a target beyond it runs three more codes
        direction = code - best
        codes = [code] if abs(guess - TARGET) >= distance else [code + k * direction for k in range(3)]
    raise RuntimeError(f"no band found near {TARGET / 1e9:g} GHz in four searches: {measured}")


def held_frequency(folder, vdd, band, level, name):
    """(frequency, its change from the window's first half to its second) with vctrl held at level."""
    stop = START + HELD_WINDOW
    wave = wave_of(*ring_deck(folder, name, [(0, level)], [(0, band)], stop), folder)
    begin, end = START * 1e-9, stop * 1e-9
    sense_check(name, wave, vdd, begin, end)
    edges = window_edges(wave, vdd, begin, end)
    if edges.size < 8:
        raise RuntimeError(f"{name}: {edges.size - 1} ring cycles in the held window")
    half = edges.size // 2
    first = half / (edges[half] - edges[0])
    second = (edges.size - 1 - half) / (edges[-1] - edges[half])
    if abs(second - first) > HELD_DRIFT:
        raise RuntimeError(f"{name}: the frequency moves {(second - first) / 1e6:.2f} MHz across the held window")
    return (edges.size - 1) / (edges[-1] - edges[0]), second - first


def calibration(folder, vdd, corner, pool):
    """The lock band, the logic's trim and the lock voltage, measured on the ring of this run.

    The band is searched at mid-supply. The ring is then held at each force level from its operating
    point, so that its frequency is the settled one that the logic counts. The lock voltage, and the
    ring's gain there, come from the parabola through the two levels and mid-supply.
    """
    band, table = lock_band(folder, vdd, corner)
    progress(folder, f"lock band {band}, force levels")
    levels = [share * vdd for share in FORCE_SHARES]
    runs = list(pool.map(lambda index: held_frequency(folder, vdd, band, levels[index], f"ring_force_{index}"),
                         range(len(levels))))
    (f_low, drift_low), (f_high, drift_high) = runs
    difference = plant.gain_count_difference(f_low, f_high, F_REF)
    try:
        trim, units = plant.logic_trim(difference)
    except ValueError as error:
        raise RuntimeError(f"the logic's calibration fails: {error}") from None
    try:
        v_lock, kvco = pump_measure.lock_voltage([levels[0], vdd / 2, levels[1]], [f_low, table[band], f_high],
                                                 TARGET)
    except ValueError as error:
        raise RuntimeError(f"band {band}: no lock voltage: {error}") from None
    progress(folder, f"count difference {difference}, trim {trim}, lock voltage {v_lock:.4f} V")
    return {"band": band, "table": table, "levels": levels, "f_low": f_low, "f_high": f_high,
            "drifts": (drift_low, drift_high), "difference": difference, "trim": trim, "units": units,
            "v_lock": v_lock, "kvco": kvco}


def print_calibration(found):
    print(f"lock_band = {found['band']}")
    print(f"f_mid_ghz = {found['table'][found['band']] / 1e9:.5f}")
    print(f"f_force_low_ghz = {found['f_low'] / 1e9:.5f}")
    print(f"f_force_high_ghz = {found['f_high'] / 1e9:.5f}")
    print(f"force_drift_low_mhz = {found['drifts'][0] / 1e6:.3f}")
    print(f"force_drift_high_mhz = {found['drifts'][1] / 1e6:.3f}")
    print(f"count_difference = {found['difference']}")
    print(f"trim_code = {found['trim']}")
    print(f"trim_units = {found['units']}")
    print(f"lock_vctrl_v = {found['v_lock']:.4f}")
    print(f"kvco_mhz_per_v = {found['kvco'] / 1e6:.4g}")
