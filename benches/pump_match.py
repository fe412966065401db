import os
import sys
from pathlib import Path

sys.path.insert(0, os.getcwd())
sys.path.insert(0, str(Path(__file__).resolve().parent))
import pump_blocks  # noqa: E402
from eisrot import ngspice, pump_measure  # noqa: E402

# The logic's trim at tt (model bench: 9; settle bench: 10) and the lock bench's vctrl in lock at tt.
# The crossings run the same point, so their figures compare with typical.
CODE = int(os.environ.get("EISROT_MATCH_CODE", "9"))
LEVEL = float(os.environ.get("EISROT_MATCH_VCTRL", "0.576"))
DEFAULTS = ".param code=9 level=0.576"
# The crossings run the bias's start-up deck of the pump bench too.
BIAS = os.environ.get("EISROT_MATCH_BIAS", "0") == "1"


def main():
    _, _, folder = ngspice.signoff_environment()
    deck = pump_blocks.prepare("pump_match", folder)
    text = deck.read_text()
    if DEFAULTS not in text:
        raise RuntimeError(f"pump_match.sp: no line '{DEFAULTS}' to set the code and level")
    deck.write_text(text.replace(DEFAULTS, f".param code={CODE} level={LEVEL}"))
    values = pump_blocks.figures(ngspice.run(deck, folder), "pump_match")
    up, down, idle = pump_blocks.need(values, "pump_match", "up", "dn", "idle")
    down = -down
    print(f"match_code = {CODE}")
    print(f"match_vctrl_v = {LEVEL:.4f}")
    print(f"match_up_ma = {up * 1e3:.4f}")
    print(f"match_down_ma = {down * 1e3:.4f}")
    print(f"match_vc1_na = {abs(idle) * 1e9:.3f}")
    print(f"match_up_over_down_pct = {(up - down) / ((up + down) / 2) * 100:.3f}")
    print(f"match_pct = {pump_measure.worst_mismatch_pct([up], [down]):.3f}")

    if BIAS:
        deck = pump_blocks.prepare("pump_bias", folder)
        pump_blocks.bias(pump_blocks.figures(ngspice.run(deck, folder), "pump_bias"))


if __name__ == "__main__":
    main()
