import math
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import pya
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev PCells

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "spelna_core.gds")
PNG = os.path.join(ROOT, "doc", "spelna_core_layout.png")

# DEVICE SIZES
# These follow spice/spelna_core.sp and build/*.spice. Lengths in um, capacitors square.
STAGES = [
    dict(nx=6, c_in=4.54, damping=None),
    dict(nx=6, c_in=4.54, damping=None),
    dict(nx=4, c_in=3.31, damping=26.44),
    dict(nx=4, c_in=3.31, damping=26.44),
]
FEED = (0.5, 3.6)          # rppd, vbias to base
SUPPLY_R = (2.0, 3.45)     # rsil, vcc to vc
DAMPING_W = 2.0            # rppd, vc to c
DECOUPLE = 17.38           # cap_cmim, vc to gnd
TRAP_C = 3.56
OUT_C = 5.02

MIRROR = dict(w=20, l=1, ng=2)
MIRROR_UNITS = {"iref": 2, "drain1": 6, "drain2": 6, "drain3": 8, "drain4": 8}
REF_BASE = [(0.5, 63.95), (0.5, 63.95), (0.5, 98.98), (0.5, 98.98)]
REF_EMITTER = [(10, 1.6), (10, 1.6), (10, 2.694), (10, 2.694)]
REF_DECOUPLE = 32
FILTER = (0.5, 269)
DELAY = (0.5, 376)
FILTER_C, DELAY_C = 52, 34

# name, w, l, ng, source, drain, with the gate on release_b
CUT_PMOS = [
    ("cut1", 120, 0.3, 24, "drain1", "vb1"),
    ("cut2", 120, 0.3, 24, "drain2", "vb2"),
    ("cut3", 160, 0.3, 32, "drain3", "vb3"),
    ("cut4", 160, 0.3, 32, "drain4", "vb4"),
]

# name, w, l, drain, gate, source
LOGIC_PMOS = [
    ("enable_p", 1, 0.13, "en_b", "en", "vcc"),
    ("on_p", 1, 0.13, "en_on", "en_b", "vcc"),
    ("release_p", 4, 0.13, "release_b", "en_on", "vcc"),
    ("late_p", 1, 0.13, "late_b", "delay", "vcc"),
    ("pulse_p1", 1, 0.13, "charge_b", "en_on", "vcc"),
    ("pulse_p2", 1, 0.13, "charge_b", "late_b", "vcc"),
    ("charge_p", 1, 0.13, "charge", "charge_b", "vcc"),
    ("switch_p", 8, 0.13, "iref", "charge_b", "gate"),
]
LOGIC_NMOS = [
    ("clamp1", 1, 0.13, "vb1", "en_b", "gnd"),
    ("clamp2", 1, 0.13, "vb2", "en_b", "gnd"),
    ("clamp3", 1, 0.13, "vb3", "en_b", "gnd"),
    ("clamp4", 1, 0.13, "vb4", "en_b", "gnd"),
    ("enable_n", 0.5, 0.13, "en_b", "en", "gnd"),
    ("on_n", 0.5, 0.13, "en_on", "en_b", "gnd"),
    ("release_n", 2, 0.13, "release_b", "en_on", "gnd"),
    ("reset", 1, 0.13, "delay", "en_b", "gnd"),
    ("late_n", 0.5, 0.13, "late_b", "delay", "gnd"),
    ("pulse_n1", 1, 0.13, "charge_b", "en_on", "pulse_mid"),
    ("pulse_n2", 1, 0.13, "pulse_mid", "late_b", "gnd"),
    ("charge_n", 0.5, 0.13, "charge", "charge_b", "gnd"),
    ("switch_n", 4, 0.13, "iref", "charge", "gate"),
]

# LAYERS
LAYER = dict(Activ=(1, 0), GatPoly=(5, 0), Cont=(6, 0), M1=(8, 0), M2=(10, 0), V1=(19, 0), V2=(29, 0),
             M3=(30, 0), NWell=(31, 0), V3=(49, 0), M4=(50, 0), V4=(66, 0), M5=(67, 0), TV1=(125, 0),
             TM1=(126, 0))
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
VIAS = ["V1", "V2", "V3", "V4", "TV1"]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("spelna_core")
drawn = {}      # (net, layer): Region
straps = {}     # net: [(what, length, width)]
pins = []       # (net, layer, x, y)


def grid(value):
    return int(round(value / 0.005)) * 5


def box(net, layer, x1, y1, x2, y2):
    shape = pya.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    drawn.setdefault((net, layer), pya.Region()).insert(shape)


def pad(net, layer, x, y, width, height=None):
    height = width if height is None else height
    box(net, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def line(net, layer, x1, y1, x2, y2, width):
    if x1 == x2:
        box(net, layer, x1 - width / 2, y1, x2 + width / 2, y2)
    else:
        box(net, layer, x1, y1 - width / 2, x2, y2 + width / 2)


def stack(net, x, y, low, high, count=1):
    """Vias from metal low up to metal high, with a landing pad on each level."""
    for level in range(METALS.index(low), METALS.index(high)):
        via = VIAS[level]
        size, gap, margin = (0.42, 0.42, 0.1) if via == "TV1" else (0.19, 0.22, 0.05)
        span = count * size + (count - 1) * gap
        for row in range(count):
            for column in range(count):
                vx, vy = x - span / 2 + column * (size + gap), y - span / 2 + row * (size + gap)
                box(net, via, vx, vy, vx + size, vy + size)
        pad(net, METALS[level], x, y, max(span + 2 * margin, 0.39))
        pad(net, METALS[level + 1], x, y, max(span + 0.84, 2.0) if via == "TV1" else max(span + 2 * margin, 0.39))


def place(name, x, y, rotation=0, mirror=False, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = pya.Trans(rotation, mirror, grid(x), grid(y))
    top.insert(pya.CellInstArray(cell.cell_index(), trans))
    return cell, trans


def terminals(cell, trans):
    """The two Metal1 pins of a resistor, lower one first."""
    found = []
    for item in cell.begin_shapes_rec(layout.layer(8, 2)):
        found.append(item.shape().polygon.transformed(item.trans()).transformed(trans).bbox().to_dtype(layout.dbu).center())
    return sorted(found, key=lambda point: (point.y, point.x))


def on_grid(length):
    """A length on the 5 nm drawing grid, which a PCell keeps in every shape."""
    return f"{round(length / 0.005) * 0.005:.3f}u"


def resistor(model, width, length, x, y, segments=1, rotation=0):
    """A straight resistor, or an even number in series side by side, so both ends are at the top."""
    if segments == 1:
        return terminals(*place(model, x, y, rotation, w=f"{width}u", l=on_grid(length), b="0"))
    ends = []
    for index in range(segments):
        ends.append(terminals(*place(model, x + index * 1.5, y, w=f"{width}u", l=on_grid(length / segments), b="0")))
    for index in range(segments - 1):
        joined = 0 if index % 2 == 0 else 1
        a, b = ends[index][joined], ends[index + 1][joined]
        box(f"joint_{model}_{x:.0f}_{y:.0f}_{index}", "M1", a.x - 0.23, a.y - 0.15, b.x + 0.23, b.y + 0.15)
    return [ends[0][1], ends[-1][1]]


def capacitor(size, x, y):
    """A cap_cmim with the lower left corner of its MIM at (x, y)."""
    place("cmim", x, y, w=f"{size}u", l=f"{size}u")
    return pya.DBox(x, y, x + size, y + size)


def top_plate(net, mim, x, y, low="M3"):
    """Take a top plate out on TopMetal1 to a via island at (x, y), then down to metal low."""
    inner = mim.enlarged(-1.5, -1.5)
    tx = min(max(x, inner.left), inner.right)
    ty = min(max(y, inner.bottom), inner.top)
    box(net, "TM1", min(tx, x) - 1, y - 1, max(tx, x) + 1, y + 1)
    box(net, "TM1", tx - 1, min(ty, y) - 1, tx + 1, max(ty, y) + 1)
    stack(net, x, y, low, "TM1")


def bottom_plate(net, mim, x, y, low="M3"):
    """Take a bottom plate out on Metal5 to (x, y), then down to metal low."""
    edge = mim.enlarged(0.1, 0.1)
    tx = min(max(x, edge.left), edge.right)
    ty = min(max(y, edge.bottom), edge.top)
    box(net, "M5", min(tx, x) - 0.5, min(ty, y) - 0.5, max(tx, x) + 0.5, max(ty, y) + 0.5)
    stack(net, x, y, low, "M5", count=2)


def strap(net, what, x, y_from, y_to, width=2.0):
    line(net, "M3", x, min(y_from, y_to), x, max(y_from, y_to), width)
    straps.setdefault(net, []).append((what, abs(y_to - y_from), width))
    if y_to == TOP:
        pins.append((net, "M3", x, TOP - 0.5))


def npn(nx, x, y):
    """An npn13G2 with its first emitter at (x, y), and the points where its terminals are taken out."""
    place("npn13G2", x, y, Nx=nx)
    last = x + 1.85 * (nx - 1)
    collector_y = y + (1.24 if nx > 1 else 1.13)
    return dict(base=(x - 1.725, y - 1.14), emitter=(x + 1.85 * (nx - 1) / 2, y),
                collector=(last + 1.675, collector_y), first=x, last=last,
                left=x - 3.35, right=last + 3.35, bottom=y - 3.33, top=y + 3.78)


def npn_taps(base_net, collector_net, q):
    bx, by = q["base"]
    cx, cy = q["collector"]
    box(base_net, "M1", bx - 0.4, by - 0.12, q["first"] - 0.8, by + 0.12)
    box(collector_net, "M1", q["last"] + 0.8, cy - 0.12, cx + 0.4, cy + 0.12)
    stack(base_net, bx, by, "M1", "M3")
    stack(collector_net, cx, cy, "M1", "M3")


def substrate_tap(x, y):
    place("ptap1", x - 0.5, y - 0.5, w="1u", l="1u")
    stack("gnd", x, y, "M1", "M4")


# FLOOR PLAN
TOP = 100.0                  # top edge, where the coil pins sit
FOLD = 11.0                  # longest segment of a folded reference base resistor
Y_Q = TOP - 10.0             # stage emitters
PLANE_TOP = Y_Q - 5.5        # the gnd plane stays clear of the RF straps above

# STAGES
x = 4.0
previous = None
for number, stage in enumerate(STAGES, start=1):
    s = str(number)
    if number == 3:
        # Trap capacitor ahead of stage 3, top plate on b3in
        trap_x = x + 1.5
        trap_mim = capacitor(TRAP_C, x + 3.2, Y_Q - 1.5 - TRAP_C / 2)
        bottom_plate("trap", trap_mim, trap_x, Y_Q - 1.5)
        strap("trap", "trap capacitor to pin", trap_x, Y_Q - 1.5, TOP)
        trap_island = (trap_mim.center().x, Y_Q + 4.5)
        top_plate("b3in", trap_mim, *trap_island)
        x = trap_mim.right + 1.9

    # Input DC block
    in_x = x + 1.5
    c_in = stage["c_in"]
    # Top edge 0.77 um above the emitters, so the via island's TopMetal1 overlaps the plate.
    mim = capacitor(c_in, x + 3.2, Y_Q + 0.77 - c_in)
    in_net = "rfin" if number == 1 else f"c{number - 1}"
    top_plate(in_net, mim, in_x, Y_Q + 1.24, low="M2")
    # The block keeps a slot of at least 3.6 um, so the reference capacitors of stages 3 and 4
    # stay far enough apart for TopMetal1 whatever the block's size.
    bin_x = mim.left + max(c_in, 3.6) + 2.0
    bottom_plate(f"b{s}in", mim, bin_x, Y_Q - 1.5)
    strap(f"b{s}in", "DC block to pin", bin_x, Y_Q - 1.5, TOP)
    if number == 1:
        line("rfin", "M2", 0, Y_Q + 1.24, in_x, Y_Q + 1.24, 2.0)
        straps["rfin"] = [("pin to DC block", in_x, 2.0)]
        pins.append(("rfin", "M2", 0.5, Y_Q + 1.24))
    else:
        line(in_net, "M2", previous["collector"][0], Y_Q + 1.24, in_x, Y_Q + 1.24, 2.0)
        straps[in_net].append(("collector to next DC block", in_x - previous["collector"][0], 2.0))
    if number == 3:
        line("b3in", "M3", trap_island[0], trap_island[1], bin_x, trap_island[1], 2.0)
        straps["b3in"].append(("trap capacitor to strap", bin_x - trap_island[0], 2.0))

    # Stage transistor and its straps
    q = npn(stage["nx"], bin_x + 6.725, Y_Q)
    npn_taps(f"b{s}", f"c{s}", q)
    strap(f"b{s}", "base to pin", q["base"][0], q["base"][1], TOP)
    stack(f"e{s}", *q["emitter"], "M2", "M3", count=2)
    strap(f"e{s}", "emitter to pin", q["emitter"][0], Y_Q, TOP)
    strap(f"c{s}", "collector to pin", q["collector"][0], q["collector"][1], TOP)
    substrate_tap(q["left"] - 1.2, Y_Q - 6.5)

    # Base feed
    vb_x = q["base"][0]
    low_end, high_end = resistor("rppd", *FEED, vb_x - 0.25, q["bottom"] - 1.43 - FEED[1])
    line(f"b{s}", "M1", vb_x, high_end.y, vb_x, q["base"][1], 0.3)
    stack(f"vb{s}", vb_x, low_end.y, "M1", "M3")
    vb_top = low_end.y

    # Collector decoupling under the vc pin, reaching under the next stage
    # The capacitor lies below the top row, so the next stage's input sits just past the vc pin.
    cx = q["collector"][0]
    vc_x = cx + (8.1 if stage["damping"] else 6.0)
    dec = capacitor(DECOUPLE, vc_x - 1.5, Y_Q - 7.0 - DECOUPLE)
    island_y = Y_Q + 0.5
    top_plate(f"vc{s}", dec, vc_x, island_y)
    strap(f"vc{s}", "decoupling to pin", vc_x, island_y, TOP)
    bottom_plate("gnd", dec, dec.right + 2.0, dec.center().y, low="M4")
    low_end, high_end = resistor("rsil", *SUPPLY_R, vc_x - SUPPLY_R[0] / 2, Y_Q - 6.15)
    stack(f"vc{s}", high_end.x, high_end.y, "M1", "M3")
    line(f"vc{s}", "M3", vc_x, Y_Q - 4.0, vc_x, island_y, 0.6)
    stack("vcc", low_end.x, low_end.y, "M1", "M3")
    stage["vcc"] = (low_end.x, low_end.y)

    # Damping resistor of stages 3 and 4, collector end at the top
    if stage["damping"]:
        damping_x = cx + 5.1
        low_end, high_end = resistor("rppd", DAMPING_W, stage["damping"], damping_x - DAMPING_W / 2,
                                     Y_Q + 3.5 - 0.28 - stage["damping"])
        stack(f"c{s}", damping_x, high_end.y, "M1", "M3")
        line(f"c{s}", "M3", cx, high_end.y, damping_x, high_end.y, 0.6)
        stack(f"vc{s}", damping_x, low_end.y, "M1", "M3")
        line(f"vc{s}", "M3", damping_x, low_end.y, damping_x, Y_Q - 4.0, 0.6)
        line(f"vc{s}", "M3", damping_x - 0.3, Y_Q - 4.0, vc_x, Y_Q - 4.0, 0.6)

    # Reference transistor beside its stage, in the same orientation
    xr, yr = q["first"] + 2.5, Y_Q - 13.0
    ref = npn(1, xr, yr)
    box(f"vb{s}", "M1", vb_x - 0.15, ref["collector"][1] - 0.12, xr - 0.8, ref["collector"][1] + 0.12)
    stack(f"vb{s}", vb_x, ref["collector"][1], "M1", "M3")
    substrate_tap(xr + 4.3, yr + 2.6)

    # Base resistor, folded below the collector decoupling with both ends at the top
    rb_x, rb_top = xr + 6.0, dec.bottom - 1.5
    width, length = REF_BASE[number - 1]
    segments = 2 * math.ceil(length / (2 * FOLD))
    vb_end, base_end = resistor("rppd", width, length, rb_x, rb_top - length / segments, segments=segments)
    box(f"vb{s}", "M1", xr + 0.8, ref["collector"][1] - 0.12, vb_end.x + 0.15, ref["collector"][1] + 0.12)
    line(f"vb{s}", "M1", vb_end.x, vb_end.y, vb_end.x, ref["collector"][1], 0.3)
    box(f"base{s}", "M1", xr + 0.8, yr - 1.26, xr + 2.15, yr - 1.02)
    stack(f"base{s}", xr + 2.0, yr - 1.14, "M1", "M2")
    line(f"base{s}", "M2", xr + 2.0, yr - 1.14, base_end.x + 0.15, yr - 1.14, 0.3)
    line(f"base{s}", "M2", base_end.x, yr - 1.29, base_end.x, base_end.y, 0.3)
    stack(f"base{s}", base_end.x, base_end.y, "M1", "M2")

    # Emitter resistor under the reference
    width, length = REF_EMITTER[number - 1]
    y_e = ref["bottom"] - 1.0 - 0.43 - length
    low_end, high_end = resistor("rppd", width, length, xr - width / 2, y_e)
    line(f"emitter{s}", "M2", xr, high_end.y, xr, yr, 0.6)
    stack(f"emitter{s}", xr, high_end.y, "M1", "M2")
    for offset in (-3.0, 0.0, 3.0):
        stack("gnd", xr + offset, low_end.y, "M1", "M4")

    # Reference decoupling
    d_top = rb_top - FOLD - 2.6
    ref_mim = capacitor(REF_DECOUPLE, vb_x - 1.5, d_top - REF_DECOUPLE)
    top_plate(f"vb{s}", ref_mim, vb_x, d_top + 1.8)
    bottom_plate("gnd", ref_mim, ref_mim.right + 2.0, ref_mim.center().y, low="M4")
    box("gnd", "M5", ref_mim.right, ref_mim.bottom - 0.6, ref_mim.right + 2.5, ref_mim.top + 0.6)
    stage["vb"] = (vb_x, vb_top)
    stage["bottom"] = ref_mim.bottom

    previous = q
    x = vc_x + 2.4

# OUTPUT DC BLOCK
out_x = x + 1.5
mim = capacitor(OUT_C, x + 3.2, Y_Q - 1.5 - OUT_C / 2)
top_plate("c4", mim, out_x, Y_Q + 1.24, low="M2")
line("c4", "M2", previous["collector"][0], Y_Q + 1.24, out_x, Y_Q + 1.24, 2.0)
straps["c4"].append(("collector to output DC block", out_x - previous["collector"][0], 2.0))
WIDTH = max(mim.right + 8.0, dec.right + 4.0)
out_y = Y_Q - 1.5
bottom_plate("rfout", mim, mim.right + 2.0, out_y)
line("rfout", "M3", mim.right + 2.0, out_y, WIDTH, out_y, 2.0)
straps["rfout"] = [("output DC block to pin", WIDTH - mim.right - 2.0, 2.0)]
pins.append(("rfout", "M3", WIDTH - 0.5, out_y))


# BIAS CELL
class Channel:
    """Horizontal Metal2 tracks, one for each net, as wide as a via pad so that close pads leave no notch."""

    def __init__(self, top_y, nets):
        self.y = {net: top_y - 0.5 - 0.7 * index for index, net in enumerate(nets)}
        self.bottom = top_y - 0.7 * len(nets) - 0.3
        self.span = {}

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def riser(self, net, x, y):
        """Metal1 from a device terminal at (x, y) to the track."""
        line(net, "M1", x, min(y, self.y[net]), x, max(y, self.y[net]), 0.16)
        stack(net, x, self.y[net], "M1", "M2")
        self.reach(net, x)

    def drop(self, net, x, y):
        """Metal3 from a stack at (x, y) to the track."""
        line(net, "M3", x, min(y, self.y[net]), x, max(y, self.y[net]), 0.4)
        stack(net, x, self.y[net], "M2", "M3")
        self.reach(net, x)

    def draw(self):
        for net, (low, high) in self.span.items():
            line(net, "M2", low - 0.195, self.y[net], high + 0.195, self.y[net], 0.39)


def mos(model, x, y, w, l, ng, strips, gate, flip, gates, sources):
    """One MOS with a contacted poly head. Strips run to the source-drain channel, the gate to its own."""
    place(model, x, y, mirror=flip, w=f"{w}u", l=f"{l}u", ng=str(ng))
    sign = -1 if flip else 1
    finger = w / ng
    pitch = l + 0.38
    for index, net in enumerate(strips):
        sources.riser(net, x + 0.15 + index * pitch, y)
    left, right = x + 0.34, x + 0.34 + (ng - 1) * pitch + l
    middle = (left + right) / 2
    head_low, head_high = y + sign * (finger + 0.10), y + sign * (finger + 0.48)
    box(gate, "GatPoly", min(left, middle - 0.15), head_low, max(right, middle + 0.15), head_high)
    for index in range(ng):
        centre = x + 0.34 + index * pitch + l / 2
        pad(gate, "Cont", centre, y + sign * (finger + 0.33), 0.16)
    box(gate, "M1", min(left, middle - 0.13), y + sign * (finger + 0.20), max(right, middle + 0.13), y + sign * (finger + 0.46))
    gates.riser(gate, middle, y + sign * (finger + 0.33))
    return x + ng * pitch + 0.3


def interleave(counts):
    """Half of a symmetric row of mirror units, spread by ratio, the reference last."""
    half = {net: count // 2 for net, count in counts.items()}
    order, placed = [], {net: 0 for net in half}
    total = sum(half.values())
    outputs = [net for net in half if net != "iref"]
    for step in range(total - half["iref"]):
        net = min(outputs, key=lambda name: (placed[name] + 0.5) / half[name] if placed[name] < half[name] else 9)
        order.append(net)
        placed[net] += 1
    return order + ["iref"] * half["iref"]


bias_top = min(stage["bottom"] for stage in STAGES) - 3.0
vcc_bus_y = bias_top - 1.0
pins.append(("vcc", "M2", 0.5, vcc_bus_y))
for stage in STAGES:
    line("vcc", "M3", stage["vcc"][0], vcc_bus_y, stage["vcc"][0], stage["vcc"][1], 0.6)
    stack("vcc", stage["vcc"][0], vcc_bus_y, "M2", "M3")

# pMOS row: mirror units between dummies, then the logic pMOS
half = interleave(MIRROR_UNITS)
units = ["dummy"] + half + half[::-1] + ["dummy"]
gate_nets = ["vcc", "iref", "gate", "en", "en_b", "en_on", "delay", "late_b", "charge_b"]
pmos_gates = Channel(vcc_bus_y - 2.0, gate_nets)
row_height = MIRROR["w"] / MIRROR["ng"]
p_row_top = pmos_gates.bottom - 1.0
p_y = p_row_top - row_height
sd_nets = ["vcc", "iref", "drain1", "drain2", "drain3", "drain4", "gate", "en_b", "en_on", "release_b",
           "late_b", "charge_b", "charge"]
pmos_sd = Channel(p_y - 1.0, sd_nets)

bias_x = 6.0
cursor = bias_x
taps = []
for index, unit in enumerate(units):
    if index % 8 == 0:
        taps.append(cursor)
        cursor += 2.5
    drain = "vcc" if unit == "dummy" else unit
    gate = {"dummy": "vcc", "iref": "iref"}.get(unit, "gate")
    cursor = mos("pmos", cursor, p_y, MIRROR["w"], MIRROR["l"], MIRROR["ng"], ["vcc", drain, "vcc"],
                 gate, False, pmos_gates, pmos_sd) + 0.7
taps.append(cursor)
mirror_right = cursor + 2.5
cursor += 3.0
for name, w, l, drain, gate, source in LOGIC_PMOS:
    cursor = mos("pmos", cursor, p_row_top - w, w, l, 1, [source, drain], gate, False, pmos_gates, pmos_sd) + 0.8
taps.append(cursor)
p_right = cursor + 1.5
for tap in taps:
    place("ntap1", tap + 0.25, p_y + 1.0, w="1u", l="1u")
    pmos_sd.riser("vcc", tap + 0.75, p_y + 1.5)
box("vcc", "NWell", bias_x - 0.8, p_y - 0.5, p_right, p_row_top + 0.6)

# Switch row under the mirror, upside down so its strips meet a channel of their own
cut_sd = Channel(pmos_sd.bottom - 0.5, ["vcc", "drain1", "drain2", "drain3", "drain4", "vb1", "vb2", "vb3", "vb4"])
cut_y = cut_sd.bottom - 1.0
cut_finger = max(w / ng for _, w, _, ng, *_ in CUT_PMOS)
n_sd_nets = ["release_b", "gnd", "vb1", "vb2", "vb3", "vb4", "en_b", "en_on", "delay", "late_b", "charge_b",
             "pulse_mid", "charge", "iref", "gate"]
nmos_sd = Channel(cut_y - cut_finger - 1.5, n_sd_nets)
cut_width = sum(2.5 + ng * (l + 0.38) + 1.1 for _, _, l, ng, *_ in CUT_PMOS) + 2.5
cursor = (bias_x + mirror_right - cut_width) / 2
cut_taps, links = [], []
for name, w, l, ng, source, drain in CUT_PMOS:
    cut_taps.append(cursor)
    cursor += 2.5
    start = cursor
    strips = [source if index % 2 == 0 else drain for index in range(ng + 1)]
    cursor = mos("pmos", cursor, cut_y, w, l, ng, strips, "release_b", True, nmos_sd, cut_sd) + 0.8
    links.append((source, start + 0.15 + 2 * (ng // 4) * (l + 0.38), 2 * (l + 0.38)))
cut_taps.append(cursor)
for tap in cut_taps:
    place("ntap1", tap + 0.25, cut_y - 2.0, w="1u", l="1u")
    cut_sd.riser("vcc", tap + 0.75, cut_y - 1.5)
box("vcc", "NWell", cut_taps[0] - 0.8, cut_y - cut_finger - 0.6, cursor + 1.5, cut_y + 0.5)

# Links from each switch's drainN track up to the mirror's, on a source strip clear of the vb lines
vb_drops = [stage["vb"][0] for stage in STAGES]
for net, x_link, step in links:
    while any(abs(x_link - x_drop) < 2.0 for x_drop in vb_drops):
        x_link += step
    stack(net, x_link, cut_sd.y[net], "M2", "M3")
    cut_sd.reach(net, x_link)
    pmos_sd.drop(net, x_link, cut_sd.y[net])

# nMOS row
n_y = nmos_sd.bottom - 1.0
n_gate_nets = ["en_b", "en", "en_on", "delay", "late_b", "charge_b", "charge", "iref", "gate", "vcc"]
n_low = n_y - max(w for _, w, *_ in LOGIC_NMOS) - 1.0
nmos_gates = Channel(n_low, n_gate_nets)
cursor = bias_x
for index, (name, w, l, drain, gate, source) in enumerate(LOGIC_NMOS):
    if index % 6 == 0:
        place("ptap1", cursor, n_y - 1.0, w="1u", l="1u")
        nmos_sd.riser("gnd", cursor + 0.5, n_y - 0.5)
        cursor += 2.5
    cursor = mos("nmos", cursor, n_y, w, l, 1, [source, drain], gate, True, nmos_gates, nmos_sd) + 0.8
place("ptap1", cursor, n_y - 1.0, w="1u", l="1u")
nmos_sd.riser("gnd", cursor + 0.5, n_y - 0.5)

# Passives of the bias cell, each end taken up to the channel above
passive_top = nmos_gates.bottom - 4.0
cursor = bias_x
for net_a, net_b, (width, length), segments in [("iref", "gate", FILTER, 10), ("en_on", "delay", DELAY, 14)]:
    segment = length / segments
    end_a, end_b = resistor("rppd", width, length, cursor, passive_top - 0.43 - segment, segments=segments)
    for net, end in ((net_a, end_a), (net_b, end_b)):
        stack(net, end.x, end.y, "M1", "M3")
        nmos_gates.drop(net, end.x, end.y)
    cursor += segments * 1.5 + 3.0
for top_net, bottom_net, size in [("vcc", "gate", FILTER_C), ("delay", "gnd", DELAY_C)]:
    mim = capacitor(size, cursor + 2.0, passive_top - 3.0 - size)
    top_plate(top_net, mim, cursor + 4.0, passive_top - 1.0)
    nmos_gates.drop(top_net, cursor + 4.0, passive_top - 1.0)
    if bottom_net == "gnd":
        bottom_plate("gnd", mim, mim.right + 2.0, mim.center().y, low="M4")
    else:
        bottom_plate(bottom_net, mim, mim.right - 1.0, passive_top - 1.0)
        nmos_gates.drop(bottom_net, mim.right - 1.0, passive_top - 1.0)
    cursor = mim.right + 4.5
BOTTOM = passive_top - 2.5 - max(FILTER_C, DELAY_C) - 4.0

# vb lines down from the references
for number, stage in enumerate(STAGES, start=1):
    x_vb, y_vb = stage["vb"]
    cut_sd.drop(f"vb{number}", x_vb, y_vb)

# Spines join each net's tracks at the right of the bias cell
channels = [pmos_gates, pmos_sd, cut_sd, nmos_sd, nmos_gates]
spine_x = max(p_right, cursor) + 2.0
for net in dict.fromkeys(net for channel in channels for net in channel.span):
    used = [channel for channel in channels if net in channel.span]
    if net.startswith("drain"):  # joined by their links
        continue
    ys = [channel.y[net] for channel in used] + ([vcc_bus_y] if net == "vcc" else [])
    if len(ys) < 2:
        continue
    line(net, "M3", spine_x, min(ys), spine_x, max(ys), 0.4)
    for channel in used:
        stack(net, spine_x, channel.y[net], "M2", "M3")
        channel.reach(net, spine_x)
    if net == "vcc":
        stack(net, spine_x, vcc_bus_y, "M2", "M3")
    spine_x += 0.9
for channel in channels:
    channel.draw()

# Pins of the bias cell on the left edge
for net in ("en", "iref"):
    line(net, "M2", 0, nmos_gates.y[net], nmos_gates.span[net][0], nmos_gates.y[net], 0.3)
    pins.append((net, "M2", 0.3, nmos_gates.y[net]))
for x_gnd in range(int(bias_x), int(spine_x) - 10, 12):
    stack("gnd", x_gnd + 0.5, nmos_sd.y["gnd"], "M2", "M4")
    nmos_sd.reach("gnd", x_gnd + 0.5)
nmos_sd.draw()
WIDTH = max(WIDTH, spine_x + 2.0)
line("vcc", "M2", 0, vcc_bus_y, WIDTH, vcc_bus_y, 2.0)

# GROUND PLANE
# Metal4 over the whole core below the RF straps, cleared 0.6 um around every other net's Metal4.
others = pya.Region()
for (net, layer), region in drawn.items():
    if layer == "M4" and net != "gnd":
        others += region
# Holes on a 15 um pitch keep every part of it under the 30 um that needs a slit.
plane = pya.Region(pya.Box(0, grid(BOTTOM), grid(WIDTH), grid(PLANE_TOP))) - others.sized(grid(0.6))
ground = drawn.setdefault(("gnd", "M4"), pya.Region())
holes = pya.Region()
for x_hole in range(8, int(WIDTH), 15):
    for y_hole in range(int(PLANE_TOP) - 8, int(BOTTOM), -15):
        holes.insert(pya.Box(grid(x_hole - 1), grid(y_hole - 1), grid(x_hole + 1), grid(y_hole + 1)))
plane -= holes.not_interacting(ground.sized(grid(1.5)))
plane = plane.sized(-grid(0.15)).sized(grid(0.15))
ground.insert(plane)
pins.append(("gnd", "M4", 0.5, BOTTOM + 2.0))

# SHAPES, LABELS AND CHECKS
for (net, layer), region in drawn.items():
    top.shapes(layout.layer(*LAYER[layer])).insert(region.merged())
for net, layer, x_pin, y_pin in pins:
    number = LAYER[layer][0]
    top.shapes(layout.layer(number, 25)).insert(pya.Text(net, pya.Trans(grid(x_pin), grid(y_pin))))

# Different nets must never touch on one layer; this finds a bad strap before LVS does.
for layer in METALS:
    nets = [(net, region.merged()) for (net, shape_layer), region in drawn.items() if shape_layer == layer]
    for index, (net, region) in enumerate(nets):
        for other, other_region in nets[index + 1:]:
            if net.split("_")[0] != "joint" and other.split("_")[0] != "joint" and not (region & other_region).is_empty():
                print(f"short on {layer} between {net} and {other}", file=sys.stderr)

top.transform(pya.Trans(0, -grid(BOTTOM)))  # lower left corner at the origin
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

# PICTURE
view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 800, 760)
print(f"spelna_core {WIDTH:.1f} x {TOP - BOTTOM:.1f} um")
for net, layer, x_pin, y_pin in pins:
    print(f"pin {net:6} {layer:3} {x_pin:7.2f} {y_pin - BOTTOM:7.2f}")
for net in sorted(straps):
    for what, length, width in straps[net]:
        print(f"strap {net:6} {what:32} {length:6.2f} um x {width:.1f} um")
