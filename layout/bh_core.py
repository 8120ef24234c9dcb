import os
import re
import sys

import klayout.db as db

from drawing import Drawing

NETLIST = "build/cells/bh_core.spice"

GRID = 0.005
SLOT = 0.6
BUS_OFFSET = 1.3
BUS = 0.3
COLUMN = 0.26
TRUNK = 0.3
TRUNK_PITCH = 1.2
CORRIDOR = 4.5
CAP_GAP = 3.0
MIM_AREA = 1.30
STACKED = ("Cbottom", "Ckick", "Ccomp", "Creset")
ROW = ("Cboost", "Chold")
DEVICE_ROW = ("Mreset", "Mpulldown", "well", "Mcascode", "Mcontrol", "Mtrack", "switch", "Mplate")
PLACED = {"Mreset", "Mpulldown", "Mcascode", "Mcontrol", "Mtrack", "Mswitch", "Mdummy",
          "Mcharge", "Mboost", "Mrelease", "Mplate"} | set(STACKED + ROW)
STRAP = 1.0


def read_netlist(path):
    ports, devices = None, {}
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0].lstrip("*") == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Xx":
            params = dict(word.split("=", 1) for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            devices[words[0][1:]] = {
                "nodes": nodes[:-1], "model": nodes[-1],
                "w": um(params.get("w")), "l": um(params.get("l")),
                "ng": int(params.get("ng", 1)), "m": int(params.get("m", 1)),
            }
    if ports is None:
        raise SystemExit("no .subckt line in " + path)
    return ports, devices


def um(value):
    if value is None:
        return None
    match = re.fullmatch(r"([0-9.eE+-]+)([unp]?)", value)
    if not match:
        raise SystemExit("unreadable size " + value)
    return round(float(match.group(1)) * {"u": 1.0, "n": 1e-3, "p": 1e-6, "": 1e6}[match.group(2)], 4)


def text_um(value):
    return ("%.4f" % value).rstrip("0").rstrip(".") + "u"


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def check_fingers(devices):
    # the kit's MOS PCells draw no contacts on a finger under 0.3 um that is off the 10 nm grid
    for name, device in devices.items():
        if device["model"].startswith("sg13_"):
            finger = device["w"] / device["ng"]
            step = 0.01 if finger < 0.3 else GRID
            if abs(finger / step - round(finger / step)) > 1e-6:
                raise SystemExit("%s: finger width %.4f um is off the %g um grid" % (name, finger, step))


def twins(devices):
    # every net of the p half to its twin in the n half; shared nets map to themselves
    unplaced = sorted(name for name in devices if name[:-2] not in PLACED or name[-2:] not in ("_p", "_n"))
    if unplaced:
        raise SystemExit("no place in the plan for %s" % ", ".join(unplaced))
    twin = {}
    for name, device in devices.items():
        if not name.endswith("_p"):
            continue
        other = devices.get(name[:-2] + "_n")
        keys = ("w", "l", "ng", "m", "model")
        if other is None or any(device[k] != other[k] for k in keys):
            raise SystemExit("%s has no equal twin, so the halves cannot mirror" % name)
        for net, net_n in zip(device["nodes"], other["nodes"]):
            if twin.setdefault(net, net_n) != net_n:
                raise SystemExit("%s maps to both %s and %s in the n half" % (net, twin[net], net_n))
    for name, device in devices.items():
        if device["m"] != 1:
            raise SystemExit("%s has m=%d; draw copies as instances" % (name, device["m"]))
    return twin


class NoColumn(Exception):
    pass


def free_x(preferred, low, high, taken, clearance=0.7):
    preferred = snap(preferred)
    for step in range(400):
        for x in (preferred + 0.05 * step, preferred - 0.05 * step):
            if low <= x <= high and all(abs(x - t) >= clearance for t in taken):
                return round(x, 3)
    raise NoColumn("no free column between %.2f and %.2f" % (low, high))


class Half:
    # one half in its own cell, drawn with the p half's nets; the top cell places it twice, mirrored

    def __init__(self, devices):
        self.devices = devices
        self.drawing = Drawing()
        self.layout = self.drawing.layout
        self.index = self.drawing.index
        self.cell = self.layout.create_cell("bh_core_half")
        self.columns = []

    def pcell(self, name, **params):
        return self.drawing.pcell(name, **params)

    def device(self, role):
        return self.devices[role + "_p"]

    def box(self, layer, x0, y0, x1, y1):
        self.drawing.box(self.cell, layer, x0, y0, x1, y1)

    def place(self, cell, x, y):
        self.drawing.place(self.cell, cell, x, y)

    def extent(self, cell, layer, x=0.0, y=0.0):
        return cell.dbbox_per_layer(self.index[layer]).moved(db.DVector(x, y))

    def via(self, x, y, bottom, top):
        self.drawing.via(self.cell, x, y, bottom, top)

    def mos(self, x0, kind, size, stripes, gates, bars, buses):
        cell = self.pcell(kind, w=text_um(size["w"]), l=text_um(size["l"]), ng=str(size["ng"]))
        self.place(cell, x0, 0)
        active = self.extent(cell, "Activ")
        height = active.height()
        shapes = {layer: [s.dbbox() for s in cell.shapes(self.index[layer]).each() if not s.is_text()]
                  for layer in ("GatPoly", "Metal1")}
        fingers = sorted({(b.left, b.right) for b in shapes["GatPoly"]})
        columns = sorted({(b.left, b.right) for b in shapes["Metal1"] if b.height() >= height - 1e-3})
        if len(fingers) != len(gates) or len(columns) != len(stripes):
            raise SystemExit("%s: %d fingers and %d stripes, expected %d and %d" % (
                kind, len(fingers), len(columns), len(gates), len(stripes)))
        slot = x0 + active.right + 0.45
        pins = []

        # gate bars, contacted beyond the diffusion
        for net, side in bars.items():
            y0, y1 = (height + 0.4, height + 0.7) if side == "top" else (-0.7, -0.4)
            edge, end = (height, y1) if side == "top" else (0.0, y0)
            chosen = [finger for finger, name in zip(fingers, gates) if name == net]
            for left, right in chosen:
                self.box("GatPoly", x0 + left, edge, x0 + right, end)
            self.box("GatPoly", x0 + chosen[0][0], y0, slot + 0.15, y1)
            self.via(slot, (y0 + y1) / 2, "GatPoly", "Metal3")
            pins.append((net, slot, (y0 + y1) / 2))
            slot += SLOT

        # source and drain buses
        for net, (side, level) in buses.items():
            y = height + BUS_OFFSET + SLOT * level if side == "top" else -BUS_OFFSET - SLOT * level
            edge = height if side == "top" else 0.0
            chosen = [column for column, name in zip(columns, stripes) if name == net]
            for left, right in chosen:
                self.box("Metal1", x0 + left, edge, x0 + right, y)
                self.via(x0 + (left + right) / 2, y, "Metal1", "Metal2")
            self.box("Metal2", x0 + (chosen[0][0] + chosen[0][1]) / 2 - 0.145, y - BUS / 2, slot + 0.145, y + BUS / 2)
            self.via(slot, y, "Metal2", "Metal3")
            pins.append((net, slot, y))
            slot += SLOT

        levels = {side: max([level for s, level in buses.values() if s == side], default=-1) for side in ("top", "bottom")}
        top = max(height + BUS_OFFSET + SLOT * levels["top"] + 0.3, height + 0.85)
        bottom = min(-BUS_OFFSET - SLOT * levels["bottom"] - 0.3, -0.85)
        return pins, db.DBox(x0 + active.left, bottom, slot - SLOT + 0.3, top)

    def simple(self, x0, role, kind):
        device = self.device(role)
        drain, gate, source = device["nodes"][:3]
        stripes = [source if k % 2 == 0 else drain for k in range(device["ng"] + 1)]
        buses = {source: ("bottom", 0), drain: ("top", 0)}
        return self.mos(x0, kind, device, stripes, [gate] * device["ng"], {gate: "top"}, buses)

    def switch_pair(self, x0):
        switch, dummy = self.device("Mswitch"), self.device("Mdummy")
        hold, gate, own = switch["nodes"][:3]
        dummy_gate, other = dummy["nodes"][1:3]
        if dummy["nodes"][0] != hold:
            raise SystemExit("the dummy and the switch do not share a hold node")
        if (switch["w"], switch["l"], switch["ng"]) != (dummy["w"], dummy["l"], dummy["ng"]):
            raise SystemExit("interleaving needs the switch and its dummy of one size")

        # pairs own|switch|hold|dummy|other, every second one mirrored
        gates, stripes = [], [own]
        for pair in range(switch["ng"]):
            if pair % 2 == 0:
                gates += [gate, dummy_gate]
                stripes += [hold, other]
            else:
                gates += [dummy_gate, gate]
                stripes += [hold, own]
        size = {"w": switch["w"] * 2, "l": switch["l"], "ng": switch["ng"] * 2}
        bars = {gate: "top", dummy_gate: "bottom"}
        buses = {hold: ("top", 0), own: ("bottom", 0), other: ("bottom", 1)}
        return self.mos(x0, "nmos", size, stripes, gates, bars, buses)

    def boost_well(self, x, pins):
        wells, boxes = [], []

        # the tap's own nBuLay joins the one the deck derives under a well over 3 um tall (NBL.a), so
        # the tap is centred on the well's height to keep the union wide
        middle = max(self.device(role)["w"] / self.device(role)["ng"] for role in ("Mcharge", "Mboost", "Mrelease")) / 2
        tap = self.pcell("ntap1", w="1u", l="1u")
        self.place(tap, x, snap(middle - 0.5))
        wells.append(self.extent(tap, "NWell", x, snap(middle - 0.5)))
        self.via(x + 0.5, snap(middle), "Metal1", "Metal3")
        pins.append((self.device("Mcharge")["nodes"][3], x + 0.5, snap(middle)))
        x += 2.0
        for role in ("Mcharge", "Mboost", "Mrelease"):
            found, bbox = self.simple(x, role, "pmos")
            pins += found
            size = self.device(role)
            cell = self.pcell("pmos", w=text_um(size["w"]), l=text_um(size["l"]), ng=str(size["ng"]))
            wells.append(self.extent(cell, "NWell", x))
            boxes.append(bbox)
            x = bbox.right + 0.6
        well = db.DBox()
        for box in wells:
            well += box
        self.box("NWell", well.left, well.bottom, well.right, well.top)
        self.well = well
        return well, boxes

    def ties(self, left, right, bottom, ring):
        # one row of substrate ties under the devices; the well's ring stands on it
        bar = db.DBox(left, bottom - 0.5, right, bottom)
        self.place(self.pcell("ptap1", w=text_um(bar.width()), l="0.5u"), bar.left, bar.bottom)
        middle = bar.center().y
        self.box("Metal1", bar.left, middle - 0.15, bar.right, middle + 0.15)
        for x in (ring.left - 0.5, ring.right):
            self.place(self.pcell("ptap1", w="0.5u", l=text_um(ring.top - bar.top - 0.4)), x, bar.top + 0.4)
            self.box("Metal1", x + 0.1, middle, x + 0.4, ring.top + 0.65)
        self.place(self.pcell("ptap1", w=text_um(ring.width() + 1.0), l="0.5u"), ring.left - 0.5, ring.top + 0.4)
        self.box("Metal1", ring.left - 0.4, ring.top + 0.5, ring.right + 0.4, ring.top + 0.8)
        self.via(bar.left + 0.5, middle, "Metal1", "Metal3")
        return bar, (bar.left + 0.5, middle)

    def cap(self, x0, y0, role):
        device = dict(self.device(role))

        # MIM.f asks for 1.30 um2; a smaller square grows in 5 nm steps, which LVS takes within its 1%
        while device["w"] * device["l"] < MIM_AREA - 1e-9:
            device["w"], device["l"] = round(device["w"] + GRID, 3), round(device["l"] + GRID, 3)
        device["cell"] = self.pcell("cmim", w=text_um(device["w"]), l=text_um(device["l"]))
        device["metal"] = self.extent(device["cell"], "TopMetal1", x0 + 0.6, y0 + 0.6)
        return device, db.DBox(x0, y0, x0 + device["w"] + 1.2, y0 + device["l"] + 1.2)

    def cap_pins(self, device, plate, via_y, columns, trunk_y, strap=None):
        top, bottom = device["nodes"][:2]
        metal = device["metal"]

        # a capacitor's column reaches down to its own trunk, so only columns rising past that are in the way
        def blocked(net):
            return [x for x, reach in columns if reach > trunk_y[net] - 0.5]

        # a top plate narrower than TopMetal1's minimum width is covered whole by the tab
        small = metal.width() < 1.64
        if small:
            x_top = free_x(metal.center().x, metal.center().x - 0.1, metal.center().x + 0.1, blocked(top))
        else:
            x_top = free_x(metal.left + 0.82, metal.left + 0.82, metal.right - 0.82, blocked(top))
        if strap is None:
            x_bottom = free_x(min(x_top + 1.3, plate.right - 0.3), plate.left - 0.9, plate.right + 0.9,
                              blocked(bottom) + [x_top - 0.5, x_top + 0.5])
            columns += [(x_bottom, via_y)]
        else:
            x_bottom = strap[0]
        columns += [(x_top, via_y)]
        self.place(device["cell"], plate.left + 0.6, plate.bottom + 0.6)

        # top plate down on TopMetal1, bottom plate on Metal5
        self.box("TopMetal1", x_top - 0.82, via_y, x_top + 0.82, metal.top if small else metal.bottom + 0.5)
        self.via(x_top, via_y, "Metal3", "TopMetal1")
        self.box("Metal5", min(x_bottom - 0.3, plate.left + 0.3), plate.bottom,
                 max(x_bottom + 0.3, plate.right - 0.3), plate.bottom + 0.6)
        if strap is not None:
            x, y = strap
            if not plate.left < x < plate.right:
                raise SystemExit("the plate switch's drain is not under its hold capacitor")

            # straight down to the plate switch's drain; the via starts on Metal2 so that Metal3,
            # which has no column here, gets a landing pad of the minimum area
            self.box("Metal5", x - STRAP / 2, y - 0.25, x + STRAP / 2, plate.bottom + 0.6)
            self.via(x, y, "Metal2", "Metal5")
            return [(top, x_top, via_y)]
        self.box("Metal5", x_bottom - 0.3, via_y, x_bottom + 0.3, plate.bottom + 0.6)
        self.via(x_bottom, via_y, "Metal3", "Metal5")
        return [(top, x_top, via_y), (bottom, x_bottom, via_y)]


def build_half(half, shared):
    switch = half.device("Mswitch")["nodes"]
    dummy = half.device("Mdummy")["nodes"]
    gate, inputs = switch[1], (switch[2], dummy[2])
    plate_bottom = half.device("Chold")["nodes"][1]
    if half.device("Mplate")["nodes"][0] != plate_bottom:
        raise SystemExit("the plate switch's drain is not the hold capacitor's bottom plate")
    up, down, strap = [], [], None

    # device row, from the centre outward; the boost loop sits between the phases and its switch
    boxes = []
    x = CORRIDOR + 2.5
    for role in DEVICE_ROW:
        if role == "well":
            pins = []
            well, pmos = half.boost_well(x + 1.5, pins)
            up += pins
            ring = db.DBox(min([well.left] + [b.left for b in pmos]) - 1.0, 0.0,
                           max([well.right] + [b.right for b in pmos]) + 1.0,
                           max([well.top] + [b.top for b in pmos]) + 1.0)
            x = ring.right + 2.0
            continue
        found, bbox = half.switch_pair(x) if role == "switch" else half.simple(x, role, "nmos")
        for net, px, py in found:
            if net == plate_bottom:
                strap = (px, py)
                continue
            (down if net in inputs else up).append((net, px, py))
        boxes.append(bbox)
        x = bbox.right + 1.0
    everything = boxes + pmos + [ring]
    bar, tie = half.ties(CORRIDOR + 0.5, boxes[-1].right + 1.0, min(b.bottom for b in everything) - 1.0, ring)
    up.append(("vss", *tie))

    # channel: trunks of the devices alone lowest, those of the capacitors highest
    cap_nets = [net for role in STACKED + ROW for net in half.device(role)["nodes"] if net != plate_bottom]
    nets = list(dict.fromkeys([net for net, _, _ in up] + cap_nets))
    order = sorted(nets, key=lambda net: (net != gate, net in cap_nets, net in shared))
    row_top = max(b.top for b in everything) + 0.3
    trunk_y = {net: row_top + 1.0 + TRUNK_PITCH * k for k, net in enumerate(order)}
    via_y = row_top + 1.0 + TRUNK_PITCH * len(order) + 0.5

    # small capacitors stacked by the centre, the boost and hold capacitors beside them, each shifted
    # outward until its columns find room
    columns = [(px, trunk_y[net]) for net, px, _ in up] + [(px, row_top) for _, px, _ in down]
    x, level, right, caps_top, plates = CORRIDOR + 2.0, via_y, 0.0, 0.0, {}
    for role in STACKED + ROW:
        if role == ROW[0]:
            x, level = right + CAP_GAP, via_y
        for shift in range(20):
            device, plate = half.cap(x + 0.5 * shift, level + 1.2, role)
            try:
                up += half.cap_pins(device, plate, level, columns, trunk_y, strap if role == "Chold" else None)
                break
            except NoColumn:
                continue
        else:
            raise SystemExit("no free columns for the pins of " + role)
        if device["w"] != half.device(role)["w"]:
            print("%s drawn %gu x %gu for MIM.f" % (role, device["w"], device["l"]), file=sys.stderr)
        caps_top = max(caps_top, plate.top)
        plates[role] = device["metal"]
        if role in STACKED:
            level, right = plate.top + 1.9, max(right, plate.right)
        else:
            x = plate.right + CAP_GAP

    # columns and trunks
    spans = {}
    for net, px, py in up:
        y = trunk_y[net]
        half.box("Metal3", px - COLUMN / 2, py, px + COLUMN / 2, y)
        half.via(px, y, "Metal3", "Metal4")
        half.columns.append((net, px, min(py, y), max(py, y)))
        spans.setdefault(net, []).append(px)
    for net, px, py in down:
        half.box("Metal3", px - COLUMN / 2, py, px + COLUMN / 2, bar.bottom - 1.0)
    for net, xs in spans.items():
        left = 0.0 if net in shared else min(xs) - 0.2
        half.box("Metal4", left, trunk_y[net] - TRUNK / 2, max(xs) + 0.2, trunk_y[net] + TRUNK / 2)
    clashes = [(a, b) for k, a in enumerate(half.columns) for b in half.columns[k + 1:]
               if a[0] != b[0] and abs(a[1] - b[1]) < 0.55 and a[2] < b[3] + 0.4 and b[2] < a[3] + 0.4]
    if clashes:
        raise SystemExit("Metal3 columns clash: %s" % clashes[:5])

    return {
        "down": [(net, px) for net, px, _ in down], "down_y": bar.bottom - 1.0, "trunk_y": trunk_y,
        "hold": (switch[0], plates["Chold"].left + 0.5, plates["Chold"].top - 0.5),
        "top": caps_top,
    }


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: bh_core.py OUT.gds")
    ports, devices = read_netlist(NETLIST)
    check_fingers(devices)
    twin = twins(devices)
    shared = [net for net in ports if twin.get(net) == net]
    half = Half(devices)
    plan = build_half(half, shared)
    layout = half.layout
    top = layout.create_cell("bh_core")
    top.insert(db.DCellInstArray(half.cell.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(0, 0))))
    top.insert(db.DCellInstArray(half.cell.cell_index(), db.DTrans(db.DTrans.R0, db.DVector(0, 0))))

    def box(layer, x0, y0, x1, y1):
        half.drawing.box(top, layer, x0, y0, x1, y1)

    def via(x, y):
        half.drawing.place(top, half.pcell("via_stack", b_layer="Metal3", t_layer="Metal4", vn_columns=1, vn_rows=1), x, y)

    def label(layer, net, x, y):
        half.drawing.label(top, layer, net, x, y)

    # supplies and phases enter from the top, through the centre
    top_edge = plan["top"] + 1.0
    for k, net in enumerate(shared):
        x = k - (len(shared) - 1) / 2
        y = plan["trunk_y"][net]
        box("Metal3", x - COLUMN / 2, y, x + COLUMN / 2, top_edge)
        via(x, y)
        label("Metal3", net, x, top_edge - 0.2 - 2.0 * k)

    # inputs enter from the bottom, each to its own switch and the twin's dummy
    inputs = [net for net in ports if net in twin and twin[net] != net and any(net == n for n, _ in plan["down"])]
    bottom_edge = plan["down_y"] - 1.0 - TRUNK_PITCH * len(inputs)
    for k, net in enumerate(inputs):
        y = plan["down_y"] - 1.0 - TRUNK_PITCH * k
        port_x = (k - (len(inputs) - 1) / 2) * 1.0
        xs = [port_x]
        for local, px in plan["down"]:
            for sign, name in ((-1, local), (1, twin[local])):
                if name == net:
                    xs.append(sign * px)
                    box("Metal3", sign * px - COLUMN / 2, plan["down_y"], sign * px + COLUMN / 2, y)
                    via(sign * px, y)
        box("Metal4", min(xs) - 0.2, y - TRUNK / 2, max(xs) + 0.2, y + TRUNK / 2)
        box("Metal3", port_x - COLUMN / 2, bottom_edge, port_x + COLUMN / 2, y)
        via(port_x, y)
        label("Metal3", net, port_x, bottom_edge + 0.2 + 1.2 * (len(inputs) - 1 - k))

    # hold nodes on the hold capacitors' top plates, at their inner top corners
    hold, x, y = plan["hold"]
    label("TopMetal1", hold, -x, y)
    label("TopMetal1", twin[hold], x, y)

    missing = [net for net in ports if net not in shared + inputs + [hold, twin[hold]]]
    if missing:
        raise SystemExit("ports without a label: %s" % missing)
    well = half.well
    print("boost n-well, each half: %.3f um x %.3f um, area %.2f um2, perimeter %.2f um" % (
        well.width(), well.height(), well.area(), well.perimeter()))
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    layout.write(sys.argv[1])


if __name__ == "__main__":
    main()
