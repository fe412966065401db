import importlib.util

import numpy as np
import pytest

from conftest import ROOT
from eisrot import calibration

SPEC = importlib.util.spec_from_file_location("cycles_bench", ROOT / "benches" / "cycles.py")
cycles = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cycles)


# INITIAL CONDITIONS

def test_the_deck_sources_take_no_initial_condition():
    voltages = {"vdd": 1.2, "hold": 1.2, "hold_source": 1.2, "xloop.vc1": 0.58, "force_on": 1.2,
                "vctrl_force": 0.57, "vctrl": 0.57}
    text = "".join(cycles.spice_io.initial_conditions(voltages, cycles.SOURCED))
    assert text == ".ic v(hold)=1.2 v(vctrl)=0.57 v(xloop.vc1)=0.58\n"


# TRIM

def test_trim_from_the_logic_arithmetic():
    # 66 counts between the force levels: 24 units, trim 8; 54 counts: 29.3 units, trim 13
    # the cycles bench's trim, from the ring held at the two force levels
    assert calibration.level_trim(4.0e9, 4.0e9 + 66 / (128 * 8e-9)) == (8, 66)
    assert calibration.level_trim(4.01e9, 4.01e9 + 54 / (128 * 8e-9)) == (13, 54)


def test_trim_fails_with_the_logic():
    with pytest.raises(RuntimeError, match="calibration fails"):
        calibration.level_trim(4.0e9, 4.0e9 - 1e6)


# REFERENCE

def test_reference_edges_share_the_start():
    stepped, still = cycles.reference_edges(14e-9, -75e-12), cycles.reference_edges(14e-9, 0.0)
    assert stepped.size == still.size == cycles.LOCKED + cycles.AFTER + 2
    assert stepped[0] == still[0] == cycles.CLOSE
    assert stepped[1:cycles.LOCKED + 1] == pytest.approx(14e-9 + 8e-9 * np.arange(cycles.LOCKED))
    assert stepped[:cycles.LOCKED + 1] == pytest.approx(still[:cycles.LOCKED + 1], abs=0)
    assert stepped[cycles.LOCKED + 1:] - still[cycles.LOCKED + 1:] == pytest.approx(-75e-12, abs=1e-18)
