# ---------------------------------------------------------------------------
# test_trim.py   trim DAC table from its bits and carries
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import extract  # noqa: E402
from model.extract import ExtractError, MeasureError  # noqa: E402

UNIT   = 12.5e-9
BASE   = -31.5 * UNIT
SUPPLY = 1.8
FULL   = extract.TRIM_PATHS["full"]
MIDDLE = extract.TRIM_PATHS["middle"]


def binary(weights=(1, 2, 4, 8, 16, 32), base=BASE):
    """Currents of a DAC whose bits carry the given numbers of units."""
    return {code: base + UNIT * sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
            for code in range(64)}


def simulated(currents, codes=FULL):
    return {code: currents[code] for code in codes}


# ---------------------------------------------------------------------------
# Sum of the bits
# ---------------------------------------------------------------------------

def test_ideal_dac_sums_to_every_code():
    table, errors = extract.superpose(simulated(binary()))
    assert table == pytest.approx([BASE + UNIT * code for code in range(64)], abs=1e-15)
    assert sorted(errors) == [7, 15, 23, 24, 31, 39, 40, 47, 48, 55, 56, 63]
    assert max(abs(error) for error in errors.values()) < 1e-9


def test_bit_mismatch_reaches_every_code_with_that_bit():
    """Bit 1 with one unit in place of two: each code holding bit 1 falls one
    unit short, and the carries still agree because the circuit adds."""
    table, _ = extract.superpose(simulated(binary(weights=(1, 1, 4, 8, 16, 32))))
    shortfall = np.array([BASE + UNIT * code for code in range(64)]) - np.array(table)
    expected = [UNIT if code & 2 else 0.0 for code in range(64)]
    assert shortfall == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("sign", [1, -1])
def test_carry_off_the_sum_fails(sign):
    currents = simulated(binary())
    currents[31] += sign * 0.03 * UNIT
    with pytest.raises(ExtractError, match="code 31"):
        extract.superpose(currents)


def test_carry_within_the_limit_passes_with_its_error():
    currents = simulated(binary())
    currents[47] -= 0.015 * UNIT
    _, errors = extract.superpose(currents)
    assert errors[47] == pytest.approx(-0.015, rel=1e-3)


@pytest.mark.parametrize("first, second, named", [
    ((31, 0.025), (47, -0.04), 47),
    ((31, -0.04), (47, 0.025), 31),
])
def test_the_worst_carry_is_named(first, second, named):
    currents = simulated(binary())
    for code, error in (first, second):
        currents[code] += error * UNIT
    with pytest.raises(ExtractError, match=f"code {named} "):
        extract.superpose(currents)


def test_missing_bit_fails():
    currents = simulated(binary())
    del currents[16]
    with pytest.raises(ExtractError, match="16"):
        extract.superpose(currents)


def test_falling_dac_fails():
    currents = simulated(binary(weights=(-1, -2, -4, -8, -16, -32), base=-BASE))
    with pytest.raises(ExtractError, match="does not rise"):
        extract.superpose(currents)


# ---------------------------------------------------------------------------
# Path run
# ---------------------------------------------------------------------------

def write_path(path, codes, currents, offset=2e-6):
    """A trim_steps run: the bit lines of each code of the path and the
    buffer's output currents with a common part of offset."""
    position = np.arange(len(codes), dtype=float)
    lines = [np.array([SUPPLY * (code >> bit & 1) for code in codes]) for bit in range(6)]
    current = np.array([currents[code] for code in codes])
    columns = [np.full_like(position, SUPPLY)] + lines + [offset - current, offset + current]
    with open(path, "w") as handle:
        for row, value in enumerate(position):
            handle.write(" ".join(f"{value:.9e} {column[row]:.9e}" for column in columns) + "\n")


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setattr(extract, "run_deck", lambda deck, env, name, edits=(): str(tmp_path))
    return tmp_path


INPUT = {"vin_v": [-0.06, 0.0, 0.06], "i_a": [-1.5e-6, 0.2e-6, 1.9e-6]}


def test_full_run_known_answer(folder):
    """measn less measp, halved, is the current into the C1 pair, and the
    buffer's own current at zero input is taken off."""
    write_path(folder / "trim_steps.txt", FULL, binary())
    table = extract.trim_steps({}, INPUT, "full")
    assert table["code"] == list(range(64))
    assert table["i_a"] == pytest.approx([BASE + UNIT * code - 0.2e-6 for code in range(64)], abs=1e-15)
    assert (folder / "superposition.txt").read_text().count("\n") == 13


def test_middle_run_reads_its_three_codes(folder):
    currents = binary()
    currents[32] += 0.3 * UNIT
    write_path(folder / "trim_steps.txt", MIDDLE, currents)
    table = extract.trim_steps({}, INPUT, "middle")
    assert table["code"] == [31, 32, 33]
    assert table["i_a"] == pytest.approx([-0.5 * UNIT - 0.2e-6, 0.8 * UNIT - 0.2e-6, 1.5 * UNIT - 0.2e-6],
                                         abs=1e-15)


def test_full_run_with_a_carry_error_fails(folder):
    currents = binary()
    currents[55] += 0.05 * UNIT
    write_path(folder / "trim_steps.txt", FULL, currents)
    with pytest.raises(ExtractError, match="code 55"):
        extract.trim_steps({}, INPUT, "full")


def test_run_of_another_path_fails(folder):
    write_path(folder / "trim_steps.txt", MIDDLE, binary())
    with pytest.raises(ExtractError, match="19 codes"):
        extract.trim_steps({}, INPUT, "full")


def test_run_with_a_swapped_bit_line_fails(tmp_path):
    swapped = (0, 2, 1) + FULL[3:]
    write_path(tmp_path / "run.txt", swapped, binary())
    with pytest.raises(ExtractError, match="code 2 where the path holds 1"):
        extract.read_trim_path(str(tmp_path / "run.txt"), FULL)


def test_bit_line_off_its_rail_fails(tmp_path):
    path = tmp_path / "run.txt"
    write_path(path, MIDDLE, binary())
    rows = [line.split() for line in path.read_text().splitlines()]
    rows[1][3] = f"{0.5 * SUPPLY:.9e}"          # t0 at code 32
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(ExtractError, match="off its rail"):
        extract.read_trim_path(str(path), MIDDLE)


def test_missing_run_fails(folder):
    with pytest.raises(MeasureError):
        extract.trim_steps({}, INPUT, "full")


def test_garbled_run_fails(folder):
    path = folder / "trim_steps.txt"
    write_path(path, FULL, binary())
    text = path.read_text().splitlines()
    text[12] = text[12].replace("e", "x", 3)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        extract.trim_steps({}, INPUT, "full")


def test_cut_run_fails(folder):
    path = folder / "trim_steps.txt"
    write_path(path, FULL, binary())
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(ExtractError, match="in order"):
        extract.trim_steps({}, INPUT, "full")


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def test_deck_holds_the_full_path_and_takes_the_middle_one(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt trimdac a b\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    full = extract.assemble("benches/trim_steps.sp", env, extract.trim_path_edits(FULL))
    middle = extract.assemble("benches/trim_steps.sp", env, extract.trim_path_edits(MIDDLE))
    assert "dc Vpath 0 18 1\n" in full
    assert "dc Vpath 0 2 1\n" in middle
    assert "Bt5    t5    0      v = {vdd} * pwl(v(s), 0, 0, 1, 1, 2, 1)\n" in middle
    assert "Bt0    t0    0      v = {vdd} * pwl(v(s), 0, 1, 1, 0, 2, 1)\n" in middle
