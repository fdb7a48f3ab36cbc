"""Tests of the channel measurements on synthetic waveforms with known answers."""

import numpy
import pytest

from pestac import measure
from pestac.measure import MeasurementError

VDD = 1.8
EDGE = 0.1e-9


def pwl(points):
    """Breakpoints of a piecewise-linear node as (times, volts)."""
    times, volts = zip(*points)
    return numpy.array(times), numpy.array(volts)


def pulse(start, width, high=VDD):
    """A pulse whose edges cross half swing at start and at start + width."""
    half = EDGE / 2
    return [(start - half, 0.0), (start + half, high), (start + width - half, high), (start + width + half, 0.0)]


def stop_points(end, period=20e-9, first_fall=15e-9):
    """STOP with falling edges centred at first_fall + k * period."""
    points, fall = [(0.0, VDD)], first_fall
    while fall < end:
        points += [(fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0), (fall + period / 2 - EDGE / 2, 0.0), (fall + period / 2 + EDGE / 2, VDD)]
        fall += period
    return points


def bank_points(changes):
    """A bank bit as a list of (time, level) changes."""
    points, level = [(0.0, 0.0)], 0.0
    for when, bit in changes:
        points += [(when, level), (when + EDGE, bit * VDD)]
        level = bit * VDD
    return points


def synthetic_run(photons, end=9.5e-6, frame_period=2e-6, first_frame=100e-9):
    """Waveforms of a run in which stage k took each photon (stage, event time, code) and banked its code.

    The bank is written 860 ns into the frame after the photon, at edge 137, the latest that the logic banks.
    """
    frames = numpy.arange(first_frame, end, frame_period)
    nodes = {"frame": sum((pulse(start, 6.25e-9) for start in frames), [(0.0, 0.0)]),
             "stop": stop_points(end), "event": [(0.0, 0.0)], "charge1": [(0.0, 0.0)], "charge2": [(0.0, 0.0)]}
    changes = {(stage, bit): [] for stage in (1, 2) for bit in range(measure.BITS + 1)}
    for stage, event, code in photons:
        nodes["event"] += pulse(event, 8e-9)
        nodes[f"charge{stage}"] += pulse(event + 1e-9, 3e-9)
        if not numpy.any(frames > event):
            continue
        written = frames[frames > event][0] + 860e-9
        gray = measure.binary_to_gray(code)
        for bit in range(measure.BITS):
            changes[(stage, bit)].append((written, (gray >> bit) & 1))
        changes[(stage, measure.BITS)].append((written, 1))
    for (stage, bit), listed in changes.items():
        name = f"hit{stage}" if bit == measure.BITS else f"code{stage}_{bit}"
        nodes[name] = bank_points(listed)
    for points in nodes.values():
        if points[-1][0] < end:
            points.append((end, points[-1][1]))
    time = numpy.unique(numpy.concatenate([pwl(points)[0] for points in nodes.values()]))
    wave = {"time": time}
    for name, points in nodes.items():
        times, volts = pwl(points)
        wave[f"v({name})"] = numpy.interp(time, times, volts)
    return wave


def write_wrdata(path, wave):
    names = list(wave)
    rows = numpy.column_stack([wave[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        numpy.savetxt(handle, rows, fmt="%.15e")


# Gray code

def test_gray_known_values():
    assert measure.gray_to_binary(0) == 0
    assert measure.gray_to_binary(0b1000000) == 127
    assert measure.gray_to_binary(0b0000011) == 2
    assert measure.gray_to_binary(0b1100000) == 64


def test_gray_round_trip():
    assert [measure.gray_to_binary(measure.binary_to_gray(code)) for code in range(128)] == list(range(128))


@pytest.mark.parametrize("garbled", [128, -1, 3.0, "5", None])
def test_gray_garbled(garbled):
    with pytest.raises(MeasurementError):
        measure.gray_to_binary(garbled)


def test_bank_levels_bit_order():
    # Gray 0b0000001 is code 1, so bit 0 must come first; reversed it would read Gray 64, code 127.
    levels = [VDD, 0, 0, 0, 0, 0, 0]
    assert measure.code_from_levels(levels, VDD) == 1
    assert measure.code_from_levels(levels[::-1], VDD) == 127


@pytest.mark.parametrize("volts", [0.9, float("nan")])
def test_bank_level_between_rails_fails(volts):
    with pytest.raises(MeasurementError):
        measure.code_from_levels([volts, 0, 0, 0, 0, 0, 0], VDD)


def test_bank_width():
    with pytest.raises(MeasurementError):
        measure.code_from_levels([0] * 6, VDD)


# Crossings

def test_crossing_interpolates_half_swing():
    time = numpy.array([0, 1e-9, 2e-9, 5e-9, 6e-9])
    volts = numpy.array([0, 0, VDD, VDD, 0])
    assert measure.crossings(time, volts, VDD / 2, "rise") == pytest.approx([1.5e-9], abs=1e-15)
    assert measure.crossings(time, volts, VDD / 2, "fall") == pytest.approx([5.5e-9], abs=1e-15)


def test_crossing_level_matters():
    time = numpy.array([0, 1e-9, 2e-9])
    volts = numpy.array([0, 0, VDD])
    assert measure.crossings(time, volts, VDD / 4, "rise") == pytest.approx([1.25e-9], abs=1e-15)


@pytest.mark.parametrize("time, volts, edge", [
    ([0, 1e-9], [0, VDD], "up"),
    ([0], [0], "rise"),
    ([0, 1e-9, 2e-9], [0, VDD], "rise"),
    ([0, 2e-9, 1e-9], [0, 0, VDD], "rise"),
    ([0, 1e-9, 2e-9], [0, float("nan"), VDD], "rise"),
])
def test_crossing_garbled(time, volts, edge):
    with pytest.raises(MeasurementError):
        measure.crossings(time, volts, VDD / 2, edge)


# Lines, INL, code error, spread

def test_fsr_of_ideal_line():
    delays = measure.LINEARITY_DELAYS_NS
    codes = [delay / measure.LSB_NS for delay in delays]
    assert measure.fsr_ns(delays, codes) == pytest.approx(20.0, rel=1e-9)
    assert measure.inl_lsb(delays, codes) == pytest.approx(0.0, abs=1e-9)


def test_fsr_catches_factor_of_two():
    delays = measure.LINEARITY_DELAYS_NS
    codes = [delay / measure.LSB_NS / 2 for delay in delays]
    assert measure.fsr_ns(delays, codes) == pytest.approx(40.0, rel=1e-9)


def test_fsr_falling_codes_fail():
    delays = [1.0, 2.0, 3.0]
    with pytest.raises(MeasurementError):
        measure.fsr_ns(delays, [30, 20, 10])


def test_inl_of_a_bow():
    # codes = 10 x + x^2 on x = -3..3: the fit is 10 x + 4, so the residues are x^2 - 4 and the worst is 5.
    x = numpy.arange(-3, 4, dtype=float)
    codes = 10 * x + x ** 2
    assert measure.inl_lsb(x, codes) == pytest.approx(5.0, abs=1e-9)
    assert measure.inl_lsb(x[::-1], codes[::-1]) == pytest.approx(5.0, abs=1e-9)


def test_inl_picks_the_worst_of_either_sign():
    x = numpy.arange(7, dtype=float)
    high = 10 * x
    high[2] += 1.4
    low = 10 * x
    low[2] -= 1.4
    assert measure.inl_lsb(x, high) == pytest.approx(measure.inl_lsb(x, low), abs=1e-9)
    # The refit takes back the point's leverage, 1/7 + 1/28, so 23/28 of the step stays.
    assert measure.inl_lsb(x, high) == pytest.approx(1.4 * 23 / 28, abs=1e-9)


@pytest.mark.parametrize("delays, codes", [([1, 2], [6, 12]), ([1, 1, 1], [1, 2, 3]), ([1, 2, 3], [1, 2])])
def test_line_garbled(delays, codes):
    with pytest.raises(MeasurementError):
        measure.fit_line(delays, codes)


def test_code_error_worst_in_both_orders():
    lsb = measure.LSB_NS
    delays = [10 * lsb, 100 * lsb]
    assert measure.code_error_lsb(delays, [13, 99]) == pytest.approx(3.0)
    assert measure.code_error_lsb(delays[::-1], [99, 13]) == pytest.approx(3.0)
    assert measure.code_error_lsb(delays, [7, 101]) == pytest.approx(3.0)
    assert measure.code_error_lsb(delays[::-1], [101, 7]) == pytest.approx(3.0)


def test_code_error_needs_pairs():
    with pytest.raises(MeasurementError):
        measure.code_error_lsb([], [])
    with pytest.raises(MeasurementError):
        measure.code_error_lsb([1.0], [1, 2])


def test_spread_known_value():
    assert measure.spread([1, 2, 3, 4]) == pytest.approx(1.2909944, rel=1e-6)
    assert measure.spread([2, 4, 6, 8]) == pytest.approx(2 * 1.2909944, rel=1e-6)


@pytest.mark.parametrize("values", [[1], [1, float("nan")]])
def test_spread_garbled(values):
    with pytest.raises(MeasurementError):
        measure.spread(values)


# Conversions from waveforms

# STOP falls at 15 ns + k 20 ns, so an EVENT at 1313 ns has 2 ns and one at 1297 ns has 18 ns to go.
CHANNEL_PHOTONS = [(1, 1297e-9, 112), (2, 3313e-9, 13), (1, 5313e-9, 14), (2, 7297e-9, 111)]


def test_conversions_known_delays_and_codes():
    found = measure.conversions(synthetic_run(CHANNEL_PHOTONS), VDD)
    assert [(one.stage, one.code, one.hit) for one in found] == [(1, 112, True), (2, 13, True), (1, 14, True), (2, 111, True)]
    assert [one.delay_ns for one in found] == pytest.approx([18.0, 2.0, 2.0, 18.0], abs=1e-6)


def test_conversion_delay_is_to_the_next_falling_stop():
    # 10 ns after a falling STOP, STOP has risen, and the next falling edge is 10 ns on: not -10, not 20 ns.
    found = measure.conversions(synthetic_run([(1, 1305e-9, 64)]), VDD)
    assert found[0].delay_ns == pytest.approx(10.0, abs=1e-6)


def test_conversions_skip_photons_that_no_stage_took():
    wave = synthetic_run(CHANNEL_PHOTONS)
    wave["v(charge2)"] = numpy.zeros_like(wave["time"])
    assert [one.stage for one in measure.conversions(wave, VDD)] == [1, 1]


def test_conversions_by_frame_count_photons_without_charge():
    # A photon just before a falling STOP gives no CHARGE at half swing, and its frame still names the stage.
    wave = synthetic_run(CHANNEL_PHOTONS)
    wave["v(charge1)"] = numpy.zeros_like(wave["time"])
    wave["v(charge2)"] = numpy.zeros_like(wave["time"])
    found = measure.conversions(wave, VDD, observers=(1, 2))
    assert [(one.stage, one.code) for one in found] == [(1, 112), (2, 13), (1, 14), (2, 111)]
    swapped = measure.conversions(wave, VDD, observers=(2, 1))
    assert [one.stage for one in swapped] == [2, 1, 2, 1]


def test_conversions_by_frame_fail_on_the_other_stage_charging():
    with pytest.raises(MeasurementError, match="stage 1 charged after the EVENT"):
        measure.conversions(synthetic_run(CHANNEL_PHOTONS), VDD, observers=(2, 1))


def test_conversions_by_frame_fail_before_the_first_frame():
    with pytest.raises(MeasurementError, match="before the first FRAME"):
        measure.conversions(synthetic_run([(1, 50e-9, 3)] + CHANNEL_PHOTONS), VDD, observers=(1, 2))


# The same conversions in 1 us frames, as the channel bench runs them.
SHORT_FRAME_PHOTONS = [(1, 297e-9, 112), (2, 1313e-9, 13), (1, 2313e-9, 14), (2, 3297e-9, 111)]


def test_conversions_in_short_frames():
    wave = synthetic_run(SHORT_FRAME_PHOTONS, end=5e-6, frame_period=1e-6)
    found = measure.conversions(wave, VDD)
    assert [(one.stage, one.code, one.hit) for one in found] == [(1, 112, True), (2, 13, True), (1, 14, True), (2, 111, True)]
    assert [one.delay_ns for one in found] == pytest.approx([18.0, 2.0, 2.0, 18.0], abs=1e-6)
    figures = measure.channel_figures(found)
    assert figures["code_2ns_stage1"] == 14
    assert figures["code_18ns_stage2"] == 111
    assert figures["code_error_lsb"] == pytest.approx(4.2, abs=1e-4)


def test_frame_too_short_to_read_fails():
    # 850 ns frames end before the banks are read, 900 ns into the frame.
    wave = synthetic_run([(1, 297e-9, 112), (2, 1213e-9, 13)], end=3e-6, frame_period=850e-9)
    with pytest.raises(MeasurementError):
        measure.conversions(wave, VDD)


def test_run_ending_before_the_read_fails():
    wave = synthetic_run(SHORT_FRAME_PHOTONS, end=4.95e-6, frame_period=1e-6)
    with pytest.raises(MeasurementError):
        measure.conversions(wave, VDD)


def test_conversion_never_converted_fails():
    with pytest.raises(MeasurementError):
        measure.conversions(synthetic_run([(1, 9400e-9, 3)]), VDD)


def test_conversion_missing_node_fails():
    wave = synthetic_run(CHANNEL_PHOTONS)
    del wave["v(code2_3)"]
    with pytest.raises(MeasurementError):
        measure.conversions(wave, VDD)


def test_channel_figures():
    figures = measure.channel_figures(measure.conversions(synthetic_run(CHANNEL_PHOTONS), VDD))
    assert figures["code_2ns_stage1"] == 14
    assert figures["code_18ns_stage1"] == 112
    assert figures["code_2ns_stage2"] == 13
    assert figures["code_18ns_stage2"] == 111
    # Codes against delay/LSB: 112 - 115.2, 13 - 12.8, 14 - 12.8, 111 - 115.2: the worst is 4.2.
    assert figures["code_error_lsb"] == pytest.approx(4.2, abs=1e-4)


def test_channel_figures_need_every_conversion():
    found = measure.conversions(synthetic_run(CHANNEL_PHOTONS[:3]), VDD)
    with pytest.raises(MeasurementError):
        measure.channel_figures(found)


def test_channel_figures_need_hit():
    found = measure.conversions(synthetic_run(CHANNEL_PHOTONS), VDD)
    found[0].hit = False
    with pytest.raises(MeasurementError):
        measure.channel_figures(found)


def test_linearity_figures_of_an_ideal_channel():
    photons, frame = [], 100e-9
    for index, delay in enumerate(measure.LINEARITY_DELAYS_NS * 2):
        stage = 1 if index < 7 else 2
        fall = 15e-9 + 20e-9 * round((frame + 200e-9 - 15e-9) / 20e-9)
        photons.append((stage, fall - delay * 1e-9, int(delay / measure.LSB_NS)))
        frame += 2e-6
    found = measure.conversions(synthetic_run(photons, end=frame + 1.5e-6), VDD)
    figures = measure.linearity_figures(found)
    # floor(delay/LSB) on half-LSB points is delay/LSB - 0.5, so the fit has slope 1/LSB and no residue.
    assert figures["fsr_stage1_ns"] == pytest.approx(20.0, rel=1e-6)
    assert figures["fsr_stage2_ns"] == pytest.approx(20.0, rel=1e-6)
    assert figures["inl_stage1_lsb"] == pytest.approx(0.0, abs=1e-6)


# Files and the command line

def test_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "channel.dat"
    write_wrdata(path, synthetic_run(CHANNEL_PHOTONS))
    assert measure.main(["channel", str(path), "--vdd", str(VDD)]) == 0
    out = capsys.readouterr().out
    assert "code_2ns_stage2 = 13" in out
    assert "code_18ns_stage2 = 111" in out
    assert "code_error_lsb = 4.2" in out


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_wrdata(tmp_path / "absent.dat")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("time v(event)\n0 0\n1e-9 abc\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path)


def test_file_with_too_few_names_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time\n0 0\n1e-9 1\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path)


def test_linearity_picks_shifted_delays_and_fails_on_a_missing_one():
    # Every delay 0.3 ns short, as the SPAD's slower edge makes it at ss_cold: still found, and fitted as measured.
    photons, frame = [], 100e-9
    for index, delay in enumerate([one - 0.3 for one in measure.LINEARITY_DELAYS_NS] * 2):
        fall = 15e-9 + 20e-9 * round((frame + 200e-9 - 15e-9) / 20e-9)
        photons.append((1 if index < 7 else 2, fall - delay * 1e-9, int(delay / measure.LSB_NS)))
        frame += 2e-6
    found = measure.conversions(synthetic_run(photons, end=frame + 1.5e-6), VDD)
    assert measure.linearity_figures(found)["fsr_stage1_ns"] == pytest.approx(20.0, rel=0.02)
    with pytest.raises(MeasurementError):
        measure.linearity_figures([one for one in found if not (one.stage == 2 and one.delay_ns > 17)])
