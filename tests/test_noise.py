"""Tests of the noise integration against closed forms."""

import math

import numpy
import pytest

from pestac import noise
from pestac.measure import MeasurementError

KT = noise.BOLTZMANN * 300.0


def test_white_current_through_window():
    # A white one-sided S_i on C for T: sigma_V^2 = S_i T / (2 C^2).
    frequency = numpy.geomspace(1, 1e11, 200)
    density = numpy.full_like(frequency, 4e-25)
    expected = math.sqrt(4e-25 * 20e-9 / 2) / 250e-15
    assert noise.windowed_voltage(frequency, density, 20e-9, 250e-15) == pytest.approx(expected, rel=0.01)
    assert noise.windowed_voltage(frequency, density, 80e-9, 250e-15) == pytest.approx(2 * expected, rel=0.01)
    assert noise.windowed_voltage(frequency, density, 20e-9, 500e-15) == pytest.approx(expected / 2, rel=0.01)


def test_reset_noise_is_kt_over_c():
    resistance, capacitance = 10e3, 250e-15
    corner = 1 / (2 * math.pi * resistance * capacitance)
    frequency = numpy.geomspace(1, 1e14, 400)
    density = 4 * KT * resistance / (1 + (frequency / corner) ** 2)
    assert noise.band_rms(frequency, density, 1, 1e14) == pytest.approx(math.sqrt(KT / capacitance), rel=0.01)
    assert noise.kt_over_c_uv(capacitance, 300.0) == pytest.approx(math.sqrt(KT / capacitance) * 1e6, rel=1e-9)


def test_band_counts_only_its_band():
    frequency = numpy.geomspace(1, 1e9, 100)
    density = numpy.full_like(frequency, 1e-12)
    assert noise.band_rms(frequency, density, 1e3, 1e6) == pytest.approx(math.sqrt(1e-12 * (1e6 - 1e3)), rel=0.001)


def test_timing_noise_refers_through_slope():
    # 300 uV and 400 uV add to 500 uV, and at 25 uV/ps that is 20 ps, in either order.
    assert noise.timing_noise_ps([300e-6, 400e-6], 25e6) == pytest.approx(20.0)
    assert noise.timing_noise_ps([400e-6, 300e-6], 25e6) == pytest.approx(20.0)
    assert noise.timing_noise_ps([300e-6, 400e-6], 12.5e6) == pytest.approx(40.0)


@pytest.mark.parametrize("terms, slope", [([1e-4], 0), ([1e-4], -25e6), ([], 25e6), ([float("nan")], 25e6), ([-1e-4], 25e6)])
def test_timing_noise_garbled(terms, slope):
    with pytest.raises(MeasurementError):
        noise.timing_noise_ps(terms, slope)


@pytest.mark.parametrize("frequency, density", [
    ([1, 10, 5], [1, 1, 1]),
    ([0, 10, 100], [1, 1, 1]),
    ([1, 10, 100], [1, -1, 1]),
    ([1, 10, 100], [1, float("inf"), 1]),
    ([1, 10], [1, 1, 1]),
])
def test_spectrum_garbled(frequency, density):
    with pytest.raises(MeasurementError):
        noise.windowed_voltage(frequency, density, 20e-9, 250e-15)


def test_band_outside_spectrum_fails():
    with pytest.raises(MeasurementError):
        noise.band_rms([1e3, 1e6], [1, 1], 1, 1e5)


def test_printed_value():
    log = "onoise_total = 1.600000e-08\n"
    assert noise.printed(log, "onoise_total") == pytest.approx(1.6e-8)
    with pytest.raises(MeasurementError):
        noise.printed(log, "inoise_total")
    with pytest.raises(MeasurementError):
        noise.printed("onoise_total = nan\n", "onoise_total")


def test_comparator_band_is_white_noise_to_bandwidth():
    # 30 nV/sqrt(Hz) from 1 kHz to 100 MHz is 300 uV, and to 25 MHz half of that.
    frequency = numpy.geomspace(1e3, 1e11, 300)
    density = numpy.full_like(frequency, 30e-9)
    assert noise.comparator_input_noise(frequency, density, 1e8) == pytest.approx(30e-9 * math.sqrt(1e8 - 1e3), rel=0.001)
    assert noise.comparator_input_noise(frequency, density, 25e6) == pytest.approx(30e-9 * math.sqrt(25e6 - 1e3), rel=0.001)


@pytest.mark.parametrize("bandwidth", [float("nan"), 0.0, 500.0, 1e12])
def test_comparator_bandwidth_garbled(bandwidth):
    frequency = numpy.geomspace(1e3, 1e11, 300)
    with pytest.raises(MeasurementError):
        noise.comparator_input_noise(frequency, numpy.full_like(frequency, 30e-9), bandwidth)


def test_comparator_probes_exist():
    # The noise deck reads the preamplifier outputs and drives the comparator by its own port order.
    from pathlib import Path
    netlist = (Path(__file__).parent.parent / "spice" / "comparator.spice").read_text().lower()
    top = netlist[netlist.index(".subckt comparator vdda"):]
    top = top[:top.index(".ends comparator")]
    ports = top.split("\n")[0].split()[2:]
    assert ports == ["vdda", "vssa", "vbn", "vo1", "vo2", "vref", "clk", "park1", "park2", "window", "ramp", "ramp_b",
                     "comp"]
    for node in noise.COMPARATOR_OUTPUTS:
        assert f" {node.split('.')[1]} " in top
    body, control = noise.comparator_lines()
    instance = [line for line in body if line.startswith("xcomparator")][0].split()
    assert len(instance) == len(ports) + 2
