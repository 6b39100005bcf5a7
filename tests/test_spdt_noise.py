import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import spdt_noise  # noqa: E402
from model_bench import BenchError  # noqa: E402
from tone import MeasureError  # noqa: E402

BOLTZMANN = 1.380649e-23

NETLIST = """* extracted
.subckt spelna_core rfin rfout vcc gnd
X1 vc1 vcc gnd rppd w=2u l=4u b=0
.ends
.subckt spelna_spdt_core ant arm_antenna shunt_antenna arm_reference shunt_reference com dicke vcc gnd
X3 base_antenna vcc gnd rsil w=0.5u l=1u b=0
X7 arm_reference gnd gnd rppd w=6u l=0.9u b=0
X8 com gnd cap_cmim w=6.25u l=6.25u
.ends
"""


# REFERENCE LOAD

def test_finds_the_load_in_the_switch_core_only():
    assert spdt_noise.reference_load(NETLIST) == "x7"
    assert spdt_noise.noise_vector("xdut.xcore", "x7") == "onoise_n.xdut.xcore.x7.nr1"


def test_no_load_fails():
    with pytest.raises(BenchError, match="holds 0 rppd"):
        spdt_noise.reference_load(NETLIST.replace(" rppd w=6u l=0.9u", " rsil w=6u l=0.9u"))


def test_two_loads_fail():
    text = NETLIST.replace("X8 com", "X9 arm_reference gnd gnd rppd w=6u l=0.9u b=0\nX8 com")
    with pytest.raises(BenchError, match="holds 2 rppd"):
        spdt_noise.reference_load(text)


# NOISE FIGURE

def test_noise_figure_of_a_known_amplifier():
    # A source at 358.15 K gives 4 units at the output, the amplifier adds 2.9 units there.
    # Referred to 290 K the source gives 4 * 290 / 358.15, so F = 1 + 2.9 / that.
    kelvin = 358.15
    source = 4.0
    figure = spdt_noise.noise_figure_db(source + 2.9, source, kelvin)
    assert figure == pytest.approx(10 * math.log10(1 + 2.9 / (source * 290 / kelvin)), abs=1e-9)


def test_noise_figure_at_290_kelvin_is_the_plain_ratio():
    assert spdt_noise.noise_figure_db(2.0, 1.0, 290.0) == pytest.approx(10 * math.log10(2.0))


@pytest.mark.parametrize("total, source, kelvin", [(1.0, 2.0, 300.0), (0.0, 0.0, 300.0), (2.0, 1.0, float("nan"))])
def test_noise_figure_rejects_impossible_input(total, source, kelvin):
    with pytest.raises(MeasureError):
        spdt_noise.noise_figure_db(total, source, kelvin)


# FRONT END FIGURES

def frontend_values(kelvin=300.0, gain_db=25.0, added=3.0, reference_gain_db=25.0, step=0.5):
    """Output noise at 94 GHz of a front end with gain_db from the antenna and reference_gain_db
    from the reference load, adding added kT of its own (referred to its input) in each state,
    plus step more in the reference state."""
    gain = 10 ** (gain_db / 10)
    reference_gain = 10 ** (reference_gain_db / 10)
    unit = 50 * BOLTZMANN * kelvin
    return {
        "kelvin": kelvin,
        "total_antenna": unit * gain * (1 + added),
        "source_antenna": unit * gain,
        "load_antenna": unit * gain * 1e-3,
        "total_reference": unit * (reference_gain + gain * (added + step)),
        "load_reference": unit * reference_gain,
        "total_amplifier": unit * gain * 2,
        "source_amplifier": unit * gain,
    }


def test_frontend_gains_and_offset():
    figures = spdt_noise.frontend_figures(frontend_values())
    assert figures["gain_antenna_db"] == pytest.approx(25.0, abs=1e-9)
    assert figures["gain_reference_db"] == pytest.approx(25.0, abs=1e-9)
    # The reference state has 0.5 kT more at the output, referred to the input as 0.5 T.
    assert figures["offset_k"] == pytest.approx(-0.5 * 300.0, rel=1e-9)
    assert figures["reference_share_frontend_pct"] == pytest.approx(0.1 / 4, rel=1e-9)
    assert figures["nf_amplifier_94_db"] == pytest.approx(10 * math.log10(1 + 300 / 290), abs=1e-9)


def test_frontend_offset_sign_follows_the_states():
    figures = spdt_noise.frontend_figures(frontend_values(step=-0.5))
    assert figures["offset_k"] == pytest.approx(0.5 * 300.0, rel=1e-9)


def test_frontend_gains_are_not_swapped():
    figures = spdt_noise.frontend_figures(frontend_values(reference_gain_db=22.0))
    assert figures["gain_antenna_db"] == pytest.approx(25.0, abs=1e-9)
    assert figures["gain_reference_db"] == pytest.approx(22.0, abs=1e-9)


def test_frontend_netd_grows_with_noise_figure():
    low = spdt_noise.frontend_figures(frontend_values(added=2.0))
    high = spdt_noise.frontend_figures(frontend_values(added=4.0))
    assert high["netd_k"] > low["netd_k"]
    assert low["netd_amplifier_k"] == pytest.approx(high["netd_amplifier_k"])


def test_printed_values_read_once(tmp_path):
    log = tmp_path / "frontend_noise.log"
    log.write_text("kelvin = 300\nnoise\nkelvin = 301\n")
    with pytest.raises(MeasureError, match="twice"):
        spdt_noise.read_printed(log, ("kelvin",))
    log.write_text("kelvin = 300\n")
    with pytest.raises(MeasureError, match="prints no total_antenna"):
        spdt_noise.read_printed(log, ("kelvin", "total_antenna"))


# SWITCH FIGURES

def write_switch(folder, gain_antenna, gain_reference, share, frequency=None):
    frequency = np.linspace(88e9, 100e9, 25) if frequency is None else frequency
    with open(folder / "noise_antenna.txt", "w") as stream:
        stream.write("frequency gain_antenna share_antenna\n")
        for row in zip(frequency, gain_antenna, share):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    with open(folder / "noise_reference.txt", "w") as stream:
        stream.write("frequency gain_reference\n")
        for row in zip(frequency, gain_reference):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_switch_losses_share_and_balance(tmp_path):
    points = 25
    loss_antenna = np.full(points, 1.3)
    loss_reference = np.full(points, 1.3)
    loss_reference[3] = 1.55
    share = np.linspace(0.2, 0.6, points)
    write_switch(tmp_path, 10 ** (-loss_antenna / 10), 10 ** (-loss_reference / 10), share)
    figures = spdt_noise.switch_figures(tmp_path)
    assert figures["loss_antenna_db"] == pytest.approx(1.3, abs=1e-6)
    assert figures["reference_share_pct"] == pytest.approx(share[12], abs=1e-6)
    assert figures["balance_loss_db"] == pytest.approx(0.25, abs=1e-6)


def test_switch_balance_either_way(tmp_path):
    points = 25
    write_switch(tmp_path, np.full(points, 10 ** (-0.155)), np.full(points, 10 ** (-0.13)), np.zeros(points))
    assert spdt_noise.switch_figures(tmp_path)["balance_loss_db"] == pytest.approx(0.25, abs=1e-6)


def test_switch_needs_94_ghz(tmp_path):
    frequency = np.linspace(88e9, 100e9, 24)
    write_switch(tmp_path, np.ones(24), np.ones(24), np.zeros(24), frequency)
    with pytest.raises(MeasureError, match="94 GHz"):
        spdt_noise.switch_figures(tmp_path)


def test_switch_rejects_zero_gain(tmp_path):
    write_switch(tmp_path, np.zeros(25), np.ones(25), np.zeros(25))
    with pytest.raises(MeasureError, match="finite positive"):
        spdt_noise.switch_figures(tmp_path)


def test_switch_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        spdt_noise.switch_figures(tmp_path)
