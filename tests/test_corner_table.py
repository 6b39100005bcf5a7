import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import corner_table  # noqa: E402

ROWS = {
    "S21, least from 88 to 100 GHz": ("s21", None),
    "S21, every mismatch sample at slow_hot": ("s21_mismatch_slow_hot", ["slow_hot"]),
}
EVERY = "| S21, least from 88 to 100 GHz | at least 15 | 22.3 | dB | tt | 22.3 | 22.3 | met |"
SLOW = "| S21, every mismatch sample at slow_hot | at least 15 | 20.5 | dB | tt, least of 20 samples | 20.5 | 21.9 | met |"


def table(*rows):
    return "\n".join([corner_table.HEADER, corner_table.RULE, *rows]) + "\n"


def test_row_of_another_corner_is_left_out_in_either_order():
    for rows in ((EVERY, SLOW), (SLOW, EVERY)):
        kept, left_out = corner_table.corner_table("tt", ROWS, [table(*rows)])
        assert kept == [EVERY]
        assert left_out == ["s21_mismatch_slow_hot (slow_hot)"]


def test_sampled_and_hot_rows_keep_their_corner():
    rows = [EVERY.replace("| tt |", "| tt sample 5 |"), EVERY.replace("| tt |", "| tt temp=85 |")]
    kept, left_out = corner_table.corner_table("tt", ROWS, [table(*rows)])
    assert kept == rows
    with pytest.raises(corner_table.TableError):
        corner_table.corner_table("slow_hot", ROWS, [table(rows[0])])


def test_row_of_its_own_corner_is_kept():
    rows = [EVERY.replace("| tt |", "| slow_hot |"), SLOW.replace("| tt,", "| slow_hot,")]
    kept, left_out = corner_table.corner_table("slow_hot", ROWS, [table(*rows)])
    assert kept == rows
    assert left_out == []


def test_rows_come_from_the_configuration_and_its_include(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "locked.toml").write_text(
        '[[spec]]\nname = "s21"\nfigure = "sparam.s21_min_db"\nmin = 15\n'
        'about = "S21, least from 88 to 100 GHz"\n')
    (tmp_path / "signoff" / "own.toml").write_text(
        'include = "signoff/locked.toml"\n[[spec]]\nname = "s21_mismatch_slow_hot"\n'
        'figure = "sparam.s21_min_db"\nmin = 15\nabout = "S21, every mismatch sample at slow_hot"\n'
        'corners = ["slow_hot"]\n')
    assert corner_table.rows_of(tmp_path / "signoff" / "own.toml") == ROWS


def test_garbled_or_foreign_tables_fail():
    with pytest.raises(corner_table.TableError):
        corner_table.corner_table("tt", ROWS, [""])
    with pytest.raises(corner_table.TableError):
        corner_table.corner_table("tt", ROWS, [table("| S21 | at least 15 | 22.3 |")])
    with pytest.raises(corner_table.TableError):
        corner_table.corner_table("tt", ROWS, [table(EVERY.replace("S21, least", "S12, least"))])
    with pytest.raises(corner_table.TableError):
        corner_table.corner_table("tt", ROWS, [table(EVERY.replace("| tt |", "| fast_cold |"))])


def test_missing_inputs_fail(tmp_path, capsys):
    assert corner_table.main(["tt"]) == 2
    assert corner_table.main(["tt", str(tmp_path / "none.toml"), str(tmp_path / "table.md")]) == 1
    configuration = tmp_path / "own.toml"
    configuration.write_text('[[spec]]\nname = "s21"\nabout = "S21, least from 88 to 100 GHz"\n')
    assert corner_table.main(["tt", str(configuration), str(tmp_path / "table.md")]) == 1
    (tmp_path / "table.md").write_text(table(EVERY))
    assert corner_table.main(["tt", str(configuration), str(tmp_path / "table.md")]) == 0
    assert EVERY in capsys.readouterr().out
