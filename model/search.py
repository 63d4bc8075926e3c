# ---------------------------------------------------------------------------
# search.py   start-up offset trim search on the loop model
# ---------------------------------------------------------------------------
"""The start-up offset trim search, run on the loop model, and the figures
of the calibrate and agree benches."""

import dataclasses
import math
import os

import numpy as np

from model import loop
from model.params import TRIM_CODES

TRIM_BITS    = 6
WAIT_CYCLES  = 64
COUNT_CYCLES = 4096
WEIGHTS      = np.minimum(np.arange(COUNT_CYCLES) + 1, COUNT_CYCLES - np.arange(COUNT_CYCLES))
MIDDLE       = int(WEIGHTS.sum()) // 2      # 2048 * 2049 / 2


class SearchError(Exception):
    pass


@dataclasses.dataclass
class Step:
    code: int       # trim code of the trial
    count: int      # weighted count of its COUNT_CYCLES bits
    kept: bool      # whether the bit stays set, None for the extra count of code 0


@dataclasses.dataclass
class SearchResult:
    code: int
    steps: list     # one Step a trial, then the extra count if one was needed


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

def weighted_count(bits):
    if len(bits) != COUNT_CYCLES:
        raise SearchError(f"expected {COUNT_CYCLES} bits, got {len(bits)}")
    return int(np.dot(WEIGHTS, bits))


def search(params, v_os, noise_seed=None):
    """Trim code that the start-up search settles on with the offset v_os
    (volts, input-referred) at the shorted input.

    With cal high the input is shorted, so the loop sees v_os alone. Each
    trim bit from the MSB down is set on top of the bits kept so far, the
    loop runs WAIT_CYCLES, and the next COUNT_CYCLES bits are counted with
    the triangular weight w(n) = min(n + 1, COUNT_CYCLES - n). A higher code
    raises the density, so the bit is kept when the weighted count is at or
    below MIDDLE, half the largest count. The loop is never reset during the
    search, and the trim code changes at a rising edge.

    The search ends at the code c whose next code c + 1 reads high. The last
    kept trial counted c and the last rejected trial counted c + 1. When
    every bit was rejected, code 0 is counted once more at the end. The code
    whose count lies nearer MIDDLE is kept, c on a tie. Code 63, with every
    bit kept, is kept as it is.

    With noise_seed, seeded white noise is added at the input, at the
    density of loop.input_noise_density averaged from the count's own bin
    width (clock_hz / COUNT_CYCLES) to the band edge."""
    trial_cycles = WAIT_CYCLES + COUNT_CYCLES
    noise = None
    if noise_seed is not None:
        density = loop.input_noise_density(params, COUNT_CYCLES)
        noise = loop.white_noise(params, density, (TRIM_BITS + 1) * trial_cycles, noise_seed)
    model = loop.Loop(params)
    vin = np.full(trial_cycles, float(v_os))
    steps = []

    def count(code):
        start = len(steps) * trial_cycles
        piece = None if noise is None else noise[start:start + trial_cycles]
        bits = model.run(vin, code, piece).bits
        return weighted_count(bits[WAIT_CYCLES:])

    kept = 0
    low = high = None
    for bit in reversed(range(TRIM_BITS)):
        code = kept | (1 << bit)
        reading = count(code)
        keep = reading <= MIDDLE
        steps.append(Step(code, reading, keep))
        if keep:
            kept, low = code, reading
        else:
            high = reading

    if kept == TRIM_CODES - 1:
        return SearchResult(kept, steps)
    if low is None:
        low = count(kept)
        steps.append(Step(kept, low, None))
    return SearchResult(final_code(kept, low, high), steps)


def final_code(code, low, high):
    """code or code + 1, whichever count lies nearer MIDDLE, code on a tie."""
    return code if abs(low - MIDDLE) <= abs(high - MIDDLE) else code + 1


# ---------------------------------------------------------------------------
# Residual offset
# ---------------------------------------------------------------------------

def reference_current(params):
    """Current into the C1 pair that the DAC balances at a density of one
    half: -(i_dac1[0] + i_dac1[1]) / 2."""
    return -(params.dac1_a[0] + params.dac1_a[1]) / 2


def residual_v(params, code, v_os):
    """Input-referred offset left at a trim code, in volts.

    At a density of exactly one half the DAC's mean current into the C1
    pair is -reference_current, so the loop reads one half when
    i_in(v_os) + i_trim(code) equals reference_current. The residual is the
    input voltage that would null the difference, with i_in linearised by
    its small-signal slope at vin = 0:

        residual = v_os + (i_in(0) + i_trim(code) - i_ref) / slope

    A residual of zero means the trimmed loop reads one half at a shorted
    input. The sign is that of an input voltage, so a positive residual
    reads high."""
    slope = params.input_slope(0.0)
    if slope <= 0:
        raise SearchError(f"{params.origin}: i_in does not rise with vin at 0 V")
    current = float(params.input_current(0.0)) + params.trim_current(code)
    return v_os + (current - reference_current(params)) / slope


def nearest_code(params, v_os):
    """The code of smallest absolute residual."""
    residuals = [abs(residual_v(params, code, v_os)) for code in range(TRIM_CODES)]
    return int(np.argmin(residuals))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def worst_abs(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values:
        raise SearchError("no values")
    if not all(math.isfinite(value) for value in values):
        raise SearchError("a value is not finite")
    return max(values, key=abs)


def density_error(model_density, circuit_density):
    """Absolute difference, so an error of either sign counts."""
    return abs(model_density - circuit_density)


def read_offsets(path):
    """Input offsets of the trim sweep, in volts, from a file of one value in
    mV a line. Blank lines and text after # are ignored."""
    if not os.path.isfile(path):
        raise SearchError(f"{path}: missing")
    offsets = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            try:
                value = float(text)
            except ValueError:
                raise SearchError(f"{path}:{number}: not a number: {text!r}")
            if not math.isfinite(value):
                raise SearchError(f"{path}:{number}: not finite")
            offsets.append(value * 1e-3)
    if not offsets:
        raise SearchError(f"{path}: no offsets")
    return offsets
