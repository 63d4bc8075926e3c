# ---------------------------------------------------------------------------
# cbuf_core.py   layout of the current buffer core
# ---------------------------------------------------------------------------
"""Writes build/gds/cbuf_core.gds. Run with a Python that has klayout.db."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import CHANNEL_GAP, RAIL_GAP, TAP_HEIGHT, Channel  # noqa: E402

OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "cbuf_core.gds")
LEFT = 1.0

PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "fold1", "fold2", "gate1", "gate2",
         "common", "ib", "vcp", "vcn", "cmfb"]

# Fold mirrors, W=7.5 L=4 units: A is MF1, B MO1, C MF2 and D MO2, 28 fingers
# each. The upper row is the lower one turned end for end, so every device
# has its centroid in the middle of the array.
MIRROR_ROW = "ABCD" * 7
MIRRORS = {"A": ("fold1", "df1"), "B": ("fold1", "dn1"), "C": ("fold2", "df2"), "D": ("fold2", "dn2")}
MIRROR_NETS = ["df1", "fold1", "dn1", "dn2", "fold2", "df2"]
MIRROR_WIDTH = 7.5      # 28 fingers a device, rows about as long as the L=16 array
MIRROR_LENGTH = 4

# L=16 sources gated by ib: MP1 (A) and MP2 (B) in 11 units of W=11.8,
# MQ1 (C) and MQ2 (D) in 6 and XMB0 (R) in 4 units of W=10. The totals are
# exact and the units as near equal as that allows, because the current
# density of a unit follows its width (3 % more at W=5 than at W=10, 0.1 %
# more at W=11.8). An odd count puts a lone finger at a row end, one for
# each MP and two for XMB0. Every centroid lies on the middle of the array,
# except that MP1 and MP2 sit 1/22 of the MP row spacing above and below it.
SOURCE_ROWS = [
    # left, pairs, right, channel nets, W
    ("",  "BABAB",   "A", ["sp1", "sp2", "ib"], 11.8),
    ("R", "CDDRCCD", "R", ["so1", "so2", "ib"], 10.0),
    ("",  "ABABA",   "B", ["sp1", "sp2", "ib"], 11.8),
]
SOURCE_DRAINS = {"A": "sp1", "B": "sp2", "C": "so1", "D": "so2", "R": "ib"}
SOURCE_LENGTH = 16

# NMOS cascodes and the common-gate pair, two strips a device placed as
# A B B A: gate, source, drain, W, L, fingers, dummies, sides (gate, source,
# drain)
NMOS_STRIPS = [
    ("vcn",   "df1", "fold1", 10,  2, 4, False, ("up", "down", "up")),      # XMFC1, 2 x 4 x 10 = 80
    ("vcn",   "df2", "fold2", 10,  2, 4, False, ("up", "down", "up")),      # XMFC2
    ("vcn",   "df2", "fold2", 10,  2, 4, False, ("up", "down", "up")),
    ("vcn",   "df1", "fold1", 10,  2, 4, False, ("up", "down", "up")),
    ("vcn",   "dn1", "outp",  10,  2, 4, False, ("up", "down", "up")),      # XMNC1
    ("vcn",   "dn2", "outn",  10,  2, 4, False, ("up", "down", "up")),      # XMNC2
    ("vcn",   "dn2", "outn",  10,  2, 4, False, ("up", "down", "up")),
    ("vcn",   "dn1", "outp",  10,  2, 4, False, ("up", "down", "up")),
    ("gate1", "inp", "fold1", 7.5, 2, 4, True,  ("down", "down", "up")),    # XMN1, 2 x 4 x 7.5 = 60
    ("gate2", "inn", "fold2", 7.5, 2, 4, True,  ("down", "down", "up")),    # XMN2
    ("gate2", "inn", "fold2", 7.5, 2, 4, True,  ("down", "down", "up")),
    ("gate1", "inp", "fold1", 7.5, 2, 4, True,  ("down", "down", "up")),
]
NMOS_BELOW = ["df1", "df2", "dn1", "dn2", "inp", "inn", "gate1", "gate2"]
NMOS_ABOVE = ["outp", "fold1", "vcn", "fold2", "outn"]

# PMOS cascodes as A B B A strips, then the CMFB trim devices as one paired row
PMOS_STRIPS = [
    ("vcp", "sp1", "fold1", 12, 1, 4),      # XMPC1, 2 x 4 x 12 = 96
    ("vcp", "sp2", "fold2", 12, 1, 4),      # XMPC2
    ("vcp", "sp2", "fold2", 12, 1, 4),
    ("vcp", "sp1", "fold1", 12, 1, 4),
    ("vcp", "so1", "outp",  10, 2, 4),      # XMQC1, 2 x 4 x 10 = 80
    ("vcp", "so2", "outn",  10, 2, 4),      # XMQC2
    ("vcp", "so2", "outn",  10, 2, 4),
    ("vcp", "so1", "outp",  10, 2, 4),
]
TRIM_PAIRS = [("cmfb", "so1"), ("cmfb", "so2"), ("cmfb", "so2"), ("cmfb", "so1")]   # XMR1, XMR2
TRIM_WIDTH = 1.25        # 4 x 1.25 = 5, the DAC's PMOS unit
TRIM_LENGTH = 8
PMOS_BELOW = ["sp1", "sp2", "so1", "so2", "vdd"]
PMOS_ABOVE = ["cmfb", "outp", "fold1", "vcp", "fold2", "outn"]

STRIP_GAP = 1.5

# Vertical metal3 trunks right of the arrays, left to right. Here and in the
# channels the two fold nodes have neighbours of the same kind, so that their
# wiring loads stay equal.
SPINE = ["vdd", "ib", "sp1", "sp2", "so1", "so2", "cmfb", "vcp", "vcn", "outp", "fold1", "fold2", "outn",
         "gate1", "gate2", "inp", "inn", "df1", "df2", "dn1", "dn2", "common", "vss"]
TRUNK_PITCH = 1.0


# ---------------------------------------------------------------------------
# Sections
# ---------------------------------------------------------------------------

def mirror_array(drawing, wiring, x, bottom):
    """Two rows of fold mirrors. Their sources are node common, so each row
    has a metal1 rail for common between its substrate tap and the devices."""
    y = bottom
    for pattern in (MIRROR_ROW, MIRROR_ROW[::-1]):
        tap_y = kit.tap(drawing, x, x + kit.finger_width(2 * len(pattern) + 2, MIRROR_LENGTH), y, "p")
        common_y = y + TAP_HEIGHT + 0.3 + TAP_HEIGHT / 2
        row = kit.pair_row(drawing, x, common_y + TAP_HEIGHT / 2 + RAIL_GAP, [MIRRORS[letter] for letter in pattern],
                           "common", MIRROR_WIDTH, MIRROR_LENGTH, "n", lvt=True)
        for terminal in row.terminals:
            if terminal.side == "down":
                wiring.wire("met1", "common", terminal.x - 0.16, common_y, terminal.x + 0.16, terminal.y)
        channel = Channel(wiring, row.top + kit.gate_pad("n") + CHANNEL_GAP, MIRROR_NETS)
        channel.connect([t for t in row.terminals if t.side == "up"])
        channel.join()
        wiring.rail("vss", row.left, row.right, tap_y)
        wiring.rail("common", row.left, row.right, common_y)
        y = channel.top + 0.3
    return y


def strips_width(widths):
    return sum(widths) + STRIP_GAP * (len(widths) - 1)


def nmos_cluster(drawing, wiring, right, bottom):
    """Cascodes and the common-gate pair in one row, right-aligned at right,
    between substrate taps."""
    widths = [kit.finger_width(fingers + 2 * dummies, length)
              for _, _, _, _, length, fingers, dummies, _ in NMOS_STRIPS]
    left = right - strips_width(widths)
    rail = kit.tap(drawing, left, right, bottom, "p")
    wiring.rail("vss", left, right, rail)

    below = Channel(wiring, bottom + TAP_HEIGHT + 0.3, NMOS_BELOW)
    row_bottom = below.top + kit.gate_pad("n") + CHANNEL_GAP
    terminals, top = [], row_bottom
    x = left
    for (gate, source, drain, width, length, fingers, dummies, sides), span in zip(NMOS_STRIPS, widths):
        row = kit.strip(drawing, x, row_bottom, width, length, fingers, gate, source, drain, "n",
                        lvt=True, dummies=dummies, sides=sides)
        terminals += row.terminals
        top = max(top, row.top)
        x += span + STRIP_GAP
    below.connect([t for t in terminals if t.side == "down"])
    above = Channel(wiring, top + kit.gate_pad("n") + CHANNEL_GAP, NMOS_ABOVE)
    above.connect([t for t in terminals if t.side == "up"])
    below.join()
    above.join()

    # Tie the substrate above too, to keep the tall strips within the
    # latch-up distance of a tap.
    rail = kit.tap(drawing, left, right, above.top + 0.3, "p")
    wiring.rail("vss", left, right, rail)
    return above.top + 0.3 + TAP_HEIGHT


def pmos_cluster(drawing, wiring, right, bottom):
    """PMOS cascodes and the CMFB trim pair in one row, right-aligned at
    right, on a well tap."""
    widths = [kit.finger_width(fingers, length) for _, _, _, _, length, fingers in PMOS_STRIPS]
    trim_span = kit.finger_width(2 * len(TRIM_PAIRS) + 2, TRIM_LENGTH)
    left = right - strips_width(widths + [trim_span])
    rail = kit.tap(drawing, left, right, bottom, "n")
    wiring.rail("vdd", left, right, rail)

    below = Channel(wiring, bottom + TAP_HEIGHT + 0.3, PMOS_BELOW)
    row_bottom = below.top + kit.gate_pad("p") + CHANNEL_GAP
    terminals, top = [], row_bottom
    x = left
    for (gate, source, drain, width, length, fingers), span in zip(PMOS_STRIPS, widths):
        row = kit.strip(drawing, x, row_bottom, width, length, fingers, gate, source, drain, "p", lvt=True)
        terminals += row.terminals
        top = max(top, row.top)
        x += span + STRIP_GAP
    row = kit.pair_row(drawing, x, row_bottom, TRIM_PAIRS, "vdd", TRIM_WIDTH, TRIM_LENGTH, "p", lvt=True,
                       drain_side="down")
    terminals += row.terminals
    below.connect([t for t in terminals if t.side == "down"])
    above = Channel(wiring, top + kit.gate_pad("p") + CHANNEL_GAP, PMOS_ABOVE)
    above.connect([t for t in terminals if t.side == "up"])
    below.join()
    above.join()
    return above.top + 0.3


def source_array(drawing, wiring, x, bottom, span):
    """The L=16 rows centred over each other, each on its own well tap."""
    y = bottom
    for left, pairs, right, nets, width in SOURCE_ROWS:
        gates = 2 * len(pairs) + bool(left) + bool(right) + 2
        offset = (span - kit.finger_width(gates, SOURCE_LENGTH)) / 2
        rail = kit.tap(drawing, x, x + span, y, "n")
        row = kit.finger_row(drawing, x + offset, y + TAP_HEIGHT + RAIL_GAP, left, pairs, right, SOURCE_DRAINS,
                             "ib", "vdd", width, SOURCE_LENGTH, "p", lvt=True)
        for terminal in row.terminals:
            if terminal.side == "down":
                wiring.wire("met1", "vdd", terminal.x - 0.16, rail, terminal.x + 0.16, terminal.y)
        channel = Channel(wiring, row.top + kit.gate_pad("p") + CHANNEL_GAP, nets)
        channel.connect([t for t in row.terminals if t.side == "up"])
        channel.join()
        wiring.rail("vdd", x, x + span, rail)
        y = channel.top + 0.3
    return row.top + 0.6


# ---------------------------------------------------------------------------
# Block
# ---------------------------------------------------------------------------

def draw():
    drawing = kit.Drawing("cbuf_core")
    wiring = kit.Wiring(drawing)
    array_width = max(kit.finger_width(2 * len(pairs) + bool(left) + bool(right) + 2, SOURCE_LENGTH)
                      for left, pairs, right, _, _ in SOURCE_ROWS)
    mirror_width = kit.finger_width(2 * len(MIRROR_ROW) + 2, MIRROR_LENGTH)
    spine = LEFT + array_width + 2.0
    for index, net in enumerate(SPINE):
        wiring.trunk(net, spine + index * TRUNK_PITCH)

    top = mirror_array(drawing, wiring, LEFT + (array_width - mirror_width) / 2, 0.5)
    top = nmos_cluster(drawing, wiring, LEFT + array_width, top)

    # one n-well for the PMOS cascodes and the L=16 array
    well_bottom = top + 1.2
    top = pmos_cluster(drawing, wiring, LEFT + array_width, well_bottom + 0.4)
    well_top = source_array(drawing, wiring, LEFT, top, array_width)
    drawing.rect("nwell", LEFT - 0.4, well_bottom, LEFT + array_width + 0.4, well_top)
    wiring.finish()

    # ports
    for net in PORTS:
        x, bottom, _ = wiring.trunks[net]
        drawing.label("met3", net, x, bottom)
    return drawing


def main():
    drawing = draw()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.write(OUTPUT)
    left, bottom, right, top = drawing.bbox()
    print(f"cbuf_core: {right - left:.2f} x {top - bottom:.2f} um")


if __name__ == "__main__":
    main()
