#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# measure.py   figures of the modulator and offset benches
# ---------------------------------------------------------------------------
"""Reads the waveforms and operating points that a bench deck wrote into its
run folder and prints the bench's figures as ``name = value`` lines."""

import math
import os
import sys

import numpy as np

CLOCK_PERIOD = 1e-6
FIRST_SAMPLE = 32 * CLOCK_PERIOD + 1.2e-6   # 0.45 us after the falling edge of cycle 32
COUNTED_CYCLES = 256


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: one (time, value) pair a vector."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                rows.append([float(field) for field in line.split()])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a row of numbers")
    if not rows:
        raise MeasureError(f"{path}: empty")
    width = 2 * len(names)
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: expected {width} columns for {names}")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def read_values(path, names):
    """A file of ``name value`` lines, every name required once."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: expected 'name value'")
            try:
                value = float(fields[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: not finite")
            values[fields[0]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return values


# ---------------------------------------------------------------------------
# Modulator
# ---------------------------------------------------------------------------

def ones_density(time, bit, supply, first=FIRST_SAMPLE, period=CLOCK_PERIOD,
                 count=COUNTED_CYCLES):
    """Share of ones in the bit stream sampled once a clock period."""
    samples = first + period * np.arange(count)
    if samples[0] < time[0] or samples[-1] > time[-1]:
        raise MeasureError("the run does not cover the counted cycles")
    level = np.interp(samples, time, bit) / np.interp(samples, time, supply)
    if np.any((level > 0.2) & (level < 0.8)):
        raise MeasureError("bit is between the rails at a sample time")
    return float(np.mean(level > 0.5))


def window_peak(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError("no points in the window")
    return float(np.max(np.abs(value[inside])))


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no points in the window")
    span = time[inside][-1] - time[inside][0]
    return float(np.trapezoid(value[inside], time[inside]) / span)


def modulator_figures(folder):
    names = ["bit", "supply", "current", "v1", "v2"]
    runs = {sign: read_wrdata(os.path.join(folder, f"modulator_{sign}.txt"), names)
            for sign in ("pos", "neg")}
    start = FIRST_SAMPLE - CLOCK_PERIOD
    stop = FIRST_SAMPLE + (COUNTED_CYCLES - 1) * CLOCK_PERIOD
    density = {sign: ones_density(run["time"], run["bit"], run["supply"])
               for sign, run in runs.items()}
    positive = runs["pos"]
    power = -window_mean(positive["time"], positive["current"] * positive["supply"],
                         start, stop)
    return {
        "density_pos": density["pos"],
        "density_neg": density["neg"],
        "density_diff": density["pos"] - density["neg"],
        "power_uw": power * 1e6,
        "v1_peak_v": max(window_peak(run["time"], run["v1"], start, stop) for run in runs.values()),
        "v2_peak_v": max(window_peak(run["time"], run["v2"], start, stop) for run in runs.values()),
    }


# ---------------------------------------------------------------------------
# Offset
# ---------------------------------------------------------------------------

def offset_figures(folder):
    """Null currents with the DAC at each level, averaged, in volts of input.

    The step run (shunt at +step_v) scales amperes of null current to volts
    of input, so the result carries the real resistors, switches and R_ind."""
    names = ["step_v", "normal_d1", "normal_d0", "step_d1", "step_d0", "cal_d1", "cal_d0"]
    null = read_values(os.path.join(folder, "offset_null.txt"), names)
    step = null["step_v"]
    if step <= 0:
        raise MeasureError("the input step must be positive")
    normal = (null["normal_d1"] + null["normal_d0"]) / 2
    stepped = (null["step_d1"] + null["step_d0"]) / 2
    calibrating = (null["cal_d1"] + null["cal_d0"]) / 2
    if stepped == normal:
        raise MeasureError("the input step did not move the null current")
    volts_per_ampere = step / (stepped - normal)
    if volts_per_ampere <= 0:
        raise MeasureError("the input step moved the null current the wrong way")
    offset = volts_per_ampere * normal
    offset_cal = volts_per_ampere * calibrating
    return {
        "vos_mv": offset * 1e3,
        "vos_cal_mv": offset_cal * 1e3,
        "vos_switch_uv": (offset - offset_cal) * 1e6,
    }


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

BENCHES = {"modulator": modulator_figures, "offset": offset_figures}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
