import math

# KIT FIGURES
# Resistance from the kit's parasitic tables, current density from the technology LEF
# (DCCURRENTDENSITY AVERAGE). Metals in ohm a square and mA an um of width, cuts in ohm and mA each.
SHEET = {"M1": 0.11, "M2": 0.088, "M3": 0.088, "M4": 0.088, "M5": 0.088, "TM1": 0.018, "TM2": 0.011}
CUT = {"V1": 9.0, "V2": 9.0, "V3": 9.0, "V4": 9.0, "TV1": 2.2, "TV2": 1.1}
DENSITY = {"M1": 1.0, "M2": 2.0, "M3": 2.0, "M4": 2.0, "M5": 2.0, "TM1": 15.0, "TM2": 16.0}
CUT_CURRENT = {"V1": 0.4, "V2": 0.4, "V3": 0.4, "V4": 0.4, "TV1": 1.4, "TV2": 10.0}

# Every DC path is held to two thirds of the LEF figure.
DERATE = 2 / 3

# Wider lines take at least two cuts (MINIMUMCUT).
MINIMUM_CUT_WIDTH = 1.4


class WiringError(Exception):
    pass


def highest_current(nominal, bound, sigma, spread=3):
    """The most current a path must carry: the nominal current at the bound that a row allows,
    with spread sigmas of mismatch on top."""
    if nominal < 0 or bound <= 0 or sigma < 0:
        raise WiringError(f"current {nominal} mA at {bound} and sigma {sigma}")
    return nominal * bound * (1 + spread * sigma)


def metal_resistance(layer, length, width):
    if layer not in SHEET:
        raise WiringError(f"no sheet resistance for {layer}")
    if width <= 0 or length < 0:
        raise WiringError(f"{layer} run of {length} um by {width} um")
    return SHEET[layer] * length / width


def cut_resistance(via, cuts):
    if via not in CUT:
        raise WiringError(f"no cut resistance for {via}")
    if cuts < 1:
        raise WiringError(f"{via} array with {cuts} cuts")
    return CUT[via] / cuts


def metal_capacity(layer, width):
    return DERATE * DENSITY[layer] * width


def cut_capacity(via, cuts):
    return DERATE * CUT_CURRENT[via] * cuts


class Path:
    """A wire from one point to another, as metal runs and via arrays in series."""

    def __init__(self, name, what, budget=None, current=0.0):
        self.name = name
        self.what = what
        self.budget = budget      # ohm, for an RF path
        self.current = current    # mA at 85 C and 1.26 V, for a DC path
        self.segments = []        # (kind, layer, length or cuts, width or None, current)

    def metal(self, layer, length, width, current=None):
        metal_resistance(layer, length, width)
        self.segments.append(("metal", layer, length, width, self.current if current is None else current))

    def cuts(self, via, count, width=None, current=None):
        """A via array of count cuts under a wire of the given width (its narrower side)."""
        cut_resistance(via, count)
        self.segments.append(("cuts", via, count, width, self.current if current is None else current))

    def resistance(self):
        total = 0.0
        for kind, layer, size, width, _ in self.segments:
            total += metal_resistance(layer, size, width) if kind == "metal" else cut_resistance(layer, size)
        return total

    def worst_load(self):
        """The segment with the highest share of its capacity, as (share, description)."""
        worst = (0.0, "no DC")
        for kind, layer, size, width, current in self.segments:
            if current <= 0:
                continue
            if kind == "metal":
                capacity, text = metal_capacity(layer, width), f"{layer} {width:g} um"
            else:
                capacity, text = cut_capacity(layer, size), f"{size} {layer}"
            share = current / capacity
            if share > worst[0]:
                worst = (share, text)
        return worst

    def single_cuts(self):
        """Via arrays under wires wider than 1.4 um that have fewer than two cuts."""
        return [f"{layer} under {width:g} um" for kind, layer, size, width, _ in self.segments
                if kind == "cuts" and width is not None and width > MINIMUM_CUT_WIDTH and size < 2]


# TABLE
# One line a path: name, resistance, budget, current, share of its current capacity, whether
# every wide wire has two cuts, the most loaded segment and what the path is.
HEADER = "path             resistance  budget  current  load  cuts   worst segment        what"


def format_table(paths):
    lines = [HEADER]
    for path in paths:
        share, where = path.worst_load()
        budget = f"{path.budget:6.2f}" if path.budget is not None else "     -"
        cuts = "short" if path.single_cuts() else "ok"
        lines.append(f"{path.name:<16} {path.resistance():10.3f}  {budget}  {path.current:7.3f}  "
                     f"{share:4.2f}  {cuts:<5}  {where:<20} {path.what}")
    return "\n".join(lines) + "\n"


def read_table(text):
    """The rows of a table written by format_table, as dicts; any other line is an error."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != HEADER:
        raise WiringError("the table has no header line")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) < 8 or fields[5] not in ("ok", "short"):
            raise WiringError(f"short line: {line}")
        try:
            row = dict(name=fields[0], resistance=float(fields[1]),
                       budget=None if fields[2] == "-" else float(fields[2]),
                       current=float(fields[3]), load=float(fields[4]), cuts=fields[5])
        except ValueError as error:
            raise WiringError(f"unreadable line: {line}") from error
        if math.isnan(row["resistance"]) or math.isnan(row["load"]):
            raise WiringError(f"not a number: {line}")
        rows.append(row)
    return rows


def check_table(rows, required):
    """Faults of a table: a required path missing, a path over its budget, a DC path over two
    thirds of its density, a wide wire on a single cut."""
    faults = []
    names = [row["name"] for row in rows]
    for name in required:
        if name not in names:
            faults.append(f"{name}: missing")
    for row in rows:
        if row["budget"] is not None and row["resistance"] > row["budget"]:
            faults.append(f"{row['name']}: {row['resistance']:.3f} ohm over {row['budget']:.2f} ohm")
        if row["load"] > 1.0:
            faults.append(f"{row['name']}: {row['load']:.2f} of its current capacity")
        if row["cuts"] != "ok":
            faults.append(f"{row['name']}: a wire wider than 1.4 um has a single cut")
    return faults


# DOCUMENT TABLES

def list_table(title, header, rows):
    """An RST list-table of rows of text."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def rf_rows(paths):
    """Name, ends, resistance and budget of each path that has a budget."""
    return [[wire.name, wire.what, f"{wire.resistance():.3f}", f"{wire.budget:g}"] for wire in paths
            if wire.budget is not None]


def dc_rows(paths):
    """Name, ends, current, load and most loaded segment of each path that carries a current."""
    return [[wire.name, wire.what, f"{wire.current:.3f}", f"{wire.worst_load()[0]:.2f}", wire.worst_load()[1]]
            for wire in paths if wire.current > 0]

