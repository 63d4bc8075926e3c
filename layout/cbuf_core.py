# ---------------------------------------------------------------------------
# cbuf_core.py   layout of the current buffer core
# ---------------------------------------------------------------------------
"""Writes build/gds/cbuf_core.gds. Run with a Python that has klayout.db."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import CHANNEL_GAP, RAIL_GAP, TAP_HEIGHT, Channel, Terminal  # noqa: E402

OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "cbuf_core.gds")
LEFT = 1.0

PORTS = ["vdd", "vss", "ap", "an", "op", "on", "xp", "xn", "gate1", "gate2", "vc", "vd", "vcp", "ib", "cmfb"]

# MN and MC in W=20 fingers at L=0.5, each hole with its own p-well tied to
# the device's source: MN1 (A) and MN2 (D) 40 fingers a hole, one hole for
# each of XMN1a, XMN1b and so on, and MC1 (B) and MC2 (C) 10 fingers a hole,
# two holes each. The upper row is the lower one turned end for end, so every
# device has its centroid in the middle of the group, and each MN sits beside
# the MC that carries its current.
ISLAND_ROWS = ["ABCD", "DCBA"]
ISOLATED = {                 # gate, source and body, drain, fingers
    "A": ("gate1", "s1", "xp", 40),
    "B": ("vc",    "xp", "yp", 10),
    "C": ("vc",    "xn", "yn", 10),
    "D": ("gate2", "s2", "xn", 40),
}
ISLAND_WIDTH = 20
ISLAND_LENGTH = 0.5
# Channel nets from the bottom up. The upper row takes them in the reverse
# order, so the wires of the two sides cross the same buses in all.
ISLAND_BELOW = ["s1", "xp", "vdd", "xn", "s2"]
ISLAND_ABOVE = ["gate1", "xp", "yp", "vc", "yn", "xn", "gate2"]

# R_s, one res_high_po strip a side between two dummies, bottom up
RS_WIDTH = 5.73
RS_LENGTH = 6.7
RS_STRIPS = [None, ("ap", "s1"), ("an", "s2"), None]
RS_PITCH = RS_WIDTH + 1.0
RS_NETS = ["vss", "ap", "s1", "an", "s2"]

# MD as two strips a device of six W=12.5 fingers at L=3, in two rows
# turned end for end, and MPC as two strips of four W=12.5 fingers at L=1
# placed A B B A: gate, source, drain
SECOND_ROWS = [
    [("vd", "yp", "op"), ("vd", "yn", "on")],
    [("vd", "yn", "on"), ("vd", "yp", "op")],
]
SECOND_SIZE = (12.5, 3, 6)
SECOND_BELOW = ["yp", "yn"]
SECOND_ABOVE = ["op", "vd", "on"]
CASCODES = [("vcp", "pp", "op"), ("vcp", "pn", "on"), ("vcp", "pn", "on"), ("vcp", "pp", "op")]
CASCODE_SIZE = (12.5, 1, 4)
CASCODE_BELOW = ["op", "on"]
CASCODE_ABOVE = ["pp", "vcp", "pn"]

# L=16 devices in W=10 fingers, lone or in pairs around their drains: XMB0
# (R) four, XMP1 (A) and XMP2 (B) two each, XMR1 (C) and XMR2 (D) one each.
# The outer rows are each other turned end for end, so XMB0, XMP1 and XMP2
# have their centroids on the middle of the array. XMR1 and XMR2 face each
# other across one source in the middle row.
SOURCE_ROWS = [
    # left, pairs, right, gate
    ("A", "R", "B", "ib"),
    ("C", "",  "D", "cmfb"),
    ("B", "R", "A", "ib"),
]
SOURCE_WIDTH = 10
SOURCE_DRAINS = {"A": "pp", "B": "pn", "C": "pp", "D": "pn", "R": "ib"}
SOURCE_LENGTH = 16

STRIP_GAP = 1.5

# Vertical metal3 trunks right of the arrays, left to right. The two sides'
# nets are mirrored about the middle, so each has neighbours of the same kind.
SPINE = ["vdd", "ib", "cmfb", "vcp", "pp", "op", "yp", "xp", "s1", "ap", "gate1",
         "gate2", "an", "s2", "xn", "yn", "on", "pn", "vd", "vc", "vss"]
TRUNK_PITCH = 1.0


# ---------------------------------------------------------------------------
# Sections
# ---------------------------------------------------------------------------

def resistors(drawing, wiring, x, rail):
    """R_s and its dummies stacked over the substrate rail. Each strip has
    its head pads at its own place along the heads, so that the wires up
    from the lower strips pass the upper heads."""
    bottom = rail + TAP_HEIGHT / 2 + 1.0
    strips = [kit.res_high_po(drawing, x, bottom + index * RS_PITCH, RS_LENGTH, RS_WIDTH)
              for index in range(len(RS_STRIPS))]
    top = bottom + (len(RS_STRIPS) - 1) * RS_PITCH + RS_WIDTH
    kit.resistor_markers(drawing, x, bottom, x + RS_LENGTH + 2 * kit.HEAD, top)
    channel = Channel(wiring, top + 0.6, RS_NETS)

    terminals = []
    for index, (strip, nets) in enumerate(zip(strips, RS_STRIPS)):
        for (head_x, head_y), net in zip((strip.left, strip.right), nets or ("vss", "vss")):
            pad_x = head_x - kit.HEAD / 2 + 0.25 + 0.46 * max(index - 1, 0)
            kit.head_pad(drawing, pad_x, head_y)
            if index == 0:
                wiring.wire("met1", "vss", pad_x - 0.16, rail, pad_x + 0.16, head_y)
            else:
                terminals.append(Terminal(net, pad_x, head_y + 0.145, "up"))
    channel.connect(terminals)
    channel.join()
    return channel.top


def stack_width(count, size):
    _, length, fingers = size
    return count * kit.finger_width(fingers, length) + (count - 1) * STRIP_GAP


def stacks(drawing, wiring, x, bottom, devices, size, kind, sides, below_nets, above_nets):
    """Strips of one stack in a row between a channel below and one above."""
    width, length, fingers = size
    below = Channel(wiring, bottom, below_nets)
    row_bottom = below.top + CHANNEL_GAP + 0.3
    terminals, top = [], row_bottom
    for gate, source, drain in devices:
        row = kit.strip(drawing, x, row_bottom, width, length, fingers, gate, source, drain,
                        kind, lvt=True, sides=sides)
        terminals += row.terminals
        top = row.top
        x = row.right + STRIP_GAP
    below.connect([t for t in terminals if t.side == "down"])
    above = Channel(wiring, top + kit.gate_pad(kind) + CHANNEL_GAP, above_nets)
    above.connect([t for t in terminals if t.side == "up"])
    below.join()
    above.join()
    return above.top


def second_cascodes(drawing, wiring, x, rail):
    """MD in the substrate, each row on a tap rail of its own, and the upper
    row with its channel nets in the reverse order, as in the islands."""
    right = x + stack_width(len(SECOND_ROWS[0]), SECOND_SIZE)
    y = rail + TAP_HEIGHT / 2
    for index, devices in enumerate(SECOND_ROWS):
        order = 1 if index % 2 == 0 else -1
        top = stacks(drawing, wiring, x, y, devices, SECOND_SIZE, "n", ("up", "down", "up"),
                     SECOND_BELOW[::order], SECOND_ABOVE[::order])
        rail = kit.tap(drawing, x, right, top + 0.3, "p")
        wiring.rail("vss", x, right, rail)
        y = top + 0.3 + TAP_HEIGHT
    return y


def islands(drawing, wiring, x, bottom):
    """MN and MC in their holes over one deep n-well, each row of holes
    between a channel for the bodies below and one for the rest above."""
    rows, channels = [], []
    y = bottom
    for index, pattern in enumerate(ISLAND_ROWS):
        order = 1 if index % 2 == 0 else -1
        below = Channel(wiring, y, ISLAND_BELOW[::order])
        rail = below.top + 1.5
        left, row = x, []
        for letter in pattern:
            gate, source, drain, fingers = ISOLATED[letter]
            island = kit.isolated_strip(drawing, wiring, left + kit.HOLE_MARGIN, rail, ISLAND_WIDTH, ISLAND_LENGTH,
                                        fingers, gate, source, drain, dummies=True)
            row.append((island, source))
            left = island.hole[2] + kit.HOLE_GAP
        top = max(island.hole[3] for island, _ in row)
        above = Channel(wiring, top + kit.RING_INSET + kit.RING_WIDTH + 0.6, ISLAND_ABOVE[::order])
        rows.append(row)
        channels.append((below, above))
        y = above.top + 0.3
    box, ties = kit.deep_nwell(drawing, wiring, [island.hole for row in rows for island, _ in row])

    # Only the lower row's well ties go down to the supply, because the
    # n-well joins the other rings to them.
    lowest = min(t.y for t in ties)
    supply = [t for t in ties if t.side == "down" and t.y == lowest]
    for index, (row, (below, above)) in enumerate(zip(rows, channels)):
        bodies = [Terminal(source, (island.row.left + island.row.right) / 2, island.rail - TAP_HEIGHT / 2, "down")
                  for island, source in row]
        below.connect(bodies + (supply if index == 0 else []))
        above.connect([t for island, _ in row for t in island.row.terminals if t.side == "up"])
        below.join()
        above.join()
    return box, channels[-1][1].top


def pmos_cascodes(drawing, wiring, x, bottom):
    """MPC on a well tap."""
    right = x + stack_width(len(CASCODES), CASCODE_SIZE)
    rail = kit.tap(drawing, x, right, bottom, "n")
    wiring.rail("vdd", x, right, rail)
    return stacks(drawing, wiring, x, bottom + TAP_HEIGHT, CASCODES, CASCODE_SIZE, "p", ("up", "up", "down"),
                  CASCODE_BELOW, CASCODE_ABOVE) + 0.3


def source_row_width(left, pairs, right):
    return kit.finger_width(2 * len(pairs) + bool(left) + bool(right) + 2, SOURCE_LENGTH)


def source_array(drawing, wiring, middle, bottom):
    """The L=16 rows centred over each other, each on its own well tap."""
    y = bottom
    span = max(source_row_width(left, pairs, right) for left, pairs, right, _ in SOURCE_ROWS)
    for left, pairs, right, gate in SOURCE_ROWS:
        x = middle - source_row_width(left, pairs, right) / 2
        rail = kit.tap(drawing, middle - span / 2, middle + span / 2, y, "n")
        row = kit.finger_row(drawing, x, y + TAP_HEIGHT + RAIL_GAP, left, pairs, right, SOURCE_DRAINS,
                             gate, "vdd", SOURCE_WIDTH, SOURCE_LENGTH, "p", lvt=True)
        for terminal in row.terminals:
            if terminal.side == "down":
                wiring.wire("met1", "vdd", terminal.x - 0.16, rail, terminal.x + 0.16, terminal.y)
        nets = sorted({t.net for t in row.terminals if t.side == "up"}, key=SPINE.index)
        channel = Channel(wiring, row.top + kit.gate_pad("p") + CHANNEL_GAP, nets)
        channel.connect([t for t in row.terminals if t.side == "up"])
        channel.join()
        wiring.rail("vdd", middle - span / 2, middle + span / 2, rail)
        y = channel.top + 0.3
    return row.top + 0.6, span


# ---------------------------------------------------------------------------
# Block
# ---------------------------------------------------------------------------

def draw():
    drawing = kit.Drawing("cbuf_core")
    wiring = kit.Wiring(drawing)
    holes = [kit.finger_width(ISOLATED[letter][3] + 2, ISLAND_LENGTH) + 2 * kit.HOLE_MARGIN
             for letter in ISLAND_ROWS[0]]
    row_width = sum(holes) + (len(holes) - 1) * kit.HOLE_GAP
    island_left = LEFT + kit.DNWELL_PAST_HOLE + kit.NWELL_PAST_DNWELL
    middle = island_left + row_width / 2
    spine = island_left + row_width + kit.DNWELL_PAST_HOLE + kit.NWELL_PAST_DNWELL + 2.0
    for index, net in enumerate(SPINE):
        wiring.trunk(net, spine + index * TRUNK_PITCH)

    # R_s and MD on one substrate rail
    rail = kit.tap(drawing, LEFT, spine - 1.0, 0.5, "p")
    wiring.rail("vss", LEFT, spine - 1.0, rail)
    top = max(resistors(drawing, wiring, LEFT, rail),
              second_cascodes(drawing, wiring, middle - stack_width(len(SECOND_ROWS[0]), SECOND_SIZE) / 2, rail))

    box, top = islands(drawing, wiring, island_left, top + 1.0)

    # one n-well for the PMOS, clear of the deep n-well
    dnwell_top = box[3] - kit.NWELL_PAST_DNWELL
    well_bottom = max(top + 0.3, dnwell_top + kit.DNWELL_TO_NWELL + 0.1)
    top = pmos_cascodes(drawing, wiring, middle - stack_width(len(CASCODES), CASCODE_SIZE) / 2, well_bottom + 0.4)
    well_top, span = source_array(drawing, wiring, middle, top)
    well_left = min(middle - span / 2, middle - stack_width(len(CASCODES), CASCODE_SIZE) / 2) - 0.4
    drawing.rect("nwell", well_left, well_bottom, 2 * middle - well_left, well_top)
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
