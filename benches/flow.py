import os
import pathlib
import resource
import shutil
import subprocess
import sys
import time

from eisrot import flow_reports

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
WORK = pathlib.Path("build/flow")
CONFIG = "flow/config.mk"
TIMEOUT_S = 1800


def stage_folder(kind):
    return WORK / kind / "ihp-sg13g2" / "eisrot_ctrl" / "base"


def flow_make(arguments, log_path, progress):
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}", *arguments]
    # yosys-abc hangs where TMPDIR is long and TERM unset
    environment = dict(os.environ, TMPDIR="/tmp")
    progress.write(f"{time.strftime('%H:%M:%S')} {' '.join(command)}\n")
    progress.flush()
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                timeout=TIMEOUT_S)
    progress.write(f"{time.strftime('%H:%M:%S')} exit {result.returncode}, log {log_path}\n")
    progress.flush()
    if result.returncode != 0:
        raise RuntimeError(f"flow step {' '.join(arguments) or 'all'} failed, exit {result.returncode}, "
                           f"see {log_path}")


def read(path):
    path = ROOT / path
    if not path.is_file():
        raise FileNotFoundError(f"missing report {path}")
    return path.read_text()


def main():
    run_folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench"))
    run_folder.mkdir(parents=True, exist_ok=True)

    # A result left from an earlier run must not stand in for this one.
    shutil.rmtree(ROOT / WORK, ignore_errors=True)

    started = time.monotonic()
    with open(run_folder / "progress.log", "w") as progress:
        flow_make([], run_folder / "flow.log", progress)
        flow_make(["run", "RUN_SCRIPT=flow/report.tcl", "RUN_LOG_NAME_STEM=7_report"],
                  run_folder / "report.log", progress)
    wall = time.monotonic() - started
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    # FIGURES
    report = read(run_folder / "report.log")
    findings = flow_reports.check_setup_findings(report)
    if findings:
        raise RuntimeError("untimed paths in the routed design: " + "; ".join(findings))
    setup, hold, by_corner = flow_reports.worst_slacks(report)
    power = flow_reports.total_power_mw(report)
    area, utilization = flow_reports.design_area(report)
    cells = flow_reports.cell_count(read(stage_folder("logs") / "6_report.json"))
    violations = flow_reports.route_violations(read(stage_folder("reports") / "5_route_drc.rpt"),
                                               read(stage_folder("logs") / "5_2_route.log"))

    for (corner, kind), slack in sorted(by_corner.items()):
        name = "setup" if kind == "max" else "hold"
        print(f"{name}_slack_{corner}_ns = {slack:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"power_mw = {power:.4f}")
    print(f"cell_count = {cells}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"utilization_pct = {utilization:.1f}")
    print(f"flow_wall_s = {wall:.1f}")
    print(f"flow_cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
