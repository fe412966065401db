import re
from pathlib import Path

from eisrot import ngspice, pump_measure

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
FIGURE = re.compile(r"^FIGURE (\w+) (\S+)\s*$", re.MULTILINE)
DECKS = ("pump_currents", "pump_offset", "pump_force", "pump_bias", "pump_passives")

LEVELS = (0.3, 0.6, None, 0.45, 0.75)   # None is vdd - 0.3, as in the currents deck
CODES = (16, 0, 31)
OFFSET_DELAYS = (-30e-12, 30e-12)
# force codes f1 f0 of the three steps and the share of the supply that each holds
FORCE_STEPS = ((1, 1), (0, 1), (1, 0))
FORCE_LEVELS = {(0, 1): 0.375, (1, 0): 0.5, (1, 1): 0.625}


def prepare(name, folder):
    """Copy a plain deck into the run folder with the header, netlist and root filled in."""
    header, netlist, _ = ngspice.signoff_environment()
    text = (BENCHES / f"{name}.sp").read_text()
    for key, value in (("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist), ("$ROOT", ROOT)):
        text = text.replace(key, str(value))
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    return path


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
