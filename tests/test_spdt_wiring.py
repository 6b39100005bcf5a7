import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import wiring  # noqa: E402

TABLE = ROOT / "build" / "spelna_spdt_core_wiring.txt"
PATHS = ROOT / "build" / "spelna_spdt_core_paths.inc"
ARMS = ("antenna", "reference")
SHUNTS = range(1, 4)

# BUDGETS
# The Dicke switch core's wiring budgets in ohm, held here apart from the layout script.
BUDGETS = {"junction_com": 0.2, "junction_gnd": 0.2, "load_arm": 0.5, "load_gnd": 0.5}
for arm in ARMS:
    for number in SHUNTS:
        BUDGETS.update({f"e_{arm}{number}": 0.5, f"c_{arm}{number}": 0.5})

# DC CURRENTS (mA)
# The highest that the rows allow, the supply row's 3 mA in each feed and base net.
CURRENTS = {"vcc": 3.0, "gnd": 3.0, "load_arm": 3.0, "load_gnd": 3.0}
for arm in ARMS:
    CURRENTS.update({f"feed_{arm}": 3.0, f"base_{arm}": 3.0, f"branch_{arm}": 1.0})
    for number in SHUNTS:
        CURRENTS.update({f"e_{arm}{number}": 1.0, f"c_{arm}{number}": 1.0})


def rows():
    if not TABLE.is_file():
        pytest.fail(f"{TABLE} is missing; run make layout first")
    return {row["name"]: row for row in wiring.read_table(TABLE.read_text())}


def statements(path):
    """SPICE statements of a file with comments dropped, in lower case, as word lists."""
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make layout first")
    return [line.split() for line in path.read_text().lower().splitlines() if line.strip() and line[0] != "*"]


# WIRING TABLE

def test_every_path_meets_its_budget_and_capacity():
    table = rows()
    faults = wiring.check_table(list(table.values()), list(BUDGETS) + list(CURRENTS))
    assert faults == []


def test_budgets_are_the_agreed_ones():
    table = rows()
    for name, budget in BUDGETS.items():
        assert table[name]["budget"] == pytest.approx(budget), name
        assert 0 < table[name]["resistance"] <= budget, name


def test_dc_paths_carry_their_currents():
    table = rows()
    for name, current in CURRENTS.items():
        assert table[name]["current"] >= current - 0.001, name
        assert 0 < table[name]["load"] <= 1.0, name


# SHUNT DEVICE PATHS

def test_paths_define_one_resistor_an_arm():
    lines = statements(PATHS)
    starts = [words for words in lines if words[:2] == [".subckt", "spdt_paths"]]
    assert len(starts) == 1
    assert starts[0][2:] == ["shunt_antenna_device", "shunt_antenna", "shunt_reference_device", "shunt_reference"]
    resistors = [words for words in lines if words[0].startswith("r")]
    assert len(resistors) == 2
    for words in resistors:
        assert float(words[3]) > 0, " ".join(words)
    assert {(words[1], words[2]) for words in resistors} == {
        (f"shunt_{arm}_device", f"shunt_{arm}") for arm in ARMS}


def test_paths_are_the_devices_in_parallel():
    table = rows()
    values = {words[1]: float(words[3]) for words in statements(PATHS) if words[0].startswith("r")}
    for arm in ARMS:
        conductance = sum(1 / (table[f"e_{arm}{number}"]["resistance"] + table[f"c_{arm}{number}"]["resistance"])
                          for number in SHUNTS)
        assert values[f"shunt_{arm}_device"] == pytest.approx(1 / conductance, abs=2e-3), arm
