import os
import sys

import klayout.db as db

from drawing import LAYERS, Drawing

LEAVES = {name: "build/layout/%s.gds" % name for name in ("bh_core", "bh_follower", "bh_bias", "bh_clkgen")}
SEQUENCER = os.environ.get("SEQ_GDS", "build/flow/seq/results/ihp-sg13g2/bh_seq/base/6_final.gds")

LAYERS = dict(LAYERS, TopMetal2=(134, 0))
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
NUMBERS = {spec[0]: name for name, spec in LAYERS.items() if name in METALS}

FOLLOWER_GAP = 3.0
EDGE = 1.0
FOLLOWER_DROP = 4.0
SIGNAL = 0.3
RISER = 0.5
# vbp leaves bh_bias between two vdd columns at this pitch, and the route keeps them
VBP = 0.26
VBP_PITCH = 0.7
RAIL = 4.0
RAIL_SPACE = 2.0
DROP = 2.0
TAP = 0.6
RING_GAP = 1.5
ESCAPE = 3.0
TRACK_PITCH = 1.0
SEQ_MARGIN = 5.0
CELL_GAP = 6.0


def labels(layout, cell):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25 or info.layer not in NUMBERS:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.dtext
            found.setdefault(text.string, (NUMBERS[info.layer], text.x, text.y))
    return found


class Macro:

    def __init__(self):
        self.drawing = Drawing()
        self.layout = self.drawing.layout
        for name, spec in LAYERS.items():
            self.drawing.index.setdefault(name, self.layout.layer(*spec))
        self.top = self.layout.create_cell("bursthold")
        self.lengths = {}
        self.pins = []

    def load(self, name, path):
        # copied with its hierarchy, so the top cell places the leaf as one instance
        if not os.path.isfile(path):
            raise SystemExit("no layout at %s" % path)
        source = db.Layout()
        source.read(path)
        if not source.has_cell(name):
            raise SystemExit("%s holds no cell %s" % (path, name))
        cell = self.layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        return cell, labels(source, source.cell(name)), source.cell(name).dbbox()

    def place(self, cell, x, y, mirror=False):
        trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans

    def box(self, layer, x0, y0, x1, y1, net=None):
        self.drawing.box(self.top, layer, x0, y0, x1, y1)
        if net:
            self.lengths[net] = self.lengths.get(net, 0.0) + max(abs(x1 - x0), abs(y1 - y0))

    def hline(self, layer, x0, x1, y, width, net=None):
        self.box(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2, net)

    def vline(self, layer, x, y0, y1, width, net=None):
        self.box(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2, net)

    def stack(self, x, y, bottom, top):
        if bottom == top:
            return
        low, high = sorted((bottom, top), key=METALS.index)
        via = self.drawing.pcell("via_stack", b_layer=low, t_layer=high, vn_columns=1, vn_rows=1)
        self.drawing.place(self.top, via, x, y)

        # the stack's own pads on Metal1 to Metal4 are under the minimum area
        for layer in METALS[METALS.index(low) + 1:METALS.index(high)]:
            if layer in ("Metal1", "Metal2", "Metal3", "Metal4"):
                self.box(layer, x - 0.145, y - 0.25, x + 0.145, y + 0.25)

    def tap(self, x0, y0, x1, y1):
        cell = self.drawing.pcell("ptap1", w="%.3fu" % (x1 - x0), l="%.3fu" % (y1 - y0))
        self.drawing.place(self.top, cell, x0, y0)

    def pin(self, net, layer, x0, y0, x1, y1, use="SIGNAL", direction="INPUT"):
        # the stub's end at the edge, labelled, and kept for the LEF
        self.pins.append((net, layer, db.DBox(x0, y0, x1, y1), use, direction))
        spec = LAYERS[layer]
        centre = db.DBox(x0, y0, x1, y1).center()
        self.top.shapes(self.layout.layer(spec[0], 2)).insert(db.DBox(x0, y0, x1, y1))
        self.top.shapes(self.layout.layer(spec[0], 25)).insert(db.DText(net, db.DTrans(db.DVector(centre.x, centre.y))))


def moved(trans, point):
    moved_point = trans * db.DPoint(point[1], point[2])
    return point[0], moved_point.x, moved_point.y


def side(point, box):
    _, x, y = point
    distances = {"left": x - box.left, "right": box.right - x, "bottom": y - box.bottom, "top": box.top - y}
    return min(distances, key=distances.get)


def strap(layout, cell, net):
    # the lowest of the block's labelled supply straps on its highest labelled metal
    texts = [(layer, x, y) for layer, x, y in all_labels(layout, cell, net)]
    if not texts:
        raise SystemExit("the sequencer's GDS labels no %s" % net)
    layer = max((text[0] for text in texts), key=METALS.index)
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    pieces = []
    for polygon in region.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        if any(name == layer and box.contains(db.DPoint(x, y)) for name, x, y in texts):
            pieces.append(box)
    if not pieces:
        raise SystemExit("no %s shape under the sequencer's %s label" % (layer, net))
    return layer, min(pieces, key=lambda box: box.bottom)


def all_labels(layout, cell, net):
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 25 and info.layer in NUMBERS:
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                if shape.dtext.string == net:
                    yield NUMBERS[info.layer], shape.dtext.x, shape.dtext.y


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: bursthold.py OUT.gds")
    macro = Macro()
    core, core_pins, core_box = macro.load("bh_core", LEAVES["bh_core"])
    follower, follower_pins, follower_box = macro.load("bh_follower", LEAVES["bh_follower"])
    bias, bias_pins, bias_box = macro.load("bh_bias", LEAVES["bh_bias"])
    clkgen, clkgen_pins, clkgen_box = macro.load("bh_clkgen", LEAVES["bh_clkgen"])
    seq, seq_pins, seq_box = macro.load("bh_seq", SEQUENCER)
    seq_source = db.Layout()
    seq_source.read(SEQUENCER)

    # core at the origin, its centre line the macro's
    if abs(core_box.center().x) > 1e-3:
        raise SystemExit("bh_core is not centred on x = 0")
    macro.place(core, 0.0, 0.0)
    core_top = core_box.top
    half = core_box.right + FOLLOWER_GAP + follower_box.width() + EDGE
    bottom = core_box.bottom - EDGE

    # followers beside the hold capacitors, the one on hp mirrored
    plate_p = hold_plate(macro, core, "hp", core_pins)
    follower_y = core_top - follower_box.height() - FOLLOWER_DROP
    inner = core_box.right + FOLLOWER_GAP
    followers = {}
    for net, output, sign in (("hp", "out_p", -1), ("hn", "out_n", 1)):
        trans = macro.place(follower, sign * inner, follower_y, mirror=sign < 0)
        followers[net] = {name: moved(trans, point) for name, point in follower_pins.items()}
        followers[net]["output"] = output
        followers[net]["sign"] = sign

    # hold nodes: a TopMetal1 tab off the plate's outer edge, down to the follower's input
    for net, pins in followers.items():
        sign = pins["sign"]
        _, x_in, y_in = pins["in"]
        if not plate_p.bottom + 1.0 < y_in < plate_p.top - 1.0:
            raise SystemExit("the follower's input at y = %.2f misses the hold capacitor's edge" % y_in)
        edge = -plate_p.left
        x_via = sign * (core_box.right + 1.0)
        macro.box("TopMetal1", sign * (edge - 0.5), y_in - 0.82, x_via + sign * 0.63, y_in + 0.82, net)
        macro.stack(x_via, y_in, "Metal3", "TopMetal1")
        macro.box("Metal3", x_via, y_in - 0.25, x_in, y_in + 0.25, net)

    # outputs straight out to the side edges
    for net, pins in followers.items():
        sign = pins["sign"]
        _, x_out, y_out = pins["out"]
        macro.box("Metal3", x_out, y_out - 0.5, sign * half, y_out + 0.5, pins["output"])
        macro.pin(pins["output"], "Metal3", sign * half - sign * 1.0, y_out - 0.5, sign * half, y_out + 0.5,
                  direction="OUTPUT")

    # inputs straight down to the bottom edge
    for net in ("in_p", "in_n"):
        layer, x, y = core_pins[net]
        macro.box(layer, x - 0.145, bottom, x + 0.145, core_box.bottom + 0.3, net)
        macro.pin(net, layer, x - 0.145, bottom, x + 0.145, bottom + 1.0)

    # band above the core: vbp with its vdd guards, then the vdd and vss rails on TopMetal2
    branch_y = core_top + 1.2
    trunk_y = branch_y + 2 * VBP_PITCH
    vdd_rail = (trunk_y + VBP_PITCH + 2.0, trunk_y + VBP_PITCH + 2.0 + RAIL)
    vss_rail = (vdd_rail[1] + RAIL_SPACE, vdd_rail[1] + RAIL_SPACE + RAIL)
    row = vss_rail[1] + 2.0
    rail_y = {"vdd": sum(vdd_rail) / 2, "vss": sum(vss_rail) / 2}
    for net, (low, high) in (("vdd", vdd_rail), ("vss", vss_rail)):
        macro.box("TopMetal2", -half, low, half, high)
        macro.pin(net, "TopMetal2", -half, low, half, high, use={"vdd": "POWER", "vss": "GROUND"}[net],
                  direction="INOUT")

    # clock generator right above the core's phase entry, the seven columns carried straight up
    clkgen_y = row - clkgen_box.bottom
    macro.place(clkgen, 0.0, clkgen_y)
    for net in ("vdd", "vss", "ph1", "ph1_b", "ph2", "ph2_b", "ph1e"):
        layer, x, y = core_pins[net]
        _, x_top, _ = clkgen_pins[net]
        if layer != "Metal3" or abs(x - x_top) > 1e-3:
            raise SystemExit("%s: bh_core and bh_clkgen columns do not line up" % net)
        macro.box("Metal3", x - 0.13, core_top - 0.3, x + 0.13, row + 0.3, net if net.startswith("ph") else None)
    for net in ("vdd", "vss"):
        _, x, _ = core_pins[net]
        macro.stack(x, rail_y[net], "Metal3", "TopMetal2")

    # followers' supplies and vbp up into the band
    for net, pins in followers.items():
        for supply in ("vdd", "vss"):
            _, x, y = pins[supply]
            macro.vline("Metal3", x, y, rail_y[supply], RISER)
            macro.stack(x, rail_y[supply], "Metal3", "TopMetal2")
        _, x, y = pins["vbp"]
        macro.vline("Metal3", x, y, branch_y, RISER, "vbp")
        macro.stack(x, branch_y, "Metal3", "Metal5")

    # reference top right, beside the clock generator
    bias_x = clkgen_box.right + CELL_GAP - bias_box.left
    bias_y = row - bias_box.bottom
    bias_trans = macro.place(bias, bias_x, bias_y)
    bias_at = {name: moved(bias_trans, point) for name, point in bias_pins.items()}

    # vbp: down from the reference, over to the centre line, then out to both followers alike
    _, vbp_x, _ = bias_at["vbp"]
    reach = abs(followers["hn"]["vbp"][1])
    vbp = db.Region()
    for x0, y0, x1, y1 in ((-reach, branch_y, reach, branch_y), (0.0, branch_y, 0.0, trunk_y),
                           (0.0, trunk_y, vbp_x, trunk_y), (vbp_x, trunk_y, vbp_x, row + 0.3)):
        vbp.insert(db.DBox(min(x0, x1) - VBP / 2, min(y0, y1) - VBP / 2,
                           max(x0, x1) + VBP / 2, max(y0, y1) + VBP / 2).to_itype(macro.layout.dbu))
    vbp.merge()
    macro.lengths["vbp"] = macro.lengths.get("vbp", 0.0) + 2 * reach + (trunk_y - branch_y) + abs(vbp_x) + (row - trunk_y)
    space = int(round((VBP_PITCH - VBP) * 1000))
    guard = vbp.sized(space + int(VBP * 1000)) - vbp.sized(space)
    guard &= db.Region(db.DBox(-half, bottom, half, row).to_itype(macro.layout.dbu))
    layer = macro.layout.layer(*LAYERS["Metal5"])
    macro.top.shapes(layer).insert(vbp)
    macro.top.shapes(layer).insert(guard)

    # the guards reach vdd through the reference's columns, and the rail from above
    guard_x = vbp_x + VBP_PITCH + 0.18
    macro.stack(guard_x, rail_y["vdd"], "Metal5", "TopMetal2")

    # reference's vss from its left end to the vss rail
    layer, x, y = bias_at["vss"]
    drop_x = clkgen_box.right + CELL_GAP / 2
    macro.box(layer, drop_x, y - 0.15, x + 0.1, y + 0.15)
    macro.stack(drop_x, y, layer, "TopMetal2")
    macro.box("TopMetal2", drop_x - DROP / 2, vss_rail[0] + 0.5, drop_x + DROP / 2, y + 1.0)

    # sequencer in the top left corner, ringed by substrate ties
    seq_x = -half + SEQ_MARGIN - seq_box.left
    seq_y = row + 0.4 + TAP + RING_GAP - seq_box.bottom
    seq_trans = macro.place(seq, seq_x, seq_y)
    block = seq_trans * seq_box
    ring = block.enlarged(RING_GAP, RING_GAP)
    macro.tap(ring.left - TAP, ring.bottom - TAP, ring.left, ring.top + TAP)
    macro.tap(ring.right, ring.bottom - TAP, ring.right + TAP, ring.top + TAP)
    macro.tap(ring.left + 0.4, ring.bottom - TAP, ring.right - 0.4, ring.bottom)
    macro.tap(ring.left + 0.4, ring.top, ring.right - 0.4, ring.top + TAP)

    # sequencer's supplies: TopMetal1 drops from its lowest straps to the rails
    drops = {}
    for k, (net, label) in enumerate((("vss", "VSS"), ("vdd", "VDD"))):
        layer, piece = strap(seq_source, seq_source.cell("bh_seq"), label)
        piece = seq_trans * piece
        x = piece.left + DROP / 2 + 0.5 + k * (DROP + 2.0)
        y = piece.center().y
        macro.stack(x, y, layer, "TopMetal1")
        macro.box("TopMetal1", x - DROP / 2, rail_y[net] - 1.0, x + DROP / 2, y + 0.8)
        macro.stack(x, rail_y[net], "TopMetal1", "TopMetal2")
        drops[net] = x
    macro.stack(drops["vss"], ring.bottom - TAP / 2, "Metal1", "TopMetal1")

    # sequencer's pins: escapes past the ring, then risers on Metal3
    seq_at = {name: moved(seq_trans, point) for name, point in seq_pins.items() if name in
              ("clk", "en", "bottom_plate", "bias_on", "run", "ready", "mode")}
    risers = {}
    by_side = {}
    for name, point in seq_at.items():
        by_side.setdefault(side(point, block), []).append(name)
    for where, names in by_side.items():
        if where == "bottom":
            raise SystemExit("sequencer pins on its bottom edge (%s) are not routed" % " ".join(names))
        names.sort(key=lambda name: seq_at[name][2 if where != "top" else 1], reverse=(where != "top"))
        for k, name in enumerate(names):
            layer, x, y = seq_at[name]
            if where == "top":
                end = block.top + ESCAPE
                macro.vline(layer, x, y, end, 0.2, name)
                macro.stack(x, end, layer, "Metal3")
                risers[name] = (x, end)
            else:
                sign = -1 if where == "left" else 1
                edge = block.left if where == "left" else block.right
                x_riser = edge + sign * (ESCAPE + k * TRACK_PITCH)
                macro.hline(layer, x, x_riser, y, 0.2, name)
                macro.stack(x_riser, y, layer, "Metal3")
                risers[name] = (x_riser, y)

    # channel above the row: clk, bias_on, run and mode on Metal4 tracks
    row_top = max(ring.top + TAP, clkgen_y + clkgen_box.top, bias_y + bias_box.top, block.top + ESCAPE)
    routed = ("clk", "bias_on", "run", "mode")
    track = {name: row_top + 1.0 + k * TRACK_PITCH for k, name in enumerate(routed)}
    top = track[routed[-1]] + 1.5
    targets = {
        "clk": clkgen_pins["clk"][1:], "run": clkgen_pins["run"][1:], "mode": clkgen_pins["mode"][1:],
        "bias_on": bias_at["en"][1:],
    }
    for name in ("clk", "run", "mode"):
        targets[name] = (targets[name][0], targets[name][1] + clkgen_y)
    for name in routed:
        x, y = risers[name]
        x_end, y_end = targets[name]

        # a pin that faces its target from above it runs straight across
        if y > y_end + 1.0 and seq_at[name][1] < x < x_end and name != "clk":
            macro.stack(x, y, "Metal3", "Metal4")
            macro.hline("Metal4", x, x_end, y, SIGNAL, name)
            macro.stack(x_end, y, "Metal3", "Metal4")
            macro.vline("Metal3", x_end, y_end, y, SIGNAL, name)
            continue
        macro.vline("Metal3", x, y, track[name], SIGNAL, name)
        macro.stack(x, track[name], "Metal3", "Metal4")
        macro.hline("Metal4", x, x_end, track[name], SIGNAL, name)
        macro.stack(x_end, track[name], "Metal3", "Metal4")
        macro.vline("Metal3", x_end, y_end, track[name] if name != "clk" else top - SIGNAL / 2, SIGNAL, name)
    for name in ("en", "bottom_plate", "ready"):
        x, y = risers[name]
        macro.vline("Metal3", x, y, top - SIGNAL / 2, SIGNAL, name)
    for name in ("clk", "en", "bottom_plate", "ready"):
        x = targets["clk"][0] if name == "clk" else risers[name][0]
        macro.pin(name, "Metal3", x - SIGNAL / 2, top - 1.0, x + SIGNAL / 2, top,
                  direction="OUTPUT" if name == "ready" else "INPUT")

    # lower left corner at the origin
    outline = db.DBox(-half, bottom, half, top)
    shift = db.DTrans(db.DVector(-outline.left, -outline.bottom))
    macro.top.transform(shift)
    macro.pins = [(net, layer, shift * box, use, direction) for net, layer, box, use, direction in macro.pins]
    outline = shift * outline

    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    macro.layout.write(sys.argv[1])
    write_lef(os.path.splitext(sys.argv[1])[0] + ".lef", macro, outline)

    print("bursthold: %.2f um x %.2f um, %.0f um2" % (outline.width(), outline.height(), outline.area()))
    for name, cell_box, trans in (("bh_core", core_box, db.DTrans()), ("bh_bias", bias_box, bias_trans),
                                  ("bh_seq", seq_box, seq_trans)):
        print("%s at %s" % (name, shift * trans * cell_box))
    print("bh_clkgen at %s" % (shift * db.DTrans(db.DVector(0.0, clkgen_y)) * clkgen_box))
    for net, pins in followers.items():
        trans = db.DTrans(db.DTrans.M90 if pins["sign"] < 0 else db.DTrans.R0,
                          db.DVector(pins["sign"] * inner, follower_y))
        print("bh_follower on %s at %s" % (net, shift * trans * follower_box))
    for net in ("ph1", "ph1_b", "ph2", "ph2_b", "ph1e", "hp", "hn", "vbp", "run", "mode", "bias_on", "out_p", "out_n"):
        print("route %s: %.1f um" % (net, macro.lengths.get(net, 0.0)))


def hold_plate(macro, core, net, pins):
    layer, x, y = pins[net]
    region = db.Region(core.begin_shapes_rec(macro.layout.layer(*LAYERS[layer]))).merged()
    for polygon in region.each():
        box = polygon.bbox().to_dtype(macro.layout.dbu)
        if box.contains(db.DPoint(x, y)):
            return box
    raise SystemExit("no %s plate under the %s label" % (layer, net))


def write_lef(path, macro, outline):
    dbu = macro.layout.dbu
    lines = ["VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
             "MACRO bursthold", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN bursthold 0 0 ;",
             "  SIZE %.3f BY %.3f ;" % (outline.width(), outline.height())]
    for net, layer, box, use, direction in macro.pins:
        lines += ["  PIN %s" % net, "    DIRECTION %s ;" % direction, "    USE %s ;" % use, "    PORT",
                  "      LAYER %s ;" % layer,
                  "        RECT %.3f %.3f %.3f %.3f ;" % (box.left, box.bottom, box.right, box.top),
                  "    END", "  END %s" % net]

    # every metal is obstructed but for a window around each pin
    lines.append("  OBS")
    whole = db.Region(outline.to_itype(dbu))
    for layer in METALS:
        drawn = db.Region(macro.top.begin_shapes_rec(macro.layout.layer(*LAYERS[layer]))).merged()
        if drawn.is_empty():
            continue
        windows = db.Region()
        for net, pin_layer, box, use, direction in macro.pins:
            if pin_layer == layer:
                windows.insert(box.enlarged(0.6, 0.6).to_itype(dbu))
        cover = whole - windows if layer != "TopMetal2" else drawn - windows
        lines.append("    LAYER %s ;" % layer)
        for piece in cover.decompose_trapezoids_to_region().each():
            box = piece.bbox().to_dtype(dbu)
            lines.append("      RECT %.3f %.3f %.3f %.3f ;" % (box.left, box.bottom, box.right, box.top))
    lines += ["  END", "END bursthold", "", "END LIBRARY", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


if __name__ == "__main__":
    main()
