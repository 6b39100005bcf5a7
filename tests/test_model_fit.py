import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import model_bench  # noqa: E402
import model_fit as fit  # noqa: E402

FREQUENCY = np.linspace(60e9, 130e9, 141)


# PORTS

def test_port_fit_recovers_a_known_ladder():
    values = (12e-15, 150e-12, 20e-15, 45.0, 300e-12, 40e-15)
    impedance = fit.port_impedance(FREQUENCY, *values)
    fitted, error = fit.fit_port(FREQUENCY, impedance)
    assert error < 1e-3
    assert np.max(np.abs(fit.reflection(fit.port_impedance(FREQUENCY, *fitted)) - fit.reflection(impedance))) < 1e-3


def test_port_fit_refuses_a_non_finite_impedance():
    impedance = fit.port_impedance(FREQUENCY, 12e-15, 150e-12, 20e-15, 45.0, 300e-12, 40e-15)
    impedance[10] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_port(FREQUENCY, impedance)


# SECTIONS

def test_section_fit_recovers_a_known_response():
    poles = [(70e9, 4.0), (85e9, 2.5), (100e9, 6.0), (120e9, 3.0)]
    numerator = np.array([0.0, 0.02, -0.1, 0.3, 0.5, -0.2, 0.4, 0.1, 0.05])
    response = fit.section_response(FREQUENCY, 94e9, poles, numerator)
    fitted_poles, fitted_numerator, magnitude_error, phase_error = fit.fit_section(FREQUENCY, response, 94e9, 8)
    assert magnitude_error < 0.01 and phase_error < 0.1
    for (frequency, quality), (fitted_frequency, fitted_quality) in zip(poles, fitted_poles):
        assert abs(fitted_frequency / frequency - 1) < 1e-3
        assert abs(fitted_quality / quality - 1) < 1e-2


def test_section_fit_refuses_an_unstable_response():
    stable = fit.section_response(FREQUENCY, 94e9, [(90e9, 3.0), (110e9, 2.0)], np.array([0, 1.0, 0, 0, 0]))
    p = 1j * FREQUENCY / 94e9
    pair = (p ** 2 + p * (90 / 94) / 3.0 + (90 / 94) ** 2) / (p ** 2 - p * (90 / 94) / 3.0 + (90 / 94) ** 2)
    with pytest.raises(fit.FitError):
        fit.fit_section(FREQUENCY, stable * pair, 94e9, 4)


def test_section_fit_refuses_a_zero_response():
    with pytest.raises(fit.FitError):
        fit.fit_section(FREQUENCY, np.zeros(len(FREQUENCY), dtype=complex), 94e9, 8)


# NOISE

def test_band_noise_temperature_of_a_flat_6_db():
    assert abs(fit.band_noise_temperature([6.0, 6.0, 6.0], [1.0, 5.0, 2.0]) - 864.51) < 0.01


def test_band_noise_temperature_weights_by_gain_in_either_order():
    low, high = fit.REFERENCE_TEMPERATURE * (10 ** 0.3 - 1), fit.REFERENCE_TEMPERATURE * (10 ** 0.5 - 1)
    expected = (low * 1 + high * 3) / 4
    assert abs(fit.band_noise_temperature([3.0, 5.0], [1.0, 3.0]) - expected) < 1e-6
    assert abs(fit.band_noise_temperature([5.0, 3.0], [3.0, 1.0]) - expected) < 1e-6


@pytest.mark.parametrize("noise, gain", [([], []), ([3.0], [1.0, 2.0]), ([float("nan")], [1.0]), ([3.0], [0.0])])
def test_band_noise_temperature_refuses_bad_input(noise, gain):
    with pytest.raises(fit.FitError):
        fit.band_noise_temperature(noise, gain)


# COMPRESSION

def test_limiter_is_linear_when_small_and_square_wave_when_large():
    assert abs(fit.limiter_fundamental(1e-4, 1.0) / 1e-4 - 1) < 1e-6
    assert abs(fit.limiter_fundamental(1e4, 1.0) / (4 / math.pi) - 1) < 1e-3


def test_saturations_are_recovered_in_either_order():
    front, back = 0.25, 12e-3
    points = []
    for amplitude, front_gain, back_gain in ((0.02, 9.0, 0.05), (0.012, 5.5, 0.17)):
        compression = fit.cascade_compression_db(amplitude, front_gain, back_gain, front, back)
        points.append((amplitude, front_gain, back_gain, compression))
    for order in (points, points[::-1]):
        fitted_front, fitted_back, error = fit.fit_saturations(order)
        assert error < 1e-4
        assert abs(fitted_front / front - 1) < 0.01
        assert abs(fitted_back / back - 1) < 0.01


def test_saturations_refuse_a_missing_point():
    with pytest.raises(fit.FitError):
        fit.fit_saturations([(0.02, 9.0, 0.05, -1.0)])


# WAKE-UP

def test_wake_fit_recovers_known_constants():
    time = np.linspace(0, 300e-9, 3001)
    response = fit.wake_response(time, 6e-9, 0.5e-9, (3.0, 0.25, 0.01), (0.4e-9, 12e-9, 100e-9))
    values, error = fit.fit_wake(time, response)
    assert error < 2e-3
    assert abs(values["gate_time"] / 6e-9 - 1) < 0.02
    assert abs(values["overshoot"] / 0.25 - 1) < 0.05
    assert abs(values["overshoot_time"] / 12e-9 - 1) < 0.05
    assert values["spike_time"] < values["overshoot_time"] < values["tail_time"]


def test_wake_response_starts_at_zero_and_settles_at_one():
    response = fit.wake_response(np.array([0.0, 2e-6]), 5e-9, 1e-9, (1.0, 0.5, 0.1), (1e-9, 10e-9, 100e-9))
    assert abs(response[0]) < 1e-6 and abs(response[1] - 1) < 1e-6


def test_wake_response_is_delayed_by_the_gate_line():
    # The switches release when the gate line is half way, after gate_time ln 2.
    time = np.linspace(0, 20e-9, 2001)
    response = fit.wake_response(time, 5e-9, 0.1e-9, (0, 0, 0), (1e-9, 1e-9, 1e-9))
    half = time[np.argmax(response > 0.5)]
    assert abs(half - 5e-9 * math.log(2)) < 0.3e-9


def test_fall_time_is_recovered():
    grid = np.arange(0, 40e-9, fit.WAKE_STEP)
    falling = 1 - fit.release_response(grid, 1.5e-9, 1.5e-9)
    assert abs(fit.fit_fall(grid, falling) / 1.5e-9 - 1) < 0.01


def test_fall_time_refuses_a_current_that_never_falls():
    time = np.linspace(0, 50e-9, 501)
    with pytest.raises(fit.FitError):
        fit.fit_fall(time, np.ones(len(time)))


# BENCH PARTS

def test_tone_gain_of_a_known_sine(tmp_path):
    # 0.1 V into 50 ohm is -10 dBm, so the gain from -40 dBm is 30 dB.
    time = np.arange(0, 3e-9, 0.266e-12)
    path = tmp_path / "tone.txt"
    path.write_text("time rfout\n" + "\n".join(f"{t:.6e} {0.1 * math.sin(2 * math.pi * 94e9 * t):.9e}"
                                                for t in time) + "\n")
    assert abs(model_bench.tone_gain(path, 94e9, -40) - 30.0) < 1e-3


def test_deck_line_that_is_not_there_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.write_deck(tmp_path, "circuit_tone.sp", "copy.sp", (("tran 1p 1n", "tran 2p 2n"),))
