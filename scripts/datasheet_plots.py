import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from settle import crossings  # noqa: E402
from tone import MeasureError, read_columns  # noqa: E402

CORNERS = ("tt", "slow_hot", "fast_cold")
COLOURS = {"tt": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:green"}
BAND = (88e9, 100e9)
CENTRE = 94e9
SPARAMETER_SPAN = (60e9, 130e9)
NOISE_SPAN = (80e9, 110e9)
WAKEUP_SPAN = 300e-9
STAGES = ("ic1", "ic2", "ic3", "ic4")
# Stages 1 and 2, and 3 and 4, draw nearly the same current, so the second of each pair is dashed.
STAGE_STYLES = {"ic1": ("tab:blue", "-"), "ic2": ("tab:cyan", "--"), "ic3": ("tab:red", "-"),
                "ic4": ("tab:orange", "--")}
COMPRESSION_FREQUENCIES = (77, 94)
LEAST_SWING = 0.1
SIZE = (6, 4)
DPI = 100
# Take a frequency within 1 Hz as the grid point, since the simulator's sums may leave it a little off.
SLACK = 1.0


def covers(path, frequency, span):
    if frequency[0] > span[0] + SLACK or frequency[-1] < span[1] - SLACK:
        raise MeasureError(
            f"{path}: runs from {frequency[0] / 1e9:.4g} to {frequency[-1] / 1e9:.4g} GHz, "
            f"the plot needs {span[0] / 1e9:g} to {span[1] / 1e9:g} GHz")


def at_centre(path, frequency, value):
    """The value at 94 GHz, which must be a point of the sweep."""
    point = np.flatnonzero(np.abs(frequency - CENTRE) <= SLACK)
    if len(point) != 1:
        raise MeasureError(f"{path}: 94 GHz is not a point of the sweep")
    return value[point[0]]


def in_band(frequency):
    return (frequency >= BAND[0] - SLACK) & (frequency <= BAND[1] + SLACK)


def figure(title, subtitle):
    plot, axes = plt.subplots(figsize=SIZE)
    plot.suptitle(title, fontsize=11)
    axes.set_title(subtitle, fontsize=8)
    axes.grid(True, color="0.85")
    return plot, axes


def save(plot, path):
    plot.tight_layout()
    plot.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(plot)


# S-PARAMETERS

def sparameters(data, out):
    curves = {}
    for corner in CORNERS:
        path = data / f"sparam.{corner}.txt"
        columns = read_columns(path, ("frequency", "s11_db", "s21_db", "s22_db", "k"))
        covers(path, columns["frequency"], SPARAMETER_SPAN)
        curves[corner] = (path, columns)

    plot, axes = figure("S-parameters, extracted core with its coils",
                        "signoff sim signoff/spelna.toml sparam --samples 0, "
                        "first run (coil_parallel 0, supply_l 50p)")
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92", zorder=0)
    styles = (("s21_db", "-", "S21"), ("s11_db", "--", "S11"), ("s22_db", ":", "S22"))
    for corner, (path, columns) in curves.items():
        frequency = columns["frequency"]
        shown = (frequency >= SPARAMETER_SPAN[0] - SLACK) & (frequency <= SPARAMETER_SPAN[1] + SLACK)
        for name, style, label in styles:
            axes.plot(frequency[shown] / 1e9, columns[name][shown], style, color=COLOURS[corner])
        band = in_band(frequency)
        print(f"s21_94_db_{corner} = {at_centre(path, frequency, columns['s21_db']):.3f}")
        print(f"s21_band_min_db_{corner} = {columns['s21_db'][band].min():.3f}")
        print(f"s11_band_max_db_{corner} = {columns['s11_db'][band].max():.3f}")
        print(f"s22_band_max_db_{corner} = {columns['s22_db'][band].max():.3f}")
    # Legend of colours and line styles
    keys = [plt.Line2D([], [], color=COLOURS[corner], label=corner) for corner in curves]
    keys += [plt.Line2D([], [], linestyle=style, color="0.3", label=label) for _, style, label in styles]
    axes.legend(handles=keys, fontsize=8, ncol=2, loc="lower right")
    axes.set_xlim(SPARAMETER_SPAN[0] / 1e9, SPARAMETER_SPAN[1] / 1e9)
    axes.set_ylim(bottom=-40)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("dB")
    save(plot, out / "datasheet_sparameters.png")


# DICKE SWITCH

SWITCH_CURVES = (("spdt_antenna", "s21_db", "-", "S21, antenna state"),
                 ("spdt_reference", "s21_db", "--", "S21, reference state"),
                 ("spdt_antenna", "s11_db", ":", "S11 at ant, antenna state"),
                 ("spdt_reference", "s22_db", "-.", "S22 at com, reference state"))


def switch(data, out):
    curves = {}
    for corner in CORNERS:
        for state in ("spdt_antenna", "spdt_reference"):
            path = data / f"{state}.{corner}.txt"
            columns = read_columns(path, ("frequency", "s11_db", "s21_db", "s22_db"))
            covers(path, columns["frequency"], SPARAMETER_SPAN)
            curves[state, corner] = (path, columns)

    plot, axes = figure("Dicke switch S-parameters, extracted core with its coils",
                        "signoff sim signoff/spelna_spdt.toml sparam --samples 0")
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92", zorder=0)
    for corner in CORNERS:
        for state, name, style, _ in SWITCH_CURVES:
            path, columns = curves[state, corner]
            axes.plot(columns["frequency"] / 1e9, columns[name], style, color=COLOURS[corner])
        antenna_path, antenna = curves["spdt_antenna", corner]
        reference_path, reference = curves["spdt_reference", corner]
        print(f"loss_94_db_{corner} = {-at_centre(antenna_path, antenna['frequency'], antenna['s21_db']):.3f}")
        print(f"isolation_94_db_{corner} = "
              f"{-at_centre(reference_path, reference['frequency'], reference['s21_db']):.3f}")
    keys = [plt.Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    keys += [plt.Line2D([], [], linestyle=style, color="0.3", label=label) for _, _, style, label in SWITCH_CURVES]
    axes.legend(handles=keys, fontsize=7, ncol=2, loc="lower right")
    axes.set_xlim(SPARAMETER_SPAN[0] / 1e9, SPARAMETER_SPAN[1] / 1e9)
    axes.set_ylim(-40, 0)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("dB")
    save(plot, out / "datasheet_switch.png")


# NOISE FIGURE

def noise(data, out):
    plot, axes = figure("Noise figure, extracted core with its coils",
                        "signoff sim signoff/spelna.toml noise --samples 0, 290 K source")
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92", zorder=0)
    curves = {}
    for corner in CORNERS:
        path = data / f"noise.{corner}.txt"
        columns = read_columns(path, ("frequency", "nf_db"))
        covers(path, columns["frequency"], NOISE_SPAN)
        curves[corner] = (path, columns)
    for corner, (path, columns) in curves.items():
        frequency = columns["frequency"]
        axes.plot(frequency / 1e9, columns["nf_db"], color=COLOURS[corner], label=corner)
        print(f"nf_94_db_{corner} = {at_centre(path, frequency, columns['nf_db']):.3f}")
    axes.set_xlim(NOISE_SPAN[0] / 1e9, NOISE_SPAN[1] / 1e9)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.legend(fontsize=8)
    save(plot, out / "datasheet_noise.png")


# WAKE-UP

def wakeup(data, out):
    path = data / "wakeup.tt.txt"
    columns = read_columns(path, ("time", "en") + STAGES)
    time, enable = columns["time"], columns["en"]
    swing = enable.max() - enable.min()
    if swing < LEAST_SWING:
        raise MeasureError(f"{path}: en swings {swing:.3g} V, so it has no rising edge")
    rising, _ = crossings(time, enable, (enable.min() + enable.max()) / 2)
    if not rising:
        raise MeasureError(f"{path}: en never rises")
    edge = rising[0][0]
    if time[-1] < edge + WAKEUP_SPAN:
        raise MeasureError(
            f"{path}: ends {(time[-1] - edge) * 1e9:.4g} ns after the rising edge, "
            f"the plot needs {WAKEUP_SPAN * 1e9:g} ns")

    plot, axes = figure("Stage currents after en rises, extracted core at tt",
                        "signoff sim signoff/spelna.toml wakeup --corner tt --samples 0, "
                        "first rising edge")
    shown = (time >= edge) & (time <= edge + WAKEUP_SPAN)
    after = np.concatenate(([edge], time[shown]))
    for stage in STAGES:
        current = np.concatenate(([np.interp(edge, time, columns[stage])], columns[stage][shown]))
        colour, style = STAGE_STYLES[stage]
        axes.plot((after - edge) * 1e9, current * 1e3, style, color=colour, label=stage)
        print(f"{stage}_300ns_ma = {np.interp(edge + WAKEUP_SPAN, time, columns[stage]) * 1e3:.4f}")
    axes.set_xlim(0, WAKEUP_SPAN * 1e9)
    axes.set_xlabel(f"Time after en rises at {edge * 1e9:.4g} ns (ns)")
    axes.set_ylabel("Collector current (mA)")
    axes.legend(fontsize=8, loc="lower right")
    save(plot, out / "datasheet_wakeup.png")


# COMPRESSION

def compression(data, out):
    curves = {}
    for frequency in COMPRESSION_FREQUENCIES:
        path = data / f"model_compression_{frequency}.tt.txt"
        curves[frequency] = read_columns(path, ("pin_dbm", "gain_db"))

    plot, axes = figure("Gain against input power, Verilog-A model at tt",
                        "signoff sim signoff/spelna.toml model --corner tt --samples 0")
    for frequency, columns in curves.items():
        line, = axes.plot(columns["pin_dbm"], columns["gain_db"], label=f"{frequency} GHz")
        # The small-signal gain is the gain at the least input power of the sweep.
        small_signal = columns["gain_db"][0]
        axes.axhline(small_signal - 1, linestyle=":", color=line.get_color(), linewidth=1)
        print(f"gain_{frequency}_db = {small_signal:.3f}")
    axes.set_xlabel("Input power (dBm)")
    axes.set_ylabel("Gain (dB)")
    axes.legend(fontsize=8, title="dotted: 1 dB below small signal", title_fontsize=7)
    save(plot, out / "datasheet_compression.png")


# MAIN

PLOTS = {"sparameters": sparameters, "noise": noise, "wakeup": wakeup, "compression": compression,
         "switch": switch}


def main(arguments):
    if len(arguments) < 2 or any(name not in PLOTS for name in arguments[2:]):
        print(f"usage: datasheet_plots.py DATA OUT [{' | '.join(PLOTS)} ...]", file=sys.stderr)
        return 2
    data, out = pathlib.Path(arguments[0]), pathlib.Path(arguments[1])
    if not out.is_dir():
        print(f"datasheet_plots.py: {out}: no such folder", file=sys.stderr)
        return 2
    try:
        for name in arguments[2:] or PLOTS:
            PLOTS[name](data, out)
    except MeasureError as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
