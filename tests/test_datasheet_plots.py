import math
import pathlib

import numpy as np
import pytest

import script_run

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"
CORNERS = ("tt", "slow_hot", "fast_cold")
OFFSETS = {"tt": 0.0, "slow_hot": -5.0, "fast_cold": 4.0}
LARGEST_PNG = 80e3


def run(data, out, *plots):
    return script_run.run(SCRIPT, data, out, *plots)


def fails(data, out, plot, words):
    result, figures = run(data, out, plot)
    assert result.returncode != 0
    assert not figures
    assert words in result.stderr, result.stderr
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr


def write(path, header, columns):
    np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.10e")
    return path


def sparameters(data, start=1e9, stop=200e9, points=399):
    """S21 rises 0.5 dB a GHz through 20 dB at 94 GHz plus the corner's offset, S11 and S22 are flat."""
    frequency = np.linspace(start, stop, points)
    for corner in CORNERS:
        s21 = 20 + OFFSETS[corner] + 0.5 * (frequency - 94e9) / 1e9
        write(data / f"sparam.{corner}.txt", "frequency s11_db s21_db s22_db k",
              (frequency, np.full_like(frequency, -15.0), s21, np.full_like(frequency, -12.0),
               np.full_like(frequency, 20.0)))


def noise(data, points=61):
    """The noise figure is a parabola of least 3 dB at 94 GHz plus the corner's offset."""
    frequency = np.linspace(80e9, 110e9, points)
    for corner in CORNERS:
        figure = 3 + OFFSETS[corner] / 5 + 0.01 * ((frequency - 94e9) / 1e9) ** 2
        write(data / f"noise.{corner}.txt", "frequency nf_db", (frequency, figure))


def wakeup(data, edge=100e-9, fall=None, stop=1e-6, tau=200e-9):
    """en rises in 50 ps at edge and falls at fall, and each stage current rises as
    final (1 - exp(-t / tau)) while en is high."""
    ramps = [edge, edge + 50e-12] + ([fall, fall + 50e-12] if fall else [])
    grid = np.arange(0, stop, 0.5e-9)
    grid = grid[np.abs(grid[:, None] - np.array(ramps)[None, :]).min(axis=1) > 1e-12]
    time = np.sort(np.concatenate((grid, ramps)))
    enable = 1.2 * np.clip((time - edge) / 50e-12, 0, 1)
    middle = edge + 25e-12
    growth = np.where(time > middle, 1 - np.exp(-(time - middle) / tau), 0.0)
    if fall:
        enable -= 1.2 * np.clip((time - fall) / 50e-12, 0, 1)
        growth[time > fall + 25e-12] = 0.0
    currents = [final * growth for final in (3e-3, 3e-3, 4e-3, 4e-3)]
    write(data / "wakeup.tt.txt", "time en ic1 ic2 ic3 ic4", (time, enable, *currents))


def compression(data):
    """A soft limiter of 17 dB at 77 GHz and 24 dB at 94 GHz."""
    power = np.arange(-40.0, -9.5, 1.0)
    for frequency, gain, knee in ((77, 17.0, -19.0), (94, 24.0, -22.0)):
        curve = gain - 10 * np.log10(1 + 10 ** ((power - knee) / 10))
        write(data / f"model_compression_{frequency}.tt.txt", "pin_dbm gain_db", (power, curve))


def switch(data, start=60e9, stop=130e9, points=141):
    """The antenna state loses 1.3 dB plus a tenth of the corner's offset, the reference state
    isolates 23 dB less the offset; reflections are flat."""
    frequency = np.linspace(start, stop, points)
    for corner in CORNERS:
        loss = np.full_like(frequency, 1.3 + OFFSETS[corner] / 10)
        isolation = np.full_like(frequency, 23 - OFFSETS[corner])
        for state, s21 in (("spdt_antenna", -loss), ("spdt_reference", -isolation)):
            write(data / f"{state}.{corner}.txt", "frequency s11_db s21_db s22_db",
                  (frequency, np.full_like(frequency, -18.0), s21, np.full_like(frequency, -16.0)))


@pytest.fixture
def folders(tmp_path):
    data, out = tmp_path / "data", tmp_path / "out"
    data.mkdir()
    out.mkdir()
    return data, out


# KNOWN ANSWERS

def test_sparameters(folders):
    data, out = folders
    sparameters(data)
    result, figures = run(data, out, "sparameters")
    assert result.returncode == 0, result.stderr
    for corner in CORNERS:
        assert figures[f"s21_94_db_{corner}"] == pytest.approx(20 + OFFSETS[corner], abs=1e-3)
        assert figures[f"s21_band_min_db_{corner}"] == pytest.approx(17 + OFFSETS[corner], abs=1e-3)
        assert figures[f"s11_band_max_db_{corner}"] == pytest.approx(-15, abs=1e-3)
        assert figures[f"s22_band_max_db_{corner}"] == pytest.approx(-12, abs=1e-3)
    png = out / "datasheet_sparameters.png"
    assert 0 < png.stat().st_size < LARGEST_PNG


def test_switch(folders):
    data, out = folders
    switch(data)
    result, figures = run(data, out, "switch")
    assert result.returncode == 0, result.stderr
    for corner in CORNERS:
        assert figures[f"loss_94_db_{corner}"] == pytest.approx(1.3 + OFFSETS[corner] / 10, abs=1e-3)
        assert figures[f"isolation_94_db_{corner}"] == pytest.approx(23 - OFFSETS[corner], abs=1e-3)
    assert 0 < (out / "datasheet_switch.png").stat().st_size < LARGEST_PNG


def test_switch_states_not_swapped(folders):
    data, out = folders
    switch(data)
    for corner in CORNERS:
        (data / f"spdt_antenna.{corner}.txt").rename(data / "held.txt")
        (data / f"spdt_reference.{corner}.txt").rename(data / f"spdt_antenna.{corner}.txt")
        (data / "held.txt").rename(data / f"spdt_reference.{corner}.txt")
    result, figures = run(data, out, "switch")
    assert result.returncode == 0, result.stderr
    assert figures["loss_94_db_tt"] == pytest.approx(23, abs=1e-3)
    assert figures["isolation_94_db_tt"] == pytest.approx(1.3, abs=1e-3)


def test_noise(folders):
    data, out = folders
    noise(data)
    result, figures = run(data, out, "noise")
    assert result.returncode == 0, result.stderr
    for corner in CORNERS:
        assert figures[f"nf_94_db_{corner}"] == pytest.approx(3 + OFFSETS[corner] / 5, abs=1e-3)
    assert 0 < (out / "datasheet_noise.png").stat().st_size < LARGEST_PNG


def test_wakeup_from_the_rising_edge(folders):
    # 300 ns after the edge the currents stand at 1 - exp(-1.5) of their final values.
    # Measured from the falling edge they would be zero.
    data, out = folders
    wakeup(data, edge=400e-9, fall=800e-9, stop=1.2e-6)
    result, figures = run(data, out, "wakeup")
    assert result.returncode == 0, result.stderr
    share = 1 - math.exp(-1.5)
    for stage, final in zip(("ic1", "ic2", "ic3", "ic4"), (3, 3, 4, 4)):
        assert figures[f"{stage}_300ns_ma"] == pytest.approx(final * share, abs=2e-3)
    assert 0 < (out / "datasheet_wakeup.png").stat().st_size < LARGEST_PNG


def test_compression(folders):
    data, out = folders
    compression(data)
    result, figures = run(data, out, "compression")
    assert result.returncode == 0, result.stderr
    assert figures["gain_77_db"] == pytest.approx(17 - 10 * math.log10(1 + 10 ** -2.1), abs=1e-3)
    assert figures["gain_94_db"] == pytest.approx(24 - 10 * math.log10(1 + 10 ** -1.8), abs=1e-3)
    assert 0 < (out / "datasheet_compression.png").stat().st_size < LARGEST_PNG


def test_all_plots_by_default(folders):
    data, out = folders
    sparameters(data)
    noise(data)
    wakeup(data)
    compression(data)
    switch(data)
    result, figures = run(data, out)
    assert result.returncode == 0, result.stderr
    names = {"datasheet_sparameters.png", "datasheet_noise.png", "datasheet_wakeup.png",
             "datasheet_compression.png", "datasheet_switch.png"}
    assert {path.name for path in out.iterdir()} == names


# MISSING OR GARBLED DATA

@pytest.mark.parametrize("plot, name", [("sparameters", "sparam.slow_hot.txt"), ("noise", "noise.fast_cold.txt"),
                                        ("wakeup", "wakeup.tt.txt"),
                                        ("compression", "model_compression_94.tt.txt"),
                                        ("switch", "spdt_reference.slow_hot.txt")])
def test_missing_file(folders, plot, name):
    data, out = folders
    sparameters(data)
    noise(data)
    wakeup(data)
    compression(data)
    switch(data)
    (data / name).unlink()
    fails(data, out, plot, f"{name}: no such file")
    assert not (out / f"datasheet_{plot}.png").exists()


def test_garbled_number(folders):
    data, out = folders
    noise(data)
    path = data / "noise.tt.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    fails(data, out, "noise", "noise.tt.txt:6: not a number")


def test_missing_column(folders):
    data, out = folders
    compression(data)
    path = data / "model_compression_77.tt.txt"
    path.write_text(path.read_text().replace("pin_dbm gain_db", "pin_dbm gain", 1))
    fails(data, out, "compression", "lacks column gain_db")


def test_short_sweep(folders):
    data, out = folders
    sparameters(data, start=80e9, stop=110e9, points=61)
    fails(data, out, "sparameters", "the plot needs 60 to 130 GHz")


def test_94_ghz_off_the_grid(folders):
    data, out = folders
    noise(data, points=62)
    fails(data, out, "noise", "94 GHz is not a point of the sweep")


def test_enable_never_rises(folders):
    data, out = folders
    wakeup(data)
    path = data / "wakeup.tt.txt"
    table = np.loadtxt(path, skiprows=1)
    table[:, 1] = 1.2
    write(path, "time en ic1 ic2 ic3 ic4", table.T)
    fails(data, out, "wakeup", "no rising edge")


def test_record_too_short_after_the_edge(folders):
    data, out = folders
    wakeup(data, edge=800e-9)
    fails(data, out, "wakeup", "the plot needs 300 ns")


def test_unknown_plot(folders):
    data, out = folders
    result, figures = run(data, out, "layout")
    assert result.returncode == 2
    assert "usage" in result.stderr
