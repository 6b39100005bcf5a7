import math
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

# SETTLED VALUE
# A bias node behind a large filter resistor creeps for microseconds after a wake-up, so the
# current at the end of a window is not its settled value. We fit one exponential through the
# current's averages over the three thirds of the last TAIL of the window, and take its asymptote
# as the settled value. Averages keep a single sample, such as one taken as en begins to fall,
# from moving the asymptote. It counts only when every sample of that TAIL lies within FIT of the
# exponential, the one fitted to the last half TAIL reaches the same asymptote within FIT, and the
# asymptote lies within STILL of the last sample.
TAIL = 400e-9
FIT = 0.0005
STILL = 0.005

# A tail whose averages step by less than RESOLUTION of the current is taken as flat. An
# exponential through such steps is set by the solver's jitter, and its asymptote can land
# a percent away from a current that moves a few ppm.
RESOLUTION = 1e-5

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


def mean(time, current, start, end):
    """Time average of current from start to end, interpolated at both ends."""
    inside = (time > start) & (time < end)
    moments = np.concatenate(([start], time[inside], [end]))
    values = np.interp(moments, time, current)
    return np.sum((values[1:] + values[:-1]) / 2 * np.diff(moments)) / (end - start)


def exponential(time, current, stop, span):
    """Asymptote and ratio a span of the exponential whose averages over the last three spans
    before stop match the current's. A tail that does not decay gives its last average."""
    first, middle, last = (mean(time, current, stop - (3 - k) * span, stop - (2 - k) * span) for k in range(3))
    early, late = middle - first, last - middle
    if max(abs(early), abs(late)) < RESOLUTION * abs(last):
        return last, 0.0, last
    if early != 0 and 0 < late / early < 1:
        ratio = late / early
        return last + late * ratio / (1 - ratio), ratio, last
    return last, 0.0, last


def settled_value(time, current, stop):
    """Asymptote of the exponential fitted to the last TAIL of a window, and how far the tail
    strays from it, both relative to the asymptote."""
    span = TAIL / 3
    final, ratio, last = exponential(time, current, stop, span)
    tail = time >= stop - TAIL
    if ratio:
        # The exponential final + scale * ratio ** ((t - stop) / span) averages last over the last span.
        scale = (last - final) * math.log(ratio) / (1 - 1 / ratio)
        fitted = final + scale * ratio ** ((time[tail] - stop) / span)
    else:
        fitted = final
    # Fit the last half TAIL as well, because a fast and a slow term together can pass
    # for one exponential over three spans.
    late_final = exponential(time, current, stop, span / 2)[0]
    misfit = max(np.abs(current[tail] - fitted).max(), abs(late_final - final)) / abs(final)
    return final, misfit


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
            last = current[-1]
            if abs(last) < LEAST_CURRENT:
                raise MeasureError(
                    f"{path}: {stage} ends at {last * 1e3:.4g} mA after the edge at {edge * 1e9:.4g} ns; "
                    f"the stage did not turn on (least {LEAST_CURRENT * 1e3:g} mA)")
            final, misfit = settled_value(time[span], current, stop)
            recent = current[time[span] >= stop - TAIL / 2]
            before = np.interp(stop - TAIL / 2, time[span], current)
            moved = max(np.abs(recent - last).max(), abs(before - last)) / abs(last)
            where = (f"{stage} still moves {moved * 100:.3g}% over the last {TAIL / 2 * 1e9:g} ns of the window "
                     f"after the edge at {edge * 1e9:.4g} ns")
            if misfit > FIT:
                raise MeasureError(
                    f"{path}: {where}, and strays {misfit * 100:.3g}% from one settling exponential over the "
                    f"last {TAIL * 1e9:g} ns (at most {FIT * 100:g}%), so the window does not show its settled value")
            away = abs(final - last) / abs(final)
            if away > STILL:
                raise MeasureError(
                    f"{path}: {where}, and its tail settles {away * 100:.3g}% away from the last sample "
                    f"(at most {STILL * 100:g}%), so the window does not show its settled value")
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
