import os
import re
import sys

import klayout.db as db

from drawing import Drawing

NETLIST = "build/cells/bh_follower.spice"

SOURCE_ROWS = 4
BUS_PITCH = 0.6
BUS = 0.3
TRUNK = 0.5
TRUNK_PITCH = 1.2
OUT_TRUNK = 1.0
ROW_PITCH = 8.0
SLOT = 0.6
TAP = 1.0
# a tap's nBuLay square must lie inside the nBuLay that the DRC deck derives 1 um inside a
# wide n-well, or their union can fail NBL.a
TAP_INSET = 1.3
WELL_GAP = 1.8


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
                "w": um(params["w"]), "l": um(params["l"]),
                "ng": int(params.get("ng", 1)), "m": int(params.get("m", 1)),
            }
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


def roles(devices):
    # MA on vdd, MB stacked under it onto the output, MF the follower with its bulk on its source
    source, cascode, follower = devices["MA"], devices["MB"], devices["MF"]
    mid, bias, vdd, well = source["nodes"]
    out, gate, inner, bulk = cascode["nodes"]
    vss, signal, follower_source, follower_bulk = follower["nodes"]
    if (gate, inner, bulk) != (bias, mid, vdd) or well != vdd:
        raise SystemExit("MA and MB are not a stack on one gate in one well on vdd")
    if follower_source != out or follower_bulk != out:
        raise SystemExit("MF's source and bulk are not on the output")
    if any(devices[name]["m"] != 1 for name in devices):
        raise SystemExit("m other than 1 is not drawn")
    if any(source[k] != cascode[k] for k in ("w", "l", "ng", "model")):
        raise SystemExit("MA and MB must be of one size to share their rows")
    if source["ng"] * 2 % (4 * SOURCE_ROWS):
        raise SystemExit("MA and MB fingers do not fill %d rows of whole vdd-mid-out-mid groups" % SOURCE_ROWS)
    nets = {"vdd": vdd, "vss": vss, "in": signal, "out": out, "vbp": bias, "mid": mid}
    return source, follower, nets


class Follower:

    def __init__(self):
        self.drawing = Drawing()
        self.layout = self.drawing.layout
        self.index = self.drawing.index
        self.cell = self.layout.create_cell("bh_follower")

    def box(self, layer, x0, y0, x1, y1):
        self.drawing.box(self.cell, layer, x0, y0, x1, y1)

    def via(self, x, y, bottom, top, columns=1):
        if columns == 1:
            self.drawing.via(self.cell, x, y, bottom, top)
        else:
            stack = self.drawing.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=1)
            self.drawing.place(self.cell, stack, x, y)

    def extent(self, cell, layer, x=0.0, y=0.0):
        return cell.dbbox_per_layer(self.index[layer]).moved(db.DVector(x, y))

    def tap(self, kind, x, y, width, height):
        cell = self.drawing.pcell(kind, w=text_um(width), l=text_um(height))
        self.drawing.place(self.cell, cell, x, y)
        return db.DBox(x, y, x + width, y + height)

    def row(self, x0, y0, size, stripes, gate, buses, reach, slot=None):
        # one PMOS row: gate bar below, every stripe up to its bus, buses stretched to reach[net]
        cell = self.drawing.pcell("pmos", w=text_um(size["w"]), l=text_um(size["l"]), ng=str(size["ng"]))
        self.drawing.place(self.cell, cell, x0, y0)
        active = self.extent(cell, "Activ", x0, y0)
        shapes = {layer: [s.dbbox().moved(db.DVector(x0, y0)) for s in cell.shapes(self.index[layer]).each()
                          if not s.is_text()] for layer in ("GatPoly", "Metal1")}
        fingers = sorted({(b.left, b.right) for b in shapes["GatPoly"]})
        columns = sorted({(b.left, b.right) for b in shapes["Metal1"] if b.height() >= active.height() - 1e-3})
        if len(fingers) != size["ng"] or len(columns) != len(stripes):
            raise SystemExit("pmos row: %d fingers and %d stripes, expected %d and %d" % (
                len(fingers), len(columns), size["ng"], len(stripes)))

        # gate bar, contacted at the slot left of the row
        slot = active.left - SLOT if slot is None else slot
        bar = (active.bottom - 0.7, active.bottom - 0.4)
        for left, right in fingers:
            self.box("GatPoly", left, bar[0], right, active.bottom)
        self.box("GatPoly", slot - 0.15, bar[0], fingers[-1][1], bar[1])

        # source and drain buses
        levels = {}
        for level, net in enumerate(buses):
            y = active.top + BUS_PITCH * (level + 1)
            xs = []
            for (left, right), name in zip(columns, stripes):
                if name == net:
                    x = (left + right) / 2
                    self.box("Metal1", left, active.top, right, y)
                    self.via(x, y, "Metal1", "Metal2")
                    xs.append(x)
            xs += reach.get(net, [])
            self.box("Metal2", min(xs) - 0.145, y - BUS / 2, max(xs) + 0.145, y + BUS / 2)
            levels[net] = y
        levels[gate] = (bar[0] + bar[1]) / 2
        return active, slot, levels, columns

    def trunk(self, x, y0, y1, width=TRUNK):
        self.box("Metal3", x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: bh_follower.py OUT.gds")
    ports, devices = read_netlist(NETLIST)
    source, follower, nets = roles(devices)
    if sorted(ports) != sorted(nets[k] for k in ("vdd", "vss", "in", "out", "vbp")):
        raise SystemExit("ports %s are not the nets drawn" % ports)
    for name, device in devices.items():
        finger = device["w"] / device["ng"]
        if finger < 0.3 or abs(finger / 0.005 - round(finger / 0.005)) > 1e-6:
            raise SystemExit("%s: finger width %.4f um cannot be drawn" % (name, finger))
    cell = Follower()
    vdd, vss, out, mid, vbp, signal = (nets[k] for k in ("vdd", "vss", "out", "mid", "vbp", "in"))

    # trunks on the left, in the order they reach down
    trunk_x = {net: 0.6 + TRUNK_PITCH * k for k, net in enumerate((vss, vdd, mid, vbp))}

    # follower row at the bottom, in its own well with a tap at each end
    stripes = [out if k % 2 == 0 else vss for k in range(follower["ng"] + 1)]
    y0 = 1.0
    probe = cell.drawing.pcell("pmos", w=text_um(follower["w"]), l=text_um(follower["l"]), ng=str(follower["ng"]))
    length = probe.dbbox_per_layer(cell.index["Activ"]).width()
    left_tap = cell.tap("ntap1", TAP_INSET, y0 + 0.5, TAP, 4.0)
    x0 = left_tap.right + SLOT
    right_tap_x = x0 + length + SLOT
    out_x = right_tap_x + TAP + TAP_INSET + 0.2
    active, slot, follower_levels, columns = cell.row(
        x0, y0, follower, stripes, signal, [out, vss],
        {out: [left_tap.center().x, out_x], vss: [trunk_x[vss]]}, slot=0.7)
    right_tap = cell.tap("ntap1", right_tap_x, y0 + 0.5, TAP, 4.0)
    for tap in (left_tap, right_tap):
        cell.box("Metal1", tap.left + 0.08, tap.top - 0.5, tap.right - 0.08, follower_levels[out])
        cell.via(tap.center().x, follower_levels[out], "Metal1", "Metal2")
    follower_well = db.DBox(0.0, y0 - 1.0, right_tap.right + TAP_INSET,
                            max(active.top + 0.31, left_tap.top + TAP_INSET))
    cell.box("NWell", follower_well.left, follower_well.bottom, follower_well.right, follower_well.top)

    # input on Metal3 from the gate bar's slot to the left edge
    cell.via(slot, follower_levels[signal], "GatPoly", "Metal3")
    cell.box("Metal3", 0.0, follower_levels[signal] - 0.25, slot + 0.145, follower_levels[signal] + 0.25)
    cell.drawing.label(cell.cell, "Metal3", signal, 0.2, follower_levels[signal])

    # substrate ties between the wells, joined to the follower's drain stripes
    tie_y = follower_well.top + 1.0
    tie = cell.tap("ptap1", trunk_x[vss] - 0.3, tie_y, right_tap.right - trunk_x[vss] + 0.3, 0.5)
    cell.box("Metal1", tie.left + 0.08, tie_y + 0.12, tie.right - 0.08, tie_y + 0.38)
    for (left, right), name in zip(columns, stripes):
        if name == vss:
            cell.box("Metal1", left, follower_levels[vss], right, tie_y + 0.2)
    cell.via(trunk_x[vss], tie_y + 0.25, "Metal1", "Metal3")

    # current-source rows: vdd, mid, out, mid stripes, so each row holds MA and MB fingers alike
    per_row = source["ng"] * 2 // SOURCE_ROWS
    row_size = {"w": source["w"] / source["ng"] * per_row, "l": source["l"], "ng": per_row}
    stripes = [(vdd, mid, out, mid)[k % 4] for k in range(per_row + 1)]
    probe = cell.drawing.pcell("pmos", w=text_um(row_size["w"]), l=text_um(row_size["l"]), ng=str(per_row))
    length = probe.dbbox_per_layer(cell.index["Activ"]).width()
    well_bottom = max(follower_well.top + WELL_GAP, tie.top + 0.24)
    first_y = max(well_bottom + 0.31, tie.top + 1.05)
    source_tap_x = trunk_x[vbp] + 1.0
    x0 = source_tap_x + TAP + SLOT + 0.8
    right_tap_x = x0 + length + SLOT
    rows = []
    for k in range(SOURCE_ROWS):
        y = first_y + ROW_PITCH * k
        rows.append(cell.row(x0, y, row_size, stripes, vbp, [out, vdd, mid],
                             {vdd: [trunk_x[vdd], right_tap_x + TAP / 2], mid: [trunk_x[mid]], out: [out_x]}))
    top_active = rows[-1][0].top
    well = db.DBox(source_tap_x - TAP_INSET, well_bottom, right_tap_x + TAP + TAP_INSET, top_active + 0.31)
    cell.box("NWell", well.left, well.bottom, well.right, well.top)
    tap_bottom, tap_top = well.bottom + TAP_INSET, well.top - TAP_INSET
    for x in (source_tap_x, right_tap_x):
        cell.tap("ntap1", x, tap_bottom, TAP, tap_top - tap_bottom)
        for active, slot, levels, _ in rows:
            if tap_bottom + 0.3 < levels[vdd] < tap_top - 0.3:
                cell.via(x + TAP / 2, levels[vdd], "Metal1", "Metal2")

    # gate contacts to the vbp trunk
    for active, slot, levels, _ in rows:
        cell.via(slot, levels[vbp], "GatPoly", "Metal2")
        cell.box("Metal2", trunk_x[vbp] - 0.145, levels[vbp] - 0.15, slot + 0.145, levels[vbp] + 0.15)

    # trunks: vss, vdd and vbp to the top edge, mid between its buses, out down the right side
    top_edge = max(rows[-1][2].values()) + 1.0
    ends = {
        vss: (follower_levels[vss], top_edge),
        vdd: (rows[0][2][vdd], top_edge),
        mid: (rows[0][2][mid], rows[-1][2][mid]),
        vbp: (rows[0][2][vbp], top_edge),
    }
    for net, (low, high) in ends.items():
        cell.trunk(trunk_x[net], low - 0.3, high + (0.0 if high == top_edge else 0.3))
    cell.via(trunk_x[vss], follower_levels[vss], "Metal2", "Metal3")
    for active, slot, levels, _ in rows:
        for net in (vdd, mid, vbp):
            cell.via(trunk_x[net], levels[net], "Metal2", "Metal3")
        cell.via(out_x, levels[out], "Metal2", "Metal3", columns=2)
    cell.via(out_x, follower_levels[out], "Metal2", "Metal3", columns=2)
    cell.trunk(out_x, follower_levels[out] - 0.4, rows[-1][2][out] + 0.4, OUT_TRUNK)

    # ports
    for net in (vss, vdd, vbp):
        cell.drawing.label(cell.cell, "Metal3", net, trunk_x[net], top_edge - 0.2)
    cell.drawing.label(cell.cell, "Metal3", out, out_x, follower_levels[out])

    bbox = cell.cell.dbbox()
    print("bh_follower: %.2f um x %.2f um, %.0f um2" % (bbox.width(), bbox.height(), bbox.area()))
    for name, box in (("follower n-well (out)", follower_well), ("current-source n-well (vdd)", well)):
        print("%s: %.2f um x %.2f um, area %.2f um2, perimeter %.2f um" % (
            name, box.width(), box.height(), box.area(), box.perimeter()))
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    cell.layout.write(sys.argv[1])


if __name__ == "__main__":
    main()
