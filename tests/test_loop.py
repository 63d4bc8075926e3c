# ---------------------------------------------------------------------------
# test_loop.py   known-answer tests of the leak and overload figures
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure_loop  # noqa: E402
from measure import MeasureError  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "measure_loop.py")
FREQUENCIES = np.array([0.1, 1.0, 10.0])


# ---------------------------------------------------------------------------
# Synthetic leak runs
# ---------------------------------------------------------------------------

def write_columns(path, scale, columns):
    with open(path, "w") as handle:
        for row in range(len(scale)):
            handle.write(" ".join(f"{scale[row]:.12e} {column[row]:.12e}" for column in columns) + "\n")


def write_leak(path, resistance, capacitance, current=1e-9, frequencies=FREQUENCIES):
    """A resistance in parallel with a capacitor, driven by a known current."""
    admittance = 1 / resistance + 2j * np.pi * frequencies * capacitance
    voltage = current / admittance
    flow = np.full(len(frequencies), current, dtype=complex)
    write_columns(path, frequencies, [voltage.real, voltage.imag, flow.real, flow.imag])


def write_leak_folder(folder, r1=20e6, r2=60e6, worst=None):
    for integrator, resistance, capacitance in ((1, r1, 40e-12), (2, r2, 30e-12)):
        for state in measure_loop.LEAK_STATES:
            value = resistance
            if worst and state == worst[0]:
                value = worst[integrator]
            write_leak(os.path.join(folder, f"leak{integrator}_{state}.txt"), value, capacitance)


# ---------------------------------------------------------------------------
# Integrator leak
# ---------------------------------------------------------------------------

def test_resistance_behind_a_capacitor():
    # 12 MOhm beside 40 pF: the capacitor is 330 times the conductance at
    # 10 Hz, and a swapped real and imaginary part reads 4 GOhm.
    admittance = 1 / 12e6 + 2j * np.pi * FREQUENCIES * 40e-12
    voltage = 1e-9 / admittance
    current = np.full(3, 1e-9, dtype=complex)
    assert measure_loop.differential_resistance(FREQUENCIES, voltage, current) == pytest.approx(12e6, rel=1e-9)


def test_resistance_sign_follows_the_current():
    admittance = 1 / 12e6 + 2j * np.pi * FREQUENCIES * 40e-12
    voltage = 1e-9 / admittance
    current = np.full(3, -1e-9, dtype=complex)
    assert measure_loop.differential_resistance(FREQUENCIES, voltage, current) == pytest.approx(-12e6, rel=1e-9)


def test_resistance_must_be_flat():
    # A conductance that doubles at 10 Hz means the servo or an inner loop
    # is still acting at the measured frequency.
    admittance = np.array([1, 1, 2]) / 12e6 + 2j * np.pi * FREQUENCIES * 40e-12
    current = np.full(3, 1e-9, dtype=complex)
    with pytest.raises(MeasureError):
        measure_loop.differential_resistance(FREQUENCIES, 1e-9 / admittance, current)


def test_resistance_needs_its_frequency():
    frequencies = np.array([0.1, 10.0, 100.0])
    admittance = 1 / 12e6 + 2j * np.pi * frequencies * 40e-12
    current = np.full(3, 1e-9, dtype=complex)
    with pytest.raises(MeasureError):
        measure_loop.differential_resistance(frequencies, 1e-9 / admittance, current)


def test_leak_figures(tmp_path):
    write_leak_folder(str(tmp_path), r1=20e6, r2=60e6)
    figures = measure_loop.leak_figures(str(tmp_path))
    assert figures["r1_ohm"] == pytest.approx(20e6, rel=1e-9)
    assert figures["r2_ohm"] == pytest.approx(60e6, rel=1e-9)


@pytest.mark.parametrize("state", ["d1_neg", "d0_pos"])
def test_leak_takes_the_lowest_state(tmp_path, state):
    # The lower resistance sits in a different file each time, and the
    # first integrator's worst is the higher of the two integrators' worsts.
    write_leak_folder(str(tmp_path), r1=20e6, r2=60e6, worst=(state, 11e6, 7e6))
    figures = measure_loop.leak_figures(str(tmp_path))
    assert figures["r1_ohm"] == pytest.approx(11e6, rel=1e-9)
    assert figures["r2_ohm"] == pytest.approx(7e6, rel=1e-9)


def test_leak_missing_state(tmp_path):
    write_leak_folder(str(tmp_path))
    os.remove(tmp_path / "leak2_d0_mid.txt")
    with pytest.raises(MeasureError):
        measure_loop.leak_figures(str(tmp_path))


def test_leak_garbled_file(tmp_path):
    write_leak_folder(str(tmp_path))
    with open(tmp_path / "leak1_d1_mid.txt", "a") as handle:
        handle.write("1.0e+01 nan-ish\n")
    with pytest.raises(MeasureError):
        measure_loop.leak_figures(str(tmp_path))


def test_leak_not_finite(tmp_path):
    write_leak_folder(str(tmp_path))
    path = tmp_path / "leak2_d1_pos.txt"
    with open(path) as handle:
        rows = handle.read().splitlines()
    fields = rows[1].split()
    fields[1] = "nan"
    rows[1] = " ".join(fields)
    with open(path, "w") as handle:
        handle.write("\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        measure_loop.leak_figures(str(tmp_path))


# ---------------------------------------------------------------------------
# Synthetic overload runs
# ---------------------------------------------------------------------------

def overload_run(v1_back, v2_back, cycles=100, release=24e-6, drive=0.12):
    """Both integrators pinned far out while driven, then each back inside
    its range from its own time on."""
    time = np.arange(0, cycles * 1e-6, 10e-9)
    level = np.where(time < release, drive, 0.0)
    v1 = np.where(time < v1_back, 1.2, 0.1 * np.sin(2 * np.pi * time / 3e-6))
    v2 = np.where(time < v2_back, -1.5, 0.3 * np.cos(2 * np.pi * time / 5e-6))
    return time, level, v1, v2


def test_recovery_known_cycle():
    # v2 leaves its range last at 24 us + 7.3 periods, so period 8 after
    # the release is the first that stays inside.
    time, drive, v1, v2 = overload_run(v1_back=27.5e-6, v2_back=31.3e-6)
    assert measure_loop.recovery_cycles(time, drive, v1, v2) == 8


@pytest.mark.parametrize("v1_back, v2_back", [(35.6e-6, 28e-6), (28e-6, 35.6e-6)])
def test_recovery_takes_the_later_integrator(v1_back, v2_back):
    time, drive, v1, v2 = overload_run(v1_back, v2_back)
    cycles, seconds = measure_loop.recovery(time, drive, v1, v2)
    assert cycles == 12
    assert seconds == pytest.approx(11.5942e-6, abs=1e-9)


@pytest.mark.parametrize("v1_back, v2_back", [(0, 0), (20e-6, 22.5e-6)])
def test_recovery_needs_an_integrator_out_at_release(v1_back, v2_back):
    # Both back inside a period before the drive returns at 24 us.
    time, drive, v1, v2 = overload_run(v1_back, v2_back)
    with pytest.raises(MeasureError):
        measure_loop.recovery_cycles(time, drive, v1, v2)


@pytest.mark.parametrize("v1_back, v2_back", [(20e-6, 30.5e-6), (30.5e-6, 20e-6)])
def test_recovery_with_one_integrator_out_at_release(v1_back, v2_back):
    # The one still out at 24 us is back after 6.5 periods.
    time, drive, v1, v2 = overload_run(v1_back, v2_back)
    assert measure_loop.recovery_cycles(time, drive, v1, v2) == 7


def test_recovery_that_never_settles():
    time, drive, v1, v2 = overload_run(v1_back=27e-6, v2_back=1.0)
    with pytest.raises(MeasureError):
        measure_loop.recovery_cycles(time, drive, v1, v2)


def test_recovery_late_excursion():
    # Back inside after 5 periods, then out again once near the end.
    time, drive, v1, v2 = overload_run(v1_back=29e-6, v2_back=29e-6)
    v1[np.argmin(np.abs(time - 90.5e-6))] = -0.35
    with pytest.raises(MeasureError):
        measure_loop.recovery_cycles(time, drive, v1, v2)


def test_recovery_needs_an_overload():
    time, drive, v1, v2 = overload_run(v1_back=27e-6, v2_back=28e-6, drive=0.08)
    with pytest.raises(MeasureError):
        measure_loop.recovery_cycles(time, drive, v1, v2)


def test_overload_figures(tmp_path):
    # The drive falls through 50 mV 4.2 ns before 24 us and v1 is last out
    # at 30.49 us, on the 10 ns grid.
    time, drive, v1, v2 = overload_run(v1_back=30.5e-6, v2_back=26e-6)
    write_columns(tmp_path / "overload.txt", time, [drive, v1, v2])
    figures = measure_loop.overload_figures(str(tmp_path))
    assert figures["recover_cycles"] == 7
    assert figures["recover_us"] == pytest.approx(6.4942, abs=0.001)


def test_overload_not_finite(tmp_path):
    time, drive, v1, v2 = overload_run(v1_back=30.5e-6, v2_back=26e-6)
    v2[5000] = np.nan
    write_columns(tmp_path / "overload.txt", time, [drive, v1, v2])
    with pytest.raises(MeasureError):
        measure_loop.overload_figures(str(tmp_path))


def test_overload_missing_run(tmp_path):
    with pytest.raises(MeasureError):
        measure_loop.overload_figures(str(tmp_path))


@pytest.mark.parametrize("bench", ["leak", "overload"])
def test_command_fails_on_missing_input(tmp_path, bench):
    result = subprocess.run([sys.executable, SCRIPT, bench], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "=" not in result.stdout
