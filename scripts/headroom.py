# ---------------------------------------------------------------------------
# headroom.py   saturation margins from the headroom deck
# ---------------------------------------------------------------------------
"""Reads headroom.txt in the run folder and prints, for every device of the
deck, the smallest Vds - Vdsat in mV over the cases in which it carries
current, and the smallest of all as margin_mv."""

import os
import re
import sys

from measure import MeasureError, command

CARRYING = 50e-9          # an idle steering device is not a saturation case
CASE = re.compile(r"^case (bit=\S+ shunt=\S+ swing=\S+)\s*$")
VALUE = re.compile(r"^@m\.(\S+)\.m(sky130_fd_pr__\S+)\[(vds|vdsat|id)\]\s*=\s*(\S+)\s*$")


def read_cases(path):
    """{case: {device: {vds, vdsat, id}}} from the deck's printout."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    cases, current = {}, None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            case = CASE.match(line)
            if case:
                current = cases.setdefault(case.group(1), {})
                continue
            value = VALUE.match(line)
            if not value or current is None:
                raise MeasureError(f"{path}:{number}: cannot read {line.strip()!r}")
            device, _, key, number_text = value.groups()
            try:
                current.setdefault(device, {})[key] = float(number_text)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {number_text!r} is not a number")
    if not cases:
        raise MeasureError(f"{path}: no cases")
    return cases


def margins(cases):
    """Smallest margin of every device, in volts, and the case that sets it."""
    worst = {}
    for case, devices in cases.items():
        for device, values in devices.items():
            if set(values) != {"vds", "vdsat", "id"}:
                raise MeasureError(f"{case}: {device} lacks one of vds, vdsat, id")
            if abs(values["id"]) < CARRYING:
                continue
            margin = abs(values["vds"]) - abs(values["vdsat"])
            if device not in worst or margin < worst[device][0]:
                worst[device] = (margin, case)
    if not worst:
        raise MeasureError("no device carries current")
    return worst


def headroom_figures(folder):
    worst = margins(read_cases(os.path.join(folder, "headroom.txt")))
    figures = {f"margin_{device.replace('.', '_')}_mv": margin * 1e3
               for device, (margin, _) in worst.items()}
    figures["margin_mv"] = min(margin for margin, _ in worst.values()) * 1e3
    return figures


if __name__ == "__main__":
    sys.exit(command({"headroom": headroom_figures}, "headroom.py", sys.argv))
