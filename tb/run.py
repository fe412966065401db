#!/usr/bin/env python3
import argparse
import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["eisrot_fb_count.sv", "eisrot_count.sv", "eisrot_lock_detect.sv", "eisrot_sequencer.sv",
           "eisrot_regs.sv", "eisrot_ctrl.sv"]


def build(workdir):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / name for name in SOURCES], hdl_toplevel="eisrot_ctrl",
                 build_dir=pathlib.Path(workdir) / "build", timescale=("1ps", "1ps"),
                 log_file=pathlib.Path(workdir) / "build.log")
    return runner


def run_case(runner, workdir, spec, seed=1):
    """Runs one case in its own simulation; returns its result, with failed checks listed."""
    folder = pathlib.Path(workdir) / spec["name"]
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / "result.json"
    if result_path.exists():
        result_path.unlink()
    python_path = os.pathsep.join([str(ROOT), str(ROOT / "tb"), os.environ.get("PYTHONPATH", "")])
    runner.test(test_module="test_ctrl", hdl_toplevel="eisrot_ctrl", test_dir=folder,
                build_dir=pathlib.Path(workdir) / "build", seed=seed,
                extra_env={"EISROT_CASE": json.dumps(spec), "EISROT_RESULT": str(result_path),
                           "PYTHONPATH": python_path},
                results_xml=str(folder / "results.xml"), log_file=folder / "sim.log")
    if not result_path.exists():
        return {"case": spec["name"], "figures": {}, "checks": {"ran": False}, "failed": ["ran"]}
    return json.loads(result_path.read_text())


def main():
    parser = argparse.ArgumentParser(description="control logic on Icarus around the plant")
    parser.add_argument("--test", required=True, choices=["cold_start", "sequencer"])
    parser.add_argument("--plant", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--workdir", required=True)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()

    sys.path.insert(0, str(ROOT))
    from eisrot.plant import load_table
    load_table(arguments.plant)

    plant = str(pathlib.Path(arguments.plant).resolve())
    workdir = pathlib.Path(arguments.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    runner = build(workdir)
    if arguments.test == "cold_start":
        spec = {"name": "cold_start", "kind": "cold_start", "plant": plant}
        result = run_case(runner, workdir, spec, arguments.seed)
        figures = result["figures"]
        keys = ("locked", "lock_us", "band", "trim", "vctrl_v", "cal_fail", "sense_fail", "kicks")
        if "ran" in result["failed"] or any(key not in figures for key in keys if key != "vctrl_v"):
            print(f"cold_start did not run: {result}", file=sys.stderr)
            return 1
        answer = {key: figures.get(key) for key in keys}
        if answer["vctrl_v"] is None:
            answer["vctrl_v"] = float("nan")
        timed_out = not (answer["locked"] or answer["cal_fail"] or answer["sense_fail"])
    else:
        spec = {"name": "sequencer", "kind": "sequencer", "plant": plant}
        result = run_case(runner, workdir, spec, arguments.seed)
        if "states" not in result["figures"]:
            print(f"sequencer did not run: {result}", file=sys.stderr)
            return 1
        answer = {"states": result["figures"]["states"]}
        timed_out = any(name.endswith("_ended") for name in result["failed"])
    with open(arguments.out, "w") as handle:
        json.dump(answer, handle, indent=1)
    if timed_out:
        print(f"{arguments.test} timed out by cycle count", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
