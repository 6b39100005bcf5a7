import math

import numpy as np
from scipy.optimize import brentq, least_squares, nnls
from scipy.signal import lfilter

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
PORT = 50.0


class FitError(Exception):
    pass


# PORT NETWORKS
# Each port is a ladder seen from its pin to ground: Cp, a series L1, C2, and a series
# R, L2 and C3. Values are (cp, l1, c2, r, l2, c3).

PORT_ELEMENTS = ("cp", "l1", "c2", "r", "l2", "c3")


def port_impedance(frequency, cp, l1, c2, r, l2, c3):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    branch = r + 1j * omega * l2 + 1 / (1j * omega * c3)
    inner = 1 / (1j * omega * c2 + 1 / branch)
    return 1 / (1j * omega * cp + 1 / (inner + 1j * omega * l1))


def reflection(impedance):
    return (impedance - PORT) / (impedance + PORT)


def fit_port(frequency, impedance, starts=60, seed=1):
    """Fit the ladder to a port impedance by its reflection coefficient.

    Values are fitted as logarithms, so all stay positive, from a fixed set of random
    starts. Returns the values and the largest error of the reflection coefficient.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if len(frequency) < 8 or not np.all(np.isfinite(impedance)):
        raise FitError("port impedance: too few points or a non-finite value")
    target = reflection(impedance)

    def residual(logarithms):
        error = reflection(port_impedance(frequency, *np.exp(logarithms))) - target
        return np.concatenate((error.real, error.imag))

    generator = np.random.default_rng(seed)
    best = None
    with np.errstate(all="ignore"):
        for _ in range(starts):
            start = np.log([10 ** generator.uniform(-16, -13.5), 10 ** generator.uniform(-11.5, -9.5),
                            10 ** generator.uniform(-16, -13.5), generator.uniform(10, 80),
                            10 ** generator.uniform(-11.5, -9.5), 10 ** generator.uniform(-15, -12.5)])
            result = least_squares(residual, start, max_nfev=3000)
            if np.isfinite(result.cost) and (best is None or result.cost < best.cost):
                best = result
    if best is None:
        raise FitError("port impedance: no start converged")
    values = tuple(float(value) for value in np.exp(best.x))
    error = float(np.max(np.abs(reflection(port_impedance(frequency, *values)) - target)))
    return values, error


# SECTIONS
# Each section is a fourth-order rational function of p = s/w0, with a monic
# denominator made of two resonances (f, q) and a numerator n0 to n4.

def resonance_polynomial(frequency_ratio, quality):
    return np.array([1.0, frequency_ratio / quality, frequency_ratio ** 2])


def section_response(frequency, f0, poles, numerator):
    p = 1j * np.asarray(frequency, dtype=float) / f0
    denominator = np.array([1.0])
    for pole_frequency, quality in poles:
        denominator = np.polymul(denominator, resonance_polynomial(pole_frequency / f0, quality))
    return np.polyval(numerator[::-1], p) / np.polyval(denominator, p)


def fit_section(frequency, response, f0, order=4, iterations=20):
    """Fit a fourth-order rational function to a complex response.

    Sanathanan-Koerner iteration on the linearised relative error, then the numerator
    solved again with the poles paired into resonances. Returns the resonances
    [(f, q), ...], the numerator [n0, n1, ...] and the largest error in dB and degrees.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(frequency) < 12 or not np.all(np.isfinite(response)) or np.any(response == 0):
        raise FitError("section response: too few points, a zero or a non-finite value")
    p = 1j * frequency / f0
    powers = np.vstack([p ** k for k in range(order + 1)]).T
    # The error is taken relative to the response, so the skirts count as much as the peak.
    weight = 1 / np.abs(response)
    for _ in range(iterations):
        # unknowns n0..nN, d0..dN-1: N - h (d0 + d1 p + ...) = h p^N
        matrix = np.hstack((powers, -response[:, None] * powers[:, :order])) * weight[:, None]
        target = response * p ** order * weight
        stacked = np.vstack((matrix.real, matrix.imag))
        solution = np.linalg.lstsq(stacked, np.concatenate((target.real, target.imag)), rcond=None)[0]
        denominator = np.concatenate((solution[order + 1:], [1.0]))
        weight = 1 / np.abs(np.polyval(denominator[::-1], p) * response)

    # STABLE POLES
    # A response of the amplifier has no unstable pole, so a fit that finds one has failed.
    denominator_roots = np.sort_complex(np.roots(denominator[::-1]))
    if np.any(denominator_roots.real >= 0):
        raise FitError(f"section fit found poles in the right half plane, {denominator_roots}")
    poles = pair_poles(denominator_roots, f0)
    stable = section_response(frequency, f0, poles, np.eye(order + 1)[0])
    matrix = powers * (stable / np.abs(response))[:, None]
    target = response / np.abs(response)
    stacked = np.vstack((matrix.real, matrix.imag))
    numerator = np.linalg.lstsq(stacked, np.concatenate((target.real, target.imag)), rcond=None)[0]

    fitted = section_response(frequency, f0, poles, numerator)
    magnitude_error = float(np.max(np.abs(20 * np.log10(np.abs(fitted / response)))))
    phase_error = float(np.max(np.abs(np.degrees(np.angle(fitted / response)))))
    return poles, [float(value) for value in numerator], magnitude_error, phase_error


def pair_poles(roots, f0):
    """Group four stable roots of p into two real quadratics, as (f, q) each."""
    complex_roots = [root for root in roots if root.imag > 1e-9]
    real_roots = sorted(root.real for root in roots if abs(root.imag) <= 1e-9)
    quadratics = []
    for root in complex_roots:
        quadratics.append((-2 * root.real, abs(root) ** 2))
    for first, second in zip(real_roots[0::2], real_roots[1::2]):
        quadratics.append((-(first + second), first * second))
    if 2 * len(quadratics) != len(roots):
        raise FitError(f"section poles {roots} do not form pairs")
    poles = []
    for linear, constant in quadratics:
        if linear <= 0 or constant <= 0:
            raise FitError(f"section pole pair with p^2 + {linear:g} p + {constant:g} is not stable")
        ratio = math.sqrt(constant)
        poles.append((ratio * f0, ratio / linear))
    return sorted(poles)


# NOISE
# A noise voltage in series with the input sees the same divider as the source, so
# the model's noise figure is flat. It takes the band's noise temperature weighted by
# the power gain, which is what a radiometer integrates.

def band_noise_temperature(noise_figure_db, power_gain):
    noise_figure_db = np.asarray(noise_figure_db, dtype=float)
    power_gain = np.asarray(power_gain, dtype=float)
    if len(noise_figure_db) == 0 or len(noise_figure_db) != len(power_gain):
        raise FitError("noise: no points, or noise and gain of unequal length")
    if np.any(~np.isfinite(noise_figure_db)) or np.any(noise_figure_db < 0) or np.any(power_gain <= 0):
        raise FitError("noise: a negative or non-finite noise figure, or a gain that is not positive")
    temperature = REFERENCE_TEMPERATURE * (10 ** (noise_figure_db / 10) - 1)
    return float(np.sum(temperature * power_gain) / np.sum(power_gain))


# COMPRESSION
# A tanh limiter of saturation a takes a tone of amplitude x to a fundamental of
# a * describing(x/a). The front limiter sits at the stage 2 collector and the back
# one at the output source; the back section filters the front limiter's harmonics.

_ANGLES = (np.arange(2048) + 0.5) * np.pi / 2048


def limiter_fundamental(amplitude, saturation):
    if amplitude <= 0:
        return 0.0
    return float(2 * saturation / np.pi * np.mean(np.tanh(amplitude / saturation * np.sin(_ANGLES))
                                                   * np.sin(_ANGLES)) * np.pi)


def cascade_compression_db(input_amplitude, front_gain, back_gain, front_saturation, back_saturation):
    """Gain change in dB of the two limiters for a tone of input_amplitude at the pin."""
    front = limiter_fundamental(front_gain * input_amplitude, front_saturation)
    back = limiter_fundamental(back_gain * front, back_saturation)
    return 20 * math.log10(back / (front_gain * back_gain * input_amplitude))


def fit_saturations(points):
    """Find the two saturations from two compressions.

    points: two tuples (input_amplitude, front_gain, back_gain, compression_db), one per
    frequency, with compression_db at most zero. A compression under 0.02 dB leaves its
    limiter unbound, and it is then placed where it compresses the point by 0.01 dB.
    """
    if len(points) != 2:
        raise FitError("compression: need two points")
    for amplitude, front_gain, back_gain, compression in points:
        if not all(math.isfinite(value) for value in (amplitude, front_gain, back_gain, compression)):
            raise FitError("compression: a non-finite value")
        if amplitude <= 0 or front_gain <= 0 or back_gain <= 0:
            raise FitError("compression: amplitude and gains must be positive")

    def residual(logarithms):
        front, back = np.exp(logarithms)
        errors = []
        for amplitude, front_gain, back_gain, compression in points:
            target = min(compression, -0.01)
            errors.append(cascade_compression_db(amplitude, front_gain, back_gain, front, back) - target)
        return errors

    best = None
    for front_start in (0.1, 0.3, 1.0, 3.0):
        for back_start in (0.1, 0.3, 1.0, 3.0):
            result = least_squares(residual, np.log([front_start, back_start]),
                                   bounds=(np.log([1e-3, 1e-3]), np.log([100.0, 100.0])))
            if best is None or result.cost < best.cost:
                best = result
    front, back = np.exp(best.x)
    return float(front), float(back), float(np.max(np.abs(residual(best.x))))


# WAKE-UP
# As in the model: the mirror switches release when their gate line, a lag of gate_time
# on en, crosses half way. The bias follows with a lag of rise_time, and three terms
# that decay in their own times give the spike, the overshoot and the tail that the
# filter bypass leaves. The response to a step of en at time zero, on a fine grid.

WAKE_STEP = 0.05e-9
LEAST_TIME = 0.1e-9
RELEASE_WIDTH = 0.05
WAKE_TERMS = ("spike", "overshoot", "tail")


def lag(signal, step, time_constant):
    """First-order lag of a signal held between samples, exact on a uniform grid."""
    alpha = math.exp(-step / time_constant)
    return lfilter([1 - alpha], [1, -alpha], signal)


def release_response(grid, gate_time, bias_time):
    gate = 1 - np.exp(-grid / gate_time)
    release = 0.5 * (1 + np.tanh((gate - 0.5) / RELEASE_WIDTH))
    return lag(release, WAKE_STEP, bias_time)


def wake_terms(grid, gate_time, rise_time, decay_times):
    bias = release_response(grid, gate_time, rise_time)
    return bias, [bias * (bias - lag(bias, WAKE_STEP, decay)) for decay in decay_times]


def wake_response(time, gate_time, rise_time, amplitudes, decay_times):
    time = np.asarray(time, dtype=float)
    grid = np.arange(0, time[-1] + WAKE_STEP, WAKE_STEP)
    bias, terms = wake_terms(grid, gate_time, rise_time, decay_times)
    response = bias + sum(amplitude * term for amplitude, term in zip(amplitudes, terms))
    return np.interp(time, grid, response)


def fit_wake(time, normalised):
    """Fit the wake-up to a normalised current after en rises.

    The decay amplitudes enter linearly, so each trial of the four times solves them by
    non-negative least squares. Returns {name: value} and the RMS error.
    """
    time = np.asarray(time, dtype=float)
    normalised = np.asarray(normalised, dtype=float)
    if len(time) < 20 or not np.all(np.isfinite(normalised)) or np.any(np.diff(time) <= 0):
        raise FitError("wake-up: too few points, a non-finite value or time that does not increase")
    grid = np.arange(0, time[-1] + WAKE_STEP, WAKE_STEP)
    target = np.interp(grid, time, normalised)

    def solve(logarithms):
        gate_time, rise_time, *decay_times = np.exp(logarithms)
        bias, terms = wake_terms(grid, gate_time, rise_time, decay_times)
        amplitudes, _ = nnls(np.array(terms).T, target - bias)
        return amplitudes, bias + np.array(terms).T @ amplitudes - target

    # Every time is kept above two grid steps, so the spike stays a pulse that the grid resolves.
    best = None
    for gate_start in (2e-9, 8e-9):
        start = np.log([gate_start, 0.5e-9, 1e-9, 10e-9, 60e-9])
        result = least_squares(lambda logarithms: solve(logarithms)[1], start,
                               bounds=(np.log(LEAST_TIME), np.log(1e-5)), max_nfev=200)
        if best is None or result.cost < best.cost:
            best = result
    gate_time, rise_time, *decay_times = np.exp(best.x)
    amplitudes, residual = solve(best.x)
    values = {"gate_time": float(gate_time), "rise_time": float(rise_time)}
    # The search may find the three terms in any order, so they are named by their times.
    terms = sorted(zip(decay_times, amplitudes))
    for name, (decay, amplitude) in zip(WAKE_TERMS, terms):
        values[name] = float(amplitude)
        values[f"{name}_time"] = float(decay)
    return values, float(np.sqrt(np.mean(residual ** 2)))


def fit_fall(time, normalised):
    """Fall time constant that gives the measured half-way time after en falls.

    On the way down the gate line and the bias both follow fall_time.
    """
    time = np.asarray(time, dtype=float)
    normalised = np.asarray(normalised, dtype=float)
    below = np.nonzero(normalised < 0.5)[0]
    if len(below) == 0 or below[0] == 0:
        raise FitError("wake-up: the current never falls through half after en falls")
    index = below[0]
    fraction = (normalised[index - 1] - 0.5) / (normalised[index - 1] - normalised[index])
    half = time[index - 1] + fraction * (time[index] - time[index - 1])

    def half_time(fall_time):
        grid = np.arange(0, 20 * fall_time, WAKE_STEP)
        falling = 1 - release_response(grid, fall_time, fall_time)
        return np.interp(-0.5, -falling, grid) - half

    if half <= 0:
        raise FitError("wake-up: the current is half way down before en falls")
    return float(brentq(half_time, half / 50, half * 2))
