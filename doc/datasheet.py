"""Draws the datasheet's plots (doc/datasheet_*.png) from the logs of a signoff run of signoff/pestac.toml."""

import argparse
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pestac import measure, model  # noqa: E402
from pestac.measure import MeasurementError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ff_hot": "#d62728"}
NOISE_TERMS = [("reset_stage_uv", "stage reset"), ("source_stage_uv", "stage source"),
               ("reset_reference_uv", "reference reset"), ("source_reference_uv", "reference source"),
               ("comparator_uv", "comparator")]

CONVERSION = re.compile(r"^\* stage ([12]) event (\S+) ns delay (\S+) ns code (\d+) hit ([01])$")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
AGREEMENT = re.compile(r"^\* stage ([12]) delay (\S+) ns channel (\d+) model (\d+)$")


# Log readers

def conversions(text):
    """(stage, delay in ns, code) of each conversion line of a channel or linearity log."""
    found = []
    for line in text.splitlines():
        if not line.startswith("* stage"):
            continue
        match = CONVERSION.match(line.strip())
        if not match:
            raise MeasurementError(f"unreadable conversion line: {line!r}")
        stage, _, delay, code, hit = match.groups()
        if hit != "1":
            raise MeasurementError(f"conversion without HIT: {line!r}")
        found.append((int(stage), float(delay), int(code)))
    if not found:
        raise MeasurementError("no conversion lines")
    return found


def figures(text, names):
    """Printed figures 'name = value' of a log; every name asked for must be there."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"missing figures: {', '.join(missing)}")
    return {name: values[name] for name in names}


def residues(found, stage):
    """Delays of a stage and each code's distance from the stage's best-fit line, in LSB."""
    picked = sorted((delay, code) for one, delay, code in found if one == stage)
    if len(picked) < 3:
        raise MeasurementError(f"stage {stage} has {len(picked)} conversions, a line needs three")
    delays, codes = numpy.array(picked).T
    slope, offset = measure.fit_line(delays, codes)
    return delays, codes - (slope * delays + offset)


def agreement(text):
    """(stage, delay in ns, channel code, model code) of each line of the model bench's log."""
    found = []
    for line in text.splitlines():
        if not line.startswith("* stage"):
            continue
        match = AGREEMENT.match(line.strip())
        if not match:
            raise MeasurementError(f"unreadable agreement line: {line!r}")
        stage, delay, channel, fitted = match.groups()
        found.append((int(stage), float(delay), int(channel), int(fitted)))
    if not found:
        raise MeasurementError("no agreement lines")
    return found


def density(texts):
    """DNL of each code of each stage from the model bench logs of one code-density test."""
    codes = {1: [], 2: []}
    for text in texts:
        for one in model.read_conversions(text):
            codes[one.stage].append(one.code)
    table = {}
    for stage, found in codes.items():
        if len(found) < measure.CODES:
            raise MeasurementError(f"stage {stage} has {len(found)} conversions, fewer than its codes")
        table[stage] = model.dnl(numpy.array(found), len(found) / measure.CODES)
    return table


# Plots

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def plot_transfer(pairs, out):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 4.2))
    line = numpy.linspace(0, 20, 2)
    axes.plot(line, line / measure.LSB_NS, color="#999999", lw=0.8, label="ideal, 156.25 ps LSB")
    for stage, marker in ((1, "o"), (2, "s")):
        picked = [(delay, channel, fitted) for one, delay, channel, fitted in pairs if one == stage]
        delays, channel, fitted = zip(*picked)
        axes.plot(delays, channel, marker, mfc="none", label=f"stage {stage}, transistors (extracted core)")
        axes.plot(delays, fitted, "x" if stage == 1 else "+", color="black", label=f"stage {stage}, model")
    axes.set_xlabel("EVENT to falling STOP (ns)")
    axes.set_ylabel("code")
    axes.set_xlim(0, 20)
    axes.set_ylim(0, 128)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title("Transfer at tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_inl(by_corner, out):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for index, stage in enumerate((1, 2)):
        for corner, found in by_corner.items():
            delays, values = residues(found, stage)
            axes[index].plot(delays, values, "o-", color=COLOURS[corner], ms=4, label=corner)
        axes[index].axhspan(-2, 2, color="#eeeeee", zorder=0)
        axes[index].set_title(f"stage {stage}", fontsize=9)
        axes[index].set_xlabel("delay (ns)")
        axes[index].grid(alpha=0.3)
    axes[0].set_ylabel("INL (LSB), limit ±2 shaded")
    axes[0].set_ylim(-2.2, 2.2)
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_dnl(by_corner, out):
    plt = pyplot()
    figure, axes = plt.subplots(len(by_corner), 1, figsize=(7, 1.9 * len(by_corner) + 0.4), sharex=True, squeeze=False)
    for row, (corner, table) in enumerate(by_corner.items()):
        axis = axes[row][0]
        for stage, offset in ((1, -0.2), (2, 0.2)):
            axis.bar(numpy.arange(measure.CODES) + offset, table[stage], width=0.4, label=f"stage {stage}")
        axis.axhline(0.8, color="#888888", lw=0.6, ls="--")
        axis.axhline(-0.8, color="#888888", lw=0.6, ls="--")
        axis.set_ylim(-1, 1)
        axis.set_ylabel(f"{corner}\nDNL (LSB)", fontsize=8)
        axis.grid(alpha=0.3)
    axes[0][0].legend(fontsize=7, ncol=2)
    axes[-1][0].set_xlabel("code")
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def plot_noise(by_corner, out):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.5, 3.4))
    width = 0.8 / len(by_corner)
    for index, (corner, values) in enumerate(by_corner.items()):
        slope = values["stage_slope_uv_per_ps"]
        heights = [values[name] / slope for name, _ in NOISE_TERMS] + [values["timing_noise_ps"]]
        axes.bar(numpy.arange(len(heights)) + (index - (len(by_corner) - 1) / 2) * width, heights, width,
                 color=COLOURS[corner], label=corner)
    axes.set_xticks(range(len(NOISE_TERMS) + 1), [label for _, label in NOISE_TERMS] + ["total (rss)"], fontsize=7)
    axes.axhline(40, color="#888888", lw=0.6, ls="--")
    axes.axhline(20, color="#888888", lw=0.6, ls=":")
    axes.set_ylabel("ps rms (estimate from .noise)")
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


# Sources in a run folder

def log(runs, bench, corner, name):
    """A bench's log, from the first of the run folders that has it."""
    for run in runs:
        path = Path(run) / "spec" / bench / corner / name
        if path.is_file():
            return path.read_text()
    raise MeasurementError(f"no run folder has spec/{bench}/{corner}/{name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs="+", default=[str(ROOT / "build/signoff/pestac")],
                        help="signoff out folders of pestac.toml runs")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    out = Path(args.out)

    linearity = {corner: conversions(log(args.run, "linearity", corner, "post.log")) for corner in CORNERS}
    plot_transfer(agreement(log(args.run, "model", "tt", "command.log")), out / "datasheet_transfer.png")
    plot_inl(linearity, out / "datasheet_inl.png")
    tests = {corner: density([log(args.run, "code_density", corner, f"density{part}.log") for part in range(model.DENSITY_SPLIT)])
             for corner in CORNERS}
    plot_dnl(tests, out / "datasheet_dnl.png")
    names = [name for name, _ in NOISE_TERMS] + ["stage_slope_uv_per_ps", "timing_noise_ps"]
    noise = {corner: figures(log(args.run, "noise", corner, "command.log"), names) for corner in CORNERS}
    plot_noise(noise, out / "datasheet_noise.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
