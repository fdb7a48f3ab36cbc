"""Benches of the real-number model: the code-density test and the agreement with the transistor channel."""

import argparse
import dataclasses
import importlib.util
import math
import os
import subprocess
from pathlib import Path

import numpy

from pestac import decks, fit, measure
from pestac.measure import MeasurementError


def load_stimulus():
    """benches/stimulus.py, which places the photons of the channel benches."""
    spec = importlib.util.spec_from_file_location("stimulus", decks.ROOT / "benches/stimulus.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


stimulus = load_stimulus()

CODES = 128
LSB_NS = 20.0 / 128
STOP_FIRST_FALL_NS = 2.75
FIRST_EDGE_NS = 51.05
CLK_NS = 6.25
SOURCES = ["model/pestac_model_bench.sv", "bench_rtl/pestac_bench.sv", "model/pestac_model.sv", "rtl/pestac_ctrl.sv",
           "rtl/pestac_delay.sv"]

# Code-density test
DENSITY_STOP_NS = 25.0
# 160-edge frames, as in the channel bench: a conversion ends at edge 138.
DENSITY_FRAME_NS = 1000.0
HITS_PER_CODE = 256
DENSITY_SEED = 20261220
# Processes that share the frames of the test
DENSITY_SPLIT = 2
# The test runs in Verilator, about ten times faster than Icarus. The first photons of each part run in Icarus too,
# and both must read the same codes.
CROSS_CHECK_PHOTONS = 256

# Agreement with the channel: the linearity bench's delays in the channel bench's 160-edge frames
AGREEMENT_DECK = "benches/agreement.spice"
# Length of the first part, and the time after the last frame start at which the banks are read
AGREEMENT_FIRST_STOP_US = 4.96
AGREEMENT_READ_US = 0.96
AGREEMENT_STOP_NS = stimulus.STOP_NS
AGREEMENT_FRAME_NS = stimulus.FRAME_NS["agreement"]


@dataclasses.dataclass
class ModelConversion:
    event_ns: float
    stage: int
    code: int
    hit: bool


# Running the model

def build(folder):
    """Compile the model bench for Icarus into the run folder. The bench file goes first, so its timescale covers
    the RTL. Returns the command that runs it."""
    target = Path(folder) / "pestac_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(target),
                           *(str(decks.ROOT / source) for source in SOURCES)], capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise MeasurementError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:300]}")
    return ["vvp", "-n", str(target)]


def build_verilated(folder):
    """Compile the model bench with Verilator on one thread. Returns the command that runs it.

    The bench's delays are reals read at run time, which Verilator warns of (ZERODLY) and schedules as Icarus does.
    """
    objects = Path(folder) / "verilated"
    target = objects / "pestac_model_bench"
    done = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                           "--top-module", "pestac_model_bench", "--Mdir", str(objects), "-o", target.name, "-j", "1",
                           *(str(decks.ROOT / source) for source in SOURCES)], capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise MeasurementError(f"verilator failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return [str(target)]


def read_conversions(text):
    """Conversions printed by the model bench, in the order of their photons."""
    found, events = [], None
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0] not in ("conversion", "events"):
            continue
        try:
            if words[0] == "events" and len(words) == 2:
                events = int(words[1])
                continue
            if len(words) != 5:
                raise ValueError
            event_ps, stage, gray, hit = float(words[1]), int(words[2]), int(words[3]), int(words[4])
        except ValueError:
            raise MeasurementError(f"unreadable model line: {line.strip()!r}") from None
        if stage not in (1, 2) or hit not in (0, 1) or not math.isfinite(event_ps):
            raise MeasurementError(f"unreadable model line: {line.strip()!r}")
        found.append(ModelConversion(event_ps * 1e-3, stage, measure.gray_to_binary(gray), bool(hit)))
    if events is None:
        raise MeasurementError("the model bench did not finish")
    return found


def read_conversions_file(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return read_conversions(text)


def model_command(folder, program, parameters, events_ns, stop_ns, frame_ns, name):
    """The command line of one model run and its log, with its EVENT times written beside them."""
    folder = Path(folder)
    events = folder / f"{name}.events"
    events.write_text("".join(f"{when * 1e3:.1f}\n" for when in events_ns))
    command = [*program, f"+parameters={parameters}", f"+events={events}",
               f"+stop_period={stop_ns * 1e3:.1f}", f"+frame_period={frame_ns * 1e3:.1f}"]
    return command, folder / f"{name}.log"


def simulate(folder, program, parameters, runs):
    """Run model benches side by side: runs is a list of (name, events, stop_ns, frame_ns)."""
    started = []
    for name, events, stop_ns, frame_ns in runs:
        command, log = model_command(folder, program, parameters, events, stop_ns, frame_ns, name)
        with open(log, "w") as handle:
            started.append((subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT), log, events))
    results = []
    try:
        for process, log, events in started:
            process.wait()
            text = Path(log).read_text()
            if process.returncode != 0 or "fatal" in text.lower() or "error" in text.lower():
                raise MeasurementError(f"the model bench failed: {text.strip()[-300:]}")
            found = read_conversions(text)
            if len(found) != len(events):
                raise MeasurementError(f"the model converted {len(found)} of {len(events)} photons")
            for one, when in zip(found, events):
                if abs(one.event_ns - when) > 0.002 or not one.hit:
                    raise MeasurementError(f"the photon at {when:.3f} ns was not converted with its HIT")
            results.append(found)
    finally:
        for process, _, _ in started:
            if process.poll() is None:
                process.kill()
                process.wait()
    return results


# Code density

def photon_event_ns(frame, edge, delay_ns, frame_ns, stop_ns):
    """EVENT time after the given edge of a frame, delay_ns before a falling STOP."""
    earliest = FIRST_EDGE_NS + frame * frame_ns + edge * CLK_NS + 1.0 + delay_ns
    fall = STOP_FIRST_FALL_NS + stop_ns * math.ceil((earliest - STOP_FIRST_FALL_NS) / stop_ns)
    return fall - delay_ns


def density_delays(lsb_ns, hits_per_code, generator):
    """Delays uniform over 128 LSB, one drawn in each of 128 * hits_per_code equal slices, in random order.

    Drawing one delay in each slice keeps every code's count within one or two of its share, so the figure shows
    the model's DNL and not the spread of a random count.
    """
    count = CODES * hits_per_code
    delays = (numpy.arange(count) + generator.uniform(size=count)) / count * CODES * lsb_ns
    return generator.permutation(delays)


def density_plan(lsb_ns, hits_per_code, seed, frame_ns=DENSITY_FRAME_NS, stop_ns=DENSITY_STOP_NS, parts=DENSITY_SPLIT):
    """Frames of the test split into parts. Stage 1 observes in the even frames of each part, stage 2 in the odd.

    Returns, for each part, its EVENT times and the (stage, delay) of each.
    """
    generator = numpy.random.default_rng(seed)
    delays = {stage: density_delays(lsb_ns[stage], hits_per_code, generator) for stage in (1, 2)}
    # The photon's edge in its frame is drawn too, so that hold times spread as in operation.
    last_edge = int(frame_ns / CLK_NS) - 10
    per_part = math.ceil(len(delays[1]) / parts)
    plan = []
    for part in range(parts):
        events, taken = [], []
        for index in range(part * per_part, min((part + 1) * per_part, len(delays[1]))):
            for stage in (1, 2):
                frame = len(events)
                edge = int(generator.integers(1, last_edge))
                events.append(photon_event_ns(frame, edge, delays[stage][index], frame_ns, stop_ns))
                taken.append((stage, delays[stage][index]))
        plan.append((events, taken))
    return plan


def dnl(codes, expected_per_code):
    """DNL of each code from a code-density count: count over the expected count, less one."""
    codes = numpy.asarray(codes)
    if codes.ndim != 1 or len(codes) == 0:
        raise MeasurementError("a code-density test needs codes")
    if not numpy.issubdtype(codes.dtype, numpy.integer) or codes.min() < 0 or codes.max() >= CODES:
        raise MeasurementError(f"codes must be integers from 0 to {CODES - 1}")
    if not expected_per_code > 0:
        raise MeasurementError("the expected count per code must be positive")
    return numpy.bincount(codes, minlength=CODES) / expected_per_code - 1.0


def dnl_lsb(codes_by_stage):
    """Largest |DNL| over all codes, end codes included, of each stage's own test; the worst stage counts.

    Each stage's delays span exactly 128 of its fitted LSB, so a fair code holds len(codes) / 128 hits.
    """
    if not codes_by_stage:
        raise MeasurementError("a code-density test needs at least one stage")
    worst = 0.0
    for stage, codes in codes_by_stage.items():
        values = dnl(codes, len(codes) / CODES)
        worst = max(worst, float(numpy.max(numpy.abs(values))))
    return worst


def same_codes(reference, other):
    """Fails unless two runs of the model bench converted the same photons, in order, to the same codes."""
    if len(reference) != len(other):
        raise MeasurementError(f"the simulators converted {len(reference)} and {len(other)} photons")
    for one, two in zip(reference, other):
        if abs(one.event_ns - two.event_ns) > 0.002 or (one.stage, one.code, one.hit) != (two.stage, two.code, two.hit):
            raise MeasurementError(f"the simulators disagree on the photon at {one.event_ns:.3f} ns: stage {one.stage} "
                                   f"code {one.code} against stage {two.stage} code {two.code}")


def code_density(folder, parameters_path, parameters, hits_per_code=HITS_PER_CODE, seed=DENSITY_SEED):
    verilated, icarus = build_verilated(folder), build(folder)
    lsb = {stage: parameters.lsb_ns(stage) for stage in (1, 2)}
    plan = density_plan(lsb, hits_per_code, seed)
    runs = [(f"density{part}", events, DENSITY_STOP_NS, DENSITY_FRAME_NS) for part, (events, taken) in enumerate(plan)]
    results = simulate(folder, verilated, parameters_path, runs)
    checks = [(f"{name}_icarus", events[:CROSS_CHECK_PHOTONS], stop, frame) for name, events, stop, frame in runs]
    for found, checked in zip(results, simulate(folder, icarus, parameters_path, checks)):
        same_codes(checked, found[:len(checked)])
    codes = {1: [], 2: []}
    for (events, taken), found in zip(plan, results):
        for (stage, delay), one in zip(taken, found):
            if one.stage != stage:
                raise MeasurementError(f"stage {one.stage} took the photon at {one.event_ns:.3f} ns, meant for stage {stage}")
            codes[stage].append(one.code)
    return {stage: numpy.array(values) for stage, values in codes.items()}


# Agreement

def agreement_lsb(channel, model):
    """Largest |model code - channel code| over the channel's conversions, matched by EVENT time and stage."""
    if not channel:
        raise MeasurementError("no channel conversions to compare")
    worst = 0
    for one in channel:
        matches = [other for other in model if abs(other.event_ns - one.event_ns) <= 0.002]
        if len(matches) != 1:
            raise MeasurementError(f"the model has {len(matches)} conversions of the photon at {one.event_ns:.3f} ns")
        other = matches[0]
        if other.stage != one.stage:
            raise MeasurementError(f"the photon at {one.event_ns:.3f} ns went to stage {other.stage} in the model, {one.stage} in the channel")
        if not (one.hit and other.hit):
            raise MeasurementError(f"the photon at {one.event_ns:.3f} ns has no HIT")
        worst = max(worst, abs(other.code - one.code))
    return worst


def channel_deck(folder, leave_out, part, pairs):
    """One part of the agreement run around the cells of $SIGNOFF_NETLIST, with the logic's program linked here.

    benches/agreement.spice is the first part. The others take their own photons and run for their own frames,
    two for each pair of delays and one more to convert the last photon.
    """
    lines = decks.inline(decks.ROOT / AGREEMENT_DECK, leave_out, title=True)
    text = decks.link_logic(folder, "\n".join(lines))
    photons = ["\n".join(decks.inline(decks.ROOT / f"benches/agreement_{one}_photons.spice")) for one in (1, part)]
    changes = [(photons[0], photons[1]),
               (f"tran 0.5n {AGREEMENT_FIRST_STOP_US:g}u", f"tran 0.5n {2 * len(pairs) + AGREEMENT_READ_US:g}u"),
               ("wrdata agreement.dat", f"wrdata agreement_{part}.dat")]
    for old, new in changes:
        if text.count(old) != 1:
            raise MeasurementError(f"{AGREEMENT_DECK} no longer holds '{old[:60]}' once")
        text = text.replace(old, new)
    return "\n".join([f"* Pestac model bench: the channel at the delays of part {part}", *decks.header_lines(), text, ".end", ""])


def fitted(folder, vdd):
    """Fit at this corner and write the parameter file that the model reads."""
    parameters = fit.fit(folder, vdd)
    path = Path(folder) / "model_parameters.txt"
    path.write_text(parameters.text(os.environ.get("SIGNOFF_CORNER", "?")))
    fit.report(parameters)
    return parameters, path


def agreement(folder, vdd, minutes):
    """The channel's parts run side by side and beside the fit, which takes one thread at a time."""
    folder = Path(folder)
    leave_out = decks.defined_cells(os.environ["SIGNOFF_NETLIST"])
    parts = list(enumerate(stimulus.AGREEMENT_PARTS, start=1))
    channels = [decks.start(folder, f"channel_{part}", channel_deck(folder, leave_out, part, pairs)) for part, pairs in parts]
    try:
        _, parameters_path = fitted(folder, vdd)
        for channel in channels:
            decks.finish(channel, minutes)
    finally:
        for channel in channels:
            if channel[2].poll() is None:
                channel[2].kill()
                channel[2].wait()

    picked, runs = {}, []
    for part, pairs in parts:
        found = measure.conversions(measure.read_wrdata(folder / f"agreement_{part}.dat"), vdd)
        delays = [measure.LINEARITY_DELAYS_NS[index] for index in pairs]
        picked[part] = [measure.nearest(found, stage, delay, tolerance_ns=0.5) for stage in (1, 2) for delay in delays]
        events = [one.event_ns for one in sorted(picked[part], key=lambda one: one.event_ns)]
        runs.append((f"agreement_{part}", events, AGREEMENT_STOP_NS, AGREEMENT_FRAME_NS))
    models = simulate(folder, build_verilated(folder), parameters_path, runs)
    checks = simulate(folder, build(folder), parameters_path, [(f"{name}_icarus", *rest) for name, *rest in runs])

    worst, lines = 0, []
    for (part, _), model, checked in zip(parts, models, checks):
        same_codes(checked, model)
        worst = max(worst, agreement_lsb(picked[part], model))
        for one in picked[part]:
            other = next(other for other in model if abs(other.event_ns - one.event_ns) <= 0.002)
            lines.append((one.stage, one.delay_ns, f"* stage {one.stage} delay {one.delay_ns:.4f} ns channel {one.code} model {other.code}"))
    for _, _, line in sorted(lines):
        print(line)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["code_density", "agreement"])
    parser.add_argument("--channel-minutes", type=float, default=55, help="time limit of the channel run")
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if args.bench == "code_density":
        parameters, parameters_path = fitted(folder, vdd)
        codes = code_density(folder, parameters_path, parameters)
        for stage, values in codes.items():
            each = dnl(values, len(values) / CODES)
            print(f"dnl_stage{stage}_code0 = {each[0]:.4f}")
            print(f"dnl_stage{stage}_code127 = {each[-1]:.4f}")
            print(f"dnl_stage{stage}_inner_lsb = {numpy.max(numpy.abs(each[1:-1])):.4f}")
        print(f"hits_per_code = {min(len(values) for values in codes.values()) / CODES:.0f}")
        print(f"dnl_lsb = {dnl_lsb(codes):.4f}")
    else:
        print(f"agreement_lsb = {agreement(folder, vdd, args.channel_minutes):d}")
    return 0


if __name__ == "__main__":
    measure.command(main)
