# ---------------------------------------------------------------------------
# fbdac.py   layout of the feedback current DAC
# ---------------------------------------------------------------------------
"""Writes build/gds/fbdac.gds. Run with a Python that has klayout.db."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import CHANNEL_GAP, TAP_HEIGHT, Channel, Terminal  # noqa: E402

OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "fbdac.gds")
LEFT = 1.0

# PMOS units: A..D feed o1p, o1n, o2p and o2n, R is the reference and M the
# copy for the NMOS reference. Every group's centroid is the array's middle.
PMOS_ROWS = [
    ("ABCD",  ["p1p", "p1n", "p2p", "p2n", "vbp"]),
    ("-RMR-", ["pr", "pc", "vbp"]),
    ("DCBA",  ["p1p", "p1n", "p2p", "p2n", "vbp", "pr", "pc"]),
]
PMOS_DRAINS = {"A": "p1p", "B": "p1n", "C": "p2p", "D": "p2n", "R": "pr", "M": "pc"}

# NMOS units: T is the o1 tail, U the o2 tail and N the reference.
NMOS_ROWS = [
    ("TUT", ["t1", "t2", "vbn"]),
    ("UNU", ["t2", "nr", "vbn"]),
    ("TUT", ["t1", "t2", "vbn"]),
]
NMOS_DRAINS = {"T": "t1", "U": "t2", "N": "nr"}

# PMOS cascodes, W=8 fingers at L=2, each in an n-well tied to its source
CASCODES = [
    ("vbp",  "pr",  4),      # XMRC
    ("o1p",  "p1p", 4),      # XQ1p
    ("o1n",  "p1n", 4),      # XQ1n
    ("o2p",  "p2p", 4),      # XQ2p
    ("o2n",  "p2n", 4),      # XQ2n
    ("vbnc", "pc",  2),      # XMCC
]

# steering pairs and the switch replica: gates, regions, L, offset
SWITCHES = [
    (["db", "d"], ["s1p", "t1", "s1n"], 0.15, 2.3),
    (["db", "d"], ["s2p", "t2", "s2n"], 0.15, 5.3),
    (["vdd"],     ["nc", "nr"],         0.6,  8.3),
]

# NMOS cascodes and XMNC, gate vbnc, L=1: drain, source, W
STACKS = [("o1p", "s1p", 8), ("o1n", "s1n", 8), ("o2p", "s2p", 8), ("o2n", "s2n", 8), ("vbn", "nc", 2)]
STACK_PITCH = 3.0

# Vertical metal3 trunks between the left and right columns, left to right.
# vbn comes last, so that nothing lies between it and the capacitor.
SPINE = ["pr", "pc", "p1p", "p1n", "p2p", "p2n", "vbp", "ib", "vdd",
         "o1p", "o1n", "o2p", "o2n", "vbnc", "vss", "t1", "t2", "nr", "vbn"]
TRUNK_PITCH = 1.0

# res_high_po strips, w=1: XRP whole, XRN as three pieces
XRP_LENGTH = 70.0
XRN_PIECE = 99.205
STRIP_PITCH = 2.0


# ---------------------------------------------------------------------------
# Sections
# ---------------------------------------------------------------------------

def nmos_array(drawing, wiring):
    channels, rails = kit.unit_array(drawing, wiring, LEFT, 0.5, NMOS_ROWS, NMOS_DRAINS, "vbn", "vss",
                                     0.65, 16, "n", lvt=False)
    for channel in channels:
        channel.join()
    for left, right, y in rails:
        wiring.rail("vss", left, right, y)
    return channels[-1].top


def resistors(drawing, wiring, bottom):
    """XRP and the XRN pieces as parallel strips, ends up into one channel.
    XRP starts further right, so that its end wires pass over the XRN bodies
    and not over their heads."""
    pieces = [(LEFT + 4.0, XRP_LENGTH)] + [(LEFT, XRN_PIECE)] * 3
    strips = [kit.res_high_po(drawing, x, bottom + index * STRIP_PITCH, length)
              for index, (x, length) in enumerate(pieces)]
    xrp, xrn1, xrn2, xrn3 = strips
    top = bottom + 3 * STRIP_PITCH + 1.0
    kit.resistor_markers(drawing, LEFT, bottom, LEFT + XRN_PIECE + 2 * kit.HEAD, top)

    # XRN in series
    for first, second in ((xrn1.right, xrn2.right), (xrn2.left, xrn3.left)):
        drawing.rect("li", first[0] - 1.0, first[1], first[0] + 1.0, second[1])

    channel = Channel(wiring, top + 0.6, ["vbnc", "vbp", "ib", "vbn"])
    for (x, y), net in ((xrn1.left, "vbnc"), (xrp.left, "vbp"), (xrp.right, "ib"), (xrn3.right, "vbn")):
        kit.head_pad(drawing, x, y)
        channel.connect([Terminal(net, x, y + 0.145, "up")])
    channel.join()
    return channel.top


def pmos_array(drawing, wiring, bottom):
    channels, rails = kit.unit_array(drawing, wiring, LEFT, bottom, PMOS_ROWS, PMOS_DRAINS, "vbp", "vdd",
                                     1.25, 8, "p", lvt=True)
    right = rails[0][1]
    drawing.rect("nwell", LEFT - 0.4, bottom - 0.4, right + 0.4, channels[-1].y["p1p"] - 0.6)
    for left, right, y in rails:
        wiring.rail("vdd", left, right, y)
    for channel in channels[:-1]:
        channel.join()
    return channels[-1]


def cascodes(drawing, wiring, below):
    """The PMOS cascodes in a row over the array. Each well tie drops into
    the channel below, between the array's own wires there."""
    taken = {box[0] + 0.16 for layer, _, box in wiring.shapes
             if layer == "met1" and box[1] < below.top and box[3] > below.y["p1p"]}
    rail_bottom = below.top + 0.4
    bottom = rail_bottom + TAP_HEIGHT + 0.4
    terminals = []
    x = LEFT + 0.4
    for drain, source, fingers in CASCODES:
        regions = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
        sides = ["up"] * fingers + ["down" if net == source else "up" for net in regions]
        row = kit.mos(drawing, x, bottom, 8, 2, ["ib"] * fingers, regions, sides, "p", lvt=True)
        rail = kit.tap(drawing, row.left, row.right, rail_bottom, "n")
        drawing.rect("nwell", row.left - 0.4, rail_bottom - 0.4, row.right + 0.4, row.top + 0.4)
        for terminal in row.terminals:
            if terminal.side == "down":
                wiring.wire("met1", source, terminal.x - 0.16, rail, terminal.x + 0.16, terminal.y)
            else:
                terminals.append(terminal)
        drop = kit.free_x(row.left + 0.3, row.right - 0.3, taken)
        below.connect([Terminal(source, drop, rail, "down")])
        x = row.right + 2.2
    below.join()

    channel = Channel(wiring, bottom + 8 + kit.gate_pad("p") + CHANNEL_GAP,
                      ["o1p", "o1n", "o2p", "o2n", "vbp", "vbnc", "ib"])
    channel.connect(terminals)
    channel.join()


def switches(drawing, wiring, left, bottom):
    """Steering pairs, NMOS cascodes and the NMOS reference stack, with their
    substrate ties below and up both sides."""
    gate_channel = Channel(wiring, bottom + TAP_HEIGHT + 0.3, ["d", "db", "vdd"])
    switch_bottom = gate_channel.top + kit.gate_pad("n") + CHANNEL_GAP
    terminals = []
    for gates, regions, length, offset in SWITCHES:
        sides = ["down"] * len(gates) + ["up"] * len(regions)
        terminals += kit.mos(drawing, left + offset, switch_bottom, 0.5, length, gates, regions, sides, "n").terminals
    gate_channel.connect([t for t in terminals if t.side == "down"])
    middle = Channel(wiring, switch_bottom + 0.5 + CHANNEL_GAP, ["s1p", "s1n", "s2p", "s2n", "nc", "t1", "t2", "nr"])
    middle.connect([t for t in terminals if t.side == "up"])

    stack_bottom = middle.top + CHANNEL_GAP
    terminals = []
    for index, (drain, source, width) in enumerate(STACKS):
        terminals += kit.mos(drawing, left + index * STACK_PITCH, stack_bottom, width, 1, ["vbnc"], [drain, source],
                             ["up", "up", "down"], "n", lvt=True).terminals
    middle.connect([t for t in terminals if t.side == "down"])
    top_channel = Channel(wiring, stack_bottom + 8 + kit.gate_pad("n") + CHANNEL_GAP,
                          ["o1p", "o1n", "o2p", "o2n", "vbnc", "vbn"])
    top_channel.connect([t for t in terminals if t.side == "up"])

    # Substrate ties also run up both sides, to keep every NMOS here within
    # the latch-up distance of a tap.
    right = left + len(STACKS) * STACK_PITCH
    rail = kit.tap(drawing, left - 1.0, right + 0.5, bottom, "p")
    for side in (left - 1.0, right):
        kit.tap(drawing, side, side + 0.5, bottom + TAP_HEIGHT, "p", height=stack_bottom + 8 - bottom - TAP_HEIGHT)
    wiring.rail("vss", left - 1.0, right + 0.5, rail)

    gate_channel.join("vdd")
    middle.join("t1", "t2", "nr")
    top_channel.join()
    return gate_channel, top_channel.top


def capacitor(drawing, wiring, bottom):
    """XCbn beside the vbn trunk, its top plate onto the trunk and its bottom
    plate to vss."""
    trunk = wiring.trunks["vbn"][0]
    cap = kit.mim(drawing, trunk + 2.0, bottom, 10, 10, reach=2.0)
    wiring.reach("vbn", cap.top_plate[1])
    (column, first), (_, last) = cap.bottom_plate[0], cap.bottom_plate[-1]
    wiring.wire("met2", "vss", column - 0.2, first, column + 0.2, last)
    wiring.touch("vss", first, column)
    wiring.join("vss", first)


# ---------------------------------------------------------------------------
# Block
# ---------------------------------------------------------------------------

def draw():
    drawing = kit.Drawing("fbdac")
    wiring = kit.Wiring(drawing)
    spine = LEFT + kit.finger_width(10, 8) + 2.0
    for index, net in enumerate(SPINE):
        wiring.trunk(net, spine + index * TRUNK_PITCH)

    top = nmos_array(drawing, wiring)
    top = resistors(drawing, wiring, top + 1.2)
    cascodes(drawing, wiring, pmos_array(drawing, wiring, top + 1.0))
    gate_channel, cluster_top = switches(drawing, wiring, spine + len(SPINE) * TRUNK_PITCH + 0.6, top + 1.0)
    capacitor(drawing, wiring, cluster_top + 1.0)
    wiring.finish()

    # ports
    for net in ("vdd", "vss", "ib", "o1p", "o1n", "o2p", "o2n"):
        x, bottom, _ = wiring.trunks[net]
        drawing.label("met3", net, x, bottom)
    for net in ("d", "db"):
        y = gate_channel.y[net]
        drawing.label("met2", net, wiring.buses[(net, y)][0], y)
    return drawing


def main():
    drawing = draw()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.write(OUTPUT)
    left, bottom, right, top = drawing.bbox()
    print(f"fbdac: {right - left:.2f} x {top - bottom:.2f} um")


if __name__ == "__main__":
    main()
