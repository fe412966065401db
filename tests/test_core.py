import importlib.util
import sys

import numpy as np
import pytest

from conftest import ROOT
from eisrot.measure import coverage_margin

# the bench imports its neighbour kick.py, as it does when run from benches/
if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("core_bench", ROOT / "benches" / "core.py")
core = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(core)

VDD = 1.2
WINDOW = (1e-9, 3e-9)


@pytest.fixture
def ring(cases):
    return lambda name: cases / "core" / name


# COVERAGE MARGIN

@pytest.mark.parametrize("highest, lowest, margin", [
    (4.436e9, 3.644e9, 256e6),    # low side the worse
    (4.2e9, 3.5e9, 100e6),        # high side the worse
    (4.05e9, 3.8e9, -50e6),       # top edge missed
    (4.3e9, 3.97e9, -70e6),       # bottom edge missed
    (4.0e9, 3.95e9, -100e6),      # both missed
])
def test_coverage_margin_known(highest, lowest, margin):
    assert coverage_margin(highest, lowest) == pytest.approx(margin, abs=1e3)


def test_coverage_margin_other_edges():
    assert coverage_margin(4.436e9, 3.644e9, low_edge=3.7e9, high_edge=4.3e9) == pytest.approx(56e6, abs=1e3)
    assert coverage_margin(4.436e9, 3.644e9, low_edge=3.8e9, high_edge=4.4e9) == pytest.approx(36e6, abs=1e3)


def test_coverage_margin_takes_numpy_scalars():
    assert coverage_margin(np.float64(4.2e9), np.float32(3.5e9)) == pytest.approx(100e6, abs=1e3)


@pytest.mark.parametrize("highest, lowest", [
    (8.872e9, 3.644e9),   # both edges counted
    (4.436e9, 1.822e9),   # half the lowest
    (2.218e9, 1.822e9),   # both halved
    (4.436, 3.644),       # GHz
    (4436.0, 3644.0),     # MHz
])
def test_coverage_margin_rejects_unit_slip(highest, lowest):
    with pytest.raises(ValueError, match="factor of 2"):
        coverage_margin(highest, lowest)


def test_coverage_margin_rejects_swapped():
    with pytest.raises(ValueError, match="not below"):
        coverage_margin(3.644e9, 4.436e9)


@pytest.mark.parametrize("highest, lowest, message", [
    (None, 3.644e9, "number"),
    ("4.436e9", 3.644e9, "number"),
    (4.436e9, [3.644e9], "number"),
    (True, 3.644e9, "number"),
    (float("nan"), 3.644e9, "finite"),
    (4.436e9, float("inf"), "finite"),
    (4.436e9, -3.644e9, "positive"),
    (4.436e9, 0, "positive"),
])
def test_coverage_margin_rejects_garbled(highest, lowest, message):
    with pytest.raises(ValueError, match=message):
        coverage_margin(highest, lowest)


def test_coverage_margin_rejects_edges_out_of_order():
    with pytest.raises(ValueError, match="low_edge"):
        coverage_margin(4.436e9, 3.644e9, low_edge=4.1e9, high_edge=3.9e9)


def test_coverage_margin_needs_both():
    with pytest.raises(TypeError):
        coverage_margin(4.436e9)


# RUN READING

@pytest.mark.parametrize("name, frequency, least", [
    ("ring_fast.txt", 4.4e9, 1.05),   # least swing on the last tap
    ("ring_slow.txt", 3.6e9, 1.0),    # least swing on the first tap
])
def test_read_case_known(ring, name, frequency, least):
    measured, lag, swing = core.read_case(ring(name), VDD, *WINDOW)
    assert measured == pytest.approx(frequency, rel=1e-6)
    assert lag == pytest.approx(45, abs=3)  # the taps' unequal swings move their crossings up to 2.6 degrees
    assert swing == pytest.approx(least, abs=1e-6)


def test_read_case_rejects_reversed(ring):
    with pytest.raises(RuntimeError, match="not about 45"):
        core.read_case(ring("ring_reversed.txt"), VDD, *WINDOW)


@pytest.mark.parametrize("name, tap", [("ring_dead_p1.txt", "tap 1 "), ("ring_dead_p3.txt", "tap 3 ")])
def test_read_case_rejects_dead_tap(ring, name, tap):
    with pytest.raises(RuntimeError, match=tap):
        core.read_case(ring(name), VDD, *WINDOW)


def test_read_case_rejects_short_run(ring):
    with pytest.raises(RuntimeError, match="before the window's end"):
        core.read_case(ring("ring_short.txt"), VDD, *WINDOW)


def test_read_case_rejects_missing_tap(ring):
    with pytest.raises(RuntimeError, match=r"no v\(p3\)"):
        core.read_case(ring("ring_no_p3.txt"), VDD, *WINDOW)


def test_read_case_rejects_garbled(ring):
    with pytest.raises(ValueError, match="non-numeric"):
        core.read_case(ring("ring_garbled.txt"), VDD, *WINDOW)


def test_read_case_rejects_missing_file(ring):
    with pytest.raises(ValueError, match="cannot read"):
        core.read_case(ring("ring_absent.txt"), VDD, *WINDOW)


def test_read_case_needs_three_edges(ring):
    with pytest.raises(RuntimeError, match="edge"):
        core.read_case(ring("ring_fast.txt"), VDD, 2.6e-9, 3e-9)


# DECK

def test_deck_kicks_in_band_8_then_steps(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rtwo_cell a b vctrl b0 b1 b2 b3 hold vdd vss\n.ends rtwo_cell\n")
    path, data = core.deck("band15_lowest", 15, 0.3, (tmp_path / "header.spice", netlist, tmp_path), VDD)
    text = path.read_text()
    step = f"{core.BAND_STEP:g}n"
    # band 8 is b3 alone; band 15 raises b0 to b2 at the step
    for bit in range(3):
        assert f"vb{bit} b{bit}_source 0 pwl(0n 0 {step} 0 " in text
    assert f"vb3 b3_source 0 pwl(0n 1.2 {step} 1.2 " in text
    assert "tap_buf.sp" in text and "kick.sp" in text
    assert "rtwo_cell.sp" not in text
    assert f"vvctrl vctrl_source 0 pwl(0n 0.6 {core.VCTRL_MOVE:g}n 0.6 {core.VCTRL_MOVE + core.EDGE:g}n 0.3)" in text
    assert "set num_threads=1" in text
    assert data == tmp_path / "band15_lowest.dat"


def test_deck_needs_the_drawn_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tap_buf in out vdd vss\n.ends tap_buf\n")
    with pytest.raises(RuntimeError, match="no rtwo_cell"):
        core.deck("band0_highest", 0, 0.9, (tmp_path / "header.spice", netlist, tmp_path), VDD)


# SUPPLY CURRENT

RISING = [1.0e-3 + 0.01e-3 * k for k in range(16)]


@pytest.mark.parametrize("name, means", [
    ("layout_supply_rising.txt", RISING),
    ("layout_supply_falling.txt", RISING[::-1]),
])
def test_read_supply_known(cases, name, means):
    # whole cycles of the 4 GHz ripple in the window
    currents = core.read_supply(cases / name, *WINDOW)
    assert currents == pytest.approx(means, abs=1e-8)
    assert int(np.argmax(currents)) == int(np.argmax(means))


def test_read_supply_rejects_dead_cell(cases):
    with pytest.raises(RuntimeError, match="cell 5 draws -0.020 mA"):
        core.read_supply(cases / "layout_supply_dead.txt", *WINDOW)


def test_read_supply_rejects_missing_cell(cases):
    with pytest.raises(RuntimeError, match=r"no i\(v\.xring\.xcell7\.vsupply\)"):
        core.read_supply(cases / "layout_supply_no_cell7.txt", *WINDOW)


def test_read_supply_rejects_tap_file(ring):
    with pytest.raises(RuntimeError, match=r"no i\(v\.xring\.xcell0\.vsupply\) and 15 more"):
        core.read_supply(ring("ring_fast.txt"), *WINDOW)


def test_read_supply_rejects_garbled(cases):
    with pytest.raises(ValueError, match="non-numeric"):
        core.read_supply(cases / "layout_supply_garbled.txt", *WINDOW)


def test_read_supply_rejects_missing_file(cases):
    with pytest.raises(ValueError, match="cannot read"):
        core.read_supply(cases / "layout_supply_absent.txt", *WINDOW)


def test_read_supply_rejects_empty_window(cases):
    with pytest.raises(RuntimeError, match="fewer than three points"):
        core.read_supply(cases / "layout_supply_rising.txt", 4e-9, 5e-9)


@pytest.mark.parametrize("highest, lowest, largest", [
    ([1.1e-3, 1.3e-3], [1.4e-3, 1.2e-3], 1.4e-3),   # largest cell in the low case
    ([1.4e-3, 1.2e-3], [1.1e-3, 1.3e-3], 1.4e-3),   # largest cell in the high case
])
def test_supply_figures_pick_largest_cell(highest, lowest, largest):
    figures = core.supply_figures(np.array(highest), np.array(lowest))
    assert figures["cell_supply_max_ma"] == pytest.approx(largest)
    assert figures["cell_supply_highest_ma"] == pytest.approx(np.mean(highest))
    assert figures["cell_supply_lowest_ma"] == pytest.approx(np.mean(lowest))


# SUPPLY SENSING

def test_sensed_wraps_the_drawn_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt rtwo_cell a b vctrl b0 b1 b2 b3 hold vdd vss\nX1 b a vdd vdd sg13_lv_pmos w=30u l=0.13u ng=16\n.ends\n")
    text = core.sensed(netlist, tmp_path).read_text()
    assert ".subckt rtwo_cell_drawn a b vctrl b0 b1 b2 b3 hold vdd vss\n" in text
    assert ".subckt rtwo_cell a b vctrl b0 b1 b2 b3 hold vdd vss\nvsupply vdd supply 0\n" in text
    assert "xdrawn a b vctrl b0 b1 b2 b3 hold supply vss rtwo_cell_drawn\n" in text
    assert text.count(".subckt") == 2 and text.rstrip().endswith(".ends rtwo_cell")


def test_sensed_keeps_port_order(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".SUBCKT rtwo_cell vss vdd hold b3 b2 b1 b0 vctrl b a\n.ENDS rtwo_cell\n")
    text = core.sensed(netlist, tmp_path).read_text()
    assert "xdrawn vss supply hold b3 b2 b1 b0 vctrl b a rtwo_cell_drawn" in text
    assert ".ends rtwo_cell_drawn" in text


def test_sensed_needs_vdd(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rtwo_cell a b vctrl b0 b1 b2 b3 hold vcc vss\n.ends\n")
    with pytest.raises(RuntimeError, match="no vdd port"):
        core.sensed(netlist, tmp_path)
