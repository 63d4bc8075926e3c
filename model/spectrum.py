# ---------------------------------------------------------------------------
# spectrum.py   SNDR of a coherently sampled bit stream
# ---------------------------------------------------------------------------
"""In-band SNDR, SNR and harmonics of a modulator output.

The record is windowed with the 4-term Blackman-Harris window in its periodic
form. A tone that completes a whole number of periods in the record then
falls into exactly SIDE_BINS = 3 bins on each side of its own bin and into no
others, and the window's -92 dB sidelobes keep the 1-bit stream's
out-of-band noise out of the band. The caller picks the signal frequency on
a bin with coherent_frequency."""

import math

import numpy as np

WINDOW       = "4-term Blackman-Harris, periodic"
BLACKMAN     = (0.35875, 0.48829, 0.14128, 0.01168)
SIDE_BINS    = 3
HARMONICS    = 5
NEIGHBOURS   = 8


class SpectrumError(Exception):
    pass


def blackman_harris(length):
    phase = 2 * np.pi * np.arange(length) / length
    return sum((-1) ** order * weight * np.cos(order * phase)
               for order, weight in enumerate(BLACKMAN))


def coherent_frequency(target_hz, cycles, clock_hz):
    """The bin frequency nearest target_hz with an odd number of periods in
    the record, so the periods share no factor with a record of 2^n cycles."""
    if not target_hz > 0:
        raise SpectrumError(f"signal frequency {target_hz} Hz must be positive")
    periods = 2 * math.floor(target_hz * cycles / clock_hz / 2) + 1
    return periods * clock_hz / cycles


def sndr(bits, f_signal, clock_hz, band_hz, harmonics=HARMONICS, side_bins=SIDE_BINS):
    """SNDR, SNR and HD2, HD3 of a record, in dB.

    Power is summed over 2 * side_bins + 1 bins at the signal and at each
    harmonic from the 2nd to the given order that lies in the band. The DC
    bins are excluded. Every other bin in the band is noise. The noise that
    lies under the DC, signal and harmonic bins is counted at the mean
    density of the nearest NEIGHBOURS noise bins on each side, so that a
    harmonic's excess over that estimate is its distortion. SNDR counts
    noise and distortion, SNR the noise alone. hd2_db and hd3_db are the
    whole power of their bins in dBc, noise included, so a harmonic under the
    noise reads as the noise of its bins. signal_amplitude is in the units of
    the record, 0.25 for a -6 dBFS tone in a stream of zeros and ones.

    One record of 2^17 cycles has 256 bins in a 1.953 kHz band, and its noise
    estimate scatters by about 0.4 dB rms from record to record."""
    samples = np.asarray(bits, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise SpectrumError("the record must be one finite row of samples")
    length = len(samples)
    bin_hz = clock_hz / length
    signal_bin = f_signal / bin_hz
    if abs(signal_bin - round(signal_bin)) > 1e-6:
        raise SpectrumError(f"{f_signal} Hz is not on a bin of {bin_hz} Hz")
    signal_bin = int(round(signal_bin))
    band_bins = int(math.floor(band_hz / bin_hz + 1e-9))
    if harmonics < 3 or 3 * signal_bin + side_bins > band_bins:
        raise SpectrumError("the band must hold the third harmonic")

    # one-sided power of each bin, a tone of amplitude A summing to A^2/2
    window = blackman_harris(length)
    spectrum = np.fft.rfft(samples * window)
    power = 2 * np.abs(spectrum[:band_bins + 1]) ** 2 / (length * np.sum(window ** 2))

    # groups of bins
    orders = [order for order in range(2, harmonics + 1)
              if order * signal_bin + side_bins <= band_bins]
    centres = [0, signal_bin] + [order * signal_bin for order in orders]
    groups = [np.arange(max(centre - side_bins, 0), centre + side_bins + 1) for centre in centres]
    taken = np.zeros(band_bins + 1, dtype=bool)
    for group in groups:
        if np.any(taken[group]):
            raise SpectrumError("the signal, its harmonics and DC overlap")
        taken[group] = True
    if np.count_nonzero(~taken) < 2 * NEIGHBOURS:
        raise SpectrumError("too few noise bins in the band")

    # noise under each group from its neighbours
    noise_index = np.flatnonzero(~taken)
    under = []
    for group in groups:
        below = noise_index[noise_index < group[0]][-NEIGHBOURS:]
        above = noise_index[noise_index > group[-1]][:NEIGHBOURS]
        under.append(len(group) * float(np.mean(power[np.concatenate([below, above])])))

    group_power = [float(np.sum(power[group])) for group in groups]
    signal = group_power[1]
    noise = float(np.sum(power[~taken])) + sum(under)
    distortion = sum(group_power[2:]) - sum(under[2:])
    if signal <= 0 or noise <= 0:
        raise SpectrumError("no signal or no noise in the band")
    harmonic = dict(zip(orders, group_power[2:]))

    return {
        "sndr_db": 10 * math.log10(signal / (noise + distortion)),
        "snr_db": 10 * math.log10(signal / noise),
        "hd2_db": 10 * math.log10(harmonic[2] / signal),
        "hd3_db": 10 * math.log10(harmonic[3] / signal),
        "signal_amplitude": math.sqrt(2 * signal),
        "window": WINDOW,
        "cycles": length,
        "bin_hz": bin_hz,
        "signal_bin": signal_bin,
        "band_bins": band_bins,
    }
