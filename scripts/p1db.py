import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from tone import MeasureError, fit_tone, read_columns  # noqa: E402

FREQUENCY = 77e9
PERIODS = 20
EARLIEST = 1.2e-9
LOAD = 50.0
LEAST_POWERS = 4
NAME = re.compile(r"p1db_([mp])(\d+)\.txt")


def output_power_dbm(amplitude, node="rfout"):
    if amplitude <= 0:
        raise MeasureError(f"no 77 GHz tone at {node}")
    return 10 * math.log10(amplitude ** 2 / (2 * LOAD) / 1e-3)


def compression_point(powers, gains):
    """Input power where the gain first falls 1 dB below the gain at the lowest power.

    Returns (power, compressed); when no power compresses, the highest power and False.
    Gain above the small-signal gain (expansion) is not compression.
    """
    target = gains[0] - 1
    for index in range(1, len(powers)):
        if gains[index] <= target:
            low, high = powers[index - 1], powers[index]
            fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
            return low + fraction * (high - low), True
    return powers[-1], False


def measure(folder, node="rfout"):
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    files = {}
    for path in folder.iterdir():
        match = NAME.fullmatch(path.name)
        if match:
            files[(-1 if match.group(1) == "m" else 1) * int(match.group(2))] = path
    if len(files) < LEAST_POWERS:
        found = ", ".join(f"{power} dBm" for power in sorted(files)) or "none"
        raise MeasureError(
            f"{folder}: found p1db_mNN.txt for {found}; need at least {LEAST_POWERS} powers "
            "(p1db_m35.txt, p1db_m30.txt, p1db_m25.txt, p1db_m20.txt)")
    powers = sorted(files)
    gains = []
    for power in powers:
        data = read_columns(files[power], ("time", node))
        try:
            amplitude, _, _ = fit_tone(data["time"], data[node], FREQUENCY, PERIODS, earliest=EARLIEST)
            output = output_power_dbm(amplitude, node)
        except MeasureError as error:
            raise MeasureError(f"{files[power]}: {error}") from None
        gains.append(output - power)
    return powers, gains


def main(arguments):
    node = "rfout"
    if arguments[:1] == ["--output"]:
        if len(arguments) < 2:
            print("usage: p1db.py [--output NODE] [folder]", file=sys.stderr)
            return 2
        node, arguments = arguments[1], arguments[2:]
    if len(arguments) > 1:
        print("usage: p1db.py [--output NODE] [folder]", file=sys.stderr)
        return 2
    if arguments:
        folder = arguments[0]
    elif os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    else:
        print("p1db.py: give the folder of p1db_mNN.txt and p1db_pNN.txt files, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        powers, gains = measure(folder, node)
        point, compressed = compression_point(powers, gains)
        if not all(math.isfinite(x) for x in gains + [point]):
            raise MeasureError("non-finite gain or compression point")
    except MeasureError as error:
        print(f"p1db.py: {error}", file=sys.stderr)
        return 1

    for power, gain in zip(powers, gains):
        print(f"input {power:g} dBm, gain {gain:.3f} dB")
    print(f"ip1db_77_dbm = {point:.3f}")
    print(f"gain_77_db = {gains[0]:.3f}")
    if not compressed:
        print(f"no 1 dB compression up to {powers[-1]:g} dBm, so ip1db_77_dbm is a lower bound")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
