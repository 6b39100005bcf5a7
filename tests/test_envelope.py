import math
import pathlib
import sys

import numpy as np
import pytest

import script_run

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "envelope.py"
sys.path.insert(0, str(ROOT / "scripts"))
import envelope  # noqa: E402
from tone import MeasureError  # noqa: E402

FREQUENCY = 94e9
STEP = 0.5e-12
THROUGH = 10e-3
LEAK = 1e-3
TOLERANCE = 0.03e-9


def record(path, edges, taus, stop, offset=0.0, inverted=False):
    """A 94 GHz tone whose amplitude moves exponentially after each dicke edge.

    edges are the 50% times of alternate rising and falling edges of 50 ps, starting in the
    antenna state (dicke low, THROUGH), and taus the time constant after each edge.
    """
    time = np.arange(0, stop, STEP)
    amplitude = np.full_like(time, THROUGH)
    dicke = np.zeros_like(time)
    level = THROUGH
    for number, (edge, tau) in enumerate(zip(edges, taus)):
        target = LEAK if number % 2 == 0 else THROUGH
        after = time >= edge
        amplitude[after] = target + (level - target) * np.exp(-(time[after] - edge) / tau)
        ramp = np.clip((time - edge) / 50e-12 + 0.5, 0, 1)
        dicke = dicke + ramp if number % 2 == 0 else dicke - ramp
        level = target
    if inverted:
        dicke = 1 - dicke
    value = amplitude * np.sin(2 * np.pi * FREQUENCY * time + 0.3) + offset
    with open(path, "w") as stream:
        stream.write("time com dicke\n")
        for row in zip(time, value, 1.2 * dicke):
            stream.write(" ".join(f"{number:.9e}" for number in row) + "\n")
    return path


def expected(level_from, level_to, tau):
    return tau * math.log(abs(level_from - level_to) / (0.1 * level_to))


def test_known_times(tmp_path):
    path = record(tmp_path / "switching.txt", [2e-9, 14e-9], [0.2e-9, 1e-9], 26e-9)
    times, finals = envelope.measure(path)
    assert times["reference"] * 1e-9 == pytest.approx(expected(THROUGH, LEAK, 0.2e-9), abs=TOLERANCE)
    assert times["antenna"] * 1e-9 == pytest.approx(expected(LEAK, THROUGH, 1e-9), abs=TOLERANCE)
    assert finals["reference"] == pytest.approx(LEAK * 1e3, rel=1e-2)
    assert finals["antenna"] == pytest.approx(THROUGH * 1e3, rel=1e-2)


def test_twice_the_time_constant_is_seen(tmp_path):
    fast = envelope.measure(record(tmp_path / "fast.txt", [2e-9, 14e-9], [0.5e-9, 0.5e-9], 26e-9))[0]
    slow = envelope.measure(record(tmp_path / "slow.txt", [2e-9, 14e-9], [1e-9, 1e-9], 26e-9))[0]
    for state in ("reference", "antenna"):
        assert slow[state] / fast[state] == pytest.approx(2, rel=0.05)


def test_direction_follows_dicke(tmp_path):
    times = envelope.measure(record(tmp_path / "inverted.txt", [2e-9, 14e-9], [0.2e-9, 1e-9], 26e-9,
                                    inverted=True))[0]
    # Inverted, the first edge falls, so the fast decay is taken for a switch into the antenna state.
    assert times["antenna"] * 1e-9 == pytest.approx(expected(THROUGH, LEAK, 0.2e-9), abs=TOLERANCE)
    assert times["reference"] * 1e-9 == pytest.approx(expected(LEAK, THROUGH, 1e-9), abs=TOLERANCE)


@pytest.mark.parametrize("taus", [[1e-9, 1e-9, 0.3e-9, 1e-9], [0.3e-9, 1e-9, 1e-9, 1e-9]])
def test_worst_edge_in_either_order(tmp_path, taus):
    times = envelope.measure(record(tmp_path / "two.txt", [2e-9, 12e-9, 22e-9, 32e-9], taus, 44e-9))[0]
    assert times["reference"] * 1e-9 == pytest.approx(expected(THROUGH, LEAK, 1e-9), abs=TOLERANCE)


def test_offset_is_not_tone(tmp_path):
    plain = envelope.measure(record(tmp_path / "plain.txt", [2e-9, 14e-9], [0.2e-9, 1e-9], 26e-9))
    shifted = envelope.measure(record(tmp_path / "shifted.txt", [2e-9, 14e-9], [0.2e-9, 1e-9], 26e-9,
                                      offset=5e-3))
    assert shifted[0]["reference"] == pytest.approx(plain[0]["reference"], abs=0.02)
    assert shifted[1]["reference"] == pytest.approx(plain[1]["reference"], rel=1e-3)


def test_script_prints_worst(tmp_path):
    path = record(tmp_path / "switching.txt", [2e-9, 14e-9], [0.2e-9, 1e-9], 26e-9)
    result, figures = script_run.run(SCRIPT, path)
    assert result.returncode == 0, result.stderr
    assert figures["switching_ns"] == pytest.approx(figures["switching_antenna_ns"])
    assert figures["switching_ns"] * 1e-9 == pytest.approx(expected(LEAK, THROUGH, 1e-9), abs=TOLERANCE)


def test_missing_file(tmp_path):
    script_run.fails(SCRIPT, tmp_path / "none.txt", "no such file")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time com dicke\n0 0 0\n1e-12 x 0\n")
    script_run.fails(SCRIPT, path, "not a number")


def test_no_edge(tmp_path):
    path = record(tmp_path / "still.txt", [], [], 10e-9)
    script_run.fails(SCRIPT, path, "dicke never moves")


def test_one_state_only(tmp_path):
    path = record(tmp_path / "once.txt", [2e-9], [0.2e-9], 10e-9)
    script_run.fails(SCRIPT, path, "both states")


def test_too_short_after_edge(tmp_path):
    path = record(tmp_path / "short.txt", [2e-9, 14e-9], [0.2e-9, 1e-9], 16e-9)
    with pytest.raises(MeasureError, match="follow the edge"):
        envelope.measure(path)


def test_next_edge_does_not_count(tmp_path):
    # The second edge's response is complete within a period, as at fast_cold, and the edge
    # falls in the middle of a period of the envelope.
    path = record(tmp_path / "fast.txt", [2e-9, 13.997e-9], [0.2e-9, 2e-12], 26e-9)
    times = envelope.measure(path)[0]
    assert times["reference"] * 1e-9 == pytest.approx(expected(THROUGH, LEAK, 0.2e-9), abs=TOLERANCE)
