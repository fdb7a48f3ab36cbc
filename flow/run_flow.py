"""Runs the conversion control through the stock OpenROAD flow, sky130hd, into one run folder."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGETS = ("finish", "drc")


def one_thread_deck(flow_home, run):
    deck = Path(flow_home) / "platforms/sky130hd/drc/sky130hd.lydrc"
    text, count = re.subn(r"^threads\(\d+\)", "threads(1)", deck.read_text(), flags=re.M)
    if count != 1:
        raise SystemExit(f"{deck}: expected one threads() line, found {count}")
    (run / "drc").mkdir()
    (run / "drc" / deck.name).write_text(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="run folder, emptied first")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise SystemExit("FLOW_HOME does not point at the OpenROAD flow scripts")

    run = args.run.resolve()
    if run.is_relative_to(Path(flow_home).resolve()):
        raise SystemExit("the run folder must lie outside FLOW_HOME")
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    one_thread_deck(flow_home, run)

    env = dict(os.environ, PESTAC_ROOT=str(ROOT), WORK_HOME=str(run), NUM_CORES=str(args.cores))
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/flow/config.mk"]

    # Flow, then the kept cells
    # The last line of flow.log is the status that pestac.flow_report reads.
    with open(run / "flow.log", "w") as log:
        status = 0
        for target in TARGETS:
            log.flush()
            status = subprocess.run(command + [target], env=env, stdout=log, stderr=subprocess.STDOUT).returncode
            if status:
                break

        if status == 0:
            log.flush()
            status = subprocess.run([sys.executable, str(ROOT / "flow/check_kept.py"), str(run)],
                                    stdout=log, stderr=subprocess.STDOUT).returncode
        log.write(f"exit status {status}\n")

    print(f"flow in {run}, exit status {status}")
    return status


if __name__ == "__main__":
    sys.exit(main())
