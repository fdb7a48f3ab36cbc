"""Nominal model parameters, for the logic's benches: ideal ramps of the specification's LSB, no offset."""

import argparse
import sys
from pathlib import Path

import numpy

from pestac import fit

# Stage slope of the design, 21 uV/ps, and a reference forty times slower
SLOPE_V_PER_NS = 0.021
REFERENCE_RATIO = 40.0
DECISION_NS = 2.0
# Offset levels span the held range, so the model's level checks are met.
OFFSET_LEVELS_V = (0.0, 0.45)


def parameters(lsb_ns=fit.LSB_NS):
    """Ramps whose crossings fall exactly on codes of lsb_ns, from 0 V at the end of the charge."""
    steps = fit.RAMP_EDGES * fit.TABLE_STEPS_PER_EDGE + 1
    times = numpy.arange(steps) * fit.CLK_NS / fit.TABLE_STEPS_PER_EDGE
    # one LSB of stage voltage per CLK period of the reference
    reference = times * SLOPE_V_PER_NS * lsb_ns / fit.CLK_NS
    flat = {stage: 0.0 for stage in (1, 2)}
    return fit.Parameters(pedestal=dict(flat), slope={1: SLOPE_V_PER_NS, 2: SLOPE_V_PER_NS}, delay=dict(flat),
                          droop=dict(flat), offsets={stage: [(level, 0.0) for level in OFFSET_LEVELS_V] for stage in (1, 2)},
                          decision_ns=DECISION_NS, reference=reference)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameter file to write")
    args = parser.parse_args(argv)
    Path(args.parameters).write_text(parameters().text("nominal"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
