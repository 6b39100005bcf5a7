import math
import pathlib
import sys

import pytest

import script_run

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "netd.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import netd  # noqa: E402

# 290 (10^0.6 - 1) = 864.51 K, and 2 (300 + 864.51) / sqrt(12 GHz x 30 ms) = 0.12275 K.
RECEIVER_6DB = 864.5
NETD_6DB = 0.1227
TAU = 30e-3


def run(*arguments):
    return script_run.run(SCRIPT, *arguments)


def fails(arguments, words):
    result, figures = run(*arguments)
    assert result.returncode != 0
    assert not figures
    assert not result.stdout
    assert words in result.stderr, result.stderr


# KNOWN ANSWERS

def test_known_answer():
    assert netd.receiver_temperature(6) == pytest.approx(RECEIVER_6DB, abs=0.1)
    assert netd.netd(6, 0) == pytest.approx(NETD_6DB, abs=1e-4)


def test_known_answer_command_line():
    result, figures = run(6, 0)
    assert result.returncode == 0, result.stderr
    assert figures == {"receiver_k": pytest.approx(RECEIVER_6DB, abs=0.1),
                       "netd_k": pytest.approx(NETD_6DB, abs=1e-4)}


def test_noiseless_receiver():
    assert netd.receiver_temperature(0) == 0
    assert netd.netd(0, 0) == pytest.approx(600 / math.sqrt(12e9 * TAU), rel=1e-9)


@pytest.mark.parametrize("keyword, value", [("bandwidth_hz", 6e9), ("line_s", 2 * TAU)])
def test_factor_of_two_is_caught(keyword, value):
    # B / 2 raises NETD by sqrt(2) and 2 tau lowers it by as much, both far outside the
    # known answer's tolerance.
    wrong = netd.netd(6, 0, **{keyword: value})
    ratio = math.sqrt(2) if keyword == "bandwidth_hz" else 1 / math.sqrt(2)
    assert wrong / netd.netd(6, 0) == pytest.approx(ratio, rel=1e-9)
    assert wrong != pytest.approx(NETD_6DB, abs=1e-4)


def test_scene_temperature_is_used():
    assert netd.netd(6, 0, scene_k=0) == pytest.approx(2 * 864.511 / math.sqrt(12e9 * TAU), rel=1e-5)


# WAKE-UP TIME

def test_wake_time_is_subtracted():
    assert netd.netd(6, TAU / 2) / netd.netd(6, 0) == pytest.approx(math.sqrt(2), rel=1e-9)


def test_wake_time_in_nanoseconds_on_the_command_line():
    result, figures = run(6, TAU / 2 * 1e9)
    assert result.returncode == 0, result.stderr
    assert figures["netd_k"] == pytest.approx(0.12275 * math.sqrt(2), abs=1e-4)


# WORST CORNER

@pytest.mark.parametrize("corners", [
    {"low_nf": (4.0, 60e-9), "high_nf": (7.0, 60e-9)},
    {"high_nf": (7.0, 60e-9), "low_nf": (4.0, 60e-9)},
])
def test_worst_noise_figure_in_both_orders(corners):
    name, value = netd.worst(corners)
    assert name == "high_nf"
    assert value == pytest.approx(netd.netd(7.0, 60e-9), rel=1e-12)


@pytest.mark.parametrize("corners", [
    {"short": (6.0, 100e-9), "long": (6.0, TAU / 2)},
    {"long": (6.0, TAU / 2), "short": (6.0, 100e-9)},
])
def test_worst_wake_time_in_both_orders(corners):
    assert netd.worst(corners) == ("long", pytest.approx(NETD_6DB * math.sqrt(2), abs=2e-4))


@pytest.mark.parametrize("case", ["netd_corners_low_first.txt", "netd_corners_high_first.txt"])
def test_corner_file_in_both_orders(case):
    result, figures = run("--corners", CASES / case)
    assert result.returncode == 0, result.stderr
    assert figures == {"netd_worst_k": pytest.approx(netd.netd(7.0, 60e-9), abs=1e-6)}
    assert "worst corner high_nf" in result.stdout.splitlines()
    assert f"low_nf: receiver 438.447 K, NETD {netd.netd(4.0, 60e-9):.6f} K" in result.stdout


# BAD INPUT
# Each corner file opens with a good corner, so a figure printed before the bad line
# would show.

@pytest.mark.parametrize("text, words", [
    ("", "no corners"),
    ("# CORNER NF_DB WAKE_NS\n\n", "no corners"),
    ("good 6 60\nbad 6\n", ":2: 2 fields"),
    ("good 6 60\nbad 6 60 1\n", ":2: 4 fields"),
    ("good 6 60\nbad six 60\n", "noise figure 'six' is not a number"),
    ("good 6 60\nbad 6 60ns\n", "wake-up time '60ns' is not a number"),
    ("good 6 60\nbad -0.5 60\n", "noise figure -0.5 dB"),
    ("good 6 60\nbad nan 60\n", "noise figure 'nan' is not finite"),
    ("good 6 60\nbad inf 60\n", "noise figure 'inf' is not finite"),
    ("good 6 60\nbad 6 -5\n", "wake-up time -5 ns"),
    ("good 6 60\nbad 6 30000000\n", "leaves no integration time"),
    ("good 6 60\nbad 6 45000000\n", "leaves no integration time"),
    ("good 6 60\ngood 5 60\n", "corner good is given twice"),
])
def test_bad_corner_file(tmp_path, text, words):
    path = tmp_path / "corners.txt"
    path.write_text(text)
    fails(["--corners", path], words)


def test_missing_corner_file(tmp_path):
    fails(["--corners", tmp_path / "corners.txt"], "no such file")


@pytest.mark.parametrize("arguments, words", [
    ([], "usage"),
    ([6], "usage"),
    ([6, 60, 1], "usage"),
    (["--corners"], "usage"),
    (["six", 60], "noise figure 'six' is not a number"),
    ([6, "soon"], "wake-up time 'soon' is not a number"),
    ([-1, 60], "noise figure -1 dB"),
    (["nan", 60], "is not finite"),
    ([6, -5], "wake-up time -5 ns"),
    ([6, 30e6], "leaves no integration time"),
])
def test_bad_command_line(arguments, words):
    fails(arguments, words)
