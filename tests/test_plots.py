import importlib.util

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

HEADER = "row,where,value,unit,netlist\n"


# STEP RUNS

def test_step_runs_by_column(cases):
    runs = plots.read_step_runs(cases / "step_runs.txt")
    assert runs["edge"].tolist() == [-1, 0, 1, 2]
    assert runs["stepped"].tolist() == [10.0, 84.0, 60.0, 40.0]
    assert runs["model_difference"].tolist() == [0.0, 75.0, 54.0, 32.0]
    assert (runs["stepped"] - runs["still"]).tolist() == runs["difference"].tolist()


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line.rsplit(" ", 1)[0] for line in lines], "rows of 7"),
    (lambda lines: lines[:2], "rows of 7"),
    (lambda lines: [lines[0], lines[2], lines[1], *lines[3:]], "one by one"),
    (lambda lines: [line.replace("84.0", "x") for line in lines], "not a number"),
])
def test_garbled_step_runs_fail(cases, tmp_path, edit, message):
    lines = (cases / "step_runs.txt").read_text().splitlines()
    path = tmp_path / "phase_error.txt"
    path.write_text("\n".join([lines[0], *edit(lines[1:])]) + "\n")
    with pytest.raises(ValueError, match=message):
        plots.read_step_runs(path)


def test_missing_step_runs_fail(tmp_path):
    with pytest.raises(OSError):
        plots.read_step_runs(tmp_path / "absent.txt")


# WORST CORNER

@pytest.mark.parametrize("values, corner, value", [
    ({"tt": 10.6, "ss": 6.0, "ff": 2.8}, "tt", 10.6),
    ({"tt": 2.8, "ss": 6.0, "ff": 10.6}, "ff", 10.6),
])
def test_worst_agreement_either_order(tmp_path, values, corner, value):
    rows = [f"model_agreement,{where},{figure},%,extracted" for where, figure in values.items()]
    (tmp_path / "values.csv").write_text(HEADER + "\n".join(rows + ["loop_bw,tt,40.0,MHz,model"]) + "\n")
    assert plots.worst_agreement(tmp_path) == (corner, value)


def test_worst_agreement_without_the_row_fails(tmp_path):
    (tmp_path / "values.csv").write_text(HEADER + "loop_bw,tt,4.0,MHz,model\n")
    with pytest.raises(ValueError, match="no model_agreement"):
        plots.worst_agreement(tmp_path)
