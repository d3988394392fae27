"""Writes the wrdata tables in this folder. Run from anywhere: python3 make_cases.py"""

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


def write_text(name, text):
    (HERE / name).write_text(text)


# Known answers, as from "ac dec 50 100k 40meg"
f = 10.0 ** (5.0 + np.arange(131) / 50.0)
lp, bp, hp = biquad(f, 2.0e6, 1.0)
write("biquad_q1.dat",
      ["frequency", "lp_re", "lp_im", "bp_re", "bp_im", "hp_re", "hp_im"],
      np.column_stack([f, lp.real, lp.imag, bp.real, bp.imag, hp.real, hp.imag]))

# The same sweep at Q = 2, with complex vectors written as ngspice writes
# them: one name on both the real and the imaginary column.
lp, bp, hp = biquad(f, 2.0e6, 2.0)
write("biquad_q2_complex.dat",
      ["frequency", "i(vlp)", "i(vlp)", "i(vbp)", "i(vbp)", "i(vhp)", "i(vhp)"],
      np.column_stack([f, lp.real, lp.imag, bp.real, bp.imag, hp.real, hp.imag]))

# Garbled tables
short = f[60:65]
_, bp, _ = biquad(short, 2.0e6, 1.0)
rows = np.column_stack([short, bp.real, bp.imag])
good = ["".join(f"{value: .8e} " for value in row) for row in rows]
header = " frequency       bp_re           bp_im          "

write("missing_column.dat", ["frequency", "bp_re", "bp_im"], rows)
write_text("empty.dat", "")
write_text("blank.dat", "\n  \n")
write_text("header_only.dat", header + "\n")
write_text("no_header.dat", "\n".join(good) + "\n")
write_text("short_row.dat", "\n".join([header] + good[:2] + [good[2].rsplit(" ", 2)[0]] + good[3:]) + "\n")
write_text("truncated.dat", "\n".join([header] + good[:4] + [good[4][:20]]))
write_text("bad_field.dat", "\n".join([header] + good[:3] + [good[3].replace("e-0", "x-0", 1)] + good[4:]) + "\n")
write_text("nan_value.dat", "\n".join([header] + good[:1] + [good[1].split()[0] + "  nan  0.0"] + good[2:]) + "\n")
write_text("inf_value.dat", "\n".join([header] + good[:3] + [good[3].split()[0] + "  -inf  0.0"] + good[4:]) + "\n")
write_text("overflow.dat", "\n".join([header] + good[:3] + [good[3].split()[0] + "  1.0e+999  0.0"] + good[4:]) + "\n")
write_text("duplicate_names.dat", "\n".join([" frequency  bp_re  bp_im  bp_re"] + [row + row.split()[1] for row in good]) + "\n")
write_text("triple_name.dat", "\n".join([" frequency  bp  bp  bp"] + [row + row.split()[1] for row in good]) + "\n")

# LP records of benches/thd.sp, 20 to 60 us at 200 kHz, with uneven steps
# of up to 0.1 us. Q = 1 has 1% second harmonic (-40 dB), Q = 2 has 0.4%
# second and 0.3% third (-46.02 dB).
rng = np.random.default_rng(11)
steps = rng.uniform(0.3, 1.0, 700) * 0.1e-6
t = 20.0e-6 + np.concatenate([[0.0], np.cumsum(steps)])
t = np.append(t[t < 60.0e-6], 60.0e-6)
w = 2.0 * np.pi * 200.0e3 * t
q1 = -0.5e-6 + 10.0e-6 * (np.sin(w + 0.3) + 0.01 * np.sin(2.0 * w + 1.4))
q2 = -0.5e-6 + 10.0e-6 * (np.sin(w + 0.3) + 0.004 * np.sin(2.0 * w + 1.4) + 0.003 * np.sin(3.0 * w + 2.1))
write("thd_q1.dat", ["time", "lp"], np.column_stack([t, q1]))
write("thd_q2.dat", ["time", "lp"], np.column_stack([t, q2]))

# the Q = 2 record of a run that stopped at 45 us, and one cut inside a line
early = t <= 45.0e-6
write("thd_ends_early.dat", ["time", "lp"], np.column_stack([t[early], q2[early]]))
record = (HERE / "thd_q2.dat").read_text().splitlines()
write_text("thd_truncated.dat", "\n".join(record[:40] + [record[40][:14]]))

# One point of .noise with pts_per_summary, as ngspice's print writes it.
# The device totals add up to 3.7417e-12 (9 + 4 + 1, squared, in 1e-24).
noise_lines = [
    ("frequency", 2.0e5),
    ("inoise_spectrum", 3.7e-12),
    ("onoise_n.xf.x2.xmpl.nsg13_hv_pmos", 3.0e-12),
    ("onoise_n.xf.x2.xmpl.nsg13_hv_pmos_flicker", 1.0e-12),
    ("onoise_n.xf.x2.xmpl.nsg13_hv_pmos_idid", 2.8284271e-12),
    ("onoise_n.xf.xrq.xr1_fixed.nr1", 2.0e-12),
    ("onoise_n.xf.xrq.xr1_fixed.nr1_body thermal noise", 2.0e-12),
    ("onoise_n.xf.xrq.xr1_fixed.nr1_end 1 parasitic shot noise", 0.0),
    ("onoise_rbp", 1.0e-12),
    ("onoise_rbp_thermal", 1.0e-12),
    ("onoise_spectrum", 3.7416574e-12),
]
write_text("noise_point.dat", "".join(f"{name} = {value:.10e}\n" for name, value in noise_lines))
write_text("noise_unbalanced.dat", "".join(
    f"{name} = {value * (2.0 if name == 'onoise_spectrum' else 1.0):.10e}\n" for name, value in noise_lines))
