import atexit
import os
import shutil
import sys
import tempfile

import klayout.db as db

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
# the kit's PCell library writes and deletes fixed file names in the temporary folder while
# it loads, so two runs at once collide there: this process gets a folder of its own
tempfile.tempdir = tempfile.mkdtemp(prefix="bh_kit_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
       "Metal5": (67, 2), "TopMetal1": (126, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25)}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


class Drawing:
    # one layout with the kit's PCells, drawn into by the cell scripts

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.cells = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None or cell.bbox().empty():
                raise SystemExit("PCell %s %s drew nothing" % (name, params))
            self.cells[key] = cell
        return self.cells[key]

    def box(self, cell, layer, x0, y0, x1, y1):
        cell.shapes(self.index[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def place(self, cell, child, x, y, trans=db.DTrans.R0):
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(trans, db.DVector(x, y))))

    def via(self, cell, x, y, bottom, top):
        self.place(cell, self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1), x, y)

        # the stack's landing pads alone are under the minimum metal area
        first = STACK.index(bottom) + 1 if bottom in STACK else 0
        for layer in STACK[first:STACK.index(top)]:
            self.box(cell, layer, x - 0.145, y - 0.25, x + 0.145, y + 0.25)

    def label(self, cell, layer, net, x, y):
        cell.shapes(self.layout.layer(*PIN[layer])).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
