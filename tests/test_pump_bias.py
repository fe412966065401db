import re
import shutil
import sys

import pytest

from eisrot import ngspice

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@pytest.fixture
def blocks(cases):
    sys.path.insert(0, str(cases.parent.parent / "benches"))
    import pump_blocks
    sys.path.pop(0)
    return pump_blocks


def run_measures(blocks, cases, tmp_path, name):
    """The bench deck's own control block on a netlist of known currents."""
    bench = (blocks.BENCHES / "pump_bias.sp").read_text()
    control = bench[bench.index(".option"):]
    deck = tmp_path / "bias.sp"
    deck.write_text((cases / name).read_text() + control)
    return ngspice.run(deck, tmp_path)


def printed(blocks, values, capsys):
    blocks.bias(values)
    return dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.MULTILINE))


@pytest.mark.parametrize("name, half_ns, settle_ns", [
    ("bias_overshoot_first.sp", 10 + 22.727, 10 + 120),
    ("bias_dip_first.sp", 10 + 20, 10 + 140),
])
def test_start_up_times(blocks, cases, tmp_path, capsys, name, half_ns, settle_ns):
    values = blocks.figures(run_measures(blocks, cases, tmp_path, name), "pump_bias")
    assert values["fast_iref_end"] == pytest.approx(100e-6, rel=1e-4)
    assert values["fast_iref_half"] == pytest.approx(half_ns * 1e-9, abs=0.2e-9)
    assert values["fast_iref_settle"] == pytest.approx(settle_ns * 1e-9, abs=0.2e-9)
    assert values["slow_iref_end"] == pytest.approx(100e-6, rel=1e-4)
    found = printed(blocks, values, capsys)
    assert float(found["bias_fast_settle_us"]) == pytest.approx(settle_ns * 1e-3, abs=1e-4)
    assert float(found["bias_fast_half_us"]) == pytest.approx(half_ns * 1e-3, abs=1e-4)


def test_disabled_currents_and_bias_voltages(blocks, cases, tmp_path, capsys):
    values = blocks.figures(run_measures(blocks, cases, tmp_path, "bias_overshoot_first.sp"), "pump_bias")
    found = printed(blocks, values, capsys)
    # the bias's own 70 nA apart from the whole supply, 70 nA and 0.3 uA of the pump's resistor
    for key in ("slow", "fast"):
        assert float(found[f"bias_{key}_supply_off_ua"]) == pytest.approx(0.07, abs=1e-4)
        assert float(found[f"supply_{key}_off_ua"]) == pytest.approx(0.37, abs=1e-3)
        assert float(found[f"bias_{key}_off_ua"]) == pytest.approx(0.003, abs=1e-4)
    assert float(found["bias_vbn_v"]) == pytest.approx(0.35)
    assert float(found["bias_vbp_v"]) == pytest.approx(0.75)


def test_dead_bias_fails(blocks, cases, tmp_path):
    # no current never crosses half of its end: the failed measure is an error in the log
    with pytest.raises(RuntimeError, match="iref_half"):
        blocks.figures(run_measures(blocks, cases, tmp_path, "bias_dead.sp"), "pump_bias")


def test_missing_figure_fails(blocks, cases, tmp_path):
    text = run_measures(blocks, cases, tmp_path, "bias_overshoot_first.sp")
    cut = re.sub(r"^FIGURE fast_iref_settle .*$", "", text, flags=re.MULTILINE)
    with pytest.raises(RuntimeError, match="fast_iref_settle"):
        blocks.bias(blocks.figures(cut, "pump_bias"))
