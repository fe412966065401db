import importlib.util

import numpy as np
import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("cycles_bench", ROOT / "benches" / "cycles.py")
cycles = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cycles)


# OPERATING POINT

def test_operating_point_reads_every_node(cases):
    voltages = cycles.read_operating_point(cases / "operating_point_raw.txt")
    assert voltages == {"vdd": 1.2, "mid": 0.6, "xa.inner": 0.3, "n.xa.m1#gp": 0.25}


def test_initial_conditions_skip_sources_and_model_nodes():
    voltages = {"vdd": 1.2, "hold": 1.2, "hold_source": 1.2, "xloop.vc1": 0.58, "n.xloop.m1#gp": 0.3,
                "force_on": 1.2, "vctrl": 0.57}
    text = "".join(cycles.initial_conditions(voltages))
    assert text == ".ic v(hold)=1.2 v(vctrl)=0.57 v(xloop.vc1)=0.58\n"


def test_initial_conditions_split_long_lines():
    lines = cycles.initial_conditions({f"n{index}": index / 10 for index in range(17)})
    assert [line.count("v(") for line in lines] == [8, 8, 1]
    assert all(line.startswith(".ic ") for line in lines)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("No. Points: 1", "No. Points: 2"), "expected 5 x 2"),
    (lambda text: text.rsplit("\n", 2)[0], "expected 5 x 1"),
    (lambda text: text.replace("Values:", "Data:"), "raw file"),
    (lambda text: "", "raw file"),
])
def test_operating_point_rejects(cases, tmp_path, edit, message):
    path = tmp_path / "op.txt"
    path.write_text(edit((cases / "operating_point_raw.txt").read_text()))
    with pytest.raises(ValueError, match=message):
        cycles.read_operating_point(path)


# TRIM

def test_trim_from_the_logic_arithmetic():
    # 66 counts between the force levels: 24 units, trim 8; 54 counts: 29.3 units, trim 13
    points = [(0.6, 4.0e9), (0.45, 4.0e9), (0.75, 4.0e9 + 66 / (128 * 8e-9))]
    assert cycles.logic_trim(points) == (8, 66)
    points = [(0.6, 4.0e9), (0.45, 4.0e9 + 10e6), (0.75, 4.0e9 + 10e6 + 54 / (128 * 8e-9))]
    assert cycles.logic_trim(points) == (13, 54)


def test_trim_fails_with_the_logic():
    points = [(0.6, 4.0e9), (0.45, 4.0e9), (0.75, 4.0e9 - 1e6)]
    with pytest.raises(RuntimeError, match="calibration fails"):
        cycles.logic_trim(points)


# REFERENCE

def test_reference_edges_share_the_start():
    stepped, still = cycles.reference_edges(14e-9, -75e-12), cycles.reference_edges(14e-9, 0.0)
    assert stepped.size == still.size == cycles.LOCKED + cycles.AFTER + 2
    assert stepped[0] == still[0] == cycles.CLOSE
    assert stepped[1:cycles.LOCKED + 1] == pytest.approx(14e-9 + 8e-9 * np.arange(cycles.LOCKED))
    assert stepped[:cycles.LOCKED + 1] == pytest.approx(still[:cycles.LOCKED + 1], abs=0)
    assert stepped[cycles.LOCKED + 1:] - still[cycles.LOCKED + 1:] == pytest.approx(-75e-12, abs=1e-18)
