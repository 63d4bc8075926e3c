# ---------------------------------------------------------------------------
# loop.py   cycle-by-cycle model of the modulator loop
# ---------------------------------------------------------------------------
"""Cycle-by-cycle model of the modulator on the state equations of
model/params.py."""

import dataclasses
import math
from bisect import bisect_right

import numpy as np

QUADRATURE_NODES = 4
OVERSAMPLING     = 256
NOISE_POINTS     = 4001


@dataclasses.dataclass
class LoopResult:
    bits: np.ndarray          # decision of each rising edge
    v1_rising: np.ndarray     # v1 at each rising edge, before the decision
    v2_rising: np.ndarray
    v1_peak: float            # largest |v1| from cycle peak_start on
    v2_peak: float
    gm_clips: int             # cycles in which v1 left the gm table
    noise_density: float      # V/rtHz added at the input, estimate from .noise, or None


class LoopError(Exception):
    pass


# ---------------------------------------------------------------------------
# Input noise
# ---------------------------------------------------------------------------

def signal_band(params):
    return params.clock_hz / (2 * OVERSAMPLING)


def input_noise_density(params, cycles, band_hz=None, table=None):
    """Input-referred noise density in V/rtHz, averaged in power over the
    signal band from the record's bin width (clock_hz / cycles) up to band_hz.
    It is an estimate from an ngspice .noise run. The table is interpolated
    linearly on log scales, which is exact on 1/f and white stretches.
    table picks another density of the same frequencies (the DAC's)."""
    if params.noise_f_hz is None:
        raise LoopError(f"{params.origin}: no noise table")
    table = params.noise_v_rthz if table is None else table
    band_hz = signal_band(params) if band_hz is None else band_hz
    low = params.clock_hz / cycles
    frequency = np.asarray(params.noise_f_hz)
    if not low < band_hz:
        raise LoopError(f"a record of {cycles} cycles resolves nothing below {band_hz} Hz")
    if low < frequency[0] or band_hz > frequency[-1]:
        raise LoopError(f"{params.origin}: noise table ({frequency[0]:g} to {frequency[-1]:g} Hz) "
                        f"does not cover {low:g} to {band_hz:g} Hz")

    return band_density(frequency, table, low, band_hz)


def table_power(known, table, frequency):
    """Power density of a density table at the given frequencies, interpolated
    linearly on log scales and held flat beyond the table's ends."""
    return np.exp(np.interp(np.log(frequency), np.log(known),
                            2 * np.log(np.maximum(np.asarray(table), 1e-300))))


def band_density(known, table, low, high):
    """Density of a table averaged in power from low to high."""
    grid = np.geomspace(low, high, NOISE_POINTS)
    power = table_power(known, table, grid)
    mean_power = np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid)) / (high - low)
    return float(math.sqrt(mean_power))


def white_noise(params, density, count, seed):
    """Seeded white noise of the given density, one value a cycle."""
    sigma = density * math.sqrt(params.clock_hz / 2)
    return sigma * np.random.default_rng(seed).standard_normal(count)


def input_noise(params, cycles, seed):
    """Input noise of a record and its density."""
    density = input_noise_density(params, cycles)
    return white_noise(params, density, cycles, seed), density


def shaped_noise(params, table, count, seed):
    """Seeded noise of the table's spectrum, one value a cycle. The table is
    held flat beyond its ends, and DC is left out."""
    frequency = np.fft.rfftfreq(count, params.period)
    known = np.asarray(params.noise_f_hz)
    power = table_power(known, table, np.maximum(frequency, known[0]))
    spectrum = np.fft.rfft(np.random.default_rng(seed).standard_normal(count))
    spectrum *= np.sqrt(power * params.clock_hz / 2)
    spectrum[0] = 0
    return np.fft.irfft(spectrum, n=count)


def dac_noise(params, cycles, seed):
    """Relative noise of I1, one value a cycle, and its in-band density, or
    None without a table.

    The bias and the DAC's NMOS tail set the size of the steered current, so
    their noise reaches v1 multiplied by the bit stream. Its white part folds
    back from the bit stream's high-frequency content and stays whole, while
    its 1/f part lands in the band only as much as the signal carries. Held
    at one bit, .noise counts all of it as input noise, so the model shapes it
    by the table and applies it to I1 instead."""
    if params.noise_dac1_relative is None:
        return None, None
    density = input_noise_density(params, cycles, table=params.noise_dac1_relative)
    # a stream of its own, apart from the input noise's
    return shaped_noise(params, params.noise_dac1_relative, cycles, (seed, 1)), density


# ---------------------------------------------------------------------------
# Loop
# ---------------------------------------------------------------------------

class Loop:
    """The modulator's state, carried from one run of cycles to the next.

    Cycle k runs from its rising clock edge at t = kT to the next one. At the
    rising edge the comparator decides bit k = (v2 > comp_offset_v), and the
    flip-flop applies it to the DAC at the falling edge, so the DAC holds bit
    k from kT + T/2 to (k + 1)T + T/2. The input voltage is held over each
    cycle, and the trim code changes only at a rising edge.

    Within a half period every current into the C1 pair is constant, so v1
    follows its exact exponential solution. v2 is the exact solution of its
    own linear part plus the integral of i_gm(v1) weighted by the C2 pair's
    decay, taken by Gauss-Legendre quadrature on QUADRATURE_NODES points a
    half period. v1 is monotonic within a half period, so its peak at the
    clock edges is exact. The peak of v2 is also taken at the clock edges,
    which can miss a turn between them by up to about 1 mV."""

    def __init__(self, params, v1=0.0, v2=0.0, bit=0, nodes=QUADRATURE_NODES):
        if bit not in (0, 1):
            raise LoopError(f"first bit must be 0 or 1, not {bit!r}")
        self.params = params
        self.v1 = float(v1)
        self.v2 = float(v2)
        self.bit = bit

        # half-period propagators
        half = params.period / 2
        tau1 = params.r1_ohm * params.c1_f
        tau2 = params.r2_ohm * params.c2_f
        points, weights = np.polynomial.legendre.leggauss(nodes)
        times = half * (points + 1) / 2

        self.decay1 = [math.exp(-time / tau1) for time in times]
        self.gain1 = [-params.r1_ohm * math.expm1(-time / tau1) for time in times]
        self.weight2 = [weight * half / 2 * math.exp(-(half - time) / tau2) / params.c2_f
                        for weight, time in zip(weights, times)]
        self.decay1_half = math.exp(-half / tau1)
        self.gain1_half = -params.r1_ohm * math.expm1(-half / tau1)
        self.decay2_half = math.exp(-half / tau2)
        gain2_half = -params.r2_ohm * math.expm1(-half / tau2)
        self.step2 = [gain2_half * current for current in params.dac2_a]

    def run(self, vin, trim_code=32, noise=None, peak_start=0, reference=None):
        params = self.params
        vin = np.asarray(vin, dtype=float)
        if vin.ndim != 1 or vin.size == 0:
            raise LoopError("vin must hold one value a cycle")
        if noise is not None:
            if np.shape(noise) != vin.shape:
                raise LoopError("noise must hold one value a cycle")
            vin = vin + noise
        currents = (params.input_current(vin) + params.trim_current(trim_code)).tolist()
        if reference is None:
            scales = [1.0] * len(currents)
        else:
            if np.shape(reference) != vin.shape:
                raise LoopError("DAC noise must hold one value a cycle")
            scales = (1.0 + np.asarray(reference)).tolist()

        nodes = list(zip(self.decay1, self.gain1, self.weight2))
        decay1, gain1 = self.decay1_half, self.gain1_half
        decay2, step2 = self.decay2_half, self.step2
        dac1 = params.dac1_a
        offset = params.comp_offset_v
        spline = params.gm_spline
        knots, rows = spline.knot_list, spline.rows
        low, high = spline.low, spline.high

        v1, v2, bit = self.v1, self.v2, self.bit
        bits, v1_rising, v2_rising = [], [], []
        v1_peak = v2_peak = 0.0
        clips = 0

        for cycle, (current, scale) in enumerate(zip(currents, scales)):
            v1_rising.append(v1)
            v2_rising.append(v2)
            decision = 1 if v2 > offset else 0
            bits.append(decision)
            clipped = False

            # first half holds the earlier bit, second half the new one
            for applied in (bit, decision):
                total = current + dac1[applied] * scale
                integral = 0.0
                for decay, gain, weight in nodes:
                    value = decay * v1 + gain * total
                    if value < low:
                        value = low
                        clipped = True
                    elif value > high:
                        value = high
                        clipped = True
                    index = bisect_right(knots, value) - 1
                    a, b, c, d = rows[index]
                    dx = value - knots[index]
                    integral += weight * (a + dx * (b + dx * (c + dx * d)))
                v2 = decay2 * v2 + step2[applied] + integral
                v1 = decay1 * v1 + gain1 * total
                if cycle >= peak_start:
                    v1_peak = max(v1_peak, abs(v1))
                    v2_peak = max(v2_peak, abs(v2))

            bit = decision
            clips += clipped

        if not (math.isfinite(v1) and math.isfinite(v2)):
            raise LoopError("the loop state is not finite")
        self.v1, self.v2, self.bit = v1, v2, bit
        return LoopResult(bits=np.array(bits, dtype=int), v1_rising=np.array(v1_rising),
                          v2_rising=np.array(v2_rising), v1_peak=v1_peak, v2_peak=v2_peak,
                          gm_clips=clips, noise_density=None)


def per_cycle(vin, cycles):
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise LoopError(f"cycles must be a positive integer, not {cycles!r}")
    vin = np.asarray(vin, dtype=float)
    if vin.ndim == 0:
        return np.full(cycles, float(vin))
    if vin.shape != (cycles,):
        raise LoopError(f"vin holds {vin.size} values for {cycles} cycles")
    return vin


def simulate(params, vin, cycles, trim_code=32, noise_seed=None, v1_start=0.0, v2_start=0.0,
             first_bit=0, peak_start=0, nodes=QUADRATURE_NODES):
    """Runs the loop for a number of cycles from the given state. vin is one
    voltage or one a cycle. With noise_seed, white input noise at the
    density of input_noise_density is added to vin, and the DAC's own
    relative noise, where the table has one, scales I1."""
    vin = per_cycle(vin, cycles)
    noise, density, reference = None, None, None
    if noise_seed is not None:
        noise, density = input_noise(params, cycles, noise_seed)
        reference, _ = dac_noise(params, cycles, noise_seed)
    loop = Loop(params, v1_start, v2_start, first_bit, nodes)
    result = loop.run(vin, trim_code, noise, peak_start, reference)
    result.noise_density = density
    return result


def sine(amplitude, frequency, cycles, clock_hz):
    """A sine sampled at each rising edge, one value a cycle."""
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(cycles) / clock_hz)


def density(params, vin, counted=256, settle=32, trim_code=32):
    """Ones density over the counted cycles after settle cycles from
    v1 = v2 = 0, as the transistor bench counts cycles 32 to 287."""
    result = simulate(params, vin, settle + counted, trim_code=trim_code)
    return float(np.mean(result.bits[settle:]))
