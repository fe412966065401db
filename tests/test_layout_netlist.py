import importlib.util

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("rtwo_cell_netlist", ROOT / "layout" / "rtwo_cell_netlist.py")
netlist = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(netlist)

JUNCTIONS = ("ad=", "as=", "pd=", "ps=")


@pytest.fixture
def fingers(cases):
    return lambda name="layout_fingers.spice": (cases / name).read_text()


def devices(text):
    """Merged transistors by their nets and model: (w in um, ng, the line's other fields)."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5] in netlist.TRANSISTORS:
            values = dict(field.split("=", 1) for field in fields[6:])
            found[tuple(fields[1:6])] = (float(values["w"].rstrip("u")), int(values["ng"]), values)
    return found


# MERGE

def test_merge_counts_fingers(fingers):
    text, merged = netlist.merged(fingers())
    assert len(merged) == 4
    assert sum(one["ng"] for one in merged.values()) == 10
    found = devices(text)
    assert found[("vctrl", "ga0", "vctrl", "vss", "sg13_lv_nmos")][:2] == (pytest.approx(21.5), 4)
    assert found[("b", "a", "vss", "vss", "sg13_lv_nmos")][:2] == (pytest.approx(4.5), 3)
    assert found[("a", "b", "vdd", "vdd", "sg13_lv_pmos")][:2] == (pytest.approx(3.75), 2)
    assert found[("a", "hold", "b", "vss", "sg13_lv_nmos")][:2] == (pytest.approx(3.0), 1)


def test_merge_drops_junctions(fingers):
    # Magic put the varactor's whole diffusion, 75 um2 and 587 um, on its first finger
    text, _ = netlist.merged(fingers())
    for line in text.splitlines():
        if any(model in line for model in netlist.TRANSISTORS):
            assert not any(f" {name}" in line for name in JUNCTIONS), line


def test_merge_keeps_varactor_mode(fingers):
    found = devices(netlist.merged(fingers())[0])
    varactor = found[("vctrl", "ga0", "vctrl", "vss", "sg13_lv_nmos")][2]
    assert varactor["rfmode"] == "1" and varactor["l"] == "0.3u" and varactor["pre_layout"] == "0"
    inverter = found[("b", "a", "vss", "vss", "sg13_lv_nmos")][2]
    assert "rfmode" not in inverter


def test_merge_keeps_other_devices(fingers):
    text, _ = netlist.merged(fingers())
    assert "X10 a vss cap_cmim l=11.4u w=11.4u" in text
    assert "Cw0 a b 1.21569e-14" in text
    assert text.count(".subckt rtwo_cell") == 1 and text.rstrip().endswith(".ends")
    assert "extracted by hand" not in text


@pytest.mark.parametrize("name, message", [
    ("layout_fingers_unknown_parameter.spice", "unexpected parameters"),
    ("layout_fingers_merged.spice", "already merged"),
    ("layout_fingers_bad_width.spice", "not a number"),
    ("layout_fingers_no_ends.spice", "no .ends"),
])
def test_merge_rejects_garbled(fingers, name, message):
    with pytest.raises(ValueError, match=message):
        netlist.merged(fingers(name))


def test_merge_rejects_no_transistor():
    with pytest.raises(ValueError, match="no transistor"):
        netlist.merged(".subckt rtwo_cell a b\nC0 a b 1f\n.ends\n")
