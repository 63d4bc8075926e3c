#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# measure_loop.py   figures of the leak and overload benches
# ---------------------------------------------------------------------------
"""Reads what the leak and overload decks wrote into their run folder and
prints the figures as ``name = value`` lines."""

import os
import sys

import numpy as np

from measure import MeasureError, command, read_finite

CLOCK_PERIOD = 1e-6
FULL_SCALE = 0.1
V1_RANGE = 0.3
V2_RANGE = 0.6

LEAK_FREQUENCY = 1.0
LEAK_FLATNESS = 0.05
LEAK_STATES = [f"d{bit}_{position}" for bit in (1, 0) for position in ("neg", "mid", "pos")]

SETTLED_CYCLES = 32


# ---------------------------------------------------------------------------
# Integrator leak
# ---------------------------------------------------------------------------

def differential_resistance(frequency, voltage, current, at=LEAK_FREQUENCY,
                            flatness=LEAK_FLATNESS):
    """Resistance in parallel with the integrating capacitor at frequency
    ``at``: the inverse of the real part of the admittance that the fixture
    current into the positive node sees.

    Every other frequency of the sweep must give the same resistance within
    ``flatness``, or the servo or an inner loop is still acting."""
    matches = np.flatnonzero(np.isclose(frequency, at, rtol=1e-6))
    if len(matches) != 1:
        raise MeasureError(f"no single point at {at} Hz")
    if np.any(voltage == 0):
        raise MeasureError("zero differential voltage")
    conductance = (current / voltage).real
    if np.any(conductance == 0):
        raise MeasureError("no conductance at all")
    resistance = 1 / conductance
    reference = resistance[matches[0]]
    if np.any(np.abs(resistance / reference - 1) > flatness):
        raise MeasureError("resistance is not flat over the sweep")
    return float(reference)


def leak_figures(folder):
    names = ["vre", "vim", "ire", "iim"]
    figures = {}
    for integrator in (1, 2):
        resistances = []
        for state in LEAK_STATES:
            path = os.path.join(folder, f"leak{integrator}_{state}.txt")
            run = read_finite(path, names)
            voltage = run["vre"] + 1j * run["vim"]
            current = run["ire"] + 1j * run["iim"]
            try:
                resistances.append(differential_resistance(run["time"], voltage, current))
            except MeasureError as error:
                raise MeasureError(f"{path}: {error}")
        figures[f"r{integrator}_ohm"] = min(resistances)
    return figures


# ---------------------------------------------------------------------------
# Overload recovery
# ---------------------------------------------------------------------------

def recovery(time, drive, v1, v2, period=CLOCK_PERIOD, settled=SETTLED_CYCLES):
    """Whole clock periods after the drive returns from overload until both
    integrators stay inside their ranges to the end of the run, and the time
    from the release to their last excursion.

    One integrator at least must be outside its range in the last period
    before the release, or the drive did not overload the loop."""
    if np.max(np.abs(drive)) <= FULL_SCALE:
        raise MeasureError("the drive never passes full scale")
    magnitude = np.abs(drive)
    last = np.flatnonzero(magnitude > FULL_SCALE / 2)[-1]
    if last + 1 == len(time):
        raise MeasureError("the drive never returns from overload")
    share = (magnitude[last] - FULL_SCALE / 2) / (magnitude[last] - magnitude[last + 1])
    release = time[last] + share * (time[last + 1] - time[last])
    periods = int(np.floor((time[-1] - release) / period + 1e-9))

    outside = (np.abs(v1) > V1_RANGE) | (np.abs(v2) > V2_RANGE)
    before = (time > release - period) & (time <= release)
    if not np.any(outside & before):
        raise MeasureError("both integrators are inside their ranges when the drive returns")
    late = outside & (time > release)
    cycles, seconds = 0, 0.0
    if np.any(late):
        seconds = float(np.max(time[late]) - release)
        cycles = int(np.floor(seconds / period + 1e-9)) + 1
    if periods - cycles < settled:
        raise MeasureError(f"the integrators are not back in range for the last {settled} cycles")
    return cycles, seconds


def recovery_cycles(time, drive, v1, v2, period=CLOCK_PERIOD, settled=SETTLED_CYCLES):
    return recovery(time, drive, v1, v2, period, settled)[0]


def overload_figures(folder):
    """The cycle count is the row's figure. The time to the last excursion
    changes with mismatch where the count may not."""
    run = read_finite(os.path.join(folder, "overload.txt"), ["drive", "v1", "v2"])
    cycles, seconds = recovery(run["time"], run["drive"], run["v1"], run["v2"])
    return {"recover_cycles": cycles, "recover_us": seconds * 1e6}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

BENCHES = {"leak": leak_figures, "overload": overload_figures}


def main(argv):
    return command(BENCHES, "measure_loop.py", argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
