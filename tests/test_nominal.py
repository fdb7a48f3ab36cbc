"""Nominal model parameters."""

import pytest

from pestac import fit, nominal


def test_lsb_is_the_specification_lsb():
    parameters = nominal.parameters()
    for stage in (1, 2):
        assert parameters.lsb_ns(stage) == pytest.approx(20.0 / 128, rel=1e-6)


def test_lsb_follows_request():
    assert nominal.parameters(lsb_ns=0.3).lsb_ns(1) == pytest.approx(0.3, rel=1e-6)


def test_file_has_every_key(tmp_path):
    path = tmp_path / "nominal.txt"
    nominal.main([str(path)])
    keys = [line.split()[0] for line in path.read_text().splitlines() if not line.startswith("#")]
    for key in ("pedestal", "slope", "delay", "droop", "offset", "decision_delay", "reference"):
        assert key in keys
    assert keys.count("reference") == fit.RAMP_EDGES * fit.TABLE_STEPS_PER_EDGE + 1
