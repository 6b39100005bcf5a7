import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import wiring  # noqa: E402

TABLE = ROOT / "build" / "spelna_core_wiring.txt"

# BUDGETS
# The wiring budgets of the drawn core in ohm, held here apart from the layout script.
STAGES = range(1, 5)
EMITTER_BUDGETS = {1: 0.2, 2: 0.2, 3: 0.26, 4: 0.26}
BUDGETS = {}
for stage in STAGES:
    BUDGETS.update({f"e{stage}": EMITTER_BUDGETS[stage], f"b{stage}": 0.3, f"c{stage}": 1.1,
                    f"b{stage}in": 0.2, f"vc{stage}": 0.2, f"gnd{stage}": 0.2})
BUDGETS.update({"rfin": 0.2, "in2": 0.2, "in3": 0.2, "in4": 0.2, "cout": 0.2, "rfout": 0.2, "trap": 0.2,
                "b3in_trap": 0.2})

# DC CURRENTS
# Each stage at 1.12 of its PTAT current at 85 C (the crossings' bound) with three sigma of
# a 13% spread, each reference at a tenth of that.
PTAT_85 = (85 + 273.15) / (27 + 273.15)
STAGE_MA = {stage: 1.12 * PTAT_85 * nominal * (1 + 3 * 0.13) for stage, nominal in zip(STAGES, (3, 3, 4, 4))}
DC_PATHS = ["mirror"] + [f"{name}{stage}" for stage in STAGES
                         for name in ("q", "vcc", "vb", "emitter", "drain")] \
    + [f"{name}{stage}{suffix}" for stage in STAGES
       for name, suffix in (("vc", "_rsil"), ("emitter", "_ground"), ("vb", "_line"))]


# KIT ARITHMETIC

def test_cuts_in_parallel():
    assert wiring.cut_resistance("V1", 9) == pytest.approx(1.0)
    assert wiring.cut_resistance("TV1", 2) == pytest.approx(1.1)
    assert wiring.cut_resistance("TV2", 1) == pytest.approx(1.1)


def test_squares():
    assert wiring.metal_resistance("TM1", 10, 2) == pytest.approx(0.09)
    assert wiring.metal_resistance("M1", 1, 0.16) == pytest.approx(0.6875)
    assert wiring.metal_resistance("M3", 4, 2) == pytest.approx(0.176)


def test_capacity_at_two_thirds_of_the_density():
    assert wiring.metal_capacity("M2", 3) == pytest.approx(4.0)
    assert wiring.metal_capacity("TM1", 1) == pytest.approx(10.0)
    assert wiring.cut_capacity("V1", 3) == pytest.approx(0.8)
    assert wiring.cut_capacity("TV1", 3) == pytest.approx(2.8)


def test_highest_current():
    assert wiring.highest_current(4.0, 1.12, 0.13) == pytest.approx(4.0 * 1.12 * 1.39)
    assert wiring.highest_current(4.0, 1.0, 0.13, spread=0) == pytest.approx(4.0)
    with pytest.raises(wiring.WiringError):
        wiring.highest_current(4.0, 1.12, -0.1)


def test_unknown_layer_or_empty_array_fails():
    with pytest.raises(wiring.WiringError):
        wiring.metal_resistance("M9", 1, 1)
    with pytest.raises(wiring.WiringError):
        wiring.cut_resistance("V1", 0)
    with pytest.raises(wiring.WiringError):
        wiring.metal_resistance("M2", 1, 0)


# PATHS

def test_path_adds_its_segments():
    path = wiring.Path("x", "test", budget=3)
    path.metal("TM1", 10, 2)
    path.cuts("V1", 9)
    path.cuts("TV1", 2)
    assert path.resistance() == pytest.approx(2.19)


def test_worst_segment_in_either_order():
    for order in ((("cuts", "V1", 3), ("metal", "M2", 1)), (("metal", "M2", 1), ("cuts", "V1", 3))):
        path = wiring.Path("x", "test", current=0.7)
        for kind, layer, size in order:
            if kind == "cuts":
                path.cuts(layer, size)
            else:
                path.metal(layer, 5, size)
        share, where = path.worst_load()
        assert share == pytest.approx(0.875)
        assert where == "3 V1"


def test_segment_current_overrides_the_path():
    path = wiring.Path("x", "test", current=10)
    path.metal("M1", 1, 0.16, current=0.05)
    assert path.worst_load()[0] == pytest.approx(0.05 / (2 / 3 * 0.16))


def test_single_cut_under_a_wide_wire():
    path = wiring.Path("x", "test")
    path.cuts("V2", 1, width=2.0)
    path.cuts("V3", 2, width=2.0)
    path.cuts("V4", 1, width=1.4)
    assert path.single_cuts() == ["V2 under 2 um"]


# TABLE

def sample_paths():
    emitter = wiring.Path("e1", "emitter to pin", budget=0.5, current=3.0)
    emitter.cuts("V2", 90, width=1.5)
    emitter.metal("TM1", 9.5, 9.3)
    supply = wiring.Path("vcc1", "supply", current=3.0)
    supply.cuts("V1", 22, width=0.26)
    return [emitter, supply]


def test_table_reads_back():
    rows = wiring.read_table(wiring.format_table(sample_paths()))
    assert [row["name"] for row in rows] == ["e1", "vcc1"]
    assert rows[0]["resistance"] == pytest.approx(0.1 + 0.018 * 9.5 / 9.3, abs=1e-3)
    assert rows[0]["budget"] == 0.5 and rows[1]["budget"] is None
    assert rows[1]["load"] == pytest.approx(3.0 / (2 / 3 * 0.4 * 22), abs=0.01)
    assert wiring.check_table(rows, ["e1", "vcc1"]) == []


def test_table_faults():
    rows = wiring.read_table(wiring.format_table(sample_paths()))
    rows[0]["resistance"] = 1.0
    rows[1]["load"] = 2.0
    rows[1]["cuts"] = "short"
    faults = wiring.check_table(rows, ["e1", "vcc1", "b1"])
    assert "b1: missing" in faults
    assert any(fault.startswith("e1: 1.000 ohm") for fault in faults)
    assert any(fault.startswith("vcc1: 2.00 of its") for fault in faults)
    assert any("single cut" in fault for fault in faults)


def test_garbled_tables_fail():
    text = wiring.format_table(sample_paths())
    with pytest.raises(wiring.WiringError):
        wiring.read_table("")
    with pytest.raises(wiring.WiringError):
        wiring.read_table(text.replace("resistance", "ohms"))
    with pytest.raises(wiring.WiringError):
        wiring.read_table(text + "e2 0.1\n")
    with pytest.raises(wiring.WiringError):
        wiring.read_table(text.replace("0.5", "half", 1).replace(" 0.50 ", " half "))
    with pytest.raises(wiring.WiringError):
        wiring.read_table(text + text.splitlines()[1].replace("e1 ", "e3 ").replace("0.", "nan", 1) + "\n")


# THE DRAWN CORE
# make layout writes the table; without it these fail.

def drawn_rows():
    if not TABLE.is_file():
        pytest.fail(f"{TABLE} is missing; run make layout first")
    return wiring.read_table(TABLE.read_text())


def test_drawn_core_meets_its_budgets():
    rows = drawn_rows()
    faults = wiring.check_table(rows, list(BUDGETS) + DC_PATHS)
    assert faults == []


def test_drawn_core_keeps_the_budgets():
    rows = {row["name"]: row for row in drawn_rows()}
    for name, budget in BUDGETS.items():
        assert rows[name]["budget"] == pytest.approx(budget), name
        assert math.isfinite(rows[name]["resistance"]) and rows[name]["resistance"] > 0, name


def test_drawn_core_carries_its_stage_currents():
    rows = {row["name"]: row for row in drawn_rows()}
    for stage in STAGES:
        for name in (f"e{stage}", f"q{stage}", f"c{stage}", f"vcc{stage}", f"vc{stage}_rsil"):
            assert rows[name]["current"] >= STAGE_MA[stage] - 0.001, name
            assert rows[name]["load"] > 0, name
        for name in (f"vb{stage}", f"emitter{stage}", f"drain{stage}", f"vb{stage}_line"):
            assert rows[name]["current"] >= STAGE_MA[stage] / 10 - 0.001, name
            assert rows[name]["load"] > 0, name
