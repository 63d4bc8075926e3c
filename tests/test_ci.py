# ---------------------------------------------------------------------------
# test_ci.py   CPU time that continuous integration prints
# ---------------------------------------------------------------------------

import os
import re
import subprocess

import pytest

RUN = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), ".ci", "run")


def script_part(pattern):
    with open(RUN) as handle:
        text = handle.read()
    match = re.search(pattern, text, re.MULTILINE | re.DOTALL)
    assert match, f"{pattern} not found in .ci/run"
    return match.group(0)


FUNCTION = script_part(r"^cpu_minutes\(\) \{.*?^\}$")
READING  = script_part(r"^times_file=.*?^rm -f \"\$times_file\"$")


def minutes(line):
    result = subprocess.run(["bash", "-c", FUNCTION + '\ncpu_minutes "$1"', "bash", line],
                            capture_output=True, text=True, check=True)
    return result.stdout.strip()


@pytest.mark.parametrize("line, printed", [
    ("90m0.000s 30m30.000s", "ci cpu = 120.5 minutes"),
    ("0m30.000s 0m0.000s", "ci cpu = 0.5 minutes"),
    ("0m0.000s 1m0.000s", "ci cpu = 1.0 minutes"),
    ("2m59.999s 0m0.001s", "ci cpu = 3.0 minutes"),
    ("151m5.090s 4m0.010s", "ci cpu = 155.0 minutes"),
])
def test_minutes_known_answer(line, printed):
    assert minutes(line) == printed


@pytest.mark.parametrize("line", ["", "0m0.000s", "1.5 minutes", "0m1.0s 0m1.0s", "1h 2m"])
def test_garbled_times_line_is_not_read(line):
    assert minutes(line).startswith("ci cpu not read")


def test_reading_counts_the_children():
    """The children line is read in the shell that waited for them."""
    busy = "python3 -c 'import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass'"
    script = f"{busy}\ncpu_minutes() {{ echo \"$1\"; }}\n{READING}\n"
    line = subprocess.run(["bash", "-c", script], capture_output=True, text=True, check=True).stdout
    fields = re.fullmatch(r"(\d+)m([\d.]+)s (\d+)m([\d.]+)s\n", line)
    assert fields, line
    seconds = sum(int(fields.group(index)) * 60 + float(fields.group(index + 1)) for index in (1, 3))
    assert seconds >= 0.25
