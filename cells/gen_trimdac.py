#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_trimdac.py   types out the trim DAC netlist
# ---------------------------------------------------------------------------
"""Write cells/trimdac.spice to stdout. The unit array is regular, the rest is fixed text."""
import sys


def unit(name, top, bottom, gate, note=""):
    """One 12.5 nA unit: four W=0.6 L=20 devices in series on the rows of its bit."""
    nodes = [top, f"{bottom}_1", f"{bottom}_2", f"{bottom}_3", bottom]
    return [pfet(f"X{name}{letter}", nodes[i + 1], gate, nodes[i], "vdd", 0.6, 20,
                 note=note if i == 0 else "")
            for i, letter in enumerate("abcd")]


def switch_width(bits):
    return 0.42 * bits


def pfet(name, d, g, s, b, w, l, model="sky130_fd_pr__pfet_01v8", note=""):
    ad = round(w * 0.29, 3)
    pd = round(2 * (w + 0.29), 2)
    tail = f"  $ {note}" if note else ""
    return f"{name:<10}{d:<10}{g:<6}{s:<10}{b:<4}{model:<28}w={w:<5g} l={l:<4g} ad={ad:<6g} as={ad:<6g} pd={pd:<6g} ps={pd:g}{tail}"


def nfet(name, d, g, s, w, l, model="sky130_fd_pr__nfet_01v8", note=""):
    return pfet(name, d, g, s, "vss", w, l, model, note)


out = []
out += [
    "* ---------------------------------------------------------------------------",
    "* trimdac.spice   6-bit binary PMOS steering trim DAC",
    "* ---------------------------------------------------------------------------",
    "* Unit array typed out by gen_trimdac.py. Each 12.5 nA unit is four W=0.6",
    "* L=20 PMOS in series, 48 um2 of gate, sized by Pelgrom for the DNL. The",
    "* units of a bit share their series nodes: each bit is four rows of",
    "* parallel devices, with the same current and averaging as separate stacks",
    "* but a tenth of the nodes, so the modulator transient runs several times",
    "* faster. The closed steering switch has its gate at vss and acts as the",
    "* cascode, so every unit sees the same Vds whatever the code and the output",
    "* voltage.",
    ".subckt trimdac vdd vss ib t0 t1 t2 t3 t4 t5 outp outn",
    "",
    "* ===========================================================================",
    "* Reference, 2.5 uA down to 112 nA",
    "* ===========================================================================",
    pfet("XMIa", "ib", "ib", "vdd", "vdd", 1, 8, "sky130_fd_pr__pfet_01v8_lvt", "lvt keeps ib above the sink compliance"),
    pfet("XMIb", "ib", "ib", "vdd", "vdd", 1, 8, "sky130_fd_pr__pfet_01v8_lvt"),
    pfet("XMIc", "ib", "ib", "vdd", "vdd", 1, 8, "sky130_fd_pr__pfet_01v8_lvt"),
    pfet("XMId", "ib", "ib", "vdd", "vdd", 1, 8, "sky130_fd_pr__pfet_01v8_lvt"),
    "",
    "* five in series against four in parallel",
    pfet("XMKa", "nk1", "ib", "vdd", "vdd", 1, 8, "sky130_fd_pr__pfet_01v8_lvt"),
    pfet("XMKb", "nk2", "ib", "nk1", "vdd", 1, 8, "sky130_fd_pr__pfet_01v8_lvt"),
    pfet("XMKc", "nk3", "ib", "nk2", "vdd", 1, 8, "sky130_fd_pr__pfet_01v8_lvt"),
    pfet("XMKd", "nk4", "ib", "nk3", "vdd", 1, 8, "sky130_fd_pr__pfet_01v8_lvt"),
    pfet("XMKe", "nd", "ib", "nk4", "vdd", 1, 8, "sky130_fd_pr__pfet_01v8_lvt"),
    nfet("XMNDa", "nda", "nd", "vss", 1, 20, note="two in series, the mirror sets the LSB"),
    nfet("XMNDb", "nd", "nd", "nda", 1, 20),
    nfet("XMNSa", "nsa", "nd", "vss", 1, 20),
    nfet("XMNSb", "vbu", "nd", "nsa", 1, 20),
    "",
    "* unit diode, 9 units behind a closed replica switch",
]
for j in range(9):
    out += unit(f"R{j}", "vdd", "ur", "vbu", "matched to the array" if j == 0 else "")
out += [pfet("XMRS", "vbu", "vss", "ur", "vdd", round(switch_width(9), 2), 1, note="replica switch at unit density")]

for k in range(6):
    n = 2 ** k
    out += ["", "* " + "=" * 75, f"* Bit {k}, {n} unit{'s' if n > 1 else ''}", "* " + "=" * 75]
    for j in range(n):
        out += unit(f"U{k}_{j:02d}", "vdd", f"u{k}", "vbu")
    out += [
        "",
        "* steering pair and inverter",
        pfet(f"XSP{k}", "outp", f"t{k}b", f"u{k}", "vdd", round(switch_width(n), 2), 1, note="width follows the bit current" if k == 0 else ""),
        pfet(f"XSN{k}", "outn", f"t{k}", f"u{k}", "vdd", round(switch_width(n), 2), 1),
        pfet(f"XIP{k}", f"t{k}b", f"t{k}", "vdd", "vdd", 0.42, 0.15),
        nfet(f"XIN{k}", f"t{k}b", f"t{k}", "vss", 0.42, 0.15),
    ]

out += ["", "* " + "=" * 75, "* Wire loads", "* " + "=" * 75]
caps = [("ib", 10), ("nd", 5), ("vbu", 20), ("ur", 5)] + [(f"u{k}", 3 + 2 * k) for k in range(6)] + [(f"t{k}b", 2) for k in range(6)]
for i, (node, c) in enumerate(caps, 1):
    out.append(f"C{i:<5}{node:<6}vss   {c}f")
out.append(".ends trimdac")
sys.stdout.write("\n".join(out) + "\n")
