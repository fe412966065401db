import numpy as np
import pytest

from eisrot import spice_io


# READ BACK

def test_every_node_voltage(cases):
    voltages = spice_io.read_operating_point(cases / "operating_point_raw.txt")
    assert voltages == {"vdd": 1.2, "mid": 0.6, "xa.inner": 0.3, "n.xa.m1#gp": 0.25}


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("No. Points: 1", "No. Points: 2"), "expected 5 x 2"),
    (lambda text: text.rsplit("\n", 2)[0], "expected 5 x 1"),
    (lambda text: text.replace("Values:", "Data:"), "raw file"),
    (lambda text: text.replace("6.000000000000000e-01", "nan"), "NaN"),
    (lambda text: text.replace("6.000000000000000e-01", "0.6V"), "not a number"),
    (lambda text: text.replace("\tvoltage", "\tcurrent").replace("v(", "i("), "no node voltage"),
    (lambda text: "", "raw file"),
])
def test_garbled_raw_fails(cases, tmp_path, edit, message):
    path = tmp_path / "op.txt"
    path.write_text(edit((cases / "operating_point_raw.txt").read_text()))
    with pytest.raises(ValueError, match=message):
        spice_io.read_operating_point(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        spice_io.read_operating_point(tmp_path / "absent.txt")


# INITIAL CONDITIONS

def test_driven_and_model_nodes_take_none():
    voltages = {"vdd": 1.2, "hold": 1.2, "hold_source": 1.2, "xloop.vc1": 0.58, "n.xloop.m1#gp": 0.3,
                "vctrl": 0.57}
    text = "".join(spice_io.initial_conditions(voltages, {"vdd"}))
    assert text == ".ic v(hold)=1.2 v(vctrl)=0.57 v(xloop.vc1)=0.58\n"


def test_values_keep_their_node():
    # unequal values in both orders, so a swap between names shows
    first = "".join(spice_io.initial_conditions({"a": 0.25, "b": 0.75}))
    second = "".join(spice_io.initial_conditions({"a": 0.75, "b": 0.25}))
    assert first == ".ic v(a)=0.25 v(b)=0.75\n"
    assert second == ".ic v(a)=0.75 v(b)=0.25\n"


def test_long_lists_split_by_eight():
    lines = spice_io.initial_conditions({f"n{index}": index / 10 for index in range(17)})
    assert [line.count("v(") for line in lines] == [8, 8, 1]
    assert all(line.startswith(".ic ") and line.endswith("\n") for line in lines)


def test_nothing_to_hold_fails():
    with pytest.raises(ValueError, match="no node"):
        spice_io.initial_conditions({"vdd": 1.2, "ref_source": 0.0}, {"vdd"})


# BINARY RAW FILE
# An rc step written by the test itself, so that no raw file is kept in the tree.

RAW_HEADER = ("Title: an rc step, written by hand\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
              "No. Variables: 3\nNo. Points: 4       \nVariables:\n\t0\ttime\ttime\n"
              "\t1\tv(out)\tvoltage\n\t2\ti(v1)\tcurrent\nBinary:\n")
RAW_POINTS = [(0.0, 0.0, -1e-3), (1e-9, 0.25, -0.75e-3), (2e-9, 0.5, -0.5e-3), (3e-9, 0.75, -0.25e-3)]


@pytest.fixture
def raw_binary(tmp_path):
    path = tmp_path / "raw_binary.raw"
    path.write_bytes(RAW_HEADER.encode() + np.array(RAW_POINTS, dtype="<f8").tobytes())
    return path

def test_binary_raw_columns(raw_binary):
    columns = spice_io.read_binary_raw(raw_binary)
    assert list(columns) == ["time", "v(out)", "i(v1)"]
    assert columns["time"].tolist() == [0.0, 1e-9, 2e-9, 3e-9]
    assert columns["v(out)"].tolist() == [0.0, 0.25, 0.5, 0.75]
    assert columns["i(v1)"].tolist() == [-1e-3, -0.75e-3, -0.5e-3, -0.25e-3]


def test_binary_raw_being_written_stops_at_its_last_whole_point(raw_binary, tmp_path):
    text = raw_binary.read_bytes()
    path = tmp_path / "run.raw"
    path.write_bytes(text[:-8 * 3 - 5])  # the third point less its last 5 bytes
    columns = spice_io.read_binary_raw(path, complete=False)
    assert columns["v(out)"].tolist() == [0.0, 0.25]
    with pytest.raises(ValueError, match="expected 4 points"):
        spice_io.read_binary_raw(path)


def test_binary_raw_without_its_whole_header(raw_binary, tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(raw_binary.read_bytes().split(b"Binary:")[0])
    assert spice_io.read_binary_raw(path, complete=False) is None
    with pytest.raises(ValueError, match="binary raw file"):
        spice_io.read_binary_raw(path)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(b"No. Variables: 3", b"No. Variables: 4"), "3 vector names, expected 4"),
    (lambda text: text.replace(b"Flags: real", b"Flags: complex"), "only real"),
    (lambda text: text.replace(b"\ti(v1)\t", b"\tv(out)\t"), "twice"),
    (lambda text: text.replace(b"Variables:\n", b"Names:\n"), "binary raw file"),
    (lambda text: text + b"\0" * 8, "expected 4 points"),
])
def test_binary_raw_garbled(raw_binary, tmp_path, edit, message):
    path = tmp_path / "run.raw"
    path.write_bytes(edit(raw_binary.read_bytes()))
    with pytest.raises(ValueError, match=message):
        spice_io.read_binary_raw(path)


def test_binary_raw_not_a_number(raw_binary, tmp_path):
    text = raw_binary.read_bytes()
    path = tmp_path / "run.raw"
    path.write_bytes(text[:-8] + np.array([np.nan]).tobytes())
    with pytest.raises(ValueError, match="NaN"):
        spice_io.read_binary_raw(path)


def test_binary_raw_missing(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        spice_io.read_binary_raw(tmp_path / "absent.raw")
