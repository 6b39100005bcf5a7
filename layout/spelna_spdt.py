import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import KIT, Drawing, grid  # noqa: E402
from wiring import Path, check_table, format_table, read_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "spelna_spdt_core.gds")
TABLE = os.path.join(ROOT, "build", "spelna_spdt_core_wiring.txt")
PATHS = os.path.join(ROOT, "build", "spelna_spdt_core_paths.inc")
DOCUMENT = os.path.join(ROOT, "doc", "spelna_spdt_core_wiring.rst")
PNG = os.path.join(ROOT, "doc", "spelna_spdt_core_layout.png")

# DEVICE SIZES
# These follow spice/spelna_spdt_core.sp. Lengths in um, capacitors square.
SHUNT_NX = 10
SHUNTS = 3
BLOCK_C = 40.0
JUNCTION_C = 6.25
DECOUPLE_C = 20.0
LOAD = (2.0, 13.1)
FEED = dict(w=8, l=0.13, ng=4)
HOLD = dict(w=0.15, l=2, ng=1)
INVERTER_P = dict(w=2, l=0.13, ng=1)
INVERTER_N = dict(w=1, l=0.13, ng=1)

# DC CURRENTS
# mA, the highest that each path carries. The on arm's emitter currents leave through the
# coils and the reference load, so the load's ends carry all three.
FEED_MA = 2.0
SHUNT_MA = 0.7
SUPPLY_MA = 2.5
LOAD_MA = SHUNTS * SHUNT_MA

# WIRING BUDGETS (ohm)
EMITTER_BUDGET = 0.5
COLLECTOR_BUDGET = 0.5
PLATE_BUDGET = 0.2
LOAD_BUDGET = 0.5

core = Drawing("spelna_spdt_core")
straps = []     # (net, what, length, width)
paths = []      # wiring.Path, in the order of the table


def path(name, what, budget=None, current=0.0):
    wire = Path(name, what, budget, current)
    paths.append(wire)
    return wire


def strap(net, what, x1, x2, y_from, wires=()):
    """A TopMetal1 strap from y_from up to its pin on the top edge."""
    core.box(net, "TM1", x1, y_from, x2, TOP)
    for wire in wires:
        wire.metal("TM1", TOP - y_from, x2 - x1)
    straps.append((net, what, TOP - y_from, x2 - x1))
    core.pin(net, "TM1", (x1 + x2) / 2, TOP - 0.5)


def shapes(cell, trans, layer, datatype=0):
    """The boxes of one layer of a placed PCell, in um, each once."""
    found = {}
    for item in cell.begin_shapes_rec(core.layout.layer(layer, datatype)):
        box = item.shape().polygon.transformed(item.trans()).transformed(trans).bbox()
        found[(box.left, box.bottom, box.right, box.top)] = box.to_dtype(core.layout.dbu)
    return sorted(found.values(), key=lambda box: (box.left, box.bottom))


# FLOOR PLAN
# The coils land on the top edge: arm_antenna, shunt_antenna, com, gnd, shunt_reference and
# arm_reference from left to right. The antenna's DC block sits at the left edge with ant,
# each arm's three shunt devices stand in a column under their strap, the junction plate
# sits between the columns, and the load at the right. The drivers lie under the columns.
TOP = 60.0
TM1_SPACE = 1.64
MIM_CLEAR = 1.75             # from a MIM edge to the next TopMetal1 of another net
STRAP_MARGIN = 0.5           # TopMetal1 around the emitter bands
ARM_RISE = 2.6               # TopVia1 rows of the block's bottom plate above the block
Y_FIRST = TOP - 3.98         # top shunt device's emitters, its outline inside the top edge
PITCH = 7.6                  # shunt devices in a column
GROUND_W = 3.0               # TopMetal1 column of the gnd pin
LOAD_PAD = (7.0, 5.0)        # Metal1 to TopMetal1 pads at the load's ends
PLANE_CLEAR = 0.6            # Metal4 plane from other nets (Mn.f for a plane over 10 um)
EMITTER_CLEAR = 2.0          # Metal4 plane from the emitter islands

# The three taps of a shunt device, relative to its first emitter and the emitters' row.
# - Emitter: the PCell's Metal2 band carries full via arrays up to a Metal5 band and two rows
#   of TopVia1 into the strap.
# - Collector: Metal1 drawn out above the bar carries Via1 rows into Metal2 and Metal3
#   plates, whose Via3 array lands on the Metal4 plane over the device.
# - Base: Metal1 drawn out below the bar carries Via1 rows into a Metal2 strip, which runs to
#   the arm's base riser beside the column.
# The collector and base plates keep about 0.9 um from the emitter band and the plane 2 um
# from its Metal4, because every femtofarad between the emitter and gnd adds to the arm's
# off capacitance. The plane at 1 um gave 4.4 fF more on each shunt pin in the extraction.
EMITTER_BAND = (-0.925, -0.785, 17.575, 0.77)
COLLECTOR_METAL = (-1.525, 1.02, 18.175, 3.9)
COLLECTOR_VIAS = 1.75
COLLECTOR_PLATE = (-1.525, 1.7, 18.175, 4.2)
BASE_METAL = (-0.975, -3.0, 17.625, -1.02)
BASE_STRIP = (-3.0, -1.6)
RISER_W = 1.5
RISER_GAP = 0.5              # from the collector plate to the riser


def shunt(arm, number, x, y, riser):
    """One shunt device: emitter up to the strap, collector into the plane, base to the riser."""
    net = f"shunt_{arm}"
    core.place("npn13G2", x, y, Nx=SHUNT_NX)

    # Emitter: the PCell's Metal2 band up to Metal5, TopVia1 into the strap
    emitter = path(f"e_{arm}{number}", "emitter to shunt pin", EMITTER_BUDGET, SHUNT_MA)
    band = (x + EMITTER_BAND[0], y + EMITTER_BAND[1], x + EMITTER_BAND[2], y + EMITTER_BAND[3])
    core.tower(net, *band, "M2", "M5", [emitter])
    # The strap around the band gives the TopVia1 their 0.42 um enclosure.
    core.cuts(net, "TV1", *band, [emitter], enclosure=(0.1, 0.1))
    emitter.metal("TM1", TOP - y, band[2] - band[0] + 2 * STRAP_MARGIN)

    # Collector: Metal1 above the bar, Via1 rows into the plates, Via3 into the plane
    collector = path(f"c_{arm}{number}", "collector bars to the Metal4 plane", COLLECTOR_BUDGET, SHUNT_MA)
    metal = (x + COLLECTOR_METAL[0], y + COLLECTOR_METAL[1], x + COLLECTOR_METAL[2], y + COLLECTOR_METAL[3])
    width = metal[2] - metal[0]
    core.box("gnd", "M1", *metal)
    collector.metal("M1", (COLLECTOR_VIAS + COLLECTOR_METAL[3]) / 2 - 1.46, width)
    core.cuts("gnd", "V1", metal[0], y + COLLECTOR_VIAS, metal[2], metal[3], [collector])
    top = min(y + COLLECTOR_PLATE[3], TOP)
    plate = (x + COLLECTOR_PLATE[0], y + COLLECTOR_PLATE[1], x + COLLECTOR_PLATE[2], top)
    core.box("gnd", "M2", *plate)
    collector.metal("M2", (plate[3] - plate[1]) / 2, width)
    core.cuts("gnd", "V2", *plate, [collector])
    collector.metal("M3", (plate[3] - plate[1]) / 2, width)
    core.cuts("gnd", "V3", plate[0], band[3] + EMITTER_CLEAR, plate[2], plate[3], [collector])

    # Base: Metal1 below the bar, Via1 rows into a strip out to the riser
    base = (x + BASE_METAL[0], y + BASE_METAL[1], x + BASE_METAL[2], y + BASE_METAL[3])
    core.box(f"base_{arm}", "M1", *base)
    strip = (min(base[0], riser[0]), y + BASE_STRIP[0], max(base[2], riser[1]), y + BASE_STRIP[1])
    count = core.cuts(f"base_{arm}", "V1", base[0], strip[1], base[2], strip[3])
    core.box(f"base_{arm}", "M2", *strip)
    return dict(emitter=emitter, collector=collector, base_cuts=count, band=band, strip=strip)


def column(arm, x, riser_side):
    """Three shunt devices under one strap, their bases joined by a riser at one side."""
    if riser_side == "right":
        riser = (x + COLLECTOR_PLATE[2] + RISER_GAP, x + COLLECTOR_PLATE[2] + RISER_GAP + RISER_W)
    else:
        riser = (x + COLLECTOR_PLATE[0] - RISER_GAP - RISER_W, x + COLLECTOR_PLATE[0] - RISER_GAP)
    devices = [shunt(arm, number, x, Y_FIRST - (number - 1) * PITCH, riser) for number in range(1, SHUNTS + 1)]
    left = x + EMITTER_BAND[0] - STRAP_MARGIN
    right = x + EMITTER_BAND[2] + STRAP_MARGIN
    bottom = devices[-1]["band"][1] - STRAP_MARGIN
    core.box(f"shunt_{arm}", "TM1", left, bottom, right, TOP)
    core.pin(f"shunt_{arm}", "TM1", (left + right) / 2, TOP - 0.5)
    for number in range(1, SHUNTS + 1):
        length = TOP - (Y_FIRST - (number - 1) * PITCH)
        straps.append((f"shunt_{arm}", f"shunt device {number} to pin", length, right - left))
    return dict(devices=devices, riser=riser, left=left, right=right)


# MOS
def gate_head(gate, cell, trans, y, finger, flip):
    """A contacted poly head beyond the far end of the strips, and its Metal1 bar."""
    sign = -1 if flip else 1
    poly = [box for box in shapes(cell, trans, 5) if box.height() > 0.2]
    strips = shapes(cell, trans, 8)
    strip_end = max(box.top - y for box in strips) if not flip else max(y - box.bottom for box in strips)
    near = max(finger + 0.20, strip_end + 0.18)
    centre = near + 0.13
    fingers = sorted({(box.left + box.right) / 2 for box in poly})
    left, right = min(box.left for box in poly), max(box.right for box in poly)
    middle = (left + right) / 2
    # A contact is wider than a 0.13 um finger, so the head reaches past the outer ones.
    core.box(gate, "GatPoly", min(left, fingers[0] - 0.15), y + sign * (finger + 0.10),
             max(right, fingers[-1] + 0.15), y + sign * (centre + 0.15))
    for finger_x in fingers:
        core.pad(gate, "Cont", finger_x, y + sign * centre, 0.16)
    bar = (min(left, fingers[0] - 0.13), y + sign * centre - 0.13, max(right, fingers[-1] + 0.13),
           y + sign * centre + 0.13)
    core.box(gate, "M1", *bar)
    return dict(bar=bar, y=y + sign * centre, middle=middle)


def mos(model, x, y, size, gate, flip=False):
    """One MOS with its gate head; y is the strip end away from the head. Returns strips and head."""
    cell, trans = core.place(model, x, y, mirror=flip, w=f"{size['w']}u", l=f"{size['l']}u", ng=str(size["ng"]))
    head = gate_head(gate, cell, trans, y, size["w"] / size["ng"], flip)
    return dict(strips=sorted(shapes(cell, trans, 8), key=lambda box: box.left), head=head)


# BLOCK
# The block's bottom plate rises on Metal5 above the block to a TopVia1 array under the
# arm_antenna strap, and ant enters its top plate from the left edge.
block_top = TOP - MIM_CLEAR - ARM_RISE
block = core.capacitor(BLOCK_C, 2.0, block_top - BLOCK_C)
ant = path("block_ant", "ant pin to block top plate", PLATE_BUDGET)
core.box("ant", "TM1", 0, block.bottom + 0.38, block.left + 2.0, block.top - 0.38)
ant.metal("TM1", block.center().x, block.height() - 0.76)
straps.append(("ant", "pin to block top plate", block.center().x, block.height() - 0.76))
core.pin("ant", "TM1", 0.5, block.center().y)

arm = path("block_arm", "block bottom plate to arm_antenna pin", PLATE_BUDGET)
plate_width = block.width() + 1.2
core.box("arm_antenna", "M5", block.left - 0.6, block.top, block.right + 0.6, TOP)
arm.metal("M5", block.height() / 2 + MIM_CLEAR + ARM_RISE / 2, plate_width)
core.box("arm_antenna", "TM1", block.left - 0.6, block.top + MIM_CLEAR, block.right + 0.6, TOP)
core.cuts("arm_antenna", "TV1", block.left - 0.6, block.top + MIM_CLEAR, block.right + 0.6, TOP, [arm])
strap("arm_antenna", "block bottom plate to pin", block.left - 0.6, block.right + 0.6,
      block.top + MIM_CLEAR + ARM_RISE / 2, [arm])

# ANTENNA COLUMN
antenna_x = block.right + 0.6 + TM1_SPACE + STRAP_MARGIN - EMITTER_BAND[0]
antenna = column("antenna", antenna_x, "right")

# JUNCTION
# Its top plate rises straight to com. The bottom plate reaches the plane through Via4 arrays
# on Metal5 below and to the right, and the gnd pin's column takes TopVia1 from the right one.
junction = core.capacitor(JUNCTION_C, antenna["right"] + MIM_CLEAR, TOP - 0.6 - JUNCTION_C)
com = path("junction_com", "junction top plate to com pin", PLATE_BUDGET)
strap("com", "junction top plate to pin", junction.left, junction.right, junction.center().y, [com])
ground_left = junction.right + MIM_CLEAR
ground_right = ground_left + GROUND_W
ground_bottom = junction.bottom - 0.6 - 3.0
junction_ground = path("junction_gnd", "junction bottom plate to the Metal4 plane", PLATE_BUDGET)
below = (junction.left - 0.6, ground_bottom, ground_right, junction.bottom - 0.6)
side = (junction.right + 0.6, ground_bottom, ground_right, TOP)
core.box("gnd", "M5", *below)
core.box("gnd", "M5", *side)
junction_ground.metal("M5", (junction.height() + 1.2) / 2, junction.width() + 1.2)
side_count = core.cuts("gnd", "V4", side[0], below[3] + 0.3, side[2], side[3])
junction_ground.cuts("V4", core.cuts("gnd", "V4", *below) + side_count, below[3] - below[1])

# The gnd pin on the top edge returns the core's supply current to the coils' ground.
ground_pin = path("gnd", "gnd pin on the top edge to the Metal4 plane", None, SUPPLY_MA)
core.box("gnd", "TM1", ground_left, ground_bottom, ground_right, TOP)
ground_pin.metal("TM1", (TOP - ground_bottom) / 2, GROUND_W)
core.pin("gnd", "TM1", (ground_left + ground_right) / 2, TOP - 0.5)
core.cuts("gnd", "TV1", ground_left, ground_bottom, ground_right, TOP, [ground_pin])
ground_pin.cuts("V4", side_count, GROUND_W)
straps.append(("gnd", "junction bottom plate to pin", (TOP - ground_bottom) / 2, GROUND_W))

# REFERENCE COLUMN
reference_x = ground_right + TM1_SPACE + STRAP_MARGIN - EMITTER_BAND[0]
reference = column("reference", reference_x, "left")

# LOAD
# The rsil stands on its lower end with its upper end under the arm_reference strap. Each
# end takes a Metal1 pad wider than the resistor, which holds enough cuts for the budget.
load_left = reference["right"] + TM1_SPACE
load_x = load_left + LOAD_PAD[0] / 2
load_upper = TOP - LOAD_PAD[1]
load_y = load_upper - LOAD[1] - 0.07
core.place("rsil", load_x - LOAD[0] / 2, load_y, w=f"{LOAD[0]}u", l=f"{LOAD[1]:.3f}u", b="0")
load_arm = path("load_arm", "load upper end to arm_reference pin", LOAD_BUDGET, LOAD_MA)
pad = (load_left, load_upper, load_left + LOAD_PAD[0], TOP)
load_arm.metal("M1", LOAD_PAD[1] / 2, LOAD_PAD[0])
core.tower("arm_reference", *pad, "M1", "TM1", [load_arm])
strap("arm_reference", "load upper end to pin", pad[0], pad[2], (pad[1] + pad[3]) / 2, [load_arm])
load_lower = load_y - 0.07
load_ground = path("load_gnd", "load lower end to the Metal4 plane", LOAD_BUDGET, LOAD_MA)
ground_pad = (load_left, load_lower - LOAD_PAD[1], load_left + LOAD_PAD[0], load_lower)
load_ground.metal("M1", LOAD_PAD[1] / 2, LOAD_PAD[0])
core.tower("gnd", *ground_pad, "M1", "M4", [load_ground])
WIDTH = pad[2] + 1.0


# FEEDS
# Each pMOS feed carries its arm's base current, 1 mA in each inner strip, which no single
# Metal2 stripe at the PCell's 0.51 um strip pitch can carry. So each strip takes a Via1
# column and Metal2, Metal3 and Metal4 stripes stacked over it: the drains run up into
# the arm's base riser and the sources down into a bus to vcc.
STRIPE_W = 0.29
FEED_GATE_X = -0.8           # gate stack, from the feed's left edge
DRAIN_BUS = (2.9, 3.9)       # above the feed's strips
SOURCE_BUS = (-2.2, -0.8)
HOLD_OFFSET = -5.0           # hold nMOS, from the feed
FEED_BOTTOM = Y_FIRST - (SHUNTS - 1) * PITCH - 3.33 - 0.3 - DRAIN_BUS[1]


def feed(arm, x, y, gate):
    """The feed pMOS at (x, y) with its NWell tie, the hold nMOS beside it and a substrate tie."""
    base = f"base_{arm}"
    placed = mos("pmos", x, y, FEED, gate)
    head = placed["head"]
    strips = placed["strips"]

    # Gate bar out to the left, up to Metal3
    core.box(gate, "M1", x + FEED_GATE_X - 0.2, head["bar"][1], head["bar"][2], head["bar"][3])
    core.stack(gate, x + FEED_GATE_X, head["y"], "M1", "M3")

    # Stripes: sources down to the vcc bus, drains up to the riser
    feed_path = path(f"feed_{arm}", "vcc bus to the feed's source strips", None, FEED_MA)
    base_path = path(f"base_{arm}", "feed's drain strips to the shunt device bases", None, FEED_MA)
    strip_ma = FEED_MA / (FEED["ng"] / 2)
    for index, strip in enumerate(strips):
        middle = strip.center().x
        drain = index % 2 == 1
        net = base if drain else "vcc"
        low, high = (y, y + DRAIN_BUS[1]) if drain else (y + SOURCE_BUS[0], y + FEED["w"] / FEED["ng"])
        count = core.cuts(net, "V1", middle - STRIPE_W / 2, y, middle + STRIPE_W / 2, y + FEED["w"] / FEED["ng"])
        for layer in ("M2", "M3", "M4"):
            core.box(net, layer, middle - STRIPE_W / 2, low, middle + STRIPE_W / 2, high)
        # The bus takes its own arrays where the stripe enters it.
        inner = (y + SOURCE_BUS[1] + 0.3, high) if not drain else (low, y + DRAIN_BUS[0] - 0.3)
        core.cuts(net, "V2", middle - STRIPE_W / 2, inner[0], middle + STRIPE_W / 2, inner[1])
        core.cuts(net, "V3", middle - STRIPE_W / 2, inner[0], middle + STRIPE_W / 2, inner[1])
        if index in (1, 2):  # a drain and the middle source, which serve two fingers each
            wire = base_path if drain else feed_path
            wire.cuts("V1", count, STRIPE_W, strip_ma)
            # Three stripes in parallel, counted as one Metal2 stripe of their joint width.
            wire.metal("M2", high - low, 3 * STRIPE_W, strip_ma)
    core.tower(base, x - 0.2, y + DRAIN_BUS[0], x + 2.54, y + DRAIN_BUS[1], "M2", "M4")
    core.tower("vcc", x - 0.2, y + SOURCE_BUS[0], x + 4.0, y + SOURCE_BUS[1], "M2", "M4")
    feed_path.metal("M2", 2.0, 3 * (SOURCE_BUS[1] - SOURCE_BUS[0]))

    # NWell tie to vcc
    core.place("ntap1", x + 3.0, y + 0.5, w="1u", l="1u")
    core.stack("vcc", x + 3.5, y + 1.0, "M1", "M2")
    core.line("vcc", "M2", x + 3.5, y + SOURCE_BUS[1] - 0.2, x + 3.5, y + 1.0, 0.4)
    core.box("vcc", "NWell", x - 0.31, y - 0.31, x + 4.24, y + 2.31)

    # Hold nMOS: source to the plane, drain up to the base riser, gate to the feed's gate line.
    # Each stack into the plane takes two cuts a side, as the plane is wider than 1.4 um.
    hold_x, hold_y = x + HOLD_OFFSET, y + 0.8
    hold = mos("nmos", hold_x, hold_y, HOLD, gate)
    strips = hold["strips"]
    source, drain = strips[0].center(), strips[-1].center()
    core.line("gnd", "M1", source.x, hold_y - 0.9, source.x, source.y, 0.16)
    core.stack("gnd", source.x, hold_y - 0.9, "M1", "M4", count=2)
    core.box(base, "M1", drain.x - 0.08, strips[-1].bottom, drain.x + 0.55, strips[-1].top)
    riser_x = drain.x + 0.4
    core.line(base, "M1", riser_x, strips[-1].bottom, riser_x, y + DRAIN_BUS[1] - 0.5, 0.16)
    core.stack(base, riser_x, y + DRAIN_BUS[1] - 0.5, "M1", "M2")
    core.line(base, "M2", riser_x, y + DRAIN_BUS[1] - 0.5, x, y + DRAIN_BUS[1] - 0.5, 0.4)
    gate_bar = hold["head"]
    core.line(gate, "M1", gate_bar["middle"], gate_bar["y"], gate_bar["middle"], head["y"], 0.16)
    core.stack(gate, gate_bar["middle"], head["y"], "M1", "M3")
    core.line(gate, "M3", gate_bar["middle"], head["y"], x + FEED_GATE_X, head["y"], 0.4)
    core.place("ptap1", hold_x - 1.7, hold_y - 0.35, w="1u", l="1u")
    core.stack("gnd", hold_x - 1.2, hold_y + 0.15, "M1", "M4", count=2)
    return dict(feed=feed_path, base=base_path, gate=(gate_bar["middle"], head["y"]),
                vcc=(x + 1.9, y + SOURCE_BUS[0]), right=x + 4.24)


def riser(arm, columns, feed_y):
    """The base riser from the feed's drain bus up past every device's base strip."""
    left, right = columns["riser"]
    top = columns["devices"][0]["strip"][3]
    core.box(f"base_{arm}", "M2", left, feed_y + DRAIN_BUS[0], right, top)
    core.box(f"base_{arm}", "M3", left, feed_y + DRAIN_BUS[0], right, top)
    core.cuts(f"base_{arm}", "V2", left, feed_y + DRAIN_BUS[1] + 0.3, right, top)


antenna_feed_x = sum(antenna["riser"]) / 2 - 1.17
reference_feed_x = sum(reference["riser"]) / 2 - 1.17
antenna_feed = feed("antenna", antenna_feed_x, FEED_BOTTOM, "dicke_b")
reference_feed = feed("reference", reference_feed_x, FEED_BOTTOM, "dicke_buffered")
for arm, columns, fed in (("antenna", antenna, antenna_feed), ("reference", reference, reference_feed)):
    riser(arm, columns, FEED_BOTTOM)
    wire = fed["base"]
    # Metal2 and Metal3 of the riser in parallel, counted as one Metal2 riser of twice the width.
    wire.metal("M2", columns["devices"][0]["strip"][1] - FEED_BOTTOM - DRAIN_BUS[0], 2 * RISER_W, FEED_MA)
    fewest = min(device["base_cuts"] for device in columns["devices"])
    wire.metal("M2", columns["devices"][0]["strip"][2] - columns["devices"][0]["strip"][0],
               BASE_STRIP[1] - BASE_STRIP[0], FEED_MA / SHUNTS)
    wire.cuts("V1", fewest, None, FEED_MA / SHUNTS)

# INVERTERS
# Input and buffer inverters under the antenna column, each a pMOS over an nMOS with the
# output strip joined between them and the two gate heads joined on Metal3 at the left.
INVERTER_GAP = 2.6
GATE_X = -0.6
inverter_x = antenna_x - 3.0
inverter_y = FEED_BOTTOM
n_top = inverter_y - INVERTER_GAP
vcc_track = inverter_y - 0.6
gnd_track = n_top + 0.6
output_y = (vcc_track + gnd_track) / 2
inverters = []
for index, (gate, output) in enumerate((("dicke", "dicke_b"), ("dicke_b", "dicke_buffered"))):
    x = inverter_x + 3.0 * index
    p = mos("pmos", x, inverter_y, INVERTER_P, gate)
    n = mos("nmos", x, n_top, INVERTER_N, gate, flip=True)
    source_x, drain_x = p["strips"][0].center().x, p["strips"][-1].center().x
    core.line(output, "M1", drain_x, n_top, drain_x, inverter_y, 0.16)
    core.stack(output, drain_x, output_y, "M1", "M2")
    core.line("vcc", "M1", source_x, vcc_track, source_x, inverter_y, 0.16)
    core.stack("vcc", source_x, vcc_track, "M1", "M2")
    core.line("gnd", "M1", source_x, n_top, source_x, gnd_track, 0.16)
    core.stack("gnd", source_x, gnd_track, "M1", "M2")
    for head in (p["head"], n["head"]):
        core.box(gate, "M1", x + GATE_X - 0.2, head["bar"][1], head["bar"][2], head["bar"][3])
        core.stack(gate, x + GATE_X, head["y"], "M1", "M3")
    core.line(gate, "M3", x + GATE_X, n["head"]["y"], x + GATE_X, p["head"]["y"], 0.4)
    inverters.append(dict(x=x, output=(drain_x, output_y), gate_low=n["head"]["y"], gate_high=p["head"]["y"]))
inverters_right = inverter_x + 3.0 + 0.81

# Input's output to the buffer's gate line, and on along the feed's gate line
first, second = inverters
core.line("dicke_b", "M2", first["output"][0], output_y, second["x"] + GATE_X, output_y, 0.4)
core.stack("dicke_b", second["x"] + GATE_X, output_y, "M2", "M3")
core.line("dicke_b", "M3", second["x"] + GATE_X, second["gate_high"], antenna_feed["gate"][0],
          second["gate_high"], 0.4)

# Supply and ground tracks across both inverters, with their ties
core.line("vcc", "M2", inverter_x, vcc_track, inverters_right + 2.5, vcc_track, 0.4)
core.line("gnd", "M2", inverter_x, gnd_track, inverters_right + 1.6, gnd_track, 0.4)
tap_x = inverters_right + 1.0
core.place("ntap1", tap_x, inverter_y + 0.5, w="1u", l="1u")
core.stack("vcc", tap_x + 0.5, inverter_y + 1.0, "M1", "M2")
core.line("vcc", "M2", tap_x + 0.5, vcc_track, tap_x + 0.5, inverter_y + 1.0, 0.4)
core.box("vcc", "NWell", inverter_x - 0.31, inverter_y - 0.31, tap_x + 1.24, inverter_y + 2.31)
core.place("ptap1", tap_x, n_top - 1.0, w="1u", l="1u")
core.line("gnd", "M1", tap_x + 0.5, gnd_track, tap_x + 0.5, n_top - 0.5, 0.3)
core.stack("gnd", tap_x + 0.5, gnd_track, "M1", "M4", count=2)

# BOTTOM TRACKS
# dicke_buffered runs on Metal2 to the reference feed's gate, and the vcc bus on Metal3
# joins the inverters, both feeds' source buses and the decoupling plate.
BUS_W = 3.0
VCC_W = 2.0
buffered_y = n_top - 3.0
bus_y = buffered_y - 0.6 - BUS_W / 2 - 0.5
output_x = second["output"][0]
core.stack("dicke_buffered", output_x, output_y, "M2", "M3")
core.line("dicke_buffered", "M3", output_x, buffered_y, output_x, output_y, 0.4)
core.stack("dicke_buffered", output_x, buffered_y, "M2", "M3")
core.line("dicke_buffered", "M2", output_x, buffered_y, reference_feed["gate"][0], buffered_y, 0.4)
core.stack("dicke_buffered", reference_feed["gate"][0], buffered_y, "M2", "M3")
core.line("dicke_buffered", "M3", reference_feed["gate"][0], buffered_y, reference_feed["gate"][0],
          reference_feed["gate"][1], 0.4)

supply = path("vcc", "vcc pin to the feeds' source buses", None, SUPPLY_MA)
vcc_x = tap_x + 1.5
bus_left = vcc_x - 0.2
core.stack("vcc", vcc_x, vcc_track, "M2", "M3")
core.line("vcc", "M3", vcc_x, bus_y, vcc_x, vcc_track, 0.4)

# DECOUPLING
# Under the reference column, beside its feed; the top plate comes down to the vcc bus.
# Its island keeps its Metal5 clear of the bottom plate, and the bottom plate reaches the
# plane through a Via4 array on Metal5 at the right.
ISLAND_W = 2.2
island = (reference_feed["right"] + 0.2, bus_y - BUS_W / 2, reference_feed["right"] + 0.2 + ISLAND_W,
          bus_y + BUS_W / 2)
decouple = core.capacitor(DECOUPLE_C, island[2] + 1.0, FEED_BOTTOM + DRAIN_BUS[1] - DECOUPLE_C)
core.box("vcc", "TM1", island[0], island[1], decouple.left + 1.5, island[3])
core.tower("vcc", *island, "M3", "TM1")
core.box("gnd", "M5", decouple.right, decouple.bottom - 0.6, decouple.right + 3.0, decouple.top + 0.6)
core.cuts("gnd", "V4", decouple.right + 0.6, decouple.bottom - 0.6, decouple.right + 3.0, decouple.top + 0.6)

core.run("vcc", "M3", bus_left, bus_y - BUS_W / 2, island[2], bus_y + BUS_W / 2, [supply],
         length=island[0] - bus_left)
for fed in (antenna_feed, reference_feed):
    x_vcc, y_vcc = fed["vcc"]
    core.line("vcc", "M3", x_vcc, bus_y, x_vcc, y_vcc + 0.5, VCC_W)
    fed["feed"].metal("M3", y_vcc - bus_y, VCC_W)
    fed["feed"].metal("M3", abs(x_vcc - bus_left), BUS_W)
BOTTOM = min(block.bottom - 0.6, decouple.bottom - 0.6, bus_y - BUS_W / 2) - 1.5

# PINS AT THE BOTTOM EDGE
dicke_x = first["x"] + GATE_X
core.line("dicke", "M3", dicke_x, BOTTOM, dicke_x, first["gate_low"], 0.4)
core.pin("dicke", "M3", dicke_x, BOTTOM + 0.3)
core.line("vcc", "M3", vcc_x + 2.0, BOTTOM, vcc_x + 2.0, bus_y, VCC_W * 1.5)
supply.metal("M3", bus_y - BOTTOM, VCC_W * 1.5)
core.pin("vcc", "M3", vcc_x + 2.0, BOTTOM + 0.3)

# GROUND PLANE
# Metal4 over the core up to the top edge, under the RF straps too, cleared around every
# other net's Metal4 and under the block, whose bottom plate is on the antenna arm. Each
# TopMetal1 strap is then a line 1.83 um over the plane.
block_keepout = pya.DBox(0, BOTTOM, block.right + 0.6 + 1.0, TOP)
others = pya.Region()
for (net, layer), region in core.drawn.items():
    if layer == "M4" and net != "gnd":
        clear = EMITTER_CLEAR if net.startswith("shunt") else PLANE_CLEAR
        others += region.sized(grid(clear))
others.insert(pya.Box(grid(block_keepout.left), grid(block_keepout.bottom), grid(block_keepout.right),
                      grid(block_keepout.top)))
plane = pya.Region(pya.Box(0, grid(BOTTOM), grid(WIDTH), grid(TOP))) - others
ground = core.drawn.setdefault(("gnd", "M4"), pya.Region())
# Holes on a 15 um pitch keep every part of it under the 30 um that needs a slit.
holes = pya.Region()
for x_hole in range(int(block_keepout.right) + 8, int(WIDTH), 15):
    for y_hole in range(int(TOP) - 8, int(BOTTOM), -15):
        holes.insert(pya.Box(grid(x_hole - 1), grid(y_hole - 1), grid(x_hole + 1), grid(y_hole + 1)))
plane -= holes.not_interacting(ground.sized(grid(1.5))).not_interacting(others.sized(grid(0.3)))
plane = plane.sized(-grid(0.15)).sized(grid(0.15))
ground.insert(plane)
edge = [x_pin for x_pin in range(int(block_keepout.right) + 2, int(WIDTH) - 2)
        if (pya.Region(pya.Box(grid(x_pin - 1.5), grid(BOTTOM + 0.2), grid(x_pin + 1.5), grid(BOTTOM + 1.5)))
            - plane).is_empty()]
if not edge:
    raise SystemExit("the ground plane does not reach the bottom edge")
core.pin("gnd", "M4", edge[len(edge) // 2], BOTTOM + 0.5)

# BUDGETS
# A path over its budget or its current capacity, or a wide wire on one cut, stops the run
# before anything is written.
faults = check_table(read_table(format_table(paths)), [])
if faults:
    print(format_table(paths), end="", file=sys.stderr)
    raise SystemExit("wiring faults:\n" + "\n".join(faults))

# GDS
core.write(GDS, origin=(0, BOTTOM))

# PICTURE
view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 800, int(800 * (TOP - BOTTOM) / WIDTH) + 40)

# WIRING TABLE
with open(TABLE, "w") as stream:
    stream.write(format_table(paths))

# SHUNT DEVICE PATHS
# Each arm's three devices are in parallel, each through its own emitter and collector path.
arm_paths = {}
for arm, columns in (("antenna", antenna), ("reference", reference)):
    conductance = sum(1 / (device["emitter"].resistance() + device["collector"].resistance())
                      for device in columns["devices"])
    arm_paths[arm] = 1 / conductance
with open(PATHS, "w") as stream:
    stream.write("* Generated by layout/spelna_spdt.py (make layout) from the wiring table of the drawn core\n")
    stream.write("* Each arm's three shunt devices, emitter and collector path in series, in parallel, in ohm\n")
    stream.write(".subckt spdt_paths shunt_antenna_device shunt_antenna shunt_reference_device shunt_reference\n")
    for arm in ("antenna", "reference"):
        stream.write(f"R{arm} shunt_{arm}_device shunt_{arm} {arm_paths[arm]:.4f}\n")
    stream.write(".ends spdt_paths\n")


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


# DOCUMENT TABLES
rf_rows = [[wire.name, wire.what, f"{wire.resistance():.3f}", f"{wire.budget:g}"] for wire in paths
           if wire.budget is not None]
dc_rows = [[wire.name, wire.what, f"{wire.current:.3f}", f"{wire.worst_load()[0]:.2f}", wire.worst_load()[1]]
           for wire in paths if wire.current > 0]
strap_rows = [[net, what, f"{length:.2f}", f"{width:.2f}"] for net, what, length, width in straps]
with open(DOCUMENT, "w") as stream:
    stream.write(".. Generated by layout/spelna_spdt.py (make layout) from the drawn core.\n\n")
    stream.write(list_table("RF paths, resistance from cuts and squares (ohm, make layout)",
                            ["Path", "From, to", "Resistance", "Budget"], rf_rows) + "\n")
    stream.write(list_table("DC paths, load against two thirds of the LEF density (make layout)",
                            ["Path", "From, to", "Current (mA)", "Load", "Most loaded segment"], dc_rows) + "\n")
    stream.write(list_table("Drawn straps on TopMetal1 (make layout)", ["Net", "Path", "Length (um)", "Width (um)"],
                            strap_rows))

print(f"spelna_spdt_core {WIDTH:.1f} x {TOP - BOTTOM:.1f} um")
for net, layer, x_pin, y_pin in core.pins:
    print(f"pin {net:16} {layer:3} {x_pin:7.2f} {y_pin - BOTTOM:7.2f}")
for net, what, length, width in straps:
    print(f"strap {net:16} {what:32} {length:6.2f} um x {width:.2f} um")
for arm in ("antenna", "reference"):
    print(f"shunt paths {arm} {arm_paths[arm]:.4f} ohm")
print()
print("Wiring (ohm from cuts and squares, mA, load against two thirds of the LEF density)")
print(format_table(paths), end="")
