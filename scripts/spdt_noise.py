import math
import pathlib
import re
import shutil
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import netd  # noqa: E402
from model_bench import BenchError, copy_inputs, setting, simulate  # noqa: E402
from tone import MeasureError, read_columns  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "spdt"
BOLTZMANN = 1.380649e-23
REFERENCE_K = 290.0
LOAD = 50.0
CORE = "spelna_spdt_core"
LOAD_MODEL = "rppd"
F0 = 94e9
BAND = (88e9, 100e9)

# The specification bounds the wake-up at 500 ns, which the front end's NETD takes out of
# each line. It moves the NETD by under 1 part in 10000.
WAKE_S = 500e-9

# The lines of the template decks that the bench fills in.
KELVIN_LINE = "let kelvin = 300.15"
LOAD_LINE = "let reference_load = onoise_load"

# Where the switch core sits in each deck.
PLACES = {"switch": "xdut.xcore", "frontend": "xdut.xswitch.xcore"}
DECK = {"switch": "noise.sp", "frontend": "frontend_noise.sp"}


# NETLIST

def reference_load(netlist):
    """The instance name of the one rppd in the switch core, the reference load."""
    inside, found = False, []
    for raw in netlist.splitlines():
        words = raw.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == CORE
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and LOAD_MODEL in (word.lower() for word in words[1:]):
            found.append(words[0].lower())
    if len(found) != 1:
        raise BenchError(f"{CORE} holds {len(found)} {LOAD_MODEL} instances, where its reference load is the one")
    return found[0]


def noise_vector(place, instance):
    """ngspice's name for the output noise of the load's r3_cmc device inside the kit's rppd."""
    return f"onoise_n.{place}.{instance}.nr1"


# RUN FOLDER

def without_include(source, include):
    lines = source.read_text().splitlines()
    kept = [line for line in lines if line.strip() != f".include {include}"]
    if len(kept) != len(lines) - 1:
        raise BenchError(f"{source.name} does not include {include} exactly once")
    return "\n".join(kept) + "\n"


def prepare(folder, mode):
    """Put the header, the extracted cells and both top levels, less their cores, beside the deck."""
    copy_inputs(folder)
    (folder / "spelna_top.sp").write_text(without_include(ROOT / "spice" / "spelna.sp", "spelna_core.sp"))
    (folder / "spelna_spdt_top.sp").write_text(without_include(ROOT / "spice" / "spelna_spdt.sp", "spelna_spdt_core.sp"))
    frontend = (ROOT / "spice" / "spelna_frontend.sp").read_text()
    (folder / "spelna_spdt_top.sp").open("a").write(
        "\n".join(line for line in frontend.splitlines() if not line.strip().startswith(".include")) + "\n")
    shutil.copyfile(ROOT / "benches" / "supply.inc", folder / "supply.inc")
    instance = reference_load((folder / "cells.spice").read_text())
    kelvin = float(setting("SIGNOFF_TEMP")) + 273.15
    lines = (DECKS / DECK[mode]).read_text().splitlines()
    for old, new in ((KELVIN_LINE, f"let kelvin = {kelvin:.2f}"),
                     (LOAD_LINE, f"let reference_load = {noise_vector(PLACES[mode], instance)}")):
        found = [index for index, line in enumerate(lines) if line.strip() == old]
        if not found:
            raise BenchError(f"{DECK[mode]} has no line '{old}'")
        for index in found:
            lines[index] = new
    (folder / DECK[mode]).write_text("\n".join(lines) + "\n")
    return kelvin


# FIGURES

def loss_db(gain):
    if not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise MeasureError("a gain from the noise is not a finite positive number")
    return -10 * np.log10(gain)


def switch_figures(folder):
    """Share of the reference load at com in the antenna state, and the loss of each state from its source."""
    antenna = read_columns(folder / "noise_antenna.txt", ("frequency", "gain_antenna", "share_antenna"))
    reference = read_columns(folder / "noise_reference.txt", ("frequency", "gain_reference"))
    frequency = antenna["frequency"]
    if len(frequency) != len(reference["frequency"]) or np.any(np.abs(frequency - reference["frequency"]) > 1):
        raise MeasureError("the two states were run on different frequencies")
    if frequency[0] > BAND[0] + 1 or frequency[-1] < BAND[1] - 1:
        raise MeasureError(f"the noise runs span {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz, not the band")
    at = int(np.argmin(np.abs(frequency - F0)))
    if abs(frequency[at] - F0) > 1:
        raise MeasureError("the noise runs have no point at 94 GHz")
    loss_antenna = loss_db(antenna["gain_antenna"])
    loss_reference = loss_db(reference["gain_reference"])
    return {
        "reference_share_pct": float(antenna["share_antenna"][at]),
        "loss_antenna_db": float(loss_antenna[at]),
        "loss_reference_db": float(loss_reference[at]),
        "balance_loss_db": float(np.max(np.abs(loss_antenna - loss_reference))),
    }


FRONTEND_FIGURES = ("kelvin", "total_antenna", "source_antenna", "load_antenna", "total_reference",
                    "load_reference", "total_amplifier", "source_amplifier")


def read_printed(log, names):
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line.strip())
        if match and match[1] in names:
            if match[1] in values:
                raise MeasureError(f"{log.name} prints {match[1]} twice")
            values[match[1]] = float(match[2])
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{log.name} prints no {', '.join(missing)}")
    return values


def noise_figure_db(total, source, kelvin):
    """Noise figure referred to 290 K from the output noise and the share of a source at kelvin."""
    if not all(math.isfinite(value) and value > 0 for value in (total, source, kelvin)) or total < source:
        raise MeasureError(f"output noise {total:g} with {source:g} from the source at {kelvin:g} K")
    source_reference = source * REFERENCE_K / kelvin
    return 10 * math.log10((total - source + source_reference) / source_reference)


def frontend_figures(values):
    """Noise figure, gain from the selected source in each state, and the Dicke offset at 94 GHz."""
    kelvin = values["kelvin"]
    noise_figure = noise_figure_db(values["total_antenna"], values["source_antenna"], kelvin)
    amplifier = noise_figure_db(values["total_amplifier"], values["source_amplifier"], kelvin)
    available = LOAD * BOLTZMANN * kelvin
    return {
        "nf_94_db": noise_figure,
        "gain_antenna_db": 10 * math.log10(values["source_antenna"] / available),
        "gain_reference_db": 10 * math.log10(values["load_reference"] / available),
        "offset_k": kelvin * (values["total_antenna"] - values["total_reference"]) / values["source_antenna"],
        "reference_share_frontend_pct": 100 * values["load_antenna"] / values["total_antenna"],
        "nf_amplifier_94_db": amplifier,
        "netd_k": netd.netd(noise_figure, WAKE_S),
        "netd_amplifier_k": netd.netd(amplifier, WAKE_S),
    }


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in DECK:
        print("usage: spdt_noise.py switch|frontend (run by signoff, with SIGNOFF_DIR, SIGNOFF_HEADER, "
              "SIGNOFF_NETLIST and SIGNOFF_TEMP)", file=sys.stderr)
        return 2
    mode = arguments[0]
    try:
        folder = pathlib.Path(setting("SIGNOFF_DIR"))
        prepare(folder, mode)
        if mode == "switch":
            simulate(folder, DECK[mode], ["noise_antenna.txt", "noise_reference.txt"])
            figures = switch_figures(folder)
        else:
            simulate(folder, DECK[mode], [])
            figures = frontend_figures(read_printed(folder / "frontend_noise.log", FRONTEND_FIGURES))
    except (BenchError, MeasureError, netd.NetdError, OSError, ValueError) as error:
        print(f"spdt_noise.py: {error}", file=sys.stderr)
        return 1
    if not all(math.isfinite(value) for value in figures.values()):
        print("spdt_noise.py: a figure is not finite", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
