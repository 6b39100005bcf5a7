import math
import pathlib

import numpy as np
import pytest

import script_run

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "settle.py"
STAGES = ("ic1", "ic2", "ic3", "ic4")
FINAL = (3e-3, 3e-3, 4e-3, 4e-3)
LN50 = math.log(50)
STEP = 0.2e-9
TOLERANCE = 0.5e-9


def run(*arguments, environment=None):
    return script_run.run(SCRIPT, *arguments, environment=environment)


def wakeup(path, edges, falls, stop, taus, finals=None, overshoot=0.0, sign=1.0, tails=None):
    """Write a wakeup file with en edges of 50 ps and exponential stage currents.

    edges and falls are the start times of the rising and falling en ramps. The 50% point
    of a rising ramp is 25 ps after its start, and each current starts from zero there:
    ic = final * (1 - (1 + overshoot) * exp(-t / tau)). taus[edge][stage] in seconds.
    tails[edge] = (amplitude, tau) adds a slow term -final * amplitude * exp(-t / tau) to
    every stage after that edge.
    """
    time = np.arange(0, stop + STEP / 2, STEP)
    ramps = np.sort(np.concatenate((edges, np.array(edges) + 50e-12, falls, np.array(falls) + 50e-12)))
    near = np.abs(time[:, None] - ramps[None, :]).min(axis=1) < 1e-12
    time = np.sort(np.concatenate((time[~near], ramps)))
    enable = np.zeros_like(time)
    for start in edges:
        enable += np.clip((time - start) / 50e-12, 0, 1)
    for start in falls:
        enable -= np.clip((time - start) / 50e-12, 0, 1)
    enable *= 1.2
    currents = np.zeros((len(time), 4))
    for number, start in enumerate(edges):
        middle = start + 25e-12
        later = [fall for fall in falls if fall > start]
        end = later[0] + 25e-12 if later else stop + 1
        on = (time > middle) & (time < end)
        for stage in range(4):
            final = (finals[number] if finals else FINAL)[stage]
            tau = taus[number][stage]
            currents[on, stage] = final * (1 - (1 + overshoot) * np.exp(-(time[on] - middle) / tau))
            if tails and tails[number]:
                amplitude, slow = tails[number]
                currents[on, stage] -= final * amplitude * np.exp(-(time[on] - middle) / slow)
    columns = np.column_stack((time, enable, sign * currents))
    np.savetxt(path, columns, header="time en ic1 ic2 ic3 ic4", comments="", fmt="%.12e")
    return path


EDGES = (100e-9, 1200e-9)
FALLS = (1100e-9,)
STOP = 2200e-9


# KNOWN ANSWERS

def test_exponential_gives_tau_ln50(tmp_path):
    taus = [(20e-9,) * 4, (20e-9,) * 4]
    result, figures = run(wakeup(tmp_path / "wakeup.txt", EDGES, FALLS, STOP, taus))
    assert result.returncode == 0, result.stderr
    assert figures["settle_ns"] == pytest.approx(20 * LN50, abs=TOLERANCE * 1e9)
    assert figures["settle_long_ns"] == pytest.approx(20 * LN50, abs=TOLERANCE * 1e9)
    assert figures["settle_short_ns"] == pytest.approx(20 * LN50, abs=TOLERANCE * 1e9)


def test_settling_from_above(tmp_path):
    # The current jumps to 1.5 times its final value and decays down to it.
    taus = [(30e-9,) * 4, (30e-9,) * 4]
    path = wakeup(tmp_path / "wakeup.txt", EDGES, FALLS, STOP, taus, overshoot=-1.5)
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    # |ic - final| = 0.5 final exp(-t / tau), so the 2% band is reached at tau ln 25.
    assert figures["settle_ns"] == pytest.approx(30 * math.log(25), abs=TOLERANCE * 1e9)


def test_negative_current_sign(tmp_path):
    taus = [(25e-9,) * 4, (25e-9,) * 4]
    path = wakeup(tmp_path / "wakeup.txt", EDGES, FALLS, STOP, taus, sign=-1.0)
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["settle_ns"] == pytest.approx(25 * LN50, abs=TOLERANCE * 1e9)


def test_final_value_is_taken_per_interval(tmp_path):
    # The stage currents after the second edge settle 10% higher than after the first, so
    # a final value read at the end of the record would leave the first edge unsettled.
    taus = [(20e-9,) * 4, (10e-9,) * 4]
    finals = [FINAL, tuple(1.1 * x for x in FINAL)]
    path = wakeup(tmp_path / "wakeup.txt", EDGES, FALLS, STOP, taus, finals=finals)
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["settle_long_ns"] == pytest.approx(20 * LN50, abs=TOLERANCE * 1e9)
    assert figures["settle_short_ns"] == pytest.approx(10 * LN50, abs=TOLERANCE * 1e9)


def test_time_is_measured_from_the_rising_edge(tmp_path):
    # Edges at other times and a short power-down of 50 ns, as in the bench.
    edges, falls, stop = (300e-9, 1450e-9), (1400e-9,), 2500e-9
    taus = [(15e-9,) * 4, (35e-9,) * 4]
    result, figures = run(wakeup(tmp_path / "wakeup.txt", edges, falls, stop, taus))
    assert result.returncode == 0, result.stderr
    assert figures["settle_long_ns"] == pytest.approx(15 * LN50, abs=TOLERANCE * 1e9)
    assert figures["settle_short_ns"] == pytest.approx(35 * LN50, abs=TOLERANCE * 1e9)


def old_settling_ns(path, edge, fall):
    """Settling time of ic1 with the final value read at the end of the window, as before."""
    table = np.loadtxt(path, skiprows=1)
    window = (table[:, 0] > edge + 25e-12) & (table[:, 0] < fall)
    time, current = table[window, 0], table[window, 2]
    outside = np.flatnonzero(np.abs(current - current[-1]) > 0.02 * abs(current[-1]))
    return (time[outside[-1] + 1] - edge) * 1e9


def test_slow_tail_that_ends_in_the_window(tmp_path):
    # A 10% term of 100 ns under a 10 ns step reaches the 2% band at 100 ln 5 ns and has
    # stopped moving long before the end of the window.
    taus = [(10e-9,) * 4, (10e-9,) * 4]
    tails = [(0.1, 100e-9), (0.1, 100e-9)]
    path = wakeup(tmp_path / "wakeup.txt", EDGES, FALLS, STOP, taus, overshoot=-0.1, tails=tails)
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["settle_long_ns"] == pytest.approx(100 * math.log(5), abs=TOLERANCE * 1e9)
    assert figures["settle_short_ns"] == pytest.approx(100 * math.log(5), abs=TOLERANCE * 1e9)


# SETTLED VALUE

def test_slow_tail_is_not_taken_for_settled(tmp_path):
    # A 5% term of 1.5 us is still 2.6% short at the end of the 1 us window. Read there,
    # the current looks settled after about 160 ns, well inside the specification's 500 ns,
    # but it moves 0.38% over the last 200 ns.
    taus = [(20e-9,) * 4, (20e-9,) * 4]
    tails = [(0.05, 1.5e-6), None]
    path = wakeup(tmp_path / "wakeup.txt", EDGES, FALLS, STOP, taus, overshoot=-0.05, tails=tails)
    assert old_settling_ns(path, EDGES[0], FALLS[0]) == pytest.approx(162, abs=2)
    fails(path, "ic1 still moves 0.376% over the last 200 ns")


@pytest.mark.parametrize("edge", [0, 1])
def test_still_moving_in_either_window(tmp_path, edge):
    taus = [(20e-9,) * 4, (20e-9,) * 4]
    tails = [None, None]
    tails[edge] = (0.05, 1.5e-6)
    path = wakeup(tmp_path / "wakeup.txt", EDGES, FALLS, STOP, taus, tails=tails)
    fails(path, f"after the edge at {EDGES[edge] * 1e9 + 0.025:.4g} ns")


def test_tail_at_the_limit(tmp_path):
    # A 2% term of 1 us is still 0.74% short at the end of the 1 us window and fails. Half of
    # it is 0.37% short there, passes, and is read against where its tail settles.
    taus = [(20e-9,) * 4, (20e-9,) * 4]
    path = wakeup(tmp_path / "wakeup.txt", EDGES, FALLS, STOP, taus, tails=[(0.02, 1e-6)] * 2)
    fails(path, "settles 0.736% away")
    path = wakeup(tmp_path / "wakeup.txt", EDGES, FALLS, STOP, taus, tails=[(0.01, 1e-6)] * 2)
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    answer = passage_ns(lambda t: np.exp(-t / 20e-9) + 0.01 * np.exp(-t / 1e-6))
    assert figures["settle_ns"] == pytest.approx(answer, abs=TOLERANCE * 1e9)


def passage_ns(error):
    """Time at which a decaying relative error falls to the 2% band, by bisection."""
    low, high = 0.0, 10e-6
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if error(middle) > 0.02 else (low, middle)
    return low * 1e9


def test_tail_of_finding_37(tmp_path):
    # Design review, finding 37: at slow_cold the currents come in from above with a 100 ns
    # term and keep a 1.3% term of 2.2 us behind it. Against its settled value the current
    # enters the band 302.8 ns after the edge. Read against the current at the end of the
    # bench's old 800 ns window it enters 70 ns early, and that window is now refused. Against
    # the end of the bench's 3 us window it still enters early, and the fitted tail reads right.
    taus = [(100e-9,) * 4, (20e-9,) * 4]
    tails = [(-0.0129, 2.2e-6), None]
    answer = passage_ns(lambda t: 0.181 * np.exp(-t / 100e-9) + 0.0129 * np.exp(-t / 2.2e-6))
    assert answer == pytest.approx(302.8, abs=0.1)

    short = wakeup(tmp_path / "short.txt", (100e-9, 950e-9), (900e-9,), 1750e-9, taus,
                   overshoot=-1.181, tails=tails)
    assert old_settling_ns(short, 100e-9, 900e-9) == pytest.approx(answer - 70, abs=1)
    fails(short, "ic1 still moves")
    fails(short, "does not show its settled value")

    path = wakeup(tmp_path / "wakeup.txt", (100e-9, 3150e-9), (3100e-9,), 6250e-9, taus,
                  overshoot=-1.181, tails=tails)
    assert old_settling_ns(path, 100e-9, 3100e-9) < answer - 10
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["settle_long_ns"] == pytest.approx(answer, abs=TOLERANCE * 1e9)
    assert figures["settle_ns"] == pytest.approx(answer, abs=TOLERANCE * 1e9)
    assert figures["settle_short_ns"] == pytest.approx(20 * math.log(0.181 / 0.02), abs=TOLERANCE * 1e9)


def test_drift_is_not_settled(tmp_path):
    # ic2 climbs 0.3% in a straight line over the last 400 ns of the first window. A line
    # has no asymptote, so no settled value can be read.
    taus = [(20e-9,) * 4, (20e-9,) * 4]
    path = wakeup(tmp_path / "wakeup.txt", EDGES, FALLS, STOP, taus)
    table = np.loadtxt(path, skiprows=1)
    time = table[:, 0]
    ramp = (time > FALLS[0] - 400e-9) & (time <= FALLS[0] + 25e-12)
    table[ramp, 3] *= 1 + 0.003 * (time[ramp] - (FALLS[0] - 400e-9)) / 400e-9
    np.savetxt(path, table, header="time en ic1 ic2 ic3 ic4", comments="", fmt="%.12e")
    fails(path, "ic2 still moves 0.15")
    fails(path, "strays")


def test_bump_in_the_tail(tmp_path):
    # ic3 rises 0.3% and falls back within the last 200 ns of the first window, so its
    # two ends agree but it has not settled.
    taus = [(20e-9,) * 4, (20e-9,) * 4]
    path = wakeup(tmp_path / "wakeup.txt", EDGES, FALLS, STOP, taus)
    table = np.loadtxt(path, skiprows=1)
    time = table[:, 0]
    bump = 0.003 * np.exp(-(((time - (FALLS[0] - 100e-9)) / 20e-9) ** 2))
    table[:, 4] *= 1 + bump
    np.savetxt(path, table, header="time en ic1 ic2 ic3 ic4", comments="", fmt="%.12e")
    fails(path, "ic3 still moves 0.3")


def test_window_ends_before_the_falling_edge(tmp_path):
    # The currents fall with en from the start of its falling ramp. Samples 10 and 20 ps into
    # the ramp are still above en's half swing, and must not be taken for the settled value.
    taus = [(20e-9,) * 4, (20e-9,) * 4]
    path = wakeup(tmp_path / "wakeup.txt", EDGES, FALLS, STOP, taus)
    table = np.loadtxt(path, skiprows=1)
    rows = []
    for offset in (10e-12, 20e-12):
        share = 1 - offset / 50e-12
        row = table[np.argmin(np.abs(table[:, 0] - FALLS[0]))].copy()
        row[0] = FALLS[0] + offset
        row[1] *= share
        row[2:] *= share
        rows.append(row)
    table = np.vstack((table, rows))
    table = table[np.argsort(table[:, 0])]
    np.savetxt(path, table, header="time en ic1 ic2 ic3 ic4", comments="", fmt="%.12e")
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["settle_long_ns"] == pytest.approx(20 * LN50, abs=TOLERANCE * 1e9)


# WORST PICK

@pytest.mark.parametrize("slow, fast", [(0, 3), (3, 0), (1, 2), (2, 1)])
def test_worst_stage_in_both_orders(tmp_path, slow, fast):
    stage_taus = [12e-9] * 4
    stage_taus[slow] = 40e-9
    stage_taus[fast] = 5e-9
    taus = [tuple(stage_taus), tuple(stage_taus)]
    result, figures = run(wakeup(tmp_path / "wakeup.txt", EDGES, FALLS, STOP, taus))
    assert result.returncode == 0, result.stderr
    assert figures["settle_ns"] == pytest.approx(40 * LN50, abs=TOLERANCE * 1e9)
    assert f"worst stage {STAGES[slow]}," in result.stdout


def test_long_edge_worse(tmp_path):
    taus = [(10e-9, 45e-9, 10e-9, 10e-9), (10e-9, 10e-9, 20e-9, 10e-9)]
    result, figures = run(wakeup(tmp_path / "wakeup.txt", EDGES, FALLS, STOP, taus))
    assert result.returncode == 0, result.stderr
    assert figures["settle_long_ns"] == pytest.approx(45 * LN50, abs=TOLERANCE * 1e9)
    assert figures["settle_short_ns"] == pytest.approx(20 * LN50, abs=TOLERANCE * 1e9)
    assert figures["settle_ns"] == pytest.approx(45 * LN50, abs=TOLERANCE * 1e9)
    assert "worst stage ic2, rising edge 1" in result.stdout


def test_short_edge_worse(tmp_path):
    taus = [(10e-9, 20e-9, 10e-9, 10e-9), (10e-9, 10e-9, 10e-9, 45e-9)]
    result, figures = run(wakeup(tmp_path / "wakeup.txt", EDGES, FALLS, STOP, taus))
    assert result.returncode == 0, result.stderr
    assert figures["settle_long_ns"] == pytest.approx(20 * LN50, abs=TOLERANCE * 1e9)
    assert figures["settle_short_ns"] == pytest.approx(45 * LN50, abs=TOLERANCE * 1e9)
    assert figures["settle_ns"] == pytest.approx(45 * LN50, abs=TOLERANCE * 1e9)
    assert "worst stage ic4, rising edge 2" in result.stdout


def test_worst_line_is_no_figure(tmp_path):
    taus = [(20e-9,) * 4, (20e-9,) * 4]
    result, figures = run(wakeup(tmp_path / "wakeup.txt", EDGES, FALLS, STOP, taus))
    assert set(figures) == {"settle_ns", "settle_long_ns", "settle_short_ns"}


def test_reads_signoff_dir(tmp_path):
    taus = [(20e-9,) * 4, (20e-9,) * 4]
    wakeup(tmp_path / "wakeup.txt", EDGES, FALLS, STOP, taus)
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    result, figures = run(environment=environment)
    assert result.returncode == 0, result.stderr
    assert figures["settle_ns"] == pytest.approx(20 * LN50, abs=TOLERANCE * 1e9)


# BAD INPUT

def good_lines(tmp_path):
    taus = [(20e-9,) * 4, (20e-9,) * 4]
    path = wakeup(tmp_path / "good.txt", EDGES, FALLS, STOP, taus)
    return path.read_text().splitlines()


def write(tmp_path, lines):
    path = tmp_path / "wakeup.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def fails(path, words):
    script_run.fails(SCRIPT, path, words)


def test_missing_file(tmp_path):
    fails(tmp_path / "wakeup.txt", "no such file")


def test_empty_file(tmp_path):
    path = tmp_path / "wakeup.txt"
    path.write_text("")
    fails(path, "empty file")


def test_missing_column(tmp_path):
    lines = good_lines(tmp_path)
    lines[0] = "time en ic1 ic2 ic4 ic5"
    fails(write(tmp_path, lines), "lacks column ic3")


def test_non_numeric_line(tmp_path):
    lines = good_lines(tmp_path)
    lines[500] = lines[500].replace("e", "x", 1)
    fails(write(tmp_path, lines), "not a number")


def test_short_line(tmp_path):
    lines = good_lines(tmp_path)
    lines[700] = " ".join(lines[700].split()[:4])
    fails(write(tmp_path, lines), "4 fields where the header has 6")


def test_nan(tmp_path):
    lines = good_lines(tmp_path)
    fields = lines[900].split()
    fields[3] = "nan"
    lines[900] = " ".join(fields)
    fails(write(tmp_path, lines), "non-finite")


def test_one_rising_edge(tmp_path):
    taus = [(20e-9,) * 4]
    fails(wakeup(tmp_path / "wakeup.txt", EDGES[:1], (), STOP, taus), "1 rising edge(s)")


def test_enable_never_moves(tmp_path):
    taus = [(20e-9,) * 4, (20e-9,) * 4]
    path = wakeup(tmp_path / "wakeup.txt", EDGES, FALLS, STOP, taus)
    table = np.loadtxt(path, skiprows=1)
    table[:, 1] = 1.2
    np.savetxt(path, table, header="time en ic1 ic2 ic3 ic4", comments="")
    fails(path, "no edges")


def test_stage_never_on(tmp_path):
    taus = [(20e-9,) * 4, (20e-9,) * 4]
    finals = [(3e-3, 0.05e-3, 4e-3, 4e-3), FINAL]
    fails(wakeup(tmp_path / "wakeup.txt", EDGES, FALLS, STOP, taus, finals=finals), "ic2 ends at")


def test_window_shorter_than_the_tail(tmp_path):
    taus = [(20e-9,) * 4, (20e-9,) * 4]
    fails(wakeup(tmp_path / "wakeup.txt", EDGES, FALLS, EDGES[1] + 350e-9, taus), "shorter than the 400 ns tail")


def test_no_sample_after_edge(tmp_path):
    taus = [(20e-9,) * 4, (20e-9,) * 4]
    path = wakeup(tmp_path / "wakeup.txt", EDGES, FALLS, STOP, taus)
    table = np.loadtxt(path, skiprows=1)
    # Cut the record at the 50% point of the second edge.
    keep = table[:, 0] <= EDGES[1] + 25e-12 + 1e-15
    table = table[keep]
    table[-1, 0] = EDGES[1] + 25e-12
    table[-1, 1] = 0.6
    np.savetxt(path, table, header="time en ic1 ic2 ic3 ic4", comments="", fmt="%.12e")
    fails(path, "no sample after the rising edge")


@pytest.mark.parametrize("seed", [5, 8, 12])
def test_flat_tail_with_solver_jitter_is_settled(tmp_path, seed):
    # The case of the resistance-extracted core at fast_cold: the current has settled long
    # before the end of its window, and what is left is the bench reference's 50 us creep of
    # 0.02% under a jitter of a few nA. Over half spans the creep looks straight, and with
    # these seeds an exponential through three averages ran off to a far asymptote.
    taus = [(20e-9,) * 4, (20e-9,) * 4]
    edges, falls, stop = (100e-9, 3150e-9), (3100e-9,), 6250e-9
    path = wakeup(tmp_path / "wakeup.txt", edges, falls, stop, taus, tails=[(2e-4, 50e-6), (2e-4, 50e-6)])
    data = np.loadtxt(path, skiprows=1)
    jitter = np.random.default_rng(seed).uniform(-3e-9, 3e-9, (len(data), 4))
    data[:, 2:] = np.where(data[:, 2:] > 0, data[:, 2:] + jitter, 0)
    np.savetxt(path, data, header="time en ic1 ic2 ic3 ic4", comments="", fmt="%.12e")
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["settle_ns"] == pytest.approx(20 * LN50, abs=TOLERANCE * 1e9)
