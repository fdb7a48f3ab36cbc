"""Tests of the bottom-code search on synthetic channels with known code edges."""

import math

import pytest

from pestac import bottom, measure
from pestac.measure import MeasurementError

LSB = bottom.LSB_NS


def channel(edges, spad_ns=0.0):
    """A fake run_step whose stages read codes from sorted code edges in measured ns. A SPAD slower than the
    programmed delays assume shortens them by spad_ns, and an EVENT after its falling STOP waits for the next."""
    def code(stage, delay):
        return min(sum(delay > edge for edge in edges[stage]), 127)

    def run_step(step, plans):
        results = []
        for plan in plans:
            measured = {stage: (programmed - spad_ns) % 20.0 for stage, programmed in plan.items()}
            results.append({stage: (delay, code(stage, delay)) for stage, delay in measured.items()})
        return results
    return run_step


IDEAL = [LSB * (k + 1) for k in range(8)]
# Code 0 ends at 3 LSB and code 1 is missing: the failure the rows are for.
WIDE_ZERO = [3.0 * LSB, 3.0 * LSB, 3.6 * LSB, 4.5 * LSB, 5.5 * LSB, 6.5 * LSB]


def test_ideal_channel_reads_one_lsb_codes():
    probes = bottom.search(channel({1: IDEAL, 2: IDEAL}))
    figures = bottom.worst(probes)
    # An upper bound within the resolution: a factor of 2 either way would not pass.
    assert 1.0 <= figures["code0_width_lsb"] <= 1.0 + bottom.RESOLUTION_NS / LSB
    for name in ("code1_width_lsb", "code2_width_lsb"):
        assert 1.0 - 2 * bottom.RESOLUTION_NS / LSB <= figures[name] <= 1.0


def test_wide_code_zero_and_missing_code_one():
    probes = bottom.search(channel({1: IDEAL, 2: WIDE_ZERO}))
    figures = bottom.worst(probes)
    assert 3.0 <= figures["code0_width_lsb"] <= 3.0 + bottom.RESOLUTION_NS / LSB
    assert figures["code1_width_lsb"] == 0.0
    # stage 2's code 2 spans 3.0 to 3.6 LSB, narrower than stage 1's
    assert 0.6 - 2 * bottom.RESOLUTION_NS / LSB <= figures["code2_width_lsb"] <= 0.6


def test_worst_stage_either_way():
    forward = bottom.worst(bottom.search(channel({1: IDEAL, 2: WIDE_ZERO})))
    backward = bottom.worst(bottom.search(channel({1: WIDE_ZERO, 2: IDEAL})))
    assert forward == pytest.approx(backward)


@pytest.mark.parametrize("spad_ns", [0.3, -0.3])
def test_probes_aim_by_the_measured_delay(spad_ns):
    # A SPAD 0.3 ns slower than the programmed delays assume puts the first grid photons after their falling
    # STOP, a faster one puts them 0.3 ns early; either way the search finds the same edges.
    probes = bottom.search(channel({1: IDEAL, 2: IDEAL}, spad_ns=spad_ns))
    first = bottom.brackets(probes[1])[0]
    assert LSB < first.high <= LSB + bottom.RESOLUTION_NS
    assert first.high - first.low <= bottom.RESOLUTION_NS


def test_aim_error_across_a_stop_period():
    assert bottom.aim_error(19.8, 0.1) == pytest.approx(-0.3)
    assert bottom.aim_error(0.4, 0.1) == pytest.approx(0.3)
    assert bottom.aim_error(0.1, 0.4) == pytest.approx(-0.3)


def test_search_reaches_code_three_above_the_grid():
    late = [0.5, 0.7, 0.85, 1.0]
    probes = bottom.search(channel({1: late, 2: IDEAL}))
    assert max(code for _, code in probes[1]) >= bottom.TOP_CODE
    assert bottom.widths(probes[1])["code2"] == pytest.approx((0.85 - 0.7) / LSB, abs=2 * bottom.RESOLUTION_NS / LSB)


def test_missing_code_zero_reads_zero_wide():
    # Every delay reads 1 or more, down to 0: the fault that the lower bound is for.
    edges = [0.0, 0.2, 0.35, 0.5]
    probes = bottom.search(channel({1: edges, 2: IDEAL}, spad_ns=-0.0001))
    assert any(0.0 <= delay < bottom.SHORT_NS for delay, _ in probes[1])
    figures = bottom.worst(probes)
    assert figures["code0_least_lsb"] == 0.0
    assert bottom.widths(probes[1])["code0"] <= bottom.SHORT_NS / LSB
    # stage 2 alone would pass
    assert bottom.widths(probes[2])["code0_least"] >= 1.0 - bottom.RESOLUTION_NS / LSB


def test_narrow_code_zero_is_bounded_both_ways():
    # Code 0 ends at 0.3 LSB on stage 1 and at 1 LSB on stage 2, in either order.
    narrow = [0.3 * LSB, 1.3 * LSB, 2.3 * LSB, 3.3 * LSB]
    for edges in ({1: narrow, 2: IDEAL}, {1: IDEAL, 2: narrow}):
        figures = bottom.worst(bottom.search(channel(edges, spad_ns=0.05)))
        assert 0.3 - bottom.RESOLUTION_NS / LSB <= figures["code0_least_lsb"] <= 0.3
        assert 1.0 <= figures["code0_width_lsb"] <= 1.0 + bottom.RESOLUTION_NS / LSB


def test_no_probe_under_the_limit_fails():
    probes = {1: [(0.1, 0), (0.2, 1), (0.35, 2), (0.5, 3)], 2: [(0.02, 0), (0.2, 1), (0.35, 2), (0.5, 3)]}
    with pytest.raises(MeasurementError, match="stage 1 has no probe under 31.2 ps"):
        bottom.worst(probes)


def test_falling_code_gives_no_width_to_codes_one_and_two():
    probes = [(0.02, 0), (0.088, 1), (0.129, 0), (0.147, 1), (0.35, 2), (0.5, 3)]
    assert "falls from 1 at 0.0880 ns to 0 at 0.1290 ns" in bottom.falls(probes)
    found = bottom.widths(probes)
    assert found["code0_least"] == pytest.approx(0.02 / LSB)
    assert found["code0"] == pytest.approx(0.088 / LSB)
    assert found["code1"] == 0.0 and found["code2"] == 0.0


def test_no_code_above_zero_fails():
    with pytest.raises(MeasurementError, match="more than code 0"):
        bottom.widths([(0.1, 0), (0.4, 0)])


def test_both_stages_needed():
    probes = bottom.search(channel({1: IDEAL, 2: IDEAL}))
    with pytest.raises(MeasurementError, match="both stages"):
        bottom.worst({1: probes[1]})
    with pytest.raises(MeasurementError, match="at least one probe"):
        bottom.widths([])


def test_run_that_drops_a_stage_fails():
    def run_step(step, plans):
        return [{1: (plan[1], 0)} for plan in plans]
    with pytest.raises(MeasurementError, match="returned stages"):
        bottom.search(run_step)


def conversion(stage, delay, code, hit=True):
    return measure.Conversion(stage, 1000.0 * stage, delay, code, hit)


def test_taken_reads_each_stage():
    found = [conversion(1, 0.21, 1), conversion(2, 0.40, 2)]
    assert bottom.taken(found, {1: 0.2, 2: 0.4}) == {1: (0.21, 1), 2: (0.40, 2)}


@pytest.mark.parametrize("found, message", [
    ([conversion(1, 0.21, 1)], "stage 2 took 0"),
    ([conversion(1, 0.21, 1), conversion(2, 0.40, 2, hit=False)], "HIT is low"),
    ([conversion(1, 0.21, 1), conversion(1, 0.31, 1), conversion(2, 0.40, 2)], "stage 1 took 2"),
])
def test_taken_fails_on_a_missing_or_garbled_run(found, message):
    with pytest.raises(MeasurementError, match=message):
        bottom.taken(found, {1: 0.2, 2: 0.4})


def test_stop_reads_the_later_conversion():
    # stage 1 takes its photon in frame 2, so its bank is read 900 ns into frame 3, before the run stops
    assert bottom.PHOTON_FRAMES == {1: 2, 2: 1}
    assert [bottom.OBSERVERS[frame % 2] for frame in (2, 1)] == [1, 2]
    assert bottom.STOP_NS > bottom.FIRST_FRAME_NS + 3 * bottom.FRAME_NS + measure.READ_AFTER_FRAME_NS
    assert math.isclose(bottom.FIRST_FRAME_NS % 6.25, 47.875 % 6.25)
