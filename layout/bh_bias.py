import os
import re
import sys

import klayout.db as db

from drawing import Drawing

NETLIST = "build/cells/bh_bias.spice"

GRID = 0.005
SLOT = 0.6
BUS_OFFSET = 1.3
BUS = 0.3
COLUMN = 0.26
CLEARANCE = 0.6
TRUNK = 0.3
TRUNK_PITCH = 0.8
DEVICE_GAP = 1.0
UNIT_GAP = 0.6
RES_SPACE = 0.18
MIM_MARGIN = 0.6

# one row of n-channel devices under the passives, and one n-well of p-channel devices
NMOS_LINE = ("tie", "MI2", "MI4", "MC3", "MC5", "MC4", "MS2", "MS3", "MS4", "tie", "pair",
             "MF", "tie", "MN3", "MSW", "tie")
PMOS_LINE = ("well_tie", "MI1", "MI3", "MS1", "MC1", "well_tie", "MP2", "MP1", "MC2", "well_tie", "MDA", "MDB", "well_tie", "ports")
PASSIVES = ("CE", "CD", "CS", "enable_rc", "R1", "CF")
PAIR = ("MN1", "MN2")


def um(value):
    match = re.fullmatch(r"([0-9.eE+-]+)([unp]?)", value)
    if not match:
        raise SystemExit("unreadable size " + value)
    return round(float(match.group(1)) * {"u": 1.0, "n": 1e-3, "p": 1e-6, "": 1e6}[match.group(2)], 4)


def text_um(value):
    return ("%.4f" % value).rstrip("0").rstrip(".") + "u"


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def read_netlist(path):
    ports, devices = None, {}
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0].lstrip("*") == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Xx":
            params = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes[-1] == "cparasitic":
                raise SystemExit("%s is a wire estimate; the drawn cell carries its own wires" % words[0])
            devices[words[0][1:]] = {
                "nodes": nodes[:-1], "model": nodes[-1],
                "w": um(params["w"]), "l": um(params["l"]),
                "ng": int(params.get("ng", 1)), "m": int(params.get("m", 1)), "b": int(params.get("b", 0)),
            }
    if ports is None:
        raise SystemExit("no .subckt line in " + path)
    for name, device in devices.items():
        if device["m"] != 1:
            raise SystemExit("%s has m=%d; draw copies as instances" % (name, device["m"]))
        if device["model"] in ("rppd", "rhigh") and device["b"] != 0:
            raise SystemExit("%s has %d bends; the resistors are drawn straight" % (name, device["b"]))
        if device["model"].startswith("sg13_"):
            finger = device["w"] / device["ng"]
            step = 0.01 if finger < 0.3 else GRID
            if abs(finger / step - round(finger / step)) > 1e-6:
                raise SystemExit("%s: finger width %.4f um is off the %g um grid" % (name, finger, step))
    return ports, devices


class Row:
    # devices in a line with their pins on the channel side: the n line faces down onto Metal3
    # columns, the p line faces up onto Metal5 columns

    def __init__(self, drawing, name, side, column_layer):
        self.drawing = drawing
        self.cell = drawing.layout.create_cell(name)
        self.sign = -1 if side == "down" else 1
        self.column_layer = column_layer
        self.pins = []
        self.taken = []
        self.wells = []
        self.top = 0.0
        self.bottom = 0.0

    def box(self, layer, x0, y0, x1, y1):
        self.drawing.box(self.cell, layer, x0, y0, x1, y1)

    def via(self, x, y, bottom, top):
        self.drawing.via(self.cell, x, y, bottom, top)

    def pin(self, net, x, y, via_from=None):
        if via_from:
            self.via(x, y, via_from, self.column_layer)
        self.pins.append((net, x, y))
        self.taken.append(x)

    def grow(self, y0, y1):
        self.bottom, self.top = min(self.bottom, y0, y1), max(self.top, y0, y1)

    def shapes(self, cell, layer):
        return [s.dbbox() for s in cell.shapes(self.drawing.index[layer]).each() if not s.is_text()]

    def mos(self, x0, units, stripes, gates, bars, buses):
        s = self.sign
        fingers, columns, x, height = [], [], x0, None
        for kind, w, l, ng in units:
            cell = self.drawing.pcell(kind, w=text_um(w), l=text_um(l), ng=str(ng))
            active = cell.dbbox_per_layer(self.drawing.index["Activ"])
            if height is None:
                height = active.height()
            elif abs(active.height() - height) > 1e-6:
                raise SystemExit("units of one row must be of one height")
            y = 0.0 if s < 0 else -height
            self.drawing.place(self.cell, cell, x - active.left, y)
            shift = x - active.left
            fingers += sorted({(b.left + shift, b.right + shift) for b in self.shapes(cell, "GatPoly")})
            stripes_here = {}
            for b in self.shapes(cell, "Metal1"):
                stripes_here.setdefault((b.left, b.right), []).append(b)
            for (left, right), found in sorted(stripes_here.items()):
                near = min(b.bottom for b in found) + y if s < 0 else max(b.top for b in found) + y
                columns.append((left + shift, right + shift, near))
            if kind == "pmos":
                self.wells.append(cell.dbbox_per_layer(self.drawing.index["NWell"]).moved(db.DVector(shift, y)))
            x += active.width() + UNIT_GAP
        right = x - UNIT_GAP
        if len(fingers) != len(gates) or len(columns) != len(stripes):
            raise SystemExit("%d fingers and %d stripes, expected %d and %d" % (
                len(fingers), len(columns), len(gates), len(stripes)))
        near_edge, far_edge = 0.0, (height if s < 0 else -height)
        slot = right + 0.45
        reach = []

        # gate bars, contacted beyond the diffusion
        for net, side in bars.items():
            edge = near_edge if side == "near" else far_edge
            out = s if side == "near" else -s
            y0, y1 = edge + out * 0.4, edge + out * 0.7
            chosen = [finger for finger, name in zip(fingers, gates) if name == net]
            for left, finger_right in chosen:
                self.drawing.box(self.cell, "GatPoly", left, edge, finger_right, y1)
            self.box("GatPoly", chosen[0][0], y0, slot + 0.15, y1)
            self.pin(net, slot, (y0 + y1) / 2, "GatPoly")
            reach += [y0, y1]
            slot += SLOT

        # source and drain buses
        for net, level in buses.items():
            y = near_edge + s * (BUS_OFFSET + SLOT * level)
            chosen = [column for column, name in zip(columns, stripes) if name == net]
            for left, column_right, near in chosen:
                self.box("Metal1", left, near, column_right, y)
                self.via((left + column_right) / 2, y, "Metal1", "Metal2")
            first = (chosen[0][0] + chosen[0][1]) / 2
            self.box("Metal2", first - 0.145, y - BUS / 2, slot + 0.145, y + BUS / 2)
            self.pin(net, slot, y, "Metal2")
            reach.append(y)
            slot += SLOT
        self.grow(min(reach + [far_edge]) - 0.3, max(reach + [far_edge]) + 0.3)
        self.last = (x0, right, height)
        return slot - SLOT + 0.3

    def device(self, x0, device, kind):
        drain, gate, source = device["nodes"][:3]
        stripes = [source if k % 2 == 0 else drain for k in range(device["ng"] + 1)]
        unit = (kind, device["w"], device["l"], device["ng"])
        if drain == source:
            return self.mos(x0, [unit], stripes, [gate] * device["ng"], {gate: "near"}, {drain: 0})
        return self.mos(x0, [unit], stripes, [gate] * device["ng"], {gate: "near"}, {drain: 0, source: 1})


def matched_pair(row, x0, devices):
    # dummy | MN2 | MN1 | MN2 | dummy, each an island of its own because the two share no
    # source or drain; the dummies have every terminal on vss
    small, large = (devices[name] for name in PAIR)
    if small["nodes"][1] != large["nodes"][1] or small["l"] != large["l"]:
        raise SystemExit("the pair must share its gate and its length")
    finger = small["w"] / small["ng"]
    if abs(large["w"] / large["ng"] - finger) > 1e-6 or large["ng"] % 2:
        raise SystemExit("the pair needs one finger width and an even finger count in %s" % PAIR[1])
    small_drain, gate, small_source = small["nodes"][:3]
    large_drain, _, large_source = large["nodes"][:3]
    ground = small["nodes"][3]
    half = large["ng"] // 2
    dummy = ("nmos", finger, small["l"], 1)
    side = ("nmos", finger * half, large["l"], half)
    middle = ("nmos", small["w"], small["l"], small["ng"])
    units = [dummy, side, middle, side, dummy]

    def alternate(source, drain, count):
        return [source if k % 2 == 0 else drain for k in range(count + 1)]

    stripes = ([ground] * 2 + alternate(large_source, large_drain, half) + alternate(small_source, small_drain, small["ng"])
               + alternate(large_source, large_drain, half) + [ground] * 2)
    gates = [ground] + [gate] * (half * 2 + small["ng"]) + [ground]
    buses = {large_drain: 0, large_source: 1, small_drain: 2}
    buses.setdefault(small_source, 3)
    end = row.mos(x0, units, stripes, gates, {ground: "far", gate: "near"}, buses)

    # the row is too long for ties at its ends alone (LU.b), so a tie strip runs along its far
    # side, joined on Metal1 to the contact of the dummies' gate bar
    left, right, height = row.last
    slot = right + 0.45
    y = height + 1.0
    strip = row.drawing.pcell("ptap1", w=text_um(snap(slot + 0.3 - left)), l="0.5u")
    row.drawing.place(row.cell, strip, left, y)
    row.box("Metal1", slot - 0.145, height + 0.55, slot + 0.145, y + 0.4)
    row.grow(y, y + 0.8)
    return end


def tie(row, x0, kind, net, y):
    cell = row.drawing.pcell(kind, w="1u", l="1u")
    row.drawing.place(row.cell, cell, x0, y)
    row.pin(net, x0 + 0.5, y + 0.5, "Metal1")
    if kind == "ntap1":
        row.wells.append(cell.dbbox_per_layer(row.drawing.index["NWell"]).moved(db.DVector(x0, y)))
    row.grow(y - 0.3, y + 1.3)
    return x0 + 1.0


def free_shift(xs, taken):
    for step in range(2000):
        shift = 0.05 * step
        if all(abs(x + shift - t) >= CLEARANCE - 1e-6 for x in xs for t in taken):
            return round(shift, 3)
    raise SystemExit("no free columns for %s" % xs)


class Passives:
    # resistors and capacitors above the n line; their Metal3 columns drop past the devices
    # between the line's own pin columns

    def __init__(self, row, base):
        self.row = row
        self.base = base

    def resistor(self, device, x_right, y, pins):
        # the PCell stands with its first terminal at the bottom; turned, that end is on the right
        cell = self.row.drawing.pcell(device["model"], w=text_um(device["w"]), l=text_um(device["l"]), b="0")
        self.row.drawing.place(self.row.cell, cell, x_right, y, db.DTrans.R90)
        width = device["w"]
        heads = {"right": x_right + 0.28, "left": x_right - device["l"] - 0.28}
        if pins:
            self.row.pin(device["nodes"][0], heads["right"], y + width / 2, "Metal1")
            self.row.pin(device["nodes"][1], heads["left"], y + width / 2, "Metal1")
        return heads, width

    def enable_rc(self, x0, devices):
        # RE above RD, RD shifted sideways so that each head column passes beside the other's head;
        # the shift that lets the pair sit furthest left is taken
        upper, lower = devices["RE"], devices["RD"]

        def heads(x_right, offset):
            return [x_right + 0.28, x_right - upper["l"] - 0.28,
                    x_right + offset + 0.28, x_right + offset - lower["l"] - 0.28]

        start = x0 + upper["l"] + 0.61
        choices = []
        for offset in (0.7, 0.8, 0.9, 1.0, 1.2, 1.4, -0.7, -0.8, -0.9, -1.0, -1.2, -1.4):
            first = start + max(0.0, -offset)
            choices.append((first + free_shift(heads(first, offset), self.row.taken), offset))
        x_right, offset = min(choices)
        y_lower = self.base + 0.5
        y_upper = y_lower + lower["w"] + 1.0
        self.resistor(lower, x_right + offset, y_lower, True)
        self.resistor(upper, x_right, y_upper, True)
        return x_right + max(offset, 0.0) + 0.61, y_upper + upper["w"] + 0.2

    def matched_resistor(self, x0, device, ground):
        # the resistor between two dummy bars at the kit's segment space, each dummy shorted to
        # vss along its length on Metal1
        length, width = device["l"], device["w"]

        def columns(x_right):
            return [x_right + 0.28, x_right - length - 0.28, x_right - length / 2]

        x_right = x0 + length + 0.61
        x_right += free_shift(columns(x_right), self.row.taken)
        x_mid = x_right - length / 2
        y = self.base + 0.5
        for k in range(3):
            y_bar = y + k * (width + RES_SPACE)
            if k == 1:
                self.resistor(device, x_right, y_bar, True)
                continue
            self.resistor(device, x_right, y_bar, False)
            self.row.box("Metal1", x_right - length - 0.41, y_bar + width / 2 - 0.15,
                         x_right + 0.41, y_bar + width / 2 + 0.15)
            self.row.via(x_mid, y_bar + width / 2, "Metal1", "Metal3")
        self.row.box("Metal3", x_mid - COLUMN / 2, y + width / 2, x_mid + COLUMN / 2, y + 2 * (width + RES_SPACE) + width / 2)
        self.row.pins.append((ground, x_mid, y + width / 2))
        self.row.taken.append(x_mid)
        return x_right + 0.61, y + 3 * width + 2 * RES_SPACE + 0.2

    def capacitor(self, x0, device):
        top_net, bottom_net = device["nodes"][:2]
        w, l = device["w"], device["l"]
        via_y = self.base + 0.82

        # top plate down on a TopMetal1 tab that overlaps the plate, bottom plate on Metal5
        plate_left = x0 + MIM_MARGIN
        x_top = snap(plate_left + 0.11 + 0.82)
        x_bottom = snap(x_top + 1.3)
        shift = free_shift([x_top, x_bottom], self.row.taken)
        x0, plate_left, x_top, x_bottom = (round(v + shift, 3) for v in (x0, plate_left, x_top, x_bottom))
        mim_bottom = via_y + 0.82 + 0.6 + MIM_MARGIN
        cell = self.row.drawing.pcell("cmim", w=text_um(w), l=text_um(l))
        self.row.drawing.place(self.row.cell, cell, plate_left, mim_bottom)
        metal = cell.dbbox_per_layer(self.row.drawing.index["TopMetal1"]).moved(db.DVector(plate_left, mim_bottom))
        if x_top + 0.82 > metal.right:
            raise SystemExit("the top-plate tab does not fit under %g um of TopMetal1" % metal.width())
        self.row.box("TopMetal1", x_top - 0.82, via_y, x_top + 0.82, metal.bottom + 0.5)
        self.row.via(x_top, via_y, "Metal3", "TopMetal1")
        self.row.box("Metal5", x_bottom - 0.3, via_y, x_bottom + 0.3, mim_bottom - MIM_MARGIN + 0.1)
        self.row.via(x_bottom, via_y, "Metal3", "Metal5")
        self.row.pins += [(top_net, x_top, via_y), (bottom_net, x_bottom, via_y)]
        self.row.taken += [x_top, x_bottom]
        return plate_left + w + MIM_MARGIN, mim_bottom + l + MIM_MARGIN


def build_nmos(drawing, devices):
    row = Row(drawing, "bh_bias_nmos", "down", "Metal3")
    ground = devices[PAIR[0]]["nodes"][3]
    x = 0.0
    for role in NMOS_LINE:
        if role == "tie":
            x = tie(row, x, "ptap1", ground, 0.0) + DEVICE_GAP
        elif role == "pair":
            x = matched_pair(row, x, devices) + DEVICE_GAP
        else:
            x = row.device(x, devices[role], "nmos") + DEVICE_GAP
    right = x - DEVICE_GAP

    passives = Passives(row, row.top + 0.5)
    x, top = 0.0, row.top
    for role in PASSIVES:
        if role == "enable_rc":
            x, height = passives.enable_rc(x, devices)
        elif role == "R1":
            x, height = passives.matched_resistor(x, devices[role], ground)
        else:
            x, height = passives.capacitor(x, devices[role])
        x += 1.2
        top = max(top, height)
    row.top = top + 0.5
    row.right = max(right, x - 1.2)
    return row


def build_pmos(drawing, devices, ports):
    row = Row(drawing, "bh_bias_pmos", "up", "Metal5")
    supply = devices["MP1"]["nodes"][3]
    tallest = max(devices[role]["w"] / devices[role]["ng"] for role in PMOS_LINE if role in devices)
    x = 0.0
    for role in PMOS_LINE:
        if role == "well_tie":
            # centred on the tallest finger, so the tap's nBuLay and the one derived under the well stay one shape
            x = tie(row, x, "ntap1", supply, snap(-tallest / 2 - 0.5)) + DEVICE_GAP
        elif role == "ports":
            # vbp leaves downward with vdd on both sides
            xs = [round(x - DEVICE_GAP + CLEARANCE + k * 0.7, 3) for k in range(3)]
            row.port_columns = list(zip((supply, ports[3], supply), xs))
            x = xs[-1] + CLEARANCE
        else:
            x = row.device(x, devices[role], "pmos") + DEVICE_GAP
    row.right = x - DEVICE_GAP

    well = db.DBox()
    for box in row.wells:
        well += box
    row.box("NWell", well.left, well.bottom, max(well.right, row.right), well.top)
    row.grow(well.bottom - 0.5, well.top)
    return row


def tracks(spans):
    # nets whose spans do not overlap share a track
    order = sorted(spans, key=lambda net: (spans[net][0], spans[net][1]))
    ends, assigned = [], {}
    for net in order:
        left, right = spans[net]
        for k, end in enumerate(ends):
            if left > end + 0.8:
                ends[k] = right
                assigned[net] = k
                break
        else:
            assigned[net] = len(ends)
            ends.append(right)
    return assigned, len(ends)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: bh_bias.py OUT.gds")
    ports, devices = read_netlist(NETLIST)
    drawn = set(PMOS_LINE + NMOS_LINE + PASSIVES + PAIR) | {"RE", "RD"}
    missing = sorted(set(devices) - drawn)
    if missing:
        raise SystemExit("no place in the plan for %s" % ", ".join(missing))

    drawing = Drawing()
    layout = drawing.layout
    nmos = build_nmos(drawing, devices)
    pmos = build_pmos(drawing, devices, ports)
    top = layout.create_cell("bh_bias")
    supply, ground, enable, output = ports[0], ports[1], ports[2], ports[3]

    # channel: one Metal4 trunk per net, nets side by side where their spans allow
    columns = [(net, x, y, "pmos") for net, x, y in pmos.pins]
    columns += [(net, x, y, "nmos") for net, x, y in nmos.pins]
    bottom_edge = pmos.bottom - 0.5
    columns += [(net, x, bottom_edge, "port") for net, x in pmos.port_columns]
    spans = {}
    for net, x, _, _ in columns:
        left, right = spans.get(net, (x, x))
        spans[net] = (min(left, x), max(right, x))
    spans[ground] = (0.0, spans[ground][1])
    assigned, count = tracks(spans)
    first = max(y for _, _, y in pmos.pins) + 0.8
    trunk_y = {net: round(first + TRUNK_PITCH * k, 3) for net, k in assigned.items()}
    channel_top = first + TRUNK_PITCH * (count - 1)
    nmos_y = snap(channel_top + 0.8 - nmos.bottom)
    drawing.place(top, pmos.cell, 0, 0)
    drawing.place(top, nmos.cell, 0, nmos_y)

    for net, (left, right) in spans.items():
        y = trunk_y[net]
        drawing.box(top, "Metal4", left - 0.2, y - TRUNK / 2, right + 0.2, y + TRUNK / 2)
    for net, x, y, origin in columns:
        if origin == "nmos":
            y += nmos_y
            drawing.box(top, "Metal3", x - COLUMN / 2, trunk_y[net], x + COLUMN / 2, y)
            drawing.via(top, x, trunk_y[net], "Metal3", "Metal4")
        else:
            drawing.box(top, "Metal5", x - COLUMN / 2, y, x + COLUMN / 2, trunk_y[net])
            drawing.via(top, x, trunk_y[net], "Metal4", "Metal5")

    # pins: vbp and vdd on the bottom edge, en from the top, vss at the left end of its trunk
    top_edge = nmos_y + nmos.top
    _, x_en, y_en = max((pin for pin in nmos.pins if pin[0] == enable), key=lambda pin: pin[2])
    drawing.box(top, "Metal3", x_en - COLUMN / 2, nmos_y + y_en, x_en + COLUMN / 2, top_edge)
    drawing.label(top, "Metal3", enable, x_en, top_edge - 0.2)
    for net, x in pmos.port_columns[:2]:
        drawing.label(top, "Metal5", net, x, bottom_edge + 0.2)
    drawing.label(top, "Metal4", ground, -0.1, trunk_y[ground])

    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    layout.write(sys.argv[1])
    box = top.dbbox()
    print("bh_bias: %.2f um x %.2f um, %.0f um2, %d tracks" % (box.width(), box.height(), box.width() * box.height(), count))


if __name__ == "__main__":
    main()
