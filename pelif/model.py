"""Model bench: the behavioural biquad fitted at the corner, against the transistors.

signoff runs `python3 -m pelif.model` once per corner. It picks the trim code
as the filter's benches do, measures each conveyor, the banks, the resistor
pair and the lead resistor at the corner, writes the fitted model card into
the run folder, and compares the model's band-pass f0 and all-pass phase with
the filter's.
`python3 -m pelif.model records` makes the records of make model from such a
run folder.
"""

import datetime
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from . import cascade, fit, measure
from .bench import (TOP, BenchError, Corner, ac_outputs, ac_response, code_bits, deck, report, run_ngspice, spice_deck,
                    testbench, trim_search)

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "pelif_biquad.va"
MODEL_CARD = "pelif_biquad_fit.sp"
MODEL_NAME = "pelif_fit"
EXTRA_LOAD = 20e3
BANK_CODES = (0, 1, 2, 4, 8)
ALLPASS_POINTS = {0.25: "f0_over_4", 1.0: "f0", 4.0: "4f0"}
SWEEP = (-100e-6, 50e-6, 0.5e-6)

# Conveyors by the digit of their instance in pelif_filter: copies (+1 for Z+, -1 for Z-) and the main copy
CONVEYORS = {
    "3": dict(copies={"zc": 1, "bp": 1}, main="zc"),
    "1": dict(copies={"zf": -1, "zo": 1}, main="zf"),
    "2": dict(copies={"zf": -1, "zo": 1}, main="zf"),
}

# za copies through pelif_aux, by conveyor: the sign of each output's current
# out of its pin against the follower current, since both outputs sink
AUX_COPIES = {"1": {"ntch": -1, "ap": -1}, "2": {"ntch": -1, "ap": -1}, "3": {"ap": 1}}
AUX_PARAMETERS = {("1", "ntch"): "b1n", ("2", "ntch"): "b2n", ("1", "ap"): "b1a", ("2", "ap"): "b2a",
                  ("3", "ap"): "b3a"}

# Design ratio of every copy: DOCCII2's HP copy carries the whole of C2's current
COPY_RATIOS = {("3", "zc"): 1.0, ("3", "bp"): 1.0, ("3", "y"): 1.0, ("1", "zf"): 1.0, ("1", "zo"): 1.0,
               ("2", "zf"): 1.0, ("2", "zo"): 4.0}

# Top-level nets of pelif_filter that the model carries
NODES = ("in", "n1", "n1c", "x3", "x1", "x2")
EXPECTED = {
    "x3": ["vdd", "vss", "ib3", "ten", "aen", "in", "x3", "x3", "n1", "bp", "zt", "za3", "zd", "pelif_docciii"],
    "x1": ["vdd", "vss", "ib1", "aen", "n1", "x1", "x1", "in", "lp", "zs", "zd", "pelif_doccii"],
    "x2": ["vdd", "vss", "ib2", "aen", "in", "x2", "x2", "in", "hp", "zs", "zd", "pelif_doccii2"],
    "xrq": ["vdd", "vss", "x1", "x3", "vag", "qsel", "ten", "pelif_rq"],
    "xc1": ["n1c", "n1c", "vss", "trim3", "trim2", "trim1", "trim0", "pelif_cbank"],
    "xc2": ["in", "x2", "vss", "trim3", "trim2", "trim1", "trim0", "pelif_cbank"],
    "xtp": ["vdd", "vss", "vddd", "ibt", "ten", "zt", "in", "osc", "pelif_testpath"],
}


class Top:
    """What the model takes from pelif_filter as it stands: its wire loads and the lead resistor."""

    def __init__(self, path=TOP):
        try:
            text = path.read_text()
        except OSError as error:
            raise BenchError(f"cannot read the top level: {error}") from error
        body = re.search(r"(?ims)^\.subckt\s+pelif_filter\b.*?$(.*?)^\.ends\b", text)
        if not body:
            raise BenchError(f"{path.name}: no pelif_filter subcircuit")
        lines = [line.split(";")[0].split() for line in body.group(1).splitlines()]
        lines = [words for words in lines if words and not words[0].startswith("*")]

        # topology the model is written for
        instances = {words[0].lower(): [word.lower() for word in words[1:]] for words in lines}
        for name, nodes in EXPECTED.items():
            if instances.get(name) != nodes:
                raise BenchError(f"{path.name}: {name} is {instances.get(name)}, the model expects {nodes}")

        # the lead resistor between n1 and C1
        leads = [words for words in lines if words[0].lower().startswith("x") and len(words) > 4
                 and words[4].lower() == "rppd" and {words[1], words[2]} == {"n1", "n1c"}]
        if len(leads) != 1:
            raise BenchError(f"{path.name}: expected one rppd between n1 and n1c, found {len(leads)}")
        self.lead = " ".join(leads[0][4:])

        # wire loads to vss on the model's nodes
        self.wire = {node: 0.0 for node in NODES}
        for words in lines:
            if words[0].lower().startswith("c") and len(words) == 4 and words[2].lower() == "vss":
                if words[1] in self.wire:
                    self.wire[words[1]] += spice_number(words[3])


def spice_number(text):
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([+-]?[\d.]+(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


# Block benches

def blocks_circuit(code, top):
    bits = dict(zip(("trim3", "trim2", "trim1", "trim0"), code_bits(code)))
    lines = [
        "vdd vdd 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "vmid mid 0 {vdd/2}",
        "vhi hi 0 {vdd}",
        "iref vdd iref dc 10u",
        "rref vdd iref 10meg",
        "cref vdd iref 1p",
        "xbias vdd 0 iref ib3 ib1 ib2 ibt iba vag vag pelif_bias",
        "",
        "* static controls, Q = 1 and the trimmed code",
        "vq qsel 0 0",
        "vten ten 0 0",
        "vaen aen 0 0",
    ]
    lines += [f"v{name} {name} 0 {{{bit}*vdd}}" for name, bit in bits.items()]
    lines += [
        "",
        "* conveyors, y driven alone and every z held at mid-supply",
        "vy3 y3 0 dc {vdd/2} ac 0",
        "vy1 y1 0 dc {vdd/2} ac 0",
        "vy2 y2 0 dc {vdd/2} ac 0",
        "x3 vdd 0 ib3 ten aen y3 x3 x3 zc3 bp3 zt3 za3 zd pelif_docciii",
        "x1 vdd 0 ib1 aen y1 x1 x1 zf1 zo1 zs zd pelif_doccii",
        "x2 vdd 0 ib2 aen y2 x2 x2 zf2 zo2 zs zd pelif_doccii2",
        "* za copies into pelif_aux as in the filter, the dump held at mid-supply",
        "vzd zd mid 0",
        "xaux vdd 0 iba aen zs za3 zd ntch ap pelif_aux",
        "vntch ntch mid 0",
        "vap ap mid 0",
    ]
    lines += [f"v{pin} {pin} mid dc 0 ac 0" for pin in ("zc3", "bp3", "zf1", "zo1", "zf2", "zo2")]
    lines += [
        "",
        "* test path, off, with the DOCCIII's test copy and its injection pin",
        "xtp vdd 0 vddd ibt ten zt3 inj osc pelif_testpath",
        "vinj inj mid dc 0 ac 0",
        "cosc osc 0 10f",
        "",
        "* real x loads behind current probes",
        "vl3 x3 l3 0",
        "vl1 x1 l1 0",
        "vl2 x2 l2 0",
        "xrq vdd 0 l1 l3 vag qsel ten pelif_rq",
        "xc2 mid l2 0 trim3 trim2 trim1 trim0 pelif_cbank",
        "",
        "* extra loads of the second run, blocked at DC, and the DC paths of the clip sweeps",
    ]
    for k in ("3", "1", "2"):
        lines += [
            f"rt{k} l{k} t{k} 1e12",
            f"ct{k} t{k} vag 1",
            f"rd{k} l{k} vag 1e12",
            f"it{k} 0 l{k} dc 0",
        ]
    lines += [
        "",
        "* resistor pair alone at both Q settings",
        "vr1a r1a 0 dc {vdd/2} ac 0",
        "vr2a r2a 0 dc {vdd/2} ac 0",
        "xrqa vdd 0 r1a r2a vag 0 ten pelif_rq",
        "vr1b r1b 0 dc {vdd/2} ac 0",
        "vr2b r2b 0 dc {vdd/2} ac 0",
        "xrqb vdd 0 r1b r2b vag hi ten pelif_rq",
        "",
        "* lead resistor, as drawn in pelif_filter",
        "vla la 0 dc {vdd/2} ac 0",
        "vlb lb 0 dc {vdd/2}",
        f"xlead la lb 0 {top.lead}",
        "",
        "* banks at codes 0, 1, 2, 4 and 8, each part driven alone",
    ]
    for code in BANK_CODES:
        gates = " ".join("hi" if bit else "0" for bit in code_bits(code))
        lines += [
            f"vca{code} ca{code} 0 dc {{vdd/2}} ac 0",
            f"vcb{code} cb{code} 0 dc {{vdd/2}} ac 0",
            f"xbank{code} ca{code} cb{code} 0 {gates} pelif_cbank",
        ]
    return "\n".join(lines)


def conveyor_vectors(k):
    # currents out of each pin; il out of x into the load
    vectors = {"vy": f"v(y{k})", "vx": f"v(x{k})", "il": f"i(vl{k})", "iy": f"i(vy{k})"}
    if k == "3":
        vectors.update(zc="i(vzc3)", bp="i(vbp3)")
    else:
        vectors.update(zf=f"i(vzf{k})", zo=f"i(vzo{k})")
    return vectors


def write_vectors(name, vectors):
    lines = [f"let {key} = {expression}" for key, expression in vectors.items()]
    lines.append(f"wrdata {name}.txt {' '.join(vectors)}")
    return lines


def blocks_control(vdd):
    point = "ac lin 1 2e6 2e6"
    lines = []

    # conveyors at 200 kHz and 2 MHz: real load, then the extra resistor beside it
    both = "ac dec 1 2e5 2e6"
    for k in ("3", "1", "2"):
        lines += [f"alter vy{k} ac = 1", f"alter rt{k} resistance = 1e12", both]
        lines += write_vectors(f"conveyor{k}_base", conveyor_vectors(k))
        lines += [f"alter rt{k} resistance = {EXTRA_LOAD:g}", both]
        lines += write_vectors(f"conveyor{k}_extra", conveyor_vectors(k))
        lines += [f"alter rt{k} resistance = 1e12", f"alter vy{k} ac = 0"]

    # the za copies through pelif_aux, with aen high
    lines.append(f"alter vaen dc = {vdd:g}")
    for k in ("3", "1", "2"):
        vectors = dict(conveyor_vectors(k), ntch="i(vntch)", ap="i(vap)")
        lines += [f"alter vy{k} ac = 1", both, *write_vectors(f"aux{k}", vectors), f"alter vy{k} ac = 0"]
    lines.append("alter vaen dc = 0")

    # The resistor pairs share vag with each other, so each is driven alone. The
    # other pins meet only at supplies and are driven together.
    shared = {"zc3": "vzc3", "bp3": "vbp3", "zf1": "vzf1", "zo1": "vzo1", "zf2": "vzf2", "zo2": "vzo2",
              "inj": "vinj", "lead": "vla"}
    for code in BANK_CODES:
        shared[f"ca{code}"] = f"vca{code}"
        shared[f"cb{code}"] = f"vcb{code}"
    groups = [{name: f"v{name}"} for name in ("r1a", "r2a", "r1b", "r2b")] + [shared]
    for group in groups:
        lines += [f"alter {source} ac = 1" for source in group.values()]
        lines.append(point)
        for name, source in group.items():
            # admittance into the pin; the lead's is the current through it
            current = "i(vlb)" if name == "lead" else f"-i({source})"
            lines += [f"let y_{name} = {current}", f"wrdata port_{name}.txt y_{name}"]
        lines += [f"alter {source} ac = 0" for source in group.values()]

    # clip sweeps: each conveyor's x current forced, with a DC path on its load
    start, stop, step = SWEEP
    for k in ("3", "1", "2"):
        vectors = conveyor_vectors(k)
        copy = "zc" if k == "3" else "zf"
        lines += [
            f"alter rd{k} resistance = {EXTRA_LOAD:g}",
            f"dc it{k} {start:g} {stop:g} {step:g}",
            f"let ifollow = i(vl{k})",
            f"let iz = {vectors[copy]}",
            f"wrdata clip{k}.txt ifollow iz",
            f"alter rd{k} resistance = 1e12",
        ]
    return "\n".join(lines)


def characterise(corner, code, top):
    text = deck(f"model blocks at {corner.name}, code {code}", corner.header, corner.netlist,
                blocks_circuit(code, top), "set num_threads=1\n" + blocks_control(corner.vdd))
    run_ngspice(corner.folder, "blocks", text)
    return read_blocks(corner.folder)


def read_blocks(folder):
    """Fitted conveyors, clip limits, port admittances, resistors and banks from the block bench's tables."""

    def table(name):
        return measure.read_table(folder / f"{name}.txt")

    def port(name):
        return fit.admittance(fit.point(table(f"port_{name}"), f"y_{name}", f"port {name}"), name)

    conveyors = {}
    for k, spec in CONVEYORS.items():
        conveyors[k] = fit.fit_conveyor(table(f"conveyor{k}_base"), table(f"conveyor{k}_extra"),
                                        spec["main"], spec["copies"])
    aux = {}
    for k, outputs in AUX_COPIES.items():
        conveyor = conveyors[k]
        run = fit._rows(table(f"aux{k}"), ("vx", "il", "ntch", "ap"), (fit.LOW_FREQ, fit.FREQ), f"aux{k}")
        follower = run["il"][1] + (conveyor.gx + 1j * fit.OMEGA * conveyor.cx) * run["vx"][1]
        for output, sign in outputs.items():
            aux[k, output] = fit.gain(run[output][1] / follower, sign, f"{output} from conveyor {k}")

    clips = {}
    for k in ("3", "1", "2"):
        sweep = measure.read_table(folder / f"clip{k}.txt", required=("i-sweep", "ifollow", "iz"))
        clips[k] = fit.fit_limits(sweep["i-sweep"], sweep["ifollow"], sweep["iz"])

    ports = {name: port(name) for name in ("zc3", "bp3", "zf1", "zo1", "zf2", "zo2", "inj")}
    resistors = {}
    for name in ("r1a", "r2a", "r1b", "r2b", "lead"):
        conductance, capacitance = port(name)
        if not conductance > 0:
            raise BenchError(f"{name}: no conductance")
        resistors[name] = (1.0 / conductance, capacitance)
    banks = {}
    for part in ("ca", "cb"):
        values = [port(f"{part}{code}")[1] for code in BANK_CODES]
        banks[part] = fit.fit_bank(BANK_CODES, values)
    return dict(conveyors=conveyors, aux=aux, clips=clips, ports=ports, resistors=resistors, banks=banks)


# Model card

def model_parameters(blocks, top, temp):
    conveyors = blocks["conveyors"]
    ports = blocks["ports"]
    resistors = blocks["resistors"]
    wire = top.wire
    params = {}

    for k, conveyor in conveyors.items():
        params[f"a{k}"] = conveyor.alpha.dc
        params[f"ta{k}"] = conveyor.alpha.tau
        params[f"rx{k}"] = conveyor.rx
        params[f"lx{k}"] = conveyor.lx
        params[f"rox{k}"] = conveyor.rox
        params[f"il{k}"] = blocks["clips"][k].low
        params[f"ih{k}"] = blocks["clips"][k].high
    copies = dict(conveyors["3"].copies, iy=fit.gain(conveyors["3"].y_return, 1, "iy"))
    for name, label in (("zc", "b3c"), ("bp", "b3b"), ("iy", "g3y")):
        params[label] = copies[name].dc
        params["t" + label[1:]] = copies[name].tau
    for k in ("1", "2"):
        for name, label in (("zf", f"g{k}f"), ("zo", f"b{k}o")):
            copy = conveyors[k].copies[name]
            params[label] = copy.dc
            params["t" + label[1:]] = copy.tau
        params[f"kc{k}"], params[f"tf{k}"] = fit.feed_terms(conveyors[k].y_return)
    for key, label in AUX_PARAMETERS.items():
        params[label] = blocks["aux"][key].dc
        params["t" + label[1:]] = blocks["aux"][key].tau

    # node admittances: the conveyors' own pins, the passives' parasitics and the wire loads
    g_in = conveyors["3"].y_conductance + conveyors["2"].y_conductance + ports["zf1"][0] + ports["zf2"][0] + ports["inj"][0]
    c_in = (conveyors["3"].y_capacitance + conveyors["2"].y_capacitance + ports["zf1"][1] + ports["zf2"][1]
            + ports["inj"][1] + wire["in"])
    params.update(
        gnin=g_in, cnin=c_in,
        gn1=conveyors["1"].y_conductance + ports["zc3"][0],
        cn1=conveyors["1"].y_capacitance + ports["zc3"][1] + wire["n1"],
        cn1c=wire["n1c"],
        gx3=conveyors["3"].gx, cx3=conveyors["3"].cx + wire["x3"],
        gx1=conveyors["1"].gx, cx1=conveyors["1"].cx + wire["x1"],
        gx2=conveyors["2"].gx, cx2=conveyors["2"].cx + wire["x2"],
        glp=ports["zo1"][0], clp=ports["zo1"][1],
        gbp=ports["bp3"][0], cbp=ports["bp3"][1],
        ghp=ports["zo2"][0], chp=ports["zo2"][1],
    )

    # resistors at 27 C with their parasitic capacitance
    for label, name in (("r1q1", "r1a"), ("r2q1", "r2a"), ("r1q2", "r1b"), ("r2q2", "r2b"), ("rlead", "lead")):
        resistance, capacitance = resistors[name]
        params[label] = fit.resistor_at_tnom(resistance, temp)
        if label != "rlead":
            params["c" + label] = capacitance

    # bank at 27 C: C1 joins both parts, C2 puts part a on n_in and part b on x2
    for part, prefix in (("ca", "c2a"), ("cb", "c2b")):
        fixed, bits = blocks["banks"][part]
        params[f"{prefix}0"] = fit.capacitor_at_tnom(fixed, temp)
        for index, step in enumerate(bits):
            params[f"{prefix}b{index}"] = fit.capacitor_at_tnom(step, temp)
    return params


def write_card(path, params, corner_name, code):
    lines = [f"* pelif_biquad parameters fitted by pelif.model at corner {corner_name}, trim code {code}",
             f".model {MODEL_NAME} pelif_biquad"]
    lines += [f"+ {name}={value:.6e}" for name, value in params.items()]
    path.write_text("\n".join(lines) + "\n")


def compile_model(folder):
    target = folder / "pelif_biquad.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise BenchError(f"openvaf failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return target


# Model runs

WRAPPER = """.subckt pelif_filter_model vdd vss vddd iref in lp bp hp ntch ap qsel trim3 trim2 trim1 trim0 ten aen osc
nbiquad vdd vss in lp bp hp ntch ap qsel trim3 trim2 trim1 trim0 aen {model}
* pins the model leaves out
riref iref vss 100k
rosc osc vss 1meg
.ends pelif_filter_model"""


CASCADE_WRAPPER = """.subckt pelif_filter4_model vdd vss vddd irefa irefb in lpa hpa lpb bpb hpb qsela qselb
+ trima3 trima2 trima1 trima0 trimb3 trimb2 trimb1 trimb0 tena tenb osca oscb
xa vdd vss vddd irefa in lpa bpa hpa vss vss qsela trima3 trima2 trima1 trima0 tena vss osca pelif_filter_model
xb vdd vss vddd irefb bpa lpb bpb hpb vss vss qselb trimb3 trimb2 trimb1 trimb0 tenb vss oscb pelif_filter_model
cw1 bpa vss 20f
.ends pelif_filter4_model"""


def cascade_testbench(codes, qsel):
    """The cascade's own testbench with two model sections in place of the transistors."""
    text, count = re.subn(rf"(?m)^\.include {re.escape(str(cascade.TOP))}$\n?", "", cascade.testbench(codes, qsel=qsel))
    text, replaced = re.subn(r"pelif_filter4$", "pelif_filter4_model", text)
    if count != 1 or replaced != 1:
        raise BenchError("the cascade's testbench has no pelif_filter4 to replace")
    return "\n".join([WRAPPER.format(model=MODEL_NAME), CASCADE_WRAPPER, text])


def model_cascade_ac(corner, osdi, card, codes, qsel, name):
    control = "\n".join([f"ac {cascade.AC_SWEEP}", *cascade.output_lets(cascade.OUTPUTS),
                         f"wrdata {name}.txt {' '.join(cascade.OUTPUTS)}"])
    text = model_deck(f"model cascade AC at {corner.name}, code {codes['a']} in both, qsel {qsel}", corner, osdi,
                      card, cascade_testbench(codes, qsel), control)
    run_ngspice(corner.folder, name, text)
    table = measure.read_table(corner.folder / f"{name}.txt", required=("frequency", *cascade.OUTPUTS))
    return table["frequency"], table


def model_testbench(code, qsel, source=None, aen=0):
    """The filter's own testbench with the model in place of the transistors, and optionally another input."""
    text = testbench(code, qsel=qsel, aen=aen)
    text, count = re.subn(r"pelif_filter$", "pelif_filter_model", text)
    if count != 1:
        raise BenchError("the filter's testbench has no pelif_filter instance to replace")
    if source is not None:
        text, count = re.subn(r"(?m)^iin 0 in dc 0 ac 1$", f"iin 0 in {source}", text)
        if count != 1:
            raise BenchError("the filter's testbench has no input source to replace")
    return WRAPPER.format(model=MODEL_NAME) + "\n" + text


def corner_lines(corner):
    temp = re.search(r"(?im)^\.temp\s+\S+", corner.header)
    params = re.findall(r"(?im)^\.param\s+\S.*$", corner.header)
    if not temp or not params:
        raise BenchError("header has no .temp or .param line")
    return "\n".join([temp.group(0)] + params)


def model_deck(title, corner, osdi, card, circuit, control):
    head = [corner_lines(corner), f".include {card}", ".option method=gear reltol=1e-4"]
    return spice_deck(title, head, circuit, "\n".join([f"pre_osdi {osdi}", "set num_threads=1", control]))


def model_outputs(corner, osdi, card, code, qsel, name, sweep="dec 100 1e5 2e7", outputs=("lp", "bp", "hp"), aen=0):
    """AC run of the model: the frequencies and a dict of each output's complex current."""
    lets = []
    for out in outputs:
        lets += [f"let {out}_re = real(i(v{out}))", f"let {out}_im = imag(i(v{out}))"]
    columns = " ".join(f"{out}_re {out}_im" for out in outputs)
    control = "\n".join([f"ac {sweep}", *lets, f"wrdata {name}.txt {columns}"])
    text = model_deck(f"model AC at {corner.name}, code {code}, qsel {qsel}, aen {aen}", corner, osdi, card,
                      model_testbench(code, qsel, aen=aen), control)
    run_ngspice(corner.folder, name, text)
    table = measure.read_table(corner.folder / f"{name}.txt",
                               required=("frequency", *(f"{out}_{part}" for out in outputs for part in ("re", "im"))))
    return table["frequency"], {out: table[f"{out}_re"] + 1j * table[f"{out}_im"] for out in outputs}


def model_ac(corner, osdi, card, code, qsel, name, sweep="dec 100 1e5 2e7"):
    f, out = model_outputs(corner, osdi, card, code, qsel, name, sweep)
    return f, out["lp"], out["bp"], out["hp"]


# Bench

def print_parameters(blocks, params):
    for k, conveyor in blocks["conveyors"].items():
        report(f"alpha{k}_mag", conveyor.alpha.magnitude)
        report(f"alpha{k}_deg", conveyor.alpha.phase_deg)
        report(f"zx{k}_re_ohm", conveyor.zx.real)
        report(f"zx{k}_im_ohm", conveyor.zx.imag)
        report(f"rx{k}_ohm", conveyor.rx)
        report(f"lx{k}_uh", conveyor.lx * 1e6)
        report(f"rox{k}_ohm", conveyor.rox)
        for name, copy in conveyor.copies.items():
            kind = "beta" if CONVEYORS[k]["copies"][name] > 0 else "gamma"
            report(f"{kind}{k}_{name}_mag", copy.magnitude)
            report(f"{kind}{k}_{name}_deg", copy.phase_deg)
        returned = conveyor.y_return
        if k == "3":
            report("gamma3_y_mag", abs(returned))
            report("gamma3_y_deg", math.degrees(math.atan2(returned.imag, returned.real)))
        else:
            report(f"y{k}_return_re", returned.real)
            report(f"y{k}_return_im", returned.imag)
        report(f"clip{k}_low_ua", blocks["clips"][k].low * 1e6)
        report(f"clip{k}_high_ua", blocks["clips"][k].high * 1e6)
    for name in ("cnin", "cn1", "cn1c", "cx3", "cx1", "cx2"):
        report(f"{name}_ff", params[name] * 1e15)
    for name in ("gnin", "gn1"):
        report(f"{name}_us", params[name] * 1e6)
    for name in ("r1q1", "r2q1", "r1q2", "r2q2", "rlead"):
        report(f"{name}_ohm", params[name])
    for name in ("c2a0", "c2b0"):
        report(f"{name}_ff", params[name] * 1e15)


def run(corner):
    os.environ["OMP_NUM_THREADS"] = "1"
    top = Top()
    choice = trim_search(corner)
    blocks = characterise(corner, choice.code, top)
    temp = float(re.search(r"(?im)^\.temp\s+(\S+)", corner.header).group(1))
    params = model_parameters(blocks, top, temp)
    card = corner.folder / MODEL_CARD
    write_card(card, params, corner.name, choice.code)
    osdi = compile_model(corner.folder)

    figures = {}
    for qsel in (0, 1):
        f, lp, bp, hp = ac_response(corner, choice.code, qsel, f"filter_q{qsel + 1}")
        transistor = measure.bandpass_peak(f, bp)
        f, lp, bp, hp = model_ac(corner, osdi, card, choice.code, qsel, f"model_q{qsel + 1}")
        model = measure.bandpass_peak(f, bp)
        figures[qsel] = (transistor, model)

    transistor, model = figures[0]
    report("f0_error_pct", measure.freq_error_pct(model.f0, transistor.f0))
    report("model_f0_hz", model.f0, 7)
    report("transistor_f0_hz", transistor.f0, 7)
    report("model_q", model.q)
    report("transistor_q", transistor.q)
    transistor, model = figures[1]
    report("f0_q2_error_pct", measure.freq_error_pct(model.f0, transistor.f0))
    report("model_q2", model.q)
    report("transistor_q2", transistor.q)
    report("code", choice.code)

    # all-pass phase at f0/4, f0 and 4 f0 of the transistors' trimmed f0, Q = 1
    f0 = figures[0][0].f0
    f_transistor, transistor = ac_outputs(corner, choice.code, 0, "filter_ap", aen=1, outputs=("ap",))
    f_model, model = model_outputs(corner, osdi, card, choice.code, 0, "model_ap", outputs=("ap",), aen=1)
    for ratio in ALLPASS_POINTS:
        phases = (measure.phase_deg_at(f_model, model["ap"], ratio * f0),
                  measure.phase_deg_at(f_transistor, transistor["ap"], ratio * f0))
        report("ap_phase_error_deg", (phases[0] - phases[1] + 180.0) % 360.0 - 180.0)
        report(f"ap_phase_{ALLPASS_POINTS[ratio]}_deg", phases[1])

    # centre of the cascade's bpb, Q = 2 in both sections at the filter's trimmed code
    codes = {section: choice.code for section in cascade.SECTIONS}
    f, out = cascade.ac_outputs(corner, codes, 1, "filter4_q2")
    transistor_centre = measure.bandpass_peak(f, out["bpb"]).f0
    f, out = model_cascade_ac(corner, osdi, card, codes, 1, "model4_q2")
    model_centre = measure.bandpass_peak(f, out["bpb"]).f0
    report("cascade_centre_error_pct", measure.freq_error_pct(model_centre, transistor_centre))
    report("model_cascade_centre_hz", model_centre, 7)
    report("transistor_cascade_centre_hz", transistor_centre, 7)

    # every copy against its design ratio, as a magnitude at 2 MHz
    for (k, name), ratio in COPY_RATIOS.items():
        conveyor = blocks["conveyors"][k]
        magnitude = abs(conveyor.y_return) if name == "y" else conveyor.copies[name].magnitude
        report("copy_error_pct", 100.0 * abs(magnitude / ratio - 1.0))
    print_parameters(blocks, params)


# Records through the model

THD_AMPLITUDES_UA = (1.0, 2.5, 5.0, 7.5, 10.0, 12.5, 15.0, 20.0)
THD_FLOOR_DB = -120.0
TEMPERATURES = (-20.0, 0.0, 27.0, 50.0, 85.0)
STEP_UA = 5.0
STEP_AT = 1e-6


class Fitted:
    """A model bench's run folder: the fitted card, the corner's header and the trim code."""

    def __init__(self, folder, work):
        self.folder = Path(folder).resolve()
        self.card = self.folder / MODEL_CARD
        try:
            first = self.card.read_text().splitlines()[0]
            self.header = (self.folder / "header.spice").read_text()
        except (OSError, IndexError) as error:
            raise BenchError(f"no model bench run in {self.folder}: {error}") from error
        match = re.search(r"at corner (\S+), trim code (\d+)$", first)
        if not match:
            raise BenchError(f"{self.card}: first line names no corner and trim code")
        vdd = re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", self.header)
        if not vdd:
            raise BenchError("header has no .param vdd line")
        self.vdd = float(vdd.group(1))
        self.name, self.code = match.group(1), int(match.group(2))
        self.work = Path(work).resolve()
        self.work.mkdir(parents=True, exist_ok=True)
        self.osdi = compile_model(self.work)

    def corner(self, temp=None):
        header = self.header
        if temp is not None:
            header, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp:g}", header)
            if count != 1:
                raise BenchError("header has no single .temp line")
        return SimpleNamespace(name=self.name, folder=self.work, header=header)


def model_tran(fitted, qsel, source, stop, start, step, name):
    control = "\n".join([f"tran {step:g} {stop:g} {start:g} {step:g}", "let lp = i(vlp)", f"wrdata {name}.txt lp"])
    corner = fitted.corner()
    text = model_deck(f"model transient at {fitted.name}, code {fitted.code}, qsel {qsel}", corner, fitted.osdi,
                      fitted.card, model_testbench(fitted.code, qsel, source), control)
    run_ngspice(fitted.work, name, text)
    table = measure.read_table(fitted.work / f"{name}.txt", required=("time", "lp"))
    return table["time"], table["lp"]


def lp_peak(fitted):
    f, lp, bp, hp = model_ac(fitted.corner(), fitted.osdi, fitted.card, fitted.code, 1, "lp_peak",
                             sweep="lin 801 1e6 3e6")
    return float(f[np.argmax(np.abs(lp))]), float(np.max(np.abs(lp)))


def record_thd(fitted):
    peak_hz, peak_gain = lp_peak(fitted)
    cases = [(0, "Q = 1, 200 kHz", 200e3), (1, "Q = 2, 200 kHz", 200e3),
             (1, f"Q = 2, {peak_hz / 1e6:.3f} MHz (LP peak, gain {peak_gain:.3f})", peak_hz)]
    rows = []
    for qsel, label, freq in cases:
        periods = 12 if freq < 1e6 else 24
        settle = 20e-6 if freq < 1e6 else 5e-6
        values = []
        for amplitude in THD_AMPLITUDES_UA:
            stop = settle + periods / freq
            t, lp = model_tran(fitted, qsel, f"dc 0 sin(0 {amplitude * 1e-6:g} {freq:.6g})", stop, settle,
                               1.0 / (freq * 400), f"thd_{qsel}_{int(freq)}_{amplitude:g}")
            values.append((measure.thd_db(t, lp, freq), 0.5 * (lp.max() - lp.min()) * 1e6))
        rows.append((label, values))

    # The model's only nonlinearity is the clip of the sense currents, so below it
    # the THD is numerical noise and is printed as under the floor.
    lines = ["THD of the LP output current against the input amplitude, 9 harmonics, trimmed code.",
             f"The model distorts only where a sense current clips; below {THD_FLOOR_DB:g} dB it prints as such.",
             "", f"{'input peak (uA)':<54}" + "".join(f"{value:>8g}" for value in THD_AMPLITUDES_UA)]
    for label, values in rows:
        lines.append(f"{label + ', THD (dB)':<54}"
                     + "".join(f"{thd:>8.1f}" if thd > THD_FLOOR_DB else f"{'<' + format(THD_FLOOR_DB, 'g'):>8}"
                               for thd, _ in values))
        lines.append(f"{label + ', LP peak (uA)':<54}" + "".join(f"{swing:>8.2f}" for _, swing in values))
    return lines


def record_f0_temperature(fitted):
    table = {}
    for temp in TEMPERATURES:
        control = []
        for code in range(16):
            for bit, name in zip(code_bits(code), ("trim3", "trim2", "trim1", "trim0")):
                control.append(f"alter v{name} dc = {bit * fitted.vdd:g}")
            control += ["ac dec 200 5e5 8e6", "let bp_re = real(i(vbp))", "let bp_im = imag(i(vbp))",
                        f"wrdata f0_{temp:g}_{code:02d}.txt bp_re bp_im"]
        corner = fitted.corner(temp)
        text = model_deck(f"model f0 at {temp:g} C, every code", corner, fitted.osdi, fitted.card,
                          model_testbench(0, 0), "\n".join(control))
        run_ngspice(fitted.work, f"f0_{temp:g}", text)
        for code in range(16):
            data = measure.read_table(fitted.work / f"f0_{temp:g}_{code:02d}.txt",
                                      required=("frequency", "bp_re", "bp_im"))
            table[temp, code] = measure.bandpass_peak(data["frequency"], data["bp_re"] + 1j * data["bp_im"]).f0

    lines = ["Band-pass f0 (MHz) at Q = 1 for every trim code and temperature, and its change from 27 C (%)", "",
             f"{'code':<6}" + "".join(f"{temp:>9g} C" for temp in TEMPERATURES)
             + "".join(f"{temp:>8g} C" for temp in TEMPERATURES if temp != 27.0)]
    for code in range(16):
        reference = table[27.0, code]
        mark = " <" if code == fitted.code else ""
        lines.append(f"{code:<6}" + "".join(f"{table[temp, code] / 1e6:>11.4f}" for temp in TEMPERATURES)
                     + "".join(f"{100.0 * (table[temp, code] / reference - 1.0):>+10.2f}"
                               for temp in TEMPERATURES if temp != 27.0) + mark)
    lines += ["", f"< the code that the model bench's trim search chose at {fitted.name}"]
    return lines


def first_crossing(t, x, level):
    above = np.nonzero(x >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise measure.MeasurementError(f"the step never crosses {level:.4g} from below")
    k = above[0]
    return float(t[k - 1] + (level - x[k - 1]) * (t[k] - t[k - 1]) / (x[k] - x[k - 1]))


def record_step(fitted):
    lines = [f"LP output after a {STEP_UA:g} uA input step (1 ns edge at {STEP_AT * 1e6:g} us), trimmed code", ""]
    waves = []
    for qsel in (0, 1):
        source = f"dc 0 pwl(0 0 {STEP_AT:g} 0 {STEP_AT + 1e-9:g} {STEP_UA * 1e-6:g})"
        t, lp = model_tran(fitted, qsel, source, STEP_AT + 6e-6, 0.0, 1e-9, f"step_q{qsel + 1}")
        final = float(np.mean(lp[t > STEP_AT + 5.5e-6]))
        after = t >= STEP_AT
        rise = [first_crossing(t[after], lp[after], level * final) for level in (0.1, 0.9)]
        outside = np.nonzero(np.abs(lp - final) > 0.01 * abs(final))[0]
        settle = float(t[outside[-1]]) - STEP_AT if outside.size else 0.0
        lines.append(f"Q = {qsel + 1}: final {final * 1e6:.4f} uA, overshoot {100.0 * (lp.max() / final - 1.0):.2f} %, "
                     f"10-90% rise {(rise[1] - rise[0]) * 1e9:.1f} ns, within 1% after {settle * 1e6:.3f} us")
        waves.append((t, lp))
    lines += ["", f"{'time after step (us)':<22}{'LP at Q = 1 (uA)':>18}{'LP at Q = 2 (uA)':>18}"]
    for offset in np.arange(0.0, 4.0001, 0.1):
        values = [float(np.interp(STEP_AT + offset * 1e-6, t, lp)) * 1e6 for t, lp in waves]
        lines.append(f"{offset:<22.1f}{values[0]:>18.4f}{values[1]:>18.4f}")
    return lines


def provenance(argv, fitted):
    def git(*args):
        result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        return result.stdout.strip() if result.returncode == 0 else ""

    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--", "circuit", "model", "pelif")
    return (f"# make model: {argv[4]}, then python3 -m pelif.model records {argv[2]} {argv[3]}; "
            f"model fitted by that run at {fitted.name} (trim code {fitted.code}), "
            f"{datetime.date.today().isoformat()}, commit {commit}"
            + (" with uncommitted changes in circuit/, model/ or pelif/" if changed else ""))


def records(argv):
    """Records through the model, each in runs/ with the command that made it; a failed one says so."""
    if len(argv) != 5:
        raise BenchError("usage: python3 -m pelif.model records RUN_FOLDER WORK_FOLDER 'COMMAND OF THE RUN'")
    fitted = Fitted(argv[2], argv[3])
    head = provenance(argv, fitted)
    makers = {
        "thd": record_thd,
        "f0_temperature": record_f0_temperature,
        "step": record_step,
        "card": lambda fitted: fitted.card.read_text().splitlines(),
    }
    failed = []
    for name, maker in makers.items():
        try:
            lines = maker(fitted)
        except (BenchError, measure.MeasurementError, OSError) as error:
            lines = [f"FAILED: {error}"]
            failed.append(name)
        path = ROOT / "runs" / f"model_{name}_{fitted.name}.txt"
        path.write_text("\n".join([head] + lines) + "\n")
        print(path.read_text())
    if failed:
        raise BenchError(f"records failed: {', '.join(failed)}")


def main(argv):
    try:
        if len(argv) >= 2 and argv[1] == "records":
            records(argv)
        elif len(argv) == 1:
            run(Corner())
        else:
            print("usage: python3 -m pelif.model [records RUN_FOLDER WORK_FOLDER 'COMMAND OF THE RUN']", file=sys.stderr)
            return 2
    except (BenchError, measure.MeasurementError, OSError) as error:
        print(f"bench model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
