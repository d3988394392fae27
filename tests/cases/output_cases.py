"""Writes the toggle_* and thd_outputs_* tables in this folder. Run from anywhere: python3 output_cases.py"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
WIDTH = 15


def write(name, names, rows):
    # ngspice's layout: names left-justified in 15 columns, values as % .8e
    lines = ["".join(f" {name:<{WIDTH}}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


# aen toggle records of benches/design/aen_toggle.sp, 25 to 80 us, aen up at
# 30 us and down at 56.25 us. The toggled run has uneven steps of up to 50 ns,
# the reference run a steady 40 ns. After each edge lp deviates by A exp(-t/tau)
# on top of a held part: lp up by 1 uA and held 30 nA, down by -2 uA; bp up
# by 0.4 uA; hp not at all. With tau = 0.5 us and a 100 nA band, lp settles
# 1.151 us after the rise and 1.498 us after the fall, bp 0.693 us.
UP, DOWN, TAU = 30.0e-6, 56.25e-6, 0.5e-6


def outputs(t, toggled):
    w = 2.0 * np.pi * 200.0e3 * t
    lp = 10.0e-6 * np.sin(w - 0.05)
    bp = 1.0e-6 * np.sin(w + 1.47)
    hp = 0.1e-6 * np.sin(w + 3.04)
    if toggled:
        after_up = (t >= UP) & (t < DOWN)
        after_down = t >= DOWN
        lp = lp + np.where(after_up, 30e-9 + 1.0e-6 * np.exp(-(t - UP) / TAU), 0.0)
        lp = lp + np.where(after_down, -2.0e-6 * np.exp(-(t - DOWN) / TAU), 0.0)
        bp = bp + np.where(after_up, 0.4e-6 * np.exp(-(t - UP) / TAU), 0.0)
    return np.column_stack([t, lp, bp, hp])


rng = np.random.default_rng(5)
steps = rng.uniform(0.4, 1.0, 1800) * 50e-9
t = 25.0e-6 + np.concatenate([[0.0], np.cumsum(steps)])
t = np.union1d(np.append(t[t < 80.0e-6], 80.0e-6), [UP, DOWN])
write("toggle_on.dat", ["time", "lp", "bp", "hp"], outputs(t, True))
write("toggle_ref.dat", ["time", "lp", "bp", "hp"], outputs(25.0e-6 + np.arange(1376) * 40e-9, False))
(HERE / "toggle_trim.dat").write_text("trim_code = 7\ntrim_f0_hz = 1.998e+06\n")

# ntch and ap of benches/design/thd_outputs.sp, 20 to 60 us at 200 kHz.
# The second harmonic grows with the input: 0.09% a uA at ntch, so THD is
# -40.9 dB at 10 uA and -37.4 dB at 15 uA, and 0.04% a uA at ap, -41.9 dB at 20 uA.
steps = rng.uniform(0.3, 1.0, 1400) * 0.05e-6
t = 20.0e-6 + np.concatenate([[0.0], np.cumsum(steps)])
t = np.append(t[t < 60.0e-6], 60.0e-6)
w = 2.0 * np.pi * 200.0e3 * t
for amplitude in ("2.5", "5", "10", "15", "20"):
    a = float(amplitude)
    ntch = -a * 1e-6 * (np.sin(w - 0.1) + 0.0009 * a * np.sin(2.0 * w + 0.4))
    ap = -a * 1e-6 * (np.sin(w - 0.2) + 0.0004 * a * np.sin(2.0 * w + 1.1))
    write(f"thd_outputs_{amplitude}ua.dat", ["time", "ntch", "ap"], np.column_stack([t, ntch, ap]))
