"""Tests of the logic bench's reading of its Icarus log, and of its failures to run."""

from pathlib import Path

import pytest

from pestac import logic

CASES = Path(__file__).parent / "cases" / "logic"


def figures(name):
    return logic.figures((CASES / name).read_text())


def test_passing_run():
    assert figures("passing.log") == {"failures": 0, "reset_unknowns": 0, "checks": 373}


def test_failures_are_counted():
    # The control before its early-FRAME mend: nine checks of that case fail.
    assert figures("early_frame_unmended.log") == {"failures": 9, "reset_unknowns": 0, "checks": 373}


def test_unknown_outputs_are_counted():
    # Banks without a reset value: fourteen code bits unknown, and three checks of the reset case fail.
    assert figures("banks_not_reset.log") == {"failures": 3, "reset_unknowns": 14, "checks": 373}


@pytest.mark.parametrize("name", [
    "empty.log",
    "garbled.log",
    "unfinished.log",
    "missing_case.log",
    "count_mismatch.log",
    "unknown_mismatch.log",
    "no_checks.log",
    "stray_line.log",
    "unknown_case.log",
])
def test_unreadable_log_fails(name):
    with pytest.raises(logic.LogicError):
        figures(name)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(logic.LogicError):
        logic.run(tmp_path / "run")


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run(tmp_path / "run", root=tmp_path)


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) != 0


def test_bad_model_parameters_fail(tmp_path, monkeypatch):
    class Broken:
        def text(self, name):
            return "garbage 1\n"

    monkeypatch.setattr(logic.nominal, "parameters", Broken)
    with pytest.raises(logic.LogicError, match="vvp exited"):
        logic.run(tmp_path / "run")
