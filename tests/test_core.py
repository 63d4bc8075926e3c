# ---------------------------------------------------------------------------
# test_core.py   known-answer tests of the buffer core current gain
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure_core  # noqa: E402
from measure import MeasureError  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "measure_core.py")
QUIESCENT = 7.5e-6


def currents(gain=1.0, drive=0.5e-6, offset=0.0, common=0.0):
    """What the deck writes for a core whose outputs follow the pins: a pin
    pulled harder draws more current into the output on its own side."""
    values = {}
    for name, sign in (("pos", 1), ("neg", -1)):
        values[f"ap_{name}_a"] = QUIESCENT + sign * drive
        values[f"an_{name}_a"] = QUIESCENT - sign * drive
        values[f"op_{name}_a"] = common + offset / 2 + sign * gain * drive
        values[f"on_{name}_a"] = common - offset / 2 - sign * gain * drive
    return values


def write(folder, values, extra=""):
    with open(os.path.join(folder, "cbuf_core_mirror.txt"), "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value:.9e}\n")
        handle.write(extra)
    return str(folder)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_unity_core_gives_one(tmp_path):
    result = measure_core.figures(write(tmp_path, currents()))
    assert result["current_gain"] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("gain", [0.5, 0.985, 1.015, 2.0])
def test_gain_is_read_back(tmp_path, gain):
    result = measure_core.figures(write(tmp_path, currents(gain=gain)))
    assert result["current_gain"] == pytest.approx(gain, abs=1e-9)


def test_gain_does_not_depend_on_drive(tmp_path):
    result = measure_core.figures(write(tmp_path, currents(gain=0.99, drive=2e-6)))
    assert result["current_gain"] == pytest.approx(0.99, abs=1e-9)


def test_offset_and_common_mode_cancel(tmp_path):
    result = measure_core.figures(write(tmp_path, currents(offset=0.4e-6, common=-1.2e-6)))
    assert result["current_gain"] == pytest.approx(1.0, abs=1e-9)


def test_common_mode_step_in_one_drive_cancels(tmp_path):
    values = currents()
    values["op_pos_a"] += 0.1e-6
    values["on_pos_a"] += 0.1e-6
    assert measure_core.figures(write(tmp_path, values))["current_gain"] == pytest.approx(1.0, abs=1e-9)
    values = currents()
    values["op_neg_a"] -= 0.1e-6
    values["on_neg_a"] -= 0.1e-6
    assert measure_core.figures(write(tmp_path, values))["current_gain"] == pytest.approx(1.0, abs=1e-9)


def test_swapped_outputs_give_minus_one(tmp_path):
    values = currents()
    for drive in ("pos", "neg"):
        values[f"op_{drive}_a"], values[f"on_{drive}_a"] = values[f"on_{drive}_a"], values[f"op_{drive}_a"]
    assert measure_core.figures(write(tmp_path, values))["current_gain"] == pytest.approx(-1.0, abs=1e-9)


def test_swapped_drives_keep_the_sign(tmp_path):
    values = currents(gain=0.98)
    for pin in ("ap", "an", "op", "on"):
        values[f"{pin}_pos_a"], values[f"{pin}_neg_a"] = values[f"{pin}_neg_a"], values[f"{pin}_pos_a"]
    assert measure_core.figures(write(tmp_path, values))["current_gain"] == pytest.approx(0.98, abs=1e-9)


def test_one_side_dead_gives_half(tmp_path):
    values = currents()
    for drive in ("pos", "neg"):
        values[f"on_{drive}_a"] = 0.0
    assert measure_core.figures(write(tmp_path, values))["current_gain"] == pytest.approx(0.5, abs=1e-9)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure_core.figures(str(tmp_path))


def test_missing_value_fails(tmp_path):
    values = currents()
    del values["on_neg_a"]
    with pytest.raises(MeasureError):
        measure_core.figures(write(tmp_path, values))


def test_garbled_line_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure_core.figures(write(tmp_path, currents(), extra="op_pos_a 6.05e-07 A\n"))


def test_drives_that_agree_fail(tmp_path):
    values = currents()
    values["ap_neg_a"], values["an_neg_a"] = values["ap_pos_a"], values["an_pos_a"]
    with pytest.raises(MeasureError):
        measure_core.figures(write(tmp_path, values))


def test_script_fails_without_run(tmp_path):
    run = subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "missing" in run.stderr


def test_script_prints_figure(tmp_path):
    write(tmp_path, currents(gain=0.99))
    run = subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode == 0
    assert "current_gain = 0.99\n" in run.stdout
