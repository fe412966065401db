import sys

import pytest

from eisrot.plant import gain_count_difference, logic_trim


# COUNT DIFFERENCE

def test_count_difference_of_the_design_gain():
    # 215 MHz/V over 0.3 V is 64.5 MHz, 66.05 ring cycles in 128 reference cycles at 125 MHz
    low, high = 4e9 - 32.25e6, 4e9 + 32.25e6
    assert gain_count_difference(low, high, 125e6) == 66
    assert logic_trim(gain_count_difference(low, high, 125e6)) == (8, 24)
    # the count window doubles at half the reference
    assert gain_count_difference(low, high, 62.5e6) == 132


def test_count_difference_sign_and_rounding():
    # levels swapped: the difference is negative and the logic's calibration fails
    assert gain_count_difference(4.03e9, 3.97e9, 125e6) == -61
    with pytest.raises(ValueError):
        logic_trim(gain_count_difference(4.03e9, 3.97e9, 125e6))
    # 60.4 and 60.6 counts
    assert gain_count_difference(4e9, 4e9 + 60.4 / 1.024e-6, 125e6) == 60
    assert gain_count_difference(4e9, 4e9 + 60.6 / 1.024e-6, 125e6) == 61


@pytest.mark.parametrize("low, high, reference", [(float("nan"), 4e9, 125e6), (3.9e9, float("inf"), 125e6),
                                                  (3.9e9, 4e9, 0.0), (-3.9e9, 4e9, 125e6), (3.9e9, "4e9", 125e6)])
def test_count_difference_rejects_bad_input(low, high, reference):
    with pytest.raises(ValueError):
        gain_count_difference(low, high, reference)


# DECKS SET FROM THE RUN

@pytest.fixture
def blocks(cases, tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name.lower()}.spice"
        path.write_text("* empty\n")
        monkeypatch.setenv(name, str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    sys.path.insert(0, str(cases.parent.parent / "benches"))
    import pump_blocks
    sys.path.pop(0)
    return pump_blocks


@pytest.mark.parametrize("deck", ["pump_offset", "pump_match"])
def test_decks_take_the_trim_and_lock_voltage(blocks, tmp_path, deck):
    path = blocks.prepare(deck, tmp_path, blocks.SETTING, code=8, level=0.53142)
    text = path.read_text()
    assert ".param code=8 level=0.53142\n" in text
    assert ".param code=16 level=0.6" not in text
    assert "code={code}" in text
    assert "{level}" in text


def test_deck_without_the_default_line_fails(blocks, tmp_path):
    with pytest.raises(RuntimeError, match="no single line"):
        blocks.prepare("pump_offset", tmp_path, ".param code=9 level=0.576", code=8, level=0.53)
