# ---------------------------------------------------------------------------
# test_headroom.py   saturation margins of the headroom deck
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import headroom  # noqa: E402
from measure import MeasureError  # noqa: E402

MN = "@m.xdut.xcore.xmn1a.msky130_fd_pr__nfet_01v8_lvt"
MP = "@m.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt"


def write_cases(path, cases):
    with open(path, "w") as handle:
        for case, devices in cases.items():
            handle.write(f"case {case}\n")
            for device, (vds, vdsat, current) in devices.items():
                handle.write(f"{device}[vds] = {vds:e}\n{device}[vdsat] = {vdsat:e}\n"
                             f"{device}[id] = {current:e}\n")


@pytest.mark.parametrize("order", [(0.20, 0.12), (0.12, 0.20)])
def test_worst_case_in_both_orders(tmp_path, order):
    first, second = order
    write_cases(tmp_path / "headroom.txt", {
        "bit=1 shunt=-0.06 swing=0.3": {MN: (first, 0.04, 7e-6), MP: (-0.40, -0.30, -5e-6)},
        "bit=0 shunt=0.06 swing=-0.3": {MN: (second, 0.04, 7e-6), MP: (-0.45, -0.30, -5e-6)}})
    figures = headroom.headroom_figures(str(tmp_path))
    assert figures["margin_xdut_xcore_xmn1a_mv"] == pytest.approx(80)
    assert figures["margin_xdut_xcore_xmp1_mv"] == pytest.approx(100)
    assert figures["margin_mv"] == pytest.approx(80)


def test_idle_device_is_not_a_case(tmp_path):
    # a steering device that carries nothing may sit in triode
    write_cases(tmp_path / "headroom.txt", {
        "bit=1 shunt=0.06 swing=0": {MN: (0.01, 0.04, 1e-12), MP: (-0.40, -0.30, -5e-6)},
        "bit=0 shunt=0.06 swing=0": {MN: (0.30, 0.04, 7e-6), MP: (-0.40, -0.30, -5e-6)}})
    figures = headroom.headroom_figures(str(tmp_path))
    assert figures["margin_xdut_xcore_xmn1a_mv"] == pytest.approx(260)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        headroom.headroom_figures(str(tmp_path))


def test_garbled_line(tmp_path):
    write_cases(tmp_path / "headroom.txt", {"bit=1 shunt=0.06 swing=0": {MN: (0.3, 0.04, 7e-6)}})
    with open(tmp_path / "headroom.txt", "a") as handle:
        handle.write(f"{MN}[vds] = nan-ish\n")
    with pytest.raises(MeasureError):
        headroom.headroom_figures(str(tmp_path))


def test_device_without_current(tmp_path):
    with open(tmp_path / "headroom.txt", "w") as handle:
        handle.write(f"case bit=1 shunt=0.06 swing=0\n{MN}[vds] = 3e-1\n{MN}[vdsat] = 4e-2\n")
    with pytest.raises(MeasureError):
        headroom.headroom_figures(str(tmp_path))


def test_deck_matches_its_generator():
    typed = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "gen_headroom.py")],
                           capture_output=True, text=True, check=True).stdout
    with open(os.path.join(ROOT, "benches", "headroom.sp")) as handle:
        assert handle.read() == typed
