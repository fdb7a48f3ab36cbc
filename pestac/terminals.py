"""Terminal voltages of every channel transistor over a whole-channel run, against the range of the 1.8 V devices.

The run is the whole channel on transistors, the logic in Icarus through d_cosim, with four photons: 19.5 ns on
stage 1, then on stage 2, then 0.5 ns on each, in 160-edge frames. Every node is saved. ngspice's expanded listing
names each MOSFET's drain, gate, source and body node. The figures are the largest |VGS|, |VGD|, |VDS|, |VDB| and
|VSB| that any transistor inside the channel holds for 0.5 ns, from the first FRAME on, and the instantaneous peaks
are printed beside them. A block bench's deck can write its own raw file and listing, which --block reads for the
transistors under --prefix, from the start of its run.
"""

import argparse
import dataclasses
import os
import re
from pathlib import Path

import numpy

from pestac import bottom, decks, measure
from pestac.measure import MeasurementError
from pestac.model import stimulus

SETUP_DECK = "benches/channel_setup.spice"
FRAME_NS = 1000.0
PHOTON_EDGE = 40
# Longest and shortest charges on each stage: the held levels at both ends of the range, and the preamplifier
# unbalanced both ways at the ramp's start and end.
PHOTONS = [(0, 19.5), (1, 19.5), (2, 0.5), (3, 0.5)]
STOP_NS = bottom.FIRST_FRAME_NS + len(PHOTONS) * FRAME_NS + measure.READ_AFTER_FRAME_NS + 5.0
# Transistors of the channel, as the listing names them after expanding the subcircuits
CHANNEL = "m.xchan."
PAIRS = {"vgs": ("g", "s"), "vgd": ("g", "d"), "vds": ("d", "s"), "vdb": ("d", "b"), "vsb": ("s", "b")}
# A voltage is judged by the level it holds for this long, so that the switching overshoots at the gate drivers'
# and the clock buffer's outputs, shorter than this, do not count. The peaks are printed beside.
HOLD_NS = 0.5
# Resolution of the held level's search
HOLD_TOLERANCE_V = 1e-4
# A MOSFET line of `listing expanded`: line number, name, drain, gate, source, body, model
DEVICE = re.compile(r"^\s*\d+\s*:\s*(m\S*)(.*)$", re.I)


@dataclasses.dataclass
class Worst:
    """The largest magnitude of one terminal pair's voltage: volts, device and time in ns (for a held level, the
    start of the stretch that holds it)."""
    pair: str
    volts: float
    device: str
    time_ns: float


def longest_above(time, values, level):
    """Length and start of the longest stretch in which the piecewise-linear waveform stays at or above level."""
    above = values >= level
    if not numpy.any(above):
        return 0.0, 0.0
    edges = numpy.diff(above.astype(numpy.int8))
    starts = numpy.nonzero(edges == 1)[0] + 1
    ends = numpy.nonzero(edges == -1)[0]
    if above[0]:
        starts = numpy.concatenate(([0], starts))
    if above[-1]:
        ends = numpy.concatenate((ends, [len(values) - 1]))

    def cross(first, second):
        return time[first] + (level - values[first]) * (time[second] - time[first]) / (values[second] - values[first])

    left = numpy.array([time[i] if i == 0 else cross(i - 1, i) for i in starts])
    right = numpy.array([time[j] if j == len(values) - 1 else cross(j, j + 1) for j in ends])
    best = int(numpy.argmax(right - left))
    return float(right[best] - left[best]), float(left[best])


def held(time, values, hold_s):
    """The largest level that the waveform stays at or above for hold_s, and where that stretch starts."""
    if time[-1] - time[0] < hold_s:
        raise MeasurementError(f"the run is shorter than the {hold_s * 1e9:g} ns hold")
    low, high = float(numpy.min(values)), float(numpy.max(values))
    while high - low > HOLD_TOLERANCE_V:
        middle = (low + high) / 2
        if longest_above(time, values, middle)[0] >= hold_s:
            low = middle
        else:
            high = middle
    return low, longest_above(time, values, low)[1]


def devices(text, prefix=CHANNEL):
    """{device: (drain, gate, source, body)} of the MOSFETs whose names start with prefix, from the text of
    ngspice's expanded listing. A device line with fewer than four nodes and a model fails, and so does a listing
    with no such device."""
    found = {}
    for line in text.split("\n"):
        match = DEVICE.match(line)
        if not match:
            continue
        name, fields = match[1].lower(), match[2].split()
        if not name.startswith(prefix):
            continue
        if len(fields) < 5 or "=" in "".join(fields[:5]):
            raise MeasurementError(f"the listing's line of {name} does not name four nodes and a model: {line.strip()[:120]}")
        if name in found:
            raise MeasurementError(f"the listing names {name} twice")
        found[name] = tuple(node.lower() for node in fields[:4])
    if not found:
        raise MeasurementError(f"the listing names no transistor under {prefix}")
    return found


def read_raw(path):
    """{vector name: values} of an ngspice binary raw file of real data. Names lose any v( ) around them and are
    lower case. A file whose data does not fill its points fails."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: no binary data")
    header = data[:marker].decode("ascii", "replace").split("\n")
    fields = {}
    for line in header:
        key, _, value = line.partition(":")
        fields.setdefault(key.strip().lower(), value.strip())
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: the header gives no count of variables and points") from None
    if "complex" in fields.get("flags", ""):
        raise MeasurementError(f"{path}: complex data")
    start = header.index("Variables:") + 1 if "Variables:" in header else None
    if start is None or len(header) < start + count:
        raise MeasurementError(f"{path}: the header lists fewer than {count} variables")
    names = []
    for line in header[start:start + count]:
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(len(names)):
            raise MeasurementError(f"{path}: unparsed variable line {line.strip()!r}")
        name = parts[1].lower()
        names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
    body = data[marker + len("Binary:\n"):]
    if len(body) != 8 * count * points or points < 2:
        raise MeasurementError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    values = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, column] for column, name in enumerate(names)}


def worst(wave, found, start_ns=0.0, hold_ns=None):
    """The largest |V| of each terminal pair over the devices in found and the time points of wave from start_ns
    on, as Worst. With hold_ns, the largest level held for that long."""
    time = wave.get("time")
    if time is None:
        raise MeasurementError("the run saved no time")
    start = start_ns * 1e-9
    kept = time > start
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"the run saved no points from {start_ns:g} ns on")
    full_time, time = time, numpy.concatenate(([start], time[kept]))

    def node(name):
        if name in ("0", "gnd"):
            return numpy.zeros_like(time)
        if name not in wave:
            raise MeasurementError(f"the run saved no node {name}")
        return numpy.concatenate(([numpy.interp(start, full_time, wave[name])], wave[name][kept]))

    result = {pair: Worst(pair, -1.0, "", 0.0) for pair in PAIRS}
    candidates = []
    for device, (drain, gate, source, body) in sorted(found.items()):
        terminals = {"d": node(drain), "g": node(gate), "s": node(source), "b": node(body)}
        for pair, (first, second) in PAIRS.items():
            magnitude = numpy.abs(terminals[first] - terminals[second])
            index = int(numpy.argmax(magnitude))
            candidates.append((float(magnitude[index]), pair, device, magnitude))
            if hold_ns is None and magnitude[index] > result[pair].volts:
                result[pair] = Worst(pair, float(magnitude[index]), device, float(time[index]) * 1e9)
    if hold_ns is None:
        return result
    # A held level is never above its peak, so the pairs are taken from the highest peak down.
    for peak, pair, device, magnitude in sorted(candidates, key=lambda one: (-one[0], one[2], one[1])):
        if peak <= result[pair].volts:
            continue
        level, since = held(time, magnitude, hold_ns * 1e-9)
        if level > result[pair].volts:
            result[pair] = Worst(pair, level, device, since * 1e9)
    return result


def deck(folder, leave_out):
    times = [stimulus.photon_ns(frame, PHOTON_EDGE, delay, FRAME_NS) for frame, delay in PHOTONS]
    setup = decks.link_logic(folder, "\n".join(decks.inline(decks.ROOT / SETUP_DECK, leave_out)))
    lines = ["* Pestac terminal voltages: whole channel, every node saved", *decks.header_lines(), setup,
             stimulus.pwl(times), f".param frame_period={FRAME_NS:g}n",
             ".control", "set num_threads=1", "option klu", f"tran 0.5n {STOP_NS:.3f}n",
             "listing expanded > listing.txt", "set filetype=binary", "write terminals.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def blocks(found, prefix):
    """{block: devices} of found, a block being the first instance name under prefix."""
    result = {}
    for device, nodes in found.items():
        if not device.startswith(prefix):
            raise MeasurementError(f"{device} is not under {prefix}")
        block = device[len(prefix):].split(".")[0]
        result.setdefault(block, {})[device] = nodes
    return result


def report(found, wave, prefix=CHANNEL, start_ns=0.0):
    """Print the worst held level and peak of each terminal pair and of each block, then the figures: the held
    levels as PAIR_max and terminal_max, the peaks as PAIR_peak and terminal_peak."""
    figures = worst(wave, found, start_ns, HOLD_NS)
    peaks = worst(wave, found, start_ns)
    for item in figures.values():
        peak = peaks[item.pair]
        print(f"* largest |{item.pair.upper()}| held {HOLD_NS:g} ns {item.volts:.3f} V on {item.device} from "
              f"{item.time_ns:.2f} ns, peak {peak.volts:.3f} V on {peak.device} at {peak.time_ns:.2f} ns")
    for block, devices_of_block in sorted(blocks(found, prefix).items()):
        top = max(worst(wave, devices_of_block, start_ns, HOLD_NS).values(), key=lambda item: item.volts)
        peak = max(worst(wave, devices_of_block, start_ns).values(), key=lambda item: item.volts)
        print(f"* block {block}: held |{top.pair.upper()}| {top.volts:.3f} V on {top.device} from {top.time_ns:.2f} ns, "
              f"peak |{peak.pair.upper()}| {peak.volts:.3f} V on {peak.device} at {peak.time_ns:.2f} ns")
    for item in figures.values():
        print(f"{item.pair}_max = {item.volts:.4f}")
    for item in peaks.values():
        print(f"{item.pair}_peak = {item.volts:.4f}")
    print(f"terminal_max = {max(item.volts for item in figures.values()):.4f}")
    print(f"terminal_peak = {max(item.volts for item in peaks.values()):.4f}")


def channel(folder):
    leave_out = decks.defined_cells(os.environ["SIGNOFF_NETLIST"])
    decks.run(folder, "terminals", deck(folder, leave_out), minutes=40)
    found = devices((folder / "listing.txt").read_text())
    wave = read_raw(folder / "terminals.raw")
    taken = measure.conversions(wave, float(os.environ["SIGNOFF_VDD"]))
    print(f"* {len(found)} channel transistors, {len(wave['time'])} time points")
    for one in taken:
        print(f"* stage {one.stage} delay {one.delay_ns:.3f} ns code {one.code} hit {int(one.hit)}")
    if len(taken) != len(PHOTONS) or not all(one.hit for one in taken):
        raise MeasurementError(f"the channel took {len(taken)} photons with HIT {[one.hit for one in taken]}, not {len(PHOTONS)}")
    frames = measure.crossings(wave["time"], measure.column(wave, "frame"), float(os.environ["SIGNOFF_VDD"]) / 2, "rise")
    if not len(frames):
        raise MeasurementError("FRAME never rose in the run")
    print(f"* judged from the first FRAME at {frames[0] * 1e9:.2f} ns")
    report(found, wave, start_ns=frames[0] * 1e9)
    (folder / "terminals.raw").unlink()


def block(folder, name, prefix):
    """A block bench's deck wrote NAME.raw and listing.txt in folder; prefix names the block's instance."""
    found = devices((folder / "listing.txt").read_text(), prefix)
    wave = read_raw(folder / f"{name}.raw")
    print(f"* {len(found)} transistors under {prefix}, {len(wave['time'])} time points")
    report(found, wave, prefix)
    (folder / f"{name}.raw").unlink()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--block", help="read NAME.raw and listing.txt that a block bench wrote in $SIGNOFF_DIR, "
                        "instead of running the channel")
    parser.add_argument("--prefix", default=CHANNEL, help="listing name of the transistors to judge")
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    if args.block:
        block(folder, args.block, args.prefix)
    else:
        channel(folder)
    return 0


if __name__ == "__main__":
    measure.command(main)
