"""Command benches of the fourth-order cascade, each trimmed at 27 C and held at the corner."""

import sys
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

from . import measure
from .bench import (CODES, ROOT, TRIM_TEMP, TRIM_VDD, BenchError, Corner, code_bits, deck, report,
                    run_ngspice)
from .post import read_record

TOP = ROOT / "circuit" / "pelif_filter4.sp"
SECTIONS = ("a", "b")
OUTPUTS = ("lpa", "hpa", "lpb", "bpb", "hpb")
AC_SWEEP = "dec 100 1e5 2e7"
QUICK_SWEEP = "dec 100 5e5 8e6"

# 40 dB a decade in hp/lp makes its crossing exact on a coarse sweep.
TRIM_SWEEP = "dec 50 6e5 7e6"

# Q of section A from |lpa| at f0 against |lpa| a decade below
Q_REFERENCE = 0.1

THD_AMPLITUDE = 10e-6
THD_START = 4e-6
THD_STOP = 10e-6

# The oscillation holds its frequency within 10 ppm from 1.5 us after enable at tt.
TEST_ENABLE = 1e-6
TEST_STOP = 8e-6
TEST_PERIODS = 8
TEST_DRIFT = 0.2


def trim_names(section):
    return [f"trim{section}{bit}" for bit in (3, 2, 1, 0)]


def testbench(codes, qsel=0, ten=(0, 0), source="dc 0 ac 1", ten_delay=None):
    """The cascade as the receiver drives and loads the single filter, each section with its own controls."""
    lines = [
        "vdd vdd 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "vmid mid 0 {vdd/2}",
        "",
        "* mixer output: current behind 2 Mohm || 0.1 pF",
        f"iin 0 in {source}",
        "rmix in mid 2meg",
        "cmix in 0 0.1p",
        "",
        "* references: 10 uA each behind 10 Mohm || 1 pF",
    ]
    for section in SECTIONS:
        lines += [f"iref{section} vdd iref{section} dc 10u",
                  f"rref{section} vdd iref{section} 10meg",
                  f"cref{section} vdd iref{section} 1p"]

    lines += ["", "* static controls through 1 kOhm"]
    for section, enable in zip(SECTIONS, ten):
        lines += [f"vq{section} qs{section} 0 {{{qsel}*vdd}}", f"rq{section} qs{section} qsel{section} 1k"]
        for bit, name in zip(code_bits(codes[section]), trim_names(section)):
            lines += [f"v{name} {name}s 0 {{{bit}*vdd}}", f"r{name} {name}s {name} 1k"]
        if enable and ten_delay is not None:
            lines.append(f"vten{section} ten{section}s 0 pwl(0 0 {ten_delay:g} 0 {ten_delay + 1e-9:g} {{vdd}})")
        else:
            lines.append(f"vten{section} ten{section}s 0 {{{enable}*vdd}}")
        lines.append(f"rten{section} ten{section}s ten{section} 1k")

    lines += ["", "* outputs into 1 kOhm at mid-supply"]
    for out in OUTPUTS:
        lines += [f"v{out} {out} {out}o 0", f"r{out} {out}o mid 1k"]
    lines += [
        "cosca osca 0 10f",
        "coscb oscb 0 10f",
        "",
        f".include {TOP}",
        "xf vdd 0 vddd irefa irefb in lpa hpa lpb bpb hpb qsela qselb "
        + " ".join(trim_names("a") + trim_names("b")) + " tena tenb osca oscb pelif_filter4",
    ]
    return "\n".join(lines)


def output_lets(outputs):
    return [f"let {out} = i(v{out})" for out in outputs]


def trim_search(corner):
    """Each section's code nearest 2.0 MHz at 27 C and 3.3 V; returns a TrimChoice per section.

    Both sections step through the codes together. Each one's f0 comes from
    its own hp/lp ratio, which does not depend on what drives the section,
    so one sweep per code serves both.
    """
    outputs = ("lpa", "hpa", "lpb", "hpb")
    control = []
    for code in CODES:
        for section in SECTIONS:
            for bit, name in zip(code_bits(code), trim_names(section)):
                control.append(f"alter v{name} dc = {bit * TRIM_VDD:g}")
        control += [f"ac {TRIM_SWEEP}", *output_lets(outputs),
                    f"wrdata trim_{code:02d}.txt {' '.join(outputs)}"]
    text = deck("cascade trim search", corner.header_at(TRIM_TEMP, TRIM_VDD), corner.netlist,
                testbench({section: 0 for section in SECTIONS}), "\n".join(control))
    run_ngspice(corner.folder, "trim", text)

    f0s = {section: [] for section in SECTIONS}
    for code in CODES:
        table = measure.read_table(corner.folder / f"trim_{code:02d}.txt", required=("frequency", *outputs))
        f0s["a"].append(measure.ratio_f0(table["frequency"], table["lpa"], table["hpa"]))
        f0s["b"].append(measure.ratio_f0(table["frequency"], table["lpb"], table["hpb"]))
    return {section: measure.choose_trim(list(CODES), f0s[section]) for section in SECTIONS}


def ac_outputs(corner, codes, qsel, name, sweep=AC_SWEEP):
    """AC run of the trimmed cascade; its table of complex outputs stays in the run folder for plots."""
    control = "\n".join([f"ac {sweep}", *output_lets(OUTPUTS), f"wrdata {name}.txt {' '.join(OUTPUTS)}"])
    text = deck(f"cascade AC at {corner.name}, codes {codes['a']} and {codes['b']}, qsel {qsel}",
                corner.header, corner.netlist, testbench(codes, qsel=qsel), control)
    run_ngspice(corner.folder, name, text)
    table = measure.read_table(corner.folder / f"{name}.txt", required=("frequency", *OUTPUTS))
    return table["frequency"], table


def section_f0s(f, out):
    return {"a": measure.ratio_f0(f, out["lpa"], out["hpa"]),
            "b": measure.ratio_f0(f, out["lpb"], out["hpb"])}


def held_codes(corner):
    choices = trim_search(corner)
    for section in SECTIONS:
        report(f"code_{section}", choices[section].code)
        report(f"code_{section}_at_end", int(choices[section].at_end))
    return {section: choices[section].code for section in SECTIONS}


class Figures(NamedTuple):
    centre: float
    gain_db: float
    shape: measure.ResponseError
    f0: dict
    q: dict


def figures(f, out):
    """Centre, gain and shape of bpb, and each section's f0 and Q from its own outputs.

    A's bp is no pin, so A's Q comes from lpa alone (its level at f0 against
    its level a decade below) and B's from bpb/lpb. The shape is judged about
    the centre of bpb.
    """
    f0 = section_f0s(f, out)
    q = {"a": measure.lowpass_q(f, out["lpa"], f0["a"], Q_REFERENCE * f0["a"]),
         "b": measure.ratio_q(f, out["lpb"], out["bpb"], f0["b"])}
    centre = measure.bandpass_peak(f, out["bpb"]).f0
    shape = measure.cascade_error_db(f, out["bpb"], [(f0[section], q[section]) for section in SECTIONS], centre)
    return Figures(centre, measure.gain_db_at(f, out["bpb"], centre), shape, f0, q)


def bench_ac(corner):
    """bpb at Q = 2 in both sections, which the rows judge, and at Q = 1 for
    the record, then THD at bpb at the Q = 1 centre."""
    codes = held_codes(corner)
    centres = {}
    for qsel, tag in ((1, ""), (0, "_q1")):
        f, out = ac_outputs(corner, codes, qsel, f"cascade_q{qsel + 1}")
        result = figures(f, out)
        report(f"centre{tag}_hz", result.centre, 7)
        report(f"gain{tag}_db", result.gain_db)
        report(f"shape{tag}_db", result.shape.error_db)
        for point, label in (("f0/4", "below"), ("f0", "centre"), ("4f0", "above")):
            report(f"shape_{label}{tag}_db", result.shape.errors_db[point])
        for section in SECTIONS:
            report(f"f0_{section}{tag}_hz", result.f0[section], 7)
            report(f"q_{section}{tag}", result.q[section])
        centres[qsel] = result.centre
    thd(corner, codes, centres[0])


def thd(corner, codes, centre):
    """THD at bpb, 10 uA peak at the centre of bpb, Q = 1."""
    # Each section's envelope decays with 2Q/w0, 0.16 us, so 4 us settles both; 12 periods follow.
    circuit = testbench(codes, source=f"dc 0 sin(0 {THD_AMPLITUDE:g} {centre:.7g})")
    control = "\n".join([
        "save vbpb#branch",
        f"tran 2n {THD_STOP:g} {THD_START:g} 2n",
        "let bpb = i(vbpb)",
        "wrdata thd.txt bpb",
    ])
    text = deck(f"cascade THD at {corner.name}, {centre / 1e6:.4g} MHz", corner.header, corner.netlist,
                circuit, control)
    run_ngspice(corner.folder, "thd", text)
    table = read_record(corner.folder / "thd.txt", ("bpb",), THD_START, THD_STOP)
    t, bpb = table["time"], table["bpb"]

    report("thd_db", measure.thd_db(t, bpb, centre))
    report("thd_freq_hz", centre, 7)
    report("bpb_peak_ua", 0.5 * (bpb.max() - bpb.min()) * 1e6)


def bench_testmode(corner):
    """Each section's test mode with the other idle, against that section's own AC f0.

    We read the frequency from the osc waveform over its last 8 periods, not
    through the counter's co-simulation as the filter's own bench does: the
    counter is the same for both sections and is judged there.
    """
    codes = held_codes(corner)

    # AC reference: test mode forces Q = 1 whatever qsel says
    f, out = ac_outputs(corner, codes, 0, "testmode_ac", sweep=QUICK_SWEEP)
    f0 = section_f0s(f, out)

    decks = {}
    for section in SECTIONS:
        ten = tuple(int(other == section) for other in SECTIONS)
        circuit = testbench(codes, qsel=1, ten=ten, ten_delay=TEST_ENABLE)
        control = "\n".join([
            # A finer charge tolerance carries the limiter's fast edges at the slow corner.
            "option chgtol=1e-15",
            f"save v(osc{section})",
            f"tran 5n {TEST_STOP:g} 0 5n",
            f"let osc = v(osc{section})",
            f"wrdata testmode_{section}.txt osc",
        ])
        decks[section] = deck(f"cascade test mode of section {section.upper()} at {corner.name}", corner.header,
                              corner.netlist, circuit, control)

    # the two sections' runs are independent, so they run side by side
    with ThreadPoolExecutor(max_workers=len(SECTIONS)) as pool:
        runs = [pool.submit(run_ngspice, corner.folder, f"testmode_{section}", text)
                for section, text in decks.items()]
        for run in runs:
            run.result()

    errors = {}
    for section in SECTIONS:
        table = measure.read_table(corner.folder / f"testmode_{section}.txt", required=("time", "osc"))
        t, x = table["time"], table["osc"] - corner.vddd / 2
        osc = measure.oscillation(t, x, n_periods=TEST_PERIODS)

        # The two halves of the window must agree, or the oscillation has not settled.
        late = measure.oscillation(t, x, n_periods=TEST_PERIODS // 2)
        before = t <= late.t_first
        early = measure.oscillation(t[before], x[before], n_periods=TEST_PERIODS // 2)
        drift = 100 * (late.frequency / early.frequency - 1)
        if abs(drift) > TEST_DRIFT:
            raise BenchError(f"section {section.upper()}'s oscillation drifts by {drift:.3g}% across the window")
        errors[section] = measure.freq_error_pct(osc.frequency, f0[section])
        report(f"osc_{section}_hz", osc.frequency, 7)
        report(f"ac_f0_{section}_hz", f0[section], 7)
        report(f"freq_error_{section}_pct", errors[section])
        report(f"drift_{section}_pct", drift)

    # Both sections under one name, so the row judges each.
    for section in SECTIONS:
        report("freq_error_pct", errors[section])


BENCHES = {"ac": bench_ac, "testmode": bench_testmode}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m pelif.cascade {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](Corner())
    except (BenchError, measure.MeasurementError, OSError) as error:
        print(f"bench cascade {argv[1]} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
