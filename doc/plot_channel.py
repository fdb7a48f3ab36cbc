"""Plots the held nodes, the reference ramp and COMP of one channel run (doc/channel_tt.png)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pestac.measure import read_wrdata  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a channel run, holding channel_analog.dat")
    parser.add_argument("--out", default=str(Path(__file__).parent / "channel_tt.png"))
    parser.add_argument("--netlist", default="extracted core", help="what the run simulated, for the title")
    args = parser.parse_args()
    wave = read_wrdata(Path(args.run) / "channel_analog.dat")
    time = wave["time"] * 1e6

    figure, (held, comp) = plt.subplots(2, 1, figsize=(8, 4.5), sharex=True, height_ratios=[3, 1])
    held.plot(time, wave["v(xchan.vo1)"], label="VO1")
    held.plot(time, wave["v(xchan.vo2)"], label="VO2")
    held.plot(time, wave["v(xchan.vref)"], label="VREF")
    held.set_ylabel("V")
    held.legend(loc="upper right", ncol=3)
    held.grid(alpha=0.3)
    comp.plot(time, wave["v(comp)"], color="black", linewidth=0.8)
    comp.set_ylabel("COMP (V)")
    comp.set_xlabel("time (us)")
    comp.grid(alpha=0.3)
    figure.suptitle(f"Channel bench at tt, {args.netlist}: 18, 2, 2 and 18 ns photons in frames 0 to 3")
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)


if __name__ == "__main__":
    main()
