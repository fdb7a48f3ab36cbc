"""Bottom codes of the whole channel: the delays at which each stage's code leaves 0, 1 and 2, found by a search."""

import argparse
import dataclasses
import os
from pathlib import Path

from pestac import decks, measure
from pestac.measure import MeasurementError
from pestac.model import stimulus

LSB_NS = measure.LSB_NS
SETUP_DECK = "benches/channel_setup.spice"
FRAME_NS = 1000.0
# Photons come late in their window, so each level is held about 170 ns before its conversion starts.
PHOTON_EDGE = 140
# First rise of FRAME in benches/channel_setup.spice
FIRST_FRAME_NS = 47.875
# Stage 1 observes the even frames and stage 2 the odd ones. The first frames after power-up read low codes
# at the bottom, so stage 2 takes its photon in frame 1 and stage 1 in frame 2, and both conversions start
# 2 us or more into the run. Stage 1's bank is read 900 ns into frame 3.
OBSERVERS = (1, 2)
PHOTON_FRAMES = {1: 2, 2: 1}
STOP_NS = FIRST_FRAME_NS + 3 * FRAME_NS + measure.READ_AFTER_FRAME_NS + 5.0

# Search
# The first step tries a grid of delays on both stages. Each later step halves every bracket wider than the
# resolution in which code k turns into k + 1, for k of 0, 1 and 2. Three later steps take the grid's brackets
# to the resolution; more are taken only where the SPAD's delay at the corner shifts the grid.
GRID_NS = (0.10, 0.25, 0.40, 0.55, 0.70)
TOP_CODE = 3
RESOLUTION_NS = 0.02
REFINE_STEPS = 5
# Code 0 must be at least 0.2 LSB wide, so each stage gets a probe under that, aimed at 0.1 LSB once the grid
# has told the SPAD's delay at the corner.
SHORT_NS = 0.2 * LSB_NS
SHORT_AIM_NS = 0.1 * LSB_NS
NODES = ["event", "stop", "frame", "charge1", "charge2", *(f"code{stage}_{bit}" for stage in (1, 2) for bit in range(7)),
         "hit1", "hit2"]


@dataclasses.dataclass
class Bracket:
    """Code k turns into k + 1 above low and at or below high, both measured delays in ns; high is None while no
    probe has read more than k."""
    code: int
    low: float
    high: float

    @property
    def width(self):
        return None if self.high is None else self.high - self.low


def falls(probes):
    """The first place where the code falls as the delay grows, as text, or None."""
    ordered = sorted(probes)
    for (delay, code), (later, later_code) in zip(ordered, ordered[1:]):
        if later_code < code:
            return f"the code falls from {code} at {delay:.4f} ns to {later_code} at {later:.4f} ns"
    return None


def brackets(probes):
    """The brackets of codes 0 to TOP_CODE - 1 from probes, a list of (delay_ns, code) of one stage.

    A probe of any code counts, so a missing code shares its bracket with its neighbour. Where the code falls as
    the delay grows, a bracket's low end can lie above its high end.
    """
    if not probes:
        raise MeasurementError("a search needs at least one probe")
    found = []
    for k in range(TOP_CODE):
        low = max((delay for delay, code in probes if code <= k), default=0.0)
        high = min((delay for delay, code in probes if code > k), default=None)
        found.append(Bracket(k, low, high))
    return found


def next_delays(probes):
    """Delays to try next on one stage: SHORT_AIM_NS while no probe lies under SHORT_NS, above the longest probe
    while code TOP_CODE is not reached, and the middle of every bracket wider than the resolution."""
    wanted = []
    tried = [delay for delay, _ in probes]
    if not any(0.0 <= delay < SHORT_NS for delay in tried):
        wanted.append(SHORT_AIM_NS)
    for bracket in brackets(probes):
        if bracket.high is None:
            delay = max(tried) + (GRID_NS[1] - GRID_NS[0])
        elif bracket.width > RESOLUTION_NS:
            delay = (bracket.low + bracket.high) / 2
        else:
            continue
        if all(abs(delay - other) > RESOLUTION_NS / 4 for other in wanted + tried):
            wanted.append(delay)
    return sorted(wanted)


def widths(probes):
    """Code 0's width, bounded from above and below, and the narrowest widths that codes 1 and 2 can have, all in
    LSB, from one stage's probes.

    Code 0 ends at the shortest probe that read more than 0, so that delay bounds its width from above, and the
    longest probe below it, which read 0, bounds it from below (0 when no probe read 0). Code k ends above the
    longest probe that read k or less, and starts at or below the shortest that read more than k - 1, so their
    distance is a lower bound of its width. A code that no probe read counts as 0 wide, and so do codes 1 and 2
    where the code falls as the delay grows.
    """
    found = brackets(probes)
    if found[0].high is None:
        raise MeasurementError("no probe read more than code 0")
    least = max((delay for delay, code in probes if code == 0 and delay < found[0].high), default=0.0)
    result = {"code0": found[0].high / LSB_NS, "code0_least": least / LSB_NS}
    for k in (1, 2):
        if falls(probes) or not any(code == k for _, code in probes):
            result[f"code{k}"] = 0.0
            continue
        result[f"code{k}"] = max(found[k].low - found[k - 1].high, 0.0) / LSB_NS
    return result


def worst(by_stage):
    """Figures of both stages: the widest code 0, the narrowest code 0 and the narrowest codes 1 and 2."""
    if set(by_stage) != {1, 2}:
        raise MeasurementError(f"the bottom codes need both stages, not {sorted(by_stage)}")
    for stage, probes in by_stage.items():
        if not any(0.0 <= delay < SHORT_NS for delay, _ in probes):
            raise MeasurementError(f"stage {stage} has no probe under {SHORT_NS * 1e3:.1f} ps")
    each = {stage: widths(probes) for stage, probes in by_stage.items()}
    return {"code0_width_lsb": max(one["code0"] for one in each.values()),
            "code0_least_lsb": min(one["code0_least"] for one in each.values()),
            "code1_width_lsb": min(one["code1"] for one in each.values()),
            "code2_width_lsb": min(one["code2"] for one in each.values())}


# Channel runs

def deck(folder, leave_out, name, delays):
    """The whole channel with one photon for each stage that has a delay. delays maps stage to programmed delay."""
    times = sorted(stimulus.photon_ns(PHOTON_FRAMES[stage], PHOTON_EDGE, delay, FRAME_NS) for stage, delay in delays.items())
    setup = decks.link_logic(folder, "\n".join(decks.inline(decks.ROOT / SETUP_DECK, leave_out)))
    nodes = " ".join(f"v({node})" for node in NODES)
    lines = [f"* Pestac bottom codes: run {name}", *decks.header_lines(), setup, stimulus.pwl(times),
             f".param frame_period={FRAME_NS:g}n",
             ".control", "set num_threads=1", "option klu", f"save {nodes}", f"tran 0.5n {STOP_NS:.3f}n",
             "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.dat {nodes}", ".endc", ".end", ""]
    return "\n".join(lines)


def taken(found, delays):
    """Measured (delay, code) of each stage's photon. Every photon must be taken by its stage, with HIT."""
    result = {}
    for stage in delays:
        mine = [one for one in found if one.stage == stage]
        if len(mine) != 1:
            raise MeasurementError(f"stage {stage} took {len(mine)} photons, not 1")
        if not mine[0].hit:
            raise MeasurementError(f"stage {stage} took the photon at {mine[0].event_ns:.3f} ns but its HIT is low")
        result[stage] = (mine[0].delay_ns, mine[0].code)
    if len(found) != len(delays):
        raise MeasurementError(f"{len(found)} photons were taken, not {len(delays)}")
    return result


def simulate(folder, leave_out, step, plans, vdd, minutes):
    """Run one step's decks side by side. Returns the measured (delay, code) of each stage in each run."""
    started = []
    try:
        for index, delays in enumerate(plans):
            name = f"bottom_{step}_{index}"
            started.append((name, delays, decks.start(folder, name, deck(folder, leave_out, name, delays))))
        results = []
        for name, delays, run in started:
            decks.finish(run, minutes)
            found = measure.conversions(measure.read_wrdata(Path(folder) / f"{name}.dat"), vdd, OBSERVERS)
            results.append(taken(found, delays))
        return results
    finally:
        for _, _, run in started:
            if run[2].poll() is None:
                run[2].kill()
                run[2].wait()


def aim_error(measured, programmed):
    """Measured less programmed delay, within half a STOP period. A photon whose EVENT came after the falling STOP
    it was aimed at is measured to the next one, a STOP period later, and still tells the SPAD's delay."""
    half = stimulus.STOP_NS / 2
    return (measured - programmed + half) % stimulus.STOP_NS - half


def search(run_step):
    """The search on both stages at once. run_step(step, plans) runs the channel for a list of {stage: programmed
    delay} and returns, for each, {stage: (measured delay, code)}. Returns each stage's probes."""
    probes = {1: [], 2: []}
    # The SPAD model's delay moves with the corner (0.27 ns more at ss_cold than at tt), so later probes aim by
    # the measured delays.
    aims = {1: [], 2: []}
    wanted = {stage: list(GRID_NS) for stage in (1, 2)}
    for step in range(REFINE_STEPS + 1):
        count = max(len(delays) for delays in wanted.values())
        if count == 0:
            break
        offset = {stage: sum(aims[stage]) / len(aims[stage]) if aims[stage] else 0.0 for stage in (1, 2)}
        plans = [{stage: delays[index] - offset[stage] for stage, delays in wanted.items() if index < len(delays)}
                 for index in range(count)]
        results = run_step(step, plans)
        if len(results) != len(plans):
            raise MeasurementError(f"step {step} returned {len(results)} runs for {len(plans)}")
        for plan, result in zip(plans, results):
            if set(result) != set(plan):
                raise MeasurementError(f"step {step} returned stages {sorted(result)} for {sorted(plan)}")
            for stage, (delay, code) in result.items():
                probes[stage].append((delay, code))
                aims[stage].append(aim_error(delay, plan[stage]))
        wanted = {stage: next_delays(probes[stage]) for stage in (1, 2)}
    return probes


def channel_steps(folder, vdd, minutes):
    """run_step for search(): each step's decks run side by side in the bench's folder."""
    leave_out = decks.defined_cells(os.environ["SIGNOFF_NETLIST"])
    return lambda step, plans: simulate(folder, leave_out, step, plans, vdd, minutes)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-minutes", type=float, default=40, help="time limit of each channel run")
    args = parser.parse_args(argv)
    probes = search(channel_steps(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]), args.run_minutes))
    for stage, found in probes.items():
        for delay, code in sorted(found):
            print(f"* stage {stage} delay {delay:.4f} ns code {code}")
    figures = worst(probes)
    for stage, found in probes.items():
        if falls(found):
            print(f"* stage {stage}: {falls(found)}")
        print(f"first_code_stage{stage}_ns = {brackets(found)[0].high:.4f}")
    for name, figure in figures.items():
        print(f"{name} = {figure:.4f}")
    return 0


if __name__ == "__main__":
    measure.command(main)
