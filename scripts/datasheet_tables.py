import csv
import json
import math
import pathlib
import re
import sys
import tomllib

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# Short labels for the tables; the rows' limits come from the configurations.
LABELS = {
    "main_gain_tt": "Transient gain at 94 GHz, tt alone (dB)",
    "main_gain": "Transient gain at 94 GHz (dB)",
    "s21": "S21, least from 88 to 100 GHz (dB)",
    "s11": "S11, greatest from 88 to 100 GHz (dB)",
    "s22": "S22, greatest from 88 to 100 GHz (dB), stretch",
    "rollett_k": "Rollett K, least from 1 to 200 GHz",
    "stability_b1": "B1, least from 1 to 200 GHz",
    "s21_mismatch": "S21 over 20 mismatch samples at tt, worst (dB)",
    "nf": "Noise figure at 94 GHz (dB)",
    "nf_typical": "Noise figure at 94 GHz, tt (dB), stretch",
    "p1db_77": "Input P1dB at 77 GHz (dBm)",
    "settle": "Settling after en rises (ns)",
    "idle_current": "Powered-down current at 85 C (uA)",
    "power": "Supply power at tt (mW)",
    "model_gain": "Model gain at 94 GHz against the transistors (dB)",
    "ic1_spread": "Stage 1 current, sigma over mean, 20 samples, stretch",
    "ic2_spread": "Stage 2 current, sigma over mean, 20 samples, stretch",
    "ic3_spread": "Stage 3 current, sigma over mean, 20 samples, stretch",
    "ic4_spread": "Stage 4 current, sigma over mean, 20 samples, stretch",
    "ic1_mean": "Stage 1 current, mean of 20 samples at tt (mA)",
    "ic2_mean": "Stage 2 current, mean of 20 samples at tt (mA)",
    "ic3_mean": "Stage 3 current, mean of 20 samples at tt (mA)",
    "ic4_mean": "Stage 4 current, mean of 20 samples at tt (mA)",
    "ic1_ptat": "Stage 1 current over PTAT",
    "ic2_ptat": "Stage 2 current over PTAT",
    "ic3_ptat": "Stage 3 current over PTAT",
    "ic4_ptat": "Stage 4 current over PTAT",
    "settle_budget": "Settling after en rises, budget (ns)",
    "core_s21": "S21 of the drawn core with its coils (dB)",
    "idle_tone_current": "Powered-down current at 85 C with a -20 dBm 77 GHz tone (uA)",
}

MODEL_FIGURES = (
    ("circuit_gain_db", "Transient gain at 94 GHz, extracted (dB)"),
    ("model_gain_db", "Transient gain at 94 GHz, model (dB)"),
    ("gain_error_db", "Difference (dB)"),
    ("model_s21_min_db", "S21, least from 88 to 100 GHz, model (dB)"),
    ("model_s11_max_db", "S11, greatest from 88 to 100 GHz, model (dB)"),
    ("model_s22_max_db", "S22, greatest from 88 to 100 GHz, model (dB)"),
    ("model_nf_db", "Noise figure, model (dB)"),
    ("model_p1db77_dbm", "Input P1dB at 77 GHz, model (dBm)"),
    ("model_p1db94_dbm", "Input P1dB at 94 GHz, model (dBm)"),
    ("model_settle_ns", "Settling after en rises, model (ns)"),
    ("model_supply_ma", "Supply current, model (mA)"),
    ("netd_k", "NETD of the LNA alone (K)"),
)


class TableError(Exception):
    pass


def read_values(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file; run make test first")
    values = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{path}: unreadable record {record}") from None
            values.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    if not values:
        raise TableError(f"{path}: no rows")
    return values


def read_rows(root, configuration):
    """Each [[spec]] row of a configuration and its includes, by name, in file order."""
    data = tomllib.loads((root / configuration).read_text())
    rows = {}
    for include in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        rows.update(read_rows(root, include))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def read_figures(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file; run make test first")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def number(value, decimals=None):
    if not math.isfinite(value):
        raise TableError(f"non-finite value {value}")
    if decimals is not None:
        return f"{value:.{decimals}f}"
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 1:
        return f"{value:.2f}"
    if abs(value) >= 0.01 or value == 0:
        return f"{value:.3f}"
    return f"{value:.5f}"


def worst(row, entries):
    values = [value for _, value, _ in entries]
    if row.get("statistic") == "mean":
        return sum(values) / len(values)
    if "min" in row:
        return min(values)
    return max(values)


def list_table(title, header, lines):
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text) + "\n"


def corner_of(where):
    """The corner of a values.csv place: 'tt', 'tt sample 3', 'tt temp=85' or 'tt, mean of 20 samples'."""
    return where.split(",")[0].split(" ")[0]


def row_lines(rows, values, names, source, marks=None):
    lines = []
    for name in names:
        if name not in values:
            raise TableError(f"row {name} has no value in the sign-off run")
        row = rows[name]
        entries = values[name]
        cells = []
        for corner in CORNERS:
            at = [entry for entry in entries if corner_of(entry[0]) == corner]
            cell = number(worst(row, at), 3 if name.endswith("_mean") else None) if at else ""
            if marks and (name, corner) in marks:
                cell += f" ({marks[name, corner]})"
            cells.append(cell)
        lines.append([LABELS.get(name, row.get("about", name)), limit(row)] + cells + [source(entries)])
    return lines


def bound_marks(root, configuration, row, corners):
    """Marks for the corners where the p1db post script says that no power compressed by
    1 dB, so that the figure is a lower bound."""
    marks = {}
    for corner in corners:
        log = root / f"build/signoff/{configuration}/spec/p1db/{corner}/post.log"
        if not log.is_file():
            raise TableError(f"{log}: no such file; run make test first")
        if "lower bound" in log.read_text():
            marks[row, corner] = "lower bound"
    return marks


def build(root):
    root = pathlib.Path(root)
    rows = read_rows(root, "signoff/spelna.toml")
    locked = list(read_rows(root, "signoff/spelna.limits.toml"))
    core_rows = read_rows(root, "signoff/spelna_core.toml")
    values = read_values(root / "build/signoff/spelna/spec/values.csv")
    core_values = read_values(root / "build/signoff/spelna_core/spec/values.csv")
    wiring_rows = read_rows(root, "signoff/spelna_wiring.toml")
    wiring_values = read_values(root / "build/signoff/spelna_wiring/spec/values.csv")
    switch_rows = read_rows(root, "signoff/spelna_spdt.toml")
    switch_values = read_values(root / "build/signoff/spelna_spdt/spec/values.csv")
    report = root / "build/signoff/spelna_core/report.json"
    if not report.is_file():
        raise TableError(f"{report}: no such file; run make test first")
    area = json.loads(report.read_text())["figures"].get("spelna_core.area_um2")
    if area is None:
        raise TableError(f"{report}: no figure spelna_core.area_um2")

    def netlist(entries):
        kinds = {kind for _, _, kind in entries}
        return "extracted" if kinds <= {"configured", "layout"} else ", ".join(sorted(kinds))

    header = ["Row", "Limit"] + list(CORNERS) + ["From"]
    marks = bound_marks(root, "spelna", "p1db_77", CORNERS)
    wiring_marks = bound_marks(root, "spelna_wiring", "wiring_p1db_77",
                               wiring_rows["wiring_p1db_77"].get("corners", CORNERS))
    switch_marks = bound_marks(root, "spelna_spdt", "spdt_p1db_77", CORNERS)
    specification = row_lines(rows, values, [name for name in locked if name != "model_gain"], netlist, marks)
    specification += row_lines(rows, values, ["model_gain"], lambda entries: "model against extracted")
    specification += row_lines(core_rows, core_values, ["core_s21"], lambda entries: "extracted")
    currents = row_lines(rows, values, [name for name in rows if name not in locked], netlist)
    wiring = row_lines(wiring_rows, wiring_values, list(wiring_rows), lambda entries: "extracted with resistance",
                       wiring_marks)
    switch = row_lines(switch_rows, switch_values, list(switch_rows), netlist, switch_marks)

    model = []
    for name, label in MODEL_FIGURES:
        cells = []
        for corner in CORNERS:
            figures = read_figures(root / f"build/signoff/spelna/spec/model/{corner}/command.log")
            if name not in figures:
                raise TableError(f"the model bench printed no {name} at {corner}")
            cells.append(number(figures[name]))
        model.append([label] + cells + ["extracted" if name == "circuit_gain_db" else "model"])

    text = [
        ".. Generated by scripts/datasheet_tables.py from the sign-off run of make test",
        "   (build/signoff/NAME/spec/values.csv for spelna, spelna_core, spelna_wiring and spelna_spdt, the model",
        "   bench's command.log at each corner and the core's report.json). Run make datasheet-tables",
        "   after make test to renew it.",
        "",
        list_table("Rows of the specification", header, specification),
        list_table("Stage currents and budgets (rows of our own)", header, currents),
        list_table("All of the wiring counted: the core extracted with its resistance and the stage transistors' "
                   "paths (signoff/spelna_wiring.toml)", header, wiring),
        list_table("The Dicke switch and the front end, both cores extracted (signoff/spelna_spdt.toml)", header,
                   switch),
        list_table("The model at each corner, fitted to the extracted amplifier", ["Figure"] + list(CORNERS) + ["From"],
                   model),
        f".. |core_area| replace:: {area:.0f} um2",
        "",
    ]
    return "\n".join(text)


def main(arguments):
    if len(arguments) != 2:
        print("usage: datasheet_tables.py ROOT OUTPUT", file=sys.stderr)
        return 2
    try:
        text = build(arguments[0])
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_tables.py: {error}", file=sys.stderr)
        return 1
    pathlib.Path(arguments[1]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
