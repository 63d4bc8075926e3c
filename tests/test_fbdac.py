# ---------------------------------------------------------------------------
# test_fbdac.py   known-answer tests of the DAC output figures
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure_fbdac  # noqa: E402
from measure import MeasureError  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "measure_fbdac.py")


def currents(i1=2.5e-6, i2=2.5e-6, common=0.0, reference=2.5e-6):
    """What the deck writes for ideal pairs: d high drives +I into each p node."""
    values = {"ref_a": reference}
    for pair, step in (("o1", i1), ("o2", i2)):
        values[f"{pair}p_high_a"] = step + common
        values[f"{pair}n_high_a"] = -step + common
        values[f"{pair}p_low_a"] = -step + common
        values[f"{pair}n_low_a"] = step + common
    return values


def write(folder, values, extra=""):
    with open(os.path.join(folder, "fbdac_out.txt"), "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value:.9e}\n")
        handle.write(extra)
    return str(folder)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_ideal_pairs_give_one(tmp_path):
    result = measure_fbdac.figures(write(tmp_path, currents()))
    assert result["i1_ratio"] == pytest.approx(1.0, abs=1e-9)
    assert result["i2_ratio"] == pytest.approx(1.0, abs=1e-9)


def test_ratio_follows_each_pair(tmp_path):
    result = measure_fbdac.figures(write(tmp_path, currents(i1=2.45e-6, i2=2.6e-6)))
    assert result["i1_ratio"] == pytest.approx(0.98, abs=1e-9)
    assert result["i2_ratio"] == pytest.approx(1.04, abs=1e-9)


def test_half_reference_doubles_ratio(tmp_path):
    result = measure_fbdac.figures(write(tmp_path, currents(reference=1.25e-6)))
    assert result["i1_ratio"] == pytest.approx(2.0, abs=1e-9)


def test_common_mode_current_cancels(tmp_path):
    result = measure_fbdac.figures(write(tmp_path, currents(common=0.3e-6)))
    assert result["i1_ratio"] == pytest.approx(1.0, abs=1e-9)


def test_unequal_nodes_average(tmp_path):
    values = currents()
    values["o1p_high_a"], values["o1p_low_a"] = 2.6e-6, -2.6e-6
    values["o1n_high_a"], values["o1n_low_a"] = -2.4e-6, 2.4e-6
    assert measure_fbdac.figures(write(tmp_path, values))["i1_ratio"] == pytest.approx(1.0, abs=1e-9)
    values["o1p_high_a"], values["o1p_low_a"] = 2.4e-6, -2.4e-6
    values["o1n_high_a"], values["o1n_low_a"] = -2.6e-6, 2.6e-6
    assert measure_fbdac.figures(write(tmp_path, values))["i1_ratio"] == pytest.approx(1.0, abs=1e-9)


def test_swapped_levels_give_minus_one(tmp_path):
    values = currents()
    for node in ("o1p", "o1n"):
        values[f"{node}_high_a"], values[f"{node}_low_a"] = values[f"{node}_low_a"], values[f"{node}_high_a"]
    assert measure_fbdac.figures(write(tmp_path, values))["i1_ratio"] == pytest.approx(-1.0, abs=1e-9)


def test_swapped_nodes_give_minus_one(tmp_path):
    values = currents()
    for level in ("high", "low"):
        values[f"o2p_{level}_a"], values[f"o2n_{level}_a"] = values[f"o2n_{level}_a"], values[f"o2p_{level}_a"]
    assert measure_fbdac.figures(write(tmp_path, values))["i2_ratio"] == pytest.approx(-1.0, abs=1e-9)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure_fbdac.figures(str(tmp_path))


def test_missing_value_fails(tmp_path):
    values = currents()
    del values["o1n_low_a"]
    with pytest.raises(MeasureError):
        measure_fbdac.figures(write(tmp_path, values))


def test_garbled_line_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure_fbdac.figures(write(tmp_path, currents(), extra="o2p_low_a nan(ind)\n"))


def test_reference_must_flow_out_of_ib(tmp_path):
    with pytest.raises(MeasureError):
        measure_fbdac.figures(write(tmp_path, currents(reference=-2.5e-6)))


def test_script_fails_without_run(tmp_path):
    run = subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "missing" in run.stderr


def test_script_prints_figures(tmp_path):
    write(tmp_path, currents(i1=2.45e-6))
    run = subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode == 0
    assert "i1_ratio = 0.98\n" in run.stdout
