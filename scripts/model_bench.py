import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_fit as fit  # noqa: E402
import netd  # noqa: E402
import settle  # noqa: E402
from p1db import compression_point  # noqa: E402
from tone import MeasureError, fit_tone, read_columns  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL_SOURCE = ROOT / "va" / "spelna.va"

F0 = 94e9
BAND = (88e9, 100e9)
PORT_FIT = (75e9, 115e9)
SECTION_ORDER = 8
PERIODS = 20
LOAD = 50.0

# Transistor tones: the small-signal gain at both frequencies, and one power near each
# compression point, which sets the two limiters.
SMALL_DBM = -40
LARGE_DBM = {77e9: -20, 94e9: -22}

# The model's own compression sweep, 5 dB past compression at every corner.
SWEEP_DBM = [-40, -35, -30] + list(range(-28, 1))

# Four transistor runs at once: the tones and the wake-up are the long ones.
JOBS = 4


class BenchError(Exception):
    pass


# RUN FOLDER

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def copy_inputs(folder):
    """Put the corner's header and the extracted cells that signoff names beside the decks."""
    for variable, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        source = pathlib.Path(setting(variable))
        if not source.is_file():
            raise BenchError(f"{variable} names {source}, which does not exist")
        if source.resolve() != (folder / name).resolve():
            shutil.copyfile(source, folder / name)


def prepare(folder):
    """Put the corner's header, the extracted cells, the top level and the supply beside the decks."""
    copy_inputs(folder)
    # The cells file holds the extracted core, so the top level must not include the schematic one.
    top = (ROOT / "spice" / "spelna.sp").read_text().splitlines()
    kept = [line for line in top if line.strip() != ".include spelna_core.sp"]
    if len(kept) != len(top) - 1:
        raise BenchError("spice/spelna.sp does not include spelna_core.sp exactly once")
    (folder / "spelna_top.sp").write_text("\n".join(kept) + "\n")
    shutil.copyfile(ROOT / "benches" / "supply.inc", folder / "supply.inc")


def write_deck(folder, template, name, replacements=()):
    """Copy a deck of benches/model, replacing whole lines; each line to replace must be there once."""
    lines = (DECKS / template).read_text().splitlines()
    for old, new in replacements:
        found = [index for index, line in enumerate(lines) if line.strip() == old]
        if len(found) != 1:
            raise BenchError(f"{template}: line '{old}' found {len(found)} times, expected once")
        lines[found[0]] = new
    (folder / name).write_text("\n".join(lines) + "\n")
    return name


def simulate(folder, deck, outputs):
    log = folder / (pathlib.Path(deck).stem + ".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
        raise BenchError(f"{deck}: ngspice failed, see {log.name}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{deck}: wrote no {output}, see {log.name}")


def simulate_all(folder, runs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(simulate, folder, deck, outputs) for deck, outputs in runs]
        for future in futures:
            future.result()


def tone_name(frequency, power):
    return f"tone_{frequency / 1e9:.0f}_m{-power}"


# TRANSISTOR RUNS

def circuit_runs(folder):
    runs = [(write_deck(folder, "circuit_forward.sp", "circuit_forward.sp"), ["forward.txt"]),
            (write_deck(folder, "circuit_reverse.sp", "circuit_reverse.sp"), ["reverse.txt"]),
            (write_deck(folder, "circuit_noise.sp", "circuit_noise.sp"), ["noise.txt"]),
            (write_deck(folder, "circuit_wakeup.sp", "circuit_wakeup.sp"), ["wakeup.txt"])]
    for frequency in (94e9, 77e9):
        for power in (SMALL_DBM, LARGE_DBM[frequency]):
            name = tone_name(frequency, power)
            step = f"{1 / (40 * frequency) * 1e12:.3f}p"
            deck = write_deck(folder, "circuit_tone.sp", name + ".sp", (
                (".param tone = 94e9", f".param tone = {frequency:g}"),
                (".param pin_dbm = -40", f".param pin_dbm = {power}"),
                ("tran 0.266p 3n 1.9n 0.266p", f"tran {step} 3n 1.9n {step}"),
                ("wrdata tone.txt rfout", f"wrdata {name}.txt rfout")))
            runs.insert(0, (deck, [name + ".txt"]))
    simulate_all(folder, runs)


def complex_columns(path, names):
    data = read_columns(path, ("frequency",) + tuple(f"{name}_{part}" for name in names for part in ("real", "imag")))
    return data["frequency"], {name: data[f"{name}_real"] + 1j * data[f"{name}_imag"] for name in names}


def tone_gain(path, frequency, power):
    data = read_columns(path, ("time", "rfout"))
    amplitude, _, _ = fit_tone(data["time"], data["rfout"], frequency, PERIODS)
    if amplitude <= 0:
        raise MeasureError(f"{path}: no tone at rfout")
    return 10 * math.log10(amplitude ** 2 / (2 * LOAD) / 1e-3) - power


def source_amplitude(power):
    """EMF amplitude that delivers power (dBm) into a matched 50 ohm input."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))


# FIT

def fit_model(folder):
    frequency, forward = complex_columns(folder / "forward.txt", ("input", "output", "collector"))
    reverse_frequency, reverse = complex_columns(folder / "reverse.txt", ("output",))
    if not np.array_equal(frequency, reverse_frequency):
        raise BenchError("forward.txt and reverse.txt have different frequencies")
    input_impedance = 50 * forward["input"] / (1 - forward["input"])
    output_impedance = 50 * reverse["output"] / (1 - reverse["output"])
    s21 = 2 * forward["output"]
    card = {"f0": F0}
    report = []

    # PORTS
    window = (frequency >= PORT_FIT[0]) & (frequency <= PORT_FIT[1])
    input_values, input_error = fit.fit_port(frequency[window], input_impedance[window])
    output_values, output_error = fit.fit_port(frequency[window], output_impedance[window])
    for element, value in zip(fit.PORT_ELEMENTS, input_values):
        card[f"input_{element}"] = value
    for element, value in zip(fit.PORT_ELEMENTS, output_values):
        card[f"output_{element}"] = value
    report.append(f"input port: reflection within {input_error:.3f} from {PORT_FIT[0] / 1e9:g} to "
                  f"{PORT_FIT[1] / 1e9:g} GHz")
    report.append(f"output port: reflection within {output_error:.3f} from {PORT_FIT[0] / 1e9:g} to "
                  f"{PORT_FIT[1] / 1e9:g} GHz")

    # SECTIONS
    # The back section is what is left of S21 once the model's ports and the front are taken out.
    model_input = fit.port_impedance(frequency, *input_values)
    model_output = fit.port_impedance(frequency, *output_values)
    pin_load = 1 / (1 / model_output + 1 / LOAD)
    transfer = s21 * (model_input + 50) / (2 * model_input) / pin_load
    front = forward["collector"] / forward["input"]
    back = transfer / front
    sections = {}
    for name, response in (("front", front), ("back", back)):
        poles, numerator, magnitude_error, phase_error = fit.fit_section(frequency, response, F0, SECTION_ORDER)
        for index, (pole_frequency, quality) in enumerate(poles, start=1):
            card[f"{name}{index}_f"] = pole_frequency
            card[f"{name}{index}_q"] = quality
        for index, value in enumerate(numerator):
            card[f"{name}_n{index}"] = value
        sections[name] = (poles, np.array(numerator))
        report.append(f"{name} section: within {magnitude_error:.3f} dB and {phase_error:.2f} degrees "
                      f"from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")

    # NOISE
    noise = read_columns(folder / "noise.txt", ("frequency", "input_density"))
    noise_figure = 10 * np.log10(1 + noise["input_density"] ** 2
                                 / (4 * fit.BOLTZMANN * fit.REFERENCE_TEMPERATURE * 50))
    gain = np.interp(noise["frequency"], frequency, np.abs(s21) ** 2)
    card["noise_temperature"] = fit.band_noise_temperature(noise_figure, gain)
    circuit_nf94 = float(np.interp(94e9, noise["frequency"], noise_figure))
    report.append(f"noise: {card['noise_temperature']:.1f} K over the band weighted by gain, "
                  f"{circuit_nf94:.3f} dB at 94 GHz on the transistors")

    # COMPRESSION
    points = []
    circuit = {}
    for tone in (77e9, 94e9):
        small = tone_gain(folder / f"{tone_name(tone, SMALL_DBM)}.txt", tone, SMALL_DBM)
        large = tone_gain(folder / f"{tone_name(tone, LARGE_DBM[tone])}.txt", tone, LARGE_DBM[tone])
        circuit[tone] = (small, large)
        impedance = fit.port_impedance(tone, *input_values)
        amplitude = source_amplitude(LARGE_DBM[tone]) * abs(impedance / (impedance + 50))
        front_gain = abs(fit.section_response(tone, F0, *sections["front"]))
        back_gain = abs(fit.section_response(tone, F0, *sections["back"]))
        points.append((amplitude, front_gain, back_gain, large - small))
        report.append(f"transistors at {tone / 1e9:g} GHz: {small:.3f} dB at {SMALL_DBM} dBm, "
                      f"{large:.3f} dB at {LARGE_DBM[tone]} dBm")
    front_saturation, back_saturation, compression_error = fit.fit_saturations(points)
    card["front_saturation"] = front_saturation
    card["back_saturation"] = back_saturation
    report.append(f"limiters: {front_saturation:.4g} V at the stage 2 collector, {back_saturation * 1e3:.4g} mA "
                  f"at the output, compression matched within {compression_error:.3f} dB")

    # WAKE-UP
    wake = read_columns(folder / "wakeup.txt", ("time", "en", "supply", "ic1", "ic2", "ic3", "ic4"))
    time, enable = wake["time"], wake["en"]
    level = (enable.min() + enable.max()) / 2
    rising, falling = settle.crossings(time, enable, level)
    if len(rising) != 1 or len(falling) != 1:
        raise BenchError("wakeup.txt: expected one rising and one falling edge of en")
    rise, fall = rising[0][0], falling[0][0]
    high = enable.max() - settle.HIGH * (enable.max() - enable.min())
    on = np.nonzero((time > rise) & (time < fall) & (enable >= high))[0][-1]
    stages = np.array([wake[name] for name in ("ic1", "ic2", "ic3", "ic4")])
    finals = stages[:, on]
    if np.any(finals < settle.LEAST_CURRENT):
        raise BenchError("wakeup.txt: a stage did not turn on")
    normalised = np.mean(stages / finals[:, None], axis=0)
    after = (time >= rise) & (time <= rise + 300e-9)
    wake_values, wake_error = fit.fit_wake(time[after] - rise, normalised[after])
    card.update(wake_values)
    card["fall_time"] = fit.fit_fall(time[time >= fall] - fall, normalised[time >= fall])
    card["supply_on"] = float(wake["supply"][on])
    card["supply_off"] = float(np.mean(wake["supply"][time < rise - 2e-9]))
    report.append("wake-up: " + ", ".join(f"{name} {value * 1e9:.3g} ns" if name.endswith("time")
                                          else f"{name} {value:.3g}" for name, value in wake_values.items())
                  + f", fall_time {card['fall_time'] * 1e9:.3g} ns, RMS error {wake_error:.4f} of the mean "
                  f"stage current")
    return card, report, circuit


def write_card(folder, card):
    lines = [".model spelna_model spelna"]
    lines += [f"+ {name} = {value:.10g}" for name, value in card.items()]
    (folder / "spelna_model.mod").write_text("\n".join(lines) + "\n")


# MODEL RUNS

def model_runs(folder):
    osdi = folder / "spelna.osdi"
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed on {MODEL_SOURCE.name}: {result.stderr.strip()}")
    sweep = " ".join(str(-power) for power in SWEEP_DBM)
    runs = []
    for tone in (94e9, 77e9):
        label = f"{tone / 1e9:.0f}"
        step = f"{1 / (40 * tone) * 1e12:.3f}p"
        deck = write_deck(folder, "model_tone.sp", f"model_tone_{label}.sp", (
            (".param tone = 94e9", f".param tone = {tone:g}"),
            ("foreach power 40 30 20", f"foreach power {sweep}"),
            ("tran 0.266p 3n 1.9n 0.266p", f"  tran {step} 3n 1.9n {step}"),
            ('set file = "model_tone_m{$power}.txt"', f'  set file = "model_tone_{label}_m{{$power}}.txt"')))
        runs.append((deck, [f"model_tone_{label}_m{-power}.txt" for power in SWEEP_DBM]))
    for name, output in (("model_sparam", "model_sparam.txt"), ("model_noise", "model_noise.txt"),
                         ("model_wakeup", "model_wakeup.txt")):
        runs.append((write_deck(folder, name + ".sp", name + ".sp"), [output]))
    simulate_all(folder, runs)


def model_figures(folder, circuit):
    figures = {}
    curves = {}
    for tone in (77e9, 94e9):
        label = f"{tone / 1e9:.0f}"
        gains = [tone_gain(folder / f"model_tone_{label}_m{-power}.txt", tone, power) for power in SWEEP_DBM]
        point, compressed = compression_point(SWEEP_DBM, gains)
        if not compressed:
            raise BenchError(f"the model does not compress by 1 dB at {label} GHz up to {SWEEP_DBM[-1]} dBm")
        curves[tone] = gains
        figures[f"model_p1db{label}_dbm"] = point
        with open(folder / f"model_compression_{label}.txt", "w") as stream:
            stream.write("pin_dbm gain_db\n")
            for power, gain in zip(SWEEP_DBM, gains):
                stream.write(f"{power} {gain:.6f}\n")
    figures["model_gain_db"] = curves[94e9][0]
    figures["circuit_gain_db"] = circuit[94e9][0]
    figures["gain_error_db"] = abs(figures["model_gain_db"] - figures["circuit_gain_db"])

    noise = read_columns(folder / "model_noise.txt", ("frequency", "input_density"))
    density = float(np.interp(94e9, noise["frequency"], noise["input_density"]))
    figures["model_nf_db"] = 10 * math.log10(1 + density ** 2 / (4 * fit.BOLTZMANN * fit.REFERENCE_TEMPERATURE * 50))

    sparam = read_columns(folder / "model_sparam.txt", ("frequency", "s11_db", "s21_db", "s22_db"))
    band = (sparam["frequency"] >= BAND[0]) & (sparam["frequency"] <= BAND[1])
    figures["model_s21_min_db"] = float(sparam["s21_db"][band].min())
    figures["model_s11_max_db"] = float(sparam["s11_db"][band].max())
    figures["model_s22_max_db"] = float(sparam["s22_db"][band].max())

    results = settle.measure(folder / "model_wakeup.txt", stages=("supply",))
    figures["model_settle_ns"] = max(results)[0] * 1e9
    wake = read_columns(folder / "model_wakeup.txt", ("time", "en", "supply"))
    figures["model_supply_ma"] = float(wake["supply"][-1]) * 1e3

    figures["netd_k"] = netd.netd(figures["model_nf_db"], figures["model_settle_ns"] * 1e-9)
    return figures


def main(arguments):
    if arguments:
        print("usage: model_bench.py (run by signoff, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST)",
              file=sys.stderr)
        return 2
    try:
        folder = pathlib.Path(setting("SIGNOFF_DIR"))
        corner = setting("SIGNOFF_CORNER")
        prepare(folder)
        circuit_runs(folder)
        card, report, circuit = fit_model(folder)
        write_card(folder, card)
        model_runs(folder)
        figures = model_figures(folder, circuit)
    except (BenchError, MeasureError, fit.FitError, netd.NetdError, OSError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    if not all(math.isfinite(value) for value in figures.values()):
        print("model_bench.py: a figure is not finite", file=sys.stderr)
        return 1

    print(f"SPELNA model at {corner}, parameters from the extracted amplifier at the same corner")
    for line in report:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
