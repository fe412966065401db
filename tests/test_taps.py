import importlib.util

import numpy as np
import pytest

from conftest import ROOT
from eisrot import startup
from eisrot.measure import swing

SPEC = importlib.util.spec_from_file_location("detect_bench", ROOT / "benches" / "detect.py")
detect = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(detect)


def square(f=4e9, low=0.0, high=1.2, cycles=10, step=1e-12):
    t = np.arange(0, cycles / f, step)
    return t, np.where(np.mod(t, 1 / f) < 0.5 / f, high, low)


def test_swing_of_full_square():
    t, v = square()
    assert swing(t, v, 0.5e-9, 2e-9) == pytest.approx(1.2)


def test_swing_of_small_sine_about_mid_supply():
    t = np.arange(0, 2.5e-9, 1e-12)
    v = 0.6 + 0.01 * np.sin(2 * np.pi * 4e9 * t)
    assert swing(t, v, 0.5e-9, 2e-9) == pytest.approx(0.02, rel=1e-3)


def test_swing_counts_only_the_window():
    # full swing before 1 ns, 0.3 V after it, in both orders
    t = np.arange(0, 2.5e-9, 1e-12)
    wave = np.where(np.mod(t, 250e-12) < 125e-12, 1.0, 0.0)
    late = np.where(t < 1e-9, 1.2 * wave, 0.3 * wave + 0.45)
    early = np.where(t < 1e-9, 0.3 * wave + 0.45, 1.2 * wave)
    assert swing(t, late, 1.1e-9, 2.4e-9) == pytest.approx(0.3)
    assert swing(t, late, 0.1e-9, 0.9e-9) == pytest.approx(1.2)
    assert swing(t, early, 1.1e-9, 2.4e-9) == pytest.approx(1.2)
    assert swing(t, early, 0.1e-9, 0.9e-9) == pytest.approx(0.3)


def test_swing_of_held_tap_is_zero():
    t = np.arange(0, 2e-9, 1e-12)
    assert swing(t, np.full(t.size, 1.2), 0.5e-9, 1.5e-9) == 0.0


@pytest.mark.parametrize("start, stop", [(1.5e-9, 0.5e-9), (1e-9, 1e-9), (np.nan, 1e-9),
                                         (-1e-9, 1e-9), (1e-9, 3e-9)])
def test_swing_rejects_bad_window(start, stop):
    t, v = square(cycles=8)
    with pytest.raises(ValueError):
        swing(t, v, start, stop)


def test_swing_rejects_window_between_samples():
    t = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(ValueError):
        swing(t, np.array([0.0, 1.2, 0.0]), 0.2e-9, 0.8e-9)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1e-9, 2e-9], [0.0, 1.2]),
    ([0.0, 1e-9, 1e-9], [0.0, 1.2, 0.0]),
    ([0.0, 1e-9, 2e-9], [0.0, np.nan, 0.0]),
    ([], []),
    ([[0.0, 1e-9]], [[0.0, 1.2]]),
])
def test_swing_rejects_garbled_input(t, v):
    with pytest.raises(ValueError):
        swing(t, v, 0.0, 2e-9)


# DEAD TAP STIMULUS

def test_dead_tap_ring_switches_tap_2_buffer_only():
    text = startup.bench_ring((ROOT / "spice" / "ring.sp").read_text())
    ring = detect.dead_tap_ring(text)
    lines = ring.splitlines()
    assert lines[0].startswith(".subckt ring_detect ")
    assert lines[0].endswith(" kick_mirror held level vdd vss")
    assert "xbuf2 buffer2 p2 vdd vss tap_buf" in lines
    assert "sline2 la16 buffer2 vss held line_switch" in lines
    assert "sheld2 level buffer2 held vss held_switch" in lines
    assert "xbuf2 la16 p2 vdd vss tap_buf" not in lines
    assert "xbuf1 la8 p1 vdd vss tap_buf" in lines
    assert lines[-1] == ".ends ring_detect"


@pytest.mark.parametrize("change", [
    lambda text: text.replace("xbuf2 la16 p2 vdd vss tap_buf\n", ""),
    lambda text: text.replace("xbuf2 la16 p2 vdd vss tap_buf\n", "xbuf2 la16 p2 vdd vss tap_buf\n" * 2),
    lambda text: text.replace(" kick_mirror vdd vss", " vdd vss"),
])
def test_dead_tap_ring_rejects_other_netlists(change):
    text = startup.bench_ring((ROOT / "spice" / "ring.sp").read_text())
    with pytest.raises(ValueError):
        detect.dead_tap_ring(change(text))
