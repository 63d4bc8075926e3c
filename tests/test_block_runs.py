# ---------------------------------------------------------------------------
# test_block_runs.py   the model's own runs of the bench decks
# ---------------------------------------------------------------------------

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import bench, extract  # noqa: E402


def deck(tmp_path, name, edits):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt comp a b\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    return extract.assemble(f"benches/{name}.sp", env, edits)


def agree_deck(tmp_path):
    return deck(tmp_path, "modulator", bench.AGREE_EDITS)


def test_agree_runs_the_positive_input_alone(tmp_path):
    text = agree_deck(tmp_path)
    assert text.count("tran 100n 288.3u 0 20n\n") == 1
    assert "modulator_pos.txt" in text and "modulator_neg.txt" not in text
    assert "Vshunt sh    0      dc 0.05\n" in text


def test_agree_keeps_the_step_and_tolerance_of_the_modulator_bench(tmp_path):
    text = agree_deck(tmp_path)
    control = text[text.index(".control"):]
    assert control.index("option reltol=1e-4\n") < control.index("tran 100n 288.3u 0 20n\n")
    assert "option klu\n" in control
    for looser in ("reltol=1e-3", "method=", "trtol", "bypass", "vntol", "abstol"):
        assert looser not in control


def test_input_conversion_sweeps_the_phase_of_the_top_level(tmp_path):
    """The top level ties ch to vdd and chb to vss, as the first sweep holds them."""
    text = deck(tmp_path, "cbuf_lin", [(extract.LIN_SWAPPED_PHASE, "")])
    with open(os.path.join(ROOT, "cells", "tsushuntmod.spice")) as handle:
        buffer = next(line.split() for line in handle if line.split()[-1:] == ["cbuf"])
    assert buffer[-3:] == ["vdd", "vss", "cbuf"]
    assert "Ech    ch    0   vdd 0 1\n" in text and "Echb   chb   0   vdd 0 0\n" in text
    control = text[text.index(".control"):]
    assert control.count("dc Vshunt -0.06 0.06 5m\n") == 1
    assert "alter" not in control and "cbuf_lin.txt" in control
