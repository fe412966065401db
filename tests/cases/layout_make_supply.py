# run from this folder; writes the layout_supply_*.txt cases of tests/test_core.py
import numpy as np

STEP = 10e-12
CELLS = 16


def write(name, means, stop=3e-9, columns=range(CELLS), garble=False):
    """Each cell's supply at its mean (A) with a 0.5 mA ripple at 4 GHz."""
    t = np.arange(0, stop + STEP / 2, STEP)
    with open(name, "w") as handle:
        handle.write("time " + " ".join(f"i(v.xring.xcell{k}.vsupply)" for k in columns) + "\n")
        for row, time in enumerate(t):
            fields = [f"{time:.8e}"] + [f"{means[k] + 0.5e-3 * np.sin(2 * np.pi * 4e9 * time):.6e}" for k in columns]
            if garble and row == 120:
                fields[3] = "nan(ind)"
            handle.write(" ".join(fields) + "\n")


rising = [1.0e-3 + 0.01e-3 * k for k in range(CELLS)]
write("layout_supply_rising.txt", rising)
write("layout_supply_falling.txt", rising[::-1])
write("layout_supply_dead.txt", [1.0e-3] * 5 + [-0.02e-3] + [1.0e-3] * 10)
write("layout_supply_no_cell7.txt", rising, columns=[k for k in range(CELLS) if k != 7])
write("layout_supply_garbled.txt", rising, garble=True)
