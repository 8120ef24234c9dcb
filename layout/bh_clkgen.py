import os
import re
import sys

import klayout.db as db

from drawing import Drawing

NETLIST = "build/cells/bh_clkgen.spice"

# every stage is a pmos over an nmos, gates joined in poly on the input side, drains on one
# metal1 bar that runs on to the next stage's gate contact when that stage takes it
RAIL = 1.0
N_FLOOR = 1.6
GAP = 2.4
TAP_SPACE = 0.6
STEP = 0.9
CONTACT = 0.35
TRACK = 0.5
TRUNK = 0.26
COLUMN = 0.26
FREE = 3.3

# bottom pins in the core's order and pitch, so the phase lines drop straight onto its top
BOTTOM_PINS = {"vdd": -3.0, "vss": -2.0, "ph1": -1.0, "ph1_b": 0.0, "ph2": 1.0, "ph2_b": 2.0, "ph1e": 3.0}

TOP_RIGHT = ["gate", "dly1_1", "dly1_2", "latch2", "pre2", "cpre2"]
TOP_LEFT = ["clkg", "modegate", "dly2_1", "dly2_2", "latch1", "pre1", "cpre1", "early", "armed"]
BOTTOM_LEFT = ["drive", "cmid1", "cdrv1", "mid1", "drv1"]
BOTTOM_RIGHT = ["cmid2", "cdrv2", "mid2", "drv2"]
NANDS = ("gate", "latch1", "latch2", "modegate")
DRIVERS = ("drive",)
SECOND_MODE = ("early", "modegate", "armed", "drive")
# the modegate's output leaves from the inner end of its bar, away from the ph2_b joiner, because the
# phase line's edges, coupled into armed_b through a neighbouring column, push it past the rails
QUIET_OUTPUTS = ("modegate",)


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
            if not nodes[-1].startswith("sg13_lv_"):
                raise SystemExit("%s is no sg13_lv transistor; only transistors are drawn" % words[0])
            devices[words[0][1:]] = {
                "drain": nodes[0], "gate": nodes[1], "source": nodes[2], "kind": nodes[-1][-4:],
                "w": um(params["w"]), "l": um(params["l"]), "ng": int(params.get("ng", 1)),
            }
            if int(params.get("m", 1)) != 1:
                raise SystemExit("%s has m=%s; draw copies as instances" % (words[0], params["m"]))
    if ports is None:
        raise SystemExit("no .subckt line in " + path)
    return ports, devices


def um(value):
    match = re.fullmatch(r"([0-9.eE+-]+)([unp]?)", value)
    if not match:
        raise SystemExit("unreadable size " + value)
    return round(float(match.group(1)) * {"u": 1.0, "n": 1e-3, "p": 1e-6, "": 1e6}[match.group(2)], 4)


def text_um(value):
    return ("%.4f" % value).rstrip("0").rstrip(".") + "u"


class Row:
    # heights of one row; local y runs from its vss rail towards the shared vdd tap

    def __init__(self, n_finger, p_finger):
        self.top_n = N_FLOOR + n_finger
        self.n_bar = (self.top_n + 0.3, self.top_n + 0.5)
        self.bridge = self.top_n + 0.7
        self.middle = self.top_n + 1.2
        self.bottom_p = self.top_n + GAP
        self.p_bar = (self.bottom_p - 0.5, self.bottom_p - 0.3)
        self.tap = self.bottom_p + p_finger + TAP_SPACE


class Frame:
    # one half of one row: local x runs along the signal flow, world x = origin + sign * x

    def __init__(self, drawing, cell, row, origin, sign, base, flip):
        self.drawing, self.cell, self.row = drawing, cell, row
        self.origin, self.sign, self.base, self.flip = origin, sign, base, flip

    def x(self, x):
        return self.origin + self.sign * x

    def y(self, y):
        return self.base - y if self.flip else self.base + y

    def box(self, layer, x0, y0, x1, y1):
        self.drawing.box(self.cell, layer, self.x(x0), self.y(y0), self.x(x1), self.y(y1))

    def place(self, child, x, y):
        trans = {(1, False): db.DTrans.R0, (-1, False): db.DTrans.M90,
                 (1, True): db.DTrans.M0, (-1, True): db.DTrans.R180}[(self.sign, self.flip)]
        self.drawing.place(self.cell, child, self.x(x), self.y(y), trans)

    def via(self, x, y, bottom, top):
        self.drawing.via(self.cell, self.x(x), self.y(y), bottom, top)


class Clkgen:

    def __init__(self, devices):
        self.devices = devices
        self.drawing = Drawing()
        self.layout = self.drawing.layout
        self.index = self.drawing.index
        self.top = self.layout.create_cell("bh_clkgen")
        self.used = set()

    def device(self, name):
        self.used.add(name)
        return self.devices[name]

    def mos(self, frame, name, x0, stripes):
        # stripes: per source/drain column, "rail", the local y that it reaches in the gap, ("under", y)
        # for a y on the rail side of the device, or None
        device = self.device(name)
        row = frame.row
        cell = self.drawing.pcell(device["kind"], w=text_um(device["w"]), l=text_um(device["l"]), ng=str(device["ng"]))
        height = round(device["w"] / device["ng"], 4)
        y0 = row.top_n - height if device["kind"] == "nmos" else row.bottom_p
        frame.place(cell, x0, y0)
        fingers = sorted({(b.left, b.right) for b in self.shapes(cell, "GatPoly")})
        columns = sorted({(b.left, b.right) for b in self.shapes(cell, "Metal1") if b.height() >= height - 1e-3})
        if len(fingers) != device["ng"] or len(columns) != len(stripes):
            raise SystemExit("%s: %d fingers and %d stripes drawn" % (name, len(fingers), len(columns)))
        for (left, right), target in zip(columns, stripes):
            if target is None:
                continue
            if isinstance(target, tuple):
                start, end = (y0, target[1] - 0.08) if device["kind"] == "nmos" else (y0 + height, target[1] + 0.08)
            elif device["kind"] == "nmos":
                start, end = y0, 0.5 if target == "rail" else target + 0.08
            else:
                start, end = y0 + height, row.tap + 0.5 if target == "rail" else target - 0.08
            frame.box("Metal1", x0 + left, start, x0 + right, end)
        width = self.extent(cell, "Activ").width()
        return [(x0 + left, x0 + right) for left, right in fingers], [(x0 + left, x0 + right) for left, right in columns], width

    def shapes(self, cell, layer):
        return [s.dbbox() for s in cell.shapes(self.index[layer]).each() if not s.is_text()]

    def extent(self, cell, layer):
        return cell.dbbox_per_layer(self.index[layer])

    def gate_bars(self, frame, fingers, kind, start, end):
        row = frame.row
        low, high = row.n_bar if kind == "nmos" else row.p_bar
        for left, right in fingers:
            if kind == "nmos":
                frame.box("GatPoly", left, row.top_n, right, high)
            else:
                frame.box("GatPoly", left, low, right, row.bottom_p)
        frame.box("GatPoly", start, low, end, high)

    def contact(self, frame, x, y):
        frame.via(x, y, "GatPoly", "Metal1")
        frame.box("Metal1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)

    def inverter(self, frame, x0, stage):
        row = frame.row
        n, p = "MN" + stage, "MP" + stage
        bars = []
        width = 0.0
        for name in (n, p):
            device = self.devices[name]
            stripes = ["rail" if k % 2 == 0 else row.middle for k in range(device["ng"] + 1)]
            fingers, columns, size = self.mos(frame, name, x0, stripes)
            self.gate_bars(frame, fingers, device["kind"], x0 - 0.45, fingers[-1][1])
            bars += columns[1::2]
            width = max(width, size)
        frame.box("GatPoly", x0 - 0.45, row.n_bar[0], x0 - 0.25, row.p_bar[1])
        self.contact(frame, x0 - CONTACT, row.middle)
        start, end = min(b[0] for b in bars), max(b[1] for b in bars)
        frame.box("Metal1", start, row.middle - 0.15, end, row.middle + 0.15)
        return {
            "inputs": [(self.devices[n]["gate"], x0 - CONTACT, row.middle, True)],
            "output": self.devices[n]["drain"], "bar": (start, end), "pin": end - 0.08,
            "right": x0 + width,
        }

    def nand(self, frame, x0, stage):
        # nmos b (vss side of the stack) and pmos m and b take the chained input on the left, nmos a
        # and pmos a the other one on a joiner at the right; the stack node is one metal1 line
        row = frame.row
        na, nb = self.devices["MN%sa" % stage], self.devices["MN%sb" % stage]
        pa, pb, pm = (self.devices["MP%s%s" % (stage, k)] for k in "abm")
        stack = nb["drain"]
        if na["source"] != stack or pm["drain"] != stack or pb["gate"] != nb["gate"] or pm["gate"] != nb["gate"]:
            raise SystemExit("%s is not the two-input nand with a stack pull-up that the layout expects" % stage)
        xa, xpa = x0 + 1.21, x0 + 2.42
        fb, _, _ = self.mos(frame, "MN%sb" % stage, x0, ["rail", row.bridge])
        fa, _, wa = self.mos(frame, "MN%sa" % stage, xa, [row.bridge, row.middle])
        fm, _, _ = self.mos(frame, "MP%sm" % stage, x0, ["rail", row.bridge])
        fpb, _, _ = self.mos(frame, "MP%sb" % stage, xa, ["rail", row.middle])
        fpa, _, wpa = self.mos(frame, "MP%sa" % stage, xpa, ["rail", row.middle])
        joint = xpa + wpa + 0.3

        # one pSD over the three pmos, whose own implants stand closer than pSD.b
        tall = max(self.devices[name]["w"] / self.devices[name]["ng"] for name in ("MP%sa" % stage, "MP%sb" % stage, "MP%sm" % stage))
        frame.box("pSD", x0 - 0.18, row.bottom_p - 0.3, xpa + wpa + 0.18, row.bottom_p + tall + 0.3)
        self.gate_bars(frame, fb, "nmos", x0 - 0.45, fb[-1][1])
        self.gate_bars(frame, fm + fpb, "pmos", x0 - 0.45, fpb[-1][1])
        self.gate_bars(frame, fa, "nmos", fa[0][0], joint + 0.2)
        self.gate_bars(frame, fpa, "pmos", fpa[0][0], joint + 0.2)
        frame.box("GatPoly", x0 - 0.45, row.n_bar[0], x0 - 0.25, row.p_bar[1])
        frame.box("GatPoly", joint, row.n_bar[0], joint + 0.2, row.p_bar[1])
        self.contact(frame, x0 - CONTACT, row.middle)
        self.contact(frame, joint + 0.1, sum(row.n_bar) / 2)
        frame.box("Metal1", x0 + 0.58, row.bridge - 0.08, xa + 0.23, row.bridge + 0.08)
        start, end = xa + 0.58, xpa + 0.74
        frame.box("Metal1", start, row.middle - 0.15, end, row.middle + 0.15)
        return {
            "inputs": [(nb["gate"], x0 - CONTACT, row.middle, True), (na["gate"], joint + 0.1, sum(row.n_bar) / 2, False)],
            "output": na["drain"], "bar": (start, end), "pin": start + 0.08 if stage in QUIET_OUTPUTS else end - 0.08,
            "right": joint + 0.35,
        }

    def drive(self, frame, x0, stage):
        # nand driver with many fingers: nmos b (lower, chained input) and a side by side, the stack node
        # on a bridge over b and a bar under a, which runs on to the pull-down m beyond a's joiner
        row = frame.row
        na, nb, nm = (self.devices["MN%s%s" % (stage, k)] for k in "abm")
        pa, pb = self.devices["MP%sa" % stage], self.devices["MP%sb" % stage]
        stack = nb["drain"]
        if na["source"] != stack or nm["drain"] != stack or pb["gate"] != nb["gate"] or pa["gate"] != na["gate"]:
            raise SystemExit("%s is not the nand driver with a stack pull-down that the layout expects" % stage)
        if nb["ng"] % 2 or na["ng"] % 2 or nm["ng"] != 1:
            raise SystemExit("%s: the stack devices need an even finger count and the pull-down one finger" % stage)
        under = N_FLOOR - 0.29

        fb, cb, wb = self.mos(frame, "MN%sb" % stage, x0, ["rail" if k % 2 == 0 else row.bridge for k in range(nb["ng"] + 1)])
        xa = x0 + wb + 0.4
        stripes = [("under", under) if k % 2 == 0 else row.middle for k in range(na["ng"] + 1)]
        fa, ca, wa = self.mos(frame, "MN%sa" % stage, xa, stripes)
        fpb, cpb, wpb = self.mos(frame, "MP%sb" % stage, x0, ["rail" if k % 2 == 0 else row.middle for k in range(pb["ng"] + 1)])
        xpa = x0 + wpb + 0.4
        fpa, cpa, wpa = self.mos(frame, "MP%sa" % stage, xpa, ["rail" if k % 2 == 0 else row.middle for k in range(pa["ng"] + 1)])
        joint = max(xa + wa, xpa + wpa) + 0.3
        xm = joint + 0.9
        fm, cm, wm = self.mos(frame, "MN%sm" % stage, xm, [("under", under), "rail"])

        # one pSD over both pmos, whose own implants stand closer than pSD.b
        tall = max(pa["w"] / pa["ng"], pb["w"] / pb["ng"])
        frame.box("pSD", x0 - 0.18, row.bottom_p - 0.3, xpa + wpa + 0.18, row.bottom_p + tall + 0.3)
        self.gate_bars(frame, fb, "nmos", x0 - 0.45, fb[-1][1])
        self.gate_bars(frame, fpb, "pmos", x0 - 0.45, fpb[-1][1])
        self.gate_bars(frame, fa, "nmos", fa[0][0], joint + 0.2)
        self.gate_bars(frame, fpa, "pmos", fpa[0][0], joint + 0.2)
        frame.box("GatPoly", x0 - 0.45, row.n_bar[0], x0 - 0.25, row.p_bar[1])
        frame.box("GatPoly", joint, row.n_bar[0], joint + 0.2, row.p_bar[1])
        contact_m = xm + wm + 0.35
        self.gate_bars(frame, fm, "nmos", fm[0][0], contact_m + 0.1)
        self.contact(frame, x0 - CONTACT, row.middle)
        self.contact(frame, joint + 0.1, sum(row.n_bar) / 2)
        self.contact(frame, contact_m, sum(row.n_bar) / 2)

        # stack node: bridge over b to a's first column, which also drops to the bar under a and m
        frame.box("Metal1", cb[1][0], row.bridge - 0.08, ca[0][1], row.bridge + 0.08)
        frame.box("Metal1", ca[0][0], frame.row.top_n, ca[0][1], row.bridge + 0.08)
        frame.box("Metal1", ca[0][0], under - 0.08, cm[0][1], under + 0.08)

        drains = ca[1::2] + cpb[1::2] + cpa[1::2]
        start, end = min(c[0] for c in drains), max(c[1] for c in drains)
        frame.box("Metal1", start, row.middle - 0.15, end, row.middle + 0.15)
        return {
            "inputs": [(nb["gate"], x0 - CONTACT, row.middle, True), (na["gate"], joint + 0.1, sum(row.n_bar) / 2, False),
                       (nm["gate"], contact_m, sum(row.n_bar) / 2, False)],
            "output": na["drain"], "bar": (start, end), "pin": end - 0.08,
            "right": contact_m + 0.35,
        }

    def stages(self, frame, names, start=0.6):
        # draws a chain along the frame; returns its pins and the local x where it ends
        x, previous, placed = start, None, []
        for stage in names:
            if stage in NANDS:
                made = self.nand(frame, x, stage)
            elif stage in DRIVERS:
                made = self.drive(frame, x, stage)
            else:
                made = self.inverter(frame, x, stage)
            chained = previous is not None and made["inputs"][0][0] == previous["output"] and made["inputs"][0][3]
            if chained:
                frame.box("Metal1", previous["bar"][1], frame.row.middle - 0.15, x - CONTACT + 0.13, frame.row.middle + 0.15)
            made["chained"] = chained
            placed.append(made)
            previous = made
            x = made["right"] + STEP
        return placed, x - STEP

    def length(self, names, row):
        # a dry run in a scratch layout, for a chain that must end at a given x
        scratch = Clkgen(self.devices)
        return scratch.stages(Frame(scratch.drawing, scratch.top, row, 0.0, 1, 0.0, False), names)[1]


def collect(frames, ports):
    # pins of every net that is not carried by a chained bar alone
    consumers, outputs = {}, {}
    for frame, placed in frames:
        for made in placed:
            outputs[made["output"]] = (frame, made)
            for n, (net, x, y, _) in enumerate(made["inputs"]):
                if n == 0 and made["chained"]:
                    continue
                consumers.setdefault(net, []).append((frame.x(x), frame.y(y)))
    pins = {net: list(places) for net, places in consumers.items()}
    for net, (frame, made) in outputs.items():
        if net in consumers or net in ports:
            pins.setdefault(net, []).append((frame.x(made["pin"]), frame.y(frame.row.middle)))
    return pins


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: bh_clkgen.py OUT.gds")
    ports, devices = read_netlist(NETLIST)
    for name, device in devices.items():
        finger = device["w"] / device["ng"]
        if abs(finger / 0.005 - round(finger / 0.005)) > 1e-6:
            raise SystemExit("%s: finger width %.4f um is off the 5 nm grid" % (name, finger))

    def finger(names, kind):
        found = []
        for stage in names:
            grouped = stage in NANDS or stage in DRIVERS
            for key in ([k for k in devices if k[2:-1] == stage and k[:2] == kind] if grouped else [kind + stage]):
                found.append(devices[key]["w"] / devices[key]["ng"])
        return max(found)

    top_names, bottom_names = TOP_RIGHT + TOP_LEFT, BOTTOM_LEFT + BOTTOM_RIGHT
    bottom = Row(finger(bottom_names, "MN"), finger(bottom_names, "MP"))
    top = Row(finger(top_names, "MN"), finger(top_names, "MP"))
    top_base = bottom.tap + top.tap + 1.0

    # the early phase's driver makes the lower left chain the longer one, and the cell grows to the left
    clk = Clkgen(devices)
    drawing, cell = clk.drawing, clk.top
    left_span, right_span = clk.length(BOTTOM_LEFT, bottom), clk.length(BOTTOM_RIGHT, bottom)
    frames = []
    for row, origin, sign, base, flip, names in (
            (top, FREE, 1, top_base, True, TOP_RIGHT), (top, -FREE, -1, top_base, True, TOP_LEFT),
            (bottom, -FREE - left_span, 1, 0.0, False, BOTTOM_LEFT), (bottom, FREE + right_span, -1, 0.0, False, BOTTOM_RIGHT)):
        frame = Frame(drawing, cell, row, origin, sign, base, flip)
        placed, end = clk.stages(frame, names)
        frames.append((frame, placed))
    missing = sorted(set(devices) - clk.used)
    if missing:
        raise SystemExit("no place in the plan for %s" % ", ".join(missing))

    # rails and the shared well
    drawn = cell.dbbox()
    left, right = round(drawn.left - 1.0, 2), round(drawn.right + 1.0, 2)
    box = lambda layer, *xy: drawing.box(cell, layer, *xy)
    for y0 in (0.0, top_base - RAIL):
        drawing.place(cell, drawing.pcell("ptap1", w=text_um(right - left), l=text_um(RAIL)), left, y0)
        box("Metal1", left, y0 + 0.05, right, y0 + RAIL - 0.05)
    well_low, well_high = bottom.bottom_p - 0.31, top_base - top.bottom_p + 0.31
    drawing.place(cell, drawing.pcell("ntap1", w=text_um(right - left - 2.6), l="1u"), left + 1.3, bottom.tap)
    box("Metal1", left + 1.3, bottom.tap + 0.05, right - 1.3, bottom.tap + 0.95)
    box("NWell", left, well_low, right, well_high)

    # trunks on metal2 across the well, columns on metal3 down from the pins and the bottom edge
    bottom_edge, top_edge = -0.6, top_base + 0.6
    pins = collect(frames, ports)
    tracks = []
    y = bottom.middle + 0.25 + 0.21 + TRUNK / 2
    while y <= top_base - top.middle - 0.25 - 0.21 - TRUNK / 2:
        tracks.append(round(y, 3))
        y += TRACK
    vdd_y = bottom.tap + 0.5
    blocked = [(BOTTOM_PINS["vdd"] - 0.145, vdd_y - 0.25, BOTTOM_PINS["vdd"] + 0.145, vdd_y + 0.25)]
    columns = [("vdd", BOTTOM_PINS["vdd"], bottom_edge, vdd_y), ("vss", BOTTOM_PINS["vss"], bottom_edge, top_base - RAIL / 2)]
    trunks = []

    def clash(extra):
        for net, x, y0, y1 in extra:
            for other, ox, oy0, oy1 in columns:
                if other != net and abs(x - ox) < 0.5 and y0 < oy1 + 0.3 and oy0 < y1 + 0.3:
                    return True
        return False

    # edge pins: the phases at the core's columns, clk, run and mode above their gate inputs, so mode
    # enters 9 um from run and runs beside no clock trunk
    for net in ("clk", "run", "mode"):
        if net not in pins:
            raise SystemExit("no pin for %s" % net)
    top_x = {"clk": max(x for x, _ in pins["clk"]), "run": pins["run"][0][0], "mode": pins["mode"][0][0]}
    edges = {net: (x, bottom_edge) for net, x in BOTTOM_PINS.items() if net in pins}
    edges.update({net: (x, top_edge) for net, x in top_x.items()})
    direct = [net for net in top_x if len(pins[net]) == 1 and abs(pins[net][0][0] - top_x[net]) < 1e-6]

    # nets of one row take the tracks nearest to it, nets between the rows those in the middle
    routed = [net for net in pins if net not in direct and len(pins[net]) + (net in edges) > 1]
    middle = (tracks[0] + tracks[-1]) / 2

    def side(net):
        rows = {py > middle for _, py in pins[net]} | ({edges[net][1] > middle} if net in edges else set())
        return rows.pop() if len(rows) == 1 else None

    def reach(net):
        xs = [p[0] for p in pins[net]] + ([edges[net][0]] if net in edges else [])
        return max(xs) - min(xs)

    # the second mode's nets go last, so the first mode's nets keep the tracks they had without them
    second = {devices[name][pin] for name in devices for stage in SECOND_MODE if name[2:-1] == stage or name[2:] == stage
              for pin in ("drain", "gate", "source")}
    order = sorted(routed, key=lambda net: (net in second, side(net) is None, -reach(net)))
    for net in order:
        xs = [p[0] for p in pins[net]] + ([edges[net][0]] if net in edges else [])
        low, high = min(xs) - 0.3, max(xs) + 0.3
        preference = {False: tracks, True: tracks[::-1], None: sorted(tracks, key=lambda t: abs(t - middle))}[side(net)]
        for y in preference:
            if any(t == y and low < b + 0.5 and a < high + 0.5 for _, t, a, b in trunks):
                continue
            if any(x0 < high and low < x1 and y0 - 0.21 < y + TRUNK / 2 and y - TRUNK / 2 < y1 + 0.21 for x0, y0, x1, y1 in blocked):
                continue
            extra = [(net, x, min(py, y), max(py, y)) for x, py in pins[net]]
            if net in edges:
                x, edge_y = edges[net]
                extra.append((net, x, min(edge_y, y), max(edge_y, y)))
            if not clash(extra):
                break
        else:
            raise SystemExit("no track for " + net)
        trunks.append((net, y, low, high))
        columns += extra
    for net, pin in pins.items():
        if net in routed:
            continue
        if net not in direct:
            raise SystemExit("net %s has one pin and no way out" % net)
        x, y = pin[0]
        extra = [(net, x, y, top_edge)]
        if clash(extra):
            raise SystemExit("the column of %s clashes" % net)
        columns += extra

    for net, y, low, high in trunks:
        box("Metal2", low, y - TRUNK / 2, high, y + TRUNK / 2)
    for net, x, y0, y1 in columns:
        if y1 - y0 < 0.6:
            y0, y1 = (y0 + y1) / 2 - 0.3, (y0 + y1) / 2 + 0.3
        box("Metal3", x - COLUMN / 2, y0, x + COLUMN / 2, y1)
    # two columns of one net closer than a via pitch share the via on the trunk, joined on metal3
    for net, places in pins.items():
        for x, y in places:
            drawing.via(cell, x, y, "Metal1", "Metal3")
        for _, t, _, _ in [tr for tr in trunks if tr[0] == net]:
            placed = []
            for x in sorted(x for x, _ in places):
                near = [other for other in placed if abs(x - other) < 0.5]
                if near:
                    box("Metal3", min(near[0], x) - COLUMN / 2, t - COLUMN / 2, max(near[0], x) + COLUMN / 2, t + COLUMN / 2)
                    continue
                drawing.via(cell, x, t, "Metal2", "Metal3")
                placed.append(x)
    for net, (x, _) in edges.items():
        if net in routed and all(abs(x - px) > 1e-6 for px, _ in pins[net]):
            drawing.via(cell, x, [t for n, t, _, _ in trunks if n == net][0], "Metal2", "Metal3")
    drawing.via(cell, BOTTOM_PINS["vdd"], vdd_y, "Metal1", "Metal3")
    for y in (RAIL / 2, top_base - RAIL / 2):
        drawing.via(cell, BOTTOM_PINS["vss"], y, "Metal1", "Metal3")

    # ports
    for net, x in BOTTOM_PINS.items():
        drawing.label(cell, "Metal3", net, x, bottom_edge + 0.2)
    for net, x in top_x.items():
        drawing.label(cell, "Metal3", net, x, top_edge - 0.2)
    labelled = set(BOTTOM_PINS) | set(top_x)
    if set(ports) - labelled:
        raise SystemExit("ports without a label: %s" % sorted(set(ports) - labelled))

    size = cell.dbbox()
    print("bh_clkgen: %.2f um x %.2f um, %.1f um2" % (size.width(), size.height(), size.area()))
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    drawing.layout.write(sys.argv[1])


if __name__ == "__main__":
    main()
