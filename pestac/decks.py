"""Deck text for the command benches: project files read in, with the blocks that signoff supplies left out."""

import os
import re
import subprocess
from pathlib import Path

from pestac.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"""^\s*\.inc\w*\s+['"]?([^'"\s]+)""", re.I)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
# The logic's program as benches/logic_cosim.spice names it
COSIM = "$ROOT/build/rtl/pestac_bench.vvp"


def defined_cells(path):
    """Names of the subcircuits in a netlist, lower case."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return {match[1].lower() for match in map(SUBCKT.match, text.split("\n")) if match}


def inline(path, leave_out=(), title=False):
    """Lines of a deck or block file with its .include files read in, relative to the file that names them.

    Subcircuits named in leave_out are dropped, so that those of $SIGNOFF_NETLIST are simulated. With title, the
    first line is a deck's title line and is dropped too.
    """
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if title:
        lines = lines[1:]
    kept, skipping = [], None
    for line in lines:
        if skipping:
            if ENDS.match(line):
                skipping = None
            continue
        if (match := SUBCKT.match(line)) and match[1].lower() in leave_out:
            skipping = match[1]
            continue
        if match := INCLUDE.match(line):
            kept += inline(path.parent / os.path.expandvars(match[1]), leave_out)
            continue
        if line.strip().lower() == ".end":
            continue
        kept.append(line)
    if skipping:
        raise MeasurementError(f"{path}: .subckt {skipping} has no .ends")
    return kept


def link_logic(folder, text):
    """Deck text whose d_cosim program is linked into the run folder. ngspice lowers the case of a path in
    d_cosim's sim_args, so the deck names the link."""
    program = Path(folder) / "pestac_bench.vvp"
    program.unlink(missing_ok=True)
    program.symlink_to(ROOT / "build/rtl/pestac_bench.vvp")
    if text.count(COSIM) != 1:
        raise MeasurementError(f"a channel deck names the logic's program {text.count(COSIM)} times")
    return text.replace(COSIM, "./pestac_bench.vvp")


def header_lines():
    """The corner's models and the blocks under test, as signoff gives them to a command bench."""
    return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]


def start(folder, name, text):
    """Start one deck in batch mode in its folder; finish() waits for it."""
    folder = Path(folder)
    path = folder / f"{name}.spice"
    path.write_text(text)
    log = open(folder / f"{name}.log", "w")
    return name, folder, subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def finish(started, minutes=15):
    """The log of a started run. Any error, abort, non-zero exit or time-out fails."""
    name, folder, process, log = started
    try:
        code = process.wait(timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise MeasurementError(f"ngspice ran out of its {minutes} minutes on {name}") from None
    finally:
        log.close()
    text = (folder / f"{name}.log").read_text()
    bad = [line for line in text.split("\n") if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
           or "Timestep too small" in line]
    if code != 0 or bad:
        raise MeasurementError(f"ngspice failed on {name}: {bad[:2] or code}")
    return text


def run(folder, name, text, minutes=15):
    return finish(start(folder, name, text), minutes)
