import importlib.util

import numpy as np
import pytest

from conftest import ROOT
from eisrot.measure import rise_time, spacing_errors, switched_capacitance, worst_spacing

SPEC = importlib.util.spec_from_file_location("spine_post", ROOT / "benches" / "spine_post.py")
spine_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(spine_post)

F = 4e9
T = 1 / F


def phases(moved=None, f=F, stop=5e-9, step=0.5e-12, count=8, sharpness=None):
    """Eight phases at 45 degree steps as fast sine-like edges, each moved by moved[k] degrees (later)."""
    moved = moved or {}
    sharpness = sharpness or {}
    t = np.arange(0, stop, step)
    waves = []
    for k in range(count):
        shift = (k * 360 / count + moved.get(k, 0.0)) / 360 / f
        waves.append(0.6 + 0.6 * np.tanh(sharpness.get(k, 4) * np.sin(2 * np.pi * f * (t - shift))))
    return t, waves


def errors(moved=None, **options):
    t, waves = phases(moved, **options)
    return spacing_errors(t, waves, 0.6, 1e-9, 4e-9)


# SPACING

def test_equal_steps_read_zero():
    assert np.max(np.abs(errors())) < 0.01


@pytest.mark.parametrize("angle", [2.0, -2.0, 10.0, -10.0])
def test_one_phase_moved(angle):
    deviation = errors({3: angle})
    assert deviation[3] == pytest.approx(angle, abs=0.01)
    assert np.max(np.abs(np.delete(deviation, 3))) < 0.01
    assert worst_spacing(deviation) == (3, pytest.approx(angle, abs=0.01))


def test_reference_moved_moves_every_other_phase():
    # phase 0 later by 3 degrees: the rest read 3 degrees early, uncorrected
    deviation = errors({0: 3.0})
    assert deviation[0] == 0
    assert np.allclose(deviation[1:], -3.0, atol=0.01)


@pytest.mark.parametrize("first, second, worst", [((2, 1.5), (6, -2.5), (6, -2.5)),
                                                  ((2, -2.5), (6, 1.5), (2, -2.5)),
                                                  ((2, 2.5), (6, -1.5), (2, 2.5)),
                                                  ((2, -1.5), (6, 2.5), (6, 2.5))])
def test_worst_of_two_unequal(first, second, worst):
    deviation = errors(dict([first, second]))
    phase, angle = worst_spacing(deviation)
    assert phase == worst[0]
    assert angle == pytest.approx(worst[1], abs=0.01)


def test_swapped_pair():
    t, waves = phases()
    waves[3], waves[4] = waves[4], waves[3]
    deviation = spacing_errors(t, waves, 0.6, 1e-9, 4e-9)
    assert deviation[3] == pytest.approx(45, abs=0.01)
    assert deviation[4] == pytest.approx(-45, abs=0.01)


@pytest.mark.parametrize("phase, angle", [(7, 50.0), (1, -50.0), (7, 100.0), (1, -100.0)])
def test_wrap_around_360(phase, angle):
    # phase 7 past the next turn's phase 0 (365 degrees), phase 1 before its own phase 0 (-5)
    deviation = errors({phase: angle})
    assert deviation[phase] == pytest.approx(angle, abs=0.01)


def test_phase_missing_fails():
    t, waves = phases()
    with pytest.raises(ValueError):
        spacing_errors(t, waves[:7], 0.6, 1e-9, 4e-9)
    waves[5] = np.full(t.size, 0.6)
    with pytest.raises(ValueError):
        spacing_errors(t, waves, 0.6, 1e-9, 4e-9)


def test_phase_stopping_in_the_window_fails():
    t, waves = phases()
    waves[2] = np.where(t < 2.5e-9, waves[2], 1.2)
    with pytest.raises(ValueError):
        spacing_errors(t, waves, 0.6, 1e-9, 4e-9)


@pytest.mark.parametrize("garble", ["nan", "short", "time", "window", "end"])
def test_garbled_input_fails(garble):
    t, waves = phases()
    start, stop = 1e-9, 4e-9
    if garble == "nan":
        waves[4] = waves[4].copy()
        waves[4][3000] = np.nan
    elif garble == "short":
        waves[6] = waves[6][:-10]
    elif garble == "time":
        t = t.copy()
        t[100], t[101] = t[101], t[100]
    elif garble == "window":
        start, stop = 4e-9, 1e-9
    else:
        # the last cycle's phase 7 lies within half a cycle of the run's end
        keep = t < 4.8e-9
        t, waves, stop = t[keep], [wave[keep] for wave in waves], 4.8e-9
    with pytest.raises(ValueError):
        spacing_errors(t, waves, 0.6, start, stop)


# INPUT LOAD

def sine_load(capacitance, f=F, stop=3e-9, step=0.5e-12):
    t = np.arange(0, stop, step)
    v = 0.6 + 0.5 * np.sin(2 * np.pi * f * t)
    current = capacitance * 0.5 * 2 * np.pi * f * np.cos(2 * np.pi * f * t)
    return t, v, current


@pytest.mark.parametrize("capacitance", [5e-15, 12e-15])
def test_switched_capacitance_of_a_capacitor(capacitance):
    t, v, current = sine_load(capacitance)
    assert switched_capacitance(t, v, current, 0.6, 0.5e-9, 2.5e-9) == pytest.approx(capacitance, rel=1e-3)


def test_switched_capacitance_counts_the_window_only():
    # 5 fF before 1.5 ns, 12 fF after, in both orders
    t, v, small = sine_load(5e-15)
    _, _, large = sine_load(12e-15)
    rising = np.where(t < 1.5e-9, small, large)
    falling = np.where(t < 1.5e-9, large, small)
    assert switched_capacitance(t, v, rising, 0.6, 1.6e-9, 2.8e-9) == pytest.approx(12e-15, rel=1e-3)
    assert switched_capacitance(t, v, falling, 0.6, 0.2e-9, 1.3e-9) == pytest.approx(12e-15, rel=1e-3)
    assert switched_capacitance(t, v, falling, 0.6, 1.6e-9, 2.8e-9) == pytest.approx(5e-15, rel=1e-3)


def test_switched_capacitance_wrong_sign_fails():
    t, v, current = sine_load(5e-15)
    with pytest.raises(ValueError):
        switched_capacitance(t, v, -current, 0.6, 0.5e-9, 2.5e-9)


def test_switched_capacitance_garbled_fails():
    t, v, current = sine_load(5e-15)
    with pytest.raises(ValueError):
        switched_capacitance(t, np.full(t.size, 0.6), current, 0.6, 0.5e-9, 2.5e-9)
    with pytest.raises(ValueError):
        switched_capacitance(t, v, current[:-1], 0.6, 0.5e-9, 2.5e-9)
    current = current.copy()
    current[10] = np.nan
    with pytest.raises(ValueError):
        switched_capacitance(t, v, current, 0.6, 0.5e-9, 2.5e-9)


# RISE TIME

def trapezoid(rise, fall, period=250e-12, stop=3e-9, step=0.25e-12, top=1.2):
    """Linear edges from 0 to top: rise, then high, fall, then low, each half-period including its edge."""
    t = np.arange(0, stop, step)
    phase = np.mod(t, period)
    half = period / 2
    v = np.where(phase < rise, phase / rise,
                 np.where(phase < half, 1.0,
                          np.where(phase < half + fall, 1 - (phase - half) / fall, 0.0)))
    return t, top * v


@pytest.mark.parametrize("rise, fall", [(40e-12, 80e-12), (80e-12, 40e-12)])
def test_rise_time_of_linear_edges(rise, fall):
    # 20 to 80% of a linear edge is 0.6 of it; the falling edge is not read
    t, v = trapezoid(rise, fall)
    assert rise_time(t, v, 0.24, 0.96, 0.5e-9, 2.5e-9) == pytest.approx(0.6 * rise, rel=1e-3)


def test_rise_time_counts_the_window_only():
    t, slow = trapezoid(80e-12, 40e-12)
    _, fast = trapezoid(40e-12, 40e-12)
    v = np.where(t < 1.5e-9, slow, fast)
    assert rise_time(t, v, 0.24, 0.96, 1.6e-9, 2.8e-9) == pytest.approx(24e-12, rel=1e-3)
    assert rise_time(t, v, 0.24, 0.96, 0.2e-9, 1.3e-9) == pytest.approx(48e-12, rel=1e-3)


def test_rise_time_short_swing_fails():
    t, v = trapezoid(40e-12, 40e-12, top=0.9)
    with pytest.raises(ValueError):
        rise_time(t, v, 0.24, 0.96, 0.5e-9, 2.5e-9)


def test_rise_time_garbled_fails():
    t, v = trapezoid(40e-12, 40e-12)
    with pytest.raises(ValueError):
        rise_time(t, np.zeros(t.size), 0.24, 0.96, 0.5e-9, 2.5e-9)
    with pytest.raises(ValueError):
        rise_time(t, v, 0.96, 0.24, 0.5e-9, 2.5e-9)
    v = v.copy()
    v[100] = np.nan
    with pytest.raises(ValueError):
        rise_time(t, v, 0.24, 0.96, 0.5e-9, 2.5e-9)


# SWING

def square(low, high, f=F, stop=3e-9, step=0.5e-12, rise=20e-12):
    """Trapezoid between low and high at f, 20 ps edges."""
    t = np.arange(0, stop, step)
    phase = np.mod(t * f, 1.0) / f
    half = 0.5 / f
    v = np.where(phase < rise, phase / rise,
                 np.where(phase < half, 1.0,
                          np.where(phase < half + rise, 1 - (phase - half) / rise, 0.0)))
    return t, low + (high - low) * v


def test_swing_rail_to_rail_reads_100():
    t, v = square(0.0, 1.2)
    assert spine_post.swing_share(t, v, 1.2, 0.5e-9, 2.5e-9) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("low, high, share", [(0.06, 1.14, 0.9), (0.12, 1.08, 0.8), (0.3, 0.9, 0.5)])
def test_swing_short_of_the_rails(low, high, share):
    t, v = square(low, high)
    assert spine_post.swing_share(t, v, 1.2, 0.5e-9, 2.5e-9) == pytest.approx(share, abs=1e-9)
    assert spine_post.swing_levels(t, v, 1.2, 0.5e-9, 2.5e-9) == (pytest.approx(low), pytest.approx(high))


def test_half_swing_fails_the_row():
    t, v = square(0.3, 0.9)
    assert spine_post.swing_share(t, v, 1.2, 0.5e-9, 2.5e-9) * 100 < 90


def test_swing_overshoot_is_clipped():
    # above vdd and below ground: each level counts only to its rail
    t, v = square(-0.1, 1.3)
    assert spine_post.swing_share(t, v, 1.2, 0.5e-9, 2.5e-9) == pytest.approx(1.0, abs=1e-9)
    t, v = square(0.2, 1.3)
    assert spine_post.swing_share(t, v, 1.2, 0.5e-9, 2.5e-9) == pytest.approx(1.0 / 1.2, abs=1e-9)


@pytest.mark.parametrize("first, second", [((0.0, 1.2), (0.2, 1.0)), ((0.2, 1.0), (0.0, 1.2))])
def test_swing_takes_the_worst_cycles(first, second):
    # a short stretch before 1.5 ns or after it, in both orders; the window holds both
    t, full = square(*first)
    _, short = square(*second)
    v = np.where(t < 1.5e-9, full, short)
    assert spine_post.swing_share(t, v, 1.2, 0.5e-9, 2.5e-9) == pytest.approx(0.8 / 1.2, abs=1e-9)
    # only the full stretch in the window
    window = (0.25e-9, 1.4e-9) if first == (0.0, 1.2) else (1.6e-9, 2.9e-9)
    assert spine_post.swing_share(t, v, 1.2, *window) == pytest.approx(1.0, abs=1e-9)


def test_swing_low_and_high_apart():
    # the lowest high of one cycle and the highest low of another
    t, v = square(0.0, 1.2)
    v = np.where((t > 1.0e-9) & (t < 1.25e-9), np.minimum(v, 1.08), v)
    v = np.where((t > 2.0e-9) & (t < 2.27e-9), np.maximum(v, 0.12), v)
    assert spine_post.swing_levels(t, v, 1.2, 0.5e-9, 2.8e-9) == (pytest.approx(0.12), pytest.approx(1.08))
    assert spine_post.swing_share(t, v, 1.2, 0.5e-9, 2.8e-9) == pytest.approx(0.8, abs=1e-9)


def test_swing_stuck_or_garbled_fails():
    t, v = square(0.0, 1.2)
    with pytest.raises(ValueError):
        spine_post.swing_share(t, np.full(t.size, 0.6), 1.2, 0.5e-9, 2.5e-9)
    with pytest.raises(ValueError):
        spine_post.swing_share(t, np.full(t.size, 1.2), 1.2, 0.5e-9, 2.5e-9)
    with pytest.raises(ValueError):
        spine_post.swing_share(t, v[:-1], 1.2, 0.5e-9, 2.5e-9)
    with pytest.raises(ValueError):
        spine_post.swing_share(t, v, 1.2, 2.5e-9, 0.5e-9)
    with pytest.raises(ValueError):
        spine_post.swing_share(t, v, 0.0, 0.5e-9, 2.5e-9)
    with pytest.raises(ValueError):
        spine_post.swing_share(t, v, 1.2, 0.5e-9, 0.7e-9)
    v = v.copy()
    v[2000] = np.nan
    with pytest.raises(ValueError):
        spine_post.swing_share(t, v, 1.2, 0.5e-9, 2.5e-9)


# BENCH POST SCRIPT

def spine_run(folder, moved=None, drop=None, sharpness=None):
    """A spine.txt as the bench writes it: taps and ends at 4 GHz, 10 fF inputs, 1.2 mA of spine supply."""
    t, ends = phases(moved, stop=10e-9, step=1e-12, sharpness=sharpness)
    _, taps = phases(stop=10e-9, step=1e-12)
    columns = {"time": t}
    columns |= {f"v(p{k})": taps[k] for k in range(8)}
    columns |= {f"v(end{k})": ends[k] for k in range(8)}
    columns |= {f"i(vsense{k})": 10e-15 * np.gradient(taps[k], t) for k in range(8)}
    columns["i(vspine)"] = np.full(t.size, -1.2e-3)
    if drop:
        del columns[drop]
    names = list(columns)
    path = folder / "spine.txt"
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names),
               comments=" ", fmt="%.9e")
    return path


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.strip().split("\n")}


def test_post_reads_a_moved_phase(tmp_path, monkeypatch, capsys):
    spine_run(tmp_path, {5: -2.5})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    spine_post.main()
    printed = figures(capsys.readouterr().out)
    assert printed["spacing_error_deg"] == pytest.approx(2.5, abs=0.01)
    assert printed["worst_phase"] == 5
    assert printed["phase5_deviation_deg"] == pytest.approx(-2.5, abs=0.01)
    assert printed["spacing_error_ps"] == pytest.approx(2.5 / 360 / F * 1e12, abs=0.01)
    assert printed["spine_power_mw"] == pytest.approx(1.44, rel=1e-3)
    assert printed["input_ff"] == pytest.approx(10, rel=0.01)
    assert printed["end_rise_ps"] == pytest.approx(edge(4), rel=0.01)
    # tanh(4) of 0.6 V either side of mid-supply: 99.93% of the supply
    assert printed["end_swing_min_pct"] == pytest.approx(100 * np.tanh(4), abs=0.01)
    assert printed["end_low_max_v"] == pytest.approx(0.6 - 0.6 * np.tanh(4), abs=1e-4)
    assert printed["end_high_min_v"] == pytest.approx(0.6 + 0.6 * np.tanh(4), abs=1e-4)


def edge(sharpness):
    """20 to 80% time (ps) of 0.6 + 0.6 tanh(sharpness sin(2 pi F t))."""
    return 2 * np.arcsin(np.arctanh(0.6) / sharpness) / (2 * np.pi * F) * 1e12


@pytest.mark.parametrize("slow", [2, 6])
def test_post_reads_the_slowest_end(tmp_path, monkeypatch, capsys, slow):
    spine_run(tmp_path, sharpness={slow: 2})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    spine_post.main()
    printed = figures(capsys.readouterr().out)
    assert edge(2) > 1.9 * edge(4)
    assert printed["end_rise_ps"] == pytest.approx(edge(2), rel=0.01)


def test_post_fails_on_a_missing_phase(tmp_path, monkeypatch):
    spine_run(tmp_path, drop="v(end3)")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(KeyError):
        spine_post.main()


@pytest.mark.parametrize("case", ["spine_garbled.txt", "spine_header_only.txt", None])
def test_post_fails_on_a_garbled_or_missing_file(cases, tmp_path, monkeypatch, case):
    if case:
        (tmp_path / "spine.txt").write_text((cases / "spine" / case).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(ValueError):
        spine_post.main()


def test_post_fails_on_the_wrong_sense(tmp_path, monkeypatch):
    # p1 and p7 swapped: p1 leads p0 by 45 degrees
    spine_run(tmp_path)
    path = tmp_path / "spine.txt"
    text = path.read_text().split("\n")
    names = text[0].split()
    rows = np.loadtxt(path, skiprows=1)
    rows[:, names.index("v(p1)")], rows[:, names.index("v(p7)")] = (rows[:, names.index("v(p7)")].copy(),
                                                                      rows[:, names.index("v(p1)")].copy())
    np.savetxt(path, rows, header=" ".join(names), comments=" ", fmt="%.9e")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(RuntimeError):
        spine_post.main()


@pytest.mark.parametrize("short", [0, 5])
def test_post_half_swing_fails(tmp_path, monkeypatch, capsys, short):
    # one end at half swing about mid-supply: the swing reads 50%, and its rise time cannot be read
    spine_run(tmp_path)
    path = tmp_path / "spine.txt"
    names = path.read_text().split("\n")[0].split()
    rows = np.loadtxt(path, skiprows=1)
    column = names.index(f"v(end{short})")
    rows[:, column] = 0.6 + 0.5 * (rows[:, column] - 0.6)
    np.savetxt(path, rows, header=" ".join(names), comments=" ", fmt="%.9e")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(ValueError):
        spine_post.main()
    printed = figures(capsys.readouterr().out)
    assert printed["end_swing_min_pct"] == pytest.approx(50 * np.tanh(4), abs=0.01)
    assert printed["end_swing_min_pct"] < 90


def test_post_fails_on_a_stopped_end(tmp_path, monkeypatch):
    spine_run(tmp_path)
    path = tmp_path / "spine.txt"
    names = path.read_text().split("\n")[0].split()
    rows = np.loadtxt(path, skiprows=1)
    rows[:, names.index("v(end6)")] = 1.2
    np.savetxt(path, rows, header=" ".join(names), comments=" ", fmt="%.9e")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(ValueError):
        spine_post.main()
