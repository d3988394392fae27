"""Post scripts of the deck benches: they read what the deck wrote in SIGNOFF_DIR."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .data import as_axis, as_scalar, as_vector, same_length

RAMP_END = 10e-6

# benches/thd.sp
THD_FREQ = 200e3
THD_START = 20e-6
THD_STOP = 60e-6
Q_SETTINGS = (1, 2)

# benches/design/noise.sp
NOISE_POINTS = (("200k", "200 kHz"), ("2mhz", "2 MHz"))
NOISE_LISTED = 5

# benches/design/fullscale.sp, whose runs must list the same amplitudes
FULLSCALE_START = 10e-6
FULLSCALE_STOP = 25e-6
AMPLITUDES_UA = ("2.5", "5", "7.5", "10")
FULLSCALE_THD_DB = -40.0
SETTLED_SWING = 0.02

# benches/design/thd_outputs.sp, whose runs must list the same amplitudes
OUTPUTS_AMPLITUDES_UA = ("2.5", "5", "10", "15", "20")

# benches/design/aen_toggle.sp: aen rises at TOGGLE_UP and falls at TOGGLE_DOWN
TOGGLE_START = 25e-6
TOGGLE_STOP = 80e-6
TOGGLE_UP = 30e-6
TOGGLE_DOWN = 56.25e-6
TOGGLE_EDGE = 10e-9
TOGGLE_PERIOD = 5e-6
FULL_SCALE = 10e-6
SETTLE_FRACTION = 0.01

PRINTED = re.compile(r"(\S.*?)\s+=\s+(\S+)")


def post_thd(folder):
    # Both settings are measured before anything is printed, so a bad file prints no figure.
    thd = {}
    for q in Q_SETTINGS:
        table = read_record(folder / f"thd_q{q}.txt", ("lp",), THD_START, THD_STOP)
        thd[q] = measure.thd_db(table["time"], table["lp"], THD_FREQ)

    for q in Q_SETTINGS:
        print(f"thd_db = {thd[q]:.4g}")
    for q in Q_SETTINGS:
        print(f"thd_q{q}_db = {thd[q]:.4g}")


def post_thd_ntch(folder):
    # benches/thd_ntch.sp: the notch and all-pass outputs of one run, aen high, Q = 1
    table = read_record(folder / "thd_ntch.txt", ("ntch", "ap"), THD_START, THD_STOP)
    thd = {name: measure.thd_db(table["time"], table[name], THD_FREQ) for name in ("ntch", "ap")}
    print(f"thd_ntch_db = {thd['ntch']:.4g}")
    print(f"thd_ap_db = {thd['ap']:.4g}")


def post_thd_outputs(folder):
    # benches/design/thd_outputs.sp: ntch and ap of one run per amplitude, aen high, Q = 1
    rows = []
    for amplitude in OUTPUTS_AMPLITUDES_UA:
        table = read_record(folder / f"thd_outputs_{amplitude}ua.txt", ("ntch", "ap"), THD_START, THD_STOP)
        t = table["time"]
        row = [amplitude]
        for name in ("ntch", "ap"):
            check_settled(t, table[name], THD_FREQ)
            row += [measure.thd_db(t, table[name], THD_FREQ), table[name].min(), table[name].max()]
        rows.append(row)

    print(f"THD at ntch and ap at {THD_FREQ / 1e3:g} kHz, Q setting 1, aen high")
    print("  input (uA peak)  ntch THD (dB)  ntch min (uA)  ntch max (uA)  ap THD (dB)  ap min (uA)  ap max (uA)")
    for amplitude, ntch_thd, ntch_min, ntch_max, ap_thd, ap_min, ap_max in rows:
        print(f"  {amplitude:>15}  {ntch_thd:13.4g}  {ntch_min * 1e6:13.4g}  {ntch_max * 1e6:13.4g}"
              f"  {ap_thd:11.4g}  {ap_min * 1e6:11.4g}  {ap_max * 1e6:11.4g}")
    for amplitude, ntch_thd, _, _, ap_thd, _, _ in rows:
        tag = amplitude.replace(".", "p")
        print(f"thd_ntch_{tag}ua_db = {ntch_thd:.4g}")
        print(f"thd_ap_{tag}ua_db = {ap_thd:.4g}")
    amplitudes = [float(row[0]) for row in rows]
    for name, column in (("ntch", 1), ("ap", 4)):
        largest = full_scale(amplitudes, [row[column] for row in rows], FULLSCALE_THD_DB)
        if largest is None:
            print(f"{name} THD is above {FULLSCALE_THD_DB:g} dB already at {OUTPUTS_AMPLITUDES_UA[0]} uA")
        else:
            print(f"full_scale_{name}_ua = {largest:g}")


def post_aen_toggle(folder):
    trim = read_printout(folder / "aen_toggle_trim.txt")
    code = as_scalar(trim.get("trim_code"), "trim_code")
    if code not in range(16):
        raise measure.MeasurementError(f"trim search chose no code (trim_code = {code:g})")
    f0 = as_scalar(trim.get("trim_f0_hz"), "trim_f0_hz", positive=True)
    toggled = read_record(folder / "aen_toggle.txt", ("lp", "bp", "hp"), TOGGLE_START, TOGGLE_STOP)
    steady = read_record(folder / "aen_toggle_ref.txt", ("lp", "bp", "hp"), TOGGLE_START, TOGGLE_STOP)
    band = SETTLE_FRACTION * FULL_SCALE
    edges = (("up", TOGGLE_UP), ("down", TOGGLE_DOWN))
    steps = {name: toggle_steps(toggled["time"], toggled[name], steady["time"], steady[name],
                                [at for _, at in edges], band, TOGGLE_PERIOD)
             for name in ("lp", "bp", "hp")}

    print(f"Outputs against the same run without the toggle, trim code {code:g} (band-pass peak {f0 / 1e6:.4g} MHz), "
          f"aen edges of {TOGGLE_EDGE * 1e9:g} ns through 1 kOhm")
    print(f"  settled means within {band * 1e9:g} nA ({100 * SETTLE_FRACTION:g}% of {FULL_SCALE * 1e6:g} uA) "
          f"of the deviation held over the last {TOGGLE_PERIOD * 1e6:g} us before the next edge or the end")
    print("  output  edge              peak (nA)  settled (us)  held (nA)")
    for name, results in steps.items():
        for (edge, at), (peak, settle, held) in zip(edges, results):
            print(f"  {name:<6}  {edge:<4} at {at * 1e6:5.2f} us  {peak * 1e9:9.1f}  {settle * 1e6:12.3f}  {held * 1e9:9.1f}")
    print(f"trim_code = {code:g}")
    for name, results in steps.items():
        for (edge, _), (peak, settle, _) in zip(edges, results):
            print(f"glitch_{name}_{edge}_na = {peak * 1e9:.4g}")
            print(f"settle_{name}_{edge}_us = {settle * 1e6:.4g}")
    print(f"glitch_na = {max(peak for results in steps.values() for peak, _, _ in results) * 1e9:.4g}")
    print(f"settle_us = {max(settle for results in steps.values() for _, settle, _ in results) * 1e6:.4g}")


def post_power_up(folder):
    # Band per signal: voltages within 5 mV, output currents within 0.2 uA
    table = measure.read_table(folder / "power_up.txt", required=("time", "vag", "nin", "n1", "lp", "bp", "hp"))
    t = table["time"]
    bands = {"vag": 5e-3, "nin": 5e-3, "n1": 5e-3, "lp": 0.2e-6, "bp": 0.2e-6, "hp": 0.2e-6}
    times = {name: measure.settle_time(t, table[name], RAMP_END, band) for name, band in bands.items()}
    for name, value in times.items():
        print(f"settle_{name}_us = {value * 1e6:.4g}")
    print(f"settle_us = {max(times.values()) * 1e6:.4g}")


def post_noise(folder):
    listings = []
    for tag, label in NOISE_POINTS:
        total, parts = noise_contributors(read_printout(folder / f"noise_{tag}.txt"))
        listings.append((label, total, parts[:NOISE_LISTED]))

    for label, total, parts in listings:
        print(f"LP output noise at {label}: {total * 1e12:.4g} pA/sqrt(Hz), largest contributors")
        for device, density in parts:
            share = 100.0 * (density / total) ** 2
            print(f"  {device:<28} {density * 1e12:8.4g} pA/sqrt(Hz) {share:6.1f} % of the power")


def post_fullscale(folder):
    # The deck drives the input at the LP peak of its own sweep and writes that frequency.
    freq = read_printout(folder / "fullscale_freq.txt").get("lp_peak_hz")
    freq = as_scalar(freq, "lp_peak_hz", positive=True)
    ac = measure.read_table(folder / "fullscale_ac.txt", required=("frequency", "lp_re", "lp_im", "bp_re", "bp_im"))
    f = ac["frequency"]
    peak = measure.bandpass_peak(f, ac["bp_re"] + 1j * ac["bp_im"])
    lp_gain_db = measure.gain_db_at(f, ac["lp_re"] + 1j * ac["lp_im"], freq)

    rows = []
    for amplitude in AMPLITUDES_UA:
        table = read_record(folder / f"fullscale_{amplitude}ua.txt", ("lp", "nin"), FULLSCALE_START, FULLSCALE_STOP)
        t, lp, nin = table["time"], table["lp"], table["nin"]
        check_settled(t, lp, freq)
        rows.append((amplitude, measure.thd_db(t, lp, freq), lp.min(), lp.max(), nin.min(), nin.max()))
    largest = full_scale([float(row[0]) for row in rows], [row[1] for row in rows], FULLSCALE_THD_DB)

    print(f"bp_peak_hz = {peak.f0:.5g}")
    print(f"q = {peak.q:.4g}")
    print(f"lp_gain_db = {lp_gain_db:.4g}")
    print(f"LP THD at {freq / 1e6:.4g} MHz")
    print("  input (uA peak)  THD (dB)  LP min (uA)  LP max (uA)  n_in min (V)  n_in max (V)")
    for amplitude, thd, lp_min, lp_max, nin_min, nin_max in rows:
        print(f"  {amplitude:>15}  {thd:8.4g}  {lp_min * 1e6:11.4g}  {lp_max * 1e6:11.4g}  {nin_min:12.4g}  {nin_max:12.4g}")
    for amplitude, thd, *_ in rows:
        print(f"thd_{amplitude.replace('.', 'p')}ua_db = {thd:.4g}")
    if largest is None:
        raise measure.MeasurementError(
            f"LP THD exceeds {FULLSCALE_THD_DB:g} dB already at {AMPLITUDES_UA[0]} uA, the smallest input")
    print(f"full_scale_ua = {largest:g}")


# Helpers

def read_record(path, names, start, stop):
    """A transient table that must span exactly the deck's window from start to stop."""
    table = measure.read_table(path, required=("time", *names))
    t = table["time"]
    slack = 1e-3 * (stop - start)
    if abs(t[0] - start) > slack or abs(t[-1] - stop) > slack:
        raise measure.MeasurementError(
            f"{path}: record from {t[0] * 1e6:.4g} to {t[-1] * 1e6:.4g} us, "
            f"the deck records {start * 1e6:g} to {stop * 1e6:g} us")
    return table


def check_settled(t, x, f):
    # The swing of the first and the second half must agree, or the FFT
    # would see the filter still settling.
    period = 1.0 / f
    middle = t[0] + 0.5 * (t[-1] - t[0])
    halves = [(t >= t[0] + period) & (t <= middle), (t > middle) & (t <= t[-1])]
    swings = [np.ptp(x[half]) for half in halves if np.count_nonzero(half) > 1]
    if len(swings) != 2 or min(swings) <= 0.0:
        raise measure.MeasurementError("no swing to compare between the halves of the record")
    if abs(swings[1] - swings[0]) > SETTLED_SWING * max(swings):
        raise measure.MeasurementError(
            f"swing {swings[0]:.4g} in the first half and {swings[1]:.4g} in the second: not settled")


def toggle_steps(t, x, t_ref, x_ref, edges, band, span):
    """Peak, settling time and held value of x - x_ref after each edge.

    x_ref is the same run without the edges, taken onto t's points. Each
    edge's window ends at the next edge or the record's end, and its held
    value is the mean deviation over the last span of the window. The runs
    must agree before the first edge to within a tenth of band, or the
    deviation would not be the edges' alone.
    """
    t, x = as_axis(t, "t", 3), as_vector(x, "x")
    t_ref, x_ref = as_axis(t_ref, "t_ref", 3), as_vector(x_ref, "x_ref")
    same_length(t, x, ("t", "x"))
    same_length(t_ref, x_ref, ("t_ref", "x_ref"))
    if t_ref[0] > t[0] or t_ref[-1] < t[-1]:
        raise measure.MeasurementError("the reference run does not span the toggled one")
    deviation = x - np.interp(t, t_ref, x_ref)

    edges = sorted(edges)
    if not t[0] < edges[0] or not edges[-1] < t[-1] - span:
        raise measure.MeasurementError("the edges leave no record before the first or after the last")
    before = np.abs(deviation[t < edges[0]]).max()
    if before > 0.1 * band:
        raise measure.MeasurementError(
            f"the runs differ by {before:.4g} before the first edge, a tenth of the band is {0.1 * band:.4g}")

    results = []
    for start, stop in zip(edges, edges[1:] + [np.inf]):
        inside = (t >= start) & (t < stop)
        t_window, window = t[inside], deviation[inside]
        if t_window[-1] - t_window[0] <= span:
            raise measure.MeasurementError(f"the window after {start:.4g} s is no longer than the span")
        tail = t_window >= t_window[-1] - span
        t_tail, tail_values = t_window[tail], window[tail]
        held = float(np.sum(0.5 * (tail_values[1:] + tail_values[:-1]) * np.diff(t_tail)) / (t_tail[-1] - t_tail[0]))
        try:
            settle = measure.settle_time(t_window, window, start, band, final_span=span)
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"after the edge at {start:.4g} s: {error}") from error
        results.append((float(np.abs(window).max()), settle, held))
    return results


def full_scale(amplitudes, thds, limit):
    """Largest amplitude up to which every THD is at or below limit, or None."""
    largest = None
    for amplitude, thd in sorted(zip(amplitudes, thds)):
        if not thd <= limit:
            break
        largest = amplitude
    return largest


def read_printout(path):
    """name = value lines, as ngspice's print writes them; names may hold spaces."""
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except FileNotFoundError as error:
        raise measure.MeasurementError(f"{path}: no such file") from error
    except (OSError, UnicodeDecodeError) as error:
        raise measure.MeasurementError(f"{path}: cannot read ({error})") from error

    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = PRINTED.fullmatch(line.strip())
        if not match:
            raise measure.MeasurementError(f"{path}, line {number}: not a name = value line")
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise measure.MeasurementError(f"{path}, line {number}: {field!r} is not a number") from None
        if not math.isfinite(value):
            raise measure.MeasurementError(f"{path}, line {number}: {name} is not finite")
        values[name] = value
    if not values:
        raise measure.MeasurementError(f"{path}: empty")
    return values


def noise_contributors(values):
    """Output noise density and each device's share, largest first, from one point of .noise.

    ngspice prints a total per device (onoise_DEVICE) and each of its sources
    under the same name with a suffix. A name that extends another by _ is
    such a source and is left out, and the device totals must add up, in
    power, to onoise_spectrum.
    """
    if "onoise_spectrum" not in values:
        raise measure.MeasurementError("no onoise_spectrum in the printout")
    total = values["onoise_spectrum"]
    names = [name[len("onoise_"):] for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    devices = [name for name in names
               if not any(name[:index] in known for index, char in enumerate(name) if char == "_")]
    if not devices:
        raise measure.MeasurementError("no device contributions in the printout (pts_per_summary)")

    densities = {device: values["onoise_" + device] for device in devices}
    summed = math.sqrt(sum(density ** 2 for density in densities.values()))
    if total <= 0.0 or abs(summed - total) > 0.01 * total:
        raise measure.MeasurementError(
            f"device contributions add up to {summed:.4g}, the total is {total:.4g}")
    parts = sorted(((device_name(device), density) for device, density in densities.items()),
                   key=lambda part: -part[1])
    return total, parts


def device_name(name):
    # A compiled model's instance is n.<path>.<element>; the path names the device.
    if name.startswith("n.") and name.count(".") >= 2:
        return name[2:].rsplit(".", 1)[0]
    return name


POSTS = {"thd": post_thd, "thd_ntch": post_thd_ntch, "power_up": post_power_up, "noise": post_noise, "fullscale": post_fullscale,
         "thd_outputs": post_thd_outputs, "aen_toggle": post_aen_toggle}


def main(argv):
    if len(argv) != 2 or argv[1] not in POSTS:
        print(f"usage: python3 -m pelif.post {{{'|'.join(POSTS)}}}", file=sys.stderr)
        return 2
    try:
        POSTS[argv[1]](Path(os.environ["SIGNOFF_DIR"]))
    except (KeyError, OSError, measure.MeasurementError) as error:
        print(f"post {argv[1]} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
