import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import datasheet_tables as tables  # noqa: E402


def test_worst_takes_the_least_of_a_lower_limit_in_either_order():
    entries = [("tt", 3.0, "configured"), ("tt", 1.0, "configured")]
    assert tables.worst({"min": 0}, entries) == 1.0
    assert tables.worst({"min": 0}, entries[::-1]) == 1.0


def test_worst_takes_the_greatest_of_an_upper_limit_in_either_order():
    entries = [("tt", -9.0, "configured"), ("tt", -12.0, "configured")]
    assert tables.worst({"max": -7}, entries) == -9.0
    assert tables.worst({"max": -7}, entries[::-1]) == -9.0


def test_mean_row():
    entries = [("tt sample 1", 2.0, "configured"), ("tt sample 2", 4.0, "configured")]
    assert tables.worst({"min": 1, "statistic": "mean"}, entries) == 3.0


def test_corner_of_every_place():
    for where in ("slow_hot", "slow_hot sample 3", "slow_hot temp=85", "slow_hot, mean of 20 samples"):
        assert tables.corner_of(where) == "slow_hot"


def test_limit_words():
    assert tables.limit({"min": 15}) == "at least 15"
    assert tables.limit({"max": -7}) == "at most -7"
    assert tables.limit({"min": 0.95, "max": 1.05}) == "at least 0.95 and at most 1.05"


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ns21,tt,abc,dB,configured\n")
    with pytest.raises(tables.TableError):
        tables.read_values(path)


def test_non_finite_number_fails():
    with pytest.raises(tables.TableError):
        tables.number(float("nan"))
