#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# measure_fbdac.py   DAC output step against its reference current
# ---------------------------------------------------------------------------
"""Reads the currents that benches/fbdac_out.sp wrote into its run folder
and prints i1_ratio and i2_ratio."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_values, report  # noqa: E402

NODES = ("o1p", "o1n", "o2p", "o2n")
NAMES = ["ref_a"] + [f"{node}_{level}_a" for node in NODES for level in ("high", "low")]


def output_current(values, pair):
    """I of a pair: a quarter of the change of the differential output
    current between d high and d low. The common-mode part of both nodes
    cancels, and d high must drive current into the p node."""
    high = values[f"{pair}p_high_a"] - values[f"{pair}n_high_a"]
    low = values[f"{pair}p_low_a"] - values[f"{pair}n_low_a"]
    return (high - low) / 4


def figures(folder):
    values = read_values(os.path.join(folder, "fbdac_out.txt"), NAMES)
    reference = values["ref_a"]
    if reference <= 0:
        raise MeasureError("the reference current out of ib is not positive")
    return {
        "i1_ratio": output_current(values, "o1") / reference,
        "i2_ratio": output_current(values, "o2") / reference,
    }


def main(argv):
    if len(argv) != 1:
        print("usage: measure_fbdac.py", file=sys.stderr)
        return 2
    return report(figures, "measure_fbdac.py")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
