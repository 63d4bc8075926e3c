# ---------------------------------------------------------------------------
# test_noise.py   noise budget lines from the .noise raw file
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import measure_noise  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import extract  # noqa: E402
from test_extract import write_raw  # noqa: E402

NAMES = os.path.join(ROOT, "tests", "cases", "noise_device_names.txt")
SCRIPT = os.path.join(ROOT, "scripts", "measure_noise.py")

# the deck's sweep, five points a decade from 1 Hz to 2.5 MHz
FREQUENCY = 10 ** (np.arange(33) / 5)
GAIN = 1000 / np.sqrt(1 + (FREQUENCY / 300) ** 2)

LOW, HIGH = measure_noise.BAND_LOW, measure_noise.BAND_HIGH
ODD_CUBES = 7 / 8 * 1.2020569031595943      # sum over odd n of 1/n^3

# one plain device of every group
MEMBERS = {
    "res":  "onoise_r.xmod.xin.xrp.rbody",
    "core": "onoise.m.xmod.xcbuf.xcore.x0.msky130_fd_pr__nfet_01v8_lvt",
    "i1":   "onoise.m.xmod.xdac.xt1a.msky130_fd_pr__nfet_01v8",
    "dacp": "onoise.m.xmod.xdac.xp1a.msky130_fd_pr__pfet_01v8_lvt",
    "rest": "onoise.m.xmod.xtrim.xip0.msky130_fd_pr__pfet_01v8",
}


def listed_names():
    rows = []
    with open(NAMES) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                group, name = line.split()
                rows.append((group, name))
    return rows


def flicker_name(name):
    return name + ("_1overf" if name.startswith("onoise_") else ".1overf")


def white_name(name):
    return name + ("_thermal" if name.startswith("onoise_") else ".id")


def vectors_for(devices, frequency=FREQUENCY, gain=GAIN):
    """Raw file vectors from each device's input-referred white power and
    1/f corner, with its white and 1/f components."""
    vectors = {"frequency": frequency}
    output = np.zeros_like(frequency)
    for name, (white, corner) in devices.items():
        white_share = np.sqrt(white * np.ones_like(frequency)) * gain
        flicker_share = np.sqrt(white * corner / frequency) * gain
        vectors[name] = np.hypot(white_share, flicker_share)
        vectors[flicker_name(name)] = flicker_share
        vectors[white_name(name)] = white_share
        output = output + vectors[name] ** 2
    vectors["onoise_spectrum"] = np.sqrt(output)
    vectors["inoise_spectrum"] = np.sqrt(output) / gain
    return vectors


def plain_devices(**changes):
    devices = {name: (1e-16, 0.0) for name in MEMBERS.values()}
    for group, value in changes.items():
        devices[MEMBERS[group]] = value
    return devices


def figures_of(tmp_path, vectors):
    write_raw(tmp_path / "noise.raw", vectors)
    return measure_noise.figures(str(tmp_path))


def band_mean(white, corner):
    return white * (1 + corner * math.log(HIGH / LOW) / (HIGH - LOW))


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_white_floor_with_corner_band_and_chopped():
    white, corner = (100e-9) ** 2, 50e3
    power = white * (1 + corner / FREQUENCY)
    chopped = white * (1 + corner / measure_noise.CHOP_HZ * 8 / math.pi ** 2 * ODD_CUBES)
    assert measure_noise.band_average(FREQUENCY, power) == pytest.approx(
        math.sqrt(band_mean(white, corner)), rel=0.01)
    assert measure_noise.chopped_density(FREQUENCY, power) == pytest.approx(
        math.sqrt(chopped), rel=0.01)


def test_core_group_is_chopped(tmp_path):
    white, corner = (100e-9) ** 2, 50e3
    result = figures_of(tmp_path, vectors_for(plain_devices(core=(white, corner))))
    chopped = white * (1 + corner / measure_noise.CHOP_HZ * 8 / math.pi ** 2 * ODD_CUBES)
    assert result["noise_core_nv"] == pytest.approx(math.sqrt(chopped) * 1e9, rel=0.01)
    assert result["noise_core_unchopped_nv"] == pytest.approx(
        math.sqrt(band_mean(white, corner)) * 1e9, rel=0.01)
    assert result["noise_res_nv"] == pytest.approx(10, rel=1e-6)


def test_white_floor_passes_the_chopper_whole():
    power = np.full_like(FREQUENCY, (40e-9) ** 2)
    assert measure_noise.chopped_density(FREQUENCY, power) == pytest.approx(40e-9, rel=1e-9)


def test_reference_white_whole_and_flicker_with_the_signal(tmp_path):
    white, corner = (20e-9) ** 2, 300.0
    result = figures_of(tmp_path, vectors_for(plain_devices(i1=(white, corner))))
    flicker = band_mean(white, corner) - white
    expected = math.sqrt(white + 0.5 ** 2 / 2 * flicker)
    assert result["noise_i1_nv"] == pytest.approx(expected * 1e9, rel=0.01)


def test_reference_parts_in_both_orders():
    floor, corner = (20e-9) ** 2, 3e3
    white = np.full_like(FREQUENCY, floor)
    flicker = floor * corner / FREQUENCY
    in_band = band_mean(floor, corner) - floor
    assert measure_noise.reference_density(FREQUENCY, white, flicker) == pytest.approx(
        math.sqrt(floor + 0.125 * in_band), rel=0.01)
    assert measure_noise.reference_density(FREQUENCY, flicker, white) == pytest.approx(
        math.sqrt(in_band + 0.125 * floor), rel=0.01)


# ---------------------------------------------------------------------------
# Groups
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("group, name", listed_names())
def test_representative_names(group, name):
    assert measure_noise.group_of(name) == group


def test_every_device_counts_in_its_own_line(tmp_path):
    """Every device has a power of its own, of one order, so a device in the
    wrong group or two devices swapped change at least two lines."""
    rows = listed_names()
    powers = [(1e-9) ** 2 * (1 + index / len(rows)) for index in range(len(rows))]
    devices = {name: (power, 0.0) for (_, name), power in zip(rows, powers)}
    result = figures_of(tmp_path, vectors_for(devices))
    expected = {}
    for (group, _), power in zip(rows, powers):
        expected[group] = expected.get(group, 0) + power
    for group, line in [("res", "noise_res_nv"), ("core", "noise_core_nv"),
                        ("core", "noise_core_unchopped_nv"), ("i1", "noise_i1_nv"),
                        ("dacp", "noise_dacp_nv"), ("rest", "noise_rest_nv")]:
        assert result[line] == pytest.approx(math.sqrt(expected[group]) * 1e9, rel=1e-6), line


def test_device_in_two_groups_fails(monkeypatch):
    monkeypatch.setattr(measure_noise, "reference_path", lambda name: True)
    with pytest.raises(MeasureError, match="falls in"):
        measure_noise.group_of(MEMBERS["dacp"])


def test_empty_group_fails(tmp_path):
    devices = plain_devices()
    del devices[MEMBERS["dacp"]]
    with pytest.raises(MeasureError, match="no device in dacp"):
        figures_of(tmp_path, vectors_for(devices))


def test_reference_without_flicker_component_fails(tmp_path):
    vectors = vectors_for(plain_devices())
    del vectors[flicker_name(MEMBERS["i1"])]
    with pytest.raises(MeasureError, match="no 1/f component"):
        figures_of(tmp_path, vectors)


@pytest.mark.parametrize("scale", [1.05, 0.95])
def test_shares_that_do_not_add_up_fail(tmp_path, scale):
    vectors = vectors_for(plain_devices())
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * scale
    with pytest.raises(MeasureError, match="add up"):
        figures_of(tmp_path, vectors)


def test_shares_within_coverage_pass(tmp_path):
    vectors = vectors_for(plain_devices())
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.01
    assert figures_of(tmp_path, vectors)["noise_rest_nv"] > 0


# ---------------------------------------------------------------------------
# Raw file
# ---------------------------------------------------------------------------

def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure_noise.figures(str(tmp_path))


def test_truncated_raw_file_fails(tmp_path):
    write_raw(tmp_path / "noise.raw", vectors_for(plain_devices()))
    lines = (tmp_path / "noise.raw").read_text().splitlines()
    (tmp_path / "noise.raw").write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(MeasureError, match="values for"):
        measure_noise.figures(str(tmp_path))


def test_garbled_raw_file_fails(tmp_path):
    write_raw(tmp_path / "noise.raw", vectors_for(plain_devices()))
    lines = (tmp_path / "noise.raw").read_text().splitlines()
    row = lines.index("Values:") + 5
    lines[row] = lines[row].rsplit("\t", 1)[0] + "\t1.2.3e-9"
    (tmp_path / "noise.raw").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not an ASCII raw file"):
        measure_noise.figures(str(tmp_path))


def test_raw_file_without_input_density_fails(tmp_path):
    vectors = vectors_for(plain_devices())
    del vectors["inoise_spectrum"]
    with pytest.raises(MeasureError, match="inoise_spectrum missing"):
        figures_of(tmp_path, vectors)


def test_run_that_stops_below_the_chopper_fails(tmp_path):
    short = FREQUENCY[FREQUENCY <= 10e3 * 1.001]
    vectors = vectors_for(plain_devices(), frequency=short, gain=GAIN[:len(short)])
    with pytest.raises(MeasureError, match="below the chopper"):
        figures_of(tmp_path, vectors)


def test_run_that_misses_the_band_fails(tmp_path):
    late = FREQUENCY[FREQUENCY >= 10]
    vectors = vectors_for(plain_devices(), frequency=late, gain=GAIN[-len(late):])
    with pytest.raises(MeasureError, match="does not cover the band"):
        figures_of(tmp_path, vectors)


def test_command_line(tmp_path):
    write_raw(tmp_path / "noise.raw", vectors_for(plain_devices()))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    good = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True,
                          text=True, cwd=ROOT)
    assert good.returncode == 0, good.stderr
    lines = dict(line.split(" = ") for line in good.stdout.splitlines())
    assert set(lines) == {"noise_res_nv", "noise_core_nv", "noise_core_unchopped_nv",
                          "noise_i1_nv", "noise_dacp_nv", "noise_rest_nv"}
    assert float(lines["noise_dacp_nv"]) == pytest.approx(10, rel=1e-5)

    (tmp_path / "noise.raw").write_text("Title: cut\n")
    bad = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True,
                         text=True, cwd=ROOT)
    assert bad.returncode == 1
    assert bad.stdout == ""
    assert "measure_noise.py:" in bad.stderr and "raw file" in bad.stderr


# ---------------------------------------------------------------------------
# Model table
# ---------------------------------------------------------------------------

def test_model_table_stops_where_the_run_used_to(tmp_path, monkeypatch):
    """The wider sweep must leave the model's table as the 1 Hz to 10 kHz
    run wrote it."""
    monkeypatch.setattr(extract, "run_deck", lambda deck, env, name, edits=(): str(tmp_path))
    devices = plain_devices(core=((100e-9) ** 2, 1e3), i1=((20e-9) ** 2, 300.0))
    tables = {}
    for label, frequency in [("wide", FREQUENCY), ("old", FREQUENCY[:21])]:
        write_raw(tmp_path / "noise.raw",
                  vectors_for(devices, frequency=frequency, gain=GAIN[:len(frequency)]))
        tables[label] = extract.input_noise({}, slope=25e-6, current=2.5e-6)
    assert tables["wide"]["f_hz"][-1] == pytest.approx(10e3)
    for key in tables["old"]:
        assert tables["wide"][key] == pytest.approx(tables["old"][key], rel=1e-12), key
