import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "paths.sp"
TERMINALS = [f"{terminal}{stage}" for stage in range(1, 5) for terminal in "bec"]

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def include(values):
    ports = " ".join(f"{name}_device {name}" for name in TERMINALS)
    lines = [f".subckt stage_paths {ports}"]
    lines += [f"R{name} {name}_device {name} {values[name]}" for name in TERMINALS]
    return "\n".join(lines + [".ends stage_paths", ""])


def run(folder, paths_text):
    (folder / "paths.inc").write_text(paths_text)
    body = DECK.read_text().splitlines()
    (folder / "run.sp").write_text("\n".join([body[0], ".include paths.inc"] + body[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.endswith("_ohm"):
            figures[name.strip()] = float(value)
    return result, figures


def known(worst_stage):
    values = {}
    for stage in range(1, 5):
        high = stage == worst_stage
        values.update({f"b{stage}": 1.25 if high else 0.25, f"e{stage}": 0.5 if high else 0.125,
                       f"c{stage}": 2.0 if high else 0.75})
    return values


@pytest.mark.parametrize("worst_stage", [1, 4])
def test_largest_path_wherever_it_is(tmp_path, worst_stage):
    _, figures = run(tmp_path, include(known(worst_stage)))
    assert figures["base_path_ohm"] == pytest.approx(1.25, rel=1e-3)
    assert figures["collector_path_ohm"] == pytest.approx(2.0, rel=1e-3)
    pair, other = ("emitter_path_12_ohm", "emitter_path_34_ohm")[::1 if worst_stage == 1 else -1]
    assert figures[pair] == pytest.approx(0.5, rel=1e-3)
    assert figures[other] == pytest.approx(0.125, rel=1e-3)


def test_garbled_path_prints_no_figure(tmp_path):
    text = include(known(2)).replace("Rb3 b3_device b3 0.25", "Rb3 b3_device b3 {width}")
    result, figures = run(tmp_path, text)
    assert not figures


def test_no_include_prints_no_figure(tmp_path):
    result, figures = run(tmp_path, "* empty\n")
    assert not figures
