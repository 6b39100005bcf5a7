import math
import pathlib
import sys

import numpy as np
import pytest

import script_run

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "p1db.py"
sys.path.insert(0, str(ROOT / "scripts"))
from tone import MeasureError, fit_tone  # noqa: E402

FREQUENCY = 77e9
PERIOD = 1 / FREQUENCY
POWERS = (-35, -30, -25, -20)
EARLIEST = 1.2e-9
STOP = 1.5e-9
LONG_STOP = 6.3e-9


def run(*arguments, environment=None):
    return script_run.run(SCRIPT, *arguments, environment=environment)


def amplitude_for(power_dbm, gain_db):
    output_watts = 1e-3 * 10 ** ((power_dbm + gain_db) / 10)
    return math.sqrt(2 * 50 * output_watts)


def record(amplitude, start=1.2e-9, stop=STOP, seed=1, before=None, change=None):
    """Time and rfout of a 77 GHz tone with harmonics, offset and uneven steps.

    before: another amplitude that holds until change (seconds), to test the fit window.
    """
    generator = np.random.default_rng(seed)
    steps = PERIOD / 50 * generator.uniform(0.5, 1.5, size=int(2 * (stop - start) / PERIOD * 50))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < stop], stop)
    fundamental = np.full_like(time, amplitude)
    if before is not None:
        fundamental[time < change] = before
    angle = 2 * np.pi * FREQUENCY * time + 0.7
    value = (fundamental * np.cos(angle) + 0.2 * fundamental * np.cos(2 * angle + 0.3)
             + 0.1 * fundamental * np.sin(3 * angle) + 0.05 * fundamental + 1e-3)
    return time, value


def write_record(path, time, value, header="time rfout"):
    np.savetxt(path, np.column_stack((time, value)), header=header, comments="", fmt="%.12e")
    return path


def write_powers(folder, gains, **options):
    for power, gain in zip(POWERS, gains):
        time, value = record(amplitude_for(power, gain), seed=-power, **options)
        write_record(folder / f"p1db_m{-power}.txt", time, value)
    return folder


def write_bench_powers(folder, gains):
    """The three low powers stop at 1.5 ns and -20 dBm at 6.3 ns, as the capacitance bench runs them."""
    for power, gain in zip(POWERS, gains):
        start, stop = (1.2e-9, STOP) if power < -20 else (5.9e-9, LONG_STOP)
        time, value = record(amplitude_for(power, gain), start=start, stop=stop, seed=-power)
        write_record(folder / f"p1db_m{-power}.txt", time, value)
    return folder


def interpolate(low, high, gain_low, gain_high, target):
    return low + (high - low) * (gain_low - target) / (gain_low - gain_high)


# TONE FIT

def test_fit_rejects_harmonics_and_offset():
    time, value = record(0.123)
    amplitude, _, _ = fit_tone(time, value, FREQUENCY, 20, earliest=EARLIEST)
    assert amplitude == pytest.approx(0.123, rel=1e-4)


def test_fit_uses_last_twenty_periods():
    # The change comes a sample step before the window, so that no interpolated sample straddles it.
    change = STOP - 20.05 * PERIOD
    time, value = record(0.05, before=0.5, change=change)
    amplitude, _, _ = fit_tone(time, value, FREQUENCY, 20, earliest=EARLIEST)
    assert amplitude == pytest.approx(0.05, rel=1e-3)


def test_fit_window_must_follow_earliest():
    time, value = record(0.1, stop=1.45e-9)
    with pytest.raises(MeasureError, match="need it to reach"):
        fit_tone(time, value, FREQUENCY, 20, earliest=EARLIEST)


# KNOWN ANSWERS

def test_compression_between_last_two_powers(tmp_path):
    gains = (22.0, 21.8, 21.2, 19.0)
    result, figures = run(write_powers(tmp_path, gains))
    assert result.returncode == 0, result.stderr
    assert figures["gain_77_db"] == pytest.approx(22.0, abs=0.01)
    assert figures["ip1db_77_dbm"] == pytest.approx(interpolate(-25, -20, 21.2, 19.0, 21.0), abs=0.02)
    assert "lower bound" not in result.stdout


def test_first_compression_counts(tmp_path):
    gains = (20.0, 18.5, 16.0, 13.0)
    result, figures = run(write_powers(tmp_path, gains))
    assert result.returncode == 0, result.stderr
    assert figures["ip1db_77_dbm"] == pytest.approx(interpolate(-35, -30, 20.0, 18.5, 19.0), abs=0.02)


def test_expansion_then_compression(tmp_path):
    # The reference is the gain at -35 dBm, not the peak gain.
    gains = (20.0, 20.8, 20.5, 18.5)
    result, figures = run(write_powers(tmp_path, gains))
    assert result.returncode == 0, result.stderr
    assert figures["gain_77_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["ip1db_77_dbm"] == pytest.approx(interpolate(-25, -20, 20.5, 18.5, 19.0), abs=0.02)


def test_bench_stop_times(tmp_path):
    gains = (22.0, 21.8, 21.2, 19.0)
    result, figures = run(write_bench_powers(tmp_path, gains))
    assert result.returncode == 0, result.stderr
    assert figures["gain_77_db"] == pytest.approx(22.0, abs=0.01)
    assert figures["ip1db_77_dbm"] == pytest.approx(interpolate(-25, -20, 21.2, 19.0, 21.0), abs=0.02)


def test_long_record_fits_its_own_end(tmp_path):
    # A 6.3 ns record whose tone changes before its last twenty periods gives the later tone.
    gains = (22.0, 21.8, 21.2, 19.0)
    write_bench_powers(tmp_path, gains)
    change = LONG_STOP - 20 * PERIOD
    time, value = record(amplitude_for(-20, 19.0), start=5.9e-9, stop=LONG_STOP, seed=20,
                         before=amplitude_for(-20, 22.0), change=change)
    write_record(tmp_path / "p1db_m20.txt", time, value)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["ip1db_77_dbm"] == pytest.approx(interpolate(-25, -20, 21.2, 19.0, 21.0), abs=0.02)


def test_expansion_is_not_compression(tmp_path):
    gains = (20.0, 20.5, 21.0, 21.5)
    result, figures = run(write_powers(tmp_path, gains))
    assert result.returncode == 0, result.stderr
    assert figures["ip1db_77_dbm"] == -20
    assert "lower bound" in result.stdout


def test_flat_gain_gives_lower_bound(tmp_path):
    gains = (15.0, 14.9, 14.6, 14.1)
    result, figures = run(write_powers(tmp_path, gains))
    assert result.returncode == 0, result.stderr
    assert figures["gain_77_db"] == pytest.approx(15.0, abs=0.01)
    assert figures["ip1db_77_dbm"] == -20
    assert "lower bound" in result.stdout


def test_startup_before_window_is_ignored(tmp_path):
    # A large start-up tone up to 21 periods before the end must not enter the fit.
    gains = (22.0, 21.8, 21.2, 19.0)
    change = STOP - 20 * PERIOD
    for power, gain in zip(POWERS, gains):
        time, value = record(amplitude_for(power, gain), before=1.0, change=change, seed=-power)
        write_record(tmp_path / f"p1db_m{-power}.txt", time, value)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["gain_77_db"] == pytest.approx(22.0, abs=0.02)


def test_reads_signoff_dir(tmp_path):
    write_powers(tmp_path, (22.0, 21.8, 21.2, 19.0))
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    result, figures = run(environment=environment)
    assert result.returncode == 0, result.stderr
    assert figures["gain_77_db"] == pytest.approx(22.0, abs=0.01)


# BAD INPUT

def fails(folder, words):
    script_run.fails(SCRIPT, folder, words)


def test_missing_folder(tmp_path):
    fails(tmp_path / "nothing", "no such folder")


def test_three_powers(tmp_path):
    write_powers(tmp_path, (22.0, 21.8, 21.2, 19.0))
    (tmp_path / "p1db_m25.txt").unlink()
    fails(tmp_path, "need at least 4 powers")


def test_empty_file(tmp_path):
    write_powers(tmp_path, (22.0, 21.8, 21.2, 19.0))
    (tmp_path / "p1db_m30.txt").write_text("")
    fails(tmp_path, "p1db_m30.txt: empty file")


def test_garbled_line(tmp_path):
    write_powers(tmp_path, (22.0, 21.8, 21.2, 19.0))
    path = tmp_path / "p1db_m20.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:20] + "#" + lines[100][21:]
    path.write_text("\n".join(lines) + "\n")
    fails(tmp_path, "p1db_m20.txt:101: not a number")


def test_wrong_header(tmp_path):
    write_powers(tmp_path, (22.0, 21.8, 21.2, 19.0))
    time, value = record(0.1)
    write_record(tmp_path / "p1db_m35.txt", time, value, header="time v(rfout)")
    fails(tmp_path, "lacks column rfout")


def test_nan(tmp_path):
    write_powers(tmp_path, (22.0, 21.8, 21.2, 19.0))
    time, value = record(0.1)
    value[300] = np.nan
    write_record(tmp_path / "p1db_m25.txt", time, value)
    fails(tmp_path, "non-finite")


def test_short_record(tmp_path):
    write_powers(tmp_path, (22.0, 21.8, 21.2, 19.0))
    time, value = record(0.1, stop=1.45e-9)
    write_record(tmp_path / "p1db_m20.txt", time, value)
    fails(tmp_path, "p1db_m20.txt: record ends at")


def test_no_tone(tmp_path):
    write_powers(tmp_path, (22.0, 21.8, 21.2, 19.0))
    time, _ = record(0.1)
    write_record(tmp_path / "p1db_m30.txt", time, np.zeros_like(time))
    fails(tmp_path, "no 77 GHz tone")


# SWITCH POWERS
# The switch bench runs from -10 to +10 dBm and writes com, with p1db_pNN.txt for positive powers.

SWITCH_POWERS = (-10, 0, 5, 10)


def write_switch_powers(folder, gains, header="time com"):
    for power, gain in zip(SWITCH_POWERS, gains):
        time, value = record(amplitude_for(power, gain), seed=abs(power) + 1)
        name = f"p1db_m{-power}.txt" if power < 0 else f"p1db_p{power}.txt"
        write_record(folder / name, time, value, header=header)
    return folder


def test_positive_powers_and_output_node(tmp_path):
    gains = (-1.3, -1.35, -1.9, -3.0)
    result, figures = run("--output", "com", write_switch_powers(tmp_path, gains))
    assert result.returncode == 0, result.stderr
    assert figures["gain_77_db"] == pytest.approx(-1.3, abs=0.01)
    assert figures["ip1db_77_dbm"] == pytest.approx(interpolate(5, 10, -1.9, -3.0, -2.3), abs=0.02)


def test_output_node_missing(tmp_path):
    folder = write_switch_powers(tmp_path, (-1.3, -1.3, -1.3, -1.3), header="time rfout")
    result, figures = run("--output", "com", folder)
    assert result.returncode != 0
    assert not figures
    assert "lacks column com" in result.stderr


def test_output_option_without_node(tmp_path):
    result, figures = run("--output")
    assert result.returncode == 2
    assert not figures
