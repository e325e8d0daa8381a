# Shared layout helpers

import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(kit, "python"))
sys.path.insert(0, os.path.join(kit, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "metal1.label": (8, 25), "via1": (19, 0),
    "metal2": (10, 0), "metal2.label": (10, 25), "via2": (29, 0),
    "metal3": (30, 0), "metal3.label": (30, 25), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}

# Contacts and vias in um
CONT = 0.16
VIA1 = 0.19
VIA2 = 0.19


class Device:
    """A placed PCell with its stripes and gate fingers in the cell's um."""

    def __init__(self, stripes, gates, bottom, top):
        self.stripes = stripes
        self.gates = gates
        self.bottom = bottom
        self.top = top

    def stripe_x(self, index):
        left, right = self.stripes[index]
        return (left + right) / 2


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    # Shapes

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer + ".label"]).insert(db.DText(text, db.DTrans(x, y)))

    # Kit PCells

    def pcell(self, name, params, x, y, mirror=False):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"no PCell {name} in SG13_dev")
        trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def mos(self, kind, x, y, w, l, ng, flip=False):
        """Place nmos or pmos with its active's lower left at (x, y); flip mirrors it about y."""
        params = {"w": f"{w}u", "l": f"{l}u", "ng": ng, "m": 1}
        cell, trans = self.pcell(kind, params, x, y, mirror=flip)
        metal = self._boxes(cell, "metal1", trans)
        poly = self._boxes(cell, "gatpoly", trans)
        active = self._boxes(cell, "activ", trans)
        stripes = sorted({(b.left, b.right) for b in metal})
        gates = sorted({(b.left, b.right) for b in poly})
        if len(stripes) != ng + 1 or len(gates) != ng:
            raise RuntimeError(f"{kind} w={w} ng={ng}: {len(stripes)} stripes, {len(gates)} gates")
        bottom = min(b.bottom for b in active)
        top = max(b.top for b in active)
        return Device(stripes, gates, bottom, top)

    def _boxes(self, cell, layer, trans):
        found = []
        iterator = cell.begin_shapes_rec(self.index[layer])
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                box = shape.dbox.transformed(iterator.dtrans())
                found.append(box.transformed(trans))
            iterator.next()
        return found

    # Gate strap

    def gate_strap(self, device, side, x_from=None, x_to=None):
        """Join every gate finger by a poly bar beyond the active on side 'top' or 'bottom',
        contact it and lay a Metal1 bar over it; returns the bar's centre y."""
        sign = 1 if side == "top" else -1
        edge = device.top if side == "top" else device.bottom
        centre = edge + sign * 0.36
        left = device.gates[0][0]
        right = device.gates[-1][1]
        for gate_left, gate_right in device.gates:
            self.box("gatpoly", gate_left, edge, gate_right, centre + sign * 0.15)
        bar_left = min(left, (left + right) / 2 - 0.15)
        bar_right = max(right, (left + right) / 2 + 0.15)
        self.box("gatpoly", bar_left, centre - 0.15, bar_right, centre + 0.15)

        # contacts along the bar at 0.34 pitch
        span = bar_right - bar_left - 2 * 0.07
        count = max(1, int((span - CONT) / 0.34 + 1e-6) + 1)
        start = (bar_left + bar_right) / 2 - (count - 1) * 0.34 / 2
        for index in range(count):
            cx = start + index * 0.34
            self.box("cont", cx - CONT / 2, centre - CONT / 2, cx + CONT / 2, centre + CONT / 2)
        metal_left = start - CONT / 2 - 0.05
        metal_right = start + (count - 1) * 0.34 + CONT / 2 + 0.05
        if x_from is not None:
            metal_left = min(metal_left, x_from)
        if x_to is not None:
            metal_right = max(metal_right, x_to)
        self.box("metal1", metal_left, centre - 0.13, metal_right, centre + 0.13)
        return centre

    def poly_contact(self, x, y):
        """Contact on a poly pad with a Metal1 pad of the least area."""
        self.box("gatpoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box("cont", x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
        self.box("metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    # Vias

    def via1(self, x, y, horizontal=True):
        half = VIA1 / 2
        self.box("via1", x - half, y - half, x + half, y + half)
        long, short = half + 0.05, half + 0.01
        if horizontal:
            self.box("metal1", x - short, y - long, x + short, y + long)
            self.box("metal2", x - long, y - short, x + long, y + short)
        else:
            self.box("metal1", x - long, y - short, x + long, y + short)
            self.box("metal2", x - short, y - long, x + short, y + long)

    def via2(self, x, y):
        half = VIA2 / 2
        self.box("via2", x - half, y - half, x + half, y + half)
        self.box("metal2", x - half - 0.05, y - half - 0.05, x + half + 0.05, y + half + 0.05)
        self.box("metal3", x - half - 0.05, y - half - 0.05, x + half + 0.05, y + half + 0.05)

    def stack(self, x, y, top, bottom=1):
        """Vias from Metal<bottom> to Metal<top> at one point, with pads of the least area."""
        for level in range(bottom, top):
            self.box(f"via{level}", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
        for level in range(bottom, top + 1):
            half = 0.155 if level == 1 else 0.19
            self.box(f"metal{level}", x - half, y - half, x + half, y + half)

    def stripe_via(self, device, index, y):
        """Via1 on a source or drain stripe, the stripe widened under it."""
        x = device.stripe_x(index)
        self.via1(x, y, horizontal=False)
        return x

    # Wires

    def wire(self, layer, points, width):
        path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
        self.top.shapes(self.index[layer]).insert(path.polygon())

    # Taps and wells

    def ptap(self, x, y, length, height=0.78):
        self.pcell("ptap1", {"w": f"{length}u", "l": f"{height}u"}, x, y)

    def ntap(self, x, y, length, height=1.0):
        self.pcell("ntap1", {"w": f"{length}u", "l": f"{height}u"}, x, y)

    # Output

    def write(self, path):
        directory = os.path.dirname(path)
        if directory:
            os.makedirs(directory, exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"{self.name}: {box.width():.2f} x {box.height():.2f} um written to {path}")
