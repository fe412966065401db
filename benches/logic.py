import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import run  # noqa: E402

CORNERS = ("tt", "ss", "ff")
CONTROL, TRIM_OVERRIDE = 0x0, 0x2
RAILED_BAND = 7  # holds 4.0 GHz nearest mid-window at tt (osc bench)

# Known misses, each also a row of signoff/pending. They are run and printed but not counted in
# failures; a listed case that passes is a failure, so the list cannot go stale.
LISTED_MISSES = {
    # the divider's release offset at ff (-544 ps) lets the first pump pulses take vctrl out of the
    # control window on the ff pump current
    "closure_window_ff": "closure_in_window",
}


def table(corner):
    return str(ROOT / "tests" / "cases" / f"plant_{corner}.json")


def cases():
    listed = [{"name": "reset", "kind": "reset", "plant": table("tt")}]

    # COLD START AND CLOSURE AT EVERY CORNER
    for corner in CORNERS:
        listed.append({"name": f"cold_start_{corner}", "kind": "cold_start", "plant": table(corner)})
        listed.append({"name": f"closure_window_{corner}", "kind": "cold_start", "plant": table(corner),
                       "closure_window": True})
        for side in ("lower", "upper"):
            for percent in (5, 50, 95):
                listed.append({"name": f"target_{side}_{percent}_{corner}", "kind": "cold_start",
                               "plant": table(corner),
                               "edits": [{"kind": "target_step", "side": side, "fraction": percent / 100}]})
        for state in (0, 8, 16, 24, 31):
            listed.append({"name": f"frozen_{state}_{corner}", "kind": "cold_start", "plant": table(corner),
                           "divider_state": state})

    # LOCK DETECTOR
    tt = table("tt")
    listed += [
        {"name": "edge_sweep", "kind": "disturb", "plant": tt, "disturb": "sweep", "seed": 5},
        {"name": "railed_14mhz", "kind": "railed", "plant": tt, "band": RAILED_BAND,
         "edits": [{"kind": "band_top", "band": RAILED_BAND, "hz": 4.0e9 - 14e6}]},
        {"name": "true_slip", "kind": "disturb", "plant": tt, "disturb": "slip"},
        {"name": "excursion_3ns", "kind": "disturb", "plant": tt, "disturb": "excursion"},
    ]

    # START-UP
    listed += [
        {"name": "backwards_start", "kind": "cold_start", "plant": tt, "kicks": 2,
         "edits": [{"kind": "starts", "starts": [["ccw", "cw"]]}]},
        {"name": "mode3_start", "kind": "cold_start", "plant": table("ff"), "kicks": 2,
         "edits": [{"kind": "starts", "starts": [["mode3", "cw"]]}]},
        {"name": "never_right", "kind": "cold_start", "plant": tt, "expect": "sense_fail",
         "edits": [{"kind": "starts", "starts": [["ccw", "none", "mode3", "ccw"]]}]},
    ]

    # CALIBRATIONS THAT CANNOT SUCCEED
    listed += [
        {"name": "no_band_reaches", "kind": "cold_start", "plant": tt, "expect": "cal_fail",
         "edits": [{"kind": "scale", "factor": 0.89}]},
        {"name": "gain_too_high", "kind": "cold_start", "plant": tt, "expect": "cal_fail",
         "edits": [{"kind": "gain", "factor": 3.0}]},
        {"name": "gain_too_low", "kind": "cold_start", "plant": tt, "expect": "cal_fail",
         "edits": [{"kind": "gain", "factor": 0.3}]},
        {"name": "zero_gain", "kind": "cold_start", "plant": tt, "expect": "cal_fail",
         "edits": [{"kind": "flat"}]},
    ]

    # RESET AND OVERRIDES
    listed += [
        {"name": "reset_in_calibration", "kind": "reset_middle", "plant": tt, "reset_at": 200},
        {"name": "band_override", "kind": "disturb", "plant": tt, "disturb": "override", "offsets": [1, -1]},
    ]

    # LOCK DETECTOR AND OVERRIDES (R4-5)
    listed += [
        {"name": "win_on_256th_cycle", "kind": "lock_event", "plant": tt, "event": "win"},
        {"name": "slip_on_256th_cycle", "kind": "lock_event", "plant": tt, "event": "slip"},
        {"name": "slip_with_lol_clear", "kind": "lol_clear", "plant": tt},
        # four win cycles, two synchronizer stages, the win history, then lol
        {"name": "win_synchronizer", "kind": "win_latency", "plant": tt, "cycles": 7},
        {"name": "trim_override_reversed", "kind": "cold_start", "plant": tt, "expect": "cal_fail",
         "writes": [[TRIM_OVERRIDE, 16], [CONTROL, 2]], "edits": [{"kind": "gain", "factor": -1.0}]},
        {"name": "trim_override_zero_gain", "kind": "cold_start", "plant": tt, "expect": "cal_fail",
         "writes": [[TRIM_OVERRIDE, 16], [CONTROL, 2]], "edits": [{"kind": "flat"}]},
        {"name": "trim_override_cleared", "kind": "trim_override", "plant": tt, "trim": 16},
        {"name": "restart_in_bias", "kind": "restart_in_bias", "plant": tt, "restart_at": 5},
    ]

    # CLEAN STARTS (R4-1, R5-4)
    listed += [
        {"name": "restart_kick_band", "kind": "restart_kick", "plant": tt},
        {"name": "override_15_kick_band", "kind": "override_kick", "plant": table("ss"), "band": 15},
        {"name": "dead_tap_retry", "kind": "cold_start", "plant": tt, "kicks": 2,
         "edits": [{"kind": "starts", "starts": [["dead", "cw"]]}]},
        {"name": "dead_taps_always", "kind": "cold_start", "plant": tt, "expect": "sense_fail",
         "edits": [{"kind": "starts", "starts": [["dead"]]}]},
        {"name": "final_band_dead", "kind": "cold_start", "plant": tt, "expect": "sense_fail",
         "final_band_read": 7, "edits": [{"kind": "dead_bands", "bands": [7]}]},
    ]
    return listed


def number(value):
    if isinstance(value, bool):
        return int(value)
    return value if isinstance(value, (int, float)) else None


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work" / "logic" / "bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    progress = folder / "progress.txt"
    runner = run.build(folder / "icarus")
    listed = cases()
    failures, crashed, unknown = 0, [], None
    started = time.time()
    for index, spec in enumerate(listed):
        result = run.run_case(runner, folder / "icarus", spec)
        failed = result["failed"]
        if spec["name"] in LISTED_MISSES:
            expected = LISTED_MISSES[spec["name"]]
            print(f"# {spec['name']}: listed miss ({expected}), failed {', '.join(failed) or 'nothing'}")
            failed = [check for check in failed if check != expected] + ([] if expected in failed else ["listed_miss_passed"])
        failures += len(failed)
        if "ran" in failed:
            crashed.append(spec["name"])
        if spec["kind"] == "reset" and "unknown_outputs" in result["figures"]:
            unknown = result["figures"]["unknown_outputs"]
        print(f"{spec['name']}_failed = {len(failed)}")
        for key, value in result["figures"].items():
            if number(value) is not None:
                print(f"{spec['name']}_{key} = {number(value):.6g}")
        if failed:
            print(f"# {spec['name']}: failed {', '.join(failed)}")
        with open(progress, "a") as handle:
            handle.write(f"{index + 1}/{len(listed)} {spec['name']} failed {len(failed)} "
                         f"at {time.time() - started:.0f} s\n")
    print(f"failures = {failures}")
    print(f"listed_misses = {len(LISTED_MISSES)}")
    if unknown is None:
        print("# the reset test did not run", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    if crashed:
        print(f"# cases that did not run: {', '.join(crashed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
