"""Drawing of the Pelif conveyors: IHP PCells in rows, one track per net in the channel above each row.

Each conveyor's script gives its rows, fingers, tracks and spines as tables
and calls main() here.
"""

import argparse
import os
import re
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# layers (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
METAL2_TEXT = (10, 25)

# geometry, um
UNIT_GAP = 1.2          # Activ to Activ within a row and a well
WELL_GAP = 4.2          # Activ to Activ across wells of different nets (NW.b1 and two enclosures)
CAP_GAP = 3.0
STRIP_HEIGHT = 0.8      # substrate tie along the foot of each NMOS row
STRIP_GAP = 0.7
STRIP_OVERHANG = 2.0
RES_GAP = 1.2
RES_STEP = 0.8          # sideways step of a bent resistor's lower end
WELL_MARGIN = 0.62
TAP_WIDTH = 1.0         # NBL.a
GATE_CONTACT_X = -0.45  # from the left Activ edge
BAR_LOW = 0.10          # gate bar above Activ
BAR_HIGH = 0.40
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3
DROP_WIDTH = 0.2
SPINE_WIDTH = 0.3
SPINE_PITCH = 0.55      # Metal4 width and M4.b
SPINE_STEP = 0.05
SPINE_REACH = 12.0      # farthest a spine moves from its place
DROP_CLEARANCE = 0.5    # a spine via's Metal3 pad from another net's drop
EDGE_SPINE_GAP = 2.0
ROW_TO_CHANNEL = 1.2
CHANNEL_TO_ROW = 2.6

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
MOS_MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}


class LayoutError(Exception):
    pass


class Plan:
    """One conveyor's tables.

    rows: (name, kind, entries) from the bottom up; kind is n, p, cap or res.
    Each entry is one PCell: an instance of the schematic, DUMMY (NMOS, tied
    to vss), DUMMY:net (PMOS, tied to its well), PTAP, or NTAP:net. A dummy
    copies one finger of its neighbour, the right one where both are devices,
    or of the device named after "=" (DUMMY=XMN1, DUMMY:vdd=XMP1). An
    instance named several times shares its fingers out among its entries,
    which gives the interdigitation and the common centroid.
    fingers: finger counts drawn where they differ from the schematic's ng,
    for the devices in unmatched only.
    tracks: each channel's nets from its row upwards; an empty name leaves a
    slot free beside a net that must see little coupling.
    spines: nets whose Metal4 spine goes first, at an x (um) or up the left
    edge; every other spanning net stands at the median of its pins.
    """

    def __init__(self, cell, rows, tracks, spines, fingers=None, unmatched=()):
        self.cell = cell
        self.rows = rows
        self.tracks = tracks
        self.spines = spines
        self.fingers = fingers or {}
        self.unmatched = set(unmatched)
        self.schematic = ROOT / "circuit" / f"{cell}.sp"
        self.gds = ROOT / "build" / "layout" / f"{cell}.gds"


# schematic

def spice_value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise LayoutError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def read_schematic(path, cell):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())

    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
            continue
        if head == ".ends" and inside:
            break
        if not inside:
            continue
        if head.startswith("."):
            raise LayoutError(f"{path.name}: {words[0]} inside {cell} is not supported")
        if not head.startswith("x"):
            raise LayoutError(
                f"{path.name}: {words[0]} is an ideal element; a drawn block's schematic holds none")
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model = nodes.pop()
        if "m" in params:
            raise LayoutError(f"{path.name}: {words[0]} has m=; repeat the instance instead")
        devices[words[0]] = {"model": model, "nodes": nodes,
                             "params": {key: spice_value(value) for key, value in params.items()}}
    if ports is None:
        raise LayoutError(f"{path.name}: no .subckt {cell}")
    return ports, devices


# PCells

def load_kit(out, cell):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    sys.path[0:0] = [str(kit), str(kit / "pycell4klayout-api" / "source" / "python")]
    scratch = out.parent / "pcell_tmp" / cell
    scratch.mkdir(parents=True, exist_ok=True)
    # the library writes preprocessed copies of itself into the temporary folder
    tempfile.tempdir = str(scratch)
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    return db


def um(value):
    return f"{round(value * 1e6, 4):g}u"


class Drawing:
    def __init__(self, db, cell):
        self.db = db
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)
        self.pcells = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layer(spec)).insert(
            self.db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def text(self, spec, label, x, y):
        self.top.shapes(self.layer(spec)).insert(self.db.DText(label, self.db.DTrans(self.db.DVector(x, y))))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise LayoutError(f"PCell {name} {params} could not be made")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(self.db.DCellInstArray(cell.cell_index(), self.db.DTrans(self.db.DVector(x, y))))

    def shapes_of(self, cell, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return []
        return sorted((shape.dbbox() for shape in cell.shapes(index).each() if shape.is_box() or shape.is_polygon()),
                      key=lambda box: (box.left, box.bottom))

    def via(self, bottom, top, x, y, columns=1, rows=1):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        self.place(self.pcell("via_stack", params), x, y)

    def riser(self, x, y):
        # The stack's own Metal1 and Metal2 pads are under M1.d and M2.d, so
        # each gets a taller pad of its own.
        self.via("Metal1", "Metal3", x, y)
        self.box(METAL1, x - 0.145, y - 0.2, x + 0.145, y + 0.2)
        self.box(METAL2, x - 0.145, y - 0.28, x + 0.145, y + 0.28)


# placement

class Unit:
    """One PCell of a row, with the points where its nets rise to the channel."""

    def __init__(self, kind, width, pins):
        self.kind = kind
        self.width = width
        self.pins = pins
        self.gate = self.top = self.bar_right = None


def fingers_of(device, share, plan):
    if device["name"] in plan.fingers and device["name"] not in plan.unmatched:
        raise LayoutError(f"{device['name']}: a mirror device keeps the finger width of its unit")
    fingers_total = plan.fingers.get(device["name"], int(round(device["params"].get("ng", 1))))
    if fingers_total % share == 0:
        return fingers_total // share
    if share % fingers_total == 0:
        return 1
    raise LayoutError(f"{device['name']}: {fingers_total} fingers cannot be shared among {share} entries")


def finger_width(device, share, plan):
    return device["params"]["w"] / share / fingers_of(device, share, plan)


def dummy_model(row, position, devices, copied):
    if copied:
        if copied not in devices:
            raise LayoutError(f"a dummy copies {copied}, which is no device of the schematic")
        return devices[copied]
    sides = [row[index] for index in (position + 1, position - 1) if 0 <= index < len(row)]
    neighbours = [entry for entry in sides if entry in devices]
    if not neighbours:
        raise LayoutError(f"a dummy at place {position} of its row has no device beside it")
    return devices[neighbours[0]]


def mos_unit(drawing, plan, device, share, left, bottom, nets, bar_from=None):
    """One MOS PCell. With bar_from, the gate bar of the unit to the left
    carries on across this one, which then needs no contact of its own."""
    params = device["params"]
    fingers = fingers_of(device, share, plan)
    width = params["w"] / share
    finger = width / fingers * 1e6
    if abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise LayoutError(f"{device['name']}: finger width {finger:.4f} um is off the 10 nm grid")
    pcell_name = "nmosHV" if MOS_MODELS[device["model"]] == "n" else "pmosHV"
    cell = drawing.pcell(pcell_name, {"w": um(width), "l": um(params["l"]), "ng": fingers})

    activ = drawing.shapes_of(cell, ACTIV)
    region = activ[0]
    for box in activ:
        region = region + box
    gates = [box for box in drawing.shapes_of(cell, GATPOLY) if box.height() > finger]
    strips = [box for box in drawing.shapes_of(cell, METAL1) if box.height() >= finger - 0.01]
    if len(gates) != fingers or len(strips) != fingers + 1:
        raise LayoutError(f"{device['name']}: PCell {pcell_name} drew {len(gates)} gates and {len(strips)} strips")
    dx, dy = left - region.left, bottom - region.bottom
    drawing.place(cell, dx, dy)

    drain, gate, source, _ = nets
    top = bottom + finger
    pins = []
    for index, strip in enumerate(strips):
        pins.append((source if index % 2 == 0 else drain, strip.center().x + dx, top - 0.25))
        drawing.riser(strip.center().x + dx, top - 0.25)

    # gate bar across the fingers, contacted beyond the left end
    bar_right = gates[-1].right + dx
    if bar_from is not None:
        drawing.box(GATPOLY, bar_from, top + BAR_LOW, bar_right, top + BAR_HIGH)
    else:
        contact_x = left + GATE_CONTACT_X
        contact_y = top + (BAR_LOW + BAR_HIGH) / 2
        drawing.box(GATPOLY, contact_x - 0.15, top + BAR_LOW, bar_right, top + BAR_HIGH)
        drawing.via("GatPoly", "Metal1", contact_x, contact_y)
        drawing.riser(contact_x, contact_y)
        pins.append((gate, contact_x, contact_y))
    unit = Unit(MOS_MODELS[device["model"]], region.width(), pins)
    unit.gate, unit.top, unit.bar_right = gate, top, bar_right
    return unit, finger


def tap_unit(drawing, kind, net, left, bottom, height):
    name = "ptap1" if kind == "ptap" else "ntap1"
    cell = drawing.pcell(name, {"w": um(TAP_WIDTH * 1e-6), "l": um(height * 1e-6)})
    region = drawing.shapes_of(cell, ACTIV)[0]
    dx, dy = left - region.left, bottom - region.bottom
    drawing.place(cell, dx, dy)
    x, y = left + TAP_WIDTH / 2, bottom + height - 0.4
    drawing.riser(x, y)
    return Unit(kind, TAP_WIDTH, [(net, x, y)])


def cap_unit(drawing, device, left, bottom):
    width, length = device["params"]["w"] * 1e6, device["params"]["l"] * 1e6
    cell = drawing.pcell("cmim", {"w": um(width * 1e-6), "l": um(length * 1e-6)})
    drawing.place(cell, left, bottom)
    plus, minus = device["nodes"]
    top = bottom + length

    # top plate out through a TopMetal1 strap, bottom plate through a Metal5 strap
    via_y = top + 1.6
    plus_x = left + 1.4
    drawing.box(TOPMETAL1, plus_x - 0.82, top - 1.2, plus_x + 0.82, via_y)
    drawing.via("Metal3", "TopMetal1", plus_x, via_y, 2, 2)
    minus_x = left + width - 1.2
    drawing.box(METAL5, minus_x - 0.35, top, minus_x + 0.35, via_y)
    drawing.via("Metal3", "Metal5", minus_x, via_y, 2, 2)
    return Unit("cap", width, [(plus, plus_x, via_y), (minus, minus_x, via_y)]), length + 2.6


def resistor_unit(drawing, device, left, bottom):
    params = device["params"]
    if device["nodes"][2] != "vss":
        raise LayoutError(f"{device['name']}: an rppd sits on the substrate, so its bulk must be vss")
    bends = int(round(params.get("b", 0)))
    cell = drawing.pcell("rppd", {"w": um(params["w"]), "l": um(params["l"]), "b": bends})

    # laid along the row, so both terminals face the channel
    turn = drawing.db.DTrans(1, False, 0, 0)
    body = cell.dbbox().transformed(turn)
    start = left + (RES_STEP + 0.5 if bends % 2 else 0.0)
    shift = drawing.db.DVector(start - body.left, bottom - body.bottom)
    drawing.top.insert(drawing.db.DCellInstArray(cell.cell_index(), drawing.db.DTrans(1, False, shift)))

    pads = [pad.transformed(turn).moved(shift) for pad in drawing.shapes_of(cell, METAL1)]
    if len(pads) != 2:
        raise LayoutError(f"{device['name']}: PCell rppd drew {len(pads)} terminals")
    pins = []
    for net, pad in zip(device["nodes"][:2], pads):
        x, y = pad.center().x, pad.center().y
        # With an odd number of bends both ends lie at one side, one above
        # the other, so the lower end steps aside on Metal1 before it rises.
        if any(other.bottom > pad.top and abs(other.center().x - x) < 1.0 for other in pads):
            x = start - RES_STEP
            drawing.box(METAL1, x - 0.15, y - 0.15, pad.center().x, y + 0.15)
        drawing.riser(x, y)
        pins.append((net, x, y))
    return Unit("res", body.right + shift.x - left, pins), body.height()


def substrate_strip(drawing, left, right, bottom):
    """A ptap1 along the foot of an NMOS row, so no N+ is far from a tie."""
    cell = drawing.pcell("ptap1", {"w": um((right - left) * 1e-6), "l": um(STRIP_HEIGHT * 1e-6)})
    region = drawing.shapes_of(cell, ACTIV)[0]
    top = bottom - STRIP_GAP
    drawing.place(cell, left - region.left, top - STRIP_HEIGHT - region.bottom)
    x, y = left + 0.5, top - STRIP_HEIGHT / 2
    drawing.riser(x, y)
    return ("vss", x, y)


def build(plan, schematic, out, list_nets=False, list_spines=False):
    db = load_kit(out, plan.cell)
    ports, devices = read_schematic(schematic, plan.cell)
    for name, device in devices.items():
        device["name"] = name
        model = device["model"]
        if model not in MOS_MODELS and model not in ("cap_cmim", "rppd"):
            raise LayoutError(f"{name}: model {model} has no place in this drawing")

    entries = [entry for _, _, row in plan.rows for entry in row]
    share = defaultdict(int)
    for entry in entries:
        if entry in devices:
            share[entry] += 1
        elif entry.split("=")[0].split(":")[0] not in ("DUMMY", "PTAP", "NTAP"):
            raise LayoutError(f"row entry {entry} is neither a device of {schematic.name} nor a dummy or tap")
    missing = sorted(set(devices) - set(share))
    if missing:
        raise LayoutError(f"devices of {schematic.name} not placed: {' '.join(missing)}")

    drawing = Drawing(db, plan.cell)
    blocked = []
    pins_by_channel = {}
    channel_y = {}
    bottom = 0.0

    for row_name, row_kind, row in plan.rows:
        units = []
        row_top = bottom
        x = 0.0
        previous_well = None
        mos_boxes = []
        well_boxes = defaultdict(list)
        for position, entry in enumerate(row):
            entry, _, copied = entry.partition("=")
            head, _, tie = entry.partition(":")
            if row_kind in ("cap", "res"):
                model = "cap_cmim" if row_kind == "cap" else "rppd"
                if entry not in devices or devices[entry]["model"] != model:
                    raise LayoutError(f"{entry} does not belong in the {row_kind} row {row_name}")
                if row_kind == "cap":
                    unit, height = cap_unit(drawing, devices[entry], x, bottom)
                    blocked.append((x, bottom, x + unit.width, bottom + height))
                    x += unit.width + CAP_GAP
                else:
                    unit, height = resistor_unit(drawing, devices[entry], x, bottom)
                    x += unit.width + RES_GAP
                units.append(unit)
                row_top = max(row_top, bottom + height)
                continue

            # well of this entry, for the gap before it
            if head == "NTAP" or (head == "DUMMY" and row_kind == "p"):
                well = tie
            elif head in devices and row_kind == "p":
                well = devices[head]["nodes"][3]
            else:
                well = None
            if position > 0:
                x += WELL_GAP if (row_kind == "p" and well != previous_well) else UNIT_GAP
            previous_well = well

            if head in devices:
                device = devices[head]
                if MOS_MODELS.get(device["model"]) != row_kind:
                    raise LayoutError(f"{head} does not belong in the {row_kind} row {row_name}")
                previous = units[-1] if units else None
                top = bottom + finger_width(device, share[head], plan) * 1e6
                bar_from = None
                if previous is not None and previous.gate == device["nodes"][1] \
                        and abs(previous.top - top) < 1e-6:
                    bar_from = previous.bar_right
                unit, finger = mos_unit(drawing, plan, device, share[head], x, bottom, device["nodes"], bar_from)
            elif head == "DUMMY":
                model = dummy_model(row, position, devices, copied)
                params = dict(model["params"], w=finger_width(model, share[model["name"]], plan), ng=1)
                tie_net = "vss" if row_kind == "n" else tie
                dummy = {"name": entry, "model": model["model"], "params": params}
                unit, finger = mos_unit(drawing, plan, dummy, 1, x, bottom, [tie_net] * 4)
            elif head in ("PTAP", "NTAP"):
                height = max(2.0, min(finger_width(devices[other], share[other], plan) * 1e6
                                      for other in row if other in devices))
                kind = "ptap" if head == "PTAP" else "ntap"
                if (kind == "ptap") != (row_kind == "n"):
                    raise LayoutError(f"{entry} does not belong in the {row_kind} row {row_name}")
                unit = tap_unit(drawing, kind, "vss" if kind == "ptap" else tie, x, bottom, height)
                finger = height
            units.append(unit)
            box = (x, bottom, x + unit.width, bottom + finger)
            mos_boxes.append(box)
            if well is not None:
                well_boxes[well].append((box, WELL_MARGIN, head == "NTAP"))
            row_top = max(row_top, bottom + finger + BAR_HIGH + WELL_MARGIN)
            x += unit.width

        # one ThickGateOx over the row, one NWell over each well group
        if row_kind == "n":
            left = mos_boxes[0][0] - STRIP_OVERHANG
            units.append(Unit("ptap", 0, [substrate_strip(drawing, left, mos_boxes[-1][2] + 0.5, bottom)]))
            drawing.box(THICKGATEOX, left - 0.4, bottom - STRIP_GAP - STRIP_HEIGHT - 0.4,
                        mos_boxes[-1][2] + 0.9, row_top)
        elif row_kind == "p":
            drawing.box(THICKGATEOX, mos_boxes[0][0] - 1.2, bottom - 0.7, mos_boxes[-1][2] + 0.7, row_top)
        for well, members in well_boxes.items():
            groups, current = [], []
            for member in members:
                if current and member[0][0] - current[-1][0][2] > WELL_GAP - 0.01:
                    groups.append(current)
                    current = []
                current.append(member)
            groups.append(current)
            for group in groups:
                if not any(tap for _, _, tap in group):
                    raise LayoutError(f"row {row_name}: a well on {well} has no NTAP")
                x1 = min(box[0] - margin for box, margin, _ in group)
                y1 = min(box[1] - margin for box, margin, _ in group)
                x2 = max(box[2] + margin for box, margin, _ in group)
                y2 = max(box[3] + margin for box, margin, _ in group)
                drawing.box(NWELL, x1, y1, x2, y2)

        pins_by_channel[row_name] = [pin for unit in units for pin in unit.pins]
        channel_y[row_name] = row_top + ROW_TO_CHANNEL
        bottom = channel_y[row_name] + len(plan.tracks.get(row_name, ())) * TRACK_PITCH + CHANNEL_TO_ROW

    if list_nets:
        rows_of = defaultdict(list)
        for row_name, pins in pins_by_channel.items():
            nets = sorted({net for net, _, _ in pins})
            print(f"{row_name}: {' '.join(nets)}")
            for net in nets:
                rows_of[net].append(row_name)
        print(f"spines: {' '.join(sorted(net for net, rows in rows_of.items() if len(rows) > 1))}")
        return

    spines = route(drawing, plan, ports, pins_by_channel, channel_y, blocked)
    if list_spines:
        for net, x in sorted(spines.items(), key=lambda item: item[1]):
            print(f"spine {net:6s} {x:8.2f}")
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(out))
    box = drawing.top.dbbox()
    print(f"{out}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


# routing

def spine_candidates(start):
    yield start
    for step in range(1, int(SPINE_REACH / SPINE_STEP) + 1):
        yield start + step * SPINE_STEP
        yield start - step * SPINE_STEP


def route(drawing, plan, ports, pins_by_channel, channel_y, blocked):
    channels_of = defaultdict(list)
    for row_name, pins in pins_by_channel.items():
        needed = {net for net, _, _ in pins}
        if row_name not in plan.tracks:
            raise LayoutError(f"channel {row_name} has no tracks listed")
        listed = [net for net in plan.tracks[row_name] if net]
        if len(set(listed)) != len(listed):
            raise LayoutError(f"channel {row_name} lists a net twice")
        if needed - set(listed):
            raise LayoutError(f"channel {row_name} has no track for {' '.join(sorted(needed - set(listed)))}")
        if set(listed) - needed:
            raise LayoutError(f"channel {row_name} has a track for no pin: {' '.join(sorted(set(listed) - needed))}")
        for net in listed:
            channels_of[net].append(row_name)

    track_y = {}
    drops = defaultdict(list)
    for row_name, pins in pins_by_channel.items():
        for index, net in enumerate(plan.tracks[row_name]):
            if net:
                track_y[(row_name, net)] = channel_y[row_name] + (index + 0.5) * TRACK_PITCH
        for net, x, y in pins:
            drops[row_name].append((net, x, track_y[(row_name, net)]))

    spanning = {net for net, rows in channels_of.items() if len(rows) > 1}
    unknown = set(plan.spines) - spanning
    if unknown:
        raise LayoutError(f"spines listed for nets within one channel: {' '.join(sorted(unknown))}")
    order = list(plan.spines) + sorted(spanning - set(plan.spines), key=lambda net: (-len(channels_of[net]), net))

    spines = {}
    placed = []
    left_edge = -EDGE_SPINE_GAP
    for net in order:
        ys = [track_y[(row_name, net)] for row_name in channels_of[net]]
        low, high = min(ys) - 0.1, max(ys) + 0.1
        hint = plan.spines.get(net)
        if hint == "left":
            start = left_edge
            left_edge -= SPINE_PITCH
        elif hint is None:
            xs = sorted(x for row_name in channels_of[net] for pin_net, x, _ in pins_by_channel[row_name]
                        if pin_net == net)
            start = xs[len(xs) // 2]
        else:
            start = hint

        def clear(x):
            for other_x, other_low, other_high in placed:
                if abs(x - other_x) < SPINE_PITCH and other_low < high + 0.3 and other_high > low - 0.3:
                    return False
            for x1, y1, x2, y2 in blocked:
                if x1 - 0.5 < x < x2 + 0.5 and y1 < high and y2 > low:
                    return False
            for row_name in channels_of[net]:
                y = track_y[(row_name, net)]
                for drop_net, drop_x, drop_top in drops[row_name]:
                    # the net's own drop may meet the via exactly, but not nearly
                    if drop_net == net and abs(drop_x - x) < 0.005:
                        continue
                    if abs(drop_x - x) < DROP_CLEARANCE and drop_top > y - 0.6:
                        return False
            return True

        for x in spine_candidates(round(start, 3)):
            if clear(x):
                break
        else:
            raise LayoutError(f"no free place for the spine of {net} within {SPINE_REACH} um of {start:.2f}")
        spines[net] = x
        placed.append((x, low, high))

    for row_name, pins in pins_by_channel.items():
        for net in plan.tracks[row_name]:
            if not net:
                continue
            y = track_y[(row_name, net)]
            xs = [x for pin_net, x, _ in pins if pin_net == net]
            drawing.box(METAL2, min(xs + [spines.get(net, xs[0])]) - 0.3, y - TRACK_WIDTH / 2,
                        max(xs + [spines.get(net, xs[0])]) + 0.3, y + TRACK_WIDTH / 2)
            for x in xs:
                drawing.via("Metal2", "Metal3", x, y)
        for net, x, y in pins:
            drawing.box(METAL3, x - DROP_WIDTH / 2, y, x + DROP_WIDTH / 2, track_y[(row_name, net)])

    # The stack's own Metal3 pad is under M3.d, so each gets a taller one.
    for net, x in spines.items():
        ys = [track_y[(row_name, net)] for row_name in channels_of[net]]
        drawing.box(METAL4, x - SPINE_WIDTH / 2, min(ys) - 0.1, x + SPINE_WIDTH / 2, max(ys) + 0.1)
        for y in ys:
            drawing.via("Metal2", "Metal4", x, y)
            drawing.box(METAL3, x - 0.145, y - 0.26, x + 0.145, y + 0.26)

    for port in ports:
        if port not in channels_of:
            raise LayoutError(f"port {port} has no track")
        row_name = channels_of[port][0]
        xs = [x for net, x, _ in pins_by_channel[row_name] if net == port]
        drawing.text(METAL2_TEXT, port, min(xs), track_y[(row_name, port)])
    return spines


def main(plan):
    parser = argparse.ArgumentParser(description=f"Draws {plan.cell} from its schematic.")
    parser.add_argument("--schematic", type=Path, default=plan.schematic)
    parser.add_argument("--out", type=Path, default=plan.gds)
    parser.add_argument("--nets", action="store_true", help="list the nets that each channel needs, and draw nothing")
    parser.add_argument("--spines", action="store_true", help="list where each spine landed")
    args = parser.parse_args()
    try:
        build(plan, args.schematic, args.out, args.nets, args.spines)
    except (LayoutError, OSError, KeyError) as error:
        sys.exit(f"{plan.cell}: {error}")
