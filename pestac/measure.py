"""Figures of Pestac's channel benches, taken from the waveforms that a deck writes."""

import argparse
import dataclasses
import math
import os
import sys

import numpy

LSB_NS = 20.0 / 128
CODES = 128
BITS = 7

# Both banks are read this long after the start of the conversion frame: 40 ns past edge 137, and ahead of the
# next FRAME in frames down to 150 edges (937.5 ns).
READ_AFTER_FRAME_NS = 900.0
# A stage takes its photon when its CHARGE rises this soon after EVENT.
CHARGE_WINDOW_NS = 5.0


class MeasurementError(ValueError):
    pass


def command(main):
    """Run a bench command's main(): an error that a measurement, a missing key or a file raises ends it with the
    message on stderr and exit status 1."""
    try:
        sys.exit(main())
    except (MeasurementError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


@dataclasses.dataclass
class Conversion:
    stage: int
    event_ns: float
    delay_ns: float
    code: int
    hit: bool


def gray_to_binary(gray):
    if not isinstance(gray, (int, numpy.integer)) or not 0 <= gray < CODES:
        raise MeasurementError(f"{gray!r} is no {BITS}-bit Gray code")
    binary = gray
    shift = gray >> 1
    while shift:
        binary ^= shift
        shift >>= 1
    return int(binary)


def binary_to_gray(value):
    return value ^ (value >> 1)


def logic_level(volts, vdd):
    """0 or 1 for a settled logic node, else an error: a bit caught mid-swing is no reading."""
    if not math.isfinite(volts):
        raise MeasurementError(f"logic node reads {volts}")
    if volts < 0.2 * vdd:
        return 0
    if volts > 0.8 * vdd:
        return 1
    raise MeasurementError(f"logic node at {volts:.3f} V is between levels (vdd {vdd} V)")


def code_from_levels(volts, vdd):
    """Binary code of a bank from its Gray bit voltages, bit 0 first."""
    if len(volts) != BITS:
        raise MeasurementError(f"a bank has {BITS} bits, not {len(volts)}")
    gray = sum(logic_level(v, vdd) << bit for bit, v in enumerate(volts))
    return gray_to_binary(gray)


def crossings(time, volts, level, edge):
    """Times at which volts crosses level going up ("rise") or down ("fall"), linearly interpolated."""
    time = numpy.asarray(time, dtype=float)
    volts = numpy.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise MeasurementError("a waveform needs matching time and value columns of two points or more")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(volts))):
        raise MeasurementError("a waveform holds a value that is not a number")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasurementError("time runs backwards in a waveform")
    above = volts >= level
    if edge == "rise":
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasurementError(f"an edge is rise or fall, not {edge!r}")
    t0, t1, v0, v1 = time[index], time[index + 1], volts[index], volts[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, volts, when):
    time = numpy.asarray(time, dtype=float)
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"{when * 1e9:.1f} ns is outside the run ({time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns)")
    return float(numpy.interp(when, time, volts))


def fit_line(delays_ns, codes):
    """Least-squares line code = slope * delay + offset, slope in codes per ns."""
    delays_ns = numpy.asarray(delays_ns, dtype=float)
    codes = numpy.asarray(codes, dtype=float)
    if delays_ns.shape != codes.shape or len(delays_ns) < 3:
        raise MeasurementError("a line needs three or more delays, each with its code")
    if numpy.ptp(delays_ns) <= 0:
        raise MeasurementError("a line needs delays that differ")
    slope, offset = numpy.polyfit(delays_ns, codes, 1)
    return float(slope), float(offset)


def fsr_ns(delays_ns, codes):
    """Delay that spans all 128 codes on the best-fit line."""
    slope, _ = fit_line(delays_ns, codes)
    if slope <= 0:
        raise MeasurementError(f"codes fall with delay (slope {slope:.3f} per ns)")
    return CODES / slope


def inl_lsb(delays_ns, codes):
    """Largest distance of a code from the best-fit line, in LSB of that line."""
    slope, offset = fit_line(delays_ns, codes)
    residues = numpy.asarray(codes, dtype=float) - (slope * numpy.asarray(delays_ns, dtype=float) + offset)
    return float(numpy.max(numpy.abs(residues)))


def code_error_lsb(delays_ns, codes):
    """Largest |code - delay/LSB| over the conversions."""
    delays_ns = numpy.asarray(delays_ns, dtype=float)
    codes = numpy.asarray(codes, dtype=float)
    if delays_ns.shape != codes.shape or len(codes) == 0:
        raise MeasurementError("code error needs one code for each delay")
    return float(numpy.max(numpy.abs(codes - delays_ns / LSB_NS)))


def spread(values):
    """Sample standard deviation, as the mismatch rows state the spread."""
    values = numpy.asarray(values, dtype=float)
    if len(values) < 2 or not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("spread needs two or more finite values")
    return float(numpy.std(values, ddof=1))


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = numpy.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not names or rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise MeasurementError(f"{path}: {len(names)} names over {rows.shape[1] if rows.size else 0} columns of {rows.shape[0]} rows")
    return {name.lower(): rows[:, column] for column, name in enumerate(names)}


def column(wave, node):
    for name in (node, f"v({node})"):
        if name in wave:
            return wave[name]
    raise MeasurementError(f"the waveform file has no column {node}")


def conversions(wave, vdd, observers=None):
    """Every photon that a stage took, with its delay and the code that its bank later held.

    A photon's delay runs from EVENT's rising 50 % crossing to STOP's next falling one. The stage is the one
    whose CHARGE rises just after it, and its bank is read in the next frame, after the conversion.

    A photon just before a falling STOP gives a CHARGE pulse too short to reach half swing. With observers, the
    stages that observe the even and the odd frames counted from the first FRAME, every photon counts, its stage
    is the one that observes its frame, and a CHARGE of the other stage after it fails.
    """
    time = column(wave, "time")
    level = vdd / 2
    events = crossings(time, column(wave, "event"), level, "rise")
    stops = crossings(time, column(wave, "stop"), level, "fall")
    frames = crossings(time, column(wave, "frame"), level, "rise")
    charges = {stage: crossings(time, column(wave, f"charge{stage}"), level, "rise") for stage in (1, 2)}
    found = []
    for event in events:
        takers = [stage for stage, rises in charges.items() if numpy.any((rises > event) & (rises < event + CHARGE_WINDOW_NS * 1e-9))]
        if observers is not None:
            frame = numpy.count_nonzero(frames < event) - 1
            if frame < 0:
                raise MeasurementError(f"the EVENT at {event * 1e9:.3f} ns comes before the first FRAME")
            observer = observers[frame % 2]
            if any(stage != observer for stage in takers):
                raise MeasurementError(f"stage {3 - observer} charged after the EVENT at {event * 1e9:.3f} ns in a "
                                       f"frame that stage {observer} observes")
            takers = [observer]
        if not takers:
            continue
        if len(takers) > 1:
            raise MeasurementError(f"both stages charged after the EVENT at {event * 1e9:.3f} ns")
        stage = takers[0]
        after = stops[stops > event]
        if not len(after):
            raise MeasurementError(f"no falling STOP follows the EVENT at {event * 1e9:.3f} ns")
        next_frames = frames[frames > event]
        if not len(next_frames):
            raise MeasurementError(f"no frame follows the EVENT at {event * 1e9:.3f} ns, so it is never converted")
        read = next_frames[0] + READ_AFTER_FRAME_NS * 1e-9
        if len(next_frames) > 1 and next_frames[1] <= read:
            raise MeasurementError(f"the frame at {next_frames[0] * 1e9:.3f} ns ends before its banks can be read "
                                   f"at {read * 1e9:.3f} ns")
        bits = [value_at(time, column(wave, f"code{stage}_{bit}"), read) for bit in range(BITS)]
        code = code_from_levels(bits, vdd)
        hit = bool(logic_level(value_at(time, column(wave, f"hit{stage}"), read), vdd))
        found.append(Conversion(stage, event * 1e9, (after[0] - event) * 1e9, code, hit))
    return found


def nearest(found, stage, delay_ns, tolerance_ns=1.0):
    matches = [one for one in found if one.stage == stage and abs(one.delay_ns - delay_ns) <= tolerance_ns]
    if len(matches) != 1:
        raise MeasurementError(f"stage {stage} has {len(matches)} conversions within {tolerance_ns} ns of {delay_ns} ns")
    return matches[0]


def channel_figures(found):
    """The channel bench's figures: codes at 2 ns and 18 ns of each stage and the largest code error."""
    figures, picked = {}, []
    for stage in (1, 2):
        for delay in (2, 18):
            one = nearest(found, stage, delay)
            if not one.hit:
                raise MeasurementError(f"stage {stage} took the photon at {one.event_ns:.3f} ns but its HIT is low")
            figures[f"code_{delay}ns_stage{stage}"] = one.code
            figures[f"delay_{delay}ns_stage{stage}"] = one.delay_ns
            picked.append(one)
    figures["code_error_lsb"] = code_error_lsb([one.delay_ns for one in picked], [one.code for one in picked])
    return figures


LINEARITY_DELAYS_NS = [(6.5 + 18 * k) * LSB_NS for k in range(7)]


def linearity_figures(found):
    """FSR and INL of each stage from its seven conversions."""
    figures = {}
    for stage in (1, 2):
        # The SPAD model's own delay moves the pin delays by up to 0.3 ns over the corners, so each is picked
        # within 0.5 ns of its nominal value (they lie 2.8 ns apart), and the fit uses the measured delays.
        picked = [nearest(found, stage, delay, tolerance_ns=0.5) for delay in LINEARITY_DELAYS_NS]
        delays, codes = [one.delay_ns for one in picked], [one.code for one in picked]
        figures[f"fsr_stage{stage}_ns"] = fsr_ns(delays, codes)
        figures[f"inl_stage{stage}_lsb"] = inl_lsb(delays, codes)
        for delay, code in zip(delays, codes):
            figures[f"code_stage{stage}_{delay:.3f}ns".replace(".", "p")] = code
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["channel", "linearity"])
    parser.add_argument("waves", help="wrdata file of the run")
    parser.add_argument("--vdd", type=float, default=None, help="supply in V (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    found = conversions(read_wrdata(args.waves), vdd)
    for one in found:
        print(f"* stage {one.stage} event {one.event_ns:.3f} ns delay {one.delay_ns:.4f} ns code {one.code} hit {int(one.hit)}")
    figures = (channel_figures if args.bench == "channel" else linearity_figures)(found)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
