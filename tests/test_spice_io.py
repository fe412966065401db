import numpy as np
import pytest

from eisrot import spice_io
from eisrot.spice_io import read_figures, read_wrdata
from eisrot import spice_io


# WRDATA

def test_wrdata_columns(cases):
    data = read_wrdata(cases / "wrdata_tran.txt")
    assert list(data) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert data["time"] == pytest.approx([1.0e-9, 1.001e-9, 1.003e-9, 1.007e-9, 1.015e-9])
    assert data["v(in)"][-1] == pytest.approx(0.15)
    assert data["i(v1)"][1] == pytest.approx(-9.99000999e-06)


def test_wrdata_complex_pair(cases):
    data = read_wrdata(cases / "wrdata_ac.txt")
    assert list(data) == ["frequency", "v(out)"]
    assert data["v(out)"][0] == pytest.approx(9.99960523e-01 - 6.28293727e-03j)
    assert np.isrealobj(data["frequency"])


@pytest.mark.parametrize("name, message", [
    ("wrdata_no_header.txt", "no header"),
    ("wrdata_ragged.txt", "row 3 has 2 fields"),
    ("wrdata_text.txt", "non-numeric field 'nonsense'"),
    ("wrdata_header_only.txt", "no rows"),
    ("wrdata_empty.txt", "empty file"),
    ("wrdata_missing.txt", "cannot read"),
])
def test_wrdata_rejects(cases, name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(cases / name)


def test_wrdata_rejects_repeated_name(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text(" time v(a) v(b) v(a)\n 0 1 2 3\n")
    with pytest.raises(ValueError, match="twice"):
        read_wrdata(path)


def test_wrdata_rejects_nan(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(a)\n 0 1\n 1 nan\n")
    with pytest.raises(ValueError, match="NaN"):
        read_wrdata(path)


# FIGURES

def test_figures_from_a_log(cases):
    figures = read_figures((cases / "figures_bench.txt").read_text())
    assert figures == {
        "td": pytest.approx(6.935673e-10),
        "vmax": pytest.approx(8.886585e-01),
        "spur_dbc": pytest.approx(-61.25),
        "static_error_ps": pytest.approx(3.4),
    }


def test_figures_garbled(cases):
    with pytest.raises(ValueError, match="static_error_ps"):
        read_figures((cases / "figures_garbled.txt").read_text())


@pytest.mark.parametrize("line", [
    "bw_mhz = 4.0 MHz",
    "bw_mhz =",
    "bw_mhz = nan",
    "bw_mhz = inf",
])
def test_figures_reject(line):
    with pytest.raises(ValueError, match="bw_mhz"):
        read_figures(line)


def test_figures_given_twice():
    with pytest.raises(ValueError, match="twice"):
        read_figures("pm_deg = 60\npm_deg = 61\n")
    assert read_figures("pm_deg = 60\npm_deg = 60.0\n") == {"pm_deg": 60.0}


def test_figures_none():
    assert read_figures("no figures here\n") == {}


# DECK FIGURES

def test_deck_figures_known():
    text = "noise line\nFIGURE lead -1.54537E-05\nlead = 3\nFIGURE lag 1.10698E-05\n  FIGURE x 1\n"
    assert spice_io.deck_figures(text, "deck") == {"lead": -1.54537e-05, "lag": 1.10698e-05}
    assert spice_io.deck_figures("no figures here\n", "deck") == {}


@pytest.mark.parametrize("value", ["failed", "$&lag", "nan", "inf", "1.2.3"])
def test_deck_figures_rejects_a_value_not_measured(value):
    with pytest.raises(RuntimeError, match="lag was not measured"):
        spice_io.deck_figures(f"FIGURE lead 1e-6\nFIGURE lag {value}\n", "deck")


def test_driven_source_steps_at_its_edges():
    text = spice_io.driven("hold", [(0, 1.2), (2.0, 0.0)], edge_ns=0.1)
    source, resistor = text.split("\n")
    assert source == "vhold hold_source 0 pwl(0n 1.2 2n 1.2 2.1n 0)"
    assert resistor == "rhold hold_source hold 50"


def test_driven_source_edge_is_not_doubled():
    text = spice_io.driven("kick", [(0, 0.0), (1.0, 1.2), (3.0, 0.0)], edge_ns=0.05)
    assert "1.05n 1.2 3n 1.2 3.05n 0" in text
