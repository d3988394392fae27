#!/usr/bin/env python3
"""Types out the three conveyor cells from one set of device sizes."""

from pathlib import Path

HERE = Path(__file__).resolve().parent

# DC units, 10 uA each
P_UNIT = dict(w=24.0, l=6.0, ng=2)       # 0.41 V overdrive, 0.18% sigma
N_UNIT = dict(w=8.0, l=16.0, ng=1)       # 0.55 V overdrive, 0.23% sigma

# signal devices at 20 uA standing, each with its own degeneration
P_SIGNAL = dict(w=8.0, l=1.0, ng=2)      # 0.41 V overdrive
P_SIGNAL_R = 47.8                        # rppd length, 12.5 kOhm, 0.25 V
N_SIGNAL = dict(w=8.0, l=2.0, ng=2)      # 0.27 V overdrive
N_SIGNAL_R = 57.4                        # rppd length, 15 kOhm, 0.3 V

# cascodes, per 20 uA
P_CASCODE_W = 16.0
N_CASCODE_W = 8.0
CASCODE_L = 0.5


def diffusion(w, ng):
    """Junction areas and perimeters of a multi-finger device (um2, um)."""
    finger = w / ng
    regions = []
    for index in range(ng + 1):
        length = 0.34 if index in (0, ng) else 0.58
        regions.append((index % 2 == 0, finger * length, 2 * (finger + length)))
    source_area = sum(area for is_source, area, _ in regions if is_source)
    drain_area = sum(area for is_source, area, _ in regions if not is_source)
    source_perimeter = sum(perimeter for is_source, _, perimeter in regions if is_source)
    drain_perimeter = sum(perimeter for is_source, _, perimeter in regions if not is_source)
    return source_area, drain_area, source_perimeter, drain_perimeter


def fmt(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text


def mos(name, kind, drain, gate, source, bulk, w, l, ng=1, note=""):
    source_area, drain_area, source_perimeter, drain_perimeter = diffusion(w, ng)
    model = "sg13_hv_pmos" if kind == "p" else "sg13_hv_nmos"
    line = (f"{name} {drain} {gate} {source} {bulk} {model} w={fmt(w)}u l={fmt(l)}u ng={ng} "
            f"as={fmt(source_area)}p ad={fmt(drain_area)}p ps={fmt(source_perimeter)}u pd={fmt(drain_perimeter)}u")
    return line + (f"    ; {note}" if note else "")


def unit(name, kind, drain, gate, source, bulk, count, note=""):
    size = P_UNIT if kind == "p" else N_UNIT
    return mos(name, kind, drain, gate, source, bulk, size["w"] * count, size["l"], size["ng"] * count, note)


def scaled(size, units):
    """A signal device at units x 10 uA, at the density of the 20 uA one."""
    return dict(w=size["w"] * units / 2, l=size["l"], ng=max(1, size["ng"] * units // 2))


def rppd(name, a, b, length, w=1.0, bends=0, note=""):
    line = f"{name} {a} {b} vss rppd w={fmt(w)}u l={fmt(length)}u b={bends}"
    return line + (f"    ; {note}" if note else "")


def cap(name, a, b, side, note=""):
    line = f"{name} {a} {b} cap_cmim w={fmt(side)}u l={fmt(side)}u"
    return line + (f"    ; {note}" if note else "")


def cmim_pf(side):
    return f"{1.5e-3 * side * side:.2f} pF"


def inverter(n_name, p_name, gate, out):
    return [
        mos(n_name, "n", out, gate, "vss", "vss", 1.0, 0.5, 1, "static enable, small"),
        mos(p_name, "p", out, gate, "vdd", "vdd", 2.0, 0.5, 1),
    ]


def cascode_switch(pass_name, pull_name, kind, gate, line, on, off):
    """A cascode gate that follows its bias line while on, and is pulled to its rail to cut the copy off."""
    rail = "vdd" if kind == "p" else "vss"
    width = 4.0 if kind == "p" else 2.0
    return [
        mos(pass_name, kind, gate, on, line, rail, width, 0.5, 1, "passes the cascode bias, carries no DC"),
        mos(pull_name, kind, gate, off, rail, rail, 2.0, 0.5, 1, "turns the cascode off"),
    ]


class Conveyor:
    def __init__(self, name, title, ports, x_units, sink_units, link_units, follower, balance=None,
                 p_resistor=P_SIGNAL_R, n_resistor=N_SIGNAL_R, copy_units=2, feedforward=(24.0, "")):
        self.name = name
        self.title = title
        self.ports = ports
        self.x_units = x_units
        self.sink_units = sink_units
        self.link_units = link_units
        self.follower = follower
        self.balance = balance
        self.p_resistor = p_resistor
        self.n_resistor = n_resistor
        self.copy_units = copy_units
        self.feedforward = feedforward
        self.lines = []

    def add(self, *lines):
        self.lines.extend(lines)

    def group(self, label):
        self.lines.extend(["", f"* {label}"])

    def bias(self):
        link = self.link_units
        self.group("bias from the 10 uA input")
        self.add(
            unit("XMN0", "n", "ib", "ib", "vss", "vss", 1, "long, DC only"),
            unit("XMN1", "n", "vbp", "ib", "vss", "vss", 1),
            unit("XMP0", "p", "p0", "vbp", "vdd", "vdd", 1),
            mos("XMP0C", "p", "vbp", "vbpc", "p0", "p0", P_CASCODE_W / 2, CASCODE_L, 1,
                "diode through its cascode, so every p unit sees the same drain"),
            cap("XCD1", "vdd", "vbp", 20.0, "x swing couples into vbp through the big sources"),
            cap("XCD2", "ib", "vss", 20.0),
        )
        self.group("n line made from the p line")
        self.add(
            "* Every n source copies vbn, which this link makes from vbp. An error of the",
            "* vbp copy then scales both lines together and leaves the standing currents",
            "* cancelled.",
            unit("XMPL", "p", "pl", "vbp", "vdd", "vdd", link),
            mos("XMPLC", "p", "vbn", "vbpc", "pl", "pl", P_CASCODE_W * link / 2, CASCODE_L, link),
            mos("XMNLC", "n", "vbn", "vbnc", "nl", "vss", N_CASCODE_W * link / 2, CASCODE_L, link),
            unit("XMNL", "n", "nl", "vbn", "vss", "vss", link),
            cap("XCD5", "vbn", "vss", 20.0),
        )
        self.group("p cascode gate: sources held 0.75 V under vdd")
        self.add(
            rppd("XRPC", "vdd", "rpc", 35.5, w=0.5, bends=3, note="75 kOhm at 10 uA"),
            mos("XMPCD", "p", "vbpc", "vbpc", "rpc", "rpc", P_CASCODE_W / 2, CASCODE_L, 1, "cascode density"),
            unit("XMNPC", "n", "vbpc", "ib", "vss", "vss", 1, "from ib, so the bias has no zero-current state"),
            cap("XCD3", "vdd", "vbpc", 20.0),
        )
        self.group("n cascode gate: sources held 0.8 V over vss")
        self.add(
            unit("XMPNC", "p", "vbnc", "vbp", "vdd", "vdd", 1),
            mos("XMNCD", "n", "vbnc", "vbnc", "rnc", "vss", N_CASCODE_W / 2, CASCODE_L, 1, "cascode density"),
            rppd("XRNC", "rnc", "vss", 38.0, w=0.5, bends=3, note="80 kOhm at 10 uA"),
            cap("XCD4", "vbnc", "vss", 20.0),
        )
        self.group("buffer tail gate")
        self.add(
            unit("XMNT0", "n", "vbt", "ib", "vss", "vss", 1),
            mos("XMPTD", "p", "vbt", "vbt", "vdd", "vdd", 30.0, 4.0, 3, "low density, the tail needs headroom"),
        )

    def buffer(self):
        self.group("buffer: p pair, y against xs")
        self.add(
            mos("XMPT", "p", "tail", "vbt", "vdd", "vdd", 60.0, 4.0, 6, "20 uA tail"),
            mos("XMPA", "p", "oa", "y", "tail", "tail", 40.0, 1.0, 4, "0.12 mS, inputs reach 1.8 V at slow"),
            mos("XMPB", "p", "vg", "xs", "tail", "tail", 40.0, 1.0, 4),
            mos("XMNA", "n", "oa", "oa", "vss", "vss", 5.0, 1.0, 1, "short for a mirror pole near 200 MHz"),
            mos("XMNB", "n", "vg", "oa", "vss", "vss", 5.0, 1.0, 1),
            "",
            "* Compensation sits between y and vg rather than at ground. It sets the same",
            "* loop bandwidth, but feeds y forward to the follower gate, so x tracks y in",
            "* phase far above the loop's own crossover.",
            cap("XCF", "y", "vg", *self.feedforward),
        )
        if self.balance:
            self.add(cap("XCC", "vg", "vss", self.balance[0], self.balance[1]))

    def x_stage(self):
        x_units = self.x_units
        units = self.copy_units
        follower_w, follower_ng, follower_note = self.follower
        self.group(f"x stage: p follower, well on x, folded into the p sense diode")
        self.add(
            unit("XMPS", "p", "xis", "vbp", "vdd", "vdd", x_units, f"{10 * x_units} uA into x"),
            mos("XMPSC", "p", "x", "vbpc", "xis", "xis", P_CASCODE_W * x_units / 2, CASCODE_L, x_units, "keeps x off vbp"),
            mos("XMF", "p", "fd", "vg", "x", "x", follower_w, 0.45, follower_ng, follower_note),
            unit("XMNI", "n", "fd", "vbn", "vss", "vss", self.sink_units,
                 f"{10 * self.sink_units} uA, leaves {10 * self.copy_units} uA standing in the sense diode"),
            mos("XMFC", "n", "s", "vbnc", "fd", "vss", N_CASCODE_W * units / 2, CASCODE_L, 1, "fold, holds fd near 0.8 V"),
            rppd("XRD", "vdd", "rd", self.p_resistor),
            mos("XMPD", "p", "sd", "s", "rd", "vdd", **scaled(P_SIGNAL, units)),
            mos("XMPDC", "p", "s", "vbpc", "sd", "sd", P_CASCODE_W * units / 2, CASCODE_L, units,
                "diode through its cascode, as its copies"),
        )

    def plus(self, out, label, gain=1, gated=False, lag=None, lead=None):
        self.group(label)
        units = self.copy_units
        tag = out.upper()
        pgate = "vbpct" if gated else "vbpc"
        ngate = "vbnct" if gated else "vbnc"
        node = f"p{out}"
        for index in range(gain):
            suffix = "" if gain == 1 else str(index + 1)
            self.add(
                rppd(f"XR{tag}{suffix}", "vdd", f"r{out}{suffix.lower()}", self.p_resistor),
                mos(f"XMP{tag}{suffix}", "p", node, "s", f"r{out}{suffix.lower()}", "vdd", **scaled(P_SIGNAL, units)),
            )
            if lead:
                self.add(cap(f"XCL{tag}{suffix}", f"r{out}{suffix.lower()}", "vdd", lead[0],
                             lead[1] if index == 0 else ""))
        self.add(
            mos(f"XMP{tag}C", "p", out, pgate, node, node, P_CASCODE_W * gain * units / 2, CASCODE_L, gain * units),
            mos(f"XMN{tag}C", "n", out, ngate, f"n{out}", "vss", N_CASCODE_W * gain * units / 2, CASCODE_L,
                max(1, gain * units // 2)),
            unit(f"XMN{tag}", "n", f"n{out}", "vbn", "vss", "vss", units * gain,
                 f"cancels the standing {10 * units * gain} uA"),
        )
        if lag:
            self.add(cap(f"XC{tag}", node, "vdd", lag[0], lag[1]))

    def steered(self, label, gain=1, lag=None, lead=None):
        """za: a twin of the output copy whose standing current is not cancelled,
        steered whole to za or to the dump zd, so that it keeps its bias in both states."""
        self.group(label)
        units = self.copy_units
        for index in range(gain):
            suffix = "" if gain == 1 else str(index + 1)
            self.add(
                rppd(f"XRZA{suffix}", "vdd", f"rza{suffix}", self.p_resistor),
                mos(f"XMPZA{suffix}", "p", "pza", "s", f"rza{suffix}", "vdd", **scaled(P_SIGNAL, units)),
            )
            if lead:
                self.add(cap(f"XCLZA{suffix}", f"rza{suffix}", "vdd", lead[0], "as zo" if index == 0 else ""))
        cascode = dict(w=P_CASCODE_W * gain * units / 2, l=CASCODE_L, ng=gain * units)
        self.add(
            mos("XMPZAC", "p", "za", "vbpca", "pza", "pza", **cascode),
            mos("XMPZDC", "p", "zd", "vbpcd", "pza", "pza", **cascode),
        )
        if lag:
            self.add(cap("XCZA", "pza", "vdd", lag[0], lag[1]))
        self.group("za steering: aen high to za, low to zd")
        self.add(
            *inverter("XMIA1", "XMIA2", "aen", "aenb"),
            *cascode_switch("XMAS1", "XMAS2", "p", "vbpca", "vbpc", "aenb", "aen"),
            *cascode_switch("XMAS3", "XMAS4", "p", "vbpcd", "vbpc", "aen", "aenb"),
        )

    def minus(self, out, label, balance=None, lead=None):
        self.group(label)
        tag = out.upper()
        units = self.copy_units
        p_signal = scaled(P_SIGNAL, units)
        n_signal = scaled(N_SIGNAL, units)
        p_cascode = dict(w=P_CASCODE_W * units / 2, l=CASCODE_L, ng=units)
        n_cascode = dict(w=N_CASCODE_W * units / 2, l=CASCODE_L, ng=1)
        self.add(
            rppd(f"XR{tag}P", "vdd", f"r{out}p", self.p_resistor),
            mos(f"XMP{tag}", "p", f"p{out}", "s", f"r{out}p", "vdd", **p_signal),
            mos(f"XMP{tag}C", "p", f"g{out}", "vbpc", f"p{out}", f"p{out}", **p_cascode),
            mos(f"XMN{tag}DC", "n", f"g{out}", "vbnc", f"d{out}", "vss", **n_cascode),
            mos(f"XMN{tag}D", "n", f"d{out}", f"g{out}", f"r{out}d", "vss", **n_signal),
            rppd(f"XR{tag}D", f"r{out}d", "vss", self.n_resistor),
            rppd(f"XR{tag}N", f"r{out}n", "vss", self.n_resistor),
            mos(f"XMN{tag}", "n", f"n{out}", f"g{out}", f"r{out}n", "vss", **n_signal),
            mos(f"XMN{tag}C", "n", out, "vbnc", f"n{out}", "vss", **n_cascode),
            mos(f"XMP{tag}KC", "p", out, "vbpc", f"k{out}", f"k{out}", **p_cascode),
            unit(f"XMP{tag}K", "p", f"k{out}", "vbp", "vdd", "vdd", units, f"cancels the standing {10 * units} uA"),
        )
        if balance:
            self.add(cap(f"XC{tag}", f"g{out}", "vss", balance[0], balance[1]))
        if lead:
            side, reason = lead
            self.add(
                *(f"* {line}" for line in reason),
                "* A capacitor across the copy's degeneration gives it a lead that grows with frequency.",
                cap(f"XC{tag}N", f"r{out}n", "vss", side, cmim_pf(side)),
            )

    def gate_switches(self):
        self.group("zt cascodes shut off unless ten is high")
        self.add(
            *inverter("XMIT1", "XMIT2", "ten", "tenb"),
            *cascode_switch("XMTS1", "XMTS2", "n", "vbnct", "vbnc", "ten", "tenb"),
            *cascode_switch("XMTS3", "XMTS4", "p", "vbpct", "vbpc", "tenb", "ten"),
        )

    def text(self):
        head = [
            f"* {self.name}: {self.title}",
            "* Typed out by circuit/pelif_conveyor.py from its device sizes; edit the script, not this file.",
            f".subckt {self.name} {self.ports}",
        ]
        return "\n".join(head + self.lines + ["", f".ends {self.name}", ""])


def docciii():
    cell = Conveyor("pelif_docciii", "DOCCIII, its X current mirrored back into Y, with Z+ copies zc and bp and a test copy zt",
                    "vdd vss ib ten aen y x xs zc bp zt za zd", x_units=6, sink_units=8, link_units=2,
                    follower=(60.0, 4, "small, x node under 60 fF"))
    cell.bias()
    cell.buffer()
    cell.x_stage()
    cell.plus("zc", "zc: Z+ copy into C1")
    cell.plus("bp", "bp: Z+ copy, band-pass output")
    cell.steered("za: twin of bp for the all-pass")
    cell.minus("y", "y: Z- copy back into y", lead=(20.0, (
        "The lag of this copy would make the R2 conductance it returns look like a",
        "negative capacitance on n_in, which lifts HP above the band.")))
    cell.gate_switches()
    cell.plus("zt", "zt: Z+ test copy", gated=True, lead=(
        24.0, "0.86 pF: takes out the test path's own lag at f0, which moves the test-mode frequency"))
    return cell


def doccii():
    cell = Conveyor("pelif_doccii", "DOCCII with one Z- and one Z+ copy (DOCCII1, inductor path)",
                    "vdd vss ib aen y x xs zf zo za zd", x_units=6, sink_units=8, link_units=2,
                    follower=(60.0, 4, "small, x node under 60 fF"))
    cell.bias()
    cell.buffer()
    cell.x_stage()
    lag = (27.7, "1.15 pF: pole near 24 MHz with the cascode's gm, LP lags as HP does at f0")
    cell.plus("zo", "zo: Z+ copy", lag=lag)
    cell.steered("za: twin of zo for the notch and all-pass", lag=lag)
    cell.minus("zf", "zf: Z- copy")
    return cell


def doccii2():
    cell = Conveyor("pelif_doccii2", "DOCCII driving the x part of C2, with a Z- copy and a Z+ copy of gain 4 (DOCCII2)",
                    "vdd vss ib aen y x xs zf zo za zd", x_units=3, sink_units=4, link_units=3,
                    follower=(200.0, 8, "0.6 mS, x pole with 1.3 pF near 70 MHz"),
                    p_resistor=38.0, n_resistor=57.4, copy_units=1,
                    feedforward=(48.0, "3.5 pF: holds the loop that zf closes through y 6 dB under unity at 6 MHz"),
                    balance=(11.0, "0.19 pF: the feedforward alone lifts x over y above the band, and HP with it"))
    cell.bias()
    cell.buffer()
    cell.x_stage()
    lead = (14.0, "0.3 pF across each degeneration: HP keeps its gain to 10 f0, where the all-pass is HP")
    cell.plus("zo", "zo: Z+ copy of gain 4, since a quarter of C2 sits on x", gain=4, lead=lead)
    cell.steered("za: twin of zo for the notch and all-pass", gain=4, lead=lead)
    cell.minus("zf", "zf: Z- copy", lead=(17.0, (
        "The lag of this copy shrinks the part of C2 that n_in sees as the frequency",
        "rises, and HP, which copies the whole of it, grows above f0.")))
    return cell


def texts():
    """Each netlist this script writes, by its path."""
    # Every conveyor is drawn, so its wire loads come from extraction and the
    # junction of the follower's well on x is added where the cell is used.
    return {HERE / f"{cell.name}.sp": cell.text() for cell in (docciii(), doccii(), doccii2())}


def main():
    for path, text in texts().items():
        path.write_text(text)


if __name__ == "__main__":
    main()
