# run from this folder
import numpy as np

STEP = 4e-12
EDGE = 20e-12


def tap(t, frequency, delay, high, low=0.0):
    """Square wave from low to high with linear EDGE edges, rising at delay + k/frequency."""
    period = 1 / frequency
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - period / 2) / EDGE, 0, 1)
    return low + (high - low) * np.where(phase < period / 2, rise, 1 - fall)


def write(name, frequency, highs, stop=3e-9, lag=45.0, lows=(0.0,) * 4, columns=range(4), garble=False):
    t = np.arange(0, stop + STEP / 2, STEP)
    period = 1 / frequency
    waves = [tap(t, frequency, period / 4 + k * lag / 360 * period, highs[k], lows[k]) for k in range(4)]
    with open(name, "w") as handle:
        handle.write("time " + " ".join(f"v(p{k})" for k in columns) + "\n")
        for row, time in enumerate(t):
            fields = [f"{time:.8e}"] + [f"{waves[k][row]:.6e}" for k in columns]
            if garble and row == 300:
                fields[2] = "nan(ind)"
            handle.write(" ".join(fields) + "\n")


write("ring_fast.txt", 4.4e9, (1.2, 1.1, 1.15, 1.05))
write("ring_slow.txt", 3.6e9, (1.0, 1.2, 1.1, 1.15))
write("ring_reversed.txt", 4.4e9, (1.2,) * 4, lag=-45.0)
write("ring_dead_p1.txt", 4.4e9, (1.2, 0.85, 1.2, 1.2), lows=(0.0, 0.35, 0.0, 0.0))
write("ring_dead_p3.txt", 4.4e9, (1.2, 1.2, 1.2, 0.85), lows=(0.0, 0.0, 0.0, 0.35))
write("ring_short.txt", 4.4e9, (1.2,) * 4, stop=2e-9)
write("ring_no_p3.txt", 4.4e9, (1.2,) * 4, columns=range(3))
write("ring_garbled.txt", 4.4e9, (1.2,) * 4, garble=True)
