# ---------------------------------------------------------------------------
# report.py   collects the model benches' corner records
# ---------------------------------------------------------------------------
"""Gathers what the sndr and calibrate benches wrote at each corner of a
``signoff sim`` run into one file or onto stdout."""

import glob
import os
import sys

HEADER = ("# sndr.txt   SNDR of the model at -6 dBFS, 100 Hz, OSR 256, every corner\n"
          "# Written by make model (model/report.py) from the sndr bench's run of\n"
          "# each corner. Every figure is the model's, fitted to that corner's block\n"
          "# simulations, and its noise is an estimate from ngspice .noise.\n")


def records(folder, bench, name):
    paths = sorted(glob.glob(os.path.join(folder, "**", bench, "*", name), recursive=True))
    if not paths:
        sys.exit(f"report: no {name} under {folder}")
    return paths


def main(argv):
    if len(argv) < 3 or argv[1] not in ("sndr", "calibrate"):
        sys.exit("usage: python3 -m model.report {sndr FOLDER OUTPUT | calibrate FOLDER}")
    if argv[1] == "sndr":
        if len(argv) != 4:
            sys.exit("usage: python3 -m model.report sndr FOLDER OUTPUT")
        lines = []
        for path in records(argv[2], "sndr", "sndr_line.txt"):
            with open(path) as handle:
                lines.append(handle.read().strip())
        with open(argv[3], "w") as handle:
            handle.write(HEADER + "\n".join(lines) + "\n")
    else:
        for path in records(argv[2], "calibrate", "calibrate.txt"):
            with open(path) as handle:
                print(handle.read())


if __name__ == "__main__":
    main(sys.argv)
