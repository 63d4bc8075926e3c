# ---------------------------------------------------------------------------
# bench.py   sndr, calibrate and agree benches of the model
# ---------------------------------------------------------------------------
"""Sign-off command benches. Each one simulates its blocks at the corner or
sample that sign-off set, fits the model, and prints its figures as
``name = value`` lines. Everything else goes to stderr and to files in the
run folder."""

import os
import sys

import numpy as np

from model import extract, loop, search, spectrum
from model.extract import ExtractError, ROOT
from model.params import ParamsError, load

sys.path.insert(0, os.path.join(ROOT, "scripts"))
from measure import MeasureError, ones_density, read_wrdata      # noqa: E402

AMPLITUDE     = 0.05          # -6 dBFS of the 100 mV full scale
SIGNAL_HZ     = 100.0
RECORD_CYCLES = 2 ** 17       # bin 7.6 Hz, 256 bins in the 1.95 kHz band
NOISE_SEED    = 20261225
AGREE_INPUT   = 0.05
OFFSETS       = os.path.join(ROOT, "tests", "cases", "calibrate_offsets.txt")


def log(text):
    print(text, file=sys.stderr)


def fitted(env, trim, noise):
    _, path = extract.extract(env, trim=trim, noise=noise)
    return load(path)


# ---------------------------------------------------------------------------
# sndr
# ---------------------------------------------------------------------------

def sndr_figures(params, seed=NOISE_SEED):
    """SNDR at -6 dBFS with the .noise estimate, and the same record without
    noise, so the noise alone follows from the two."""
    frequency = spectrum.coherent_frequency(SIGNAL_HZ, RECORD_CYCLES, params.clock_hz)
    band = loop.signal_band(params)
    drive = loop.sine(AMPLITUDE, frequency, RECORD_CYCLES, params.clock_hz)

    noisy = loop.simulate(params, drive, RECORD_CYCLES, noise_seed=seed)
    quiet = loop.simulate(params, drive, RECORD_CYCLES)
    with_noise = spectrum.sndr(noisy.bits, frequency, params.clock_hz, band)
    without = spectrum.sndr(quiet.bits, frequency, params.clock_hz, band)

    share = 10 ** (-with_noise["snr_db"] / 10) - 10 ** (-without["snr_db"] / 10)
    if share <= 0:
        raise spectrum.SpectrumError("the noise added nothing to the record")
    return {
        "sndr_db":        with_noise["sndr_db"],
        "hd2_db":         with_noise["hd2_db"],
        "hd3_db":         with_noise["hd3_db"],
        "snr_quiet_db":   without["snr_db"],
        "sndr_quiet_db":  without["sndr_db"],
        "noise_db":       -10 * np.log10(share),
        "noise_nv_rthz":  noisy.noise_density * 1e9,
        "v1_peak_v":      noisy.v1_peak,
        "v2_peak_v":      noisy.v2_peak,
        "gm_clips":       noisy.gm_clips,
    }, frequency


def run_sndr(env):
    params = fitted(env, trim="middle", noise=True)
    figures, frequency = sndr_figures(params)
    line = (f"{params.corner:<8} sndr {figures['sndr_db']:6.1f} dB  hd2 {figures['hd2_db']:6.1f} dBc"
            f"  hd3 {figures['hd3_db']:6.1f} dBc  noise alone {figures['noise_db']:6.1f} dB"
            f"  ({figures['noise_nv_rthz']:.0f} nV/rtHz)  sndr without noise {figures['sndr_quiet_db']:6.1f} dB"
            f"  model, noise an estimate from .noise,"
            f" {params.source}, {frequency:.2f} Hz, {RECORD_CYCLES} cycles, Blackman-Harris")
    with open(os.path.join(env["SIGNOFF_DIR"], "sndr_line.txt"), "w") as handle:
        handle.write(line + "\n")
    log(line)
    return figures


# ---------------------------------------------------------------------------
# calibrate
# ---------------------------------------------------------------------------

def trim_figures(params):
    """Input-referred LSB and worst DNL of the trim DAC, from its own run."""
    codes = sorted(params.trim_a)
    currents = np.array([params.trim_a[code] for code in codes])
    if codes != list(range(64)):
        raise ParamsError("the trim run does not hold every code")
    step = (currents[-1] - currents[0]) / 63
    slope = params.input_slope(0.0)
    dnl = np.diff(currents) / step - 1
    return {"trim_lsb_mv": step / slope * 1e3,
            "trim_dnl_lsb": float(dnl[np.argmax(np.abs(dnl))])}


def own_offset(params):
    """The circuit's own input-referred offset halfway between codes 31 and
    32, the middle of the trim span."""
    return (search.residual_v(params, 31, 0.0) + search.residual_v(params, 32, 0.0)) / 2


def calibrate_figures(params, offsets, seed=NOISE_SEED):
    """Each offset of the sweep is the whole untrimmed offset, the circuit's
    own included, so a mismatch sample sweeps the same span."""
    own = own_offset(params)
    rows = []
    for index, offset in enumerate(offsets):
        added = offset - own
        result = search.search(params, added, noise_seed=seed + index)
        residual = search.residual_v(params, result.code, added)
        nearest = search.nearest_code(params, added)
        rows.append((offset, result.code, nearest, residual))
    worst = search.worst_abs([row[3] for row in rows])
    figures = {"residual_mv": abs(worst) * 1e3, "own_offset_mv": own * 1e3}
    figures.update(trim_figures(params))
    return figures, rows


def run_calibrate(env):
    params = fitted(env, trim="full", noise=True)
    figures, rows = calibrate_figures(params, search.read_offsets(OFFSETS))
    lines = [f"# {params.corner}, model ({params.source}), trim DAC from its own run, "
             f"input noise an estimate from .noise",
             "# offset_mv  code  nearest  residual_mv"]
    lines += [f"{offset * 1e3:9.2f}  {code:4d}  {nearest:7d}  {residual * 1e3:11.3f}"
              for offset, code, nearest, residual in rows]
    with open(os.path.join(env["SIGNOFF_DIR"], "calibrate.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    log("\n".join(lines))
    return figures


# ---------------------------------------------------------------------------
# agree
# ---------------------------------------------------------------------------

# The modulator bench's deck without its -50 mV run, solved by KLU. It
# takes the same time steps as the deck's sparse solver at the same step and
# tolerances, in about a seventh less time.
AGREE_EDITS = [(
    "alter vshunt dc=-0.05\n"
    "tran 100n 288.3u 0 20n\n"
    "let v1 = v(xmod.v1p) - v(xmod.v1n)\n"
    "let v2 = v(xmod.v2p) - v(xmod.v2n)\n"
    "wrdata modulator_neg.txt v(bit) v(vdd) i(vdd) v1 v2\n", ""),
    ("option reltol=1e-4\n", "option reltol=1e-4\noption klu\n")]


def transistor_density(env):
    folder = extract.run_deck("benches/modulator.sp", env, "modulator", edits=AGREE_EDITS)
    run = read_wrdata(os.path.join(folder, "modulator_pos.txt"),
                      ["bit", "supply", "current", "v1", "v2"])
    return ones_density(run["time"], run["bit"], run["supply"])


def run_agree(env):
    measured = transistor_density(env)
    params = fitted(env, trim="middle", noise=False)
    modelled = loop.density(params, AGREE_INPUT)
    log(f"{params.corner}: transistors {measured:.4f}, model {modelled:.4f} ({params.source})")
    return {"density_transistor": measured, "density_model": modelled,
            "density_error": search.density_error(modelled, measured)}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

BENCHES = {"sndr": run_sndr, "calibrate": run_calibrate, "agree": run_agree}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m model.bench {{{','.join(BENCHES)}}}")
    try:
        env = extract.environment()
        figures = BENCHES[argv[1]](env)
    except (ExtractError, MeasureError, ParamsError, loop.LoopError,
            search.SearchError, spectrum.SpectrumError) as error:
        sys.exit(f"{argv[1]}: {error}")
    for name, value in figures.items():
        if not np.isfinite(value):
            sys.exit(f"{argv[1]}: {name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
