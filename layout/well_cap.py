#!/usr/bin/env python3
"""Junction capacitance of the NWell that sits on one net of a drawn block, with the net's extracted wiring."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

import rules

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
DIODES = KIT / "libs.tech" / "ngspice" / "models" / "diodes.lib"

# GDS layer and datatype
LAYERS = {
    "nwell": (31, 0), "activ": (1, 0), "psd": (14, 0), "cont": (6, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
}
LABELS = [(8, 25), (10, 25), (30, 25), (50, 25)]

# the y and x nodes sit at half the supply, so each corner has its own bias
BIASES = {"slow": 1.5, "tt": 1.65, "fast": 1.8}
ESTIMATE_FF = 30.0      # the DOCCIII's x, as the schematic had it before it was drawn
WINDOW_FF = 10.0


class WellError(Exception):
    pass


# kit model

def model_block(text, subckt, model):
    """Parameters of one .model inside one .subckt, continuation lines joined."""
    body = re.search(rf"(?ims)^\.subckt\s+{subckt}\b(.*?)^\.ends\b", text)
    if not body:
        raise WellError(f"no .subckt {subckt}")
    lines = []
    for line in body.group(1).splitlines():
        if line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        if re.match(rf"(?i)\.model\s+{model}\s", line):
            return dict((key.lower(), value.strip("'")) for key, value in
                        re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line)), lines
    raise WellError(f"no .model {model} in {subckt}")


def evaluate(expression, xds=0.0):
    """A model expression at the drawn well, which has no pWellBlock spacing (xds = 0)."""
    names = {"xds": xds, "ln": math.log, "sqrt": math.sqrt, "exp": math.exp}
    try:
        return float(eval(expression, {"__builtins__": {}}, names))
    except Exception as error:
        raise WellError(f"cannot evaluate {expression!r}: {error}")


def read_kit(path):
    """Area, edge and corner terms of the NWell-to-substrate diode (ddnwpsub of the isolbox)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WellError(f"cannot read {path}: {error}")
    area, lines = model_block(text, "ddnwpsub", "doutcaparea_mod")
    corner, _ = model_block(text, "ddnwpsub", "doutcapcorner_mod")
    corner_length = None
    for line in lines:
        match = re.match(r"(?i)doutcapcorner\s.*\bpj\s*=\s*(?:mf\s*\*\s*)?([0-9.eE+-]+)", line)
        if match:
            corner_length = float(match.group(1))
    if corner_length is None:
        raise WellError("no corner length (pj of doutcapcorner) in ddnwpsub")
    try:
        kit = {
            "cj": evaluate(area["cj"]), "mj": evaluate(area["mj"]), "vj": evaluate(area["vj"]),
            "cjsw": evaluate(area["cjsw"]), "mjsw": evaluate(area["mjsw"]), "php": evaluate(area["php"]),
            "corner_cjsw": evaluate(corner["cjsw"]), "corner_mjsw": evaluate(corner["mjsw"]),
            "corner_php": evaluate(corner["php"]), "corner_length": corner_length,
        }
    except KeyError as error:
        raise WellError(f"ddnwpsub lacks the parameter {error}")
    if kit["cj"] <= 0 or kit["cjsw"] <= 0:
        raise WellError("ddnwpsub gives no junction capacitance")
    return kit


def junction_ff(kit, area_um2, perimeter_um, bias):
    """Capacitance at a reverse bias, area and perimeter in um as the model scales them."""
    area = area_um2 * kit["cj"] * (1 + bias / kit["vj"]) ** -kit["mj"]
    edge = perimeter_um * kit["cjsw"] * (1 + bias / kit["php"]) ** -kit["mjsw"]
    corner = kit["corner_length"] * kit["corner_cjsw"] * (1 + bias / kit["corner_php"]) ** -kit["corner_mjsw"]
    return (area + edge + corner) * 1e15


# layout

def well_of_net(path, net_name, cell_name=None):
    try:
        layout, cell = rules.read_gds(path, cell_name)
    except rules.RuleError as error:
        raise WellError(str(error))

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}
    ntap = (regions["activ"] & regions["nwell"]) - regions["psd"]
    l2n.register(ntap, "ntap")
    chain = [regions["nwell"], ntap, regions["cont"], regions["metal1"], regions["via1"], regions["metal2"],
             regions["via2"], regions["metal3"], regions["via3"], regions["metal4"]]
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(chain[-1])
    metals = {8: regions["metal1"], 10: regions["metal2"], 30: regions["metal3"], 50: regions["metal4"]}
    for layer, datatype in LABELS:
        labels = l2n.make_text_layer(layout.layer(layer, datatype), f"labels_{layer}")
        l2n.connect(metals[layer], labels)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(cell.name)
    net = circuit.net_by_name(net_name) if circuit else None
    if net is None:
        raise WellError(f"no net labelled {net_name} in {cell.name}")
    well = l2n.shapes_of_net(net, regions["nwell"], True)
    well.merge()
    if well.is_empty():
        raise WellError(f"net {net_name} has no NWell")
    dbu = layout.dbu
    return well.area() * dbu * dbu, well.perimeter() * dbu, well.count()


def wiring_ff(path, net_name):
    """Sum of the extracted capacitors on the net, in fF."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WellError(f"cannot read {path}: {error}")
    total, found = 0.0, False
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C"):
            continue
        if net_name in words[1:3] and words[1] != words[2]:
            try:
                total += float(words[3])
            except ValueError:
                raise WellError(f"{path}: cannot read the capacitor line {line!r}")
            found = True
    if not found:
        raise WellError(f"{path}: no capacitor on {net_name}")
    return total * 1e15


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path, nargs="?", default=ROOT / "build" / "layout" / "pelif_docciii.gds")
    parser.add_argument("--net", default="x")
    parser.add_argument("--cell")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted" / "pelif_docciii.spice")
    parser.add_argument("--models", type=Path, default=DIODES)
    parser.add_argument("--estimate", type=float, default=ESTIMATE_FF,
                        help="the schematic's estimate of wiring and well on the net, fF")
    args = parser.parse_args()

    try:
        kit = read_kit(args.models)
        area, perimeter, pieces = well_of_net(args.gds, args.net, args.cell)
        wiring = wiring_ff(args.extracted, args.net)
    except WellError as error:
        print(f"well_cap: {error}", file=sys.stderr)
        return 2

    print(f"kit: {args.models}, isolbox diode ddnwpsub: area {kit['cj'] * 1e18:.2f} aF/um2, "
          f"edge {kit['cjsw'] * 1e18:.2f} aF/um, corners {kit['corner_length']:g} um at "
          f"{kit['corner_cjsw'] * 1e18:.2f} aF/um (zero bias)")
    print(f"NWell on {args.net}: {pieces} piece(s), {area:.2f} um2, {perimeter:.2f} um of edge")
    print(f"extracted wiring on {args.net}: {wiring:.2f} fF ({args.extracted})")
    print(f"{'bias':>10} {'well fF':>8} {'total fF':>9}  against {args.estimate:g} +- {WINDOW_FF:g} fF")
    for name, bias in [("zero", 0.0)] + list(BIASES.items()):
        well = junction_ff(kit, area, perimeter, bias)
        total = wiring + well
        verdict = "within" if abs(total - args.estimate) <= WINDOW_FF else "outside"
        print(f"{name + f' {bias:.2f} V':>10} {well:8.2f} {total:9.2f}  {verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
