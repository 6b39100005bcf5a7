import math
import pathlib

import numpy as np


class MeasureError(Exception):
    pass


def read_columns(path, names):
    """Read a wrdata file (one header line of vector names, then numbers) into named columns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise MeasureError(f"{path}: empty file")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: header '{' '.join(header)}' lacks column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: non-finite value in '{line.strip()}'")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least two")
    table = np.array(rows)
    time = table[:, header.index(names[0])]
    if np.any(np.diff(time) <= 0):
        row = int(np.argmax(np.diff(time) <= 0)) + 3
        raise MeasureError(f"{path}:{row}: time does not increase")
    return {name: table[:, header.index(name)] for name in names}


def fit_tone(time, value, frequency, periods, earliest=0.0, points_per_period=8):
    """Fit offset + cosine + sine at frequency over the last whole periods of a record.

    Returns (amplitude, phase, offset). The fit weights each sample by the time it
    stands for, so uneven simulator steps do not let harmonics leak into the fundamental.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    stop = time[-1]
    start = stop - periods / frequency
    if start < earliest:
        raise MeasureError(
            f"record ends at {stop * 1e9:.4g} ns; {periods} periods of {frequency / 1e9:.4g} GHz "
            f"after {earliest * 1e9:.4g} ns need it to reach {(earliest + periods / frequency) * 1e9:.4g} ns")
    if time[0] > start:
        raise MeasureError(f"record starts at {time[0] * 1e9:.4g} ns, after the fit window's start {start * 1e9:.4g} ns")

    # WINDOW
    # Cut the window at its exact start with an interpolated sample, so it holds whole periods.
    inside = time > start
    window_time = np.concatenate(([start], time[inside]))
    window_value = np.concatenate(([np.interp(start, time, value)], value[inside]))
    if len(window_time) - 1 < points_per_period * periods:
        raise MeasureError(
            f"{len(window_time) - 1} samples in {periods} periods, need {points_per_period} a period")

    # TRAPEZOID WEIGHTS
    step = np.diff(window_time)
    weight = np.zeros_like(window_time)
    weight[:-1] += step / 2
    weight[1:] += step / 2

    # LEAST SQUARES
    angle = 2 * np.pi * frequency * window_time
    basis = np.column_stack((np.ones_like(angle), np.cos(angle), np.sin(angle)))
    root = np.sqrt(weight)
    solution, *_ = np.linalg.lstsq(basis * root[:, None], window_value * root, rcond=None)
    offset, cosine, sine = solution
    amplitude = math.hypot(cosine, sine)
    phase = math.atan2(-sine, cosine)
    if not all(math.isfinite(x) for x in (amplitude, phase, offset)):
        raise MeasureError("the tone fit gave a non-finite result")
    return amplitude, phase, offset
