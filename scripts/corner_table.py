#!/usr/bin/env python3
import pathlib
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from datasheet_tables import corner_of, read_rows  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
RULE = "|---|---|---|---|---|---|---|---|"


class TableError(Exception):
    pass


def rows_of(configuration):
    """Each [[spec]] row of a configuration and the files it includes, by its about text."""
    path = pathlib.Path(configuration)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    root = path.resolve().parent.parent
    rows = read_rows(root, path.resolve().relative_to(root))
    return {spec.get("about", name): (name, spec.get("corners")) for name, spec in rows.items()}


def corner_table(corner, rows, tables):
    """The rows of the benches' tables that are judged at corner, and the names of those left out."""
    kept, left_out = [], []
    for text in tables:
        lines = [line for line in text.splitlines() if line.strip()]
        if len(lines) < 2 or lines[0] != HEADER or lines[1] != RULE:
            raise TableError("a table has no header")
        for line in lines[2:]:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) != 8:
                raise TableError(f"unreadable row: {line}")
            if cells[0] not in rows:
                raise TableError(f"no row of the configuration reads: {cells[0]}")
            if corner_of(cells[4]) != corner:
                raise TableError(f"a row ran at {cells[4]}, not {corner}: {cells[0]}")
            name, corners = rows[cells[0]]
            if corners is None or corner in corners:
                kept.append(line)
            else:
                left_out.append(f"{name} ({', '.join(corners)})")
    return kept, left_out


def main(arguments):
    if len(arguments) < 3:
        print("usage: corner_table.py CORNER CONFIGURATION TABLE [TABLE ...]", file=sys.stderr)
        return 2
    corner, configuration, paths = arguments[0], arguments[1], arguments[2:]
    try:
        tables = []
        for path in paths:
            if not pathlib.Path(path).is_file():
                raise TableError(f"{path} is missing")
            tables.append(pathlib.Path(path).read_text())
        kept, left_out = corner_table(corner, rows_of(configuration), tables)
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"corner_table.py: {error}", file=sys.stderr)
        return 1
    print(HEADER)
    print(RULE)
    for line in kept:
        print(line)
    if left_out:
        print(f"\nJudged at other corners and left out of this table: {'; '.join(left_out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
