# ---------------------------------------------------------------------------
# test_project.py   known-answer tests of measurements and generators
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "measure.py")
SUPPLY = 1.8


# ---------------------------------------------------------------------------
# Synthetic runs
# ---------------------------------------------------------------------------

def bit_stream(bits, edge=1e-9):
    """The retimed bit as the bench sees it: bit k appears 0.75 us into cycle k."""
    time, level = [0.0], [SUPPLY * bits[0]]
    for cycle, bit in enumerate(bits):
        switch = cycle * 1e-6 + 0.75e-6
        time += [switch, switch + edge]
        level += [level[-1], SUPPLY * bit]
    time.append(len(bits) * 1e-6 + 0.5e-6)
    level.append(level[-1])
    return np.array(time), np.array(level)


def write_run(path, bits, current=-100e-6, v1_peak=0.2, v2_peak=0.4):
    time, bit = bit_stream(bits)
    supply = np.full_like(time, SUPPLY)
    swing = np.where(np.arange(len(time)) % 3 == 0, 1.0, -0.5)
    columns = [bit, supply, np.full_like(time, current), v1_peak * swing, -v2_peak * swing]
    with open(path, "w") as handle:
        for row in range(len(time)):
            handle.write(" ".join(f"{time[row]:.9e} {column[row]:.9e}" for column in columns) + "\n")


def pattern(ones_from, cycles=288):
    return [1 if cycle >= ones_from else 0 for cycle in range(cycles)]


# ---------------------------------------------------------------------------
# Ones density
# ---------------------------------------------------------------------------

def test_density_known_pattern():
    time, bit = bit_stream([1, 1, 1, 0] * 72)
    assert measure.ones_density(time, bit, np.full_like(time, SUPPLY)) == 0.75


def test_density_inverted_pattern():
    time, bit = bit_stream([0, 0, 0, 1] * 72)
    assert measure.ones_density(time, bit, np.full_like(time, SUPPLY)) == 0.25


def test_density_counts_cycles_32_to_287():
    # Ones from cycle 160 give exactly 128 of 256; a window shifted by one
    # cycle, or a sample taken before the falling edge, gives 127 or 129.
    time, bit = bit_stream(pattern(160))
    assert measure.ones_density(time, bit, np.full_like(time, SUPPLY)) == 0.5


def test_density_refuses_short_run():
    time, bit = bit_stream(pattern(0, cycles=200))
    with pytest.raises(measure.MeasureError):
        measure.ones_density(time, bit, np.full_like(time, SUPPLY))


def test_density_refuses_mid_rail_bit():
    time, bit = bit_stream(pattern(0))
    with pytest.raises(measure.MeasureError):
        measure.ones_density(time, bit / 2, np.full_like(time, SUPPLY))


# ---------------------------------------------------------------------------
# Modulator figures
# ---------------------------------------------------------------------------

def test_modulator_figures(tmp_path):
    write_run(tmp_path / "modulator_pos.txt", [1, 1, 1, 0] * 72, current=-100e-6)
    write_run(tmp_path / "modulator_neg.txt", [0, 0, 0, 1] * 72, current=-50e-6)
    figures = measure.modulator_figures(str(tmp_path))
    assert figures["density_pos"] == 0.75
    assert figures["density_neg"] == 0.25
    assert figures["density_diff"] == 0.5
    assert figures["power_uw"] == pytest.approx(180.0, rel=1e-6)


@pytest.mark.parametrize("larger", ["pos", "neg"])
def test_modulator_peaks_take_the_larger_run(tmp_path, larger):
    for sign in ("pos", "neg"):
        peak = 0.3 if sign == larger else 0.1
        write_run(tmp_path / f"modulator_{sign}.txt", [1, 0] * 144, v1_peak=peak, v2_peak=2 * peak)
    figures = measure.modulator_figures(str(tmp_path))
    assert figures["v1_peak_v"] == pytest.approx(0.3, rel=1e-3)
    assert figures["v2_peak_v"] == pytest.approx(0.6, rel=1e-3)


def test_modulator_missing_run(tmp_path):
    write_run(tmp_path / "modulator_pos.txt", [1, 0] * 144)
    with pytest.raises(measure.MeasureError):
        measure.modulator_figures(str(tmp_path))


def test_modulator_dc_density(tmp_path):
    write_run(tmp_path / "modulator_dc.txt", [1, 1, 1, 0] * 72)
    assert measure.modulator_dc_figures(str(tmp_path))["density"] == 0.75


def test_modulator_dc_missing_run(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.modulator_dc_figures(str(tmp_path))


def test_wrdata_garbled():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "wrdata_garbled.txt"), ["bit", "supply"])


def test_wrdata_wrong_columns():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, "wrdata_short_row.txt"), ["bit", "supply"])


# ---------------------------------------------------------------------------
# Offset figures
# ---------------------------------------------------------------------------

def write_null(path, normal, step, cal, lines=None, step_v=0.01):
    values = {"step_v": step_v, "normal_d1": normal + 1e-6, "normal_d0": normal - 1e-6,
              "step_d1": step + 1e-6, "step_d0": step - 1e-6,
              "cal_d1": cal + 2e-6, "cal_d0": cal - 2e-6}
    with open(path, "w") as handle:
        for name, value in values.items():
            if lines is None or name in lines:
                handle.write(f"{name} {value:.12e}\n")


@pytest.mark.parametrize("offset", [1e-3, -2.5e-3])
def test_offset_known_answer(tmp_path, offset):
    # 40 kOhm of input: 10 mV moves the null current by 0.25 uA.
    write_null(tmp_path / "offset_null.txt", offset / 40e3, offset / 40e3 + 0.25e-6,
               (offset - 20e-6) / 40e3)
    figures = measure.offset_figures(str(tmp_path))
    assert figures["vos_mv"] == pytest.approx(offset * 1e3, rel=1e-6)
    assert figures["vos_cal_mv"] == pytest.approx(offset * 1e3 - 0.02, rel=1e-6)
    assert figures["vos_switch_uv"] == pytest.approx(20.0, rel=1e-4)


def test_offset_reads_its_step(tmp_path):
    # A 20 mV step moving the null current by 0.5 uA is the same 40 kOhm.
    write_null(tmp_path / "offset_null.txt", 1e-3 / 40e3, 1e-3 / 40e3 + 0.5e-6, 1e-3 / 40e3,
               step_v=0.02)
    assert measure.offset_figures(str(tmp_path))["vos_mv"] == pytest.approx(1.0, rel=1e-6)


def test_offset_missing_value(tmp_path):
    write_null(tmp_path / "offset_null.txt", 0, 0.25e-6, 0, lines=["step_v", "normal_d1", "normal_d0"])
    with pytest.raises(measure.MeasureError):
        measure.offset_figures(str(tmp_path))


def test_offset_step_the_wrong_way(tmp_path):
    write_null(tmp_path / "offset_null.txt", 0, -0.25e-6, 0)
    with pytest.raises(measure.MeasureError):
        measure.offset_figures(str(tmp_path))


# ---------------------------------------------------------------------------
# Two-drive points
# ---------------------------------------------------------------------------

def write_point(path, values, frequency=1e3):
    """One frequency point of complex vectors, as wrdata writes it."""
    with open(path, "w") as handle:
        handle.write(" ".join(f"{frequency:.10e} {complex(value).real:.10e} {complex(value).imag:.10e}"
                              for value in values) + "\n")


def pair(differential, common):
    return common + differential, common - differential


def test_point_garbled():
    with pytest.raises(measure.MeasureError):
        measure.read_point(os.path.join(CASES, "ac_point_garbled.txt"), ["a", "b"])


def test_point_with_two_frequencies(tmp_path):
    path = tmp_path / "point.txt"
    write_point(path, [1, 2])
    with open(path, "a") as handle:
        handle.write(open(path).read().replace("1.0000000000e+03", "2.0000000000e+03"))
    with pytest.raises(measure.MeasureError):
        measure.read_point(str(path), ["a", "b"])


# ---------------------------------------------------------------------------
# Buffer input impedance
# ---------------------------------------------------------------------------

def write_rin(folder, levels, z_dc=30.0, z_cd=12.0):
    # Each drive carries some of the other part, as the kit resistors leave it.
    drives = {"dm": (1e-6 + 2e-9j, 3e-9), "cm": (5e-10, 2.8e-8 - 1e-10j)}
    for level, (z_dd, z_cc) in levels.items():
        for drive, (current_d, current_c) in drives.items():
            volt_d = z_dd * current_d + z_dc * current_c
            volt_c = z_cd * current_d + z_cc * current_c
            write_point(folder / f"cbuf_rin_{level}_{drive}.txt",
                        [*pair(volt_d, volt_c), *pair(current_d, current_c)])


def test_rin_known_impedances(tmp_path):
    write_rin(tmp_path, {"mid": (267 + 5j, 7.2e5 - 1e4j), "neg": (251.6 + 3j, 6e5),
                         "pos": (281.1 - 2j, 8e5)})
    figures = measure.rin_figures(str(tmp_path))
    assert figures["rind_ohm"] == pytest.approx(267, rel=1e-6)
    assert figures["rind_cmneg_ohm"] == pytest.approx(251.6, rel=1e-6)
    assert figures["rind_cmpos_ohm"] == pytest.approx(281.1, rel=1e-6)
    assert figures["rinc_ohm"] == pytest.approx(abs(7.2e5 - 1e4j), rel=1e-6)


def test_rin_missing_drive(tmp_path):
    write_rin(tmp_path, {"mid": (267, 7.2e5), "neg": (251.6, 6e5), "pos": (281.1, 8e5)})
    os.remove(tmp_path / "cbuf_rin_pos_cm.txt")
    with pytest.raises(measure.MeasureError):
        measure.rin_figures(str(tmp_path))


# ---------------------------------------------------------------------------
# Buffer CMRR
# ---------------------------------------------------------------------------

def write_cmrr(folder, gain_dd, gain_dc, asymmetry=1e-8, drives=None):
    """Both drives of a buffer with pins of 267 Ohm differential and the given gains."""
    voltages = {"dm": (2.6e-4 + 1e-5j, -2.7e-4), "cm": (1.9720e-2, 1.9721e-2 - 2e-6j)}
    commons = {"dm": -2e-9 + 1e-10j, "cm": 2.9e-8}
    for drive in drives or ("dm", "cm"):
        volt_p, volt_n = voltages[drive]
        difference = (volt_p - volt_n) / 267 + asymmetry * (volt_p + volt_n) / 2
        current_d, current_c = difference / 2, commons[drive]
        output_d = gain_dd * current_d + gain_dc * current_c
        write_point(folder / f"cbuf_cmrr_{drive}.txt",
                    [*pair(current_d, current_c), *pair(output_d, 3e-9), volt_p, volt_n])


@pytest.mark.parametrize("gain_dc", [0.01, -0.01, 0.01j])
def test_cmrr_known_answer(tmp_path, gain_dc):
    # The common-mode drive carries a differential pin current about six
    # times its common-mode conversion, so dividing by either part alone
    # misses 40 dB by far.
    write_cmrr(tmp_path, 1.0, gain_dc)
    figures = measure.cmrr_figures(str(tmp_path))
    assert figures["cmrr_db"] == pytest.approx(40.0, abs=0.1)
    assert figures["gain_dd"] == pytest.approx(1.0, rel=1e-6)
    assert figures["asym_s"] == pytest.approx(1e-8, rel=1e-3)


def test_cmrr_splits_as_the_reference_buffer(tmp_path):
    # Pure drives: 1 uA differential gives 1 uA out, 10 nA common gives
    # 0.1 nA out, both as half differences, which is 40 dB.
    write_point(tmp_path / "cbuf_cmrr_dm.txt", [1e-6, -1e-6, 1e-6, -1e-6, 1e-4, -1e-4])
    write_point(tmp_path / "cbuf_cmrr_cm.txt", [1e-8, 1e-8, 1e-10, -1e-10, 1e-2, 1e-2 + 1e-9])
    assert measure.cmrr_figures(str(tmp_path))["cmrr_db"] == pytest.approx(40.0, abs=1e-6)


def test_cmrr_same_drive_twice(tmp_path):
    write_cmrr(tmp_path, 1.0, 0.01, drives=["cm"])
    shutil.copy(tmp_path / "cbuf_cmrr_cm.txt", tmp_path / "cbuf_cmrr_dm.txt")
    with pytest.raises(measure.MeasureError):
        measure.cmrr_figures(str(tmp_path))


def test_cmrr_missing_drive(tmp_path):
    write_cmrr(tmp_path, 1.0, 0.01, drives=["dm"])
    with pytest.raises(measure.MeasureError):
        measure.cmrr_figures(str(tmp_path))


def test_cmrr_garbled_drive(tmp_path):
    write_cmrr(tmp_path, 1.0, 0.01)
    with open(os.path.join(CASES, "ac_point_garbled.txt")) as source:
        (tmp_path / "cbuf_cmrr_cm.txt").write_text(source.read())
    with pytest.raises(measure.MeasureError):
        measure.cmrr_figures(str(tmp_path))


# ---------------------------------------------------------------------------
# Buffer linearity
# ---------------------------------------------------------------------------

def write_sweep(path, coefficients, low=-0.06, high=0.06, points=121):
    shunt = np.linspace(low, high, points)
    current = np.polynomial.polynomial.polyval(shunt, coefficients)
    with open(path, "w") as handle:
        for volt, amps in zip(shunt, current):
            handle.write(f"{volt:.10e} {amps / 2 + 1e-6:.10e} {volt:.10e} {-amps / 2 + 1e-6:.10e}\n")


def distortion(gain, second, third, amplitude=0.05):
    """HD2 and HD3 target levels, in dBc, give the square and cube terms."""
    fundamental = abs(gain) * amplitude
    return (second * 2 * 10 ** (-80 / 20) * fundamental / amplitude ** 2,
            third * 4 * 10 ** (-95 / 20) * fundamental / amplitude ** 3)


@pytest.mark.parametrize("second, third", [(1, 1), (-1, 1), (1, -1), (-1, -1)])
def test_lin_known_harmonics(tmp_path, second, third):
    gain = -48.6e-6
    square, cube = distortion(gain, second, third)
    for name in ("cbuf_lin.txt", "cbuf_lin_swapped.txt"):
        write_sweep(tmp_path / name, [2e-7, gain, square, cube])
    figures = measure.lin_figures(str(tmp_path))

    # exact for a cubic, where the cube term also moves the fundamental
    fundamental = abs(gain * 0.05 + 0.75 * cube * 0.05 ** 3)
    assert figures["hd2_db"] == pytest.approx(20 * np.log10(abs(square) * 0.05 ** 2 / 2 / fundamental), abs=0.01)
    assert figures["hd3_db"] == pytest.approx(20 * np.log10(abs(cube) * 0.05 ** 3 / 4 / fundamental), abs=0.01)
    assert figures["hd2_db"] == pytest.approx(-80, abs=0.1)
    assert figures["hd3_db"] == pytest.approx(-95, abs=0.1)
    assert figures["gain_us"] == pytest.approx(-48.6, rel=1e-6)


@pytest.mark.parametrize("worse", ["cbuf_lin.txt", "cbuf_lin_swapped.txt"])
def test_lin_takes_the_worse_phase(tmp_path, worse):
    gain = -48.6e-6
    for name in ("cbuf_lin.txt", "cbuf_lin_swapped.txt"):
        # the worse phase has ten times the square and cube terms, 20 dB more
        scale = 10 if name == worse else 1
        square, cube = distortion(gain, scale, scale)
        write_sweep(tmp_path / name, [2e-7, gain, square, cube])
    figures = measure.lin_figures(str(tmp_path))
    assert figures["hd2_db"] == pytest.approx(-60, abs=0.1)
    assert figures["hd3_db"] == pytest.approx(-75, abs=0.1)


def test_lin_missing_phase(tmp_path):
    write_sweep(tmp_path / "cbuf_lin.txt", [2e-7, -48.6e-6, 1e-8, 1e-8])
    with pytest.raises(measure.MeasureError):
        measure.lin_figures(str(tmp_path))


@pytest.mark.parametrize("garbled", ["cbuf_lin.txt", "cbuf_lin_swapped.txt"])
def test_lin_garbled_sweep(tmp_path, garbled):
    write_sweep(tmp_path / "cbuf_lin.txt", [2e-7, -48.6e-6, 1e-8, 1e-8])
    write_sweep(tmp_path / "cbuf_lin_swapped.txt", [2e-7, -48.6e-6, 1e-8, 1e-8])
    with open(os.path.join(CASES, "cbuf_lin_garbled.txt")) as source:
        (tmp_path / garbled).write_text(source.read())
    with pytest.raises(measure.MeasureError):
        measure.lin_figures(str(tmp_path))


def test_lin_sweep_short_of_the_amplitude(tmp_path):
    write_sweep(tmp_path / "cbuf_lin.txt", [0, -48.6e-6, 1e-7], low=-0.04, high=0.04, points=81)
    write_sweep(tmp_path / "cbuf_lin_swapped.txt", [0, -48.6e-6, 1e-7])
    with pytest.raises(measure.MeasureError):
        measure.lin_figures(str(tmp_path))


def test_lin_refuses_a_poor_fit(tmp_path):
    # a kink at zero that no polynomial of the fit's order can follow
    shunt = np.linspace(-0.06, 0.06, 121)
    current = -48.6e-6 * shunt + 1e-8 * np.abs(shunt) / 0.06
    with open(tmp_path / "cbuf_lin.txt", "w") as handle:
        for volt, amps in zip(shunt, current):
            handle.write(f"{volt:.10e} {amps:.10e} {volt:.10e} 0\n")
    write_sweep(tmp_path / "cbuf_lin_swapped.txt", [2e-7, -48.6e-6, 1e-8, 1e-8])
    with pytest.raises(measure.MeasureError, match="fit leaves"):
        measure.lin_figures(str(tmp_path))


# ---------------------------------------------------------------------------
# Buffer step
# ---------------------------------------------------------------------------

def first_order(time, start, stop, level, tau):
    """A first-order step to level at start, back to zero at stop."""
    rise = np.where(time >= start, level * (1 - np.exp(-np.clip(time - start, 0, None) / tau)), 0.0)
    return np.where(time >= stop, rise * np.exp(-np.clip(time - stop, 0, None) / tau), rise)


def second_order(time, start, level, damping, period=60e-9):
    """An underdamped step to level at start, overshoot exp(-pi z / sqrt(1 - z^2))."""
    omega = 2 * np.pi / period
    decay = damping * omega / np.sqrt(1 - damping ** 2)
    elapsed = np.clip(time - start, 0, None)
    response = 1 - np.exp(-decay * elapsed) * (np.cos(omega * elapsed)
                                               + decay / omega * np.sin(omega * elapsed))
    return np.where(time >= start, level * response, 0.0)


def write_step(path, output, drive, time, inverted=True):
    sign = -1 if inverted else 1
    with open(path, "w") as handle:
        for row in range(len(time)):
            values = [drive[row], -drive[row], sign * output[row], -sign * output[row]]
            handle.write(" ".join(f"{time[row]:.10e} {value:.10e}" for value in values) + "\n")


STEP_TIME = np.arange(0, 1.25e-6 + 1e-13, 0.2e-9)
STEP_DRIVE = (first_order(STEP_TIME, 50e-9, 450e-9, 5e-6, 0.1e-9)
              + first_order(STEP_TIME, 850e-9, 2e-6, -5e-6, 0.1e-9))


@pytest.mark.parametrize("tau_pos, tau_neg", [(20e-9, 25e-9), (25e-9, 20e-9)])
def test_step_settling(tmp_path, tau_pos, tau_neg):
    # a first-order step enters the 1 % band after tau ln 100
    output = (first_order(STEP_TIME, 50e-9, 450e-9, 4.9e-6, tau_pos)
              + first_order(STEP_TIME, 850e-9, 2e-6, -4.9e-6, tau_neg))
    write_step(tmp_path / "cbuf_step.txt", output, STEP_DRIVE, STEP_TIME)
    figures = measure.step_figures(str(tmp_path))
    assert figures["settle_pos_ns"] == pytest.approx(tau_pos * np.log(100) * 1e9, abs=0.3)
    assert figures["settle_neg_ns"] == pytest.approx(tau_neg * np.log(100) * 1e9, abs=0.3)
    assert figures["settle_ns"] == pytest.approx(25e-9 * np.log(100) * 1e9, abs=0.3)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["current_gain"] == pytest.approx(0.98, rel=1e-4)


@pytest.mark.parametrize("damping_pos, damping_neg", [(0.5, 0.7), (0.7, 0.5)])
def test_step_overshoot(tmp_path, damping_pos, damping_neg):
    output = (second_order(STEP_TIME, 50e-9, 4.9e-6, damping_pos) * (STEP_TIME < 451e-9)
              + second_order(STEP_TIME, 850e-9, -4.9e-6, damping_neg))
    write_step(tmp_path / "cbuf_step.txt", output, STEP_DRIVE, STEP_TIME)
    figures = measure.step_figures(str(tmp_path))

    def overshoot(damping):
        return 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2))

    assert figures["overshoot_pos_pct"] == pytest.approx(overshoot(damping_pos), abs=0.05)
    assert figures["overshoot_neg_pct"] == pytest.approx(overshoot(damping_neg), abs=0.05)
    assert figures["overshoot_pct"] == pytest.approx(overshoot(0.5), abs=0.05)


def test_step_the_wrong_way(tmp_path):
    output = (first_order(STEP_TIME, 50e-9, 450e-9, 4.9e-6, 20e-9)
              + first_order(STEP_TIME, 850e-9, 2e-6, -4.9e-6, 20e-9))
    write_step(tmp_path / "cbuf_step.txt", output, STEP_DRIVE, STEP_TIME, inverted=False)
    with pytest.raises(measure.MeasureError):
        measure.step_figures(str(tmp_path))


def test_step_short_run(tmp_path):
    output = first_order(STEP_TIME, 50e-9, 450e-9, 4.9e-6, 20e-9)
    short = STEP_TIME < 1e-6
    write_step(tmp_path / "cbuf_step.txt", output[short], STEP_DRIVE[short], STEP_TIME[short])
    with pytest.raises(measure.MeasureError):
        measure.step_figures(str(tmp_path))


def test_step_missing_run(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.step_figures(str(tmp_path))


# ---------------------------------------------------------------------------
# Buffer start-up
# ---------------------------------------------------------------------------

STARTUP_TIME = np.arange(0, 30e-6 + 1e-12, 10e-9)
STARTUP_RELEASE = 5e-6


def write_startup(path, level_p, level_n, out_p, out_n):
    with open(path, "w") as handle:
        for row in range(len(STARTUP_TIME)):
            handle.write(" ".join(f"{STARTUP_TIME[row]:.10e} {column[row]:.10e}"
                                  for column in (level_p, level_n, out_p, out_n)) + "\n")


def rising(final, tau):
    return final * (1 - np.exp(-STARTUP_TIME / tau))


def held(level, settled=0.87):
    """A C1 node held at level until the release, then at its working point."""
    return np.where(STARTUP_TIME < STARTUP_RELEASE, level, settled)


def write_startup_side(folder, side, level_p, level_n, spread=True):
    low, high = (held(0.0), held(1.8)) if spread else (held(0.8), held(0.94))
    out_p, out_n = (low, high) if side == "outp_low" else (high, low)
    write_startup(os.path.join(folder, f"cbuf_startup_{side}.txt"), level_p, level_n, out_p, out_n)


def imbalanced(tau, final=0.32, level_tau=1e-6):
    """Input level rising with level_tau and a 50 mV imbalance decaying with tau."""
    level_p = rising(final, level_tau)
    return level_p, level_p - 0.05 * np.exp(-STARTUP_TIME / tau)


@pytest.mark.parametrize("imbalance_tau, expected_us", [(0.5e-6, 3.912), (2e-6, 7.824)])
def test_startup_takes_the_later_bound(tmp_path, imbalance_tau, expected_us):
    # The level enters its 2 % band after 1 us ln 50 = 3.912 us, and a
    # 50 mV imbalance decaying with 2 us falls below 1 mV after 7.824 us.
    for side in measure.STARTUP_SIDES:
        write_startup_side(tmp_path, side, *imbalanced(imbalance_tau))
    figures = measure.startup_figures(str(tmp_path))
    assert figures["settle_us"] == pytest.approx(expected_us, abs=0.011)
    assert figures["vinp_final_outp_low_v"] == pytest.approx(0.32, rel=1e-6)
    assert figures["vinp_final_outn_low_v"] == pytest.approx(0.32, rel=1e-6)


@pytest.mark.parametrize("slow_side", ["outp_low", "outn_low"])
def test_startup_takes_the_later_side(tmp_path, slow_side):
    # 50 mV decaying with 3 us falls below 1 mV after 11.736 us, with
    # 0.5 us the level's 3.912 us decides.
    for side in measure.STARTUP_SIDES:
        tau = 3e-6 if side == slow_side else 0.5e-6
        write_startup_side(tmp_path, side, *imbalanced(tau))
    figures = measure.startup_figures(str(tmp_path))
    assert figures[f"settle_{slow_side}_us"] == pytest.approx(11.736, abs=0.011)
    assert figures["settle_us"] == pytest.approx(11.736, abs=0.011)


def test_startup_dead_bias(tmp_path):
    level = rising(0.05, 1e-6)
    for side in measure.STARTUP_SIDES:
        write_startup_side(tmp_path, side, level, level)
    assert measure.startup_figures(str(tmp_path))["settle_us"] == pytest.approx(30.0)


@pytest.mark.parametrize("close_side", ["outp_low", "outn_low"])
def test_startup_nodes_not_held_apart(tmp_path, close_side):
    for side in measure.STARTUP_SIDES:
        write_startup_side(tmp_path, side, *imbalanced(0.5e-6), spread=side != close_side)
    with pytest.raises(measure.MeasureError):
        measure.startup_figures(str(tmp_path))


def test_startup_same_node_held_low_twice(tmp_path):
    write_startup_side(tmp_path, "outp_low", *imbalanced(0.5e-6))
    os.replace(tmp_path / "cbuf_startup_outp_low.txt", tmp_path / "cbuf_startup_outn_low.txt")
    write_startup_side(tmp_path, "outp_low", *imbalanced(0.5e-6))
    with pytest.raises(measure.MeasureError):
        measure.startup_figures(str(tmp_path))


@pytest.mark.parametrize("missing", ["outp_low", "outn_low"])
def test_startup_missing_side(tmp_path, missing):
    for side in measure.STARTUP_SIDES:
        if side != missing:
            write_startup_side(tmp_path, side, *imbalanced(0.5e-6))
    with pytest.raises(measure.MeasureError):
        measure.startup_figures(str(tmp_path))


def test_startup_garbled_run(tmp_path):
    write_startup_side(tmp_path, "outp_low", *imbalanced(0.5e-6))
    shutil.copy(os.path.join(CASES, "wrdata_garbled.txt"), tmp_path / "cbuf_startup_outn_low.txt")
    with pytest.raises(measure.MeasureError):
        measure.startup_figures(str(tmp_path))


# ---------------------------------------------------------------------------
# Common-mode loops
# ---------------------------------------------------------------------------

def loop_parts(frequency, gain, pole, second_pole):
    """Forward gain behind the probe, and the impedances on either side of it."""
    s = 2j * np.pi * frequency
    forward = gain / ((1 + s / (2 * np.pi * pole)) * (1 + s / (2 * np.pi * second_pole)))
    source = 20e3 / (1 + s * 20e3 * 1e-12)
    load = 10e3 / (1 + s * 10e3 * 5e-12)
    return forward, source, load


def write_tian(folder, bench, frequency, gain, pole, second_pole):
    # The amplifier's output is -forward times the load-side voltage behind
    # the source impedance; the probe sits between that node and the load.
    forward, source, load = loop_parts(frequency, gain, pole, second_pole)
    load_v = -1 / (1 + forward + source / load)
    injections = {"vinj": (1 + load_v, load_v / load)}
    node = 1 / ((forward + 1) / source + 1 / load)
    injections["iinj"] = (node, node / load)
    for name, (volt, current) in injections.items():
        with open(folder / f"{bench}_{name}.txt", "w") as handle:
            for row in range(len(frequency)):
                handle.write(f"{frequency[row]:.10e} {volt[row].real:.10e} {volt[row].imag:.10e} "
                             f"{frequency[row]:.10e} {current[row].real:.10e} {current[row].imag:.10e}\n")


def exact_margin(gain, pole, second_pole):
    """Unity-gain frequency and phase margin of the loop, by bisection."""
    def loop(frequency):
        forward, source, load = loop_parts(np.array([frequency]), gain, pole, second_pole)
        return (forward * load / (source + load))[0]
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return low, 180 + np.degrees(np.angle(loop(low)))


@pytest.mark.parametrize("bench", ["cbuf_cmfb", "cbuf_icm", "gmint_cmfb"])
@pytest.mark.parametrize("second_pole", [3e6, 30e6])
def test_tian_phase_margin(tmp_path, bench, second_pole):
    frequency = np.logspace(3, 10, 141)
    write_tian(tmp_path, bench, frequency, 3000, 1e3, second_pole)
    figures = measure.loop_figures(str(tmp_path), bench)
    ugf, margin = exact_margin(3000, 1e3, second_pole)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=0.01)

    # a pole at the first point, 1 kHz, takes 3 dB from 60 dB
    assert figures["loop_dc_db"] == pytest.approx(60 - 10 * np.log10(2), abs=0.01)


def test_tian_loop_below_unity(tmp_path):
    frequency = np.logspace(3, 10, 141)
    write_tian(tmp_path, "cbuf_cmfb", frequency, 0.5, 1e3, 3e6)
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(str(tmp_path), "cbuf_cmfb")


def test_tian_missing_injection(tmp_path):
    write_tian(tmp_path, "cbuf_icm", np.logspace(3, 10, 141), 3000, 1e3, 3e6)
    os.remove(tmp_path / "cbuf_icm_iinj.txt")
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(str(tmp_path), "cbuf_icm")


def test_tian_injections_on_different_sweeps(tmp_path):
    write_tian(tmp_path, "gmint_cmfb", np.logspace(3, 10, 141), 3000, 1e3, 3e6)
    os.rename(tmp_path / "gmint_cmfb_iinj.txt", tmp_path / "keep.txt")
    write_tian(tmp_path, "gmint_cmfb", np.logspace(0, 9, 181), 3000, 1e3, 3e6)
    os.rename(tmp_path / "keep.txt", tmp_path / "gmint_cmfb_iinj.txt")
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(str(tmp_path), "gmint_cmfb")


# ---------------------------------------------------------------------------
# Input switches
# ---------------------------------------------------------------------------

def write_switches(folder, resistances, current=15.8e-6, line=2e-5):
    """Operating points of both states: Sp, Sn in use, Sgp, Sgn in calibration."""
    sp, sn, sgp, sgn = resistances
    states = {"use": [line + sp * current, line + sn * current, line, line, -current, -current],
              "cal": [sgp * current, sgn * current, line, line, -current, -current]}
    for state, values in states.items():
        with open(folder / f"switch_ron_{state}.txt", "w") as handle:
            handle.write(" ".join(f"{values[0]:.10e} {value:.10e}" for value in values) + "\n")


@pytest.mark.parametrize("worst", range(4))
def test_switch_resistances(tmp_path, worst):
    resistances = [9.1, 9.7, 10.3, 11.0]
    resistances[worst] = 12.5
    write_switches(tmp_path, resistances)
    figures = measure.switch_figures(str(tmp_path))
    names = ["ron_sp_ohm", "ron_sn_ohm", "ron_sgp_ohm", "ron_sgn_ohm"]
    for name, resistance in zip(names, resistances):
        assert figures[name] == pytest.approx(resistance, rel=1e-6)
    assert figures["ron_ohm"] == pytest.approx(12.5, rel=1e-6)


def test_switch_current_the_wrong_way(tmp_path):
    write_switches(tmp_path, [9.1, 9.7, 10.3, 11.0], current=-15.8e-6)
    with pytest.raises(measure.MeasureError):
        measure.switch_figures(str(tmp_path))


def test_switch_missing_state(tmp_path):
    write_switches(tmp_path, [9.1, 9.7, 10.3, 11.0])
    os.remove(tmp_path / "switch_ron_cal.txt")
    with pytest.raises(measure.MeasureError):
        measure.switch_figures(str(tmp_path))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("bench", sorted(measure.BENCHES))
def test_command_fails_on_missing_input(tmp_path, bench):
    result = subprocess.run([sys.executable, SCRIPT, bench], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_command_prints_figures(tmp_path):
    write_switches(tmp_path, [9.1, 9.7, 10.3, 12.5])
    result = subprocess.run([sys.executable, SCRIPT, "switch_ron"], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0
    assert "ron_ohm = 12.5\n" in result.stdout


# ---------------------------------------------------------------------------
# Generated netlists
# ---------------------------------------------------------------------------

def test_trimdac_matches_its_generator():
    root = os.path.join(os.path.dirname(__file__), "..")
    typed = subprocess.run([sys.executable, os.path.join(root, "cells", "gen_trimdac.py")],
                           capture_output=True, text=True, check=True).stdout
    with open(os.path.join(root, "cells", "trimdac.spice")) as handle:
        assert handle.read() == typed


# ---------------------------------------------------------------------------
# Leaves joined in the loop benches
# ---------------------------------------------------------------------------

def instances(path, kinds):
    """Connections of the instances of the named subcircuits in a netlist."""
    found = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split("$")[0].split()
            if fields and fields[0].startswith("X") and fields[-1] in kinds:
                found[fields[-1]] = fields[1:-1]
    return found


@pytest.mark.parametrize("bench, broken", [("cbuf_cmfb", {("cbuf_core", 14)}),
                                           ("cbuf_icm", {("cbuf_core", 10)})])
def test_loop_benches_join_the_leaves_as_the_buffer(bench, broken):
    # The loop benches join cbuf_core and cbuf_bias themselves, so that the
    # probe can sit in one line. Every other port must meet the net that
    # cells/cbuf.spice gives it.
    root = os.path.join(os.path.dirname(__file__), "..")
    kinds = ("cbuf_core", "cbuf_bias")
    buffer = instances(os.path.join(root, "cells", "cbuf.spice"), kinds)
    joined = instances(os.path.join(root, "benches", f"{bench}.sp"), kinds)
    outer = dict(zip("vdd vss inp inn outp outn ib ch chb".split(),
                     "vdd 0 inp inn outp outn ib_cbuf vdd 0".split()))
    assert sorted(buffer) == sorted(joined) == sorted(kinds)
    for kind in kinds:
        expected = [outer.get(net, net) for net in buffer[kind]]
        assert len(joined[kind]) == len(expected)
        differ = {(kind, index) for index, (net, want) in enumerate(zip(joined[kind], expected))
                  if net != want}
        assert differ == {item for item in broken if item[0] == kind}


# ---------------------------------------------------------------------------
# Shunt common-mode rejection
# ---------------------------------------------------------------------------

def write_shunt(folder, gain_d, gain_c, drives=None):
    """Both shunt drives of a buffer with the given gains per volt, each drive
    carrying a little of the other part."""
    ends = {"dm": (0.5, -0.49 + 1e-3j), "cm": (1.0, 0.998)}
    for drive in drives or ("dm", "cm"):
        shunt_p, shunt_n = ends[drive]
        output_d = gain_d * (shunt_p - shunt_n) + gain_c * (shunt_p + shunt_n) / 2
        write_point(folder / f"cbuf_cmrr_shunt_{drive}.txt",
                    [*pair(output_d, 4e-9), shunt_p, shunt_n])


@pytest.mark.parametrize("gain_d, gain_c", [(2.5e-5, 2.5e-8), (2.5e-5, -2.5e-8),
                                            (-2.5e-5, 2.5e-8j), (2.5e-5, -1e-7)])
def test_shunt_cmr_known_answer(tmp_path, gain_d, gain_c):
    # The shunt voltage is the whole difference of the two ends; half of it
    # would read 6.02 dB lower.
    write_shunt(tmp_path, gain_d, gain_c)
    expected = 20 * np.log10(abs(gain_d / gain_c))
    assert measure.shunt_cmr_figures(str(tmp_path))["shunt_cmr_db"] == pytest.approx(expected, abs=0.01)


def test_shunt_cmr_pure_drives(tmp_path):
    # 1 V of shunt gives 10 uA out as a half difference, 1 V of common mode
    # gives 10 nA, which is 60 dB.
    write_point(tmp_path / "cbuf_cmrr_shunt_dm.txt", [1e-5, -1e-5, 0.5, -0.5])
    write_point(tmp_path / "cbuf_cmrr_shunt_cm.txt", [3e-8, 1e-8, 1.0, 1.0])
    assert measure.shunt_cmr_figures(str(tmp_path))["shunt_cmr_db"] == pytest.approx(60.0, abs=1e-6)


def test_shunt_cmr_same_drive_twice(tmp_path):
    write_shunt(tmp_path, 2.5e-5, 2.5e-8, drives=["cm"])
    shutil.copy(tmp_path / "cbuf_cmrr_shunt_cm.txt", tmp_path / "cbuf_cmrr_shunt_dm.txt")
    with pytest.raises(measure.MeasureError):
        measure.shunt_cmr_figures(str(tmp_path))


def test_shunt_cmr_missing_drive(tmp_path):
    write_shunt(tmp_path, 2.5e-5, 2.5e-8, drives=["dm"])
    with pytest.raises(measure.MeasureError):
        measure.shunt_cmr_figures(str(tmp_path))


def test_shunt_cmr_garbled_drive(tmp_path):
    write_shunt(tmp_path, 2.5e-5, 2.5e-8)
    with open(os.path.join(CASES, "ac_point_garbled.txt")) as source:
        (tmp_path / "cbuf_cmrr_shunt_dm.txt").write_text(source.read())
    with pytest.raises(measure.MeasureError):
        measure.shunt_cmr_figures(str(tmp_path))


def test_cmrr_command_prints_both_figures(tmp_path):
    write_cmrr(tmp_path, 1.0, 0.01)
    write_shunt(tmp_path, 2.5e-5, -2.5e-8)
    result = subprocess.run([sys.executable, SCRIPT, "cbuf_cmrr"], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0
    assert "cmrr_db = 40" in result.stdout
    assert "shunt_cmr_db = 60\n" in result.stdout


def test_cmrr_command_fails_without_the_shunt_drives(tmp_path):
    write_cmrr(tmp_path, 1.0, 0.01)
    result = subprocess.run([sys.executable, SCRIPT, "cbuf_cmrr"], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "=" not in result.stdout


# ---------------------------------------------------------------------------
# Fixed-bias deck
# ---------------------------------------------------------------------------

def deck_statements(name):
    """The lines of a bench deck that are not comments, after its title."""
    with open(os.path.join(os.path.dirname(__file__), "..", "benches", name)) as handle:
        lines = handle.read().splitlines()[1:]
    return [line.split() for line in lines if line.strip() and not line.startswith("*")]


def test_fixed_bias_deck_differs_only_in_the_bias():
    tracking = deck_statements("modulator.sp")
    fixed = deck_statements("modulator_fixed.sp")
    reference = [words for words in tracking if words[0] in ("Vbg", "XRbias", "Vsense", "Fcopy")]
    assert [words[0] for words in reference] == ["Vbg", "XRbias", "Vsense", "Fcopy"]
    assert [words for words in fixed if words[0] == "Ibias"] == [["Ibias", "vdd", "ibias", "10u"]]
    assert [words for words in fixed if words[0] != "Ibias"] == \
        [words for words in tracking if words not in reference]
