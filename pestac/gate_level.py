"""Gate-level run of the routed conversion control with the flow's delays, and its stop aperture."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from pestac import fit, nominal
from pestac.measure import MeasurementError, gray_to_binary

ROOT = Path(__file__).resolve().parent.parent
RESULTS = Path("results/sky130hd/pestac_ctrl/base")
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CELL_MODELS = ("sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v",
               "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v")
SOURCES = ("bench_rtl/pestac_gate_level_bench.sv", "bench_rtl/pestac_bench.sv", "model/pestac_model.sv")

CORNERS = {"slow": "ss_100C_1v60", "typical": "tt_025C_1v80", "fast": "ff_n40C_1v95"}
APERTURE_CORNERS = ("slow", "fast")

LSB_PS = fit.LSB_NS * 1000.0
# Routed logic's share of the offset budget
SHARE_PS = 20.0

# Sources of bench_rtl/pestac_gate_level_bench.sv, in ps
STOP_FIRST_FALL_PS = 2750.0
STOP_PERIOD_PS = 20000.0
FRAME_FIRST_PS = 45800.0
FRAME_PERIOD_PS = 2000000.0
READ_AFTER_PS = 900000.0
PHOTON_AFTER_FRAME_PS = 200000.0

# Delays to the falling STOP that must end the charge, in ps. Every delay runs in two frames in a row,
# so that each stage converts it.
NEAR_STOP_PS = (50.0, 100.0, 200.0, 300.0, 19700.0, 19800.0, 19900.0)
RANGE_PS = tuple((6.5 + 18 * k) * LSB_PS for k in range(7))

# One Icarus run converts 28 photons in about 60 us of simulated time.
RUN_SECONDS = 600

EDGE = re.compile(r"^edge (event|stop|charge1|charge2) (rise|fall) (\d+(?:\.\d+)?)$")
BANK = re.compile(r"^bank (\d+(?:\.\d+)?) (\d+) ([01]) (\d+) ([01])$")
EVENTS = re.compile(r"^events (\d+)$")
STOP_FLOP = re.compile(r"^finish\\\[\d\\\]")
KEYWORD_PORT = re.compile(r"(?<![\\\w.$\[])event(?![\w.$\[])")
# Lines of the model bench and of Icarus that carry nothing to measure
QUIET = re.compile(r"^(VCD info|.*: \$finish called at )")


class GateLevelError(ValueError):
    pass


@dataclass(frozen=True)
class Photon:
    frame: int
    time_ps: float
    delay_ps: float
    near_stop: bool


def plan():
    """Photons of one run, one a frame, each placed its delay before a falling STOP."""
    photons = []
    delays = [(delay, False) for delay in RANGE_PS] + [(delay, True) for delay in NEAR_STOP_PS]
    for index, (delay, near_stop) in enumerate(delays):
        for repeat in range(2):
            frame = 2 * index + repeat
            earliest = FRAME_FIRST_PS + frame * FRAME_PERIOD_PS + PHOTON_AFTER_FRAME_PS + STOP_PERIOD_PS
            fall = STOP_FIRST_FALL_PS + math.ceil((earliest - STOP_FIRST_FALL_PS) / STOP_PERIOD_PS) * STOP_PERIOD_PS
            photons.append(Photon(frame, fall - delay, delay, near_stop))
    return photons


def events_text(photons):
    return "".join(f"{photon.time_ps:.1f}\n" for photon in photons)


def allowed_codes(delay_ps, share_ps=SHARE_PS):
    """Codes that a delay may read with the routed logic's share either way, floor(delay / LSB)."""
    low = max(0, math.floor((delay_ps - share_ps) / LSB_PS))
    high = min(127, math.floor((delay_ps + share_ps) / LSB_PS))
    return set(range(low, high + 1))


# Aperture

def parse_aperture(text):
    """{stop flip-flop: centre of its aperture in ps after the falling STOP} from flow/gate_level.tcl.

    Times count from the EVENT and STOP pins. A photon at x after the falling STOP reaches D at x plus
    its delay from the EVENT pin. The setup check fails for arrivals after its required time and the
    hold check for arrivals before its own, each counted from the STOP pin's edge of that check, so the
    aperture runs between the two and its centre is their mean less the photon's delay.
    """
    sections = {}
    current = None
    for line in text.splitlines():
        if match := re.match(r"^aperture (\S+) (max|min)$", line.strip()):
            current = (match.group(1), match.group(2))
            if current in sections:
                raise GateLevelError(f"aperture section {line.strip()!r} repeats")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)

    if not sections:
        raise GateLevelError("no aperture sections in the OpenSTA output")

    centres = {}
    for flop in sorted({flop for flop, _ in sections}):
        window = []
        for delay in ("max", "min"):
            if (flop, delay) not in sections:
                raise GateLevelError(f"no {delay} check of {flop}")
            window.append(aperture_edge("\n".join(sections[flop, delay]), delay))
        centres[flop] = 1000.0 * (window[0] + window[1]) / 2.0
    return centres


def aperture_edge(report, delay):
    """The photon time, in ns after the falling STOP at the pins, at which one check starts to fail."""
    def times(pattern):
        return re.findall(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+" + pattern + "$", report, re.M)

    launch = times(r"clock event \(rise edge\)")
    capture = times(r"clock replica \(rise edge\)")
    event_pin = times(r"\^ event \(in\)")
    stop_pin = times(r"v stop \(in\)")
    arrival = re.findall(r"^\s*(-?\d+\.\d+)\s+data arrival time$", report, re.M)
    required = re.findall(r"^\s*(-?\d+\.\d+)\s+data required time$", report, re.M)
    check = "library setup time" if delay == "max" else "library hold time"
    if check not in report:
        raise GateLevelError(f"the {delay} report has no {check}")
    if any(len(found) != 1 for found in (launch, capture, event_pin, stop_pin)) or not arrival or not required:
        raise GateLevelError(f"cannot read the {delay} aperture report")
    # The summary repeats both times, the arrival with a minus sign.
    if len({abs(float(time)) for time in arrival}) != 1 or len({float(time) for time in required}) != 1:
        raise GateLevelError(f"the {delay} aperture report gives two arrival or required times")

    launch_ns = float(launch[0][1])
    capture_ns = float(capture[0][1])
    # The hold check belongs to the falling STOP with the photon, the setup check to the next one.
    if (capture_ns != launch_ns) if delay == "min" else not capture_ns > launch_ns:
        raise GateLevelError(f"the {delay} check captures at {capture_ns} ns against a launch at {launch_ns} ns")
    stop_ns = float(stop_pin[0][1])
    event_ns = float(event_pin[0][1])
    if not (stop_ns >= capture_ns and event_ns >= launch_ns):
        raise GateLevelError(f"the {delay} report has a pin edge before its clock edge")
    return (float(required[0]) - stop_ns) - (abs(float(arrival[0])) - event_ns)


# Icarus output

def parse_run(text):
    """Edges {name: [(time, 'rise'|'fall')]}, bank readings and the EVENT count of one Icarus run."""
    edges = {name: [] for name in ("event", "stop", "charge1", "charge2")}
    banks = []
    events = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or QUIET.match(line):
            continue
        if match := EDGE.match(line):
            edges[match.group(1)].append((float(match.group(3)), match.group(2)))
        elif match := BANK.match(line):
            time, code1, hit1, code2, hit2 = match.groups()
            try:
                codes = {1: gray_to_binary(int(code1)), 2: gray_to_binary(int(code2))}
            except MeasurementError as error:
                raise GateLevelError(f"line {number}: {error}")
            banks.append((float(time), {1: (codes[1], int(hit1)), 2: (codes[2], int(hit2))}))
        elif match := EVENTS.match(line):
            events = int(match.group(1))
        else:
            raise GateLevelError(f"line {number}: cannot read {line!r}")
    if events is None:
        raise GateLevelError("the run did not finish (no events line)")
    return edges, banks, events


def charge_pulses(edges, name, first_event):
    """(rise, fall) pairs of one CHARGE output; the first fall may come from the start-up value."""
    pulses = []
    rise = None
    for time, kind in edges[name]:
        if kind == "rise":
            if rise is not None:
                raise GateLevelError(f"{name} rises twice, at {rise} and {time} ps")
            rise = time
        elif rise is None:
            if time >= first_event:
                raise GateLevelError(f"{name} falls at {time} ps without rising")
        else:
            pulses.append((rise, time))
            rise = None
    if rise is not None:
        raise GateLevelError(f"{name} rises at {rise} ps and never falls")
    return pulses


def measure(photons, text):
    """Width errors {(stage, delay): ps} and readings [(photon, stage, code, hit)] of one run."""
    edges, banks, events = parse_run(text)
    if events != len(photons):
        raise GateLevelError(f"the bench read {events} EVENTs, the plan has {len(photons)}")
    event_times = [time for time, kind in edges["event"] if kind == "rise"]
    if len(event_times) != len(photons) or any(abs(time - photon.time_ps) > 0.5
                                               for time, photon in zip(event_times, photons)):
        raise GateLevelError("the EVENT edges differ from the plan")
    stop_falls = [time for time, _ in edges["stop"]]

    # Stage of each frame
    # The observer swaps every frame, so a frame without a CHARGE pulse takes its stage from the others.
    pulses = {stage: charge_pulses(edges, f"charge{stage}", event_times[0]) for stage in (1, 2)}
    taken = {}
    for stage, stage_pulses in pulses.items():
        for rise, fall in stage_pulses:
            frame = frame_of(rise)
            if frame in taken:
                raise GateLevelError(f"frame {frame} has two CHARGE pulses")
            taken[frame] = (stage, rise, fall)
    if not taken:
        raise GateLevelError("no CHARGE pulse in the run")
    parity = {(frame + stage) % 2 for frame, (stage, _, _) in taken.items()}
    if len(parity) != 1:
        raise GateLevelError("the stages do not alternate from frame to frame")
    offset = parity.pop()

    widths = {}
    readings = []
    for photon in photons:
        stage = 1 if (offset - photon.frame) % 2 == 1 else 2
        if photon.frame in taken and taken[photon.frame][0] != stage:
            raise GateLevelError(f"frame {photon.frame}: CHARGE{taken[photon.frame][0]}, stage {stage} expected")

        if not photon.near_stop:
            if photon.frame not in taken:
                raise GateLevelError(f"no CHARGE pulse for the photon at {photon.time_ps} ps")
            _, rise, fall = taken[photon.frame]
            later = [time for time in stop_falls if time > photon.time_ps]
            if not later:
                raise GateLevelError(f"no falling STOP after the photon at {photon.time_ps} ps")
            widths.setdefault((stage, photon.delay_ps), []).append((fall - rise) - (later[0] - photon.time_ps))

        read = FRAME_FIRST_PS + (photon.frame + 1) * FRAME_PERIOD_PS + READ_AFTER_PS
        bank = [values for time, values in banks if abs(time - read) < 1.0]
        if len(bank) != 1:
            raise GateLevelError(f"no bank reading at {read} ps for the photon at {photon.time_ps} ps")
        code, hit = bank[0][stage]
        readings.append((photon, stage, code, hit))
    return widths, readings


def frame_of(time_ps):
    return math.floor((time_ps - FRAME_FIRST_PS) / FRAME_PERIOD_PS)


def code_errors(readings):
    """Readings without HIT or outside the codes that their delay allows, as sentences."""
    errors = []
    for photon, stage, code, hit in readings:
        allowed = allowed_codes(photon.delay_ps)
        if not hit or code not in allowed:
            errors.append(f"stage {stage}, {photon.delay_ps / 1000:.3f} ns: code {code}, HIT {hit}, "
                          f"allowed {min(allowed)} to {max(allowed)}")
    return errors


def worst(values):
    """The value furthest from zero, the earlier one on a tie."""
    values = list(values)
    if not values:
        raise GateLevelError("nothing to take the worst of")
    return max(values, key=abs)


# Tools

def run_tool(command, log, env=None, timeout=RUN_SECONDS):
    try:
        done = subprocess.run(command, capture_output=True, text=True, env=env, timeout=timeout)
    except FileNotFoundError:
        raise GateLevelError(f"{command[0]} is not installed")
    except subprocess.TimeoutExpired:
        raise GateLevelError(f"{command[0]} ran out of its {timeout} s")
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise GateLevelError(f"{command[0]} failed, see {log}")
    return done.stdout + done.stderr


def check_annotation(text, log):
    """Icarus prints SDF problems as warnings and goes on, so every one of them fails the run."""
    problems = [line for line in text.splitlines() if line.startswith("SDF")]
    if problems:
        raise GateLevelError(f"Icarus could not apply the SDF ({len(problems)} messages, first {problems[0]!r}, "
                             f"see {log})")


def corner_run(run, corner, folder, program, parameters, events):
    results = Path(run) / RESULTS
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise GateLevelError("PDK_ROOT is not set")
    sdf = folder / f"pestac_ctrl_{corner}.sdf"
    env = dict(os.environ, PESTAC_LIBERTY=str(Path(pdk) / LIBERTY.format(CORNERS[corner])),
               PESTAC_NETLIST=str(results / "6_final.v"), PESTAC_SPEF=str(results / "6_final.spef"),
               PESTAC_SDC=str(ROOT / "flow/gate_level.sdc"), PESTAC_SDF=str(sdf))
    for name in ("PESTAC_LIBERTY", "PESTAC_NETLIST", "PESTAC_SPEF"):
        if not Path(env[name]).is_file():
            raise GateLevelError(f"{env[name]} is missing")
    sta = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/gate_level.tcl")],
                   folder / f"sta_{corner}.log", env=env)
    if not sdf.is_file():
        raise GateLevelError(f"OpenSTA wrote no {sdf}")
    text = sdf.read_text()
    renamed = folder / f"pestac_ctrl_{corner}_icarus.sdf"
    renamed.write_text(sampled_sdf(icarus_sdf(text), sampling_shifts(text)))
    centres = parse_aperture(sta)

    log = folder / f"icarus_{corner}.log"
    text = run_tool(["vvp", "-n", str(program), f"+sdf={renamed}", f"+parameters={parameters}", f"+events={events}"],
                    log)
    check_annotation(text, log)
    widths, readings = measure(plan(), text)
    return centres, widths, readings


# Names for Icarus
# Icarus takes the dots and slashes of escaped names for hierarchy, in the netlist and in the SDF alike,
# so both get plain names for every escaped one.

def plain_name(raw):
    return "x_" + re.sub(r"[^A-Za-z0-9_]", "_", raw)


def icarus_netlist(text):
    """The final netlist with the port event escaped and plain names for the other escaped names."""
    # OpenROAD writes the port event unescaped, and event is a Verilog keyword.
    text, count = KEYWORD_PORT.subn(r"\\event ", text)
    if count == 0:
        raise GateLevelError("the netlist has no port event")

    names = {}

    def rename(match):
        raw = match.group(1)
        if raw == "event":
            return match.group(0)
        names.setdefault(plain_name(raw), set()).add(raw)
        return plain_name(raw) + " "

    text = re.sub(r"\\(\S+) ", rename, text)
    clashes = [name for name, raws in names.items() if len(raws) > 1]
    if clashes:
        raise GateLevelError(f"escaped names clash as {clashes[0]}")
    # Sampling instant of the stop flip-flops
    # Icarus takes D at the clock edge, where the kit's flip-flop decides at the centre of its setup-hold
    # window, up to about 0.1 ns earlier. Each stop flip-flop's D therefore passes a buffer whose delay
    # is that offset (sampling_cells), so that a photon near a falling STOP converts as the aperture
    # that OpenSTA gives. Icarus leaves the SDF's wire delays into D unused, so a buffer it is.
    buffers = []

    def sampled(match):
        stage = match.group(2)
        buffers.append(f" sky130_fd_sc_hd__buf_1 x_sampling_{stage} (.A({match.group(3)}), "
                       f".X(x_sampling_data_{stage}));\n")
        return f"wire x_sampling_data_{stage};\n {match.group(1)}(.D(x_sampling_data_{stage})"

    text = re.sub(r"(sky130_fd_sc_hd__dfrtp_\w+ x_finish_(\d)___\S*\s+)\(\.D\((\S+) \)", sampled, text)
    if len(buffers) != 2:
        raise GateLevelError(f"the netlist has {len(buffers)} stop flip-flops, not two")
    text = text.replace("endmodule", "".join(buffers) + "endmodule", 1)

    # Icarus scales the SDF's wire delays by the timescale of the module that holds the wires.
    return "`timescale 1ns/1ps\n" + text


def icarus_sdf(text):
    """The SDF with the same plain names for escaped instance names as icarus_netlist gives."""
    def instance(match):
        return f"(INSTANCE {sdf_path(match.group(1), False)})"

    def interconnect(match):
        return f"(INTERCONNECT {sdf_path(match.group(1), True)} {sdf_path(match.group(2), True)}"

    text = re.sub(r"\(INSTANCE ([^()\s]+)\)", instance, text)
    text = re.sub(r"\(INTERCONNECT ([^()\s]+) ([^()\s]+)", interconnect, text)

    # The bench drives the input pins with steps, and OpenSTA's delay from an input port is that of the
    # driving cell that stands for the source, so it is left out and every time counts from the pins.
    text = re.sub(r"^\s*\(INTERCONNECT [^()\s/]+ [^()]*(?:\([^()]*\)\s*)+\)\n", "", text, flags=re.M)

    # Icarus has no timing checks, and reads no operating point without a typical value.
    text = re.sub(r"^\s*\((VOLTAGE|PROCESS|TEMPERATURE) [^()]*\)\n", "", text, flags=re.M)
    return drop_blocks(text, "TIMINGCHECK")


def sampling_shifts(text):
    """{stop flip-flop: ns} from the centre of its setup-hold window for a rising D back to its clock edge."""
    shifts = {}
    for block in text.split("(CELL")[1:]:
        instance = re.search(r"\(INSTANCE ([^()\s]*)\)", block)
        if not instance or not STOP_FLOP.match(instance.group(1)):
            continue
        checks = {}
        for check in ("SETUP", "HOLD"):
            found = re.findall(rf"\({check} \(posedge D\) \(posedge CLK\) \((-?[\d.]+):(-?[\d.]+):(-?[\d.]+)\)\)", block)
            if len(found) != 1:
                raise GateLevelError(f"the SDF has no single {check} of a rising D at {instance.group(1)}")
            checks[check] = float(found[0][1])
        shifts[instance.group(1)] = (checks["SETUP"] - checks["HOLD"]) / 2.0
    if len(shifts) != 2:
        raise GateLevelError(f"the SDF has checks for {len(shifts)} stop flip-flops, not two")
    return shifts


def sampled_sdf(text, shifts):
    """An SDF from icarus_sdf with each stop flip-flop's D behind its sampling buffer."""
    # The wire into D now ends at the buffer, and holds a fraction of a ps.
    text, count = re.subn(r"^\s*\(INTERCONNECT \S+ x_finish_\d___\S*/D (?:\([^()]*\)\s*)+\)\n", "", text, flags=re.M)
    text = text.rstrip()
    if count != 2 or not text.endswith(")"):
        raise GateLevelError("the SDF does not reach each stop flip-flop's D once, or does not close")
    return text[:-1] + sampling_cells(shifts) + ")\n"


def sampling_cells(shifts):
    """SDF cells of the buffers that icarus_netlist puts before each stop flip-flop's D."""
    cells = []
    for instance, shift in sorted(shifts.items()):
        stage = re.search(r"\d", instance).group(0)
        value = f"({shift:.4f}:{shift:.4f}:{shift:.4f})"
        cells.append(f' (CELL\n  (CELLTYPE "sky130_fd_sc_hd__buf_1")\n  (INSTANCE x_sampling_{stage})\n'
                     f"  (DELAY\n   (ABSOLUTE\n    (IOPATH A X {value} {value})\n   )\n  )\n )\n")
    return "".join(cells)


def drop_blocks(text, keyword):
    """The text without each (KEYWORD ...) block and its nested parentheses."""
    kept = []
    place = 0
    while (start := text.find(f"({keyword}", place)) >= 0:
        depth = 0
        for end in range(start, len(text)):
            depth += {"(": 1, ")": -1}.get(text[end], 0)
            if depth == 0:
                break
        else:
            raise GateLevelError(f"an SDF {keyword} block does not close")
        kept.append(text[place:start])
        place = end + 1
    return "".join(kept) + text[place:]


def sdf_path(token, pin):
    """One SDF path, an instance or an instance and its pin, or a port of the top, with plain names."""
    parts = re.split(r"(?<!\\)/", token)
    instances = parts[:-1] if pin else parts
    renamed = [plain_name(re.sub(r"\\(.)", r"\1", part)) if "\\" in part else part for part in instances]
    return "/".join(renamed + parts[len(instances):])


def compile_bench(run, folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise GateLevelError("PDK_ROOT is not set")
    netlist = Path(run) / RESULTS / "6_final.v"
    if not netlist.is_file():
        raise GateLevelError(f"{netlist} is missing")
    wrapper = folder / "pestac_ctrl_final.v"
    wrapper.write_text(icarus_netlist(netlist.read_text()))
    program = folder / "gate_level.vvp"
    run_tool(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-Wno-timescale", "-DUNIT_DELAY=",
              "-s", "pestac_gate_level_bench", "-o", str(program)]
             + [str(ROOT / source) for source in SOURCES] + [str(wrapper)]
             + [str(Path(pdk) / model) for model in CELL_MODELS], folder / "iverilog.log")
    return program


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of flow/run_flow.py")
    parser.add_argument("--out", type=Path, help="work folder, the run folder's gate_level by default")
    args = parser.parse_args(argv)

    try:
        log = args.run / "flow.log"
        if not log.is_file() or log.read_text().splitlines()[-1:] != ["exit status 0"]:
            raise GateLevelError(f"the flow in {args.run} did not finish cleanly")
        folder = (args.out or args.run / "gate_level").resolve()
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)

        parameters = folder / "nominal_parameters.txt"
        parameters.write_text(nominal.parameters().text("nominal"))
        events = folder / "events.txt"
        events.write_text(events_text(plan()))
        program = compile_bench(args.run, folder)

        centres = {}
        widths = []
        errors = []
        for corner in CORNERS:
            corner_centres, corner_widths, readings = corner_run(args.run, corner, folder, program, parameters,
                                                                 events)
            centres[corner] = corner_centres
            values = [value for group in corner_widths.values() for value in group]
            widths += values
            errors += [f"{corner}, {error}" for error in code_errors(readings)]
            codes = ", ".join(f"{photon.delay_ps / 1000:g} ns {code}" for photon, _, code, _ in readings
                              if photon.near_stop)
            print(f"{corner}: CHARGE width - delay {min(values):+.1f} to {max(values):+.1f} ps over {len(values)} "
                  f"photons, aperture centre " + ", ".join(f"{flop} {centre:+.1f} ps"
                                                           for flop, centre in corner_centres.items()))
            print(f"{corner}: codes near a falling STOP: {codes}")
        for error in errors:
            print(f"code error: {error}")

        print(f"charge_width_error_ps = {worst(widths):.2f}")
        print(f"aperture_centre_ps = {worst(c for corner in APERTURE_CORNERS for c in centres[corner].values()):.2f}")
        print(f"code_errors = {len(errors)}")
    except (GateLevelError, OSError) as error:
        print(f"gate level: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
