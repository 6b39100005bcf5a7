import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from tone import MeasureError, read_columns  # noqa: E402

FREQUENCY = 94e9
POINTS_PER_PERIOD = 32
BAND = 0.1              # within 10% of the final envelope
FINAL_SPAN = 1e-9       # the final envelope is the mean over the last nanosecond before the next edge
LEAST_SEGMENT = 5e-9    # an edge needs this long after it to show a final value
GUARD = 0.1e-9          # periods this close to the next edge belong to it
FILE = "switching.txt"


def envelope(time, value, frequency=FREQUENCY):
    """Amplitude of the tone at frequency in each whole period, and the period centres.

    Each period is resampled evenly and its fundamental taken as a single-bin transform, so a
    DC shift on the line does not count as tone.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("the record's time does not rise")
    period = 1 / frequency
    periods = int((time[-1] - time[0]) / period)
    if periods < 1:
        raise MeasureError("the record is shorter than one period")
    steps = np.arange(periods * POINTS_PER_PERIOD)
    grid = time[0] + steps * period / POINTS_PER_PERIOD
    samples = np.interp(grid, time, value).reshape(periods, POINTS_PER_PERIOD)
    phase = np.exp(-2j * np.pi * np.arange(POINTS_PER_PERIOD) / POINTS_PER_PERIOD)
    amplitude = np.abs(2 / POINTS_PER_PERIOD * samples @ phase)
    centres = time[0] + (np.arange(periods) + 0.5) * period
    return centres, amplitude


def edges(time, dicke):
    """(time, rising) for each crossing of half the swing of dicke, interpolated."""
    time = np.asarray(time, dtype=float)
    dicke = np.asarray(dicke, dtype=float)
    low, high = float(np.min(dicke)), float(np.max(dicke))
    if high - low <= 0:
        raise MeasureError("dicke never moves")
    level = (low + high) / 2
    above = dicke >= level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]) + 1:
        fraction = (level - dicke[index - 1]) / (dicke[index] - dicke[index - 1])
        found.append((time[index - 1] + fraction * (time[index] - time[index - 1]), bool(above[index])))
    if not found:
        raise MeasureError("dicke has no edge")
    return found


def settling(centres, amplitude, edge, end):
    """Time from edge until the envelope last leaves 10% of its final value, before end.

    A period that reaches into the next edge's ramp would count that edge's own step, so the
    periods within GUARD of end are left out.
    """
    if end - edge < LEAST_SEGMENT:
        raise MeasureError(f"only {(end - edge) * 1e9:.3g} ns follow the edge at {edge * 1e9:.4g} ns, "
                           f"need {LEAST_SEGMENT * 1e9:g} ns")
    inside = (centres > edge) & (centres < end - GUARD)
    tail = inside & (centres >= end - GUARD - FINAL_SPAN)
    final = float(np.mean(amplitude[tail]))
    if final <= 0:
        raise MeasureError(f"no tone at the end of the state after {edge * 1e9:.4g} ns")
    outside = np.flatnonzero(inside & (np.abs(amplitude - final) > BAND * final))
    if len(outside) == 0:
        return 0.0, final
    return max(centres[outside[-1]] + (centres[1] - centres[0]) / 2 - edge, 0.0), final


def measure(path):
    """{'reference': ns, 'antenna': ns}, the worst switching time into each state (dicke
    rising selects the reference), with the final envelope of each state in mV."""
    data = read_columns(path, ("time", "com", "dicke"))
    centres, amplitude = envelope(data["time"], data["com"])
    found = edges(data["time"], data["dicke"])
    times, finals = {}, {}
    for number, (moment, rising) in enumerate(found):
        end = found[number + 1][0] if number + 1 < len(found) else float(data["time"][-1])
        state = "reference" if rising else "antenna"
        seconds, final = settling(centres, amplitude, moment, end)
        times[state] = max(times.get(state, 0.0), seconds * 1e9)
        finals[state] = final * 1e3
    return times, finals


def main(arguments):
    if len(arguments) > 1:
        print("usage: envelope.py [file]", file=sys.stderr)
        return 2
    if arguments:
        path = arguments[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], FILE)
    else:
        print(f"envelope.py: give the {FILE} file, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        times, finals = measure(path)
    except MeasureError as error:
        print(f"envelope.py: {error}", file=sys.stderr)
        return 1
    if set(times) != {"reference", "antenna"}:
        print("envelope.py: the record does not switch into both states", file=sys.stderr)
        return 1
    if not all(math.isfinite(value) for value in list(times.values()) + list(finals.values())):
        print("envelope.py: a figure is not finite", file=sys.stderr)
        return 1
    for state in ("reference", "antenna"):
        print(f"switching_{state}_ns = {times[state]:.3f}")
        print(f"envelope_{state}_mv = {finals[state]:.4f}")
    print(f"switching_ns = {max(times.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
