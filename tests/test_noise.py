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
