#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# measure_core.py   current gain of the buffer core
# ---------------------------------------------------------------------------
"""Reads the pin and output currents that benches/cbuf_core_mirror.sp wrote
into its run folder and prints current_gain."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_values, report  # noqa: E402

DRIVES = ("pos", "neg")
NAMES = [f"{pin}_{drive}_a" for drive in DRIVES for pin in ("ap", "an", "op", "on")]

# below this change of differential pin current the two drives count as one
SMALLEST_DRIVE = 1e-9


def current_gain(values):
    """Change of the differential current into the outputs over the change
    of the differential current out of the pins, between the two drives.
    A pin current is the one drawn out of the core at the pin and an output
    current the one drawn into it at the output, so a pin pulled harder
    draws more current into the output on its own side."""
    def differential(drive, first, second):
        return values[f"{first}_{drive}_a"] - values[f"{second}_{drive}_a"]

    pins = differential("pos", "ap", "an") - differential("neg", "ap", "an")
    outputs = differential("pos", "op", "on") - differential("neg", "op", "on")
    if abs(pins) < SMALLEST_DRIVE:
        raise MeasureError("the two drives give the same differential pin current")
    return outputs / pins


def figures(folder):
    values = read_values(os.path.join(folder, "cbuf_core_mirror.txt"), NAMES)
    return {"current_gain": current_gain(values)}


def main(argv):
    if len(argv) != 1:
        print("usage: measure_core.py", file=sys.stderr)
        return 2
    return report(figures, "measure_core.py")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
