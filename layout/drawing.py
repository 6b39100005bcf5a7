import atexit
import os
import shutil
import sys
import tempfile

# The kit's PCell library writes its preprocessed modules under fixed names in the
# temporary directory and deletes them, so two layout runs at once, as the planted faults
# run side by side, break each other. Each run takes a directory of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="spelna_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

# LAYERS
LAYER = dict(Activ=(1, 0), GatPoly=(5, 0), Cont=(6, 0), M1=(8, 0), M2=(10, 0), V1=(19, 0), V2=(29, 0),
             M3=(30, 0), NWell=(31, 0), V3=(49, 0), M4=(50, 0), V4=(66, 0), M5=(67, 0), TV1=(125, 0),
             TM1=(126, 0), TV2=(133, 0), TM2=(134, 0))
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
VIAS = ["V1", "V2", "V3", "V4", "TV1", "TV2"]

# Cut size, space, space inside an array of more than three rows and columns, and the
# enclosure by the metal below and above.
CUT_RULES = {
    "V1": (0.19, 0.22, 0.29, 0.05, 0.05),
    "V2": (0.19, 0.22, 0.29, 0.05, 0.05),
    "V3": (0.19, 0.22, 0.29, 0.05, 0.05),
    "V4": (0.19, 0.22, 0.29, 0.05, 0.05),
    "TV1": (0.42, 0.42, 0.42, 0.1, 0.42),
    "TV2": (0.9, 1.06, 1.06, 0.5, 0.5),
}


def grid(value):
    return int(round(value / 0.005)) * 5


def on_grid(length):
    """A length on the 5 nm drawing grid, which a PCell keeps in every shape."""
    return f"{round(length / 0.005) * 0.005:.3f}u"


class Drawing:
    """One top cell, drawn net by net. Shapes are kept as regions by net and layer and become
    shapes of the cell only in write(), so the script may still read and change them."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.drawn = {}     # (net, layer): Region
        self.pins = []      # (net, layer, x, y)

    # SHAPES
    def box(self, net, layer, x1, y1, x2, y2):
        shape = pya.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
        self.drawn.setdefault((net, layer), pya.Region()).insert(shape)

    def pad(self, net, layer, x, y, width, height=None):
        height = width if height is None else height
        self.box(net, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def line(self, net, layer, x1, y1, x2, y2, width):
        if x1 == x2:
            self.box(net, layer, x1 - width / 2, y1, x2 + width / 2, y2)
        else:
            self.box(net, layer, x1, y1 - width / 2, x2, y2 + width / 2)

    def pin(self, net, layer, x, y):
        self.pins.append((net, layer, x, y))

    # VIAS AND METAL
    def cuts(self, net, via, x1, y1, x2, y2, wires=(), width=None, enclosure=None):
        """Fill a region with cuts of one via level and land them on both metals; the count goes to each wire."""
        size, space, array_space, below, above = CUT_RULES[via]
        if enclosure is not None:
            below, above = enclosure
        inset = max(below, above)
        span_x, span_y = x2 - x1 - 2 * inset, y2 - y1 - 2 * inset

        def fit(span, gap):
            return int((span + gap) / (size + gap) + 1e-6)

        columns, rows = fit(span_x, space), fit(span_y, space)
        pitch_x = pitch_y = size + space
        if rows > 3 and columns > 3:
            # The wider space of a large array is needed in one direction only.
            if fit(span_x, array_space) * rows >= columns * fit(span_y, array_space):
                columns, pitch_x = fit(span_x, array_space), size + array_space
            else:
                rows, pitch_y = fit(span_y, array_space), size + array_space
        if rows < 1 or columns < 1:
            raise ValueError(f"no room for {via} on {net} in {x2 - x1:.2f} x {y2 - y1:.2f} um")
        used_x = columns * size + (columns - 1) * (pitch_x - size)
        used_y = rows * size + (rows - 1) * (pitch_y - size)
        start_x, start_y = grid((x1 + x2 - used_x) / 2) / 1000, grid((y1 + y2 - used_y) / 2) / 1000
        for row in range(rows):
            for column in range(columns):
                vx, vy = start_x + column * pitch_x, start_y + row * pitch_y
                self.box(net, via, vx, vy, vx + size, vy + size)
        # A tight enclosure applies across a row of cuts, and the endcap of 0.05 um along it.
        level = VIAS.index(via)
        for metal, margin in ((METALS[level], below), (METALS[level + 1], above)):
            along = max(margin, 0.05)
            margin_x, margin_y = (along, margin) if used_x >= used_y else (margin, along)
            self.box(net, metal, start_x - margin_x, start_y - margin_y,
                     start_x + used_x + margin_x, start_y + used_y + margin_y)
        count = rows * columns
        for wire in wires:
            wire.cuts(via, count, width if width is not None else min(x2 - x1, y2 - y1))
        return count

    def tower(self, net, x1, y1, x2, y2, low, high, wires=()):
        """Metal on every level from low to high over one footprint, with a full via array between each pair."""
        for level in range(METALS.index(low), METALS.index(high)):
            self.box(net, METALS[level], x1, y1, x2, y2)
            self.cuts(net, VIAS[level], x1, y1, x2, y2, wires)
        self.box(net, high, x1, y1, x2, y2)

    def run(self, net, layer, x1, y1, x2, y2, wires=(), length=None):
        """A straight run of metal; its length is the longer side unless given."""
        self.box(net, layer, x1, y1, x2, y2)
        width = min(abs(x2 - x1), abs(y2 - y1))
        along = max(abs(x2 - x1), abs(y2 - y1)) if length is None else length
        for wire in wires:
            wire.metal(layer, along, width)

    def stack(self, net, x, y, low, high, count=1, rows=None):
        """Vias from metal low up to metal high, count by count on each level (or count in a row
        along a track with rows = 1), with a landing pad on each level."""
        rows = count if rows is None else rows
        for level in range(METALS.index(low), METALS.index(high)):
            via = VIAS[level]
            size, gap, margin = (0.42, 0.42, 0.1) if via == "TV1" else (0.19, 0.22, 0.05)
            span_x = count * size + (count - 1) * gap
            span_y = rows * size + (rows - 1) * gap
            for row in range(rows):
                for column in range(count):
                    vx, vy = x - span_x / 2 + column * (size + gap), y - span_y / 2 + row * (size + gap)
                    self.box(net, via, vx, vy, vx + size, vy + size)
            self.pad(net, METALS[level], x, y, max(span_x + 2 * margin, 0.39), max(span_y + 2 * margin, 0.39))
            upper = max(span_x + 0.84, 2.0) if via == "TV1" else max(span_x + 2 * margin, 0.39)
            self.pad(net, METALS[level + 1], x, y, upper,
                     max(span_y + 0.84, 2.0) if via == "TV1" else max(span_y + 2 * margin, 0.39))

    # DEVICES
    def place(self, name, x, y, rotation=0, mirror=False, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        trans = pya.Trans(rotation, mirror, grid(x), grid(y))
        self.top.insert(pya.CellInstArray(cell.cell_index(), trans))
        return cell, trans

    def terminals(self, cell, trans):
        """The two Metal1 pins of a resistor, lower (or left) one first, as boxes."""
        found = []
        for item in cell.begin_shapes_rec(self.layout.layer(8, 2)):
            shape = item.shape().polygon.transformed(item.trans()).transformed(trans)
            found.append(shape.bbox().to_dtype(self.layout.dbu))
        return sorted(found, key=lambda shape: (shape.center().y, shape.center().x))

    def resistor(self, model, width, length, x, y, segments=1, rotation=0):
        """A straight resistor, or an even number in series side by side, so both ends are at the top."""
        if segments == 1:
            placed = self.place(model, x, y, rotation, w=f"{width}u", l=on_grid(length), b="0")
            return [end.center() for end in self.terminals(*placed)]
        ends = []
        for index in range(segments):
            placed = self.place(model, x + index * 1.5, y, w=f"{width}u", l=on_grid(length / segments), b="0")
            ends.append([end.center() for end in self.terminals(*placed)])
        for index in range(segments - 1):
            joined = 0 if index % 2 == 0 else 1
            a, b = ends[index][joined], ends[index + 1][joined]
            self.box(f"joint_{model}_{x:.0f}_{y:.0f}_{index}", "M1", a.x - 0.23, a.y - 0.15, b.x + 0.23, b.y + 0.15)
        return [ends[0][1], ends[-1][1]]

    def capacitor(self, size, x, y):
        """A cap_cmim with the lower left corner of its MIM at (x, y)."""
        self.place("cmim", x, y, w=f"{size}u", l=f"{size}u")
        return pya.DBox(x, y, x + size, y + size)

    def top_plate(self, net, mim, x, y, low="M3"):
        """Take a top plate out on TopMetal1 to a via island at (x, y), then down to metal low."""
        inner = mim.enlarged(-1.5, -1.5)
        tx = min(max(x, inner.left), inner.right)
        ty = min(max(y, inner.bottom), inner.top)
        self.box(net, "TM1", min(tx, x) - 1, y - 1, max(tx, x) + 1, y + 1)
        self.box(net, "TM1", tx - 1, min(ty, y) - 1, tx + 1, max(ty, y) + 1)
        self.stack(net, x, y, low, "TM1")

    def bottom_plate(self, net, mim, x, y, low="M3", count=2):
        """Take a bottom plate out on Metal5 to (x, y), then down to metal low."""
        edge = mim.enlarged(0.1, 0.1)
        tx = min(max(x, edge.left), edge.right)
        ty = min(max(y, edge.bottom), edge.top)
        self.box(net, "M5", min(tx, x) - 0.5, min(ty, y) - 0.5, max(tx, x) + 0.5, max(ty, y) + 0.5)
        self.stack(net, x, y, low, "M5", count=count)

    def substrate_tap(self, x, y, net="gnd", high="M4"):
        """A 1 um ptap1 at (x, y) with a stack up to the ground on metal high."""
        self.place("ptap1", x - 0.5, y - 0.5, w="1u", l="1u")
        self.stack(net, x, y, "M1", high)

    # GDS
    def plane(self, net, layer, x1, y1, x2, y2, keepout):
        """Fill a box on layer with net, less the keepout region, and return what is drawn.

        Holes on a 15 um pitch keep every part of the plane under the 30 um that needs a
        slit. A hole beside a clearance or the net's own metal would leave a notch, so those
        are left out.
        """
        plane = pya.Region(pya.Box(grid(x1), grid(y1), grid(x2), grid(y2))) - keepout
        drawn = self.drawn.setdefault((net, layer), pya.Region())
        holes = pya.Region()
        for x_hole in range(int(x1) + 8, int(x2), 15):
            for y_hole in range(int(y2) - 8, int(y1), -15):
                holes.insert(pya.Box(grid(x_hole - 1), grid(y_hole - 1), grid(x_hole + 1), grid(y_hole + 1)))
        plane -= holes.not_interacting(drawn.sized(grid(1.5))).not_interacting(keepout.sized(grid(0.3)))
        plane = plane.sized(-grid(0.15)).sized(grid(0.15))
        drawn.insert(plane)
        return plane

    def write(self, path, origin=(0, 0)):
        """Merge each net's shapes into the cell, label the pins, print any short between nets,
        and write the GDS with origin moved to (0, 0)."""
        for (net, layer), region in self.drawn.items():
            self.top.shapes(self.layout.layer(*LAYER[layer])).insert(region.merged())
        for net, layer, x, y in self.pins:
            number = LAYER[layer][0]
            self.top.shapes(self.layout.layer(number, 25)).insert(pya.Text(net, pya.Trans(grid(x), grid(y))))

        # Different nets must never touch on one layer; this finds a bad strap before LVS does.
        for layer in METALS:
            nets = [(net, region.merged()) for (net, shape_layer), region in self.drawn.items() if shape_layer == layer]
            for index, (net, region) in enumerate(nets):
                for other, other_region in nets[index + 1:]:
                    if (net.split("_")[0] != "joint" and other.split("_")[0] != "joint"
                            and not (region & other_region).is_empty()):
                        print(f"short on {layer} between {net} and {other}", file=sys.stderr)

        self.top.transform(pya.Trans(-grid(origin[0]), -grid(origin[1])))
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
