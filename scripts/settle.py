import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from tone import MeasureError, read_columns  # noqa: E402

STAGES = ("ic1", "ic2", "ic3", "ic4")
BAND = 0.02
LEAST_CURRENT = 0.1e-3
LEAST_SWING = 0.1

# The settled value is the current at the end of each en-high window, and it counts only
# when the current stayed within STILL of it over the last TAIL of that window. A bias
# node behind a large filter resistor can creep for microseconds, and the end of a short
# window would then be taken for the settled value.
TAIL = 200e-9
STILL = 0.001

# A window ends at its last sample with en still within HIGH of its high level, because
# the currents begin to fall before en reaches the half-swing point of its falling edge.
HIGH = 0.01


def crossings(time, value, level):
    """Interpolated times and sample indices where value crosses level, rising and falling."""
    above = value >= level
    rising, falling = [], []
    for index in np.flatnonzero(above[1:] != above[:-1]) + 1:
        fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
        moment = time[index - 1] + fraction * (time[index] - time[index - 1])
        (rising if above[index] else falling).append((moment, index))
    return rising, falling


def settling_time(time, current, edge, final):
    """Time from edge until current last leaves the 2% band around final, interpolated."""
    band = BAND * abs(final)
    error = np.abs(current - final)
    outside = np.flatnonzero(error > band)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    moment = time[last] + fraction * (time[last + 1] - time[last])
    return max(moment - edge, 0.0)


def measure(path, stages=STAGES):
    data = read_columns(path, ("time", "en") + tuple(stages))
    time, enable = data["time"], data["en"]
    swing = enable.max() - enable.min()
    if swing < LEAST_SWING:
        raise MeasureError(f"{path}: en swings {swing:.3g} V, so it has no edges (least {LEAST_SWING} V)")
    level = (enable.min() + enable.max()) / 2
    high = enable.max() - HIGH * swing
    rising, falling = crossings(time, enable, level)
    if len(rising) < 2:
        raise MeasureError(f"{path}: {len(rising)} rising edge(s) of en, need two (long and short power-down)")

    results = []
    for number, (edge, first) in enumerate(rising, start=1):
        later = [index for moment, index in falling if moment > edge]
        end = later[0] if later else len(time)
        while end > first and enable[end - 1] < high:
            end -= 1
        # Start one sample before the edge, so a crossing of the band between that sample
        # and the first one after the edge is still found.
        span = slice(first - 1, end)
        if end <= first or time[end - 1] <= edge:
            raise MeasureError(f"{path}: no sample after the rising edge at {edge * 1e9:.4g} ns")
        stop = time[end - 1]
        if stop - edge < TAIL:
            raise MeasureError(
                f"{path}: the window after the edge at {edge * 1e9:.4g} ns lasts {(stop - edge) * 1e9:.4g} ns, "
                f"shorter than the {TAIL * 1e9:g} ns tail that shows a current settled")
        for stage in stages:
            current = data[stage][span]
            final = current[-1]
            if abs(final) < LEAST_CURRENT:
                raise MeasureError(
                    f"{path}: {stage} ends at {final * 1e3:.4g} mA after the edge at {edge * 1e9:.4g} ns; "
                    f"the stage did not turn on (least {LEAST_CURRENT * 1e3:g} mA)")
            tail = current[time[span] >= stop - TAIL]
            before = np.interp(stop - TAIL, time[span], current)
            moved = max(np.abs(tail - final).max(), abs(before - final)) / abs(final)
            if moved > STILL:
                raise MeasureError(
                    f"{path}: {stage} still moves {moved * 100:.3g}% over the last {TAIL * 1e9:g} ns of the "
                    f"window after the edge at {edge * 1e9:.4g} ns (at most {STILL * 100:g}%), "
                    f"so the window does not show its settled value")
            settle = settling_time(time[span], current, edge, final)
            results.append((settle, number, edge, stage))
    return results


def main(arguments):
    if len(arguments) > 1:
        print("usage: settle.py [wakeup.txt]", file=sys.stderr)
        return 2
    if arguments:
        path = pathlib.Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "wakeup.txt"
    else:
        print("settle.py: give the data file, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        results = measure(path)
    except MeasureError as error:
        print(f"settle.py: {error}", file=sys.stderr)
        return 1

    worst = max(results)
    long_edge = max(result for result in results if result[1] == 1)
    short_edge = max(result for result in results if result[1] == 2)
    print(f"settle_ns = {worst[0] * 1e9:.4f}")
    print(f"settle_long_ns = {long_edge[0] * 1e9:.4f}")
    print(f"settle_short_ns = {short_edge[0] * 1e9:.4f}")
    print(f"worst stage {worst[3]}, rising edge {worst[1]} at {worst[2] * 1e9:.4f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
