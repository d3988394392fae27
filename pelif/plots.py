"""Datasheet plots, drawn from the data files that a signoff run leaves in build/,
and from the full-scale and model records under runs/.

    python3 -m pelif.plots BUILD_FOLDER OUT_FOLDER
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure  # noqa: E402


def response(table_path, out_path, title):
    table = measure.read_table(table_path)
    f = table["frequency"]
    fig, axis = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for name, label in (("lp", "LP"), ("bp", "BP"), ("hp", "HP")):
        h = table[f"{name}_re"] + 1j * table[f"{name}_im"]
        axis.semilogx(f, 20 * np.log10(np.abs(h)), label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output / input current (dB)")
    axis.set_ylim(-40, 10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    axis.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out_path)
    plt.close(fig)


def outputs_response(outputs_folder, output):
    """Frequency and the complex response of ntch or ap at each Q setting, from the outputs bench.

    Both pins sink their response, so the sign is turned to read as the
    input's own, as lp, bp and hp do.
    """
    curves = []
    for q, name in ((1, "outputs.txt"), (2, "outputs_q2.txt")):
        table = measure.read_table(outputs_folder / name, required=("frequency", f"{output}_re", f"{output}_im"))
        curves.append((q, table["frequency"], -(table[f"{output}_re"] + 1j * table[f"{output}_im"])))
    return curves


def notch_allpass(outputs_folder, out_folder):
    pictures = (
        ("ntch", "ntch_tt.png", "notch output ntch", (-60, 5), (-180, 180)),
        ("ap", "ap_tt.png", "all-pass output ap", (-2, 2), (-450, 0)),
    )
    for output, file_name, label, limits, turn in pictures:
        curves = outputs_response(outputs_folder, output)
        fig, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.0, 4.0), dpi=100, sharex=True)
        for q, f, h in curves:
            inside = f >= 1e5
            magnitude.semilogx(f[inside], 20 * np.log10(np.abs(h[inside])), label=f"Q = {q}")
            # The notch's phase steps by about 180 deg at f0, up or down as the
            # residual falls, so it is kept wrapped; the all-pass turns through 360.
            turned = np.unwrap(np.angle(h)) if output == "ap" else np.angle(h)
            phase.semilogx(f[inside], np.degrees(turned)[inside])
        if output == "ap":
            # the all-pass rows' band, f0/10 to 10 f0
            magnitude.fill_between([2e5, 2e7], -0.5, 0.5, color="0.9", zorder=0)
        magnitude.set_ylim(*limits)
        magnitude.set_ylabel("gain (dB)")
        magnitude.legend(fontsize=8)
        phase.set_ylim(*turn)
        phase.set_yticks(np.arange(turn[0], turn[1] + 1, 90))
        phase.set_ylabel("phase (deg)")
        phase.set_xlabel("frequency (Hz)")
        for axis in (magnitude, phase):
            axis.grid(True, which="both", linewidth=0.3)
        magnitude.set_title(f"Pelif {label}, typical, trimmed, aen high (signoff run)", fontsize=9)
        fig.tight_layout()
        fig.savefig(out_folder / file_name)
        plt.close(fig)


def cascade(cascade_folder, out_path):
    """bpb of the cascade at Q = 2 and Q = 1 in both sections, with lpb and hpb at Q = 2."""
    fig, axis = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    curves = (("cascade_q2.txt", "bpb", "bpb, Q = 2", "-"), ("cascade_q1.txt", "bpb", "bpb, Q = 1", "--"),
              ("cascade_q2.txt", "lpb", "lpb, Q = 2", ":"), ("cascade_q2.txt", "hpb", "hpb, Q = 2", ":"))
    for name, output, label, style in curves:
        table = measure.read_table(cascade_folder / name, required=("frequency", output))
        axis.semilogx(table["frequency"], 20 * np.log10(np.abs(table[output])), style, label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output / input current (dB)")
    axis.set_ylim(-60, 10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title("pelif_filter4, both sections trimmed, typical (signoff run)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out_path)
    plt.close(fig)


def counter_value(table):
    """The counter's count at each time point, from its twelve output bits as voltages."""
    names = [f"v(cnt_c{bit})" for bit in range(12)]
    missing = [name for name in names + ["v(cnt_done)"] if name not in table]
    if missing:
        raise measure.MeasurementError(f"counter record lacks {' '.join(missing)}")
    high = 0.5 * max(float(np.max(table[name])) for name in names + ["v(cnt_done)"])
    if high <= 0.0:
        raise measure.MeasurementError("counter record: no output bit ever rises")
    count = sum((table[name] > high).astype(int) << bit for bit, name in enumerate(names))
    return count, table["v(cnt_done)"] > high


def oscillation(table_path, counter_path, out_path, title):
    table = measure.read_table(table_path)
    counter = measure.read_table(counter_path)
    count, done = counter_value(counter)
    if not done.any():
        raise measure.MeasurementError(f"{counter_path}: done never rises")
    t = table["time"] * 1e6
    fig, axes = plt.subplots(3, 1, figsize=(6.0, 4.6), dpi=100, sharex=True)
    axes[0].plot(t, table["nin"], linewidth=0.6)
    axes[0].set_ylabel("n_in (V)")
    axes[1].plot(t, table["oscv"], linewidth=0.6)
    axes[1].set_ylabel("osc (V)")
    tc = counter["time"] * 1e6
    axes[2].step(tc, count, where="post", linewidth=0.8, label="count")
    axes[2].fill_between(tc, 0, count.max() * 1.1, where=done, step="post", color="0.85", label="done")
    final = int(count[done][-1])
    axes[2].annotate(f"count {final}", (tc[done][0], final), textcoords="offset points", xytext=(6, -14), fontsize=8)
    axes[2].set_ylabel("count")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="upper left", fontsize=7)
    axes[0].set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out_path)
    plt.close(fig)


def trim_codes(trim_folder, out_path):
    """Band-pass f0 of every code in the trim search of each corner (27 C, 3.3 V)."""
    fig, axis = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for corner in ("slow", "tt", "fast"):
        codes, f0s = [], []
        for code in range(16):
            table = measure.read_table(trim_folder / corner / f"trim_{code:02d}.txt",
                                       required=("frequency", "bp_re", "bp_im"))
            h = table["bp_re"] + 1j * table["bp_im"]
            codes.append(code)
            f0s.append(measure.bandpass_peak(table["frequency"], h).f0 / 1e6)
        axis.plot(codes, f0s, marker="o", markersize=3, label=corner)
    axis.axhspan(1.92, 2.08, color="0.9", zorder=0)
    axis.set_xlabel("trim code")
    axis.set_ylabel("band-pass f0 at Q = 1 (MHz)")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    axis.set_title("Pelif f0 against trim code, each corner's process at 27 C and 3.3 V", fontsize=9)
    fig.tight_layout()
    fig.savefig(out_path)
    plt.close(fig)


FLOOR_DB = -120.0


def fullscale_points(record):
    """Input peak and THD of each row of the full-scale record's table (runs/fullscale_CORNER.txt)."""
    text = Path(record).read_text()
    head = re.search(r"(?m)^LP THD at ([0-9.]+) MHz$", text)
    if not head:
        raise measure.MeasurementError(f"{record}: no LP THD table")
    points = []
    for line in text[head.end():].splitlines()[2:]:
        words = line.split()
        if len(words) != 6:
            break
        points.append((float(words[0]), float(words[1])))
    if len(points) < 2:
        raise measure.MeasurementError(f"{record}: fewer than two rows in the LP THD table")
    return float(head.group(1)), points


def model_thd_curves(record):
    """Each THD row of the model's record (runs/model_thd_CORNER.txt); '<-120' reads as the floor."""
    lines = Path(record).read_text().splitlines()
    amplitudes = None
    curves = []
    for line in lines:
        if line.startswith("input peak (uA)"):
            amplitudes = [float(word) for word in line[len("input peak (uA)"):].split()]
        elif "THD (dB)" in line:
            label, _, values = line.partition("THD (dB)")
            thd = [FLOOR_DB if word.startswith("<") else float(word) for word in values.split()]
            if amplitudes is None or len(thd) != len(amplitudes):
                raise measure.MeasurementError(f"{record}: cannot read the row {line!r}")
            curves.append((label.strip().rstrip(","), thd))
    if not curves:
        raise measure.MeasurementError(f"{record}: no THD rows")
    return amplitudes, curves


def signoff_thd(thd_folder):
    """THD at 10 uA and 200 kHz at each corner and Q setting, from the thd bench's post log."""
    found = {}
    for corner in ("slow", "tt", "fast"):
        log = (thd_folder / corner / "post.log").read_text()
        for q in ("q1", "q2"):
            value = re.search(rf"(?m)^thd_{q}_db = (\S+)$", log)
            if not value:
                raise measure.MeasurementError(f"{thd_folder / corner}/post.log: no thd_{q}_db")
            found[(corner, q)] = float(value.group(1))
    return found


def thd_amplitude(fullscale_record, model_record, thd_folder, out_path):
    freq_mhz, points = fullscale_points(fullscale_record)
    corners = signoff_thd(thd_folder)
    amplitudes, curves = model_thd_curves(model_record)
    fig, axis = plt.subplots(figsize=(6.0, 4.2), dpi=100)
    for label, thd in curves:
        axis.plot(amplitudes, thd, linestyle="--", marker=".", linewidth=0.8, label=f"model, tt: {label}")
    axis.plot([a for a, _ in points], [d for _, d in points], marker="o", color="k", linewidth=1.2,
              label=f"transistors, slow: Q = 2, {freq_mhz:.3g} MHz (LP peak)")
    for (corner, q), thd in corners.items():
        axis.plot([10.0], [thd], marker={"q1": "s", "q2": "^"}[q], linestyle="none",
                  color={"slow": "tab:blue", "tt": "tab:gray", "fast": "tab:red"}[corner],
                  label=f"transistors, signoff run: {corner}, Q = {q[1]}, 200 kHz")
    axis.axhline(-40.0, color="0.5", linewidth=0.6)
    axis.set_ylim(FLOOR_DB - 5, 30)
    axis.set_xlabel("input peak (uA)")
    axis.set_ylabel("LP THD (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, loc="upper left", ncol=2)
    axis.set_title("Pelif LP THD against input; the model distorts only where a sense current clips "
                   "(floor -120 dB)", fontsize=8)
    fig.tight_layout()
    fig.savefig(out_path)
    plt.close(fig)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    build, out = Path(argv[1]), Path(argv[2])
    runs = Path(__file__).resolve().parent.parent / "runs"
    spec = build / "spec"
    for q in ("q1", "q2"):
        response(spec / "ac" / "tt" / f"ac_{q}.txt", out / f"ac_{q}_tt.png",
                 f"Pelif {q.upper().replace('Q', 'Q = ')}, typical, trimmed (signoff run)")
    oscillation(spec / "testmode" / "tt" / "testmode.txt", spec / "testmode" / "tt" / "counter.txt",
                out / "testmode_tt.png", "Pelif test mode and the count read from it, typical (signoff run)")
    trim_codes(spec / "trim", out / "trim_codes.png")
    notch_allpass(spec / "outputs" / "tt", out)
    cascade(spec / "cascade" / "tt", out / "cascade_tt.png")
    thd_amplitude(runs / "fullscale_slow.txt", runs / "model_thd_tt.txt", spec / "thd", out / "thd_amplitude.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
