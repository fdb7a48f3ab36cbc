"""Tests of the model benches' measurements: code density, agreement and the fit's stage line and LSB."""

from pathlib import Path

import numpy
import pytest

from pestac import fit, measure, model
from pestac.measure import MeasurementError

CASES = Path(__file__).parent / "cases" / "model"


def conversions(name):
    return model.read_conversions((CASES / name).read_text())


def codes_by_stage(found):
    return {stage: numpy.array([one.code for one in found if one.stage == stage]) for stage in (1, 2)}


def channel(name):
    found = []
    for line in (CASES / name).read_text().split("\n"):
        if line and not line.startswith("*"):
            stage, event, delay, code = line.split()
            found.append(measure.Conversion(int(stage), float(event), float(delay), int(code), True))
    return found


# Code density

def test_dnl_known_answer():
    codes = codes_by_stage(conversions("density_known.log"))
    values = model.dnl(codes[1], len(codes[1]) / model.CODES)
    # A wide code 0 is positive and a narrow code 127 negative; a swapped sign or a halved count would not read so.
    assert values[0] == pytest.approx(0.5)
    assert values[127] == pytest.approx(-0.5)
    assert numpy.max(numpy.abs(values[1:127])) == pytest.approx(0.0)
    assert model.dnl_lsb(codes) == pytest.approx(0.5)


def test_dnl_counts_a_missing_code():
    codes = codes_by_stage(conversions("density_missing_code.log"))
    values = model.dnl(codes[1], len(codes[1]) / model.CODES)
    assert values[64] == pytest.approx(-1.0)
    assert values[65] == pytest.approx(1.0)
    assert model.dnl_lsb(codes) == pytest.approx(1.0)


@pytest.mark.parametrize("name", ["density_worst_stage1.log", "density_worst_stage2.log"])
def test_dnl_worst_stage_either_way(name):
    codes = codes_by_stage(conversions(name))
    assert model.dnl_lsb(codes) == pytest.approx(0.75)
    assert model.dnl_lsb({2: codes[2], 1: codes[1]}) == pytest.approx(0.75)


def test_dnl_reads_gray_codes():
    # Gray 64 is code 127: read as binary it would land on code 64.
    found = conversions("density_known.log")
    assert sum(one.code == 127 for one in found if one.stage == 1) == 2
    assert sum(one.code == 64 for one in found if one.stage == 1) == 4


@pytest.mark.parametrize("name", ["density_unfinished.log", "density_garbled.log", "density_bad_stage.log"])
def test_garbled_model_output_fails(name):
    with pytest.raises(MeasurementError):
        conversions(name)


def test_missing_model_output_fails():
    with pytest.raises(MeasurementError):
        model.read_conversions_file(CASES / "no_such_run.log")


@pytest.mark.parametrize("codes", [{}, {1: numpy.array([], dtype=int)}, {1: numpy.array([0, 128])},
                                   {1: numpy.array([0.5, 1.0])}, {1: numpy.array([-1, 3])}])
def test_dnl_without_valid_codes_fails(codes):
    with pytest.raises(MeasurementError):
        model.dnl_lsb(codes)


def test_density_delays_fill_every_code():
    generator = numpy.random.default_rng(1)
    delays = model.density_delays(0.15, 4, generator)
    assert len(delays) == 512
    assert delays.min() >= 0 and delays.max() < 128 * 0.15
    counts = numpy.bincount(numpy.floor(delays / 0.15).astype(int), minlength=128)
    assert counts.min() >= 3 and counts.max() <= 5


def test_density_events_sit_before_a_falling_stop():
    plan = model.density_plan({1: 0.156, 2: 0.157}, 2, 7, parts=2)
    for events, taken in plan:
        assert [stage for stage, _ in taken[:4]] == [1, 2, 1, 2]
        for event, (stage, delay) in zip(events, taken):
            fall = event + delay - model.STOP_FIRST_FALL_NS
            assert fall / model.DENSITY_STOP_NS == pytest.approx(round(fall / model.DENSITY_STOP_NS), abs=1e-9)
        # each photon inside the observing window of its own frame
        for frame, event in enumerate(events):
            start = model.FIRST_EDGE_NS + frame * model.DENSITY_FRAME_NS
            assert start + model.CLK_NS < event < start + model.DENSITY_FRAME_NS - model.CLK_NS


# Agreement

def test_agreement_known_answer():
    assert model.agreement_lsb(channel("agreement_known.channel"), conversions("agreement_known.log")) == 2


def test_agreement_worst_in_either_order():
    reference, found = channel("agreement_known.channel"), conversions("agreement_known.log")
    assert model.agreement_lsb(reference[::-1], found[::-1]) == 2
    assert model.agreement_lsb(reference[::-1], found) == 2


def test_agreement_sign_does_not_cancel():
    # Stage 2 at 9.453 ns reads two under: one code over elsewhere must not hide it.
    reference, found = channel("agreement_known.channel"), conversions("agreement_known.log")
    only_over = [one for one in reference if not (one.stage == 2 and abs(one.delay_ns - 9.4531) < 0.01)]
    assert model.agreement_lsb(only_over, found) == 1


@pytest.mark.parametrize("name", ["agreement_missing.log", "agreement_swapped_stage.log", "agreement_no_hit.log"])
def test_agreement_on_bad_model_run_fails(name):
    with pytest.raises(MeasurementError):
        model.agreement_lsb(channel("agreement_known.channel"), conversions(name))


def test_agreement_without_channel_fails():
    with pytest.raises(MeasurementError):
        model.agreement_lsb([], conversions("agreement_known.log"))


# Fit

def test_stage_line_known_answer():
    # V = 10 mV + 25 mV/ns (t - 0.04 ns)
    widths = [1.25, 9.5, 17.5]
    held = [0.010 + 0.025 * (width - 0.04) for width in widths]
    slope, delay = fit.stage_line(widths, held, 0.010)
    assert slope == pytest.approx(0.025)
    assert delay == pytest.approx(0.04)
    slope, delay = fit.stage_line(widths[::-1], held[::-1], 0.010)
    assert delay == pytest.approx(0.04)


@pytest.mark.parametrize("widths, held", [([1.0], [0.1]), ([1.0, 1.0], [0.1, 0.2]), ([1.0, 2.0], [0.2, 0.1]), ([1.0, 2.0], [0.1])])
def test_stage_line_garbled_fails(widths, held):
    with pytest.raises(MeasurementError):
        fit.stage_line(widths, held, 0.0)


def test_fitted_lsb_of_a_straight_ramp():
    # 0.5 mV/ns on the reference and 20 mV/ns on the stage: 3.125 mV a count, 156.25 ps a code.
    steps = numpy.arange(fit.RAMP_EDGES * fit.TABLE_STEPS_PER_EDGE + 1) * fit.CLK_NS / fit.TABLE_STEPS_PER_EDGE
    flat = [(0.0, 0.001), (0.4, 0.001)]
    assert fit.fitted_lsb_ns(0.002 + 0.0005 * steps, -0.004, 0.020, 0.05, flat) == pytest.approx(0.15625, rel=1e-6)
    assert fit.fitted_lsb_ns(0.002 + 0.0005 * steps, -0.004, 0.040, 0.05, flat) == pytest.approx(0.078125, rel=1e-6)
    with pytest.raises(MeasurementError):
        fit.fitted_lsb_ns(0.1 - 0.0005 * steps, -0.004, 0.020, 0.05, flat)


def test_fitted_lsb_counts_the_offset_slope():
    # Voff rising by 4.5 mV over 0.45 V makes the stage 1 % steeper at the comparator, so codes are 1 % narrower.
    steps = numpy.arange(fit.RAMP_EDGES * fit.TABLE_STEPS_PER_EDGE + 1) * fit.CLK_NS / fit.TABLE_STEPS_PER_EDGE
    rising = [(0.0, 0.0), (0.45, 0.0045)]
    assert fit.fitted_lsb_ns(0.0005 * steps, 0.0, 0.020, 0.0, rising) == pytest.approx(0.15625 / 1.01, rel=1e-6)
    assert fit.offset_at(rising, 0.225) == pytest.approx(0.00225)
    assert fit.offset_at(rising, 0.5) == pytest.approx(0.0045)


# Simulators

def test_same_codes_on_identical_runs():
    found = conversions("agreement_known.log")
    model.same_codes(found, conversions("agreement_known.log"))


@pytest.mark.parametrize("name", ["agreement_one_code_off.log", "agreement_missing.log", "agreement_swapped_stage.log",
                                  "agreement_no_hit.log"])
def test_same_codes_fails_on_any_difference_either_way(name):
    with pytest.raises(MeasurementError):
        model.same_codes(conversions("agreement_known.log"), conversions(name))
    with pytest.raises(MeasurementError):
        model.same_codes(conversions(name), conversions("agreement_known.log"))


def test_same_codes_fails_on_a_shifted_event():
    found = conversions("agreement_known.log")
    moved = conversions("agreement_known.log")
    moved[3].event_ns += 0.01
    with pytest.raises(MeasurementError):
        model.same_codes(found, moved)


def test_fit_rounds_as_the_channel_leaves_a_stage():
    rounds = fit.plan()
    assert [one.width_ns for one in rounds] == list(fit.WIDTHS_NS)
    assert rounds[0].release_edge == fit.FIRST_RELEASE_EDGE
    for before, after in zip(rounds, rounds[1:]):
        assert after.release_edge - before.end_edge == fit.RESET_EDGES == 22
    for one in rounds:
        assert one.frame_edge - one.release_edge == 5 + fit.HOLD_EDGES
        assert one.charge_start_ns > fit.edge_ns(one.release_edge)
        assert one.unpark_ns - one.charge_end_ns > 32 * fit.CLK_NS
    # the last conversion runs the reference to edge 137
    assert rounds[-1].end_edge - rounds[-1].frame_edge == 138


# First strobes of the fit

def short(width, *readings):
    return fit.ShortLevel(width, 0.0, list(readings))


def test_first_strobe_widths_known_answer():
    # Strobe 0 crosses three quarters of the way from 0.1 to 0.35 ns, strobes 1 and 2 between 0.35 and 0.6 ns.
    shorts = [short(0.1, 0.03, 0.06, 0.09), short(0.35, -0.01, 0.02, 0.05), short(0.6, -0.05, -0.02, -0.05)]
    found, outside, bounded = fit.first_strobe_widths(shorts)
    found = dict(found)
    assert outside == [] and bounded == []
    assert found[0] == pytest.approx(0.2875)
    assert found[1] == pytest.approx(0.475)
    assert found[2] == pytest.approx(0.35 + 0.25 * 0.5)
    # the order in which the levels come does not matter
    assert dict(fit.first_strobe_widths(shorts[::-1])[0]) == pytest.approx(found)


def test_first_strobe_widths_fail_on_a_swapped_sign():
    shorts = [short(0.1, -0.03, -0.06, -0.09), short(0.35, 0.01, -0.02, -0.05), short(0.6, 0.05, 0.02, 0.05)]
    with pytest.raises(MeasurementError, match="strobe 0"):
        fit.first_strobe_widths(shorts)


def test_first_strobe_widths_fail_on_a_garbled_reading():
    # down, up and down again over the levels
    shorts = [short(0.1, 0.03), short(0.2, -0.01), short(0.3, 0.02), short(0.45, -0.04)]
    with pytest.raises(MeasurementError, match="strobe 0"):
        fit.first_strobe_widths(shorts, strobes=1)
    with pytest.raises(MeasurementError, match="two or more"):
        fit.first_strobe_widths(shorts[:1], strobes=1)


def test_first_strobe_outside_the_short_levels():
    # An offset that puts strobe 0's threshold below the shortest charge, which stands for it, and strobe 2's
    # above the longest, which gives no point
    shorts = [short(0.1, -0.01, 0.03, 0.09), short(0.35, -0.04, -0.01, 0.05), short(0.6, -0.08, -0.05, 0.01)]
    found, outside, bounded = fit.first_strobe_widths(shorts)
    assert outside == [2] and bounded == []
    assert dict(found) == pytest.approx({0: 0.1, 1: 0.1 + 0.25 * 0.75})


def test_first_strobes_below_the_shortest_charge_give_one_point():
    # Strobes 0 and 1 read low at every level, as when codes 0 and 1 are missing: only strobe 1 gives a point, at
    # the shortest charge, so that the offset table keeps one point a level; strobe 2 crosses at 0.225 ns
    shorts = [short(0.1, -0.02, -0.01, 0.03), short(0.35, -0.06, -0.04, -0.03), short(0.6, -0.09, -0.07, -0.06)]
    for order in (shorts, shorts[::-1]):
        found, outside, bounded = fit.first_strobe_widths(order)
        assert outside == [] and bounded == [0]
        assert [k for k, _ in found] == [1, 2]
        assert dict(found) == pytest.approx({1: 0.1, 2: 0.225})


def test_logic_pulse_shorter_than_its_edge_turns_back():
    # 20 ps of a 100 ps edge reach a fifth of the swing; 1 ns reaches the whole of it
    text = " ".join(fit.pwl("charge1", False, [100.0, 100.02, 200.0, 201.0]))
    assert "99.9500n 0 99.9700n {vdd*0.2} 99.9900n 0" in text
    assert "200.0500n {vdd} 200.9500n {vdd} 201.0500n 0" in text
    falling = " ".join(fit.pwl("reset1", True, [50.0, 50.03]))
    assert "49.9500n {vdd} 49.9800n {vdd*0.7} 50.0100n {vdd}" in falling
