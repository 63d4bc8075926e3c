#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py   datasheet curves from recorded runs
# ---------------------------------------------------------------------------
"""Writes the datasheet's PNG curves from the files of named runs. Each plot
states its run and whether its figures come from the model or from
transistors. Usage:

    python3 scripts/plots.py spectrum  MODEL_RUN           doc/spectrum.png
    python3 scripts/plots.py amplitude MODEL_RUN           doc/sndr_amplitude.png
    python3 scripts/plots.py density   SWEEP_RUN MODEL_RUN doc/density_dc.png
    python3 scripts/plots.py corners   VALUES_CSV          doc/rind_cmrr.png

MODEL_RUN is the output folder of `make model` (build/model/sndr), SWEEP_RUN
that of `make sweep`, VALUES_CSV the spec/values.csv of a `signoff run`."""

import csv
import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                                    # noqa: E402
import numpy as np                                                 # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from model import bench, loop, spectrum                            # noqa: E402
from model.params import load                                      # noqa: E402
from measure import ones_density, read_wrdata                      # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
FIGURE  = (6.4, 3.6)
DPI     = 110


def corner_params(run):
    """Each corner's fitted parameters and the SNDR that its sndr run printed
    into the run folder's command.log."""
    found = {}
    for path in glob.glob(os.path.join(run, "**", "params.json"), recursive=True):
        folder = os.path.dirname(path)
        corner = os.path.basename(folder)
        if corner not in CORNERS:
            continue
        log = os.path.join(folder, "command.log")
        if not os.path.isfile(log):
            sys.exit(f"plots: {log} missing")
        with open(log) as handle:
            printed = [line.split("=")[1] for line in handle if line.startswith("sndr_db =")]
        try:
            sndr = float(printed[-1])
        except (ValueError, IndexError):
            sys.exit(f"plots: {log} holds no sndr_db")
        found[corner] = (load(path), sndr)
    if "tt" not in found:
        sys.exit(f"plots: no tt parameters under {run}")
    return found


def worst_corner(found):
    """The corner of lowest SNDR in the run's own records."""
    return min(found, key=lambda corner: found[corner][1])


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Model curves
# ---------------------------------------------------------------------------

def plot_spectrum(run, path):
    found = corner_params(run)
    worst = worst_corner(found)
    figure, axis = plt.subplots(figsize=FIGURE)
    for corner in dict.fromkeys(["tt", worst]):
        fitted, sndr = found[corner]
        frequency = spectrum.coherent_frequency(bench.SIGNAL_HZ, bench.RECORD_CYCLES,
                                                fitted.clock_hz)
        drive = loop.sine(bench.AMPLITUDE, frequency, bench.RECORD_CYCLES, fitted.clock_hz)
        bits = loop.simulate(fitted, drive, bench.RECORD_CYCLES,
                             noise_seed=bench.NOISE_SEED).bits
        window = spectrum.blackman_harris(len(bits))
        values = np.abs(np.fft.rfft((2 * bits - 1) * window)) / (np.sum(window) / 2)
        bins = np.fft.rfftfreq(len(bits), 1 / fitted.clock_hz)
        axis.semilogx(bins[1:], 20 * np.log10(values[1:] + 1e-12), linewidth=0.6,
                      label=f"{corner}, SNDR {sndr:.1f} dB")
    axis.axvline(loop.signal_band(found["tt"][0]), color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-160, 5)
    axis.set_title("Output spectrum, -6 dBFS at 99.2 Hz, make model, model with .noise estimate", fontsize=9)
    axis.legend(fontsize=8)
    save(figure, path)


def plot_amplitude(run, path):
    found = corner_params(run)
    worst = worst_corner(found)
    levels = np.array([-70, -60, -50, -40, -30, -20, -14, -10, -8, -6.0])
    figure, axis = plt.subplots(figsize=FIGURE)
    for corner in dict.fromkeys(["tt", worst]):
        fitted = found[corner][0]
        frequency = spectrum.coherent_frequency(bench.SIGNAL_HZ, bench.RECORD_CYCLES,
                                                fitted.clock_hz)
        results = []
        for level in levels:
            amplitude = 0.1 * 10 ** (level / 20)
            drive = loop.sine(amplitude, frequency, bench.RECORD_CYCLES, fitted.clock_hz)
            bits = loop.simulate(fitted, drive, bench.RECORD_CYCLES,
                                 noise_seed=bench.NOISE_SEED).bits
            results.append(spectrum.sndr(bits, frequency, fitted.clock_hz,
                                         loop.signal_band(fitted))["sndr_db"])
        axis.plot(levels, results, marker="o", markersize=3, label=corner)
    axis.axhline(78, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("input amplitude (dBFS of 100 mV)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title("SNDR against amplitude, 99.2 Hz, OSR 256, make model, model with .noise estimate",
                   fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, path)


# ---------------------------------------------------------------------------
# Transistor curves
# ---------------------------------------------------------------------------

def plot_density(sweep, run, path):
    points = []
    for data in glob.glob(os.path.join(sweep, "**", "modulator_dc.txt"), recursive=True):
        folder = os.path.dirname(data)
        with open(os.path.join(folder, "run.sp")) as handle:
            values = [line.split("=")[1] for line in handle
                      if line.lower().startswith(".param vin=")]
        if not values:
            sys.exit(f"plots: {folder}/run.sp sets no vin")
        run_data = read_wrdata(data, ["bit", "supply", "current", "v1", "v2"])
        points.append((float(values[-1]), ones_density(run_data["time"], run_data["bit"],
                                                       run_data["supply"])))
    if len(points) < 3:
        sys.exit(f"plots: fewer than three sweep points under {sweep}")
    points.sort()
    inputs = np.array([point[0] for point in points])
    measured = np.array([point[1] for point in points])
    fitted = corner_params(run)["tt"][0]
    modelled = [loop.density(fitted, value) for value in inputs]

    figure, axis = plt.subplots(figsize=FIGURE)
    axis.plot(inputs * 1e3, measured, "o", label="transistors (buffer core and DAC extracted)")
    axis.plot(inputs * 1e3, modelled, "x", label="model")
    axis.plot(inputs * 1e3, 0.5 + inputs / 0.2, color="grey", linewidth=0.8,
              label="0.5 + vin / 200 mV")
    axis.set_xlabel("DC shunt voltage (mV), inn grounded")
    axis.set_ylabel("ones density, cycles 32 to 287")
    axis.set_title("Ones density against DC input at tt, make sweep", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, path)


def plot_corners(values, path):
    rows = {"rind": {}, "cmrr": []}
    with open(values) as handle:
        for record in csv.DictReader(handle):
            if record["row"] == "rind":
                rows["rind"][record["where"]] = float(record["value"])
            elif record["row"] == "cmrr":
                rows["cmrr"].append(float(record["value"]))
    if set(rows["rind"]) != set(CORNERS) or not rows["cmrr"]:
        sys.exit(f"plots: {values} lacks rind at every corner or the cmrr samples")
    figure, (left, right) = plt.subplots(1, 2, figsize=FIGURE)
    left.bar(CORNERS, [rows["rind"][corner] for corner in CORNERS])
    left.axhline(1000, color="grey", linestyle="--", linewidth=0.8)
    left.axhline(20, color="grey", linestyle="--", linewidth=0.8)
    left.set_ylabel("R_ind at 1 kHz (Ohm)")
    left.tick_params(axis="x", labelsize=7)
    right.hist(rows["cmrr"], bins=12)
    right.axvline(45, color="grey", linestyle="--", linewidth=0.8)
    right.set_xlabel("current CMRR at 1 kHz (dB), tt")
    right.set_ylabel("samples")
    figure.suptitle("R_ind over the corners and CMRR over 30 samples, .ci/run sign-off run, "
                    "extracted core", fontsize=9)
    save(figure, path)


def main(argv):
    commands = {"spectrum": (plot_spectrum, 2), "amplitude": (plot_amplitude, 2),
                "density": (plot_density, 3), "corners": (plot_corners, 2)}
    if len(argv) < 2 or argv[1] not in commands or len(argv) != commands[argv[1]][1] + 2:
        sys.exit(__doc__)
    function, _ = commands[argv[1]]
    function(*argv[2:])


if __name__ == "__main__":
    main(sys.argv)
