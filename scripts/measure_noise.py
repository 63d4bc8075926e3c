#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# measure_noise.py   front-end input noise by budget line
# ---------------------------------------------------------------------------
"""Reads the raw file that benches/noise.sp wrote into its run folder and
prints one input-referred density a line of the noise budget, in nV/rtHz.
Each is an estimate from ngspice .noise with the loop frozen and the bit
held."""

import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from measure import MeasureError, report                                  # noqa: E402
from measure_loop import FULL_SCALE                                       # noqa: E402
from model.bench import AMPLITUDE, RECORD_CYCLES                          # noqa: E402
from model.extract import (CLOCK_HZ, NOISE_COVERAGE, ExtractError,        # noqa: E402
                           device_totals, read_raw, reference_path)
from model.loop import OVERSAMPLING, band_density, table_power            # noqa: E402

CHOP_HZ   = CLOCK_HZ / 16
BAND_HIGH = CLOCK_HZ / (2 * OVERSAMPLING)

# The band starts at the bin width of the sndr record, clock / cycles, as the
# model's input_noise_density takes it.
BAND_LOW  = CLOCK_HZ / RECORD_CYCLES

GROUPS    = ("res", "core", "i1", "dacp", "rest")
SIGNAL    = AMPLITUDE / FULL_SCALE      # bit stream amplitude at -6 dBFS


# ---------------------------------------------------------------------------
# Groups
# ---------------------------------------------------------------------------

def instance(name):
    """Kind letter and hierarchy of a device's share. A device inside a
    subcircuit reads like onoise.m.xmod.xdac.x12.msky130_fd_pr__pfet_01v8_lvt
    or onoise_r.xmod.xin.xrp.rbody, one of the deck's own like onoise_rshp."""
    parts = name[len("onoise."):].split(".")
    return parts[0][0].lower(), parts[1:]


def group_of(name):
    """Budget line of one device. Extraction renumbers the devices of a
    drawn block, so only the hierarchy and the device kind are read."""
    kind, path = instance(name)
    leaf = path[-1] if path else ""
    found = []
    if kind == "r" and (path[:2] == ["xmod", "xin"] or path[:3] == ["xmod", "xcbuf", "xcore"]):
        found.append("res")
    elif path[:2] == ["xmod", "xcbuf"]:
        found.append("core")
    if reference_path(name):
        found.append("i1")
    if kind == "m" and path[:2] == ["xmod", "xdac"] and "pfet" in leaf:
        found.append("dacp")
    if len(found) > 1:
        raise MeasureError(f"{name} falls in {' and '.join(found)}")
    return found[0] if found else "rest"


def flicker_share(vectors, name):
    """The 1/f component of one device's share."""
    for component in (name + ".1overf", name + "_1overf"):
        if component in vectors:
            return vectors[component]
    raise MeasureError(f"{name}: no 1/f component in the raw file")


# ---------------------------------------------------------------------------
# Densities
# ---------------------------------------------------------------------------

def band_average(frequency, power):
    return band_density(frequency, np.sqrt(power), BAND_LOW, BAND_HIGH)


def chopped_density(frequency, power, chop_hz=CHOP_HZ):
    """In-band density of a chopped group from its input-referred power
    density S, the sum over odd n of 8 / (pi^2 n^2) S(n chop_hz). The weights
    past the run's last harmonic go to that harmonic's density."""
    last = int(frequency[-1] * (1 + 1e-9) // chop_hz)
    if last % 2 == 0:
        last -= 1
    if last < 1:
        raise MeasureError(f"the run stops at {frequency[-1]:g} Hz, below the "
                           f"chopper at {chop_hz:g} Hz")
    orders = np.arange(1, last + 1, 2)
    weights = 8 / (math.pi ** 2 * orders ** 2)
    at = table_power(frequency, np.sqrt(power), orders * chop_hz)
    return math.sqrt(np.sum(weights * at) + (1 - np.sum(weights)) * at[-1])


def reference_density(frequency, white, flicker, signal=SIGNAL):
    """In-band density of I1's reference as the model applies it in the loop.

    The bit stream multiplies the reference's noise by +-1, so its white part
    W reaches the band whole, while only the signal, whose mean square in the
    bit stream is signal^2 / 2, moves its 1/f part F into the band. The
    density is therefore sqrt(W^2 + signal^2 / 2 F^2), with W and F averaged
    in power over the band."""
    return math.sqrt(band_average(frequency, white) ** 2
                     + signal ** 2 / 2 * band_average(frequency, flicker) ** 2)


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def noise_vectors(path):
    try:
        vectors = read_raw(path)
    except ExtractError as error:
        raise MeasureError(str(error))
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise MeasureError(f"{path}: vector {name} missing")

    frequency = vectors["frequency"]
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: the frequency must rise from above 0 Hz")
    if frequency[0] > BAND_LOW or frequency[-1] < BAND_HIGH:
        raise MeasureError(f"{path}: {frequency[0]:g} to {frequency[-1]:g} Hz does not cover "
                           f"the band, {BAND_LOW:g} to {BAND_HIGH:g} Hz")
    if np.any(vectors["inoise_spectrum"] <= 0) or np.any(vectors["onoise_spectrum"] <= 0):
        raise MeasureError(f"{path}: a total density is not positive")
    return vectors


def split(vectors):
    """Input-referred power density of each group, and the white and 1/f
    parts of the reference's."""
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    totals = device_totals(vectors)
    power = {group: np.zeros_like(gain) for group in GROUPS}
    members = dict.fromkeys(GROUPS, 0)
    flicker = np.zeros_like(gain)
    for name in totals:
        group = group_of(name)
        power[group] = power[group] + vectors[name] ** 2
        members[group] += 1
        if group == "i1":
            flicker = flicker + flicker_share(vectors, name) ** 2

    empty = [group for group in GROUPS if not members[group]]
    if empty:
        raise MeasureError(f"no device in {', '.join(empty)}")
    coverage = np.sqrt(sum(power.values())) / vectors["onoise_spectrum"]
    if np.any(np.abs(coverage - 1) > NOISE_COVERAGE):
        raise MeasureError(f"the groups add up to {coverage.min():.4f} to {coverage.max():.4f} "
                           f"of the total")
    white = power["i1"] - flicker
    if np.any(white < -1e-9 * power["i1"]):
        raise MeasureError("the reference's 1/f component exceeds its share")

    referred = {group: share / gain ** 2 for group, share in power.items()}
    return referred, np.maximum(white, 0) / gain ** 2, flicker / gain ** 2


def figures(folder):
    vectors = noise_vectors(os.path.join(folder, "noise.raw"))
    frequency = vectors["frequency"]
    referred, white, flicker = split(vectors)
    densities = {
        "noise_res_nv":             band_average(frequency, referred["res"]),
        "noise_core_nv":            chopped_density(frequency, referred["core"]),
        "noise_core_unchopped_nv":  band_average(frequency, referred["core"]),
        "noise_i1_nv":              reference_density(frequency, white, flicker),
        "noise_dacp_nv":            band_average(frequency, referred["dacp"]),
        "noise_rest_nv":            band_average(frequency, referred["rest"]),
    }
    return {name: density * 1e9 for name, density in densities.items()}


def main(argv):
    if len(argv) != 1:
        print("usage: measure_noise.py", file=sys.stderr)
        return 2
    return report(figures, "measure_noise.py")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
