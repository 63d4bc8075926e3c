# ---------------------------------------------------------------------------
# test_logic.py   known-answer tests of the calctl bench script
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(ROOT, "scripts", "logic_bench.py")


def case(name):
    return os.path.join(CASES, name)


def run_script(root, folder, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, os.path.join(root, "scripts", "logic_bench.py")],
                          cwd=root, env=environment, capture_output=True, text=True)


# ---------------------------------------------------------------------------
# Search log
# ---------------------------------------------------------------------------

def test_search_without_failures():
    assert logic_bench.search_failures(case("logic_search_pass.txt"), 34) == 0


def test_search_counts_failures():
    assert logic_bench.search_failures(case("logic_search_misses.txt"), 34) == 22


def test_search_needs_every_case():
    with pytest.raises(BenchError):
        logic_bench.search_failures(case("logic_search_pass.txt"), 36)


def test_search_cut_short():
    with pytest.raises(BenchError):
        logic_bench.search_failures(case("logic_search_cut.txt"), 34)


def test_search_garbled_line():
    with pytest.raises(BenchError):
        logic_bench.search_failures(case("logic_search_garbled.txt"), 34)


def test_search_two_result_lines(tmp_path):
    log = tmp_path / "calctl_tb.log"
    log.write_text("calctl_tb cases 34 failures 0\ncalctl_tb cases 34 failures 2\n")
    with pytest.raises(BenchError):
        logic_bench.search_failures(str(log), 34)


def test_search_missing_log(tmp_path):
    with pytest.raises(BenchError):
        logic_bench.search_failures(str(tmp_path / "calctl_tb.log"), 34)


# ---------------------------------------------------------------------------
# Reset log
# ---------------------------------------------------------------------------

def test_reset_without_unknowns():
    assert logic_bench.reset_unknowns(case("logic_reset_pass.txt")) == 0


def test_reset_counts_unknowns():
    assert logic_bench.reset_unknowns(case("logic_reset_unknown.txt")) == 42


def test_reset_without_edges(tmp_path):
    log = tmp_path / "calctl_reset_tb.log"
    log.write_text("calctl_reset_tb edges 0 unknown_outputs 0\n")
    with pytest.raises(BenchError):
        logic_bench.reset_unknowns(str(log))


def test_reset_garbled_line(tmp_path):
    log = tmp_path / "calctl_reset_tb.log"
    log.write_text("calctl_reset_tb edges 78764 unknown_outputs -1\n")
    with pytest.raises(BenchError):
        logic_bench.reset_unknowns(str(log))


def test_reset_missing_log(tmp_path):
    with pytest.raises(BenchError):
        logic_bench.reset_unknowns(str(tmp_path / "calctl_reset_tb.log"))


# ---------------------------------------------------------------------------
# Offsets
# ---------------------------------------------------------------------------

def test_offsets_of_the_calibrate_bench():
    offsets = logic_bench.read_offsets(logic_bench.OFFSETS)
    assert len(offsets) == 17
    assert offsets[0] == -15.9 and offsets[-1] == 15.9
    assert 0.0 in offsets


def test_offsets_garbled():
    with pytest.raises(BenchError):
        logic_bench.read_offsets(case("logic_offsets_garbled.txt"))


def test_offsets_header(tmp_path):
    header = tmp_path / "calibrate_offsets.svh"
    logic_bench.write_offsets([-15.9, 0.0, 7.25], str(header))
    text = header.read_text()
    assert "localparam int OFFSET_COUNT = 3;" in text
    assert "0: return -15.900000000;" in text
    assert "2: return 7.250000000;" in text


# ---------------------------------------------------------------------------
# Whole script
# ---------------------------------------------------------------------------

def test_missing_simulator(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_script(ROOT, tmp_path / "run", path=str(empty))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_compile_error(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog not found")
    copy = tmp_path / "project"
    for part in ("rtl", "scripts", os.path.join("benches", "logic")):
        shutil.copytree(os.path.join(ROOT, part), copy / part)
    (copy / "tests" / "cases").mkdir(parents=True)
    shutil.copy(logic_bench.OFFSETS, copy / "tests" / "cases")
    design = copy / "rtl" / "calctl.sv"
    design.write_text(design.read_text().replace("endmodule", ""))
    result = run_script(str(copy), tmp_path / "run")
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_benches(tmp_path):
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} not found")
    result = run_script(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]
