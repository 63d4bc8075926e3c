#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# measure.py   bench figures from the files their decks wrote
# ---------------------------------------------------------------------------
"""Reads the waveforms, sweeps and small-signal points that a bench deck
wrote into its run folder and prints the bench's figures as ``name = value``
lines."""

import functools
import math
import os
import sys

import numpy as np

CLOCK_PERIOD       = 1e-6
FIRST_SAMPLE       = 32 * CLOCK_PERIOD + 1.2e-6   # 0.45 us after the falling edge of cycle 32
COUNTED_CYCLES     = 256

# buffer step, as cbuf_step drives it
STEP_WINDOWS       = {"pos": (50e-9, 450e-9), "neg": (850e-9, 1.25e-6)}
STEP_BEFORE        = 40e-9
STEP_FINAL         = 50e-9
STEP_BAND          = 0.01

# buffer start-up
STARTUP_FINAL      = 1e-6
STARTUP_DIFF_BOUND = 1e-3
STARTUP_LEVEL_BAND = 0.02
STARTUP_DEAD_LEVEL = 0.07   # V_X = I_MN R_in is about 0.14 V at every corner
STARTUP_SPREAD     = 1.0    # least C1 difference while the bench holds the nodes apart
STARTUP_SIDES      = {"outp_low": -1, "outn_low": 1}   # sign of outp - outn while held

# buffer linearity
LIN_AMPLITUDE      = 0.05
LIN_ORDER          = 5
LIN_RESIDUAL       = 1e-5   # of the fundamental at LIN_AMPLITUDE, 10 dB under the rows
LIN_POINTS         = 64

# condition number above which two drives count as one
SEPARATION_LIMIT   = 1e6


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def read_rows(path):
    """Rows of numbers of an ngspice wrdata file."""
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
    return rows


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: one (time, value) pair a vector."""
    rows = read_rows(path)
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


def read_complex(path, names):
    """Columns of a wrdata file of complex vectors: (frequency, real, imaginary) a vector."""
    rows = read_rows(path)
    width = 3 * len(names)
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: expected {width} columns for {names}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: not finite")
    frequency = data[:, 0]
    if np.any(data[:, 0::3] != frequency[:, None]):
        raise MeasureError(f"{path}: the vectors disagree on the frequency")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency does not rise")
    columns = {"frequency": frequency}
    for index, name in enumerate(names):
        columns[name] = data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
    return columns


def read_point(path, names):
    """The one frequency point of a small-signal run, as complex values."""
    columns = read_complex(path, names)
    if len(columns["frequency"]) != 1:
        raise MeasureError(f"{path}: expected one frequency point")
    return {name: columns[name][0] for name in names}


def read_finite(path, names):
    """read_wrdata, refusing a value that is not finite."""
    columns = read_wrdata(path, names)
    for name, column in columns.items():
        if not np.all(np.isfinite(column)):
            raise MeasureError(f"{path}: {name} is not finite")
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


def modulator_dc_figures(folder):
    run = read_wrdata(os.path.join(folder, "modulator_dc.txt"),
                      ["bit", "supply", "current", "v1", "v2"])
    return {"density": ones_density(run["time"], run["bit"], run["supply"])}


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
# Two drives
# ---------------------------------------------------------------------------

def split(positive, negative):
    """Differential and common-mode parts, positive = common + differential.

    This is the split of Safari and Azhari, Section IV, on which the buffer's
    current CMRR is defined. A differential part taken as the whole
    difference reads the CMRR 6.02 dB lower."""
    return (positive - negative) / 2, (positive + negative) / 2


def separate(parts, responses):
    """Gains x and y of response = x differential + y common, from two drives."""
    matrix = np.array(parts, dtype=complex)
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0) or np.linalg.cond(matrix / scale) > SEPARATION_LIMIT:
        raise MeasureError("the two drives do not separate the differential and common parts")
    return np.linalg.solve(matrix, np.array(responses, dtype=complex))


# ---------------------------------------------------------------------------
# Buffer input impedance
# ---------------------------------------------------------------------------

def input_impedance(folder, level):
    """Z_dd and Z_cc of the buffer pins at one shunt level, half circuit."""
    names = ["volt_p", "volt_n", "pin_p", "pin_n"]
    drives = [read_point(os.path.join(folder, f"cbuf_rin_{level}_{drive}.txt"), names)
              for drive in ("dm", "cm")]
    currents = [split(drive["pin_p"], drive["pin_n"]) for drive in drives]
    voltages = [split(drive["volt_p"], drive["volt_n"]) for drive in drives]
    z_dd, _ = separate(currents, [voltage[0] for voltage in voltages])
    _, z_cc = separate(currents, [voltage[1] for voltage in voltages])
    return z_dd, z_cc


def rin_figures(folder):
    mid = input_impedance(folder, "mid")
    neg = input_impedance(folder, "neg")
    pos = input_impedance(folder, "pos")
    return {
        "rind_ohm": mid[0].real,
        "rind_cmneg_ohm": neg[0].real,
        "rind_cmpos_ohm": pos[0].real,
        "rinc_ohm": abs(mid[1]),
    }


# ---------------------------------------------------------------------------
# Buffer CMRR
# ---------------------------------------------------------------------------

def cmrr_figures(folder):
    """Current-driven CMRR from a differential and a common-mode drive.

    The input resistors' mismatch leaves a differential pin current in the
    common-mode drive, so both gains are solved from the two drives together
    rather than read from one each. asym_s is the difference of the two pins'
    admittances to a common-mode pin voltage, which the CMRR leaves out."""
    names = ["pin_p", "pin_n", "out_p", "out_n", "volt_p", "volt_n"]
    drives = [read_point(os.path.join(folder, f"cbuf_cmrr_{drive}.txt"), names)
              for drive in ("dm", "cm")]
    currents = [split(drive["pin_p"], drive["pin_n"]) for drive in drives]
    voltages = [split(drive["volt_p"], drive["volt_n"]) for drive in drives]
    outputs = [split(drive["out_p"], drive["out_n"])[0] for drive in drives]
    gain_dd, gain_dc = separate(currents, outputs)
    if gain_dc == 0:
        raise MeasureError("no common-mode gain to compare with")
    _, asymmetry = separate(voltages, [2 * current[0] for current in currents])
    return {
        "gain_dd": abs(gain_dd),
        "cmrr_db": 20 * math.log10(abs(gain_dd / gain_dc)),
        "asym_s": abs(asymmetry),
    }


# ---------------------------------------------------------------------------
# Shunt common-mode rejection
# ---------------------------------------------------------------------------

def shunt_cmr_figures(folder):
    """Rejection of a shunt common-mode voltage, kit resistors included.

    Both drives sit at the shunt ends of the input resistors. The
    differential part is the whole difference of the two ends, which is the
    shunt voltage, so the figure is the common-mode voltage that gives the
    same output as that shunt voltage."""
    names = ["out_p", "out_n", "shunt_p", "shunt_n"]
    drives = [read_point(os.path.join(folder, f"cbuf_cmrr_shunt_{drive}.txt"), names)
              for drive in ("dm", "cm")]
    voltages = [(drive["shunt_p"] - drive["shunt_n"], (drive["shunt_p"] + drive["shunt_n"]) / 2)
                for drive in drives]
    outputs = [split(drive["out_p"], drive["out_n"])[0] for drive in drives]
    gain_d, gain_c = separate(voltages, outputs)
    if gain_d == 0 or gain_c == 0:
        raise MeasureError("a shunt drive left the output at zero")
    return {"shunt_cmr_db": 20 * math.log10(abs(gain_d / gain_c))}


def buffer_cmrr_figures(folder):
    return {**cmrr_figures(folder), **shunt_cmr_figures(folder)}


# ---------------------------------------------------------------------------
# Buffer linearity
# ---------------------------------------------------------------------------

def harmonics(characteristic, amplitude, points=LIN_POINTS):
    """Amplitudes of DC and each harmonic of the characteristic on a sine."""
    phase = 2 * np.pi * np.arange(points) / points
    spectrum = np.fft.rfft(characteristic(amplitude * np.sin(phase)))
    return np.abs(spectrum) * 2 / points


def sweep_figures(path):
    """HD2 and HD3 at 50 mV from a polynomial fit of the DC sweep.

    On the buffer a fifth-order fit leaves about -160 dB of the fundamental,
    and higher orders move HD2 and HD3 by less than 0.01 dB. The fit must
    stay within LIN_RESIDUAL of the fundamental at every point, or a harmonic
    near the rows' limit could hide in what it left out."""
    sweep = read_finite(path, ["out_p", "out_n"])
    shunt = sweep["time"]
    current = sweep["out_p"] - sweep["out_n"]
    if len(shunt) < 4 * LIN_ORDER or np.any(np.diff(shunt) <= 0):
        raise MeasureError(f"{path}: expected a rising sweep of at least {4 * LIN_ORDER} points")
    if shunt[0] > -LIN_AMPLITUDE or shunt[-1] < LIN_AMPLITUDE:
        raise MeasureError(f"{path}: the sweep does not cover +-{LIN_AMPLITUDE} V")

    fit = np.polynomial.Polynomial.fit(shunt, current, LIN_ORDER)
    level = harmonics(fit, LIN_AMPLITUDE)
    if level[1] == 0:
        raise MeasureError(f"{path}: no fundamental")
    residual = np.max(np.abs(current - fit(shunt))) / level[1]
    if residual > LIN_RESIDUAL:
        raise MeasureError(f"{path}: the fit leaves {residual:.2g} of the fundamental")

    return {
        "gain_us": fit.convert().coef[1] * 1e6,
        "hd2_db": 20 * math.log10(level[2] / level[1]),
        "hd3_db": 20 * math.log10(level[3] / level[1]),
        "fit_residual_db": 20 * math.log10(max(residual, 1e-15)),
    }


def lin_figures(folder):
    """The worse of the two chopper phases, each swept on its own."""
    phases = [sweep_figures(os.path.join(folder, name))
              for name in ("cbuf_lin.txt", "cbuf_lin_swapped.txt")]
    figures = dict(phases[0])
    for key in ("hd2_db", "hd3_db", "fit_residual_db"):
        figures[key] = max(phase[key] for phase in phases)
    figures["gain_swapped_us"] = phases[1]["gain_us"]
    return figures


# ---------------------------------------------------------------------------
# Buffer step
# ---------------------------------------------------------------------------

def step_response(time, value, start, stop):
    """Step size, settling time to STEP_BAND and overshoot of one step.

    The step starts at start and must have settled by stop. A response still
    outside the band at stop settles at stop - start."""
    if time[0] > start - STEP_BEFORE or time[-1] < stop:
        raise MeasureError("the run does not cover the step")
    initial = window_mean(time, value, start - STEP_BEFORE, start)
    final = window_mean(time, value, stop - STEP_FINAL, stop)
    size = final - initial
    if size == 0:
        raise MeasureError("the output did not step")

    inside = (time >= start) & (time <= stop)
    times = time[inside]
    values = value[inside]
    error = np.abs(values - final) - STEP_BAND * abs(size)
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        settle = 0.0
    elif outside[-1] == len(times) - 1:
        settle = stop - start
    else:
        last = outside[-1]
        share = error[last] / (error[last] - error[last + 1])
        settle = times[last] + share * (times[last + 1] - times[last]) - start

    overshoot = max(0.0, float(np.max(np.sign(size) * (values - final)))) / abs(size)
    return size, settle, overshoot


def step_figures(folder):
    names = ["pin_p", "pin_n", "out_p", "out_n"]
    run = read_finite(os.path.join(folder, "cbuf_step.txt"), names)
    time = run["time"]

    # cbuf outp drives v1n, so the output mirror inverts
    output = -(run["out_p"] - run["out_n"]) / 2
    drive = (run["pin_p"] - run["pin_n"]) / 2

    figures = {}
    for sign, (start, stop) in STEP_WINDOWS.items():
        size, settle, overshoot = step_response(time, output, start, stop)
        if (size > 0) != (sign == "pos"):
            raise MeasureError(f"the {sign} step went the other way")
        if sign == "pos":
            drive_size, _, _ = step_response(time, drive, start, stop)
            figures["current_gain"] = size / drive_size
        figures[f"settle_{sign}_ns"] = settle * 1e9
        figures[f"overshoot_{sign}_pct"] = overshoot * 100
    figures["settle_ns"] = max(figures["settle_pos_ns"], figures["settle_neg_ns"])
    figures["overshoot_pct"] = max(figures["overshoot_pos_pct"], figures["overshoot_neg_pct"])
    return figures


# ---------------------------------------------------------------------------
# Buffer start-up
# ---------------------------------------------------------------------------

def startup_time(time, level_p, level_n):
    """Final input level, and the last time the inputs were unbalanced or off it."""
    if time[0] > 0 or time[-1] - time[0] < 2 * STARTUP_FINAL:
        raise MeasureError("the run does not cover the start-up")
    final = window_mean(time, level_p, time[-1] - STARTUP_FINAL, time[-1])

    # a lower level is a dead bias, reported as the whole run
    if final < STARTUP_DEAD_LEVEL:
        return final, time[-1]

    unbalanced = np.abs(level_p - level_n) > STARTUP_DIFF_BOUND
    off_level = np.abs(level_p - final) > STARTUP_LEVEL_BAND * abs(final)
    wrong = unbalanced | off_level
    settle = float(np.max(time[wrong])) if np.any(wrong) else 0.0
    return final, settle


def startup_figures(folder):
    """The later of two start-ups, each with one C1 node held low.

    A run whose C1 nodes were never held STARTUP_SPREAD apart, with its own
    node low, did not start from the latched pair and is refused."""
    figures = {}
    for side, sign in STARTUP_SIDES.items():
        path = os.path.join(folder, f"cbuf_startup_{side}.txt")
        run = read_finite(path, ["level_p", "level_n", "out_p", "out_n"])
        if np.max(sign * (run["out_p"] - run["out_n"])) < STARTUP_SPREAD:
            raise MeasureError(f"{path}: the C1 nodes were never held {STARTUP_SPREAD} V apart "
                               f"with {side.split('_')[0]} low")
        final, settle = startup_time(run["time"], run["level_p"], run["level_n"])
        figures[f"vinp_final_{side}_v"] = final
        figures[f"settle_{side}_us"] = settle * 1e6
    figures["settle_us"] = max(figures[f"settle_{side}_us"] for side in STARTUP_SIDES)
    return figures


# ---------------------------------------------------------------------------
# Common-mode loops
# ---------------------------------------------------------------------------

def tian_loop_gain(volt_v, current_v, volt_i, current_i):
    """Loop gain from the probe's voltage (_v) and current (_i) injections."""
    return -1 / (1 - 1 / (2 * (current_v * volt_i - volt_v * current_i) + volt_v + current_i))


def phase_margin(frequency, loop):
    """Gain at the lowest frequency, unity-gain frequency and phase margin.

    Both are read at the first fall through 0 dB, interpolated against log
    frequency."""
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    falls = np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0]
    if len(falls) == 0:
        raise MeasureError("the loop gain never falls through 0 dB")
    index = falls[0]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    ugf = frequency[index] * (frequency[index + 1] / frequency[index]) ** share
    phase_ugf = phase[index] + share * (phase[index + 1] - phase[index])

    # A loop nested in a slower one rises at low frequency and can swing
    # through 180 degrees between two points near its peak, so the phase at
    # the crossover is read as a lag of 0 to 360 degrees.
    lag = -phase_ugf % 360.0
    return {"loop_dc_db": gain_db[0], "ugf_hz": ugf, "pm_deg": 180 - lag}


def probed_loop(folder, bench):
    """Frequency and loop gain of a Tian-probe bench."""
    names = ["volt", "current"]
    voltage = read_complex(os.path.join(folder, f"{bench}_vinj.txt"), names)
    current = read_complex(os.path.join(folder, f"{bench}_iinj.txt"), names)
    if not np.array_equal(voltage["frequency"], current["frequency"]):
        raise MeasureError(f"{bench}: the two injections differ in frequency")
    loop = tian_loop_gain(voltage["volt"], voltage["current"], current["volt"], current["current"])
    return voltage["frequency"], loop


def loop_figures(folder, bench):
    return phase_margin(*probed_loop(folder, bench))


# ---------------------------------------------------------------------------
# Input switches
# ---------------------------------------------------------------------------

def on_resistance(across, current, name):
    if current <= 0:
        raise MeasureError(f"no current through {name}")
    resistance = across / current
    if resistance <= 0:
        raise MeasureError(f"{name} reads {resistance:.3g} Ohm")
    return resistance


def switch_figures(folder):
    """On-resistance of each switch, from the resistor current that crosses it.

    Sp and Sn conduct in the normal state, Sgp and Sgn to vss in the
    calibration state."""
    names = ["node_p", "node_n", "line_p", "line_n", "drive_p", "drive_n"]
    states = {}
    for state in ("use", "cal"):
        run = read_finite(os.path.join(folder, f"switch_ron_{state}.txt"), names)
        if len(run["time"]) != 1:
            raise MeasureError(f"switch_ron_{state}.txt: expected one operating point")
        states[state] = {name: run[name][0] for name in names}
    use, cal = states["use"], states["cal"]
    figures = {
        "ron_sp_ohm": on_resistance(use["node_p"] - use["line_p"], -use["drive_p"], "Sp"),
        "ron_sn_ohm": on_resistance(use["node_n"] - use["line_n"], -use["drive_n"], "Sn"),
        "ron_sgp_ohm": on_resistance(cal["node_p"], -cal["drive_p"], "Sgp"),
        "ron_sgn_ohm": on_resistance(cal["node_n"], -cal["drive_n"], "Sgn"),
    }
    figures["ron_ohm"] = max(figures.values())
    return figures


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

BENCHES = {
    "modulator": modulator_figures,
    "modulator_dc": modulator_dc_figures,
    "offset": offset_figures,
    "cbuf_rin": rin_figures,
    "cbuf_cmrr": buffer_cmrr_figures,
    "cbuf_lin": lin_figures,
    "cbuf_step": step_figures,
    "cbuf_startup": startup_figures,
    "cbuf_cmfb": functools.partial(loop_figures, bench="cbuf_cmfb"),
    "cbuf_icm": functools.partial(loop_figures, bench="cbuf_icm"),
    "gmint_cmfb": functools.partial(loop_figures, bench="gmint_cmfb"),
    "switch_ron": switch_figures,
}


def report(compute, program):
    """Prints the figures of the run folder as ``name = value`` lines."""
    try:
        figures = compute(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def command(benches, program, argv):
    """Runs the bench named by the one argument and reports its figures."""
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: {program} {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    return report(benches[argv[1]], program)


def main(argv):
    return command(BENCHES, "measure.py", argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
