# ---------------------------------------------------------------------------
# test_model.py   known-answer tests of the modulator model
# ---------------------------------------------------------------------------
import copy
import json
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import loop, params, search, spectrum  # noqa: E402
from model.params import ParamsError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
IDEAL = os.path.join(CASES, "model_ideal.json")
OFFSETS = os.path.join(CASES, "calibrate_offsets.txt")
CLOCK = 1e6
BAND = CLOCK / 512
RECORD = 2 ** 17

# trim code 32 of the ideal file adds half an LSB, +0.25 mV at the input
TRIM_32_V = 0.25e-3


def ideal_data():
    with open(IDEAL) as handle:
        return json.load(handle)


def ideal():
    return params.load(IDEAL)


def with_gain(data, gain):
    """The ideal file with i_in scaled, as a buffer of another gain gives it."""
    data = copy.deepcopy(data)
    data["input"]["i_a"] = [gain * current for current in data["input"]["i_a"]]
    return params.from_dict(data, f"ideal, gain {gain}")


def curved_gm(data, points=29, span=0.7, knee=0.8):
    """A gm stage that compresses as tanh, 4 % short of linear at 0.35 V."""
    data = copy.deepcopy(data)
    gm = data["gm"]["i_a"][-1] / data["gm"]["v1_v"][-1]
    v1 = np.linspace(-span, span, points)
    data["gm"] = {"v1_v": v1.tolist(), "i_a": (gm * knee * np.tanh(v1 / knee)).tolist()}
    return data


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def test_ideal_file_is_the_nominal_loop():
    p = ideal()
    i1 = p.dac1_a[0]
    gm2 = p.gm_a[-1] / p.gm_v[-1]
    assert p.dac1_a == [i1, -i1] and p.dac2_a[1] == -p.dac2_a[0]
    assert p.dac2_a[0] * p.c1_f / (gm2 * i1 * p.period) == pytest.approx(3, rel=1e-12)
    assert float(p.input_current(0.1)) == pytest.approx(i1, rel=1e-12)
    assert p.trim_current(0) == pytest.approx(-31.5 * 12.5e-9, rel=1e-12)
    assert p.trim_current(63) == pytest.approx(31.5 * 12.5e-9, rel=1e-12)


def test_ideal_file_feeds_back_negatively():
    # A positive input must raise v1 and v2 and a one must pull both down.
    p = ideal()
    assert p.input_slope() > 0
    assert p.gm_spline.derivative(0.0) > 0
    assert p.dac1_a[1] < 0 < p.dac1_a[0]
    assert p.dac2_a[1] < 0 < p.dac2_a[0]


def drop(data, path):
    *parents, key = path.split(".")
    for parent in parents:
        data = data[parent]
    del data[key]


def put(data, path, value):
    *parents, key = path.split(".")
    for parent in parents:
        data = data[parent]
    data[key] = value


@pytest.mark.parametrize("key", ["corner", "source", "clock_hz", "c1_f", "r2_ohm", "trim",
                                 "dac2_a", "comp_offset_v", "noise.v_rthz", "gm.i_a", "input.vin_v"])
def test_missing_key(key):
    data = ideal_data()
    drop(data, key)
    with pytest.raises(ParamsError, match=key.split(".")[-1]):
        params.from_dict(data)


@pytest.mark.parametrize("key, value", [
    ("c1_f", "40p"),
    ("c2_f", float("nan")),
    ("r1_ohm", float("inf")),
    ("comp_offset_v", None),
    ("clock_hz", True),
    ("corner", 3),
    ("dac1_a", [2.5e-6, "-2.5e-6"]),
    ("gm.i_a", [-1.33e-5, float("nan")]),
    ("input", [0.0, 1.0]),
])
def test_garbled_value(key, value):
    data = ideal_data()
    put(data, key, value)
    with pytest.raises(ParamsError):
        params.from_dict(data)


def test_nan_in_the_file(tmp_path):
    text = open(IDEAL).read().replace('"comp_offset_v": 0.0', '"comp_offset_v": NaN')
    path = tmp_path / "model_nan.json"
    path.write_text(text)
    with pytest.raises(ParamsError, match="NaN"):
        params.load(str(path))


@pytest.mark.parametrize("key, value", [
    ("input.vin_v", [0.2, -0.2]),
    ("gm.v1_v", [-1.0, -1.0]),
    ("noise.f_hz", [10.0, 10.0]),
])
def test_table_not_increasing(key, value):
    data = ideal_data()
    put(data, key, value)
    with pytest.raises(ParamsError, match="increasing"):
        params.from_dict(data)


def test_noise_is_needed_only_for_noise():
    data = ideal_data()
    del data["noise"]
    quiet = params.from_dict(data)
    loop.simulate(quiet, 0.01, 64)
    with pytest.raises(loop.LoopError, match="no noise table"):
        loop.simulate(quiet, 0.01, 64, noise_seed=1)


def test_search_needs_every_trim_code():
    data = ideal_data()
    data["trim"] = {"code": [31, 32, 33], "i_a": data["trim"]["i_a"][31:34]}
    partial = params.from_dict(data)
    assert loop.density(partial, 0.05) > 0.7
    with pytest.raises(ParamsError, match="not simulated"):
        search.search(partial, 1e-3)


def dac_noise_floor(relative, amplitude):
    data = ideal_data()
    data["noise"]["v_rthz"] = [1e-12] * len(data["noise"]["f_hz"])
    data["noise"]["dac1_relative_rthz"] = [relative(f) for f in data["noise"]["f_hz"]]
    noisy = params.from_dict(data)
    cycles = 2 ** 17
    frequency = spectrum.coherent_frequency(100.0, cycles, noisy.clock_hz)
    bits = loop.simulate(noisy, loop.sine(amplitude, frequency, cycles, noisy.clock_hz),
                         cycles, noise_seed=3).bits
    return spectrum.sndr(bits, frequency, noisy.clock_hz, noisy.clock_hz / 512)["snr_db"]


def test_dac_noise_white_part_stays_whole():
    """White noise on I1 folds back from the bit stream whatever the signal,
    so the SNR falls with the amplitude, 12 dB for a quarter."""
    drop = dac_noise_floor(lambda f: 2e-6, 0.05) - dac_noise_floor(lambda f: 2e-6, 0.0125)
    assert 10 < drop < 14


def test_dac_noise_flicker_part_follows_the_signal():
    """1/f noise on I1 reaches the band only through the signal, so the SNR
    barely moves with the amplitude."""
    flicker = lambda f: 2e-4 / math.sqrt(f)
    drop = dac_noise_floor(flicker, 0.05) - dac_noise_floor(flicker, 0.0125)
    assert drop < 6
