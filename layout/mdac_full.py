#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mdac_full.py  stage-1 MDAC layout in gdstk
# ----------------------------------------------------------------------------
# Wide devices are split into equal fingers that netgen merges in parallel:
#
#   device            schematic            drawn
#   ota XM1, XM2      1.75/0.5  m=16       16 fingers of 1.75, interdigitated, dummies at the ends
#   ota XM0           6.5/1     m=16       16 fingers of 6.5, centred between XM9 and XM11
#   ota XM9, XM11     6.5/1     m=4        4 fingers of 6.5 each, common centroid with XM0
#   ota XM10, XM12    2/0.5     m=4        4 fingers of 2 each, interdigitated
#   ota XM3, XM4      16/1      m=16       16 fingers of 16, interdigitated
#   ota XM5, XM6      4/0.25    m=8        8 fingers of 4
#   ota XM7, XM8      2/0.25    m=8        8 fingers of 2
#   ota XB1, XB6      16/1      m=2        4 fingers of 8
#   ota XB11, XB16    16/1                 2 fingers of 8
#   ota XB pairs      m=2                  2 fingers of the schematic width, about one output strip
#   ota XB mirrors    m=2                  2 fingers of the schematic width, about one output strip
#   ota XR3, XR4      m=2                  2 fingers of the schematic width
#   input switches    24/0.35, 56/0.35     4 fingers of 6 (n), 8 fingers of 7 (p)
#   summing switches  12/0.35, 24/0.35     2 and 4 fingers of 6
#   small switches    6/0.35, 12/0.35      1 and 2 fingers of 6
#   all others        as drawn, one finger

import pathlib
import sys
from dataclasses import dataclass

import gdstk

# ------------------------------------------------------------------ layers

LAYER = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20),
    "licon": (66, 44), "li":    (67, 20), "mcon":  (67, 44), "met1":  (68, 20),
    "via1":  (68, 44), "met2":  (69, 20), "via2":  (69, 44), "met3":  (70, 20),
    "via3":  (70, 44), "met4":  (71, 20), "capm":  (89, 44), "nsdm":  (93, 44),
    "psdm":  (94, 20), "npc":   (95, 20), "lvtn":  (125, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# ------------------------------------------------------------------ pitches (um)

GRID    = 0.005
SD      = 0.5     # source/drain strip between gates
GAP     = 0.6     # between diffusions of one row
TRACK   = 0.6     # metal2 track pitch
SPINE   = 0.8     # metal3 spine pitch
MARGIN  = 0.8     # row band edge to its contents
UNIT    = 6.92    # MDAC capacitor unit
SPACE   = 3.2     # between MIM units; room for a tab and two lines
VIA_MIM = 0.8     # via3 pitch on a top plate


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Sheet:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, kind = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, metal, text, x, y):
        number, kind = TEXT[metal]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))


def via(sheet, level, x, y):
    if level == 1:
        sheet.square("via1", x, y, 0.075)
        sheet.square("met1", x, y, 0.16)
        sheet.square("met2", x, y, 0.16)
    elif level == 2:
        sheet.square("via2", x, y, 0.1)
        sheet.square("met2", x, y, 0.185)
        sheet.square("met3", x, y, 0.185)
    else:
        sheet.square("via3", x, y, 0.1)
        sheet.square("met3", x, y, 0.19)
        sheet.square("met4", x, y, 0.19)


# ------------------------------------------------------------------ spines
# Every metal2 track runs sideways to a metal3 spine of its net. Spines carry
# the port labels, and mdac_full joins its blocks spine to spine.

class Spines:
    """Vertical metal3 lines in a fixed order; None leaves a slot empty."""

    def __init__(self, sheet, order, ports, full=(), x0=0.6):
        self.sheet = sheet
        self.ports = list(ports)
        self.full = set(full)
        self.x = {net: x0 + n * SPINE for n, net in enumerate(order) if net}
        self.reach = {net: [] for net in self.x}
        self.span = {}
        self.lines = []         # metal4 lines that end on a spine: (y, left, right)

    @property
    def right(self):
        return max(self.x.values()) + 0.2

    def join(self, net, y, metal):
        x = self.x[net]
        if metal == "met1":
            via(self.sheet, 1, x, y)
        if metal in ("met1", "met2"):
            via(self.sheet, 2, x, y)
        if metal == "met4":
            via(self.sheet, 3, x, y)
        self.reach[net].append(y)

    def draw(self, bottom, top):
        for net, x in self.x.items():
            ends = self.reach[net] + ([bottom, top] if net in self.full else [])
            if not ends and net in self.ports:
                ends = [bottom + 1.0, bottom + 3.0]
            if not ends:
                continue
            low, high = min(ends) - 0.3, max(ends) + 0.3
            self.sheet.box("met3", x - 0.2, low, x + 0.2, high)
            self.span[net] = (low, high)
            if net in self.ports:
                self.sheet.label("met3", net, x, (low + high) / 2)


# ------------------------------------------------------------------ transistors

@dataclass
class Segment:
    nets: list          # source/drain strips, left to right; None is left uncontacted
    gates: list
    width: float
    length: float

    def __post_init__(self):
        assert len(self.nets) == len(self.gates) + 1, f"{self.nets} needs one gate fewer than strips"

    @property
    def span(self):
        return len(self.gates) * (self.length + SD) + SD


def fingers(drain, gate, source, count, width, length):
    nets = [source if n % 2 == 0 else drain for n in range(count + 1)]
    return Segment(nets, [gate] * count, width, length)


def chain(*parts):
    nets, gates = list(parts[0].nets), list(parts[0].gates)
    for part in parts[1:]:
        assert nets[-1] == part.nets[0], "chained parts must share their end strip"
        nets += part.nets[1:]
        gates += part.gates
    return Segment(nets, gates, parts[0].width, parts[0].length)


def dummies(segment, left=True, right=True):
    """A dummy finger at each end, all terminals on the end strip's net."""
    nets, gates = list(segment.nets), list(segment.gates)
    if left:
        nets, gates = [nets[0], *nets], [nets[0], *gates]
    if right:
        nets, gates = [*nets, nets[-1]], [*gates, nets[-1]]
    return Segment(nets, gates, segment.width, segment.length)


def contact_strip(sheet, x, base, width, track):
    count = max(1, int((width - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    span = (count - 1) * 0.34 + 0.17
    start = snap(base + (width - span) / 2)
    for n in range(count):
        sheet.square("licon", x, start + 0.085 + n * 0.34, 0.085)
    sheet.box("li", x - 0.085, start - 0.08, x + 0.085, start + span + 0.08)
    reach = span + 0.16
    cuts = max(1, int((reach - 0.17) / 0.36 + 1e-6) + 1)
    first = snap(start - 0.08 + (reach - (cuts - 1) * 0.36 - 0.17) / 2)
    for n in range(cuts):
        sheet.square("mcon", x, first + 0.085 + n * 0.36, 0.085)
    sheet.box("met1", x - 0.16, first - 0.06, x + 0.16, track + 0.16)
    via(sheet, 1, x, track)


def gate_contact(sheet, x, base, width, length, track):
    pad = max(length, 0.33)
    sheet.box("poly", x - length / 2, base - 0.685, x + length / 2, base + width + 0.15)
    sheet.box("poly", x - pad / 2, base - 0.685, x + pad / 2, base - 0.415)
    sheet.square("licon", x, base - 0.55, 0.085)
    sheet.box("li", x - 0.085, base - 0.735, x + 0.085, base - 0.365)
    sheet.square("mcon", x, base - 0.55, 0.085)
    sheet.box("met1", x - 0.16, track - 0.16, x + 0.16, base - 0.405)
    via(sheet, 1, x, track)


def tap_strip(sheet, spines, net, implant, x0, x1, y):
    sheet.box("tap", x0, y - 0.25, x1, y + 0.25)
    sheet.box(implant, x0 - 0.125, y - 0.375, x1 + 0.125, y + 0.375)
    count = int((x1 - x0 - 0.4 - 0.17) / 0.34 + 1e-6) + 1
    for n in range(count):
        sheet.square("licon", x0 + 0.285 + n * 0.34, y, 0.085)
    end = x0 + 0.2 + (count - 1) * 0.34 + 0.17
    sheet.box("li", x0 + 0.12, y - 0.165, end + 0.08, y + 0.165)
    cuts = int((end - x0 - 0.2 - 0.17) / 0.36 + 1e-6) + 1
    for n in range(cuts):
        sheet.square("mcon", x0 + 0.285 + n * 0.36, y, 0.085)
    sheet.box("met1", spines.x[net] - 0.2, y - 0.2, x1, y + 0.2)
    spines.join(net, y, "met1")


@dataclass
class Row:
    kind: str           # "n" or "p"
    lvt: bool
    segments: list
    order: tuple = ()   # source/drain tracks from the diffusion outwards, where it matters
    shield: str = ""    # a quiet net given a bare track across the row, placed by order

    @property
    def span(self):
        return sum(part.span for part in self.segments) + GAP * (len(self.segments) - 1)

    def sd_nets(self):
        found = list(dict.fromkeys(net for part in self.segments for net in part.nets if net))
        found += [self.shield] if self.shield and self.shield not in found else []
        return [net for net in self.order if net in found] + [net for net in found if net not in self.order]

    def gate_nets(self):
        return list(dict.fromkeys(net for part in self.segments for net in part.gates))


def draw_row(sheet, spines, row, x0, y0, well):
    """Draw one row from (x0, y0), its band bottom; return the band top."""
    sources, gates = row.sd_nets(), row.gate_nets()
    height = max(part.width for part in row.segments)
    tap_y = y0 + MARGIN + 0.25
    base = tap_y + 0.85 + (len(gates) - 1) * TRACK + 1.3
    gate_track = {net: base - 1.3 - n * TRACK for n, net in enumerate(gates)}
    sd_track = {net: base + height + 0.9 + n * TRACK for n, net in enumerate(sources)}
    top = base + height + 0.9 + (len(sources) - 1) * TRACK + 0.16 + MARGIN

    # A tall row gets a second tap above its tracks, so no diffusion lies 15 um from a tap.
    upper_tap = height > 8
    if upper_tap:
        upper_tap_y = top - MARGIN + 0.85
        top = upper_tap_y + 0.25 + MARGIN

    # fingers
    reach = {}
    x = x0
    for part in row.segments:
        sheet.box("diff", x, base, x + part.span, base + part.width)
        pitch = part.length + SD
        for n, net in enumerate(part.nets):
            if net:
                strip_x = x + n * pitch + SD / 2
                contact_strip(sheet, strip_x, base, part.width, sd_track[net])
                reach.setdefault(("sd", net), []).append(strip_x)
        for n, net in enumerate(part.gates):
            gate_x = x + SD + n * pitch + part.length / 2
            gate_contact(sheet, gate_x, base, part.width, part.length, gate_track[net])
            reach.setdefault(("gate", net), []).append(gate_x)
        x += part.span + GAP
    x1 = x - GAP
    if row.shield:
        reach.setdefault(("sd", row.shield), []).append(x1)

    # tracks
    for (side, net), places in reach.items():
        y = (sd_track if side == "sd" else gate_track)[net]
        left = spines.x[net] - 0.2 if net in spines.x else min(places) - 0.16
        sheet.box("met2", left, y - 0.16, max(places) + 0.16, y + 0.16)
        if net in spines.x:
            spines.join(net, y, "met2")

    # implants, well and tap
    sheet.box("nsdm" if row.kind == "n" else "psdm", x0 - 0.125, base - 0.125, x1 + 0.125, base + height + 0.125)
    if row.lvt:
        sheet.box("lvtn", x0 - 0.2, base - 0.2, x1 + 0.2, base + height + 0.2)
    sheet.box("npc", x0, base - 0.735, x1, base - 0.365)
    supply, implant = ("VSS", "psdm") if row.kind == "n" else ("VDD", "nsdm")
    for y in [tap_y] + ([upper_tap_y] if upper_tap else []):
        tap_strip(sheet, spines, supply, implant, x0, x1, y)
    if row.kind == "p":
        sheet.box("nwell", well[0], y0, well[1], top)
    return top


def spine_order(rows, order, extra=()):
    """The given slots, then every other net that leaves one track."""
    count = {}
    for row in rows:
        for net in row.sd_nets() + row.gate_nets():
            count[net] = count.get(net, 0) + 1
    inner = [net for net, seen in count.items() if seen > 1 and net not in order]
    return list(order) + inner + [net for net in extra if net not in order and net not in inner]


def draw_rows(sheet, spines, rows, x0, y0):
    width = max(row.span for row in rows)
    well = (x0 - 0.8, x0 + width + 0.8)
    y = y0
    for row in rows:
        y = draw_row(sheet, spines, row, x0, y, well)
    return y, x0 + width


# ------------------------------------------------------------------ MIM capacitors

def mim(sheet, x, y, side):
    """One square MIM unit with its capm corner at (x, y)."""
    sheet.box("capm", x, y, x + side, y + side)
    sheet.box("met3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    sheet.box("met4", x, y, x + side, y + side)
    count = int((side - 0.6 - 0.2) / VIA_MIM + 1e-6) + 1
    first = snap((side - (count - 1) * VIA_MIM) / 2)
    for i in range(count):
        for j in range(count):
            sheet.square("via3", x + first + i * VIA_MIM, y + first + j * VIA_MIM, 0.1)


def tie_plates(sheet, x, y, side):
    """Join a dummy's top plate to its own bottom plate just outside the capm, at plate edge (x, y)."""
    dx, dy = {"left": (-1, 0), "right": (1, 0), "bottom": (0, -1), "top": (0, 1)}[side]
    cx, cy = x + 0.5 * dx, y + 0.5 * dy
    sheet.square("via3", cx, cy, 0.1)
    for layer, inner, outer in (("met3", 0.2, 0.3), ("met4", 0.3, 0.19)):
        ends = (x - inner * dx, y - inner * dy), (cx + outer * dx, cy + outer * dy)
        if dx:
            sheet.box(layer, ends[0][0], y - 0.3, ends[1][0], y + 0.3)
        else:
            sheet.box(layer, x - 0.3, ends[0][1], x + 0.3, ends[1][1])


def top_plate_line(sheet, spines, net, x, cap_top, line):
    """A metal4 strap up from a top plate at x, then left to the spine."""
    sheet.box("met4", x - 0.5, cap_top - 0.5, x + 0.5, line + 0.4)
    sheet.box("met4", spines.x[net] - 0.2, line - 0.4, x + 0.5, line + 0.4)
    spines.join(net, line, "met4")
    spines.lines.append((line, spines.x[net] - 0.2, x + 0.5))


def plate_tab(sheet, plate_edge, line_x, y):
    """A metal3 tab from a bottom plate edge to a via2 at (line_x, y)."""
    sheet.box("met3", plate_edge, y - 0.3, line_x + (0.185 if line_x > plate_edge else -0.185), y + 0.3)
    via(sheet, 2, line_x, y)


# ------------------------------------------------------------------ cmfb_full

CMFB_PORTS = ["VDD", "VSS", "OUTP", "OUTN", "CMC", "VCM", "VCMB", "S", "SB", "A", "AB"]
SHARED = ["VSS", "VDD", "OUTP", "OUTN", "CMC"]

# Slots shared with the OTA above hold the same nets; the outputs and CMC sit
# beside quiet nets.
CMFB_ORDER = ["CMC", "VSS", "S", "A", "AB", "VDD", "OUTP", "VCM", "OUTN", "VCMB", "SB"]


def cmfb_full():
    sheet = Sheet("cmfb_full")
    rows = [
        Row("n", False, [fingers("CMC", "S", "VCMB", 1, 1.0, 0.15)]),
        Row("p", False, [fingers("CMC", "SB", "VCMB", 1, 2.0, 0.15)]),
    ]
    spines = Spines(sheet, CMFB_ORDER, CMFB_PORTS, SHARED)
    x0 = spines.right + 2.5
    top, right = draw_rows(sheet, spines, rows, x0, 0)

    # sense capacitors, bottom plates on CMC
    side = 4.85
    y = top + 2.0
    for n, net in enumerate(["OUTP", "OUTN"]):
        x = x0 + 1.5 + n * (side + SPACE)
        mim(sheet, x, y, side)
        plate_tab(sheet, x - 0.14, x - 0.9, y + 1.0)
        sheet.box("met2", spines.x["CMC"] - 0.2, y + 0.84, x - 0.9 + 0.185, y + 1.16)
        top_plate_line(sheet, spines, net, x + side / 2, y + side, y + side + 1.5 + n * 1.2)
    spines.join("CMC", y + 1.0, "met2")
    top = y + side + 4.0
    spines.draw(0, top)
    return sheet.cell, spines


# ------------------------------------------------------------------ ota_full

OTA_PORTS = ["VDD", "VSS", "OUTP", "OUTN", "CMC", "INP", "INN", "VBN", "VBNC", "VBP", "VBPC"]
OTA_SLOTS = ["CMC", "VSS", "INN", "VBN", "INP", "VDD", "OUTP", "VBNC", "OUTN", "VBP", "VBPC"]

# Inner spines alternate between the lower band (sinks, NMOS cascodes and
# their boosters) and the upper band (fold, shift and PMOS booster nets), so
# no booster output, shifted node or fold node runs beside another that
# shares its height. The empty slot parts the quiet bias spines from them.
OTA_INNER = ["TAIL", "REFP", "MIDP", "REFN", "MIDN", "TAILP1", "TAILP2", None,
             "FOLDP", "SINKP", "SHIFTP", "DIODN1", "PGATEP", "NGATEP", "DIODP1", "TAILN1", "SHIFTR",
             "TAILN2", "DIODP2", "NGATEN", "PGATEN", "DIODN2", "SHIFTN", "SINKN", "FOLDN"]


def ota_rows():
    pair_a = fingers("FOLDN", "INP", "TAIL", 2, 1.75, 0.5)      # XM1
    pair_b = fingers("FOLDP", "INN", "TAIL", 2, 1.75, 0.5)      # XM2
    pair = dummies(chain(*[pair_a, pair_b, pair_b, pair_a] * 4))

    def sink(drain):
        return fingers(drain, "VBN", "VSS", 2, 6.5, 1.0)
    sinks = dummies(chain(sink("SINKP"), sink("SINKN"), *[sink("TAIL")] * 8, sink("SINKN"), sink("SINKP")))

    def cmc(drain):
        return fingers(drain, "CMC", "VSS", 2, 2.0, 0.5)
    cmc_sinks = dummies(chain(cmc("SINKP"), cmc("SINKN"), cmc("SINKN"), cmc("SINKP")))

    cascodes = [dummies(fingers("OUTP", "NGATEP", "SINKP", 8, 2.0, 0.25)),
                dummies(fingers("OUTN", "NGATEN", "SINKN", 8, 2.0, 0.25))]

    def bias_n(first, second):
        return Segment([first, "VSS", second], ["VBN"] * 2, 3.25, 1.0)
    def mirror(diode, output, width):
        return Segment([diode, "VSS", output, "VSS", diode], [diode] * 4, width, 0.5)
    boost_nn = [mirror("DIODN1", "NGATEP", 0.5), mirror("DIODN2", "NGATEN", 0.5)]
    boost_np = [mirror("DIODP1", "PGATEP", 2.0),
                bias_n("SHIFTP", "MIDP"), bias_n("REFN", "SHIFTR"), bias_n("MIDP", "SHIFTN"),
                mirror("DIODP2", "PGATEN", 2.0)]

    shifters = [Segment(["MIDN", "REFN"], ["VBNC"], 2.0, 0.5),
                Segment(["SHIFTP", "VDD", "SHIFTN"], ["FOLDP", "FOLDN"], 2.0, 0.5),
                Segment(["VDD", "SHIFTR"], ["REFP"], 2.0, 0.5)]

    top_a = fingers("FOLDP", "VBP", "VDD", 2, 16.0, 1.0)       # XM3
    top_b = fingers("FOLDN", "VBP", "VDD", 2, 16.0, 1.0)       # XM4
    sources = dummies(chain(*[top_a, top_b, top_b, top_a] * 4))

    cascodes_p = [dummies(fingers("OUTP", "PGATEP", "FOLDP", 8, 4.0, 0.25)),
                  dummies(fingers("OUTN", "PGATEN", "FOLDN", 8, 4.0, 0.25))]

    bias_p = [dummies(Segment(["VDD", "TAILP1", "VDD", "TAILP1", "VDD", "TAILN1", "VDD"], ["VBP"] * 6, 8.0, 1.0), right=False),
              Segment(["REFP", "VDD", "MIDN", "VDD"], ["VBP"] * 3, 8.0, 1.0),
              dummies(Segment(["VDD", "TAILN2", "VDD", "TAILP2", "VDD", "TAILP2", "VDD"], ["VBP"] * 6, 8.0, 1.0), left=False)]

    def pair_of(diode, tail, output, reference, sense, width):
        return Segment([diode, tail, output, tail, diode], [reference, sense, sense, reference], width, 0.5)
    boost_p = [pair_of("DIODP1", "TAILP1", "PGATEP", "SHIFTR", "SHIFTP", 4.0),
               pair_of("DIODP2", "TAILP2", "PGATEN", "SHIFTR", "SHIFTN", 4.0)]
    boost_pn = [pair_of("DIODN1", "TAILN1", "NGATEP", "REFN", "SINKP", 8.0),
                Segment(["REFP", "MIDP"], ["VBPC"], 4.0, 0.5),
                pair_of("DIODN2", "TAILN2", "NGATEN", "REFN", "SINKN", 8.0)]

    # Each booster's NMOS half sits in the n row next to its PMOS half, with
    # its cascodes one row further on, so the booster outputs, the mirror
    # diodes and the shifted fold nodes run a few rows instead of the height
    # of the cell. The input pair and the shifters share the upper n band with
    # the feedforward capacitors, which keeps the fold nodes short too.
    return [Row("n", False, [cmc_sinks]), Row("n", False, [sinks]),
            Row("n", False, cascodes, ("SINKP", "OUTP", "OUTN", "SINKN")), Row("n", False, boost_nn),
            Row("p", False, boost_pn), Row("p", False, bias_p), Row("p", False, [sources]),
            Row("p", False, cascodes_p), Row("p", True, boost_p),
            Row("n", False, boost_np), Row("n", False, shifters), Row("n", True, [pair])]


def centred(rows):
    """Each row's segments spread about the cell's axis, so the halves mirror."""
    width = max(row.span for row in rows)
    return width, [(width - row.span) / 2 for row in rows]


def draw_centred_rows(sheet, spines, rows, x0, y0):
    width, offsets = centred(rows)
    well = (x0 - 0.8, x0 + width + 0.8)
    y = y0
    for row, offset in zip(rows, offsets):
        y = draw_row(sheet, spines, row, snap(x0 + offset), y, well)
    return y, x0 + width


OTA_ORDER = spine_order(ota_rows(), OTA_SLOTS + OTA_INNER)


def ota_full():
    sheet = Sheet("ota_full")
    rows = ota_rows()
    spines = Spines(sheet, OTA_ORDER, OTA_PORTS, SHARED)
    x0 = spines.right + 2.5
    top, right = draw_centred_rows(sheet, spines, rows, x0, 0)

    # shifter feedforward capacitors, bottom plates on the fold nodes
    side = 7.5
    y = top + 2.0
    middle = (x0 + right) / 2
    for n, (net, fold) in enumerate([("SHIFTP", "FOLDP"), ("SHIFTN", "FOLDN")]):
        x = middle - side - SPACE / 2 if n == 0 else middle + SPACE / 2
        mim(sheet, x, y, side)
        plate_tab(sheet, x - 0.14, x - 0.9, y + 1.0 + n * 1.2)
        sheet.box("met2", spines.x[fold] - 0.2, y + 0.84 + n * 1.2, x - 0.9 + 0.185, y + 1.16 + n * 1.2)
        spines.join(fold, y + 1.0 + n * 1.2, "met2")
        top_plate_line(sheet, spines, net, x + side / 2, y + side, y + side + 1.5 + n * 1.2)
    top = y + side + 4.0
    spines.draw(0, top)
    return sheet.cell, spines


# ------------------------------------------------------------------ mdac_full_network

NETWORK_PORTS = ["VDD", "VSS", "INP", "INN", "XP", "XN", "OUTP", "OUTN", "VREFP", "VREFN", "VCM", "VCMX",
                 "H", "HB", "L", "LB", "S", "SB", "SE", "SEB", "A", "AB"]

# core units: (column, row) -> (top plate, bottom plate); Cs and Cf of both sides share the array's centre
CORE = {
    (1, 2): ("XP", "BSP"), (2, 2): ("XN", "BFN"), (3, 2): ("XN", "BSN"), (4, 2): ("XP", "BFP"),
    (1, 1): ("XP", "BFP"), (2, 1): ("XN", "BSN"), (3, 1): ("XN", "BFN"), (4, 1): ("XP", "BSP"),
}
ARRAY_TRACKS = ["BSP", "BFP", "BSN", "BFN", "VSS"]

# XP and XN each run between quiet nets, nearest the OTA
NETWORK_SLOTS = ["VCMX", "XP", "VSS", "XN", "VCM", "OUTP", "VDD", "OUTN", "VREFP", "INP", "VREFN", "INN",
                 "H", "HB", "L", "LB", "S", "SB", "SE", "SEB", "A", "AB"]


def network_rows():
    def switch(a, b, gate, count, width=6.0):
        return fingers(b, gate, a, count, width, 0.35)

    input_n = [chain(switch("INP", "BSP", "S", 4), switch("INP", "BFP", "S", 4)),
               chain(switch("INN", "BFN", "S", 4), switch("INN", "BSN", "S", 4))]
    input_p = [chain(switch("INP", "BSP", "SB", 8, 7.0), switch("INP", "BFP", "SB", 8, 7.0)),
               chain(switch("INN", "BFN", "SB", 8, 7.0), switch("INN", "BSN", "SB", 8, 7.0))]

    other_n = [Segment(["OUTP", "VCM", "OUTP"], ["AB", "AB"], 6.0, 0.35),
               Segment(["BFP", "OUTP"], ["A"], 6.0, 0.35),
               Segment(["VREFP", "BSP", "VREFN"], ["SELP", "SELN"], 6.0, 0.35),
               Segment(["BSP", "VCM"], ["SELZ"], 6.0, 0.35),
               Segment(["VCM", "BSN"], ["SELZ"], 6.0, 0.35),
               Segment(["VREFP", "BSN", "VREFN"], ["SELN", "SELP"], 6.0, 0.35),
               Segment(["OUTN", "BFN"], ["A"], 6.0, 0.35),
               Segment(["OUTN", "VCM", "OUTN"], ["AB", "AB"], 6.0, 0.35)]
    other_p = [Segment(["OUTP", "VCM", "OUTP", "VCM", "OUTP"], ["A"] * 4, 6.0, 0.35),
               Segment(["BFP", "OUTP", "BFP"], ["AB", "AB"], 6.0, 0.35),
               Segment(["BSP", "VREFP", "BSP", "VREFN", "BSP", "VCM", "BSP"],
                       ["SELPB", "SELPB", "SELNB", "SELNB", "SELZB", "SELZB"], 6.0, 0.35),
               Segment(["BSN", "VCM", "BSN", "VREFP", "BSN", "VREFN", "BSN"],
                       ["SELZB", "SELZB", "SELNB", "SELNB", "SELPB", "SELPB"], 6.0, 0.35),
               Segment(["BFN", "OUTN", "BFN"], ["AB", "AB"], 6.0, 0.35),
               Segment(["OUTN", "VCM", "OUTN", "VCM", "OUTN"], ["A"] * 4, 6.0, 0.35)]

    decode_n = [Segment(["SELPB", None, "VSS", "SELP"], ["A", "H", "SELPB"], 1.0, 0.15),
                Segment(["SELZB", None, None, "VSS"], ["A", "L", "HB"], 1.5, 0.15),
                Segment(["VSS", "SELZ"], ["SELZB"], 1.0, 0.15),
                Segment(["SELNB", None, None, "VSS"], ["A", "LB", "HB"], 1.5, 0.15),
                Segment(["VSS", "SELN"], ["SELNB"], 1.0, 0.15)]
    decode_p = [Segment(["VDD", "SELPB", "VDD"], ["A", "H"], 1.0, 0.15),
                Segment(["VDD", "SELP"], ["SELPB"], 2.0, 0.15),
                Segment(["VDD", "SELZB", "VDD", "SELZB"], ["A", "L", "HB"], 1.0, 0.15),
                Segment(["VDD", "SELZ"], ["SELZB"], 2.0, 0.15),
                Segment(["VDD", "SELNB", "VDD", "SELNB"], ["A", "LB", "HB"], 1.0, 0.15),
                Segment(["VDD", "SELN"], ["SELNB"], 2.0, 0.15)]

    # VCMX is the outer track, so the clock lines next door couple equally into XP and XN
    summing_n = [Segment(["XP", "VCMX", "XP"], ["SE", "SE"], 6.0, 0.35),
                 Segment(["XN", "VCMX", "XN"], ["SE", "SE"], 6.0, 0.35)]
    summing_p = [Segment(["XP", "VCMX", "XP", "VCMX", "XP"], ["SEB"] * 4, 6.0, 0.35),
                 Segment(["XN", "VCMX", "XN", "VCMX", "XN"], ["SEB"] * 4, 6.0, 0.35)]
    sums = ("XP", "XN", "VCMX")

    # A VSS track parts the input tracks from the plate tracks, to cut the
    # input's feedthrough to the plates while the switches are open.
    inputs = ("BSP", "BFP", "BSN", "BFN", "VSS", "INP", "INN")

    return [Row("n", False, decode_n), Row("n", True, other_n), Row("n", True, input_n, inputs, "VSS"),
            Row("p", True, input_p, inputs, "VSS"), Row("p", True, other_p), Row("p", False, decode_p),
            Row("p", True, summing_p, sums), Row("n", True, summing_n, sums)]


def capacitor_array(sheet, spines, x0, y0):
    """Core units in columns 1 to 4 and rows 1 and 2, ringed by dummies on VSS."""
    pitch = UNIT + SPACE

    def corner(column, row):
        return x0 + column * pitch, y0 + row * pitch

    # bottom tracks below the array, metal1
    track = {net: y0 - 2.0 - n * TRACK for n, net in enumerate(ARRAY_TRACKS)}
    lines = {net: [] for net in ARRAY_TRACKS}

    # units
    for column in range(6):
        for row in range(4):
            x, y = corner(column, row)
            mim(sheet, x, y, UNIT)
            if (column, row) in CORE:
                continue
            side = "left" if column == 0 else "right" if column == 5 else "top" if row == 3 else "bottom"
            if (column, row) == (0, 0):
                side = "left"
            edge = {"left": (x - 0.14, y + UNIT / 2), "right": (x + UNIT + 0.14, y + UNIT / 2),
                    "bottom": (x + UNIT / 2, y - 0.14), "top": (x + UNIT / 2, y + UNIT + 0.14)}[side]
            tie_plates(sheet, *edge, side)

    # bottom plates: a tab into the side gap, then metal2 down to the tracks
    for (column, row), (_, bottom) in CORE.items():
        x, y = corner(column, row)
        inward = 0.7 if row == 2 else 1.4
        if column in (1, 2):
            line_x, edge = x - inward, x - 0.14
        else:
            line_x, edge = x + UNIT + inward, x + UNIT + 0.14
        tab_y = y + UNIT / 2
        plate_tab(sheet, edge, line_x, tab_y)
        sheet.box("met2", line_x - 0.185, track[bottom] - 0.16, line_x + 0.185, tab_y)
        via(sheet, 1, line_x, track[bottom])
        lines[bottom].append(line_x)

    # dummy ring to VSS from the bottom-left unit
    x, y = corner(0, 0)
    sheet.box("met3", x + UNIT / 2 - 0.3, y - 0.9, x + UNIT / 2 + 0.3, y)
    via(sheet, 2, x + UNIT / 2, y - 0.8)
    sheet.box("met2", x + UNIT / 2 - 0.185, track["VSS"] - 0.16, x + UNIT / 2 + 0.185, y - 0.8)
    via(sheet, 1, x + UNIT / 2, track["VSS"])
    lines["VSS"].append(x + UNIT / 2)

    for net, y in track.items():
        sheet.box("met1", spines.x[net] - 0.2, y - 0.16, max(lines[net]) + 0.16, y + 0.16)
        spines.join(net, y, "met1")

    # dummy joins: metal4 round the ring, metal3 where a summing-node line crosses
    strap = 1.0
    for column in range(5):
        for row in (0, 3):
            x, y = corner(column, row)
            sheet.box("met4", x + UNIT - 0.1, y + UNIT / 2 - strap, x + pitch + 0.1, y + UNIT / 2 + strap)
    for row in range(3):
        x, y = corner(5, row)
        sheet.box("met4", x + UNIT / 2 - strap, y + UNIT - 0.1, x + UNIT / 2 + strap, y + pitch + 0.1)
    x, y = corner(0, 1)
    sheet.box("met4", x + UNIT / 2 - strap, y + UNIT - 0.1, x + UNIT / 2 + strap, y + pitch + 0.1)
    x, y = corner(0, 0)
    sheet.box("met3", x + UNIT / 2 - strap, y + UNIT, x + UNIT / 2 + strap, y + pitch)

    # top plates: column straps, then one line each to the spines
    for column in range(1, 5):
        x, y = corner(column, 1)
        net = CORE[(column, 1)][0]
        low = y - SPACE / 2 - 0.4 if net == "XN" else y
        high = y + pitch + UNIT + SPACE / 2 + 0.4 if net == "XP" else y + pitch + UNIT
        sheet.box("met4", x + UNIT / 2 - strap, low, x + UNIT / 2 + strap, high)
    for net, row, last in (("XP", 2, 4), ("XN", 0, 3)):
        x, y = corner(last, row)
        line = y + UNIT + SPACE / 2
        sheet.box("met4", spines.x[net] - 0.2, line - 0.4, x + UNIT / 2 + strap, line + 0.4)
        spines.join(net, line, "met4")
        spines.lines.append((line, spines.x[net] - 0.2, x + UNIT / 2 + strap))
    return corner(5, 3)[1] + UNIT


NETWORK_ORDER = spine_order(network_rows(), NETWORK_SLOTS, ARRAY_TRACKS)


def mdac_full_network():
    sheet = Sheet("mdac_full_network")
    rows = network_rows()
    spines = Spines(sheet, NETWORK_ORDER, NETWORK_PORTS)
    x0 = spines.right + 2.5
    top, right = draw_centred_rows(sheet, spines, rows, x0, 0)
    array_width = 6 * UNIT + 5 * SPACE
    array_x = snap((x0 + right) / 2 - array_width / 2)
    top = capacitor_array(sheet, spines, max(array_x, x0 + 1.5), top + 2.0 + len(ARRAY_TRACKS) * TRACK + 1.5) + 2.0
    spines.draw(0, top)
    return sheet.cell, spines


# ------------------------------------------------------------------ mdac_full

MDAC_PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VREFP", "VREFN", "VCM", "VCMX", "H", "HB", "L", "LB",
              "S", "SB", "SE", "SEB", "A", "AB", "VBN", "VBNC", "VBP", "VBPC", "VCMB"]


def mdac_full(ota, cmfb, network):
    (ota_cell, ota_spines), (cmfb_cell, cmfb_spines), (network_cell, network_spines) = ota, cmfb, network
    sheet = Sheet("mdac_full")

    # network mirrored so its spines face the OTA's; the OTA input pair level with the summing nodes
    network_right = network_cell.bounding_box()[1][0]
    network_top = network_cell.bounding_box()[1][1]
    sheet.cell.add(gdstk.Reference(network_cell, (network_right, 0), rotation=3.141592653589793, x_reflection=True))
    ota_x = snap(network_right + 3.0)
    ota_y = snap(sum(network_spines.span["XP"]) / 2 - sum(ota_spines.span["INN"]) / 2)
    ota_top = ota_y + ota_cell.bounding_box()[1][1]
    cmfb_y = snap(ota_y - 4.0 - cmfb_cell.bounding_box()[1][1])
    sheet.cell.add(gdstk.Reference(ota_cell, (ota_x, ota_y)))
    sheet.cell.add(gdstk.Reference(cmfb_cell, (ota_x, cmfb_y)))

    def place(spines, net):
        """(x, low, high) of a block's spine in this cell."""
        if spines is network_spines:
            low, high = spines.span[net]
            return snap(network_right - spines.x[net]), low, high
        offset = ota_y if spines is ota_spines else cmfb_y
        low, high = spines.span[net]
        return snap(ota_x + spines.x[net]), low + offset, high + offset

    # the CMFB below the OTA shares its supply, output and CMC spines, joined straight down
    for net in SHARED:
        x, low, _ = place(ota_spines, net)
        sheet.box("met3", x - 0.2, place(cmfb_spines, net)[2] - 0.5, x + 0.2, low + 0.5)

    # metal4 lines already in the blocks, kept clear of
    taken = [line for line in network_spines.lines]
    taken += [(y + ota_y, left + ota_x, right + ota_x) for y, left, right in ota_spines.lines]
    taken += [(y + cmfb_y, left + ota_x, right + ota_x) for y, left, right in cmfb_spines.lines]

    def free(y, left, right):
        return all(abs(y - other) > 1.3 or right < low - 0.5 or left > high + 0.5 for other, low, high in taken)

    # network to OTA and CMFB, one metal4 line a net
    joins = [("XP", ota_spines, "INN"), ("XN", ota_spines, "INP"), ("OUTP", ota_spines, "OUTP"),
             ("OUTN", ota_spines, "OUTN"), ("VDD", ota_spines, "VDD"), ("VSS", ota_spines, "VSS"),
             ("S", cmfb_spines, "S"), ("SB", cmfb_spines, "SB"), ("A", cmfb_spines, "A"),
             ("AB", cmfb_spines, "AB"), ("VCM", cmfb_spines, "VCM")]
    def outside(y, low, high):
        return max(low + 0.5 - y, y - high + 0.5, 0)

    for own, block, other in joins:
        left, low, high = place(network_spines, own)
        right, block_low, block_high = place(block, other)
        # the free height that needs the least spine carried on, on either side
        inside = (ota_y + 1.0, ota_top - 1.0) if block is ota_spines else (cmfb_y + 1.0, cmfb_y + cmfb_cell.bounding_box()[1][1] - 1.0)
        heights = [snap(inside[0] + 0.2 * n) for n in range(int((inside[1] - inside[0]) / 0.2))]
        heights = [y for y in heights if free(y, left, right)]
        y = min(heights, key=lambda y: (outside(y, low, high) + outside(y, block_low, block_high), y))
        for x, bottom, top in ((left, low, high), (right, block_low, block_high)):
            if outside(y, bottom, top):
                sheet.box("met3", x - 0.2, min(y - 0.5, top - 0.5), x + 0.2, max(y + 0.5, bottom + 0.5))
        sheet.box("met4", left - 0.2, y - 0.3, right + 0.2, y + 0.3)
        via(sheet, 3, left, y)
        via(sheet, 3, right, y)
        taken.append((y, left, right))

    # ports
    for net in MDAC_PORTS:
        spines = next(one for one in (network_spines, ota_spines, cmfb_spines) if net in one.x)
        x, low, high = place(spines, net)
        sheet.label("met3", net, x, (low + high) / 2)
    return sheet.cell


# ------------------------------------------------------------------ output

def write(folder, top, *others):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in (top, *others):
        library.add(cell)
    library.write_gds(str(pathlib.Path(folder) / f"{top.name}.gds"))


def main(folder="build/gds"):
    pathlib.Path(folder).mkdir(parents=True, exist_ok=True)
    blocks = ota_full(), cmfb_full(), mdac_full_network()
    for cell, _ in blocks:
        write(folder, cell)
    write(folder, mdac_full(*blocks), *(cell for cell, _ in blocks))


if __name__ == "__main__":
    main(*sys.argv[1:])
