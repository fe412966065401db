import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, os.getcwd())
sys.path.insert(0, str(Path(__file__).resolve().parent))
import pump_blocks  # noqa: E402
from eisrot import ngspice, pump_measure  # noqa: E402

# The crossings run the bias's start-up deck of the pump bench too.
BIAS = os.environ.get("EISROT_MATCH_BIAS", "0") == "1"


def main():
    _, _, folder = ngspice.signoff_environment()
    vdd = ngspice.corner_parameter("vdd")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    (Path(folder) / "progress.txt").write_text("")

    # trim and lock voltage from this sample's own ring, as the pump bench finds them
    with ThreadPoolExecutor(2) as pool:
        found = pump_blocks.calibration(folder, vdd, corner, pool)
    pump_blocks.print_calibration(found)
    code, level = found["trim"], found["v_lock"]

    deck = pump_blocks.prepare("pump_match", folder, pump_blocks.SETTING, code=code, level=level)
    values = pump_blocks.figures(ngspice.run(deck, folder), "pump_match")
    up, down, idle = pump_blocks.need(values, "pump_match", "up", "dn", "idle")
    down = -down
    print(f"match_code = {code}")
    print(f"match_vctrl_v = {level:.4f}")
    print(f"match_up_ma = {up * 1e3:.4f}")
    print(f"match_down_ma = {down * 1e3:.4f}")
    print(f"match_vc1_na = {abs(idle) * 1e9:.3f}")
    print(f"match_up_over_down_pct = {(up - down) / ((up + down) / 2) * 100:.3f}")
    print(f"match_pct = {pump_measure.worst_mismatch_pct([up], [down]):.3f}")

    if BIAS:
        deck = pump_blocks.prepare("pump_bias", folder)
        pump_blocks.bias(pump_blocks.figures(ngspice.run(deck, folder), "pump_bias"))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    pump_blocks.progress(folder, "done")


if __name__ == "__main__":
    main()
