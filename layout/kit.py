# ---------------------------------------------------------------------------
# kit.py   SKY130 layers and device drawing helpers
# ---------------------------------------------------------------------------
"""Shapes of transistors, taps, isolated p-wells, res_high_po resistors and
MIM capacitors, drawn straight with klayout.db. Lengths are in um on the
5 nm grid."""

import dataclasses

import klayout.db as db

LAYERS = {
    "dnwell":  (64, 18),
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "rpm":     (86, 20),
    "capm":    (89, 44),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "lvtn":    (125, 44),
}
LABEL_PURPOSE = 5
GRID = 0.005

# rules
DIFF_LICON  = 0.06       # diffusion around a contact
IMPLANT     = 0.125      # select around diffusion and tap
LVTN_GATE   = 0.18
ENDCAP      = 0.13       # poly past the diffusion
POLY_LICON  = 0.08
PAD_TO_DIFF = {"n": 0.19, "p": 0.235}
CUT         = {"licon": 0.17, "mcon": 0.17, "via1": 0.15, "via2": 0.2, "via3": 0.2}
CUT_SPACE   = {"licon": 0.17, "mcon": 0.19, "via1": 0.17, "via2": 0.2, "via3": 0.2}

# widths used in this project
REGION      = 0.5        # source or drain between two gates
WIRE        = {"met1": 0.32, "met2": 0.36, "met3": 0.5}


def snap(value):
    return round(value / GRID) * GRID


def gate_pad(kind):
    """Poly past the diffusion where a gate is contacted."""
    return PAD_TO_DIFF[kind] + CUT["licon"] + POLY_LICON


class Drawing:
    """One flat cell of a new layout."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        if right - left < GRID / 2 or top - bottom < GRID / 2:
            raise ValueError(f"empty {layer} shape at ({x1}, {y1})")
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(left, bottom, right, top))

    def region(self, layer, region):
        """A db.Region in database units, for shapes with holes."""
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        index = self.layout.layer(number, LABEL_PURPOSE)
        self.cell.shapes(index).insert(db.DText(text, snap(x), snap(y)))

    def cuts(self, layer, x1, y1, x2, y2):
        """As many cuts as fit inside the box, centred in it."""
        size, space = CUT[layer], CUT_SPACE[layer]
        columns = int((x2 - x1 + space + 1e-9) // (size + space))
        rows = int((y2 - y1 + space + 1e-9) // (size + space))
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {layer} at ({x1}, {y1})")
        left = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
        bottom = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.rect(layer, x, y, x + size, y + size)
        return left, bottom, x + size, y + size

    def bbox(self):
        box = self.cell.dbbox()
        return box.left, box.bottom, box.right, box.top

    def write(self, path):
        self.layout.write(path)


# ---------------------------------------------------------------------------
# Vias
# ---------------------------------------------------------------------------

STACK = ["li", "met1", "met2", "met3", "met4"]
VIA_BETWEEN = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}
PAD = {"li": 0.33, "met1": 0.32, "met2": 0.4, "met3": 0.5, "met4": 0.6}


def via(drawing, x, y, lower, upper):
    """Cuts and landing pads from layer lower up to layer upper at one point."""
    start, stop = STACK.index(lower), STACK.index(upper)
    for index in range(start, stop):
        layer = STACK[index]
        cut = VIA_BETWEEN[layer]
        half = CUT[cut] / 2
        drawing.rect(cut, x - half, y - half, x + half, y + half)
    for layer in STACK[start:stop + 1]:
        half = PAD[layer] / 2
        drawing.rect(layer, x - half, y - half, x + half, y + half)


# ---------------------------------------------------------------------------
# Transistors
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Terminal:
    net: str
    x: float
    y: float          # where a wire leaves it: the end of its metal1
    side: str         # "up" or "down"


@dataclasses.dataclass
class Row:
    left: float
    right: float
    bottom: float
    top: float
    terminals: list


def mos(drawing, x, y, width, length, gates, regions, sides, kind, lvt=False):
    """Gate fingers on one diffusion strip, left edge x, bottom y.

    gates holds a net for each finger and regions one for each source or
    drain between and around them. sides says for each gate, then each
    region, whether its wire leaves up or down.
    """
    if len(regions) != len(gates) + 1 or len(sides) != len(gates) + len(regions):
        raise ValueError("mos: one region more than gates, and a side for each")
    pitch = length + REGION
    right = x + REGION + len(gates) * pitch
    top = y + width
    terminals = []

    # diffusion, select, threshold
    drawing.rect("diff", x, y, right, top)
    drawing.rect("nsdm" if kind == "n" else "psdm", x - IMPLANT, y - IMPLANT, right + IMPLANT, top + IMPLANT)
    if lvt:
        drawing.rect("lvtn", x - LVTN_GATE, y - LVTN_GATE, right + LVTN_GATE, top + LVTN_GATE)

    # gates
    for index, net in enumerate(gates):
        left = x + REGION + index * pitch
        centre = left + length / 2
        side = sides[index]
        pad_width = max(length, CUT["licon"] + 2 * POLY_LICON)
        reach, clear = gate_pad(kind), PAD_TO_DIFF[kind] - POLY_LICON
        if side == "up":
            drawing.rect("poly", left, y - ENDCAP, left + length, top + reach)
            cut_bottom = top + PAD_TO_DIFF[kind]
            if pad_width > length:
                drawing.rect("poly", centre - pad_width / 2, top + clear, centre + pad_width / 2, top + reach)
        else:
            drawing.rect("poly", left, y - reach, left + length, top + ENDCAP)
            cut_bottom = y - PAD_TO_DIFF[kind] - CUT["licon"]
            if pad_width > length:
                drawing.rect("poly", centre - pad_width / 2, y - reach, centre + pad_width / 2, y - clear)
        cut_top = cut_bottom + CUT["licon"]
        span = min(pad_width - 2 * POLY_LICON, 1.2)
        drawing.cuts("licon", centre - span / 2, cut_bottom, centre + span / 2, cut_top)
        drawing.rect("npc", centre - span / 2 - 0.1, cut_bottom - 0.1, centre + span / 2 + 0.1, cut_top + 0.1)
        drawing.rect("li", centre - span / 2 - 0.1, cut_bottom, centre + span / 2 + 0.1, cut_top)
        drawing.rect("mcon", centre - 0.085, cut_bottom, centre + 0.085, cut_top)
        half = WIRE["met1"] / 2
        drawing.rect("met1", centre - half, cut_bottom - 0.06, centre + half, cut_top + 0.06)
        edge = cut_top + 0.06 if side == "up" else cut_bottom - 0.06
        terminals.append(Terminal(net, centre, edge, side))

    # sources and drains
    for index, net in enumerate(regions):
        centre = x + REGION / 2 + index * pitch
        side = sides[len(gates) + index]
        _, licon_bottom, _, licon_top = drawing.cuts("licon", centre - 0.085, y + DIFF_LICON, centre + 0.085, top - DIFF_LICON)
        _, mcon_bottom, _, mcon_top = drawing.cuts("mcon", centre - 0.085, y + DIFF_LICON, centre + 0.085, top - DIFF_LICON)
        li_bottom = min(licon_bottom - POLY_LICON, mcon_bottom, y + width / 2 - 0.18)
        li_top = max(licon_top + POLY_LICON, mcon_top, y + width / 2 + 0.18)
        drawing.rect("li", centre - 0.085, li_bottom, centre + 0.085, li_top)
        half = WIRE["met1"] / 2
        drawing.rect("met1", centre - half, mcon_bottom - 0.06, centre + half, mcon_top + 0.06)
        edge = mcon_top + 0.06 if side == "up" else mcon_bottom - 0.06
        terminals.append(Terminal(net, centre, edge, side))

    return Row(x, right, y, top, terminals)


def finger_width(gates, length):
    return REGION + gates * (length + REGION)


# ---------------------------------------------------------------------------
# Taps
# ---------------------------------------------------------------------------

TAP_HEIGHT = 0.5


def tap(drawing, x1, x2, y, kind, height=TAP_HEIGHT, metal=True):
    """A strip of substrate (p) or well (n) contacts with its metal1 rail,
    bottom at y. Without metal the strip stops at local interconnect, so
    that metal1 wires can cross it."""
    top = y + height
    drawing.rect("tap", x1, y, x2, top)
    drawing.rect("psdm" if kind == "p" else "nsdm", x1 - IMPLANT, y - IMPLANT, x2 + IMPLANT, top + IMPLANT)
    drawing.cuts("licon", x1 + 0.12, y + 0.12, x2 - 0.12, top - 0.12)
    drawing.rect("li", x1, y, x2, top)
    if metal:
        drawing.cuts("mcon", x1 + 0.12, y + 0.12, x2 - 0.12, top - 0.12)
        drawing.rect("met1", x1, y, x2, top)
    return y + height / 2


# ---------------------------------------------------------------------------
# Isolated p-wells
# ---------------------------------------------------------------------------

DNWELL_PAST_HOLE  = 1.03     # deep n-well beyond the edge of an n-well hole
NWELL_PAST_DNWELL = 0.4
RING_INSET        = 0.18     # n-tap ring inside the n-well
RING_WIDTH        = 0.5
HOLE_MARGIN       = 0.6      # hole edge to the diffusion inside
HOLE_GAP          = 2.0      # two rings, their n-select 0.38 apart
DNWELL_TO_NWELL   = 4.5      # deep n-well to a separate n-well


@dataclasses.dataclass
class Island:
    row: Row
    hole: tuple          # the n-well hole, (x1, y1, x2, y2)
    rail: float          # centre height of the p-tap rail


def isolated_mos(drawing, wiring, x, y, width, length, gates, regions, body, lvt=True):
    """An NMOS in an n-well hole of its own over deep n-well, on a p-tap
    rail at y that ties the hole's p-well to body.

    Every terminal on body drops to the rail and every other one leaves up,
    because a wire down would cross the rail. A second p-tap strip over the
    gate contacts stops at local interconnect, so the wires up cross it."""
    right = x + finger_width(len(gates), length)
    rail = tap(drawing, x, right, y, "p")
    sides = ["down" if net == body else "up" for net in gates + regions]
    row = mos(drawing, x, y + TAP_HEIGHT + RAIL_GAP, width, length, gates, regions, sides, "n", lvt)
    for terminal in row.terminals:
        if terminal.side == "down":
            wiring.wire("met1", body, terminal.x - 0.16, rail, terminal.x + 0.16, terminal.y)
    wiring.shapes.append(("met1", body, (x, y, right, y + TAP_HEIGHT)))

    # Magic wants every N diffusion in deep n-well within 15 um of a p-tap
    # (LU.2.1), which the rail alone misses on tall fingers.
    upper = row.top + gate_pad("n") + 0.2
    tap(drawing, x, right, upper, "p", metal=False)
    hole = (x - HOLE_MARGIN, y - HOLE_MARGIN, right + HOLE_MARGIN, upper + TAP_HEIGHT + HOLE_MARGIN)
    return Island(row, hole, rail)


def isolated_strip(drawing, wiring, x, y, width, length, fingers, gate, source, drain, lvt=True, dummies=False):
    """The fingers of strip, sources at both ends, with the body on the source."""
    if fingers % 2:
        raise ValueError("isolated_strip: an even number of fingers, so that both ends are sources")
    gates = [gate] * fingers
    regions = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    if dummies:
        gates = [source] + gates + [source]
        regions = [source] + regions + [source]
    return isolated_mos(drawing, wiring, x, y, width, length, gates, regions, source, lvt)


def deep_nwell(drawing, wiring, holes):
    """One deep n-well under a group of holes, covered by n-well everywhere
    but the holes, with an n-tap ring round each hole.

    The rings stop at local interconnect so that metal1 can cross them. The
    ring sides on the left and right edges of the group carry metal1, and
    the ends of each are returned as terminals for the well's supply."""
    for index, first in enumerate(holes):
        for second in holes[index + 1:]:
            gap = max(second[0] - first[2], first[0] - second[2], second[1] - first[3], first[1] - second[3])
            if gap < HOLE_GAP - 1e-6:
                raise ValueError(f"deep_nwell: holes {first} and {second} are {gap:.2f} um apart")
    left = min(hole[0] for hole in holes)
    bottom = min(hole[1] for hole in holes)
    right = max(hole[2] for hole in holes)
    top = max(hole[3] for hole in holes)
    drawing.rect("dnwell", left - DNWELL_PAST_HOLE, bottom - DNWELL_PAST_HOLE,
                 right + DNWELL_PAST_HOLE, top + DNWELL_PAST_HOLE)

    # n-well over all but the holes
    reach = DNWELL_PAST_HOLE + NWELL_PAST_DNWELL
    dbu = drawing.layout.dbu
    well = db.Region(db.DBox(left - reach, bottom - reach, right + reach, top + reach).to_itype(dbu))
    for x1, y1, x2, y2 in holes:
        well -= db.Region(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)).to_itype(dbu))
    drawing.region("nwell", well)

    # n-tap rings and the supply ties
    inner, outer = RING_INSET, RING_INSET + RING_WIDTH
    terminals = []
    for x1, y1, x2, y2 in holes:
        tap(drawing, x1 - outer, x2 + outer, y1 - outer, "n", height=RING_WIDTH, metal=False)
        tap(drawing, x1 - outer, x2 + outer, y2 + inner, "n", height=RING_WIDTH, metal=False)
        for side, edge in ((x1 - outer, abs(x1 - left) < 1e-6), (x2 + inner, abs(x2 - right) < 1e-6)):
            tap(drawing, side, side + RING_WIDTH, y1 - inner, "n", height=y2 - y1 + 2 * inner, metal=False)
            if edge:
                centre = side + RING_WIDTH / 2
                drawing.cuts("mcon", side + 0.12, y1 - outer + 0.12, side + RING_WIDTH - 0.12, y2 + outer - 0.12)
                wiring.wire("met1", "vdd", centre - 0.16, y1 - outer, centre + 0.16, y2 + outer)
                terminals.append(Terminal("vdd", centre, y1 - outer, "down"))
                terminals.append(Terminal("vdd", centre, y2 + outer, "up"))
    return (left - reach, bottom - reach, right + reach, top + reach), terminals


# ---------------------------------------------------------------------------
# Poly resistor
# ---------------------------------------------------------------------------

HEAD = 2.08              # contacted poly beyond the resistor body
RPM_SIDE = 0.29
RPM_END = 0.2


@dataclasses.dataclass
class Resistor:
    left: tuple          # centre of each head
    right: tuple


def res_high_po(drawing, x, y, length, width=1.0):
    """The poly strip of one res_high_po, body from x + HEAD, bottom edge at y.

    The markers (rpm, psdm, npc) are left to resistor_markers, so that a
    group of strips shares one of each."""
    body_left = x + HEAD
    body_right = body_left + length
    top = y + width
    drawing.rect("poly", x, y, body_right + HEAD, top)
    drawing.rect("polyres", body_left, y, body_right, top)
    slots = max(int((width - 0.33) / 0.36 + 0.5), 1)
    first = y + width / 2 - (slots - 1) * 0.18
    heads = []
    for start in (x, body_right):
        slot_left = x + 0.08 if start == x else body_right
        for slot in range(slots):
            centre = first + slot * 0.36
            drawing.rect("licon", slot_left, centre - 0.095, slot_left + 2.0, centre + 0.095)
        li_left = start if start == x else start - 0.08
        li_right = start + HEAD + 0.08 if start == x else start + HEAD
        drawing.rect("li", li_left, y, li_right, top)
        heads.append((start + HEAD / 2, y + width / 2))
    return Resistor(heads[0], heads[1])


def resistor_markers(drawing, x1, y1, x2, y2):
    """Markers around a group of res_high_po strips whose poly spans the box."""
    drawing.rect("rpm", x1 - RPM_END, y1 - RPM_SIDE, x2 + RPM_END, y2 + RPM_SIDE)
    drawing.rect("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    drawing.rect("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)


def head_pad(drawing, x, y):
    """Metal1 on a resistor head."""
    drawing.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    drawing.rect("met1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)


# ---------------------------------------------------------------------------
# MIM capacitor
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Capacitor:
    top_plate: tuple     # met3 landing of the top plate lead, as (x, y)
    bottom_plate: list   # via2 points on the met3 bottom plate


def mim(drawing, x, y, width, length, reach):
    """cap_mim_m3_1 with capm from (x, y). The met4 top plate runs left by
    reach to a met3 landing, and the bottom plate is reached from met2 on the
    right."""
    drawing.rect("capm", x, y, x + width, y + length)
    drawing.rect("met3", x - 0.2, y - 0.2, x + width + 1.66, y + length + 0.2)
    drawing.rect("met4", x + 0.195, y + 0.195, x + width - 0.195, y + length - 0.195)
    drawing.cuts("via3", x + 0.3, y + 0.3, x + width - 0.3, y + length - 0.3)

    # top plate lead and landing
    middle = y + length / 2
    landing = x - reach
    drawing.rect("met4", landing - 0.3, middle - 0.3, x + 0.195 + 0.4, middle + 0.3)
    drawing.rect("via3", landing - 0.1, middle - 0.1, landing + 0.1, middle + 0.1)
    drawing.rect("met3", landing - 0.3, middle - 0.3, landing + 0.3, middle + 0.3)

    # bottom plate contacts
    column = x + width + 0.9
    points = []
    count = int((length - 0.4) / 0.8 + 1e-6)
    for index in range(count):
        py = y + 0.4 + index * 0.8 + 0.1
        drawing.rect("via2", column - 0.1, py - 0.1, column + 0.1, py + 0.1)
        drawing.rect("met2", column - 0.2, py - 0.2, column + 0.2, py + 0.2)
        points.append((column, py))
    return Capacitor((landing, middle), points)


# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------

BUS_PITCH = 0.8
SPACING = {"met1": 0.14, "met2": 0.14, "met3": 0.3}


class Wiring:
    """Metal1 risers, metal2 buses in channels and metal3 trunks, with a
    spacing check between nets before anything is written."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.buses = {}       # (net, y): [left, right]
        self.trunks = {}      # net: [x, bottom, top]
        self.shapes = []      # (layer, net, box) of every wire

    def wire(self, layer, net, x1, y1, x2, y2):
        box = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.shapes.append((layer, net, box))
        self.drawing.rect(layer, *box)

    def riser(self, terminal, y):
        """Metal1 from a terminal to height y, with a via onto the bus there."""
        half = WIRE["met1"] / 2
        reach = 0.16 if y > terminal.y else -0.16
        self.wire("met1", terminal.net, terminal.x - half, terminal.y, terminal.x + half, y + reach)
        self.drawing.rect("via1", terminal.x - 0.075, y - 0.075, terminal.x + 0.075, y + 0.075)
        self.touch(terminal.net, y, terminal.x)

    def touch(self, net, y, x):
        span = self.buses.setdefault((net, y), [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)

    def trunk(self, net, x):
        self.trunks[net] = [x, None, None]

    def join(self, net, y):
        """Connect the bus of net at height y to its trunk."""
        x = self.trunks[net][0]
        self.touch(net, y, x)
        self.drawing.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.reach(net, y)

    def reach(self, net, y):
        trunk = self.trunks[net]
        trunk[1] = y if trunk[1] is None else min(trunk[1], y)
        trunk[2] = y if trunk[2] is None else max(trunk[2], y)

    def rail(self, net, x1, x2, y):
        """Extend a metal1 rail at height y to the trunk of its net and drop onto it."""
        x = self.trunks[net][0]
        half = TAP_HEIGHT / 2
        self.wire("met1", net, min(x1, x - 0.2), y - half, max(x2, x + 0.2), y + half)
        via(self.drawing, x, y, "met1", "met3")
        self.shapes.append(("met2", net, (x - 0.2, y - 0.2, x + 0.2, y + 0.2)))
        self.reach(net, y)

    def finish(self):
        half = WIRE["met2"] / 2
        for (net, y), (left, right) in self.buses.items():
            self.wire("met2", net, left - 0.25, y - half, right + 0.25, y + half)
        half = WIRE["met3"] / 2
        for net, (x, bottom, top) in self.trunks.items():
            if bottom is None:
                raise ValueError(f"trunk {net} joins nothing")
            self.wire("met3", net, x - half, bottom - 0.3, x + half, top + 0.3)
        self.check()

    def check(self):
        by_layer = {}
        for layer, net, box in self.shapes:
            by_layer.setdefault(layer, []).append((net, box))
        for layer, items in by_layer.items():
            space = SPACING[layer]
            for index, (net, box) in enumerate(items):
                for other, second in items[index + 1:]:
                    if net == other:
                        continue
                    gap_x = max(second[0] - box[2], box[0] - second[2])
                    gap_y = max(second[1] - box[3], box[1] - second[3])
                    if gap_x < space - 1e-6 and gap_y < space - 1e-6:
                        raise ValueError(f"{layer}: {net} at {box} is too close to {other} at {second}")


class Channel:
    """Metal2 buses beside a row, one height for each net, from bottom up."""

    def __init__(self, wiring, bottom, nets):
        self.wiring = wiring
        self.y = {net: bottom + 0.3 + index * BUS_PITCH for index, net in enumerate(nets)}
        self.top = bottom + 0.6 + (len(nets) - 1) * BUS_PITCH

    def connect(self, terminals):
        for terminal in terminals:
            self.wiring.riser(terminal, self.y[terminal.net])

    def join(self, *nets):
        """Connect buses to their trunks, every bus if no net is named."""
        for net in nets or list(self.y):
            self.wiring.join(net, self.y[net])


def free_x(low, high, taken, clearance=0.7):
    """The first x from low to high at least clearance from every x taken."""
    x = low
    while x <= high:
        if all(abs(x - other) >= clearance for other in taken):
            return x
        x += 0.1
    raise ValueError(f"no free place between {low} and {high}")


# ---------------------------------------------------------------------------
# Unit arrays
# ---------------------------------------------------------------------------

RAIL_GAP = 0.8           # tap to diffusion, room for a dummy's gate contact
CHANNEL_GAP = 0.25


def paired_row(drawing, x, y, pattern, drains, gate, rail, width, length, kind, lvt):
    """Unit fingers in pairs around their drains, with a dummy at each end.

    Each letter of pattern is a pair whose drain net drains gives, and a '-'
    is a lone dummy finger that keeps a short row as long as the others.
    Sources and dummies go down to the rail net, drains and gates go up."""
    gates, regions = [rail], [rail, rail]
    for letter in pattern:
        if letter == "-":
            gates.append(rail)
            regions.append(rail)
        else:
            gates += [gate, gate]
            regions += [drains[letter], rail]
    gates.append(rail)
    regions.append(rail)
    sides = ["down" if net == rail else "up" for net in gates + regions]
    return mos(drawing, x, y, width, length, gates, regions, sides, kind, lvt)


def unit_array(drawing, wiring, x, bottom, rows, drains, gate, rail, width, length, kind, lvt):
    """Paired rows stacked from bottom, each with its tap rail below and its
    channel above. rows holds (pattern, channel nets) for each row."""
    channels, rails = [], []
    y = bottom
    for pattern, nets in rows:
        row = paired_row(drawing, x, y + TAP_HEIGHT + RAIL_GAP, pattern, drains, gate, rail,
                         width, length, kind, lvt)
        rail_y = tap(drawing, row.left, row.right, y, "n" if kind == "p" else "p")
        for terminal in row.terminals:
            if terminal.side == "down":
                wiring.wire("met1", rail, terminal.x - 0.16, rail_y, terminal.x + 0.16, terminal.y)
        channel = Channel(wiring, row.top + gate_pad(kind) + CHANNEL_GAP, nets)
        channel.connect([t for t in row.terminals if t.side == "up"])
        channels.append(channel)
        rails.append((row.left, row.right, rail_y))
        y = channel.top + 0.3
    return channels, rails


def pair_row(drawing, x, y, pairs, source, width, length, kind, lvt, drain_side="up"):
    """Unit fingers in pairs around their drains, each pair with a gate net
    of its own, and a dummy at each end tied to the source.

    pairs holds (gate, drain) for each pair. Sources and dummies go down,
    gates go up, and drains go to drain_side."""
    gates, regions = [source], [source, source]
    gate_sides, region_sides = ["down"], ["down", "down"]
    for gate, drain in pairs:
        gates += [gate, gate]
        regions += [drain, source]
        gate_sides += ["up", "up"]
        region_sides += [drain_side, "down"]
    gates.append(source)
    regions.append(source)
    gate_sides.append("down")
    region_sides.append("down")
    return mos(drawing, x, y, width, length, gates, regions, gate_sides + region_sides, kind, lvt)


def strip(drawing, x, y, width, length, fingers, gate, source, drain, kind, lvt,
          dummies=False, sides=("up", "down", "up")):
    """Fingers between alternating source and drain regions, sources at both
    ends, with a dummy tied to the source beyond each end if asked.

    sides gives where the wires of the gates, sources and drains leave."""
    if fingers % 2:
        raise ValueError("strip: an even number of fingers, so that both ends are sources")
    gate_side, source_side, drain_side = sides
    gates = [gate] * fingers
    regions = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    gate_sides = [gate_side] * fingers
    if dummies:
        gates = [source] + gates + [source]
        regions = [source] + regions + [source]
        gate_sides = [source_side] + gate_sides + [source_side]
    region_sides = [source_side if net == source else drain_side for net in regions]
    return mos(drawing, x, y, width, length, gates, regions, gate_sides + region_sides, kind, lvt)


def finger_row(drawing, x, y, left, pairs, right, drains, gate, rail, width, length, kind, lvt):
    """Unit fingers in pairs around their drains, with a lone finger allowed
    at either end for a device of odd finger count, and a dummy at each end.

    left and right name the device of a lone end finger, or are empty. Such a
    finger has its drain outermost, so the dummy beyond it has its gate and
    both sides on that drain, which LVS drops as shorted. Sources and the
    other dummy gates go down to the rail net, drains and gates go up."""
    gates, regions, gate_sides, region_sides = [], [], [], []
    if left:
        gates += [drains[left], gate]
        regions += [drains[left], drains[left], rail]
        gate_sides += ["up", "up"]
        region_sides += ["up", "up", "down"]
    else:
        gates.append(rail)
        regions += [rail, rail]
        gate_sides.append("down")
        region_sides += ["down", "down"]
    for letter in pairs:
        gates += [gate, gate]
        regions += [drains[letter], rail]
        gate_sides += ["up", "up"]
        region_sides += ["up", "down"]
    if right:
        gates += [gate, drains[right]]
        regions[-1:] = [rail, drains[right], drains[right]]
        gate_sides += ["up", "up"]
        region_sides[-1:] = ["down", "up", "up"]
    else:
        gates.append(rail)
        regions.append(rail)
        gate_sides.append("down")
        region_sides.append("down")
    return mos(drawing, x, y, width, length, gates, regions, gate_sides + region_sides, kind, lvt)
