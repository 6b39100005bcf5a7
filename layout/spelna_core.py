import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import KIT, Drawing, grid, on_grid  # noqa: E402
from wiring import Path, format_table, highest_current, metal_capacity  # noqa: E402
import wiring  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "spelna_core.gds")
TABLE = os.path.join(ROOT, "build", "spelna_core_wiring.txt")
PATHS = os.path.join(ROOT, "build", "spelna_core_paths.inc")
PNG = os.path.join(ROOT, "doc", "spelna_core_layout.png")

# DEVICE SIZES
# These follow spice/spelna_core.sp and build/*.spice. Lengths in um, capacitors square.
# Each rsil (w, l), vcc to vc, is 13.05 ohm on the kit's model at typical. Stages 3 and 4
# take a wider one so that each end holds 31 Via1 cuts for their current.
STAGES = [
    dict(nx=6, c_in=4.54, damping=None, rsil=(9.0, 15.525)),
    dict(nx=6, c_in=4.54, damping=None, rsil=(9.0, 15.525)),
    dict(nx=4, c_in=3.31, damping=26.44, rsil=(13.0, 22.98)),
    dict(nx=4, c_in=3.31, damping=26.44, rsil=(13.0, 22.98)),
]
FEED = (0.5, 3.6)          # rppd, vbias to base
DAMPING_W = 2.0            # rppd, vc to c
DECOUPLE = 17.38           # cap_cmim, vc to gnd
TRAP_C = 3.56
OUT_C = 5.02

MIRROR = dict(w=40, l=1, ng=2)     # 20 um fingers for 30 mV of Vds above vdsat at slow_cold
MIRROR_UNITS = {"iref": 2, "drain1": 6, "drain2": 6, "drain3": 8, "drain4": 8}
REF_BASE = [(0.5, 56.6, 10), (0.5, 56.6, 10), (0.5, 76.6, 10), (0.5, 76.6, 10)]   # folded in ten
REF_EMITTER = [(10, 1.78), (10, 1.78), (10, 3.06), (10, 3.06)]
REF_DECOUPLE = 32
FILTER = (0.5, 269)
DELAY = (0.5, 376)
FILTER_C, DELAY_C = 52, 34

# name, w, l, ng, source, drain, with the gate on release_b
CUT_PMOS = [
    ("cut1", 240, 0.3, 48, "drain1", "vb1"),
    ("cut2", 240, 0.3, 48, "drain2", "vb2"),
    ("cut3", 320, 0.3, 64, "drain3", "vb3"),
    ("cut4", 320, 0.3, 64, "drain4", "vb4"),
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
    ("switch_p", 16, 0.13, "iref", "charge_b", "gate"),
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
    ("switch_n", 8, 0.13, "iref", "charge", "gate"),
]

# DC CURRENTS
# mA at 85 C and 1.26 V: each stage at the highest current a row allows, 1.12 of its PTAT
# current at 85 C (the crossings' bound) and three sigma of the widest spread of the stage
# currents over the mismatch samples; each reference at a tenth of its stage, and the
# bench's reference at 119 uA with 5%.
PTAT_85 = (85 + 273.15) / (27 + 273.15)
CROSSING_BOUND = 1.12
MISMATCH_SIGMA = 0.13
STAGE_MA = [highest_current(PTAT_85 * current, CROSSING_BOUND, MISMATCH_SIGMA) for current in (3, 3, 4, 4)]
REFERENCE_MA = [current / 10 for current in STAGE_MA]
IREF_MA = 1.05 * 0.119
MIRROR_MA = sum(REFERENCE_MA) + IREF_MA

# WIRING BUDGETS (ohm)
EMITTER_BUDGET = [0.2, 0.2, 0.26, 0.26]
PLATE_BUDGET = 0.2
BASE_BUDGET = 0.3
COLLECTOR_BUDGET = 1.1

core = Drawing("spelna_core")
straps = {}     # net: [(what, length, width)]
paths = []      # wiring.Path, in the order of the table


def path(name, what, budget=None, current=0.0):
    wire = Path(name, what, budget, current)
    paths.append(wire)
    return wire


def strap(net, what, x1, x2, y_from, wires=()):
    """A TopMetal1 strap from y_from up to its pin on the top edge."""
    core.run(net, "TM1", x1, y_from, x2, TOP, wires)
    straps.setdefault(net, []).append((what, TOP - y_from, x2 - x1))
    core.pin(net, "TM1", (x1 + x2) / 2, TOP - 0.5)


def npn(nx, x, y):
    """An npn13G2 with its first emitter at (x, y), and the points where its terminals are taken out."""
    core.place("npn13G2", x, y, Nx=nx)
    last = x + 1.85 * (nx - 1)
    collector_y = y + (1.24 if nx > 1 else 1.13)
    return dict(base=(x - 1.725, y - 1.14), emitter=(x + 1.85 * (nx - 1) / 2, y),
                collector=(last + 1.675, collector_y), first=x, last=last,
                left=x - 3.35, right=last + 3.35, bottom=y - 3.33, top=y + 3.78)


# FLOOR PLAN
TOP = 100.0                  # top edge, where the coil pins sit
FOLD = 11.0                  # longest segment of a folded reference base resistor
Y_Q = TOP - 10.0             # stage emitters
TM1_SPACE = 1.64
MIM_CLEAR = 1.75             # from a MIM edge to the next TopMetal1 of another net, whose plate TopMetal1 may reach the edge
PIN_W = 3.0                  # TopMetal1 straps of the top plates
COLUMN_W = 5.3               # TopMetal1 columns of the bottom plates
COLUMN_RISE = 2.0            # TopVia1 of a bottom plate column above its capacitor
GROUND_W = 6.0               # TopMetal1 straps of the decoupling returns
GROUND_RISE = 5.5            # their Metal5 and TopVia1 above the decoupling capacitor
# The tracks and lines from each mirror output to its reference carry a tenth of the stage
# current, so they are wider than the others and take two rows of cuts.
VB_LINE_W = 0.7
WIDE_NETS = [f"{name}{number}" for name in ("drain", "vb") for number in range(1, len(STAGES) + 1)]

# The three taps of a stage transistor, relative to its first and last emitter and to the
# emitters' row. Each terminal's Metal2 and higher levels keep 1.5 um from the others', and
# no emitter metal below Metal4 lies over the collector's plate, because at 94 GHz the
# capacitance at the base and collector costs more gain than their last tenths of an ohm.
# - Base: Metal1 drawn out below the base bar reaches a tower of every level up to
#   TopMetal1, whose strap rises at the left.
# - Emitter: the device's own Metal2 is drawn out sideways with Metal3 and Metal4 over
#   it, and Metal4 and Metal5 cover the device up to the TopVia1 array of its strap.
# - Collector: Metal1 drawn out above the collector bar carries a Via1 array into a
#   Metal2 plate as tall as its current needs, which rises in a tower at the right.
BASE_PLATE = (-5.525, 3.0, -1.02)                # x from first and last, top from the emitters
BASE_BOTTOM = {6: -6.0, 4: -7.0}                 # the tower's depth for each Nx, enough for 0.3 ohm
BASE_STRAP = (-5.525, -2.1)
BASE_TOWER_TOP = -2.285        # 1.5 um under the emitter's Metal2
EMITTER_BAND = (-0.785, 0.77)                    # the device's own Metal2
# The left wing is the longer, as the right one runs beside the collector plate.
EMITTER_WING = (5.5, 2.5)                        # left, right
EMITTER_PLATE = (-0.925, -0.785, 0.925, 7.5)
EMITTER_STRAP = (-0.46, -0.415)
EMITTER_VIA_BOTTOM = 0.7
# The collector's Metal1 holds three rows of Via1, the first on the bar. The rows above the
# bar draw their current across the Metal1 at the bar's edge, so more rows would take the
# stage 3 and 4 current there over the Metal1 density.
COLLECTOR_ROWS = 3
COLLECTOR_METAL = (-1.525, 1.02, 1.525, 1.02 + 0.1 + 0.19 * COLLECTOR_ROWS + 0.22 * (COLLECTOR_ROWS - 1))
COLLECTOR_PLATE_BOTTOM = 1.01
COLLECTOR_TOWER = (2.425, 6.425)
COLLECTOR_TOWER_BOTTOM = 2.3   # 1.5 um over the emitter's wing
COLLECTOR_MARGIN = 1.1         # collector plate height over what its current needs


def plate_column(net, wire, mim, left):
    """Take a bottom plate out on Metal5 to a TopVia1 array under the TopMetal1 column at left."""
    top = mim.top + COLUMN_RISE
    core.box(net, "M5", mim.right, mim.bottom - 0.6, left + COLUMN_W, top)
    wire.metal("M5", left + COLUMN_W / 2 - mim.right, mim.height() + 1.2)
    core.cuts(net, "TV1", left, mim.bottom - 0.6, left + COLUMN_W, top, [wire])


# STAGES
x = 3.0
previous = None
for number, stage in enumerate(STAGES, start=1):
    s = str(number)
    current = STAGE_MA[number - 1]

    # Input DC block: top plate up to in (rfin), bottom plate up to bNin
    c_in = stage["c_in"]
    block = core.capacitor(c_in, x + 2.0, Y_Q + 4.5 - c_in)
    in_net = "rfin" if number == 1 else ("in" + s)
    plate = path(in_net, "pin to DC block top plate", PLATE_BUDGET)
    if number == 1:
        core.run("rfin", "TM1", 0, block.bottom + 0.38, block.right - 0.38, block.top - 0.38, [plate],
            length=block.center().x)
        straps["rfin"] = [("pin to DC block", block.center().x, c_in - 0.76)]
        core.pin("rfin", "TM1", 0.5, block.center().y)
    else:
        strap(in_net, "DC block to pin", block.left + 0.38, block.right - 0.38, block.center().y, [plate])
    bin_left = block.right + MIM_CLEAR
    bottom = path(f"b{s}in", "DC block bottom plate to pin", PLATE_BUDGET)
    plate_column(f"b{s}in", bottom, block, bin_left)
    strap(f"b{s}in", "DC block to pin", bin_left, bin_left + COLUMN_W, block.center().y, [bottom])
    right = bin_left + COLUMN_W

    if number == 3:
        # Trap capacitor: top plate bridged to the b3in strap, bottom plate up to the trap pin
        trap = core.capacitor(TRAP_C, right + 1.0, Y_Q)
        bridge = path("b3in_trap", "b3in strap to trap top plate", PLATE_BUDGET)
        core.run("b3in", "TM1", right - 0.5, trap.bottom + 0.38, trap.left + 1.0, trap.top - 0.38, [bridge])
        trap_left = trap.right + MIM_CLEAR
        trap_wire = path("trap", "trap bottom plate to pin", PLATE_BUDGET)
        plate_column("trap", trap_wire, trap, trap_left)
        strap("trap", "trap capacitor to pin", trap_left, trap_left + COLUMN_W, trap.center().y, [trap_wire])
        right = trap_left + COLUMN_W

    # Stage transistor
    x0 = right + TM1_SPACE - BASE_STRAP[0]
    q = npn(stage["nx"], x0, Y_Q)
    last = q["last"]

    # Emitter: the device's Metal2 drawn out to both sides with every level over it
    emitter = path(f"e{s}", "emitter to pin", EMITTER_BUDGET[number - 1], current)
    band = (x0 + EMITTER_PLATE[0] - EMITTER_WING[0], Y_Q + EMITTER_BAND[0],
            last + EMITTER_PLATE[2] + EMITTER_WING[1], Y_Q + EMITTER_BAND[1])
    core.tower(f"e{s}", *band, "M2", "M4", [emitter])
    plate_box = (x0 + EMITTER_PLATE[0], Y_Q + EMITTER_PLATE[1], last + EMITTER_PLATE[2], Y_Q + EMITTER_PLATE[3])
    core.box(f"e{s}", "M4", *plate_box)
    core.tower(f"e{s}", *plate_box, "M4", "M5", [emitter])
    strap_x = (x0 + EMITTER_STRAP[0], last + EMITTER_STRAP[1])
    core.cuts(f"e{s}", "TV1", strap_x[0], Y_Q + EMITTER_VIA_BOTTOM, strap_x[1], plate_box[3], [emitter])
    strap(f"e{s}", "emitter to pin", *strap_x, Y_Q + 0.5, [emitter])
    own = path(f"q{s}", "emitter vias inside the npn13G2", None, current)
    own.cuts("V1", 8 * stage["nx"], 0.7)

    # Collector: Metal1 drawn out above the bar with a Via1 array, Metal2 plate to a tower at the right
    collector = path(f"c{s}", "collector to pin", COLLECTOR_BUDGET, current)
    metal = (x0 + COLLECTOR_METAL[0], Y_Q + COLLECTOR_METAL[1], last + COLLECTOR_METAL[2], Y_Q + COLLECTOR_METAL[3])
    core.box(f"c{s}", "M1", *metal)
    collector.metal("M1", (COLLECTOR_METAL[3] - 1.46) / 2, metal[2] - metal[0],
                    current * (COLLECTOR_ROWS - 1) / COLLECTOR_ROWS)
    core.cuts(f"c{s}", "V1", *metal, [collector])
    tower_x = (last + COLLECTOR_TOWER[0], last + COLLECTOR_TOWER[1])
    plate_top = COLLECTOR_PLATE_BOTTOM + math.ceil(COLLECTOR_MARGIN * current / metal_capacity("M2", 1) / 0.05) * 0.05
    plate_top = max(plate_top, COLLECTOR_TOWER_BOTTOM + 2.2)
    core.run(f"c{s}", "M2", metal[0], Y_Q + COLLECTOR_PLATE_BOTTOM, tower_x[1], Y_Q + plate_top, [collector],
        length=sum(tower_x) / 2 - (x0 + last) / 2)
    core.tower(f"c{s}", tower_x[0], Y_Q + COLLECTOR_TOWER_BOTTOM, tower_x[1], Y_Q + plate_top, "M2", "M5", [collector])
    core.cuts(f"c{s}", "TV1", tower_x[0], Y_Q + COLLECTOR_TOWER_BOTTOM, tower_x[1], Y_Q + plate_top, [collector])
    strap(f"c{s}", "collector to pin", *tower_x, Y_Q + (COLLECTOR_TOWER_BOTTOM + plate_top) / 2, [collector])

    # Base: Metal1 drawn out below the bar, a tower under the device set back from the emitter
    base = path(f"b{s}", "base to pin", BASE_BUDGET)
    plate = (x0 + BASE_PLATE[0], Y_Q + BASE_BOTTOM[stage["nx"]], last + BASE_PLATE[1], Y_Q + BASE_PLATE[2])
    base_tower = (plate[0], plate[1], plate[2], Y_Q + BASE_TOWER_TOP)
    core.box(f"b{s}", "M1", *base_tower)
    core.box(f"b{s}", "M1", x0 - 0.975, base_tower[3] - 0.5, last + 0.975, plate[3])
    base.metal("M1", plate[3] - base_tower[3] + (base_tower[3] - plate[1]) / 2, last - x0 + 1.95)
    core.cuts(f"b{s}", "V1", *base_tower, [base])
    core.tower(f"b{s}", *base_tower, "M2", "M5", [base])
    core.cuts(f"b{s}", "TV1", *base_tower, [base])
    strap_y = (base_tower[1] + base_tower[3]) / 2
    base.metal("TM1", (plate[0] + plate[2]) / 2 - (x0 + sum(BASE_STRAP) / 2), base_tower[3] - base_tower[1])
    strap(f"b{s}", "base to pin", x0 + BASE_STRAP[0], x0 + BASE_STRAP[1], strap_y, [base])
    core.substrate_tap(q["left"] - 2.5, plate[1] - 1.1)

    # Base feed under the base plate
    vb_x = x0 - 3.5
    low_end, high_end = core.resistor("rppd", *FEED, vb_x - 0.25, plate[1] - 1.0 - FEED[1])
    core.line(f"b{s}", "M1", vb_x, high_end.y, vb_x, plate[1] + 0.3, 0.3)
    core.stack(f"vb{s}", vb_x, low_end.y, "M1", "M2", count=2)
    vb_top = low_end.y

    # Damping resistor of stages 3 and 4, collector end at the top
    vc_left = tower_x[1] + TM1_SPACE
    if stage["damping"]:
        damping_x = tower_x[1] + 1.4
        low_end, high_end = core.resistor("rppd", DAMPING_W, stage["damping"], damping_x - DAMPING_W / 2,
                                     Y_Q + 4.0 - 0.43 - stage["damping"])
        core.box(f"c{s}", "M2", tower_x[1] - 0.1, high_end.y - 0.3, damping_x + 0.8, Y_Q + plate_top)
        core.cuts(f"c{s}", "V1", damping_x - 0.9, high_end.y - 0.13, damping_x + 0.9, high_end.y + 0.13,
                  enclosure=(0.035, 0.035))
        damping_low = low_end
        vc_left = damping_x + DAMPING_W / 2 + 1.5

    # Collector decoupling under the vc pin, reaching under the next stage
    dec = core.capacitor(DECOUPLE, vc_left - 0.5, Y_Q - 6.0 - DECOUPLE)
    decoupling = path(f"vc{s}", "decoupling top plate to pin", PLATE_BUDGET)
    strap(f"vc{s}", "decoupling to pin", vc_left, vc_left + PIN_W, dec.top - 2.0, [decoupling])
    if stage["damping"]:
        # The damping resistor's vc end joins the top plate through a TopMetal1 tab.
        core.tower(f"vc{s}", damping_x - 1.0, damping_low.y - 1.0, damping_x + 1.0, damping_low.y + 0.9, "M1", "M2")
        core.tower(f"vc{s}", damping_x - 1.0, damping_low.y - 1.0, damping_x + 1.0, damping_low.y + 0.9, "M2", "TM1")
        core.box(f"vc{s}", "TM1", damping_x - 1.0, damping_low.y - 1.0, dec.left + 1.5, damping_low.y + 0.9)

    # Decoupling return: the bottom plate is a net of its own, gndN, which reaches the coils'
    # ground only through its strap from the top edge, so each stage returns through its own
    # strap and no other stage's current crosses it.
    ground_left = vc_left + PIN_W + TM1_SPACE
    ground_return = path(f"gnd{s}", "pin to the decoupling bottom plate", PLATE_BUDGET)
    # Its TopMetal1 keeps 1.64 um from the top plate's own TopMetal1 below it.
    core.box(f"gnd{s}", "M5", ground_left, dec.top, ground_left + GROUND_W, dec.top + GROUND_RISE)
    core.cuts(f"gnd{s}", "TV1", ground_left, dec.top + 1.26, ground_left + GROUND_W, dec.top + GROUND_RISE,
         [ground_return])
    strap(f"gnd{s}", "decoupling return to pin", ground_left, ground_left + GROUND_W, dec.top + 2.4,
          [ground_return])
    right = ground_left + GROUND_W

    # vc down to the supply resistor on TopMetal2
    tab_x = dec.left + 1.5
    core.box(f"vc{s}", "TM1", tab_x, dec.bottom - 3.6, tab_x + 4.0, dec.bottom + 1.5)
    supply = path(f"vc{s}_rsil", "decoupling top plate to the supply resistor", None, current)
    core.cuts(f"vc{s}", "TV2", tab_x, dec.bottom - 3.6, tab_x + 4.0, dec.bottom - 0.6, [supply])
    stage["vc_line"] = (tab_x, tab_x + 4.0, dec.bottom - 2.1)
    stage["supply"] = supply

    # Reference transistor beside its stage, in the same orientation
    xr, yr = q["first"] + 2.5, Y_Q - 13.0
    ref = npn(1, xr, yr)
    reference = path(f"vb{s}", "reference collector to the vb line", None, REFERENCE_MA[number - 1])
    core.cuts(f"vb{s}", "V1", xr - 0.875, ref["collector"][1] - 0.145, xr + 0.875, ref["collector"][1] + 0.145,
         [reference], width=0.44, enclosure=(0.05, 0.02))
    core.run(f"vb{s}", "M2", vb_x - 0.3, yr + 1.01, xr + 0.925, yr + 1.71, [reference])
    core.stack(f"vb{s}", vb_x, ref["collector"][1], "M2", "M3", count=2)
    core.line(f"vb{s}", "M2", vb_x, min(vb_top, ref["collector"][1]), vb_x, max(vb_top, ref["collector"][1]), VB_LINE_W)
    reference.cuts("V2", 4)
    core.substrate_tap(xr + 4.3, yr + 2.6)

    # Base resistor, folded below the collector decoupling with both ends at the top
    rb_x, rb_top = xr + 6.0, dec.bottom - 1.5
    width, length, segments = REF_BASE[number - 1]
    vb_end, base_end = core.resistor("rppd", width, length, rb_x, rb_top - length / segments, segments=segments)
    core.box(f"vb{s}", "M1", xr + 0.8, ref["collector"][1] - 0.12, vb_end.x + 0.15, ref["collector"][1] + 0.12)
    core.line(f"vb{s}", "M1", vb_end.x, vb_end.y, vb_end.x, ref["collector"][1], 0.3)
    core.box(f"base{s}", "M1", xr + 0.8, yr - 1.26, xr + 2.15, yr - 1.02)
    core.stack(f"base{s}", xr + 2.0, yr - 1.14, "M1", "M2")
    core.line(f"base{s}", "M2", xr + 2.0, yr - 1.14, base_end.x + 0.15, yr - 1.14, 0.3)
    core.line(f"base{s}", "M2", base_end.x, yr - 1.29, base_end.x, base_end.y, 0.3)
    core.stack(f"base{s}", base_end.x, base_end.y, "M1", "M2")

    # Emitter resistor under the reference
    width, length = REF_EMITTER[number - 1]
    y_e = ref["bottom"] - 1.0 - 0.43 - length
    # Each ohm here lifts the stage current by about 1% at 0.3 mA, so both ends take a
    # Via1 row across the whole resistor and the ground end a tower into the plane.
    low_end, high_end = core.resistor("rppd", width, length, xr - width / 2, y_e)
    reference_emitter = path(f"emitter{s}", "reference emitter to its resistor", None, REFERENCE_MA[number - 1])
    core.cuts(f"emitter{s}", "V1", xr - width / 2, high_end.y - 0.15, xr + width / 2, high_end.y + 0.15,
         [reference_emitter], width=0.3, enclosure=(0.035, 0.035))
    core.run(f"emitter{s}", "M2", xr - 0.9, high_end.y, xr + 0.9, yr, [reference_emitter])
    reference_ground = path(f"emitter{s}_ground", "reference emitter resistor to the Metal4 plane", None,
                            REFERENCE_MA[number - 1])
    core.cuts("gnd", "V1", xr - width / 2, low_end.y - 0.15, xr + width / 2, low_end.y + 0.15, [reference_ground],
         width=0.3, enclosure=(0.035, 0.035))
    core.tower("gnd", xr - width / 2, low_end.y - 1.8, xr + width / 2, low_end.y + 0.15, "M2", "M4", [reference_ground])

    # Reference decoupling
    d_top = rb_top - FOLD - 2.6
    ref_mim = core.capacitor(REF_DECOUPLE, vb_x - 1.5, d_top - REF_DECOUPLE)
    core.top_plate(f"vb{s}", ref_mim, vb_x, d_top + 1.8)
    core.bottom_plate("gnd", ref_mim, ref_mim.right + 2.0, ref_mim.center().y, low="M4")
    core.box("gnd", "M5", ref_mim.right, ref_mim.bottom - 0.6, ref_mim.right + 2.5, ref_mim.top + 0.6)
    stage["vb"] = (vb_x, vb_top)
    stage["bottom"] = ref_mim.bottom

    previous = q
    x = right + MIM_CLEAR - 2.0

# OUTPUT DC BLOCK
out_block = core.capacitor(OUT_C, x + 2.0, Y_Q + 4.5 - OUT_C)
out_top = path("cout", "pin to output DC block top plate", PLATE_BUDGET)
strap("cout", "output DC block to pin", out_block.left + 0.38, out_block.right - 0.38, out_block.center().y,
      [out_top])
WIDTH = max(out_block.right + 8.0, dec.right + 4.0)
out_wire = path("rfout", "output DC block bottom plate to pin", PLATE_BUDGET)
out_left = out_block.right + MIM_CLEAR
plate_column("rfout", out_wire, out_block, out_left)

# BIAS CELL
class Channel:
    """Horizontal Metal2 tracks, one for each net, as wide as a via pad so that close pads leave
    no notch, or wider for the nets that carry a reference current."""

    def __init__(self, top_y, nets, wide=()):
        self.y, self.width, self.wide = {}, {}, wide
        edge = top_y - 0.305
        for net in nets:
            self.width[net] = VB_LINE_W if net in wide else 0.39
            self.y[net] = edge - self.width[net] / 2
            edge -= self.width[net] + 0.31
        self.bottom = edge + 0.005
        self.span = {}
        self.risers = []

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def riser(self, net, x, y):
        """Metal1 from a device terminal at (x, y) to the track."""
        core.line(net, "M1", x, min(y, self.y[net]), x, max(y, self.y[net]), 0.16)
        core.stack(net, x, self.y[net], "M1", "M2")
        self.reach(net, x)
        self.risers.append((net, x, abs(y - self.y[net])))

    def drop(self, net, x, y, count=1):
        """Metal3 from a stack at (x, y) to the track, two rows of cuts on a wide track."""
        wide = net in self.wide
        core.line(net, "M3", x, min(y, self.y[net]), x, max(y, self.y[net]), VB_LINE_W if wide else 0.4)
        core.stack(net, x, self.y[net], "M2", "M3", count=count, rows=2 if wide else 1)
        self.reach(net, x)

    def draw(self):
        for net, (low, high) in self.span.items():
            half = max(self.width[net], 0.39) / 2
            core.line(net, "M2", low - half, self.y[net], high + half, self.y[net], self.width[net])


def mos(model, x, y, w, l, ng, strips, gate, flip, gates, sources):
    """One MOS with a contacted poly head. Strips run to the source-drain channel, the gate to its own."""
    core.place(model, x, y, mirror=flip, w=f"{w}u", l=f"{l}u", ng=str(ng))
    sign = -1 if flip else 1
    finger = w / ng
    pitch = l + 0.38
    for index, net in enumerate(strips):
        sources.riser(net, x + 0.15 + index * pitch, y)
    left, right = x + 0.34, x + 0.34 + (ng - 1) * pitch + l
    middle = (left + right) / 2
    head_low, head_high = y + sign * (finger + 0.10), y + sign * (finger + 0.48)
    core.box(gate, "GatPoly", min(left, middle - 0.15), head_low, max(right, middle + 0.15), head_high)
    for index in range(ng):
        centre = x + 0.34 + index * pitch + l / 2
        core.pad(gate, "Cont", centre, y + sign * (finger + 0.33), 0.16)
    core.box(gate, "M1", min(left, middle - 0.13), y + sign * (finger + 0.20), max(right, middle + 0.13),
             y + sign * (finger + 0.46))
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


# SUPPLY
# Each rsil lies on its side in a row under the reference capacitors, its vc end under the
# TopMetal2 line from its decoupling plate and its vcc end on a TopMetal1 bus from the pin.
band_top = min(stage["bottom"] for stage in STAGES) - 3.0
BUS_W = 8.0
bus_top = band_top - max(stage["rsil"][0] for stage in STAGES) - 2.0
bus_y = bus_top - BUS_W / 2
TOWER_W = 4.0
vb_columns = [stage["vb"][0] for stage in STAGES]
for number, stage in enumerate(STAGES, start=1):
    s = str(number)
    current = STAGE_MA[number - 1]
    line_left, line_right, line_top = stage["vc_line"]
    width, length = stage["rsil"]
    rsil_y = band_top - width
    # The rsil and its towers must clear the vb lines that run down past them.
    end_x = line_left
    while any(end_x - length - 0.35 - TOWER_W - 0.5 < x_vb + VB_LINE_W / 2 and
              x_vb - VB_LINE_W / 2 < end_x + TOWER_W + 0.5 for x_vb in vb_columns):
        end_x += 0.5
    core.place("rsil", end_x, rsil_y, rotation=1, w=f"{width}u", l=on_grid(length), b="0")

    # vc end: Via1 along the terminal, then a tower to TopMetal2
    supply = stage["supply"]
    core.cuts(f"vc{s}", "V1", end_x + 0.07, rsil_y + 0.02, end_x + 0.33, rsil_y + width - 0.02, [supply],
         enclosure=(0.035, 0.035))
    core.tower(f"vc{s}", end_x + 0.05, rsil_y, end_x + 0.05 + TOWER_W, rsil_y + width, "M2", "TM2", [supply])
    core.run(f"vc{s}", "TM2", line_left, rsil_y, line_right, line_top, [supply])
    if end_x != line_left:
        core.run(f"vc{s}", "TM2", line_left, rsil_y, end_x + 0.05 + TOWER_W, rsil_y + 2.0)

    # vcc end: Via1 along the terminal, a tower to TopMetal1 and a tab down to the bus
    feed = path(f"vcc{s}", "supply pin to the rsil", None, current)
    terminal_x = end_x - length - 0.2
    core.run("vcc", "TM1", 0, bus_top - BUS_W, terminal_x, bus_top, [feed], length=terminal_x)
    feed.segments[-1] = ("metal", "TM1", terminal_x, BUS_W, sum(STAGE_MA))
    core.run("vcc", "TM1", terminal_x - TOWER_W, bus_top - 0.5, terminal_x, rsil_y + 0.5, [feed])
    core.tower("vcc", terminal_x - TOWER_W, rsil_y, terminal_x + 0.15, rsil_y + width, "M2", "TM1", [feed])
    core.cuts("vcc", "V1", terminal_x - 0.13, rsil_y + 0.02, terminal_x + 0.13, rsil_y + width - 0.02, [feed],
         enclosure=(0.035, 0.035))
core.pin("vcc", "TM1", 0.5, bus_y)

bias_top = bus_top - BUS_W - 3.0
vcc_bus_y = bias_top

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
pmos_sd = Channel(p_y - 1.0, sd_nets, WIDE_NETS)

bias_x = 6.0
cursor = bias_x
taps = []
for index, unit in enumerate(units):
    if index % 8 == 0:
        taps.append(cursor)
        cursor += 2.5
    drain = "vcc" if unit == "dummy" else unit
    gate = {"dummy": "vcc", "iref": "iref"}.get(unit, "gate")
    strips = ["vcc" if index % 2 == 0 else drain for index in range(MIRROR["ng"] + 1)]
    cursor = mos("pmos", cursor, p_y, MIRROR["w"], MIRROR["l"], MIRROR["ng"], strips,
                 gate, False, pmos_gates, pmos_sd) + 0.7
taps.append(cursor)
mirror_right = cursor + 2.5
cursor += 3.0
for name, w, l, drain, gate, source in LOGIC_PMOS:
    cursor = mos("pmos", cursor, p_row_top - w, w, l, 1, [source, drain], gate, False, pmos_gates, pmos_sd) + 0.8
taps.append(cursor)
p_right = cursor + 1.5
for tap in taps:
    core.place("ntap1", tap + 0.25, p_y + 1.0, w="1u", l="1u")
    pmos_sd.riser("vcc", tap + 0.75, p_y + 1.5)
core.box("vcc", "NWell", bias_x - 0.8, p_y - 0.5, p_right, p_row_top + 0.6)

# Switch row under the mirror, upside down so its strips meet a channel of their own
cut_sd = Channel(pmos_sd.bottom - 0.5, ["vcc", "drain1", "drain2", "drain3", "drain4", "vb1", "vb2", "vb3", "vb4"],
                 WIDE_NETS)
cut_y = cut_sd.bottom - 1.0
cut_finger = max(w / ng for _, w, _, ng, *_ in CUT_PMOS)
n_sd_nets = ["release_b", "gnd", "vb1", "vb2", "vb3", "vb4", "en_b", "en_on", "delay", "late_b", "charge_b",
             "pulse_mid", "charge", "iref", "gate"]
nmos_sd = Channel(cut_y - cut_finger - 1.5, n_sd_nets)
# Each switch is drawn as two halves with an NWell tie between them, so that no part of it
# lies more than 20 um from a tie (LU.a). LVS merges the halves.
cut_width = sum(2 * (2.5 + ng / 2 * (l + 0.38) + 1.1) for _, _, l, ng, *_ in CUT_PMOS) + 2.5
cursor = max(bias_x, (bias_x + mirror_right - cut_width) / 2)
cut_taps, links = [], []
for name, w, l, ng, source, drain in CUT_PMOS:
    for half in range(2):
        cut_taps.append(cursor)
        cursor += 2.5
        start = cursor
        strips = [source if index % 2 == 0 else drain for index in range(ng // 2 + 1)]
        cursor = mos("pmos", cursor, cut_y, w / 2, l, ng // 2, strips, "release_b", True, nmos_sd, cut_sd) + 0.8
        if half == 0:
            links.append((source, start + 0.15 + 2 * (ng // 8) * (l + 0.38), 2 * (l + 0.38)))
cut_taps.append(cursor)
cut_right = cursor + 1.5
for tap in cut_taps:
    core.place("ntap1", tap + 0.25, cut_y - 2.0, w="1u", l="1u")
    cut_sd.riser("vcc", tap + 0.75, cut_y - 1.5)
core.box("vcc", "NWell", cut_taps[0] - 0.8, cut_y - cut_finger - 0.6, cursor + 1.5, cut_y + 0.5)

# Links from each switch's drainN track up to the mirror's, on a source strip clear of the vb lines
vb_drops = [stage["vb"][0] for stage in STAGES]
for net, x_link, step in links:
    while any(abs(x_link - x_drop) < 2.0 for x_drop in vb_drops):
        x_link += step
    core.stack(net, x_link, cut_sd.y[net], "M2", "M3", count=2, rows=2)
    cut_sd.reach(net, x_link)
    pmos_sd.drop(net, x_link, cut_sd.y[net], count=2)
    number = int(net[-1])
    drain = path(net, "mirror track to its cut switch", None, REFERENCE_MA[number - 1])
    drain.metal("M2", 0, VB_LINE_W)
    drain.cuts("V2", 4)
    drain.metal("M3", abs(pmos_sd.y[net] - cut_sd.y[net]), VB_LINE_W)
    drain.cuts("V2", 4)

# nMOS row
n_y = nmos_sd.bottom - 1.0
n_gate_nets = ["en_b", "en", "en_on", "delay", "late_b", "charge_b", "charge", "iref", "gate", "vcc"]
n_low = n_y - max(w for _, w, *_ in LOGIC_NMOS) - 1.0
nmos_gates = Channel(n_low, n_gate_nets)
cursor = bias_x
for index, (name, w, l, drain, gate, source) in enumerate(LOGIC_NMOS):
    if index % 6 == 0:
        core.place("ptap1", cursor, n_y - 1.0, w="1u", l="1u")
        nmos_sd.riser("gnd", cursor + 0.5, n_y - 0.5)
        cursor += 2.5
    cursor = mos("nmos", cursor, n_y, w, l, 1, [source, drain], gate, True, nmos_gates, nmos_sd) + 0.8
core.place("ptap1", cursor, n_y - 1.0, w="1u", l="1u")
nmos_sd.riser("gnd", cursor + 0.5, n_y - 0.5)

# Passives of the bias cell, each end taken up to the channel above
passive_top = nmos_gates.bottom - 4.0
cursor = bias_x
for net_a, net_b, (width, length), segments in [("iref", "gate", FILTER, 10), ("en_on", "delay", DELAY, 14)]:
    segment = length / segments
    end_a, end_b = core.resistor("rppd", width, length, cursor, passive_top - 0.43 - segment, segments=segments)
    for net, end in ((net_a, end_a), (net_b, end_b)):
        core.stack(net, end.x, end.y, "M1", "M3")
        nmos_gates.drop(net, end.x, end.y)
    cursor += segments * 1.5 + 3.0
for top_net, bottom_net, size in [("vcc", "gate", FILTER_C), ("delay", "gnd", DELAY_C)]:
    mim = core.capacitor(size, cursor + 2.0, passive_top - 3.0 - size)
    core.top_plate(top_net, mim, cursor + 4.0, passive_top - 1.0)
    nmos_gates.drop(top_net, cursor + 4.0, passive_top - 1.0)
    if bottom_net == "gnd":
        core.bottom_plate("gnd", mim, mim.right + 2.0, mim.center().y, low="M4")
    else:
        core.bottom_plate(bottom_net, mim, mim.right - 1.0, passive_top - 1.0)
        nmos_gates.drop(bottom_net, mim.right - 1.0, passive_top - 1.0)
    cursor = mim.right + 4.5
BOTTOM = passive_top - 2.5 - max(FILTER_C, DELAY_C) - 4.0

# vb lines down from the references
for number, stage in enumerate(STAGES, start=1):
    x_vb, y_vb = stage["vb"]
    cut_sd.drop(f"vb{number}", x_vb, y_vb, count=2)
    vb_line = path(f"vb{number}_line", "cut switch track to the reference", None, REFERENCE_MA[number - 1])
    vb_line.metal("M2", 0, VB_LINE_W)
    vb_line.cuts("V2", 4)
    vb_line.metal("M3", y_vb - cut_sd.y[f"vb{number}"], VB_LINE_W)
    vb_line.cuts("V1", 4)
    vb_line.cuts("V2", 4)

# The reference current enters on M0's drain track from the left edge and leaves it at M0,
# so the track from M0 to the spine carries none and the filter and M0's gates, which
# meet M0's drains at the spine, see M0's drain voltage. A pin on another iref track put
# the drop of the reference current along the tracks between M0 and the filter, which
# raised every stage by 8%.
pmos_sd.reach("iref", 0.195)

# Spines join each net's tracks at the right of the bias cell
channels = [pmos_gates, pmos_sd, cut_sd, nmos_sd, nmos_gates]
spine_x = max(p_right, cursor, cut_right) + 2.0
for net in dict.fromkeys(net for channel in channels for net in channel.span):
    used = [channel for channel in channels if net in channel.span]
    if net.startswith("drain"):  # joined by their links
        continue
    ys = [channel.y[net] for channel in used]
    if len(ys) < 2:
        continue
    core.line(net, "M3", spine_x, min(ys), spine_x, max(ys), 0.4)
    for channel in used:
        core.stack(net, spine_x, channel.y[net], "M2", "M3")
        channel.reach(net, spine_x)
    spine_x += 0.9
for channel in channels:
    channel.draw()

# Pins of the bias cell on the left edge
core.line("en", "M2", 0, nmos_gates.y["en"], nmos_gates.span["en"][0], nmos_gates.y["en"], 0.3)
core.pin("en", "M2", 0.3, nmos_gates.y["en"])
core.pin("iref", "M2", 0.3, pmos_sd.y["iref"])
for x_gnd in range(int(bias_x), int(spine_x) - 10, 12):
    core.stack("gnd", x_gnd + 0.5, nmos_sd.y["gnd"], "M2", "M4")
    nmos_sd.reach("gnd", x_gnd + 0.5)
nmos_sd.draw()
WIDTH = max(WIDTH, spine_x + 2.0)

# OUTPUT PIN
# The line to rfout is drawn once the bias cell has set the width of the core.
core.run("rfout", "TM1", out_left, out_block.bottom - 0.6, WIDTH, out_block.top + 0.6, [out_wire],
    length=WIDTH - out_left - COLUMN_W / 2)
straps["rfout"] = [("output DC block to pin", WIDTH - out_left - COLUMN_W / 2, OUT_C + 1.2)]
core.pin("rfout", "TM1", WIDTH - 0.5, out_block.center().y)

# MIRROR SUPPLY
# The mirror has a TopMetal1 line of its own from the pin, over its source track, with a
# stack from each source riser, so no stage current flows in the mirror's supply.
feed_y = pmos_sd.y["vcc"]
feed_x = 2.0
mirror_feed = path("mirror", "supply pin to the mirror sources", None, MIRROR_MA)
core.run("vcc", "TM1", feed_x - 1.5, feed_y - 1.0, feed_x + 1.5, bus_top - BUS_W + 0.5, [mirror_feed])
core.run("vcc", "TM1", feed_x - 1.5, feed_y - 1.0, p_right, feed_y + 1.0, [mirror_feed])
drops = vb_columns + [spine_x]
unit_ma = max(REFERENCE_MA) / min(MIRROR_UNITS[f"drain{number}"] for number in range(1, 5))
tapped = 0
for net, x_riser, length in pmos_sd.risers:
    if net != "vcc" or any(abs(x_riser - x_drop) < 1.2 for x_drop in drops):
        continue
    core.stack("vcc", x_riser, feed_y, "M2", "TM1")
    tapped += 1
# One source riser of the most loaded unit, which carries half of that unit's current.
for kind, layer, size, width in [("metal", "M1", 1.0, 0.16), ("cuts", "V1", 1, None), ("cuts", "V2", 1, None),
                                 ("cuts", "V3", 1, None), ("cuts", "V4", 1, None), ("cuts", "TV1", 1, None)]:
    mirror_feed.segments.append((kind, layer, size, width, unit_ma / 2))

# GROUND PLANE
# Metal4 over the whole core up to the top edge, under the RF straps too, cleared 0.6 um
# around every other net's Metal4 and 3 um around the stage transistors' base and collector
# towers. Each TopMetal1 strap is then a line 1.83 um over the plane, whose inductance
# spice/spelna.sp takes from that height.
TOWER_CLEAR = 3.0
TOWER_NETS = [f"{terminal}{number}" for number in range(1, len(STAGES) + 1) for terminal in "bc"]
others = pya.Region()
for (net, layer), region in core.drawn.items():
    if layer == "M4" and net != "gnd":
        others += region.sized(grid(TOWER_CLEAR if net in TOWER_NETS else 0.6))
plane = core.plane("gnd", "M4", 0, BOTTOM, WIDTH, TOP, others)

# The plane meets the coils' ground along the top edge, where its pin sits between the
# strap pins. The bias cell and the substrate taps return through it.
edge = [x_pin for x_pin in range(2, int(WIDTH) - 2)
        if (pya.Region(pya.Box(grid(x_pin - 1.5), grid(TOP - 1.5), grid(x_pin + 1.5), grid(TOP - 0.2)))
            - plane).is_empty()]
if not edge:
    raise SystemExit("the ground plane does not reach the top edge")
core.pin("gnd", "M4", edge[len(edge) // 2], TOP - 0.5)

# GDS
# The lower left corner goes to the origin.
core.write(GDS, origin=(0, BOTTOM))

# PICTURE
view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 800, 760)
# WIRING TABLE
os.makedirs(os.path.dirname(TABLE), exist_ok=True)
with open(TABLE, "w") as stream:
    stream.write(format_table(paths))

# TRANSISTOR PATHS
# The resistance-extracted netlist ties each npn13G2 to its net's port node, so the wiring
# from a stage transistor's bars to its pin is in no extraction. The runs that judge the
# wiring put these resistances in series at the transistor's terminals through this include.
by_name = {wire.name: wire for wire in paths}
with open(PATHS, "w") as stream:
    stream.write("* Generated by layout/spelna_core.py (make layout) from the wiring table of the drawn core\n")
    stream.write("* Base, emitter and collector path of each stage transistor to its core pin, in ohm\n")
    terminals = [f"{terminal}{stage}" for stage in range(1, len(STAGES) + 1) for terminal in "bec"]
    ports = " ".join(f"{name}_device {name}" for name in terminals)
    stream.write(f".subckt stage_paths {ports}\n")
    for name in terminals:
        stream.write(f"R{name} {name}_device {name} {by_name[name].resistance():.4f}\n")
    stream.write(".ends stage_paths\n")


# DOCUMENT TABLES
# The design notes include these, so that they always show the drawn core.
rf_rows = wiring.rf_rows(paths)
dc_rows = wiring.dc_rows(paths)
strap_rows = [[net, what, f"{length:.2f}", f"{width:.2f}"] for net in sorted(straps) for what, length, width in straps[net]]
with open(os.path.join(ROOT, "doc", "spelna_core_wiring.rst"), "w") as stream:
    stream.write(".. Generated by layout/spelna_core.py (make layout) from the drawn core.\n\n")
    stream.write(wiring.list_table("RF paths, resistance from cuts and squares (ohm, make layout)",
                            ["Path", "From, to", "Resistance", "Budget"], rf_rows) + "\n")
    stream.write(wiring.list_table("DC paths at 85 C and 1.26 V, load against two thirds of the LEF density (make layout)",
                            ["Path", "From, to", "Current (mA)", "Load", "Most loaded segment"], dc_rows))
with open(os.path.join(ROOT, "doc", "spelna_core_straps.rst"), "w") as stream:
    stream.write(".. Generated by layout/spelna_core.py (make layout) from the drawn core.\n\n")
    stream.write(wiring.list_table("Drawn straps on TopMetal1 (make layout)", ["Net", "Path", "Length (um)", "Width (um)"],
                            strap_rows))

print(f"spelna_core {WIDTH:.1f} x {TOP - BOTTOM:.1f} um")
for net, layer, x_pin, y_pin in core.pins:
    print(f"pin {net:6} {layer:3} {x_pin:7.2f} {y_pin - BOTTOM:7.2f}")
for net in sorted(straps):
    for what, length, width in straps[net]:
        print(f"strap {net:6} {what:32} {length:6.2f} um x {width:.1f} um")
print(f"mirror source stacks {tapped}")
print()
print("Wiring (ohm from cuts and squares, mA at 85 C and 1.26 V, load against two thirds of the LEF density)")
print(format_table(paths), end="")
