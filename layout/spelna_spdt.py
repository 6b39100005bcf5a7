import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import KIT, Drawing, grid  # noqa: E402
from wiring import Path, check_table, format_table, metal_capacity, read_table  # noqa: E402
import wiring  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "spelna_spdt_core.gds")
TABLE = os.path.join(ROOT, "build", "spelna_spdt_core_wiring.txt")
PATHS = os.path.join(ROOT, "build", "spelna_spdt_core_paths.inc")
DOCUMENT = os.path.join(ROOT, "doc", "spelna_spdt_core_wiring.rst")
PNG = os.path.join(ROOT, "doc", "spelna_spdt_core_layout.png")

# DEVICE SIZES
# These follow spice/spelna_spdt_core.sp. Lengths in um, capacitors square.
SHUNT_NX = 9
SHUNTS = 3
JUNCTION_C = 6.2
DECOUPLE_C = 20.0
LOAD = (6.0, 0.9)
FEED = dict(w=13.2, l=0.13, ng=4)
HOLD = dict(w=0.15, l=0.5, ng=1)
INVERTER_P = dict(w=2, l=0.13, ng=1)
INVERTER_N = dict(w=1, l=0.13, ng=1)

# DC CURRENTS
# mA, the highest that the rows allow. The supply row (spdt_supply) holds the switch to 3 mA,
# so no feed or base net carries more, and each of the three devices takes a third of it.
# The on arm's emitter currents leave through the coils and the reference load, so the
# load's ends carry all three.
SUPPLY_MA = 3.0
FEED_MA = SUPPLY_MA
SHUNT_MA = FEED_MA / SHUNTS
LOAD_MA = SHUNTS * SHUNT_MA
BASE_MA = FEED_MA / SHUNTS

# WIRING BUDGETS (ohm)
EMITTER_BUDGET = 0.5
COLLECTOR_BUDGET = 0.5
PLATE_BUDGET = 0.2
LOAD_BUDGET = 0.5

# RF CLEARANCE
# The Metal4 plane keeps this far from every RF net's metal, and the collectors reach it
# through Metal1 to Metal3 towers beside the devices. In the kit's extraction TopMetal1 has
# 19 aF/um2 to a Metal4 plane and 6 aF/um2 to the substrate.
RF_NETS = ("shunt_antenna", "com", "shunt_reference", "arm_reference")
RF_CLEAR = 3.0
BASE_CLEAR = 1.0
PLANE_CLEAR = 0.6            # Metal4 plane from other nets (Mn.f for a plane over 10 um)

core = Drawing("spelna_spdt_core")
keepouts = []   # (x1, y1, x2, y2, clearance) of PCell metal that the plane keeps clear of
straps = []     # (net, what, length, width, layer)
paths = []      # wiring.Path, in the order of the table


def path(name, what, budget=None, current=0.0):
    wire = Path(name, what, budget, current)
    paths.append(wire)
    return wire


def shapes(cell, trans, layer, datatype=0):
    """The boxes of one layer of a placed PCell, in um, each once."""
    found = {}
    for item in cell.begin_shapes_rec(core.layout.layer(layer, datatype)):
        box = item.shape().polygon.transformed(item.trans()).transformed(trans).bbox()
        found[(box.left, box.bottom, box.right, box.top)] = box.to_dtype(core.layout.dbu)
    return sorted(found.values(), key=lambda box: (box.left, box.bottom))


# FLOOR PLAN
# The coils land on the top edge: shunt_antenna, com, gnd, shunt_reference and
# arm_reference from left to right. Each arm's three shunt devices stand side by side in a
# row under the top edge, the junction plate sits between the rows, and the load and the
# decoupling plate at the right. The feeds, the inverters and the supply lie under the rows.
TOP = 60.0
ROW_Y = TOP - 18.6           # shunt devices' origin, their outlines 0.45 um inside the top edge
EDGE = 1.0                   # outlines and metal from the left and right edges

# SHUNT DEVICES
# Each npn13G2 is turned a quarter so that its emitter band runs down from the top edge, and
# every other one is mirrored, so that neighbours face each other with their bases or with
# their collectors. Coordinates are from the device's origin, with the collector side
# positive; the PCell's bars and band in these terms follow.
BAND = (-0.925, 15.725)      # emitter band and collector bar, along the device
BAND_HALF = 0.7775
BAND_OFFSET = -0.0075        # band centre toward the base side
COLLECTOR_BAR = (1.02, 1.46)
BASE_BAR = (1.02, 1.26)
BASE_ENDS = (-0.975, 15.775)
OUTLINE = dict(collector=3.78, base=3.33)   # pSD from the origin
BASE_PITCH = 7.0             # neighbours facing with their bases (pSD.b)
TOWER_W = 2.0                # collector tower, Metal1 to the Metal4 plane
TOWER_LOW = (-2.3, -4.5)     # bottom of its Metal1 and Metal2, and of its Metal3, below the devices

# Emitter stack. The Via2 strip covers the upper part of the band, four cuts across; the
# pads above it are wider and shorter, shifted toward the base, and the TopVia1 land in one
# TopMetal1 strap across the three devices. Every level adds about 25 aF per um of its
# outline to the shunt net, so the stack holds no more cuts than the 0.5 ohm needs. Pads
# shifted toward the collector put 1 fF more on each shunt net, over the collector's Metal1.
STACK_TOP = 15.625
VIA2_LENGTH = 11.0
PAD_LENGTH = 6.0
PAD_W = 3.0
PAD_OFFSET = -0.75
STRAP_MARGIN = 0.35          # TopMetal1 around a pad, for the TopVia1's 0.42 um
BAR_W = 5.0                  # TopMetal1 strap between the pads
# The strap stays on TopMetal1. A pad holds three TopVia2 of 1.1 ohm on their 1.96 um pitch,
# which alone would take most of a device's 0.5 ohm.
PAD_EDGE = max(BAND_HALF, PAD_OFFSET + PAD_W / 2)
COLLECTOR_PITCH = 2 * (PAD_EDGE - BAND_OFFSET + RF_CLEAR) + TOWER_W


def device(arm, number, x, mirror):
    """One shunt device: emitter stack, collector Metal1 out to its side, base Metal1 widened
    down the bar as its current grows. Returns its geometry and wiring."""
    out = 1 if mirror else -1        # collector side in the layout
    core.place("npn13G2", x, ROW_Y, rotation=1, mirror=mirror, Nx=SHUNT_NX)
    centre = x + out * BAND_OFFSET
    net = f"shunt_{arm}"
    keepouts.append((centre - BAND_HALF, ROW_Y + BAND[0], centre + BAND_HALF, ROW_Y + BAND[1], RF_CLEAR))
    keepouts.append((x - out * BASE_BAR[1], ROW_Y + BASE_ENDS[0], x - out * BASE_BAR[0], ROW_Y + BASE_ENDS[1],
                     BASE_CLEAR))

    # Emitter: Via2 strip on the band, wider pads for Via3, Via4 and TopVia1
    emitter = path(f"e_{arm}{number}", "emitter to shunt pin", EMITTER_BUDGET, SHUNT_MA)
    strip_bottom = ROW_Y + STACK_TOP - VIA2_LENGTH
    # The band below the strip carries its own fingers' current up into it, which weighs its
    # squares by the cube of its share of the band.
    below = strip_bottom - (ROW_Y + BAND[0])
    band_length = BAND[1] - BAND[0]
    emitter.metal("M2", below ** 3 / (3 * band_length ** 2), 2 * BAND_HALF)
    core.cuts(net, "V2", centre - BAND_HALF, strip_bottom, centre + BAND_HALF, ROW_Y + STACK_TOP,
              [emitter], width=2 * BAND_HALF)
    pad_centre = centre + out * PAD_OFFSET
    pad = (pad_centre - PAD_W / 2, ROW_Y + STACK_TOP - PAD_LENGTH, pad_centre + PAD_W / 2, ROW_Y + STACK_TOP)
    core.cuts(net, "V3", *pad, [emitter])
    core.cuts(net, "V4", *pad, [emitter])
    core.cuts(net, "TV1", *pad, [emitter], enclosure=(0.1, 0.1))
    strap_pad = (pad[0] - STRAP_MARGIN, pad[1] - STRAP_MARGIN, pad[2] + STRAP_MARGIN, pad[3] + STRAP_MARGIN)
    core.box(net, "TM1", *strap_pad)

    # Collector: Metal1 from the bar out to the tower beside the device
    collector = path(f"c_{arm}{number}", "collector bar to the Metal4 plane", COLLECTOR_BUDGET, SHUNT_MA)

    # Base: Metal1 beside the bar, in four steps wider toward the bottom end, which the feed
    # drives, so that each step carries the fingers' current above it and little more.
    base = f"base_{arm}"
    bar_out = x - out * BASE_BAR[1]
    bar_w = BASE_BAR[1] - BASE_BAR[0]
    steps = 4
    step = (BASE_ENDS[1] - BASE_ENDS[0]) / steps
    for index in range(steps):
        width = 1.05 * (1 - index / steps) * BASE_MA / metal_capacity("M1", 1.0)
        if width - bar_w > 0.05:
            # The top step passes the bar's end alone, so it is never under Metal1's 0.16 um.
            low = ROW_Y + BASE_ENDS[0] + index * step
            core.box(base, "M1", bar_out, low, bar_out - out * max(width - bar_w, 0.16), low + step + 0.2)
    bottom_width = 1.05 * BASE_MA / metal_capacity("M1", 1.0)
    return dict(x=x, out=out, centre=centre, pad=pad, strap_pad=strap_pad, emitter=emitter,
                collector=collector, bottom_width=bottom_width)


def tower(x1, x2, wires, shared, top):
    """A collector tower from Metal1 to the Metal4 plane over the devices' length and on below
    them, Metal2 down to the bases' branch and Metal3 past it; Via3 only below top, where the
    plane may be. Each wire takes its share of the cuts."""
    y2 = ROW_Y + BAND[1]
    counts = []
    for via, low, high in (("V1", ROW_Y + TOWER_LOW[0], y2), ("V2", ROW_Y + TOWER_LOW[0], y2),
                           ("V3", ROW_Y + TOWER_LOW[1], top)):
        counts.append((via, core.cuts("gnd", via, x1, low, x2, high)))
    core.box("gnd", "M1", x1, ROW_Y + TOWER_LOW[0], x2, y2)
    core.box("gnd", "M4", x1, ROW_Y + TOWER_LOW[1], x2, top)
    for wire in wires:
        for via, count in counts:
            wire.cuts(via, count // shared, x2 - x1)


def arm(name, x_first, mirrors):
    """Three shunt devices in a row with their emitter strap and pin and their collector
    towers. Returns the devices and the towers."""
    net = f"shunt_{name}"
    xs = [x_first]
    for left, right in zip(mirrors, mirrors[1:]):
        facing_collectors = left and not right
        xs.append(xs[-1] + (COLLECTOR_PITCH if facing_collectors else BASE_PITCH))
    devices = [device(name, number + 1, x, mirror) for number, (x, mirror) in enumerate(zip(xs, mirrors))]

    # Emitter strap: the pads joined at their top on TopMetal1, and the middle pad up to the pin
    top = devices[0]["strap_pad"][3]
    for left, right in zip(devices, devices[1:]):
        core.box(net, "TM1", left["strap_pad"][0], top - BAR_W, right["strap_pad"][2], top)
    middle = devices[1]
    core.box(net, "TM1", middle["strap_pad"][0], top, middle["strap_pad"][2], TOP)
    core.pin(net, "TM1", middle["centre"], TOP - 0.5)
    pin_w = middle["strap_pad"][2] - middle["strap_pad"][0]
    rise = TOP - (middle["pad"][1] + middle["pad"][3]) / 2
    crossings = []
    for number, unit in enumerate(devices, 1):
        along = abs(unit["centre"] - middle["centre"])
        if along > 0:
            unit["emitter"].metal("TM1", along, BAR_W)
            crossings.append(along)
        unit["emitter"].metal("TM1", TOP - top, pin_w)
        straps.append((net, f"shunt device {number} to pin", along + rise, pin_w if along == 0 else BAR_W, "TM1"))
    # The three devices' paths are in parallel behind the rise, so for the arm the rise
    # stands with a third of their mean crossing.
    straps.append((net, "shunt devices to pin, equivalent", rise + sum(crossings) / 3 / 3, BAR_W, "TM1"))

    # Collector towers: one shared where two devices face, one at the outer collector side.
    # Under the strap the plane stops short, so the Via3 stop there too.
    bar_clear = top - BAR_W - RF_CLEAR - 0.3
    towers = []
    for index, unit in enumerate(devices):
        partner = None
        if index + 1 < len(devices) and unit["out"] == 1 and devices[index + 1]["out"] == -1:
            partner = devices[index + 1]
        elif index > 0 and unit["out"] == -1 and devices[index - 1]["out"] == 1:
            continue
        if partner:
            middle_x = (unit["x"] + partner["x"]) / 2
            x1, x2 = middle_x - TOWER_W / 2, middle_x + TOWER_W / 2
            core.box("gnd", "M1", unit["x"] + COLLECTOR_BAR[0], ROW_Y + BAND[0], partner["x"] - COLLECTOR_BAR[0],
                     ROW_Y + BAND[1])
            wires = [unit, partner]
            tower(x1, x2, [wire["collector"] for wire in wires], 2, bar_clear)
        else:
            edge = unit["centre"] + unit["out"] * (PAD_EDGE + RF_CLEAR)
            x1, x2 = sorted((edge, edge + unit["out"] * TOWER_W))
            core.box("gnd", "M1", min(x1, unit["x"] + unit["out"] * COLLECTOR_BAR[0]), ROW_Y + BAND[0],
                     max(x2, unit["x"] + unit["out"] * COLLECTOR_BAR[0]), ROW_Y + BAND[1])
            wires = [unit]
            tower(x1, x2, [unit["collector"]], 1, ROW_Y + BAND[1])
        for wire in wires:
            near = x1 if wire["out"] == 1 else x2
            lateral = abs(near - (wire["x"] + wire["out"] * sum(COLLECTOR_BAR) / 2))
            wire["collector"].metal("M1", lateral, BAND[1] - BAND[0])
        towers.append((x1, x2))
    return dict(devices=devices, towers=towers)


# ANTENNA ROW
# Bases outward at the left edge, collectors facing between the first two devices, bases
# facing between the last two, and the last collector toward the junction.
antenna_x = EDGE + OUTLINE["base"]
antenna = arm("antenna", antenna_x, [True, False, True])

# JUNCTION
# The top plate rises straight to com. The bottom plate reaches the plane through a Via4
# array on a Metal5 skirt below it, far enough from the com strap for the plane.
JUNCTION_CLEAR = RF_CLEAR - 0.55                  # MIM edge to the plane
junction_left = antenna["towers"][-1][1] + JUNCTION_CLEAR
junction = core.capacitor(JUNCTION_C, junction_left, TOP - 1.2 - JUNCTION_C)
keepouts.append((junction.left + 0.55, junction.bottom + 0.55, junction.right - 0.55, junction.top - 0.55,
                 RF_CLEAR))
com = path("junction_com", "junction top plate to com pin", PLATE_BUDGET)
com_strap = (junction.left + 0.55, junction.top - 0.55, junction.right - 0.55, TOP)
core.box("com", "TM1", *com_strap)
com.metal("TM1", junction.height() / 2 + TOP - junction.top, junction.width() - 1.1)
core.pin("com", "TM1", junction.center().x, TOP - 0.5)
straps.append(("com", "junction top plate to pin", TOP - junction.center().y, junction.width() - 1.1, "TM1"))

reference_tower_left = junction.right + JUNCTION_CLEAR
junction_ground = path("junction_gnd", "junction bottom plate to the Metal4 plane", PLATE_BUDGET)
skirt = (antenna["towers"][-1][0], junction.bottom + 0.55 - RF_CLEAR - 2.6, reference_tower_left + TOWER_W,
         junction.bottom - 0.6)
core.box("gnd", "M5", junction.left - 0.6, skirt[3], junction.right + 0.6, junction.bottom)
core.box("gnd", "M5", *skirt)
array_top = junction.bottom + 0.55 - RF_CLEAR
junction_ground.metal("M5", junction.height() / 2 + junction.bottom - (skirt[1] + array_top) / 2,
                      junction.width() + 1.2)
core.cuts("gnd", "V4", skirt[0], skirt[1], skirt[2], array_top, [junction_ground])

# REFERENCE ROW
# The mirror of the antenna row: the first collector toward the junction, bases facing
# between the first two devices, collectors facing between the last two, bases outward.
reference_x = reference_tower_left + TOWER_W + RF_CLEAR + PAD_EDGE - BAND_OFFSET
reference = arm("reference", reference_x, [False, True, False])

# The gnd pin on the top edge returns the core's supply current to the coils' ground, down
# the reference row's first tower.
ground_pin = path("gnd", "gnd pin on the top edge to the Metal4 plane", None, SUPPLY_MA)
ground_x1, ground_x2 = reference["towers"][0]
ground_bottom = TOP - 6.0
core.box("gnd", "TM1", ground_x1, ground_bottom, ground_x2, TOP)
core.pin("gnd", "TM1", (ground_x1 + ground_x2) / 2, TOP - 0.5)
core.tower("gnd", ground_x1, ground_bottom, ground_x2, TOP - 0.6, "M4", "M5", [ground_pin])
core.cuts("gnd", "TV1", ground_x1, ground_bottom, ground_x2, TOP - 0.6, [ground_pin], enclosure=(0.1, 0.42))
ground_pin.metal("TM1", (TOP - ground_bottom) / 2, TOWER_W)
straps.append(("gnd", "pin to the Metal4 plane", TOP - ground_bottom, TOWER_W, "TM1"))

# LOAD
# The rppd lies across under the arm_reference pin. Its upper end takes a Metal1 pad with a
# tower to TopMetal1 and the pin, its lower end a Metal1 pad that reaches the plane well
# below the upper one.
LOAD_PAD_W = LOAD[0] + 0.6
UPPER_PAD = 4.0
LOWER_PAD = 4.6
last = reference["devices"][-1]
load_left = last["x"] + OUTLINE["base"] + 2.0
load_y = TOP - 0.6 - UPPER_PAD - 1.03
cell, trans = core.place("rppd", load_left + 0.3, load_y, w=f"{LOAD[0]}u", l=f"{LOAD[1]}u", b="0")
ends = core.terminals(cell, trans)
load_arm = path("load_arm", "load upper end to arm_reference pin", LOAD_BUDGET, LOAD_MA)
upper = (load_left, ends[1].bottom, load_left + LOAD_PAD_W, TOP - 0.6)
core.box("arm_reference", "M1", *upper)
load_arm.metal("M1", 0.5 * UPPER_PAD, LOAD_PAD_W)
core.tower("arm_reference", upper[0], upper[1] + 0.35, upper[2], upper[3], "M1", "M5", [load_arm])
core.cuts("arm_reference", "TV1", upper[0], upper[1] + 0.35, upper[2], upper[3], [load_arm], enclosure=(0.1, 0.42))
core.box("arm_reference", "TM1", upper[0], upper[1] + 0.35, upper[2], TOP)
core.pin("arm_reference", "TM1", (upper[0] + upper[2]) / 2, TOP - 0.5)
load_arm.metal("TM1", 0.6, LOAD_PAD_W)
straps.append(("arm_reference", "load upper end to pin", TOP - (upper[1] + upper[3]) / 2, LOAD_PAD_W, "TM1"))

load_ground = path("load_gnd", "load lower end to the Metal4 plane", LOAD_BUDGET, LOAD_MA)
lower = (load_left, ends[0].top - LOWER_PAD - 0.3, load_left + LOAD_PAD_W, ends[0].top)
core.box("gnd", "M1", *lower)
landing = (lower[0], lower[1], lower[2], upper[1] - RF_CLEAR - 0.1)
load_ground.metal("M1", ends[0].top - landing[3] + (landing[3] - landing[1]) / 2, LOAD_PAD_W)
core.tower("gnd", *landing, "M1", "M4", [load_ground])
right_edge = upper[2] + EDGE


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


# FEEDS
# Each pMOS feed stands under the two bases that face each other, its drains straight up
# into their joint. It carries its arm's base current, 1.5 mA in each inner strip, which no
# single Metal2 stripe at the PCell's 0.51 um strip pitch can carry, so each strip takes a
# Via1 column and a Metal2 stripe, with Metal3 and Metal4 stripes where its current needs
# them. Full stacks on every strip put 11 fF between each base and vcc, and these 6 fF. The
# third base takes a Metal2 branch under the row.
STRIPE_W = 0.29
STRIPE_M2 = 0.2              # Metal2 over a strip, narrow for the space to its neighbours
STRIPE_WIDE = 0.73           # Metal4 near the bus, to the edges of the neighbours' Metal3
WIDE_SPACE = 0.22            # from the neighbours' Metal4 (M4.b and the grid)
FINGER = FEED["w"] / FEED["ng"]
DRAIN_BUS = (FINGER + 0.9, FINGER + 1.9)     # above the feed's strips and gate head
SOURCE_BUS = (-2.2, -0.8)
FEED_Y = ROW_Y - OUTLINE["base"] - 0.3 - DRAIN_BUS[1]
JOINT_H = 1.6
BRANCH = (ROW_Y + BASE_ENDS[0] - 2.4, ROW_Y + BASE_ENDS[0] - 1.6)
HOLD_GAP = 1.2


def feed(name, row, gate, side):
    """The feed pMOS under the facing bases with its NWell tie, the hold nMOS beside it on the
    side toward the inverters, the base joint and the branch to the outer base."""
    base = f"base_{name}"
    devices = row["devices"]
    pair = [unit for unit in devices if any(other is not unit and abs(other["x"] - unit["x"]) < BASE_PITCH + 0.01
                                            and (other["x"] - unit["x"]) * unit["out"] < 0 for other in devices)]
    outer = [unit for unit in devices if unit not in pair][0]
    x_mid = sum(unit["x"] for unit in pair) / 2
    x = x_mid - 1.17
    y = FEED_Y
    placed = mos("pmos", x, y, FEED, gate)
    head = placed["head"]
    strips = placed["strips"]

    feed_path = path(f"feed_{name}", "vcc bus to the feed's source strips", None, FEED_MA)
    base_path = path(f"base_{name}", "feed's drain strips to the shunt device bases", None, FEED_MA)
    for index, strip in enumerate(strips):
        middle = strip.center().x
        drain = index % 2 == 1
        net = base if drain else "vcc"
        current = FEED_MA / FEED["ng"] * (1 if index in (0, len(strips) - 1) else 2)
        # The Via1 column takes the least Metal1 and Metal2 across, for the space to the
        # neighbouring strips.
        count = core.cuts(net, "V1", middle - STRIPE_W / 2, y, middle + STRIPE_W / 2, y + FINGER,
                          enclosure=(0.01, 0.005))
        # Metal3 and Metal4 join the stripe only where its current has grown past the layers
        # below, toward the drain bus above or the source bus below, so that drain and source
        # stripes seldom face each other on the same layer.
        bus = (y + FINGER, y + DRAIN_BUS[1]) if drain else (y + SOURCE_BUS[0], y)
        core.box(net, "M2", middle - STRIPE_M2 / 2, min(bus[0], y), middle + STRIPE_M2 / 2,
                 max(bus[1], y + FINGER))
        wire = base_path if drain else feed_path
        if index in (1, 2):
            wire.cuts("V1", count, STRIPE_W, current)
        start = 0.0
        width = 0.0
        for layer, via in (("M2", None), ("M3", "V2"), ("M4", "V3")):
            width += STRIPE_M2 if layer == "M2" else STRIPE_W
            joined = start
            reach = min(FINGER, FINGER * 0.9 * metal_capacity("M2", width) / current)
            if via:
                low, high = (y + start, bus[1]) if drain else (bus[0], y + FINGER - start)
                core.box(net, layer, middle - STRIPE_W / 2, low, middle + STRIPE_W / 2, high)
                # The bus takes its own arrays where the stripe enters it.
                inner = (low, y + DRAIN_BUS[0] - 0.3) if drain else (y + SOURCE_BUS[1] + 0.3, high)
                core.cuts(net, via, middle - STRIPE_W / 2, inner[0], middle + STRIPE_W / 2, inner[1],
                          enclosure=(0.005, 0.05) if via == "V2" else None)
            if index in (1, 2):
                wire.metal("M2", reach - start, width, current * reach / FINGER)
            start = reach
            if reach >= FINGER:
                break
        if current > metal_capacity("M2", width):
            # An inner strip outgrows its three stripes near its bus, so its Metal4 widens
            # there. It starts past the end of the neighbours' Metal4, which carry the same
            # current toward the other bus and so end as far from it as this one's joined.
            wide = max(start, FINGER - joined + WIDE_SPACE)
            low, high = (y + wide, bus[1]) if drain else (bus[0], y + FINGER - wide)
            core.box(net, "M4", middle - STRIPE_WIDE / 2, low, middle + STRIPE_WIDE / 2, high)
            if index in (1, 2):
                wire.metal("M2", wide - start, width, current * wide / FINGER)
            width += STRIPE_WIDE - STRIPE_W
            if index in (1, 2):
                wire.metal("M2", FINGER - wide, width, current)
        if index in (1, 2):
            wire.metal("M2", bus[1] - bus[0], width, current)
    core.tower(base, x - 0.2, y + DRAIN_BUS[0], x + 2.54, y + DRAIN_BUS[1], "M2", "M4")
    core.tower("vcc", x - 0.2, y + SOURCE_BUS[0], x + 2.54, y + SOURCE_BUS[1], "M2", "M4")
    feed_path.metal("M2", 2.0, 3 * (SOURCE_BUS[1] - SOURCE_BUS[0]))

    # Joint of the facing bases, and the riser from the drain bus
    left, right = sorted(pair, key=lambda unit: unit["x"])
    joint_low = ROW_Y + BASE_ENDS[0] - JOINT_H
    core.box(base, "M1", left["x"] + BASE_BAR[0], joint_low, right["x"] - BASE_BAR[0], ROW_Y + BASE_ENDS[0] + 0.2)
    riser = (x - 0.2, y + DRAIN_BUS[0], x + 2.54, joint_low + JOINT_H - 0.1)
    core.box(base, "M2", *riser)
    core.cuts(base, "V1", riser[0], joint_low, riser[2], riser[3])
    base_path.metal("M2", joint_low - y - DRAIN_BUS[1], riser[2] - riser[0])
    base_path.metal("M1", abs(left["x"] - x_mid), JOINT_H, BASE_MA)
    base_path.metal("M1", BASE_ENDS[1] - BASE_ENDS[0], left["bottom_width"], BASE_MA)

    # Branch to the outer base on Metal2, up into its Metal1 at the bottom end
    stub_x = outer["x"] - outer["out"] * (BASE_BAR[0] + outer["bottom_width"] / 2)
    branch_ends = sorted((stub_x, x + 1.17))
    core.box(base, "M2", branch_ends[0] - 0.3, BRANCH[0], branch_ends[1], BRANCH[1])
    core.box(base, "M1", stub_x - outer["bottom_width"] / 2, BRANCH[0], stub_x + outer["bottom_width"] / 2,
             ROW_Y + BASE_ENDS[0] + 0.2)
    core.cuts(base, "V1", stub_x - outer["bottom_width"] / 2, BRANCH[0], stub_x + outer["bottom_width"] / 2,
              BRANCH[1])
    branch = path(f"branch_{name}", "feed's drain bus to the outer shunt device's base", None, BASE_MA)
    branch.metal("M2", branch_ends[1] - branch_ends[0], BRANCH[1] - BRANCH[0])

    # NWell tie to vcc
    tie_x = x + 3.0 if side < 0 else x - 2.0
    core.place("ntap1", tie_x, y + 0.5, w="1u", l="1u")
    core.stack("vcc", tie_x + 0.5, y + 1.0, "M1", "M2")
    core.line("vcc", "M2", tie_x + 0.5, y + SOURCE_BUS[1] - 0.2, tie_x + 0.5, y + 1.0, 0.4)
    core.box("vcc", "NWell", min(x, tie_x) - 0.31, y - 0.31, max(x + 2.34, tie_x + 1.0) + 0.31, y + FINGER + 0.31)
    core.line("vcc", "M2", x - 0.2, y + (SOURCE_BUS[0] + SOURCE_BUS[1]) / 2, tie_x + 0.5,
              y + (SOURCE_BUS[0] + SOURCE_BUS[1]) / 2, SOURCE_BUS[1] - SOURCE_BUS[0])

    # Hold nMOS: source to the plane, drain to the drain bus, gate to the feed's gate line
    gate_x = x - 0.8 if side < 0 else x + 3.14
    core.box(gate, "M1", min(gate_x - 0.2, head["bar"][0]), head["bar"][1], max(gate_x + 0.2, head["bar"][2]),
             head["bar"][3])
    core.stack(gate, gate_x, head["y"], "M1", "M3")
    hold_x = x - HOLD_GAP - 1.24 - 1.0 if side < 0 else max(x + 2.34, tie_x + 1.0) + HOLD_GAP + 0.8
    hold_y = y + 1.2
    hold = mos("nmos", hold_x, hold_y, HOLD, gate)
    # The drain is the strip toward the feed; its riser keeps clear of the gate head.
    near, far = (hold["strips"][0], hold["strips"][-1]) if side > 0 else (hold["strips"][-1], hold["strips"][0])
    source, drain = far.center(), near.center()
    core.line("gnd", "M1", source.x, hold_y - 1.0, source.x, source.y, 0.16)
    core.stack("gnd", source.x, hold_y - 1.0, "M1", "M4", count=2)
    riser_x = drain.x - 0.4 * side
    core.box(base, "M1", min(drain.x, riser_x) - 0.08, near.bottom, max(drain.x, riser_x) + 0.08, near.top)
    core.line(base, "M1", riser_x, near.bottom, riser_x, y + DRAIN_BUS[1] - 0.5, 0.16)
    core.stack(base, riser_x, y + DRAIN_BUS[1] - 0.5, "M1", "M2")
    core.line(base, "M2", riser_x, y + DRAIN_BUS[1] - 0.5, x + 1.17, y + DRAIN_BUS[1] - 0.5, 0.4)
    gate_bar = hold["head"]
    core.line(gate, "M1", gate_bar["middle"], gate_bar["y"], gate_bar["middle"], head["y"], 0.16)
    core.stack(gate, gate_bar["middle"], head["y"], "M1", "M3")
    core.line(gate, "M3", gate_bar["middle"], head["y"], gate_x, head["y"], 0.4)
    tap_x = hold_x + (1.2 + 1.24 if side > 0 else -1.7)
    core.place("ptap1", tap_x, hold_y - 0.35, w="1u", l="1u")
    core.stack("gnd", tap_x + 0.5, hold_y + 0.15, "M1", "M4", count=2)
    return dict(feed=feed_path, base=base_path, gate=(gate_bar["middle"], head["y"]),
                vcc=(x + 1.17, y + SOURCE_BUS[0]), left=min(x - 0.31, hold_x - 2.0),
                right=max(x + 2.65, hold_x + 3.0))


antenna_feed = feed("antenna", antenna, "dicke_b", 1)
reference_feed = feed("reference", reference, "dicke_buffered", -1)

# INVERTERS
# Input and buffer inverters between the feeds, each a pMOS over an nMOS with the output strip
# joined between them and the two gate heads joined on Metal3 at the left.
INVERTER_GAP = 2.6
GATE_X = -0.6
# On the drawing grid, or the cuts of its stacks round to less than 0.19 um.
inverter_x = grid((antenna_feed["right"] + reference_feed["left"]) / 2 - 2.5) / 1000
inverter_y = FEED_Y + 1.0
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

# Input's output to the buffer's gate line, and on along the antenna feed's gate line
first, second = inverters
core.line("dicke_b", "M2", first["output"][0], output_y, second["x"] + GATE_X, output_y, 0.4)
core.stack("dicke_b", second["x"] + GATE_X, output_y, "M2", "M3")
gate_x, gate_y = antenna_feed["gate"]
turn_x = first["x"] + GATE_X - 1.0
core.line("dicke_b", "M2", turn_x, output_y, first["output"][0], output_y, 0.4)
core.stack("dicke_b", turn_x, output_y, "M2", "M3")
core.line("dicke_b", "M3", turn_x, output_y, turn_x, gate_y, 0.4)
core.line("dicke_b", "M3", gate_x, gate_y, turn_x, gate_y, 0.4)

# Buffer's output to the reference feed's gate line
output_x = second["output"][0]
gate_x, gate_y = reference_feed["gate"]
core.stack("dicke_buffered", output_x, output_y, "M2", "M3")
core.line("dicke_buffered", "M3", output_x, output_y, output_x, gate_y, 0.4)
core.line("dicke_buffered", "M3", output_x, gate_y, gate_x, gate_y, 0.4)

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

# SUPPLY
# The vcc bus on Metal3 joins the inverters, both feeds' source buses and the decoupling
# plate under the load.
BUS_W = 3.0
VCC_W = 2.4
bus_y = min(FEED_Y + SOURCE_BUS[0], n_top - 1.5) - 0.6 - BUS_W / 2
supply = path("vcc", "vcc pin to the feeds' source buses", None, SUPPLY_MA)
vcc_x = tap_x + 1.5
core.stack("vcc", vcc_x, vcc_track, "M2", "M3")
core.line("vcc", "M3", vcc_x, bus_y, vcc_x, vcc_track, 0.4)

# DECOUPLING
# Under the reference row's end and the load, its top plate down to the vcc bus through an
# island that keeps its Metal5 clear of the bottom plate, which reaches the plane through a
# Via4 array at the right.
ISLAND_W = 2.2
decouple_top = min(ROW_Y - OUTLINE["base"], landing[1]) - 1.6
decouple = core.capacitor(DECOUPLE_C, reference_feed["right"] + 2.0 + ISLAND_W + 1.0, decouple_top - DECOUPLE_C)
island = (decouple.left - 1.0 - ISLAND_W, bus_y - BUS_W / 2, decouple.left - 1.0, bus_y + BUS_W / 2)
core.box("vcc", "TM1", island[0], island[1], decouple.left + 1.5, island[3])
core.tower("vcc", *island, "M3", "TM1")
core.box("gnd", "M5", decouple.right, decouple.bottom - 0.6, decouple.right + 3.0, decouple.top + 0.6)
core.cuts("gnd", "V4", decouple.right + 0.6, decouple.bottom - 0.6, decouple.right + 3.0, decouple.top + 0.6)
right_edge = max(right_edge, decouple.right + 3.0 + EDGE)
WIDTH = right_edge

bus_left = antenna_feed["vcc"][0] - VCC_W / 2
core.run("vcc", "M3", bus_left, bus_y - BUS_W / 2, island[2], bus_y + BUS_W / 2, [supply],
         length=island[0] - vcc_x)
for fed in (antenna_feed, reference_feed):
    x_vcc, y_vcc = fed["vcc"]
    core.line("vcc", "M3", x_vcc, bus_y, x_vcc, y_vcc + 0.5, VCC_W)
    fed["feed"].metal("M3", y_vcc - bus_y, VCC_W)
    fed["feed"].metal("M3", abs(x_vcc - vcc_x), BUS_W)
BOTTOM = min(decouple.bottom - 0.6, bus_y - BUS_W / 2) - 1.5

# PINS AT THE BOTTOM EDGE
# dicke passes under the vcc bus on Metal2.
dicke_x = first["x"] + GATE_X
under = bus_y - BUS_W / 2 - 0.6
core.line("dicke", "M3", dicke_x, BOTTOM, dicke_x, under, 0.4)
core.stack("dicke", dicke_x, under, "M2", "M3")
core.line("dicke", "M2", dicke_x, under, dicke_x, first["gate_low"], 0.4)
core.pin("dicke", "M3", dicke_x, BOTTOM + 0.3)
core.line("vcc", "M3", vcc_x + 2.0, BOTTOM, vcc_x + 2.0, bus_y, VCC_W * 1.5)
supply.metal("M3", bus_y - BOTTOM, VCC_W * 1.5)
core.pin("vcc", "M3", vcc_x + 2.0, BOTTOM + 0.3)

# GROUND PLANE
# Metal4 over the rest of the core, RF_CLEAR from every RF net's metal on any layer,
# BASE_CLEAR from the bases and PLANE_CLEAR from other nets' Metal4. The plane crosses the
# bases' Metal2 branches, which run under the collector towers' way down to it.
others = pya.Region()
for (net, layer), region in core.drawn.items():
    if net in RF_NETS:
        others += region.sized(grid(RF_CLEAR))
    elif net.startswith("base") and layer != "M2":
        others += region.sized(grid(BASE_CLEAR))
    elif layer == "M4" and net != "gnd":
        others += region.sized(grid(PLANE_CLEAR))
for x1, y1, x2, y2, clear in keepouts:
    others.insert(pya.Box(grid(min(x1, x2) - clear), grid(y1 - clear), grid(max(x1, x2) + clear),
                          grid(y2 + clear)))
plane = core.plane("gnd", "M4", 0, BOTTOM, WIDTH, TOP, others)
edge = [x_pin for x_pin in range(2, int(WIDTH) - 2)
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
for name, row in (("antenna", antenna), ("reference", reference)):
    conductance = sum(1 / (unit["emitter"].resistance() + unit["collector"].resistance())
                      for unit in row["devices"])
    arm_paths[name] = 1 / conductance
with open(PATHS, "w") as stream:
    stream.write("* Generated by layout/spelna_spdt.py (make layout) from the wiring table of the drawn core\n")
    stream.write("* Each arm's three shunt devices, emitter and collector path in series, in parallel, in ohm\n")
    stream.write(".subckt spdt_paths shunt_antenna_device shunt_antenna shunt_reference_device shunt_reference\n")
    for name in ("antenna", "reference"):
        stream.write(f"R{name} shunt_{name}_device shunt_{name} {arm_paths[name]:.4f}\n")
    stream.write(".ends spdt_paths\n")


# DOCUMENT TABLES
rf_rows = wiring.rf_rows(paths)
dc_rows = wiring.dc_rows(paths)
strap_rows = [[net, what, layer, f"{length:.2f}", f"{width:.2f}"] for net, what, length, width, layer in straps]
with open(DOCUMENT, "w") as stream:
    stream.write(".. Generated by layout/spelna_spdt.py (make layout) from the drawn core.\n\n")
    stream.write(wiring.list_table("RF paths, resistance from cuts and squares (ohm, make layout)",
                            ["Path", "From, to", "Resistance", "Budget"], rf_rows) + "\n")
    stream.write(wiring.list_table("DC paths, load against two thirds of the LEF density (make layout)",
                            ["Path", "From, to", "Current (mA)", "Load", "Most loaded segment"], dc_rows) + "\n")
    stream.write(wiring.list_table("Drawn straps, over the cleared plane (make layout)",
                            ["Net", "Path", "Layer", "Length (um)", "Width (um)"], strap_rows))

print(f"spelna_spdt_core {WIDTH:.1f} x {TOP - BOTTOM:.1f} um")
for net, layer, x_pin, y_pin in core.pins:
    print(f"pin {net:16} {layer:3} {x_pin:7.2f} {y_pin - BOTTOM:7.2f}")
for net, what, length, width, layer in straps:
    print(f"strap {net:16} {what:32} {layer:4} {length:6.2f} um x {width:.2f} um")
for name in ("antenna", "reference"):
    print(f"shunt paths {name} {arm_paths[name]:.4f} ohm")
print()
print("Wiring (ohm from cuts and squares, mA, load against two thirds of the LEF density)")
print(format_table(paths), end="")
