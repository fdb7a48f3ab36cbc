"""Parameters of the real-number model, fitted from block runs of the channel at one corner."""

import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy

from pestac import decks
from pestac.measure import MeasurementError, crossings, read_wrdata, column

CLK_NS = 6.25
# 50 % points of the CLK source of the channel benches: edge k at FIRST_EDGE_NS + k * CLK_NS
FIRST_EDGE_NS = 1.05
# The logic's outputs reach half swing about 52 ps after CLK in the channel benches (1 ps in d_cosim, 1 ps in the
# input bridge, half of the 100 ps output edge).
LOGIC_DELAY_NS = 0.002
LOGIC_EDGE_NS = 0.1
LSB_NS = 20.0 / 128
# Charge times of the levels. The three long ones give the stage's line and the comparator's threshold at low,
# middle and high codes, the last inside the range at -8 % of full scale. The short ones are read at the first
# strobes, where the ramp has only just started: at each strobe whose preamplifier output changes sign between
# two of them, the threshold lies where a straight line through their two readings crosses zero. 0.6 ns reads
# code 3 or more at every corner. A CHARGE pulse under about 0.2 ns reaches the stage's switch as a runt and holds
# far less than the stage's line, and 0.02 ns holds nothing, as a photon at the falling STOP. A channel whose
# code 0 ends below 0.02 ns therefore shows it at strobe 0, where even that level reads low.
SHORT_WIDTHS_NS = (0.02, 0.06, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6)
LINE_WIDTHS_NS = (1.25, 9.5, 17.5)
WIDTHS_NS = SHORT_WIDTHS_NS + LINE_WIDTHS_NS
FIRST_STROBES = 3
# The held node goes on rising for about 100 ns after CHARGE falls, by 4 mV at code 8 and 28 mV at code 112 at tt,
# as the comparator's follower catches up and its gate-source capacitance returns its charge, and it creeps by a
# few tenths of a mV for a microsecond more. Each level is therefore held 200 ns and read just before the
# conversion frame unparks the pair, and the droop comes from a hold run of its own, fitted from 1 us on.
HOLD_EDGES = 32
# The first release waits for the follower bias to recover from power-up, about 300 ns, and each stage is then
# reset for 22 edges between rounds, as in the channel's 160-edge frames. With 4 edges of reset the next level
# read 1.5 mV low after a 17.5 ns charge, and the first round at edge 8 read 2 mV low (tt).
FIRST_RELEASE_EDGE = 56
RESET_EDGES = 22
DROOP_FROM_NS = 1000.0
DROOP_TO_NS = 3000.0
# The preamplifier outputs are read just ahead of each strobe.
PREAMP_LEAD_NS = 0.03
RAMP_EDGES = 130
TABLE_STEPS_PER_EDGE = 4
PREAMP = ("xchan.xcomparator.drain_held", "xchan.xcomparator.drain_ref")
BLOCK_FILE = "spice/pestac_channel.spice"


def edge_ns(k):
    return FIRST_EDGE_NS + k * CLK_NS


@dataclasses.dataclass
class Round:
    """One level of a stage run, by absolute CLK edge numbers and times in ns."""
    width_ns: float
    release_edge: int
    charge_start_ns: float
    frame_edge: int
    end_edge: int

    @property
    def charge_end_ns(self):
        return self.charge_start_ns + self.width_ns

    @property
    def unpark_ns(self):
        return edge_ns(self.frame_edge + 4)

    @property
    def ramp_ns(self):
        return edge_ns(self.frame_edge + 7)


def plan(widths_ns=WIDTHS_NS):
    """The rounds of one stage run. Each conversion ends 14 edges after its code could be at 10 % of gain error."""
    rounds, edge = [], FIRST_RELEASE_EDGE
    for index, width in enumerate(widths_ns):
        last = index == len(widths_ns) - 1
        frame = edge + 5 + HOLD_EDGES
        span = 138 if last else min(138, 7 + math.ceil(1.1 * width / LSB_NS) + 14)
        rounds.append(Round(width, edge, edge_ns(edge + 4) + 1.7, frame, frame + span))
        edge = frame + span + RESET_EDGES
    return rounds


# Deck

def pwl(name, high, changes=()):
    """A logic output through the 2 kOhm of a cell's output, starting high or low and switching at each time given."""
    if not changes:
        return [f"v{name} {name} 0 {{vdd}}" if high else f"v{name} {name} 0 0"]
    # A pulse shorter than the edge turns back at the level it reached, as the logic's output bridge does.
    corners, level = [(0.0, 1.0 if high else 0.0)], 1.0 if high else 0.0
    for when in changes:
        start = when - LOGIC_EDGE_NS / 2
        if start < corners[-1][0]:
            reached = corners[-2][1] + (corners[-1][1] - corners[-2][1]) * (start - corners[-2][0]) / (corners[-1][0] - corners[-2][0])
            corners[-1] = (start, reached)
            level = reached
        else:
            corners.append((start, level))
        target = 0.0 if high else 1.0
        corners.append((start + abs(target - level) * LOGIC_EDGE_NS, target))
        level, high = target, not high
    points = [f"{when:.4f}n {{vdd*{fraction:.4g}}}" if 0 < fraction < 1 else f"{when:.4f}n " + ("{vdd}" if fraction else "0")
              for when, fraction in corners]
    points[0] = points[0].replace("0.0000n", "0")
    lines, line = [], f"v{name} {name}_source 0 pwl("
    for point in points:
        if len(line) + len(point) > 100:
            lines.append(line)
            line = "+"
        line += point if line.endswith("(") else " " + point
    return lines + [line + ")", f"r{name} {name}_source {name} 2k"]


def logic_edge(k):
    return edge_ns(k) + LOGIC_DELAY_NS + LOGIC_EDGE_NS / 2


def stimulus(stage, rounds):
    """Logic outputs for a stage run. The other stage stays parked and in reset."""
    charge, reset, park, charge_ref, reset_ref = [], [], [], [], []
    for one in rounds:
        charge += [one.charge_start_ns, one.charge_end_ns]
        reset += [logic_edge(one.release_edge), logic_edge(one.end_edge)]
        park += [logic_edge(one.frame_edge + 4), logic_edge(one.end_edge)]
        charge_ref += [logic_edge(one.frame_edge + 7), logic_edge(min(one.end_edge - 1, one.frame_edge + 137))]
        reset_ref += [logic_edge(one.frame_edge + 7), logic_edge(one.end_edge)]
    other = 3 - stage
    return (pwl(f"charge{stage}", False, charge) + pwl(f"charge{other}", False) + pwl(f"reset{stage}", True, reset) +
            pwl(f"reset{other}", True) + pwl(f"park{stage}", True, park) + pwl(f"park{other}", True) +
            pwl("charge_ref", False, charge_ref) + pwl("reset_ref", True, reset_ref))


def stage_deck(stage, rounds, leave_out):
    stop_ns = edge_ns(rounds[-1].end_edge + 2)
    nodes = [f"v(xchan.vo{stage})", "v(xchan.vref)", "v(comp)", *(f"v({node})" for node in PREAMP)]
    lines = [f"* Pestac model fit: stage {stage} levels, threshold and reference ramp", *decks.header_lines()]
    lines += decks.inline(decks.ROOT / BLOCK_FILE, leave_out)
    lines += [
        "* supplies and reference current, as in the channel benches",
        "vdda vdda_source 0 {vdd}", "rdda vdda_source vdda 1", "iiref iref 0 2.5u", "riref iref 0 20meg",
        "* clock through 100 ohm",
        "vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 3.025n 6.25n)", "rclk clk_source clk 100",
        "* logic outputs",
        *stimulus(stage, rounds),
        "xchan vdda 0 iref clk charge1 charge2 charge_ref reset1 reset2 reset_ref park1 park2 comp pestac_channel",
        "* pin and wire loads",
        "cclk clk 0 10f", "ccomp comp 0 10f", "cpark1 park1 0 5f", "cpark2 park2 0 5f",
        "* discharged capacitors at power-up",
        ".ic v(xchan.vo1)=0 v(xchan.vo2)=0 v(xchan.vref)=0",
        ".control", "set num_threads=1", "option klu", f"save {' '.join(nodes)}",
        f"tran 0.5n {stop_ns:.3f}n", "set wr_singlescale", "set wr_vecnames", f"wrdata stage{stage}.dat {' '.join(nodes)}",
        ".endc", ".end", ""]
    return "\n".join(lines)


def hold_deck(leave_out):
    """Both stages charged for the longest time and held 3 us, the pairs parked and CLK at rest."""
    charge_start = edge_ns(12) + 1.7
    charge_end = charge_start + WIDTHS_NS[-1]
    nodes = ["v(xchan.vo1)", "v(xchan.vo2)"]
    lines = ["* Pestac model fit: droop of both stages", *decks.header_lines()]
    lines += decks.inline(decks.ROOT / BLOCK_FILE, leave_out)
    lines += [
        "* supplies and reference current, as in the channel benches",
        "vdda vdda_source 0 {vdd}", "rdda vdda_source vdda 1", "iiref iref 0 2.5u", "riref iref 0 20meg",
        "vclk clk_source 0 0", "rclk clk_source clk 100",
        "* logic outputs",
        *pwl("charge1", False, [charge_start, charge_end]), *pwl("charge2", False, [charge_start, charge_end]),
        *pwl("reset1", True, [logic_edge(8)]), *pwl("reset2", True, [logic_edge(8)]),
        *pwl("park1", True), *pwl("park2", True), *pwl("charge_ref", False), *pwl("reset_ref", True),
        "xchan vdda 0 iref clk charge1 charge2 charge_ref reset1 reset2 reset_ref park1 park2 comp pestac_channel",
        "cclk clk 0 10f", "ccomp comp 0 10f", "cpark1 park1 0 5f", "cpark2 park2 0 5f",
        ".ic v(xchan.vo1)=0 v(xchan.vo2)=0 v(xchan.vref)=0",
        ".control", "set num_threads=1", "option klu", f"save {' '.join(nodes)}",
        # Nothing switches during the hold, so a longer largest step costs nothing in accuracy.
        f"tran 0.5n {charge_end + DROOP_TO_NS + 10:.3f}n 0 2n", "set wr_singlescale", "set wr_vecnames",
        f"wrdata hold.dat {' '.join(nodes)}", ".endc", ".end", ""]
    return "\n".join(lines), charge_end


def droop(path, charge_end_ns):
    """Droop of each stage in V/us, by least squares over the settled part of the hold."""
    wave = read_wrdata(path)
    time = column(wave, "time")
    window = (time >= (charge_end_ns + DROOP_FROM_NS) * 1e-9) & (time <= (charge_end_ns + DROOP_TO_NS) * 1e-9)
    if numpy.count_nonzero(window) < 10:
        raise MeasurementError("too few points in the hold to fit a droop")
    return {stage: float(numpy.polyfit(time[window] * 1e6, column(wave, f"xchan.vo{stage}")[window], 1)[0]) for stage in (1, 2)}


# Measurements

@dataclasses.dataclass
class Level:
    width_ns: float
    held_v: float
    held_ns: float
    threshold_ns: float
    ramp_ns: float
    charge_end_ns: float
    decision_ns: float
    clamped: bool


@dataclasses.dataclass
class ShortLevel:
    """A short charge read at the first strobes: the preamplifier output just ahead of each of them."""
    width_ns: float
    held_v: float
    preamp: list


@dataclasses.dataclass
class StageRun:
    pedestal_v: float
    levels: list
    shorts: list
    reference: numpy.ndarray


def value(time, volts, when_ns):
    when = when_ns * 1e-9
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"{when_ns:.2f} ns is outside the run")
    return float(numpy.interp(when, time, volts))


def threshold(time, comp, preamp, one, vdd):
    """Time of the comparator's threshold within the conversion of one round, by CLK edges.

    COMP rises after the strobe that decided high. Between that strobe and the one before it, the preamplifier
    output crosses zero, and the threshold lies where a straight line through its two readings does. Where the
    latch disagrees with the preamplifier, the threshold is put on the strobe that the latch chose.
    """
    counted = edge_ns(one.frame_edge + 8)
    if value(time, comp, counted - 0.5) > vdd / 2:
        raise MeasurementError(f"COMP is high before edge 8 of the conversion at {edge_ns(one.frame_edge):.1f} ns")
    rises = crossings(time, comp, vdd / 2, "rise")
    rises = rises[(rises > counted * 1e-9) & (rises < edge_ns(one.end_edge) * 1e-9)]
    if not len(rises):
        raise MeasurementError(f"no decision in the conversion at {edge_ns(one.frame_edge):.1f} ns")
    decided = rises[0] * 1e9
    high_edge = math.floor((decided - FIRST_EDGE_NS) / CLK_NS)
    high, low = edge_ns(high_edge), edge_ns(high_edge - 1)
    out_high = value(time, preamp, high - PREAMP_LEAD_NS)
    out_low = value(time, preamp, low - PREAMP_LEAD_NS)
    fraction = -out_low / (out_high - out_low) if out_high != out_low else 1.0
    clamped = not 0.0 <= fraction <= 1.0
    fraction = min(max(fraction, 0.0), 1.0)
    return low + fraction * CLK_NS, decided - high, clamped


def analyse(path, stage, rounds, vdd):
    wave = read_wrdata(path)
    time = column(wave, "time")
    held = column(wave, f"xchan.vo{stage}")
    vref = column(wave, "xchan.vref")
    comp = column(wave, "comp")
    preamp = column(wave, PREAMP[0]) - column(wave, PREAMP[1])

    pedestals, levels, shorts = [], [], []
    for one in rounds:
        pedestals.append(value(time, held, edge_ns(one.release_edge + 3)))
        held_v = value(time, held, one.unpark_ns - 1.0)
        if one.width_ns in SHORT_WIDTHS_NS:
            readings = [value(time, preamp, edge_ns(one.frame_edge + 8 + k) - PREAMP_LEAD_NS) for k in range(FIRST_STROBES)]
            shorts.append(ShortLevel(one.width_ns, held_v, readings))
            continue
        when, delay, clamped = threshold(time, comp, preamp, one, vdd)
        levels.append(Level(one.width_ns, held_v, one.unpark_ns - 1.0, when, one.ramp_ns, one.charge_end_ns, delay, clamped))

    last = rounds[-1]
    steps = numpy.arange(RAMP_EDGES * TABLE_STEPS_PER_EDGE + 1) * CLK_NS / TABLE_STEPS_PER_EDGE
    reference = numpy.array([value(time, vref, last.ramp_ns + step) for step in steps])
    return StageRun(float(numpy.mean(pedestals)), levels, shorts, reference)


def stage_line(widths_ns, held_v, pedestal_v):
    """Slope S (V/ns) and delay t_d (ns) of V = Vos + S (t - t_d), by least squares through the held levels."""
    widths_ns = numpy.asarray(widths_ns, dtype=float)
    held_v = numpy.asarray(held_v, dtype=float)
    if widths_ns.shape != held_v.shape or len(widths_ns) < 2 or numpy.ptp(widths_ns) <= 0:
        raise MeasurementError("a stage line needs two or more charge times, each with its held voltage")
    slope, intercept = numpy.polyfit(widths_ns, held_v, 1)
    if not slope > 0:
        raise MeasurementError(f"the held voltage falls with charge time (slope {slope:.4g} V/ns)")
    return float(slope), float((pedestal_v - intercept) / slope)


def reference_at(reference, t_ns):
    steps = numpy.arange(len(reference)) * CLK_NS / TABLE_STEPS_PER_EDGE
    if not 0 <= t_ns <= steps[-1]:
        raise MeasurementError(f"{t_ns:.2f} ns is outside the reference table")
    return float(numpy.interp(t_ns, steps, reference))


def first_strobe_widths(shorts, strobes=FIRST_STROBES):
    """Charge time at which each of the first strobes turns from high to low, from the short levels' preamplifier
    readings, and the strobes that no two short levels straddle.

    The output falls as the held level rises past VREF, so strobe k's threshold lies between the two neighbouring
    levels whose readings go from positive to negative, on a straight line through them. A strobe that reads low at
    every level has its threshold at or below the shortest charge. The last such strobe is put there, so missing
    codes stay missing; the earlier ones are returned as bounded, since the model's offset table holds one point a
    level and a strobe with a lower VREF cannot decide where a later one does not. A strobe that reads high at every
    level has its threshold above the longest and gives no point. A reading that rises with the charge fails.

    Returns the (strobe, width) points, the strobes above the longest charge and the bounded strobes.
    """
    ordered = sorted(shorts, key=lambda one: one.width_ns)
    if len(ordered) < 2:
        raise MeasurementError("the first strobes need two or more short levels")
    found, outside, below = [], [], []
    for k in range(strobes):
        readings = [round(one.preamp[k], 4) for one in ordered]
        falls = [(low, high) for low, high in zip(ordered, ordered[1:]) if low.preamp[k] > 0 >= high.preamp[k]]
        rises = [(low, high) for low, high in zip(ordered, ordered[1:]) if low.preamp[k] <= 0 < high.preamp[k]]
        if rises or len(falls) > 1:
            raise MeasurementError(f"strobe {k}'s preamplifier output does not fall once over the short levels: {readings}")
        if not falls and ordered[0].preamp[k] <= 0:
            below.append(k)
            continue
        if not falls:
            outside.append(k)
            continue
        low, high = falls[0]
        fraction = low.preamp[k] / (low.preamp[k] - high.preamp[k])
        found.append((k, low.width_ns + fraction * (high.width_ns - low.width_ns)))
    if below:
        found = sorted(found + [(below[-1], ordered[0].width_ns)])
    return found, outside, below[:-1]


def offset_at(offsets, volts):
    """Voff at a held voltage, straight between the fitted levels and flat beyond them, as the model takes it."""
    levels = [level for level, _ in offsets]
    return float(numpy.interp(volts, levels, [offset for _, offset in offsets]))


def crossing_ns(level_v, pedestal, slope, delay, offsets):
    """Charge time whose held voltage V meets V + Voff(V) = level_v. V + Voff(V) must rise with V."""
    low, high = -10.0, 40.0
    for _ in range(80):
        middle = (low + high) / 2
        volts = pedestal + slope * (middle - delay)
        if volts + offset_at(offsets, volts) < level_v:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fitted_lsb_ns(reference, pedestal, slope, delay, offsets):
    """Mean width of the inner codes 1 to 126 of the model, droop aside.

    Code k ends where the held voltage plus the comparator's offset meets VREF at strobe k, (k + 1) CLK periods
    after the ramp starts.
    """
    if not slope > 0:
        raise MeasurementError("the stage slope must be positive")
    first = reference_at(reference, 1 * CLK_NS)
    last = reference_at(reference, 127 * CLK_NS)
    if not last > first:
        raise MeasurementError("the reference does not rise over the codes")
    return (crossing_ns(last, pedestal, slope, delay, offsets) - crossing_ns(first, pedestal, slope, delay, offsets)) / 126


@dataclasses.dataclass
class Parameters:
    pedestal: dict
    slope: dict
    delay: dict
    droop: dict
    offsets: dict
    decision_ns: float
    reference: numpy.ndarray

    def lsb_ns(self, stage):
        return fitted_lsb_ns(self.reference, self.pedestal[stage], self.slope[stage], self.delay[stage], self.offsets[stage])

    def text(self, corner):
        lines = [f"# Pestac model parameters at {corner}: V, ns, V/ns and V/us"]
        for stage in (1, 2):
            lines += [f"pedestal {stage} {self.pedestal[stage]:.9g}", f"slope {stage} {self.slope[stage]:.9g}",
                      f"delay {stage} {self.delay[stage]:.9g}", f"droop {stage} {self.droop[stage]:.9g}"]
            lines += [f"offset {stage} {level:.9g} {offset:.9g}" for level, offset in self.offsets[stage]]
        lines.append(f"decision_delay {self.decision_ns:.9g}")
        steps = numpy.arange(len(self.reference)) * CLK_NS / TABLE_STEPS_PER_EDGE
        lines += [f"reference {step:.6f} {volts:.9g}" for step, volts in zip(steps, self.reference)]
        return "\n".join(lines) + "\n"


def combine(runs, droops):
    """Parameters from the two stage runs and the hold run. The reference table is the mean of the stage runs' tables,
    and each threshold is taken against it."""
    reference = (runs[1].reference + runs[2].reference) / 2
    parameters = Parameters({}, {}, {}, {}, {}, 0.0, reference)
    for stage, run in runs.items():
        # each level taken back to the end of its charge
        ends = [one.held_v - droops[stage] * (one.held_ns - one.charge_end_ns) * 1e-3 for one in run.levels]
        slope, delay = stage_line([one.width_ns for one in run.levels], ends, run.pedestal_v)
        parameters.pedestal[stage], parameters.slope[stage], parameters.delay[stage] = run.pedestal_v, slope, delay
        parameters.droop[stage] = droops[stage]
        offsets = []
        for one in run.levels:
            line = run.pedestal_v + slope * (one.width_ns - delay)
            held = line + droops[stage] * (one.threshold_ns - one.charge_end_ns) * 1e-3
            offsets.append((line, reference_at(reference, one.threshold_ns - one.ramp_ns) - held))
        # Strobe k decides k + 1 CLK periods after the ramp starts. The short charges are read against the line
        # too, so Voff there also takes in how far a short charge falls short of it.
        found, outside, bounded = first_strobe_widths(run.shorts)
        for k in outside:
            print(f"note: stage {stage}: the short charges do not straddle strobe {k}'s threshold, which gives no point")
        for k in bounded:
            print(f"note: stage {stage}: strobe {k} reads low at every short charge, and a later strobe's point at "
                  f"the shortest charge stands for it")
        for k, width in found:
            print(f"fit_strobe{k}_stage{stage}_ns = {width:.4f}")
            line = run.pedestal_v + slope * (width - delay)
            offsets.append((line, reference_at(reference, (k + 1) * CLK_NS) - line))
        parameters.offsets[stage] = sorted(offsets)
        parameters.decision_ns = max(parameters.decision_ns, *(one.decision_ns for one in run.levels))
    return parameters


def fit(folder, vdd):
    """Run the two stage runs and the hold run, one after another on one thread, and fit the parameters."""
    folder = Path(folder)
    leave_out = decks.defined_cells(os.environ["SIGNOFF_NETLIST"])
    rounds = plan()
    # Each stage run takes 3 to 5 CPU-minutes, and CI runs it beside the channel benches on every core.
    for stage in (1, 2):
        decks.run(folder, f"fit_stage{stage}", stage_deck(stage, rounds, leave_out), minutes=30)
    text, charge_end = hold_deck(leave_out)
    decks.run(folder, "fit_hold", text, minutes=30)
    droops = droop(folder / "hold.dat", charge_end)
    runs = {stage: analyse(folder / f"stage{stage}.dat", stage, rounds, vdd) for stage in (1, 2)}
    for stage, run in runs.items():
        for one in run.levels:
            if one.clamped:
                print(f"note: stage {stage} at {one.width_ns} ns: the latch decided on another strobe than the preamplifier")
    return combine(runs, droops)


def report(parameters):
    """Printed figures of a fit, for the bench logs."""
    for stage in (1, 2):
        print(f"fit_pedestal_stage{stage}_mv = {parameters.pedestal[stage] * 1e3:.4g}")
        print(f"fit_slope_stage{stage}_uv_per_ps = {parameters.slope[stage] * 1e3:.5g}")
        print(f"fit_delay_stage{stage}_ps = {parameters.delay[stage] * 1e3:.4g}")
        print(f"fit_droop_stage{stage}_mv_per_us = {parameters.droop[stage] * 1e3:.4g}")
        for index, (level, offset) in enumerate(parameters.offsets[stage]):
            print(f"fit_offset_stage{stage}_level{index}_mv = {offset * 1e3:.4g}")
        print(f"fit_lsb_stage{stage}_ps = {parameters.lsb_ns(stage) * 1e3:.5g}")
    print(f"fit_decision_delay_ns = {parameters.decision_ns:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameter file to write")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    parameters = fit(folder, float(os.environ["SIGNOFF_VDD"]))
    Path(args.parameters).write_text(parameters.text(os.environ.get("SIGNOFF_CORNER", "?")))
    report(parameters)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
