"""Logic bench: the conversion control around the real-number model at nominal parameters, in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from pestac import nominal

ROOT = Path(__file__).resolve().parent.parent
# The bench file goes first, so its timescale covers the RTL.
SOURCES = ["bench_rtl/pestac_logic_bench.sv", "bench_rtl/pestac_bench.sv", "model/pestac_model.sv",
           "rtl/pestac_ctrl.sv", "rtl/pestac_delay.sv"]
CASES = ("normal frames", "frame after full scale", "frame with no photon", "two photons in one window",
         "photon beside a falling STOP", "FRAME arriving early", "reset in mid-frame", "PARK against RESET_REF")

FAIL = re.compile(r"^FAIL (.+?): (.+)$")
UNKNOWN = re.compile(r"^UNKNOWN (\S+) at \d+\.\d{3} ns$")
READ = re.compile(r"^read frame \d+ stage [12] code \d+ hit [01]$")
CASE = re.compile(r"^case (.+): (\d+) checks, (\d+) failed$")
RESET = re.compile(r"^reset test: (\d+) outputs unknown after reset$")
END = "logic bench finished"


class LogicError(ValueError):
    pass


def figures(text):
    """Failed checks, unknown outputs and checks made, from the bench's printed lines."""
    fail_lines = dict.fromkeys(CASES, 0)
    summaries = {}
    unknown_lines = set()
    unknowns = None
    finished = False

    for number, line in enumerate(text.splitlines(), 1):
        where = f"line {number}"
        if finished:
            raise LogicError(f"{where}: {line!r} after the end of the bench")

        if match := FAIL.match(line):
            name = match.group(1)
            if name not in fail_lines:
                raise LogicError(f"{where}: failure of unknown case {name!r}")
            if name in summaries:
                raise LogicError(f"{where}: failure of {name!r} after its summary")
            fail_lines[name] += 1
        elif match := UNKNOWN.match(line):
            if unknowns is not None or match.group(1) in unknown_lines:
                raise LogicError(f"{where}: {line!r} out of place")
            unknown_lines.add(match.group(1))
        elif READ.match(line):
            if summaries:
                raise LogicError(f"{where}: bank read after the summaries")
        elif match := CASE.match(line):
            name, checks, failed = match.group(1), int(match.group(2)), int(match.group(3))
            if name not in fail_lines or name in summaries:
                raise LogicError(f"{where}: summary of unknown or repeated case {name!r}")
            if checks == 0:
                raise LogicError(f"{where}: case {name!r} made no checks")
            if failed > checks or failed != fail_lines[name]:
                raise LogicError(f"{where}: case {name!r} counts {failed} failures of {checks} checks "
                                 f"against {fail_lines[name]} printed")
            summaries[name] = (checks, failed)
        elif match := RESET.match(line):
            if unknowns is not None or len(summaries) != len(CASES):
                raise LogicError(f"{where}: reset test out of place, or a case summary is missing")
            unknowns = int(match.group(1))
            if unknowns != len(unknown_lines):
                raise LogicError(f"{where}: {unknowns} unknown outputs against {len(unknown_lines)} printed")
        elif line == END:
            finished = True
        else:
            raise LogicError(f"{where}: cannot read {line!r}")

    if not finished or unknowns is None:
        raise LogicError("the bench did not finish")
    return {
        "failures": sum(failed for _, failed in summaries.values()),
        "reset_unknowns": unknowns,
        "checks": sum(checks for checks, _ in summaries.values()),
    }


def run(folder, root=ROOT):
    """Build and run the bench in folder, and return its figures. The log is left in folder/logic.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameters = folder / "nominal_parameters.txt"
    parameters.write_text(nominal.parameters().text("nominal"))
    program = folder / "pestac_logic_bench.vvp"
    program.unlink(missing_ok=True)

    try:
        built = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(program),
                                *(str(Path(root) / source) for source in SOURCES)], capture_output=True, text=True)
        if built.returncode != 0 or not program.is_file():
            raise LogicError(f"iverilog failed: {(built.stdout + built.stderr).strip()[:400]}")
        done = subprocess.run(["vvp", "-n", str(program), f"+parameters={parameters}"], capture_output=True,
                              text=True)
    except FileNotFoundError as error:
        raise LogicError(f"cannot start {error.filename}") from None

    # Anything on stderr lands in the text, where it cannot be read, so the run fails.
    text = done.stdout + done.stderr
    (folder / "logic.log").write_text(text)
    if done.returncode != 0:
        raise LogicError(f"vvp exited with {done.returncode}: {text.strip()[-400:]}")
    return figures(text), text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        print("logic bench: no run folder, give --folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        result, text = run(args.folder)
    except (LogicError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for line in text.splitlines():
        if line.startswith(("FAIL ", "UNKNOWN ", "case ")):
            print(line)
    print(f"checks = {result['checks']}")
    print(f"failures = {result['failures']}")
    print(f"reset_unknowns = {result['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
