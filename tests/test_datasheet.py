"""Log readers of the datasheet's plot generator."""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import datasheet  # noqa: E402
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


def dnl_text(skip=None, extra=""):
    lines = [f"dnl {stage} {code} {0.01 * code * (1 if stage == 1 else -1):.4f}"
             for stage in (1, 2) for code in range(128) if (stage, code) != skip]
    return "\n".join(lines) + "\n" + extra


def test_dnl_table_known():
    table = datasheet.dnl_table(dnl_text())
    assert table[1][100] == pytest.approx(1.0)
    assert table[2][100] == pytest.approx(-1.0)


@pytest.mark.parametrize("text", [dnl_text(skip=(2, 127)), dnl_text(extra="dnl 1 x 0.1\n"), dnl_text(extra="dnl 3 1 0.1\n"),
                                  dnl_text(extra="dnl 1 128 0.1\n"), ""])
def test_dnl_table_bad(text):
    with pytest.raises(MeasurementError):
        datasheet.dnl_table(text)
