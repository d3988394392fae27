"""Writes the cascade_* tables in this folder. Run from anywhere: python3 cascade_cases.py"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
WIDTH = 15


def biquad(f, f0, q):
    s = 1j * f / f0
    d = s * s + s / q + 1.0
    return 1.0 / d, (s / q) / d, s * s / d


def write(name, names, rows):
    # ngspice's layout: names left-justified in 15 columns, values as % .8e
    lines = ["".join(f" {name:<{WIDTH}}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


# Two staggered sections, as the cascade bench's "ac dec 100 1e5 2e7" writes
# them with complex vectors: A at 1.9 MHz, Q = 2, with a passband gain of
# 0.95, and B at 2.1 MHz, Q = 1.8, driven by A's band-pass.
f = 10.0 ** (5.0 + np.arange(231) / 100.0)
lpa, bpa, hpa = (0.95 * h for h in biquad(f, 1.9e6, 2.0))
lpb, bpb, hpb = (bpa * h for h in biquad(f, 2.1e6, 1.8))
names, columns = ["frequency"], [f]
for name, h in (("lpa", lpa), ("hpa", hpa), ("lpb", lpb), ("bpb", bpb), ("hpb", hpb)):
    names += [name, name]
    columns += [h.real, h.imag]
write("cascade_staggered.dat", names, np.column_stack(columns))
