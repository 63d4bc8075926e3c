#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_bench.py   Icarus runs of the calctl testbenches
# ---------------------------------------------------------------------------
"""Compiles and runs the trim search testbench and the reset test of calctl
in Icarus, and prints their figures as ``name = value`` lines. Logs stay in
the run folder ($SIGNOFF_DIR, or a new temporary folder)."""

import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT          = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OFFSETS       = os.path.join(ROOT, "tests", "cases", "calibrate_offsets.txt")
OFFSET_HEADER = "calibrate_offsets.svh"
GAIN_COUNT    = 2   # 0.88 and 1.12, in calctl_tb.sv

DESIGN = ["rtl/calctl.sv", "benches/logic/modulator_model.sv"]
SEARCH = "calctl_tb"
RESET  = "calctl_reset_tb"


sys.path.insert(0, ROOT)
from model import search                                            # noqa: E402


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Offsets
# ---------------------------------------------------------------------------

def read_offsets(path):
    """Offsets in mV, from the file that the model's calibrate bench reads."""
    try:
        return [round(value * 1e3, 9) for value in search.read_offsets(path)]
    except search.SearchError as error:
        raise BenchError(str(error)) from None


def write_offsets(offsets, path):
    lines = [
        "// calibrate_offsets.svh   offsets of calctl_tb, mV",
        "",
        f"localparam int OFFSET_COUNT = {len(offsets)};",
        "",
        "function automatic real offset_at(input int index);",
        "  case (index)",
    ]
    lines += [f"    {index}: return {value:.9f};" for index, value in enumerate(offsets)]
    lines += [
        "    default: return 0.0;",
        "  endcase",
        "endfunction",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

def read_result(path, top, names):
    """The counts on the one line 'top name count name count ...' of a log."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    prefix = top + " "
    pattern = re.compile(re.escape(top) + "".join(rf" {re.escape(name)} (\d+)" for name in names))
    found = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text.startswith(prefix):
                continue
            match = pattern.fullmatch(text)
            if not match:
                raise BenchError(f"{path}:{number}: garbled result line")
            found.append(tuple(int(group) for group in match.groups()))
    if len(found) != 1:
        raise BenchError(f"{path}: expected one result line, found {len(found)}")
    return found[0]


def search_failures(path, cases):
    run, failures = read_result(path, SEARCH, ["cases", "failures"])
    if run != cases:
        raise BenchError(f"{path}: {run} cases run, {cases} expected")
    return failures


def reset_unknowns(path):
    edges, unknown = read_result(path, RESET, ["edges", "unknown_outputs"])
    if edges == 0:
        raise BenchError(f"{path}: no clock edge was checked")
    return unknown


# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found")
    return path


def simulate(top, folder):
    """Compiles and runs one testbench, and returns the path of its log."""
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    sources = [os.path.join(ROOT, name) for name in DESIGN]
    sources.append(os.path.join(ROOT, "benches", "logic", f"{top}.sv"))
    image = os.path.join(folder, f"{top}.vvp")
    compile_log = os.path.join(folder, f"{top}_compile.log")
    log = os.path.join(folder, f"{top}.log")

    with open(compile_log, "w") as handle:
        result = subprocess.run(
            [iverilog, "-g2012", "-Wall", "-Wno-timescale", "-I", folder,
             "-s", top, "-o", image] + sources,
            cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{top} did not compile, see {compile_log}")

    # Icarus says sorry for a construct it does not simulate as written.
    with open(compile_log) as handle:
        if "sorry" in handle.read():
            raise BenchError(f"{top}: Icarus cannot simulate part of the design, see {compile_log}")

    with open(log, "w") as handle:
        result = subprocess.run([vvp, "-n", image], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{top} stopped with status {result.returncode}, see {log}")
    return log


def run(folder):
    offsets = read_offsets(OFFSETS)
    write_offsets(offsets, os.path.join(folder, OFFSET_HEADER))
    failures = search_failures(simulate(SEARCH, folder), GAIN_COUNT * len(offsets))
    unknown = reset_unknowns(simulate(RESET, folder))
    return failures, unknown


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        os.makedirs(folder, exist_ok=True)
    else:
        folder = tempfile.mkdtemp(prefix="logic_bench_")
        print(f"logic_bench: logs in {folder}", file=sys.stderr)
    try:
        failures, unknown = run(folder)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
