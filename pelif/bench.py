"""Command benches of the filter: trim search, AC, Q = 2 and test mode.

signoff runs each as `python3 -m pelif.bench NAME` once per corner and sample.
Every run first picks the trim code at 27 C and nominal supply with the
corner's process, as a tester would, then holds that code at the corner.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import counter, measure

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuit" / "pelif_filter.sp"
TRIM_TEMP = 27.0
TRIM_VDD = 3.3
CODES = range(16)


class BenchError(Exception):
    pass


class Corner:
    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vddd = float(environ["SIGNOFF_VDDD"])
        except (KeyError, OSError, ValueError) as error:
            raise BenchError(f"signoff environment incomplete: {error}") from error

    def header_at(self, temp, vdd):
        """The corner's header with its temperature and supply replaced."""
        text, temps = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp:g}", self.header)
        text, vdds = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
        if temps != 1 or vdds != 1:
            raise BenchError("header has no single .temp and .param vdd line to replace")
        return text


def code_bits(code):
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def testbench(code, qsel=0, ten=0, ten_delay=None, ten_rise=1e-9, hold=None, aen=0, ap_open=False):
    """The filter as the receiver drives and loads it (see the datasheet's Testbench section)."""
    bits = code_bits(code)
    lines = [
        "vdd vdd 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "vmid mid 0 {vdd/2}",
        "",
        "* mixer output: current behind 2 Mohm || 0.1 pF",
        "iin 0 in dc 0 ac 1",
        "rmix in mid 2meg",
        "cmix in 0 0.1p",
        "",
        "* reference: 10 uA behind 10 Mohm || 1 pF",
        "iref vdd iref dc 10u",
        "rref vdd iref 10meg",
        "cref vdd iref 1p",
        "",
        "* static controls through 1 kOhm",
        f"vq qs 0 {{{qsel}*vdd}}",
        "rq qs qsel 1k",
    ]
    for bit, name in zip(bits, ("trim3", "trim2", "trim1", "trim0")):
        lines += [f"v{name} {name}s 0 {{{bit}*vdd}}", f"r{name} {name}s {name} 1k"]
    if ten_delay is None:
        lines.append(f"vten tens 0 {{{ten}*vdd}}")
    else:
        lines.append(f"vten tens 0 pwl(0 0 {ten_delay:g} 0 {ten_delay + ten_rise:g} {{vdd}})")
    lines += [
        "rten tens ten 1k",
        f"vaen aens 0 {{{aen}*vdd}}",
        "raen aens aen 1k",
        "",
        "* outputs into 1 kOhm at mid-supply",
        "vlp lp lpo 0",
        "vbp bp bpo 0",
        "vhp hp hpo 0",
        "vntch ntch ntcho 0",
        "rlp lpo mid 1k",
        "rbp bpo mid 1k",
        "rhp hpo mid 1k",
        "rntch ntcho mid 1k",
    ]
    if ap_open:
        lines.append("* ap left open")
    else:
        lines += ["vap ap apo 0", "rap apo mid 1k"]
    lines += [
        "cosc osc 0 10f",
        "",
        "xf vdd 0 vddd iref in lp bp hp ntch ap qsel trim3 trim2 trim1 trim0 ten aen osc pelif_filter",
    ]
    if hold is not None:
        release, fall = hold
        lines += [
            "",
            "* Bench damping: 20 kOhm from n_in outweighs the test path's excess gain, so",
            "* the filter settles at rest until the switch lets go. The 50 pF takes up",
            "* n_in's own DC level, so the release leaves no step.",
            f"vhold holdg 0 pwl(0 {{vdd}} {release:g} {{vdd}} {release + fall:g} 0)",
            "xrhold in nhold 0 rppd w=1u l=77.6u b=0",
            "chold nhold nswitch 50p",
            "xhold nswitch holdg mid 0 sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        ]
    return "\n".join(lines)


def spice_deck(title, head, circuit, control):
    """An ngspice deck: its head lines, the circuit, then a control block that writes plain tables."""
    return "\n".join([
        f"* {title}", *head, circuit,
        ".control", "set wr_singlescale", "set wr_vecnames", control, ".endc", ".end", "",
    ])


def deck(title, header, netlist, circuit, control):
    return spice_deck(title, [
        header,
        f".include {netlist}",
        f".include {TOP}",
        "* A 1 TOhm shunt on every node lets the operating point converge at Q = 2.",
        ".option method=gear reltol=1e-4 rshunt=1e12",
    ], circuit, control)


def run_ngspice(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*error|timestep too small|simulation\(s\) aborted", line, re.IGNORECASE)]
    if result.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name}: " + "; ".join(bad[:3] or [f"exit {result.returncode}"]))
    return log


def bp_vectors(prefix):
    return f"let {prefix}_re = real(i(vbp))\nlet {prefix}_im = imag(i(vbp))"


def trim_search(corner):
    """BP peak of every code at 27 C and 3.3 V; returns the chosen code."""
    control = []
    for code in CODES:
        for bit, name in zip(code_bits(code), ("trim3", "trim2", "trim1", "trim0")):
            control.append(f"alter v{name} dc = {bit * TRIM_VDD:g}")
        control += [
            "ac dec 200 5e5 8e6",
            bp_vectors("bp"),
            f"wrdata trim_{code:02d}.txt bp_re bp_im",
        ]
    text = deck("trim search", corner.header_at(TRIM_TEMP, TRIM_VDD), corner.netlist,
                testbench(0), "\n".join(control))
    run_ngspice(corner.folder, "trim", text)
    f0s = []
    for code in CODES:
        table = measure.read_table(corner.folder / f"trim_{code:02d}.txt", required=("frequency", "bp_re", "bp_im"))
        f0s.append(measure.bandpass_peak(table["frequency"], table["bp_re"] + 1j * table["bp_im"]).f0)
    return measure.choose_trim(list(CODES), f0s)


def ac_outputs(corner, code, qsel, name, aen=0, outputs=("lp", "bp", "hp"), ap_open=False,
               sweep="dec 100 1e5 2e7"):
    """AC run of the trimmed filter: the frequencies and a dict of each output's complex current."""
    lets = []
    for out in outputs:
        lets += [f"let {out}_re = real(i(v{out}))", f"let {out}_im = imag(i(v{out}))"]
    columns = " ".join(f"{out}_re {out}_im" for out in outputs)
    control = "\n".join([f"ac {sweep}", *lets, f"wrdata {name}.txt {columns}"])
    text = deck(f"AC at {corner.name}, code {code}, qsel {qsel}, aen {aen}", corner.header, corner.netlist,
                testbench(code, qsel=qsel, aen=aen, ap_open=ap_open), control)
    run_ngspice(corner.folder, name, text)
    table = measure.read_table(corner.folder / f"{name}.txt",
                               required=("frequency", *(f"{out}_{part}" for out in outputs for part in ("re", "im"))))
    return table["frequency"], {out: table[f"{out}_re"] + 1j * table[f"{out}_im"] for out in outputs}


def ac_response(corner, code, qsel, name):
    f, out = ac_outputs(corner, code, qsel, name)
    return f, out["lp"], out["bp"], out["hp"]


def report(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def bench_trim(corner):
    choice = trim_search(corner)
    f, lp, bp, hp = ac_response(corner, choice.code, 0, "ac_q1")
    report("f0_hz", measure.bandpass_peak(f, bp).f0, 7)
    report("code", choice.code)
    report("code_at_end", int(choice.at_end))


def bench_ac(corner):
    choice = trim_search(corner)
    f, lp, bp, hp = ac_response(corner, choice.code, 0, "ac_q1")
    peak = measure.bandpass_peak(f, bp)
    error = measure.response_error_db(f, lp, bp, hp, peak.f0, peak.q)
    report("response_error_db", error.error_db)
    report("bp_gain_db", measure.gain_db_at(f, bp, peak.f0))
    report("f0_hz", peak.f0, 7)
    report("q", peak.q)
    report("code", choice.code)
    # LP against -HP at the trimmed f0: a notch or all-pass made of the two is
    # only as deep or as flat as they agree there
    balance = measure.balance_at(f, lp, hp, peak.f0)
    report("lp_hp_gain_pct", balance.gain_error_pct)
    report("lp_hp_phase_deg", balance.phase_deg)

    # band-pass gain at Q = 2 as well, since the specification does not limit it to Q = 1
    f, lp, bp, hp = ac_response(corner, choice.code, 1, "ac_q2")
    peak = measure.bandpass_peak(f, bp)
    report("bp_gain_db", measure.gain_db_at(f, bp, peak.f0))
    balance = measure.balance_at(f, lp, hp, peak.f0)
    report("lp_hp_gain_q2_pct", balance.gain_error_pct)
    report("lp_hp_phase_q2_deg", balance.phase_deg)


def bench_ac_q2(corner):
    choice = trim_search(corner)
    f, lp, bp, hp = ac_response(corner, choice.code, 1, "ac_q2")
    peak = measure.bandpass_peak(f, bp)
    report("q", peak.q)
    report("f0_hz", peak.f0, 7)
    report("code", choice.code)


def bench_outputs(corner):
    """Notch and all-pass outputs with aen high, and what aen does to the filter.

    The notch depth is judged at Q = 1 against ntch's own pass band at f0/10;
    the all-pass against 0 dB from f0/10 to 10 f0 at both Q settings, and its
    phase at f0 against its phase at the sweep's start. Then ap is left open
    and the trimmed f0, Q = 2 and BP gain are compared between aen low and high.
    """
    choice = trim_search(corner)
    sweep = "dec 400 1e3 3e7"
    for qsel, tag in ((0, ""), (1, "_q2")):
        f, out = ac_outputs(corner, choice.code, qsel, f"outputs{tag}", aen=1,
                            outputs=("bp", "ntch", "ap"), sweep=sweep)
        f0 = measure.bandpass_peak(f, out["bp"]).f0
        notch = measure.notch_depth(f, out["ntch"], f0 / 10)
        report(f"notch_depth{tag}_db", notch.depth_db)
        report(f"notch_f{tag}_hz", notch.f_min, 7)
        flat = measure.allpass_deviation_db(f, out["ap"], f0 / 10, 10 * f0)
        report(f"allpass{tag}_db", flat.worst_db)
        turn = measure.phase_deg_at(f, out["ap"], f0) - measure.phase_deg_at(f, out["ap"], f[0])
        report(f"allpass_phase{tag}_deg", -turn)

    peaks = {}
    for aen in (0, 1):
        for qsel in (0, 1):
            f, out = ac_outputs(corner, choice.code, qsel, f"toggle_aen{aen}_q{qsel + 1}", aen=aen,
                                outputs=("bp",), ap_open=True)
            peak = measure.bandpass_peak(f, out["bp"])
            peaks[aen, qsel] = (peak, measure.gain_db_at(f, out["bp"], peak.f0))
    report("aen_f0_shift_pct", 100 * (peaks[1, 0][0].f0 / peaks[0, 0][0].f0 - 1))
    report("aen_q2_shift_pct", 100 * (peaks[1, 1][0].q / peaks[0, 1][0].q - 1))
    report("aen_bp_shift_db", peaks[1, 0][1] - peaks[0, 0][1])
    report("code", choice.code)


# |LP|/|HP| - 1 in % and the phase of LP against -HP in degrees, at each qsel
BALANCE_BUDGETS = {0: (1.5, 0.8), 1: (2.0, 1.0)}


def bench_balance(corner):
    """LP against HP at the trimmed f0, and ntch and ap against the sums they copy.

    LP and HP come from the ac bench's own sweeps with aen low, so the Q = 1
    figures are those its rows judge. The copies are compared in a second
    sweep with aen high, against lp, bp and hp of that same sweep.
    """
    choice = trim_search(corner)
    figures = {}
    for qsel, tag in ((0, ""), (1, "_q2")):
        f, lp, bp, hp = ac_response(corner, choice.code, qsel, f"ac_q{qsel + 1}")
        f0 = measure.bandpass_peak(f, bp).f0
        outputs = measure.balance_at(f, lp, hp, f0)

        f, out = ac_outputs(corner, choice.code, qsel, f"copies_q{qsel + 1}", aen=1,
                            outputs=("lp", "bp", "hp", "ntch", "ap"))
        f0_on = measure.bandpass_peak(f, out["bp"]).f0
        notch = measure.balance_at(f, out["ntch"], out["lp"] + out["hp"], f0_on)
        allpass = measure.balance_at(f, out["ap"], out["lp"] + out["hp"] - out["bp"], f0_on)

        # At f0 the notch sum is only the residual of LP against HP, so the
        # copies' error is also given against |LP|: |ntch + lp + hp| / |lp|.
        pair = measure.balance_at(f, out["lp"], out["hp"], f0_on)
        lp_over_minus_hp = (1 + pair.gain_error_pct / 100) * np.exp(1j * math.radians(pair.phase_deg))
        ntch_over_sum = (1 + notch.gain_error_pct / 100) * np.exp(1j * math.radians(notch.phase_deg))

        figures.update({
            f"f0{tag}_hz": f0,
            f"lp_hp_gain{tag}_pct": outputs.gain_error_pct,
            f"lp_hp_phase{tag}_deg": outputs.phase_deg,
            f"ntch_gain{tag}_pct": notch.gain_error_pct,
            f"ntch_phase{tag}_deg": notch.phase_deg,
            f"ntch_error{tag}_pct": 100 * abs(1 - 1 / lp_over_minus_hp) * abs(1 - ntch_over_sum),
            f"ap_gain{tag}_pct": allpass.gain_error_pct,
            f"ap_phase{tag}_deg": allpass.phase_deg,
        })
    for name, value in figures.items():
        report(name, value, 7 if name.endswith("_hz") else 5)
    report("code", choice.code)

    # The table holds no " = ", which signoff would read as a figure.
    print(f"Balance at the trimmed f0, code {choice.code}. LP and HP with aen low, the copies with aen high.")
    print(f"  {'':<34}{'Q 1':>8}  {'budget':<12}{'Q 2':>8}  budget")
    lines = (
        ("|LP|/|HP| - 1 (%)", "lp_hp_gain{}_pct", 0),
        ("LP against -HP (deg)", "lp_hp_phase{}_deg", 1),
        ("|ntch|/|LP + HP| - 1 (%)", "ntch_gain{}_pct", None),
        ("ntch against -(LP + HP) (deg)", "ntch_phase{}_deg", None),
        ("|ntch + LP + HP| / |LP| (%)", "ntch_error{}_pct", None),
        ("|ap|/|LP + HP - BP| - 1 (%)", "ap_gain{}_pct", None),
        ("ap against -(LP + HP - BP) (deg)", "ap_phase{}_deg", None),
    )
    for label, name, budget in lines:
        cells = ""
        for qsel, tag in ((0, ""), (1, "_q2")):
            value = figures[name.format(tag)]
            verdict = ""
            if budget is not None:
                limit = BALANCE_BUDGETS[qsel][budget]
                verdict = f"+-{limit:g} {'met' if abs(value) <= limit else 'over'}"
            cells += f"{value:8.3f}  {verdict:<12}"
        print(f"  {label:<34}{cells}".rstrip())
    print("  The Q 1 budgets are the rows lp_hp_gain_match and lp_hp_phase_match, the Q 2 budgets are for the record.")
    print("  At f0 the notch sum is only the residual of LP against HP, so its copy error is given against |LP| too.")


def bench_testmode(corner, t_enable=2e-6, t_stop=27e-6, ten_rise=1e-9, qsel=1, hold=None, count_at=12e-6):
    """Test mode as a tester runs it: the counter starts at count_at, once the
    oscillation has settled, and the frequency comes from its count."""
    choice = trim_search(corner)

    # AC reference: test mode forces Q = 1 whatever qsel says
    f, lp, bp, hp = ac_response(corner, choice.code, 0, "ac_q1")
    f_ac = measure.bandpass_peak(f, bp).f0

    circuit = testbench(choice.code, qsel=qsel, ten_delay=t_enable, ten_rise=ten_rise, hold=hold)
    control = [
        # A finer charge tolerance carries the limiter's fast edges at the slow corner.
        "option chgtol=1e-15",
        f"tran 5n {t_stop:g} 0 5n",
        "let nin = v(in)",
        "let oscv = v(osc)",
        "wrdata testmode.txt nin oscv",
    ]
    if count_at is not None:
        simulation = counter.compile_cosim(corner.folder)
        # 560 clock cycles cover 16 periods and the wait for the first edge down to 1.5 MHz
        circuit += "\n\n" + counter.cosim_lines(simulation, count_at, cycles=560)
        control.append(counter.cosim_control("counter.txt"))
    text = deck(f"test mode at {corner.name}, code {choice.code}", corner.header, corner.netlist,
                circuit, "\n".join(control))
    log = run_ngspice(corner.folder, "testmode", text)
    table = measure.read_table(corner.folder / "testmode.txt", required=("time", "nin", "oscv"))

    # The digital events of the counter repeat time points, which the waveform measures refuse.
    t = table["time"]
    keep = np.concatenate([[True], np.diff(t) > 0])
    t, nin_v, osc_v = t[keep], table["nin"][keep], table["oscv"][keep]

    osc = measure.oscillation(t, osc_v - corner.vddd / 2)
    nin = measure.oscillation(t, nin_v)
    if count_at is not None:
        counter.check_cosim_log(log)
        count = counter.read_count(corner.folder / "counter.txt", corner.vddd)
        f_count = counter.count_frequency(count)
        report("freq_error_pct", measure.freq_error_pct(f_count, f_ac))
        report("count", count)
        report("count_hz", f_count, 7)
    else:
        report("freq_error_pct", measure.freq_error_pct(osc.frequency, f_ac))
    t_start = t_enable if hold is None else hold[0]
    report("start_us", measure.start_time(t, nin_v, t_start) * 1e6)
    if hold is not None:
        # growth time constant from the envelope between 20% and 60% of the final swing
        t20 = measure.start_time(t, nin_v, t_start, fraction=0.2)
        t60 = measure.start_time(t, nin_v, t_start, fraction=0.6)
        if not t60 > t20:
            raise BenchError("the envelope does not grow between 20% and 60% of its final swing")
        report("growth_tau_us", (t60 - t20) / math.log(3) * 1e6)
    report("osc_hz", osc.frequency, 7)
    report("ac_f0_hz", f_ac, 7)
    report("nin_swing_mv", nin.amplitude * 1e3)

    # swing over the first period after enable has settled, to show how small the start is
    t_free = t_enable + ten_rise if hold is None else hold[0] + hold[1]
    early = (t >= t_free) & (t <= t_free + 1 / f_ac)
    if early.sum() < 20:
        raise BenchError("too few points in the first period after enable")
    swing = nin_v[early]
    report("nin_swing_first_period_mv", (swing.max() - swing.min()) / 2 * 1e3)
    report("code", choice.code)


def bench_testmode_ramp(corner):
    """Test mode with ten ramped over 2 us and qsel high, as the testmode bench has it."""
    bench_testmode(corner, t_stop=60e-6, ten_rise=2e-6, count_at=None)


def bench_testmode_small(corner):
    """Test mode from a small start: n_in is damped while the test path starts up,
    and let go over 1 us, so the oscillation grows from the release alone."""
    bench_testmode(corner, t_enable=1e-6, t_stop=60e-6, hold=(10e-6, 1e-6), count_at=None)


BENCHES = {"trim": bench_trim, "ac": bench_ac, "ac_q2": bench_ac_q2, "outputs": bench_outputs,
           "balance": bench_balance, "testmode": bench_testmode,
           "testmode_ramp": bench_testmode_ramp, "testmode_small": bench_testmode_small}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m pelif.bench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](Corner())
    except (BenchError, counter.CounterError, measure.MeasurementError, OSError) as error:
        print(f"bench {argv[1]} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
