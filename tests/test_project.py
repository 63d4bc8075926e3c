# ---------------------------------------------------------------------------
# test_project.py   known-answer tests of measurements and generators
# ---------------------------------------------------------------------------
import os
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


def test_command_fails_on_missing_input(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "offset"], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "=" not in result.stdout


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
# Loop-breaking copies in the phase-margin benches
# ---------------------------------------------------------------------------

def instance_sizes(path, names):
    """Model and size fields of the named instances of a netlist."""
    found = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split("$")[0].split()
            if fields and fields[0] in names:
                model = next(field for field in fields if field.startswith("sky130_fd_pr__"))
                sizes = sorted(field for field in fields if "=" in field)
                found[fields[0]] = (model, sizes)
    return found


@pytest.mark.parametrize("bench, devices", [("cbuf_icm", ["XMN1", "XMN2"]),
                                            ("cbuf_cmfb", ["XMR1", "XMR2"])])
def test_rebuilt_devices_match_the_cell(bench, devices):
    # The bench switches these devices off in the cell and rebuilds them
    # around its Tian probe, so the copies must keep the cell's sizes.
    root = os.path.join(os.path.dirname(__file__), "..")
    cell = instance_sizes(os.path.join(root, "cells", "cbuf.spice"), devices)
    copies = instance_sizes(os.path.join(root, "benches", f"{bench}.sp"),
                            [device + "r" for device in devices])
    assert sorted(cell) == sorted(devices)
    for device in devices:
        assert copies[device + "r"] == cell[device]
