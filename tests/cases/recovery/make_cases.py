import math
import sys
from pathlib import Path

import numpy as np

STEP_S = 50e-6
VCM = 0.25
VDD = 0.5
TONE_V = 1e-4
GAIN = -100.0


def write(path, time, vectors):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = ["time"] + [name for name, _ in vectors]
    columns = [time] + [np.asarray(values, dtype=float) for _, values in vectors]
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", encoding="ascii") as handle:
        handle.write("".join(f" {name:<15}" for name in names) + "\n")
        for row in zip(*columns):
            handle.write("".join(f"{value: .8e} " for value in row) + "\n")


def record(span, step, offset, gain, fs=None):
    time = np.arange(int(round(span / STEP_S)) + 1) * STEP_S
    tone = TONE_V * np.sin(2 * math.pi * 1e3 * time)
    out = VCM + GAIN * gain(time) * tone + offset(time)
    steps = np.where(time >= 0.05, step, 0.0)
    gate = np.zeros_like(time) if fs is None else fs(time)
    servo = VCM + 0.03 * (time >= 0.05)
    return time, [("vout", out), ("vcm", np.full_like(time, VCM)), ("vemf", tone), ("vstep", steps),
                  ("vfs", gate), ("vs", servo)]


def natural(span=0.25, never=False):
    """Step at 50 ms, OUT 0.2 V off decaying with 20 ms, the tone at half gain for 30 ms."""
    def offset(t):
        decay = 0.2 if never else 0.2 * np.exp(-np.clip(t - 0.05, 0, None) / 20e-3)
        return np.where(t >= 0.05, -decay, 0.0)

    def gain(t):
        return np.where((t >= 0.05) & (t < 0.08), 0.5, 1.0)

    return record(span, 0.02, offset, gain)


def settle():
    """FS high from 50 ms to 51 ms, the tone at 0.8 of its gain until 58 ms, OUT back at 52 ms."""
    def offset(t):
        return np.where((t >= 0.05) & (t < 0.052), 0.2, 0.0)

    def gain(t):
        return np.where((t >= 0.05) & (t < 0.058), 0.8, 1.0)

    def fs(t):
        return np.where((t >= 0.05) & (t < 0.051), VDD, 0.0)

    return record(0.1, 0.2, offset, gain, fs)


def main(folder):
    folder = Path(folder)
    write(folder / "recovery" / "recovery_natural.dat", *natural())
    write(folder / "recovery" / "recovery_settle.dat", *settle())


if __name__ == "__main__":
    main(sys.argv[1])
