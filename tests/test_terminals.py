"""Tests of the terminal-voltage figures on small raw files and listings with known answers."""

import numpy
import pytest

from pestac import terminals
from pestac.measure import MeasurementError


def write_raw(path, columns, points=None, names=None):
    """An ngspice binary raw file of real data, the time first. points overrides the header's count."""
    names = names or list(columns)
    count = len(names)
    rows = numpy.column_stack([columns[name] for name in columns])
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {count}", f"No. Points: {points if points is not None else rows.shape[0]}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        header.append(f"\t{index}\t{name}\t{kind}")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + rows.astype("<f8").tobytes())
    return path


def listing(*lines):
    return "\n".join(["* listing", *(f"  {100 + index} : {line}" for index, line in enumerate(lines)), ""])


NMOS = "m.xchan.xa.msky130_fd_pr__nfet_01v8 xchan.d xchan.g xchan.s 0 xchan.xa:nshort_model l= 1.5e-01 w= 4.2e-01"
PMOS = "m.xchan.xb.msky130_fd_pr__pfet_01v8 xchan.out xchan.in vdda vdda xchan.xb:pshort_model l= 1.5e-01 w= 8.4e-01"
OUTSIDE = "m.xspad.xc.msky130_fd_pr__nfet_01v8 big 0 0 0 xspad.xc:nshort_model l= 1.5e-01 w= 4.2e-01"
TIME = numpy.array([0.0, 1e-9, 2e-9, 3e-9])


def wave(tmp_path, **extra):
    columns = {"time": TIME,
               # |VGS| 2.1 at 1 ns, |VGD| 1.2, |VDS| 0.9, |VDB| 1.0, |VSB| 0.1, all at one point
               "v(xchan.d)": numpy.array([0.0, 1.0, 0.2, 0.0]),
               "v(xchan.g)": numpy.array([0.0, 2.2, 0.4, 0.0]),
               "v(xchan.s)": numpy.array([0.0, 0.1, 0.1, 0.0]),
               # PMOS: gate 0.2 V below ground with the source at 1.8 V, |VGS| 2.0 at 2 ns
               "v(vdda)": numpy.array([1.8, 1.8, 1.8, 1.8]),
               "v(xchan.in)": numpy.array([1.8, 1.8, -0.2, 1.8]),
               "v(xchan.out)": numpy.array([0.0, 0.0, 1.8, 0.0]),
               "v(big)": numpy.array([0.0, 9.0, 9.0, 0.0])}
    columns.update(extra)
    return terminals.read_raw(write_raw(tmp_path / "run.raw", columns))


def test_known_terminal_voltages(tmp_path):
    found = terminals.worst(wave(tmp_path), terminals.devices(listing(NMOS)))
    assert found["vgs"].volts == pytest.approx(2.1)
    assert found["vgd"].volts == pytest.approx(1.2)
    assert found["vds"].volts == pytest.approx(0.9)
    assert found["vdb"].volts == pytest.approx(1.0)
    assert found["vsb"].volts == pytest.approx(0.1)
    assert found["vgs"].time_ns == pytest.approx(1.0)


def test_worst_device_either_order(tmp_path):
    forward = terminals.worst(wave(tmp_path), terminals.devices(listing(NMOS, PMOS)))
    backward = terminals.worst(wave(tmp_path), terminals.devices(listing(PMOS, NMOS)))
    assert forward == backward
    assert forward["vgs"].volts == pytest.approx(2.1) and forward["vgs"].device.startswith("m.xchan.xa.")
    # the PMOS gate below ground and its drain at 1.8 V: |VGD| 2.0 beats the NMOS's 1.2
    assert forward["vgd"].volts == pytest.approx(2.0) and forward["vgd"].device.startswith("m.xchan.xb.")
    assert forward["vdb"].volts == pytest.approx(1.8) and forward["vdb"].device.startswith("m.xchan.xb.")


def test_devices_outside_the_channel_are_left_out(tmp_path):
    found = terminals.devices(listing(NMOS, OUTSIDE))
    assert list(found) == [NMOS.split()[0]]
    assert terminals.worst(wave(tmp_path), found)["vgs"].volts == pytest.approx(2.1)


def test_missing_node_fails(tmp_path):
    columns = {"time": TIME, "v(xchan.d)": TIME, "v(xchan.g)": TIME}
    run = terminals.read_raw(write_raw(tmp_path / "run.raw", columns))
    with pytest.raises(MeasurementError, match="xchan.s"):
        terminals.worst(run, terminals.devices(listing(NMOS)))


def test_short_raw_data_fails(tmp_path):
    columns = {"time": TIME, "v(xchan.d)": TIME}
    with pytest.raises(MeasurementError, match="bytes of data"):
        terminals.read_raw(write_raw(tmp_path / "run.raw", columns, points=5))


def test_garbled_raw_header_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(b"Title: test\nNo. Points: 4\nVariables:\nBinary:\n" + bytes(64))
    with pytest.raises(MeasurementError, match="count"):
        terminals.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        terminals.read_raw(tmp_path / "none.raw")


def test_device_line_without_four_nodes_fails():
    with pytest.raises(MeasurementError, match="four nodes"):
        terminals.devices(listing("m.xchan.xa.msky130_fd_pr__nfet_01v8 xchan.d xchan.g l= 1.5e-01 w= 4.2e-01"))


def test_listing_without_channel_devices_fails():
    with pytest.raises(MeasurementError, match="no transistor"):
        terminals.devices(listing(OUTSIDE))


def test_block_bench_figures(tmp_path, capsys):
    wave(tmp_path)
    (tmp_path / "listing.txt").write_text(listing(NMOS, PMOS))
    terminals.block(tmp_path, "run", "m.xchan.")
    printed = capsys.readouterr().out
    # held over 0.5 ns on the 1 ns samples: |VGS| rises 2.1 V/ns to its peak and falls 1.8 V/ns, so the level
    # held 0.5 ns is 2.1 - 2.1 * 0.5 * 1.8 / 3.9; the PMOS's |VGD| samples read 1.8, 2.0 and 1.8 V from 1 to 3 ns,
    # so it holds 2.0 - 0.2 * 0.25 = 1.95 V
    assert "terminal_max = 1.9500" in printed and "vgs_max = 1.6154" in printed
    assert "terminal_peak = 2.1000" in printed and "vgd_peak = 2.0000" in printed
    assert not (tmp_path / "run.raw").exists()


def test_block_bench_without_listing_fails(tmp_path):
    wave(tmp_path)
    with pytest.raises(OSError):
        terminals.block(tmp_path, "run", "m.xchan.")


def test_largest_of_each_block(tmp_path, capsys):
    terminals.report(terminals.devices(listing(PMOS, NMOS)), wave(tmp_path))
    printed = capsys.readouterr().out
    assert "* block xa: held |VGS| 1.615 V" in printed and "peak |VGS| 2.100 V" in printed
    assert "* block xb: held |VGD| 1.950 V" in printed and "peak |VGS| 2.000 V" in printed


def test_block_outside_the_prefix_fails():
    with pytest.raises(MeasurementError, match="not under"):
        terminals.blocks({"m.xspad.xc.m": ("a", "b", "c", "d")}, "m.xchan.")


# Held levels

def plateau(*segments, step=0.01e-9):
    """A waveform of flat segments (volts, ns) joined by 10 ps edges, sampled every 10 ps."""
    points, now = [], 0.0
    for volts, length in segments:
        points += [(now + 10e-12, volts), (now + length * 1e-9, volts)]
        now += length * 1e-9
    times, volts = zip(*points)
    time = numpy.arange(0.0, now, step)
    return time, numpy.interp(time, times, volts)


def test_held_level_ignores_a_short_spike():
    # a 0.2 ns spike to 2.05 V on a 1 ns plateau of 1.80 V
    time, volts = plateau((0.0, 1.0), (1.80, 0.4), (2.05, 0.2), (1.80, 0.4), (0.0, 1.0))
    level, since = terminals.held(time, volts, 0.5e-9)
    assert level == pytest.approx(1.80, abs=2e-4)
    assert 1.0 <= since * 1e9 <= 1.6


@pytest.mark.parametrize("first, second", [((1.90, 0.6), (1.70, 2.0)), ((1.70, 2.0), (1.90, 0.6))])
def test_held_level_of_the_longer_stretch_either_order(first, second):
    time, volts = plateau((0.0, 1.0), first, (0.0, 1.0), second, (0.0, 1.0))
    assert terminals.held(time, volts, 0.5e-9)[0] == pytest.approx(1.90, abs=2e-4)
    # 0.6 ns is too short to hold for 1 ns, so the 2 ns stretch gives the level
    assert terminals.held(time, volts, 1.0e-9)[0] == pytest.approx(1.70, abs=2e-4)


def test_held_level_from_the_start_time(tmp_path):
    found = terminals.devices(listing(NMOS))
    # from 1.5 ns on, |VGS| falls from 1.2 V to 0.3 V at 2 ns and to 0 at 3 ns, so it holds 0.3 V for 0.5 ns
    late = terminals.worst(wave(tmp_path), found, start_ns=1.5, hold_ns=0.5)
    assert late["vgs"].volts == pytest.approx(0.3, abs=2e-4)
    assert terminals.worst(wave(tmp_path), found, start_ns=1.5)["vgs"].volts == pytest.approx(1.2)


def test_run_shorter_than_the_hold_fails(tmp_path):
    found = terminals.devices(listing(NMOS))
    with pytest.raises(MeasurementError, match="shorter than"):
        terminals.worst(wave(tmp_path), found, start_ns=2.8, hold_ns=0.5)
    with pytest.raises(MeasurementError, match="no points"):
        terminals.worst(wave(tmp_path), found, start_ns=3.5)
