"""Tests of the gate-level run's measurements on hand-made cases with known answers."""

from pathlib import Path

import pytest

from pestac import gate_level
from pestac.gate_level import GateLevelError, Photon

CASES = Path(__file__).parent / "cases" / "gate_level"

# The photons of three_photons.log: two that end 1.75 ns later at a falling STOP, one 0.2 ns before one
PHOTONS = [Photon(0, 281000.0, 1750.0, False), Photon(1, 2281000.0, 1750.0, False),
           Photon(2, 4282550.0, 200.0, True)]


def run_case():
    return (CASES / "three_photons.log").read_text()


def aperture_case():
    return (CASES / "aperture.log").read_text()


# Photon plan

def test_plan_places_each_delay_before_a_falling_stop():
    photons = gate_level.plan()
    assert len(photons) == 2 * (len(gate_level.RANGE_PS) + len(gate_level.NEAR_STOP_PS))
    assert [photon.frame for photon in photons] == list(range(len(photons)))
    for photon in photons:
        fall = photon.time_ps + photon.delay_ps
        assert (fall - gate_level.STOP_FIRST_FALL_PS) % gate_level.STOP_PERIOD_PS == pytest.approx(0.0)
        assert gate_level.frame_of(photon.time_ps) == photon.frame
    delays = [photon.delay_ps for photon in photons]
    assert delays.count(200.0) == 2 and delays.count(19800.0) == 2


def test_allowed_codes():
    assert gate_level.allowed_codes(50.0) == {0}
    assert gate_level.allowed_codes(200.0) == {1}
    assert gate_level.allowed_codes(400.0) == {2}
    assert gate_level.allowed_codes(300.0) == {1, 2}
    assert gate_level.allowed_codes(19800.0) == {126}
    assert gate_level.allowed_codes(19900.0) == {127}
    assert gate_level.allowed_codes(1015.625) == {6}


# CHARGE width and codes

def test_known_run():
    widths, readings = gate_level.measure(PHOTONS, run_case())
    assert widths == {(1, 1750.0): [pytest.approx(12.0)], (2, 1750.0): [pytest.approx(-7.0)]}
    assert [(stage, code, hit) for _, stage, code, hit in readings] == [(1, 11, 1), (2, 11, 1), (1, 1, 1)]
    assert gate_level.code_errors(readings) == []


def test_widths_in_either_order():
    swapped = run_case().replace("charge1 fall 283562.0", "charge1 fall 283543.0") \
                        .replace("charge2 fall 2283543.0", "charge2 fall 2283562.0")
    widths, _ = gate_level.measure(PHOTONS, swapped)
    assert widths == {(1, 1750.0): [pytest.approx(-7.0)], (2, 1750.0): [pytest.approx(12.0)]}
    assert gate_level.worst(value for group in widths.values() for value in group) == pytest.approx(12.0)


def test_worst_keeps_the_sign_in_either_order():
    assert gate_level.worst([12.0, -7.0]) == 12.0
    assert gate_level.worst([-7.0, 12.0]) == 12.0
    assert gate_level.worst([-12.0, 7.0]) == -12.0
    assert gate_level.worst([7.0, -12.0]) == -12.0
    with pytest.raises(GateLevelError):
        gate_level.worst([])


@pytest.mark.parametrize("gray, binary", [(3, 2), (64, 127)])
def test_a_wrong_or_wrapped_code_is_an_error(gray, binary):
    text = run_case().replace("bank 6945800.0 1 1 14 1", f"bank 6945800.0 {gray} 1 14 1")
    _, readings = gate_level.measure(PHOTONS, text)
    assert readings[2][2] == binary
    errors = gate_level.code_errors(readings)
    assert len(errors) == 1 and "0.200 ns" in errors[0]


def test_a_missing_hit_is_an_error():
    text = run_case().replace("bank 6945800.0 1 1 14 1", "bank 6945800.0 1 0 14 1")
    _, readings = gate_level.measure(PHOTONS, text)
    assert len(gate_level.code_errors(readings)) == 1


@pytest.mark.parametrize("damage", [
    ("events 3\n", ""),
    ("events 3", "events 4"),
    ("bank 4945800.0 14 1 14 1\n", ""),
    ("bank 4945800.0 14 1 14 1", "bank 4945800.0 14 1 x 1"),
    ("edge charge2 fall 2283543.0", "edge charge2 rise 2283543.0"),
    ("edge charge1 rise 281800.0\n", ""),
    ("edge event rise 2281000.0\n", ""),
    ("edge stop fall 282750.0", "edge stop fell 282750.0"),
    ("edge charge1 rise 281800.0", "edge charge2 rise 281800.0"),
])
def test_damaged_run_fails(damage):
    old, new = damage
    text = run_case()
    assert old in text
    with pytest.raises(GateLevelError):
        gate_level.measure(PHOTONS, text.replace(old, new))


def test_empty_run_fails():
    with pytest.raises(GateLevelError):
        gate_level.measure(PHOTONS, "")


# Aperture

def test_known_aperture():
    # finish[0]: setup edge (30.90 - 30.05) - (11.02 - 10.02) = -0.15 ns, hold edge (11.10 - 10.05) - 1.00 = 0.05 ns
    # finish[1]: its clock 80 ps later, edges -0.07 and 0.13 ns
    centres = gate_level.parse_aperture(aperture_case())
    assert centres == {"finish[0]$_DFF_PP0_": pytest.approx(-50.0), "finish[1]$_DFF_PP0_": pytest.approx(30.0)}
    assert gate_level.worst(centres.values()) == pytest.approx(-50.0)


@pytest.mark.parametrize("damage", [
    ("   0.1000   11.1000   library hold time\n", ""),
    ("  10.0000   10.0000   clock replica (rise edge)", "  30.0000   30.0000   clock replica (rise edge)"),
    ("aperture finish[1]$_DFF_PP0_ min", "aperture finish[1]$_DFF_PP0_ max"),
    ("   0.0500   10.0500 v stop (in)\n", ""),
    ("            11.1000   data required time\n-----", "            11.2000   data required time\n-----"),
])
def test_damaged_aperture_fails(damage):
    old, new = damage
    text = aperture_case()
    assert old in text
    with pytest.raises(GateLevelError):
        gate_level.parse_aperture(text.replace(old, new, 1))


def test_no_aperture_fails():
    with pytest.raises(GateLevelError):
        gate_level.parse_aperture("")


# Names for Icarus

def test_netlist_names():
    netlist = ("module pestac_ctrl (event,\n    stop);\n input event;\n"
               " sky130_fd_sc_hd__buf_2 \\event_delay.chain[0].buffer/cell  (.A(event),\n"
               "    .X(\\event_delay.tap[1] ));\n"
               " sky130_fd_sc_hd__dfrtp_1 \\finish[0]$_DFF_PP0_  (.D(\\photon[0] ),\n    .CLK(replica));\n"
               " sky130_fd_sc_hd__dfrtp_1 \\finish[1]$_DFF_PP0_  (.D(\\photon[1] ),\n    .CLK(replica));\nendmodule\n")
    text = gate_level.icarus_netlist(netlist)
    assert text.startswith("`timescale 1ns/1ps\n")
    assert "input \\event ;" in text and "(.A(\\event )" in text
    assert "x_event_delay_chain_0__buffer_cell  (" in text and "x_event_delay_tap_1_ )" in text
    with pytest.raises(GateLevelError):
        gate_level.icarus_netlist("module pestac_ctrl (stop);\nendmodule\n")


def test_sdf_names():
    sdf = ("(DELAYFILE\n (VOLTAGE 1.600::1.600)\n (CELL\n  (CELLTYPE \"pestac_ctrl\")\n  (INSTANCE)\n  (DELAY\n   (ABSOLUTE\n"
           "    (INTERCONNECT event event_delay\\.chain\\[0\\]\\.buffer\\/cell/A (0.01:0.01:0.01))\n"
           "    (INTERCONNECT gray[6] hold76/A (0.02:0.02:0.02))\n"
           "    (INTERCONNECT photon\\[0\\]\\$_DFF_PP0_/Q finish\\[0\\]\\$_DFF_PP0_/D (0.03:0.03:0.03) (0.04:0.04:0.04))\n"
           "    (INTERCONNECT stage\\[0\\]\\.gate\\/drive/Y charge1 (0.05:0.05:0.05))\n   )\n  )\n )\n"
           " (CELL\n  (CELLTYPE \"sky130_fd_sc_hd__dfrtp_1\")\n  (INSTANCE finish\\[0\\]\\$_DFF_PP0_)\n"
           "  (DELAY\n   (ABSOLUTE\n    (IOPATH CLK Q (0.6:0.6:0.6) (0.7:0.7:0.7))\n   )\n  )\n"
           "  (TIMINGCHECK\n    (SETUP (posedge D) (posedge CLK) (0.1:0.1:0.1))\n  )\n )\n)\n")
    text = gate_level.icarus_sdf(sdf)
    # Wires from input ports carry the stand-in source's delay and are dropped.
    assert "(INTERCONNECT event " not in text and "(INTERCONNECT gray[6] " not in text
    assert "(INTERCONNECT x_photon_0___DFF_PP0_/Q x_finish_0___DFF_PP0_/D (0.03:0.03:0.03) (0.04:0.04:0.04))" in text
    assert "(INTERCONNECT x_stage_0__gate_drive/Y charge1 (0.05:0.05:0.05))" in text
    assert "(INSTANCE x_finish_0___DFF_PP0_)" in text
    assert "TIMINGCHECK" not in text and "VOLTAGE" not in text and "(IOPATH CLK Q" in text
    assert text.count("(") == text.count(")")


# Sampling instant of the stop flip-flops

STOP_SDF = (
    " (CELL\n  (CELLTYPE \"pestac_ctrl\")\n  (INSTANCE)\n  (DELAY\n   (ABSOLUTE\n"
    "    (INTERCONNECT photon\\[0\\]\\$_DFF_PP0_/Q finish\\[0\\]\\$_DFF_PP0_/D (0.0002:0.0002:0.0002) (0.0002:0.0002:0.0002))\n"
    "    (INTERCONNECT photon\\[1\\]\\$_DFF_PP0_/Q finish\\[1\\]\\$_DFF_PP0_/D (0.0001:0.0001:0.0001) (0.0001:0.0001:0.0001))\n"
    "    (INTERCONNECT replica\\$_DFF_PP0_/Q finish\\[0\\]\\$_DFF_PP0_/CLK (0.0000:0.0000:0.0000) (0.0000:0.0000:0.0000))\n"
    "   )\n  )\n )\n"
    " (CELL\n  (CELLTYPE \"sky130_fd_sc_hd__dfrtp_1\")\n  (INSTANCE finish\\[0\\]\\$_DFF_PP0_)\n  (TIMINGCHECK\n"
    "    (HOLD (posedge D) (posedge CLK) (-0.0900:-0.0800:-0.0700))\n"
    "    (HOLD (negedge D) (posedge CLK) (-0.1026:-0.1026:-0.1026))\n"
    "    (SETUP (posedge D) (posedge CLK) (0.1400:0.1400:0.1400))\n"
    "    (SETUP (negedge D) (posedge CLK) (0.2831:0.2831:0.2831))\n  )\n )\n"
    " (CELL\n  (CELLTYPE \"sky130_fd_sc_hd__dfrtp_1\")\n  (INSTANCE finish\\[1\\]\\$_DFF_PP0_)\n  (TIMINGCHECK\n"
    "    (SETUP (posedge D) (posedge CLK) (0.0400:0.0400:0.0400))\n"
    "    (HOLD (posedge D) (posedge CLK) (0.0200:0.0200:0.0200))\n  )\n )\n")


def test_known_sampling_shifts():
    # finish[0]: (0.14 - -0.08) / 2 = 0.11 ns, finish[1]: (0.04 - 0.02) / 2 = 0.01 ns
    shifts = gate_level.sampling_shifts(STOP_SDF)
    assert shifts == {"finish\\[0\\]\\$_DFF_PP0_": pytest.approx(0.11), "finish\\[1\\]\\$_DFF_PP0_": pytest.approx(0.01)}
    cells = gate_level.sampling_cells(shifts)
    assert "(INSTANCE x_sampling_0)\n  (DELAY\n   (ABSOLUTE\n    (IOPATH A X (0.1100:0.1100:0.1100) (0.1100:0.1100:0.1100))" in cells
    assert "(INSTANCE x_sampling_1)\n  (DELAY\n   (ABSOLUTE\n    (IOPATH A X (0.0100:0.0100:0.0100) (0.0100:0.0100:0.0100))" in cells


@pytest.mark.parametrize("damage", [
    ("    (SETUP (posedge D) (posedge CLK) (0.0400:0.0400:0.0400))\n", ""),
    ("(INSTANCE finish\\[1\\]\\$_DFF_PP0_)", "(INSTANCE other)"),
])
def test_missing_stop_checks_fail(damage):
    with pytest.raises(GateLevelError):
        gate_level.sampling_shifts(STOP_SDF.replace(*damage))


def test_stop_flops_sample_through_a_buffer():
    netlist = ("module pestac_ctrl (event);\n input event;\n"
               " sky130_fd_sc_hd__dfrtp_1 \\finish[0]$_DFF_PP0_  (.D(\\photon[0] ),\n    .CLK(replica));\n"
               " sky130_fd_sc_hd__dfrtp_1 \\finish[1]$_DFF_PP0_  (.D(\\photon[1] ),\n    .CLK(replica));\nendmodule\n")
    text = gate_level.icarus_netlist(netlist)
    assert "x_finish_0___DFF_PP0_  (.D(x_sampling_data_0)," in text
    assert "sky130_fd_sc_hd__buf_1 x_sampling_1 (.A(x_photon_1_), .X(x_sampling_data_1));" in text
    assert text.index("wire x_sampling_data_0;") < text.index("(.D(x_sampling_data_0)")
    with pytest.raises(GateLevelError):
        gate_level.icarus_netlist(netlist.replace("\\finish[1]", "\\other[1]"))
