# ---------------------------------------------------------------------------
# gen_headroom.py   types out benches/headroom.sp
# ---------------------------------------------------------------------------
"""Prints the headroom deck. Run it with its output redirected to
benches/headroom.sp; a test checks that the two agree."""

import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# devices that carry the signal or sit on the C1 nodes, by leaf and instance
LEAVES = [("cbuf_core", "xdut.xcore", None),
          ("fbdac", "xdac", r"X(P[12][a-d]|Q1[pn]|T1[a-h]|K1[pn])$")]
SKIP_CORE = r"XMB0$"

SHUNT = ("-0.06", "0.06")
SWING = ("-0.3", "0", "0.3")
BITS = ("1", "0")


def devices():
    found = []
    for cell, path, keep in LEAVES:
        with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as handle:
            for line in handle:
                match = re.match(r"^(X\S+)\s+.*?(sky130_fd_pr__[np]fet\S+)", line)
                if not match:
                    continue
                name, model = match.groups()
                if keep and not re.match(keep, name):
                    continue
                if not keep and re.match(SKIP_CORE, name):
                    continue
                found.append(f"@m.{path}.{name.lower()}.m{model}")
    return found


HEAD = """* headroom   Vds - Vdsat of the signal devices at the swing ends
* ---------------------------------------------------------------------------
* headroom.sp   operating points of the buffer and the DAC's C1 outputs
* ---------------------------------------------------------------------------
* Typed out by scripts/gen_headroom.py.
.include cells/bias.spice
.include cells/cbuf.spice
.include cells/gmint.spice
.include cells/fbdac.spice

* ---------------------------------------------------------------------------
* Supply, reference and shunt
* ---------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vbg    bg     0      1.2
XRbias bg     rsense 0 sky130_fd_pr__res_high_po w=1 l=368
Vsense rsense 0      0
Fcopy  vdd    ibias  Vsense 1
Xbias  vdd    0      ibias ib_cbuf ib_gm ib_dac ib_trim bias
Vtrim  ib_trim vdd   0
Vshunt shunt  0      0
XRinp  shunt  inp    0 sky130_fd_pr__res_high_po w=1 l=61.3
XRinn  0      inn    0 sky130_fd_pr__res_high_po w=1 l=61.3

* ---------------------------------------------------------------------------
* Buffer, C1 and the next stage
* ---------------------------------------------------------------------------
Xdut   vdd    0      inp inn outp outn ib_cbuf vdd 0 cbuf
XC1a   outp   outn   sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC1b   outn   outp   sky130_fd_pr__cap_mim_m3_1 w=100 l=100
Xgm    vdd    0      outn outp o2p o2n ib_gm gmint
Ed     d      0      vdd 0 1
Edb    db     0      vdd 0 0
Xdac   vdd    0      ib_dac d db outp outn o2n o2p fbdac
Eo2p   o2p    0      vdd 0 0.5
Eo2n   o2n    0      vdd 0 0.5

* The hold sets v(outp) - v(outn) and sinks the buffer's differential
* current, and the CMFB keeps the common mode. cbuf outp drives v1n.
Vset   set    0      0
Bhld   outp   outn   i = v(outp) - v(outn) - v(set)

.control
set num_threads=1
"""


def deck():
    lines = [HEAD]
    for bit in BITS:
        other = "0" if bit == "1" else "1"
        for shunt in SHUNT:
            for swing in SWING:
                lines.append(f"alter ed gain={bit}\nalter edb gain={other}\n"
                             f"alter vshunt dc={shunt}\nalter vset dc={swing}\nop\n"
                             f"echo case bit={bit} shunt={shunt} swing={swing} >> headroom.txt\n")
                for device in devices():
                    lines.append(f"print {device}[vds] {device}[vdsat] {device}[id] >> headroom.txt\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


if __name__ == "__main__":
    print(deck(), end="")
