"""Log readers of the datasheet's plot generator."""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import datasheet  # noqa: E402
from pestac import measure  # noqa: E402
from pestac.measure import MeasurementError  # noqa: E402

LOG = """* stage 1 event 181.755 ns delay 1.0000 ns code 6 hit 1
* stage 2 event 2181.755 ns delay 2.0000 ns code 13 hit 1
* stage 1 event 4438.942 ns delay 3.0000 ns code 19 hit 1
fsr_stage1_ns = 19.8814
"""


def test_conversions_known():
    assert datasheet.conversions(LOG) == [(1, 1.0, 6), (2, 2.0, 13), (1, 3.0, 19)]


@pytest.mark.parametrize("text", ["", "fsr_stage1_ns = 19.8\n", "* stage 3 event 1 ns delay 1 ns code 6 hit 1\n",
                                  "* stage 1 event 1 ns delay 1 ns code six hit 1\n",
                                  "* stage 1 event 1 ns delay 1 ns code 6 hit 0\n"])
def test_conversions_bad(text):
    with pytest.raises(MeasurementError):
        datasheet.conversions(text)


def test_figures_known_and_missing():
    assert datasheet.figures(LOG, ["fsr_stage1_ns"]) == {"fsr_stage1_ns": 19.8814}
    with pytest.raises(MeasurementError):
        datasheet.figures(LOG, ["fsr_stage1_ns", "inl_stage1_lsb"])


def test_residues_of_a_line_and_a_bump():
    found = [(1, delay, 6.4 * delay) for delay in range(7)]
    delays, values = datasheet.residues(found, 1)
    assert numpy.allclose(values, 0, atol=1e-9)
    # one code a whole LSB high in the middle pulls the line by 1/7 there
    found[3] = (1, 3, 6.4 * 3 + 1)
    _, values = datasheet.residues(found, 1)
    assert values[3] == pytest.approx(1 - 1 / 7, abs=1e-9)
    assert values[0] == pytest.approx(-1 / 7, abs=1e-9)
    with pytest.raises(MeasurementError):
        datasheet.residues(found, 2)


AGREEMENT = """fit_lsb_stage1_ps = 156.16
* stage 1 delay 0.9956 ns channel 6 model 6
* stage 2 delay 15.0582 ns channel 97 model 96
agreement_lsb = 1
"""


def test_agreement_known():
    assert datasheet.agreement(AGREEMENT) == [(1, 0.9956, 6, 6), (2, 15.0582, 97, 96)]


@pytest.mark.parametrize("text", ["agreement_lsb = 1\n", "* stage 1 delay 0.99 ns channel 6\n",
                                  "* stage 1 delay 0.99 ns model 6 channel 6\n"])
def test_agreement_bad(text):
    with pytest.raises(MeasurementError):
        datasheet.agreement(text)


def density_log(codes_by_stage):
    lines = [f"conversion {1000.0 * index:.1f} {stage} {measure.binary_to_gray(code)} 1"
             for stage, codes in codes_by_stage.items() for index, code in enumerate(codes)]
    return "\n".join(lines) + f"\nevents {len(lines)}\n"


def test_density_known():
    # two hits of every code, and code 5 with four hits in place of code 6's two on stage 2
    fair = [code for code in range(128) for _ in range(2)]
    skewed = [5 if code == 6 else code for code in fair]
    table = datasheet.density([density_log({1: fair[:128]}), density_log({1: fair[128:], 2: skewed})])
    assert numpy.allclose(table[1], 0)
    assert table[2][5] == pytest.approx(1.0)
    assert table[2][6] == pytest.approx(-1.0)
    assert table[2][7] == pytest.approx(0.0)


@pytest.mark.parametrize("text", ["", "conversion 1.0 1 5 1\n", "conversion 1.0 1 five 1\nevents 1\n"])
def test_density_bad(text):
    with pytest.raises(MeasurementError):
        datasheet.density([text])


def test_density_needs_both_stages():
    with pytest.raises(MeasurementError):
        datasheet.density([density_log({1: list(range(128)) * 2})])
