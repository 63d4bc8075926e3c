# ---------------------------------------------------------------------------
# test_extract.py   model parameters from block runs
# ---------------------------------------------------------------------------

import json
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import bench, extract, params  # noqa: E402
from model.extract import ExtractError  # noqa: E402

IDEAL = os.path.join(ROOT, "tests", "cases", "model_ideal.json")


def ideal():
    with open(IDEAL) as handle:
        return json.load(handle)


# ---------------------------------------------------------------------------
# Comparator threshold
# ---------------------------------------------------------------------------

def test_threshold_midway_between_decisions():
    ramp = np.linspace(-4e-3, 4e-3, 65)
    decisions = ramp > 1.06e-3
    threshold = extract.decision_threshold(ramp, decisions)
    assert threshold == pytest.approx(1.0625e-3, abs=1e-9)


def test_threshold_sign_follows_the_offset():
    ramp = np.linspace(-4e-3, 4e-3, 65)
    assert extract.decision_threshold(ramp, ramp > -2e-3) < 0
    assert extract.decision_threshold(ramp, ramp > 2e-3) > 0


@pytest.mark.parametrize("decisions", [
    [0, 0, 1, 0, 1, 1],     # metastable, changes three times
    [1, 1, 1, 0, 0, 0],     # inverted comparator
    [0, 0, 0, 0, 0, 0],     # never decides high
])
def test_threshold_refuses_a_bad_ramp(decisions):
    with pytest.raises(ExtractError):
        extract.decision_threshold(np.linspace(-1, 1, 6), decisions)


def test_threshold_refuses_a_falling_ramp():
    with pytest.raises(ExtractError):
        extract.decision_threshold(np.linspace(1, -1, 6), [0, 0, 0, 1, 1, 1])


# ---------------------------------------------------------------------------
# Block runs and the top level's wiring
# ---------------------------------------------------------------------------

def write_wrdata(path, x, columns):
    with open(path, "w") as handle:
        for index, value in enumerate(x):
            handle.write(" ".join(f"{value:.9e} {column[index]:.9e}" for column in columns) + "\n")


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setattr(extract, "run_deck", lambda deck, env, name, edits=(): str(tmp_path))
    return tmp_path


def test_input_current_follows_the_wiring(folder):
    """The buffer's outp drives v1n, so the current into v1p is i(Vmeasn)."""
    vin = np.linspace(-0.06, 0.06, 5)
    write_wrdata(folder / "cbuf_lin.txt", vin, [-vin / 40e3, vin / 40e3])
    table = extract.input_conversion({})
    assert table["i_a"] == pytest.approx((vin / 40e3).tolist())


def test_dac_currents_follow_the_wiring(folder):
    """o1p drives v1n, and a one (d high) pulls both pairs down."""
    lines = {"o1p_high_a": 2.4e-6, "o1n_high_a": -2.4e-6, "o2p_high_a": 2.5e-6,
             "o2n_high_a": -2.5e-6, "o1p_low_a": -2.4e-6, "o1n_low_a": 2.4e-6,
             "o2p_low_a": -2.5e-6, "o2n_low_a": 2.5e-6}
    (folder / "model_dac.txt").write_text("".join(f"{k} {v}\n" for k, v in lines.items()))
    dac1, dac2 = extract.dac_currents({})
    assert dac1 == pytest.approx([2.4e-6, -2.4e-6])
    assert dac2 == pytest.approx([2.5e-6, -2.5e-6])


def test_gm_stage_and_its_common_mode(folder):
    v1 = np.linspace(-0.5, 0.5, 11)
    write_wrdata(folder / "gmint_lin.txt", v1, [13.3e-6 * v1, -13.3e-6 * v1, 0.6 + 0.01 * v1])
    table, common = extract.gm_stage({})
    assert table["i_a"] == pytest.approx((13.3e-6 * v1).tolist())
    assert common == pytest.approx(0.6)


def test_leak_resistance_and_capacitance_known_answer(folder):
    """Y = 1/R + j w C at each frequency, the two bits' conductances averaged."""
    frequency = np.array([0.1, 1.0, 10.0])
    for integrator, (resistance, capacitance) in ((1, (20e6, 40e-12)), (2, (8e6, 30e-12))):
        for bit, scale in ((1, 1.0), (0, 3.0)):
            admittance = scale / resistance + 2j * np.pi * frequency * capacitance
            voltage = 1e-3 * np.ones(3)
            current = admittance * voltage
            write_wrdata(folder / f"leak{integrator}_d{bit}_mid.txt", frequency,
                         [voltage, np.zeros(3), current.real, current.imag])
    figures = extract.leak_and_capacitance({})
    assert figures["r1_ohm"] == pytest.approx(20e6 / 2, rel=1e-6)
    assert figures["c1_f"] == pytest.approx(40e-12, rel=1e-6)
    assert figures["r2_ohm"] == pytest.approx(8e6 / 2, rel=1e-6)
    assert figures["c2_f"] == pytest.approx(30e-12, rel=1e-6)


def test_block_run_missing_file_fails(folder):
    with pytest.raises(extract.MeasureError):
        extract.input_conversion({})


# ---------------------------------------------------------------------------
# Noise split
# ---------------------------------------------------------------------------

def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, name in enumerate(names):
            prefix = f" {point}" if index == 0 else ""
            lines.append(f"{prefix}\t{vectors[name][point]:.15e}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def noise_vectors(buffer, reference, gain):
    """Output densities of one buffer device and one DAC tail device."""
    total = np.hypot(buffer, reference)
    return {
        "frequency": np.array([10.0, 100.0, 1000.0]),
        "inoise_spectrum": total / gain,
        "onoise.m.xmod.xcbuf.xcore.xmo1.msky130_fd_pr__nfet_01v8_lvt": buffer,
        "onoise.m.xmod.xcbuf.xcore.xmo1.msky130_fd_pr__nfet_01v8_lvt.id": buffer * 0.6,
        "onoise.m.xmod.xdac.x88.msky130_fd_pr__nfet_01v8": reference,
        "onoise.m.xmod.xdac.x88.msky130_fd_pr__nfet_01v8.1overf": reference * 0.9,
        "onoise_spectrum": total,
    }


def test_noise_split_known_answer(tmp_path, monkeypatch):
    buffer = np.array([3e-6, 1e-6, 4e-7])
    reference = np.array([4e-6, 1e-6, 3e-7])
    gain = np.array([1000.0, 100.0, 10.0])
    write_raw(tmp_path / "noise.raw", noise_vectors(buffer, reference, gain))
    monkeypatch.setattr(extract, "run_deck", lambda deck, env, name, edits=(): str(tmp_path))

    result = extract.input_noise({}, slope=25e-6, current=2.5e-6)
    assert result["v_rthz"] == pytest.approx(buffer / gain, rel=1e-9)
    # the reference share as a fraction of I1: input volts times slope over I1
    assert result["dac1_relative_rthz"] == pytest.approx(reference / gain * 25e-6 / 2.5e-6, rel=1e-9)


def test_noise_split_refuses_shares_that_miss_the_total(tmp_path, monkeypatch):
    vectors = noise_vectors(np.array([3e-6, 1e-6, 4e-7]), np.array([4e-6, 1e-6, 3e-7]),
                            np.array([1000.0, 100.0, 10.0]))
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 2
    write_raw(tmp_path / "noise.raw", vectors)
    monkeypatch.setattr(extract, "run_deck", lambda deck, env, name, edits=(): str(tmp_path))
    with pytest.raises(ExtractError, match="add up"):
        extract.input_noise({}, slope=25e-6, current=2.5e-6)


def test_raw_reader_refuses_garbled_and_missing(tmp_path):
    with pytest.raises(ExtractError, match="missing"):
        extract.read_raw(str(tmp_path / "none.raw"))
    path = tmp_path / "cut.raw"
    write_raw(path, {"frequency": np.array([1.0, 2.0]), "onoise_spectrum": np.array([1.0, 2.0])})
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(ExtractError, match="values"):
        extract.read_raw(str(path))
    path.write_text(path.read_text().replace("1.000000000000000e+00", "one", 1))
    with pytest.raises(ExtractError):
        extract.read_raw(str(path))


def test_reference_path_names():
    assert extract.reference_path("onoise.m.xmod.xbias.xm14.msky130_fd_pr__nfet_01v8")
    assert extract.reference_path("onoise.m.xmod.xdac.x88.msky130_fd_pr__nfet_01v8")
    assert not extract.reference_path("onoise.m.xmod.xdac.x47.msky130_fd_pr__pfet_01v8_lvt")
    assert not extract.reference_path("onoise.m.xmod.xcbuf.xcore.xmf1.msky130_fd_pr__nfet_01v8_lvt")


# ---------------------------------------------------------------------------
# Deck assembly
# ---------------------------------------------------------------------------

def test_assembly_keeps_parents_and_drops_leaves(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cbuf_core a b\n.ends\n.subckt bias a b\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    text = extract.assemble("benches/cbuf_lin.sp", env)
    assert ".include cells/bias.spice" not in text
    assert f".include {os.path.join(ROOT, 'cells', 'cbuf.spice')}" in text
    assert f".include {header}" in text.splitlines()[1]
    with pytest.raises(ExtractError, match="not found"):
        extract.assemble("benches/cbuf_lin.sp", env, edits=[("no such line", "")])


def test_environment_refuses_a_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ExtractError, match="not run by sign-off"):
        extract.environment()


# ---------------------------------------------------------------------------
# Trim figures and the calibrate sweep
# ---------------------------------------------------------------------------

def test_trim_lsb_and_dnl_known_answer():
    data = ideal()
    currents = np.array(data["trim"]["i_a"])
    currents[40:] += 0.3 * 12.5e-9          # code 40 steps 1.3 LSB
    data["trim"]["i_a"] = currents.tolist()
    figures = bench.trim_figures(params.from_dict(data))
    step = (currents[-1] - currents[0]) / 63
    assert figures["trim_lsb_mv"] == pytest.approx(step * 40e3 * 1e3, rel=1e-3)
    assert figures["trim_dnl_lsb"] == pytest.approx(12.5e-9 * 1.3 / step - 1, rel=1e-6)


def test_trim_dnl_keeps_its_sign():
    data = ideal()
    currents = np.array(data["trim"]["i_a"])
    currents[20:] -= 0.4 * 12.5e-9          # code 20 steps 0.6 LSB
    currents[50:] += 0.1 * 12.5e-9
    data["trim"]["i_a"] = currents.tolist()
    assert bench.trim_figures(params.from_dict(data))["trim_dnl_lsb"] < -0.35


def test_calibrate_sweep_counts_the_circuit_offset():
    """A circuit offset of 1 mV shifts every search, but the sweep's offsets
    are the whole untrimmed offset, so the figures stay the same."""
    data = ideal()
    plain = params.from_dict(data)
    data["input"]["i_a"] = (np.array(data["input"]["i_a"]) + 1e-3 / 40e3).tolist()
    shifted = params.from_dict(data)
    assert bench.own_offset(shifted) - bench.own_offset(plain) == pytest.approx(1e-3, rel=1e-3)
    offsets = [-15.9e-3, 0.0, 7.0e-3, 15.9e-3]
    first, _ = bench.calibrate_figures(plain, offsets)
    second, _ = bench.calibrate_figures(shifted, offsets)
    assert first["residual_mv"] == pytest.approx(second["residual_mv"], abs=0.02)
    assert first["residual_mv"] < 0.3


def test_calibrate_reports_the_worst_of_either_sign():
    data = ideal()
    quiet = params.from_dict(data)
    figures, rows = bench.calibrate_figures(quiet, [-15.9e-3, 15.9e-3])
    residuals = [row[3] for row in rows]
    assert figures["residual_mv"] == pytest.approx(max(abs(value) for value in residuals) * 1e3)
    assert figures["residual_mv"] >= 0


# ---------------------------------------------------------------------------
# SNDR figures
# ---------------------------------------------------------------------------

def test_quiet_sndr_keeps_the_distortion():
    """An input table with HD3 of -70 dBc at 50 mV holds the record without
    noise near 70 dB, while its SNR stays above 90 dB."""
    data = ideal()
    slope = (data["input"]["i_a"][-1] - data["input"]["i_a"][0]) / 0.4
    vin = np.linspace(-0.2, 0.2, 81)
    cubic = 4 * 10 ** (-70 / 20) / 0.05 ** 2
    data["input"] = {"vin_v": vin.tolist(), "i_a": (slope * (vin + cubic * vin ** 3)).tolist()}
    figures, _ = bench.sndr_figures(params.from_dict(data))
    expected = -10 * np.log10(10 ** (-figures["snr_quiet_db"] / 10) + 1e-7)
    assert figures["snr_quiet_db"] > 90
    assert figures["sndr_quiet_db"] == pytest.approx(expected, abs=0.5)
