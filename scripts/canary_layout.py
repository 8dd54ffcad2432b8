#!/usr/bin/env python3
"""Canary set layout on SKY130, drawn from layers with klayout.db: python canary_layout.py OUT.gds"""

import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "rpm": (86, 20), "met2_label": (69, 5), "met2_pin": (69, 16),
}

# rules, um
CONTACT = 0.17
GATE_CONTACT = 0.055        # licon to gate
DIFF_CONTACT = 0.06         # diff around licon
IMPLANT = 0.125             # select around diff
WELL = 0.18                 # nwell around pdiff and ntap
WELL_GAP = 1.27             # nwell to nwell
ENDCAP = 0.13               # poly past diff
POLY_GAP = 0.21
BAR = 0.40                  # gate bar: one licon with 0.08 of poly, clear of the strip li
STUB = 0.23                 # met1 stub over an mcon
TRACK = 0.28                # met2 track over a via or via2
TRACK_PITCH = 0.46
LINK = 0.34                 # met3 link between channels, holds a via2
DEVICE_GAP = 0.45
STORAGE_BASE = 0.55         # first storage track over the canary row
STORAGE_PITCH = 1.38        # two free tracks between storage tracks
RES_WIDTH = 0.35            # res_high_po_0p35
RES_HEAD = 2.08             # contact head of a poly resistor
RES_PITCH = 1.6


def on_grid(value):
    return round(value / 0.005) * 0.005


def nm(value):
    return int(round(value * 1000))


class Canvas:
    def __init__(self, layout, cell):
        self.cell = cell
        self.layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layer[layer]).insert(
            db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, x, y, text):
        self.cell.shapes(self.layer["met2_label"]).insert(db.Text(text, nm(x), nm(y)))


def contact_rows(low, high, pitch=0.34):
    span = high - low - 2 * DIFF_CONTACT - CONTACT
    count = max(1, int(span / pitch + 1e-9) + 1)
    middle = (low + high) / 2
    return [middle + (k - (count - 1) / 2) * pitch for k in range(count)]


class Row:
    """Devices on one baseline. Every pin is an mcon whose met1 stub drops to the channel below."""

    def __init__(self, canvas, y):
        self.canvas = canvas
        self.y = y
        self.x = 0.0
        self.pins = []              # (x, net, y)
        self.wells = []             # [x0, x1, net]
        self.top = y

    def at(self, x):
        self.x = max(self.x, x)

    def _pin(self, x, net, y):
        self.canvas.square("mcon", x, y, CONTACT)
        self.pins.append((x, net, y))

    def stack(self, kind, w, gates, strips, well=None):
        """One diffusion with gates [(net, l), ...] between strips [net, ...].

        A first gate net is joined by a poly bar below the diffusion and contacted on its left,
        a second one by a bar above, contacted on its right.
        """
        c = self.canvas
        assert len(strips) == len(gates) + 1
        if kind == "p" and self.wells and self.wells[-1][2] != well:
            self.x = max(self.x, self.wells[-1][1] + WELL_GAP - 0.45 + WELL + 0.05)
        x0 = self.x + 0.45
        y0, y1 = self.y, self.y + w
        bars = list(dict.fromkeys(net for net, _ in gates))
        assert len(bars) <= 2

        x = x0
        spans = []
        for index, net in enumerate(strips):
            centre = x + (DIFF_CONTACT if index == 0 else GATE_CONTACT) + CONTACT / 2
            for cy in contact_rows(y0, y1):
                c.square("licon", centre, cy, CONTACT)
            c.rect("li", centre - CONTACT / 2, y0 - 0.03, centre + CONTACT / 2, y1 + 0.03)
            self._pin(centre, net, (y0 + y1) / 2)
            x = centre + CONTACT / 2
            if index < len(gates):
                left = x + GATE_CONTACT
                spans.append((left, left + gates[index][1], gates[index][0]))
                x = left + gates[index][1]
        x1 = x + DIFF_CONTACT
        c.rect("diff", x0, y0, x1, y1)
        c.rect("nsdm" if kind == "n" else "psdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)

        clear = POLY_GAP if len(bars) == 2 else 0.0
        for index, net in enumerate(bars):
            if index == 0:
                by0, by1, pad_x = y0 - ENDCAP - clear - BAR, y0 - ENDCAP - clear, x0 - 0.30
            else:
                by0, by1, pad_x = y1 + ENDCAP + clear, y1 + ENDCAP + clear + BAR, x1 + 0.30
            mine = [s for s in spans if s[2] == net]
            for left, right, _ in mine:
                c.rect("poly", left, min(by0, y0 - ENDCAP), right, max(by1, y1 + ENDCAP))
            c.rect("poly", min(mine[0][0], pad_x - 0.165), by0, max(mine[-1][1], pad_x + 0.165), by1)
            cy = (by0 + by1) / 2
            c.square("licon", pad_x, cy, CONTACT)
            c.rect("npc", pad_x - 0.185, cy - 0.185, pad_x + 0.185, cy + 0.185)
            c.rect("li", pad_x - CONTACT / 2, cy - 0.165, pad_x + CONTACT / 2, cy + 0.165)
            self._pin(pad_x, net, cy)
            self.top = max(self.top, by1)

        if kind == "p":
            if self.wells and self.wells[-1][2] == well and self.wells[-1][1] > x0 - WELL - WELL_GAP:
                self.wells[-1][1] = x1 + WELL
            else:
                self.wells.append([x0 - WELL, x1 + WELL, well])
        self.top = max(self.top, y1 + ENDCAP)
        self.x = x1 + 0.30 + DEVICE_GAP

    def well_tap(self, net, first=False):
        """N-well tap closing the current well, or opening a new one."""
        c = self.canvas
        if first and self.wells and self.wells[-1][2] != net:
            self.x = max(self.x, self.wells[-1][1] + WELL_GAP + WELL + 0.05)
        elif first:
            self.x += WELL
        x0, x1 = self.x, self.x + 0.47
        y0, y1 = self.y, self.y + 0.42
        c.rect("tap", x0, y0, x1, y1)
        c.rect("nsdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        centre = (x0 + x1) / 2
        c.square("licon", centre, (y0 + y1) / 2, CONTACT)
        c.rect("li", centre - CONTACT / 2, y0 - 0.03, centre + CONTACT / 2, y1 + 0.03)
        self._pin(centre, net, (y0 + y1) / 2)
        if first:
            if self.wells and self.wells[-1][2] == net and self.wells[-1][1] > x0 - WELL - WELL_GAP:
                self.wells[-1][1] = x1 + WELL
            else:
                self.wells.append([x0 - WELL, x1 + WELL, net])
            self.x = x1 + 0.15
            return
        assert self.wells[-1][2] == net
        self.wells[-1][1] = x1 + WELL
        self.x = x1 + WELL + DEVICE_GAP

    def finish(self, right, ground, above=0.0):
        """Wells, and a substrate tap strip above the row, tied to ground beyond both ends.

        The strip stands `above` higher, clear of any tracks drawn over the row.
        """
        c = self.canvas
        top = self.top + 0.5
        for x0, x1, _ in self.wells:
            c.rect("nwell", x0, self.y - 1.0, x1, top)
        top += above
        y0, y1 = top + 0.13 + IMPLANT, top + 0.13 + IMPLANT + 0.42
        c.rect("tap", 0.0, y0, right, y1)
        c.rect("psdm", -IMPLANT, y0 - IMPLANT, right + IMPLANT, y1 + IMPLANT)
        for k in range(int((right - 0.6) / 0.5) + 1):
            c.square("licon", 0.3 + k * 0.5, (y0 + y1) / 2, CONTACT)
            if k % 4 == 0:
                c.square("mcon", 0.3 + k * 0.5, (y0 + y1) / 2, CONTACT)
        c.rect("li", 0.0, y0, right, y1)
        c.rect("met1", -0.8, y0 - 0.03, right + 0.8, y1 + 0.03)
        for cx in (-0.6, right + 0.6):
            self.pins.append((cx, ground, (y0 + y1) / 2))
        return y1 + IMPLANT


def resistors(canvas, x, y, length, count, nets):
    """Horizontal res_high_po_0p35 bars stacked upward from y, joined head to head on met1.

    The string runs from nets[0] on the lowest bar to nets[-1] on the highest.
    """
    c = canvas
    left, right = x, x + 2 * RES_HEAD + length
    ends = []
    for k in range(count):
        cy = y + k * RES_PITCH
        c.rect("poly", left, cy - RES_WIDTH / 2, right, cy + RES_WIDTH / 2)
        c.rect("polyres", left + RES_HEAD, cy - RES_WIDTH / 2, right - RES_HEAD, cy + RES_WIDTH / 2)
        c.rect("npc", left - 0.095, cy - 0.27, right + 0.095, cy + 0.27)
        c.rect("psdm", left - 0.775, cy - 0.95, right + 0.775, cy + 0.95)
        for head in (left, right - RES_HEAD):
            c.rect("licon", head + 0.08, cy - 0.095, head + 2.0, cy + 0.095)
            c.rect("li", head, cy - RES_WIDTH / 2, head + RES_HEAD, cy + RES_WIDTH / 2)
            for m in range(5):
                c.square("mcon", head + 0.3 + m * 0.36, cy, CONTACT)
            c.rect("met1", head + 0.08, cy - 0.125, head + 2.0, cy + 0.125)
        ends.append(cy)
        if k + 1 < count:
            joint = right - 1.0 if k % 2 == 0 else left + 1.0
            c.rect("met1", joint - 0.125, cy, joint + 0.125, cy + RES_PITCH)
    # one resist implant over the whole bank, since two would have to stand 0.84 apart
    c.rect("rpm", left - 0.2, ends[0] - 0.635, right + 0.2, ends[-1] + 0.635)
    # the first end leaves sideways, clear of the other heads
    c.rect("met1", left - 1.2, ends[0] - 0.125, left + 1.0, ends[0] + 0.125)
    last = right - 1.0 if (count - 1) % 2 == 0 else left + 1.0
    return [(left - 1.0, nets[0], ends[0]), (last, nets[-1], ends[-1])], ends[-1] + 0.95


class Channel:
    """One met2 track a net between y_top and below; met1 stubs from pins, met3 links between channels."""

    def __init__(self, canvas, top, pins):
        self.canvas = canvas
        self.top = top
        self.pins = pins
        self.tracks = {}

    def assign(self, reserve=(), guarded=()):
        """Left-edge packing. Nets in reserve also reach the given x; guarded nets go first and
        keep the tracks on either side free along their length, to cut their coupling."""
        spans = {}
        for x, net, _ in list(self.pins) + [(x, net, 0.0) for net, x in reserve]:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        busy = []                   # per track, occupied intervals

        def free(index, left, right):
            while len(busy) <= index:
                busy.append([])
            return all(right + 0.45 < a or left > b + 0.45 for a, b in busy[index])

        order = [n for n in guarded if n in spans]
        order += sorted((n for n in spans if n not in guarded), key=lambda n: spans[n][0])
        for net in order:
            left, right = spans[net][0] - 0.3, spans[net][1] + 0.3
            index = 0
            if net in guarded:
                while not (free(index, left, right) and free(index + 1, left, right)
                           and (index == 0 or free(index - 1, left, right))):
                    index += 1
                for side in (index - 1, index + 1):
                    if side >= 0:
                        busy[side].append((left, right))
            else:
                while not free(index, left, right):
                    index += 1
            busy[index].append((left, right))
            self.tracks[net] = (self.top - 0.4 - index * TRACK_PITCH, left, right)
        return self.top - 0.4 - len(busy) * TRACK_PITCH

    def draw(self, labels, narrow=()):
        """Tracks of the nets in narrow are of minimum width between their vias."""
        c = self.canvas
        for net, (ty, left, right) in self.tracks.items():
            half = 0.07 if net in narrow else TRACK / 2
            c.rect("met2", left, ty - half, right, ty + half)
            if net in labels:
                c.label((left + right) / 2, ty, net)
                c.rect("met2_pin", left, ty - TRACK / 2, right, ty + TRACK / 2)
        for x, net, y in self.pins:
            ty = self.tracks[net][0]
            c.rect("met1", x - STUB / 2, min(y - 0.145, ty - 0.16), x + STUB / 2, max(y + 0.145, ty + 0.16))
            c.rect("met1", x - 0.13, ty - 0.16, x + 0.13, ty + 0.16)
            c.rect("met2", x - 0.16, ty - TRACK / 2, x + 0.16, ty + TRACK / 2)
            c.square("via", x, ty, 0.15)


def link(canvas, x, upper, lower):
    """met3 from a track of one channel to a track of the next one down."""
    for ty in (upper, lower):
        canvas.square("via2", x, ty, 0.20)
        canvas.rect("met2", x - 0.185, ty - TRACK / 2, x + 0.185, ty + TRACK / 2)
    canvas.rect("met3", x - LINK / 2, lower - 0.165, x + LINK / 2, upper + 0.165)


# Slices. Net names follow the schematic hierarchy of canary_set, with / between levels.

def canary(row, index, zero=False, dummy=False):
    """canary_one, or canary_zero with its storage nodes exchanged, and its comparator's input pair.

    The pair sits among the canary's own devices, so that the storage nodes stay short.
    """
    name = f"XC{index}"

    def n(net):
        if dummy:
            return "VSS"
        if net in ("Q", "QB"):
            return ({"Q": "QB", "QB": "Q"}[net] if zero else net) + str(index)
        if net in ("VVDD", "BLH", "NLD"):
            return f"{name}/{net}"
        if net in INNER:
            return f"XK{index}/{net}"
        return net
    p, ln = 0.42, 0.15
    row.well_tap(n("VRAIL"), first=True)
    row.stack("p", p, [(n("VCTRL"), ln)] * 4, [n("VRAIL"), n("VVDD")] * 2 + [n("VRAIL")], well=n("VRAIL"))
    row.stack("p", p, [(n("RSTB"), ln)], [n("VRAIL"), n("Q")], well=n("VRAIL"))
    row.well_tap(n("VVDD"), first=True)
    row.stack("p", p, [(n("QB"), ln), (n("Q"), ln)], [n("Q"), n("VVDD"), n("QB")], well=n("VVDD"))
    row.stack("n", 0.64, [(n("QB"), ln), (n("Q"), ln)], [n("Q"), n("VSS"), n("QB")])
    row.stack("n", p, [(n("VLOAD"), 1.0)] * 2, [n("Q"), n("NLD"), n("QB")])
    row.stack("n", p, [(n("RST"), ln)] * 3, [n("Q"), n("BLH"), n("VRAIL"), n("VVDD")])
    row.stack("n", p, [(n("RST"), ln), (n("RSTB"), ln)], [n("QB"), n("VSS"), n("BLH")])
    # comparator inputs, the high node on the first, own well at the tail
    row.stack("p", p, [(n("Q"), 0.3), (n("QB"), 0.3)], [n("O1"), n("TAIL"), n("O2")], well=n("TAIL"))
    row.well_tap(n("TAIL"))
    # fall stage inputs, the high node against the held level
    row.stack("p", p, [(n("Q"), 0.3), (n("H"), 0.3)], [n("O1S"), n("TS"), n("O2S")], well=n("TS"))
    row.well_tap(n("TS"))
    row.stack("n", p, [(n("HOLD"), ln)], [n("NLD"), n("VSS")])


def replica(row):
    """Replica pull-ups and load diodes of canary_bias."""
    row.stack("p", 0.42, [("XBIAS/RB", 0.15)] * 4, ["VDD", "VLOAD", "VDD", "VLOAD", "VDD"], well="VDD")
    row.well_tap("VDD")
    row.stack("n", 0.42, [("VLOAD", 1.0)] * 4, ["VLOAD", "VSS", "VLOAD", "VSS", "VLOAD"])


def bias(row):
    """Replica branch of canary_bias: bias copy."""
    row.stack("n", 1.0, [("VBN", 4.0)], ["XBIAS/RB", "VSS"])


def comparator(row, index):
    """The comparator but its two input pairs."""
    def n(net):
        return f"XK{index}/{net}" if net in INNER + LOCAL else net
    fail = f"FAIL{index}"
    # mirrors, switches and the hold capacitor on VDD
    row.stack("p", 1.0, [(n("PB"), 1.0)] * 2, [n("TAIL"), "VDD", n("PB")], well="VDD")
    row.stack("p", 1.0, [(n("PB"), 1.0)] * 2, [n("TS"), "VDD", n("TR")], well="VDD")
    row.well_tap("VDD")
    row.stack("p", 1.0, [(n("PB"), 1.0)] * 2, [n("O3"), "VDD", n("O3S")], well="VDD")
    row.stack("p", 0.42, [(n("O3"), 0.15), ("CALEN", 0.15)], [n("O4"), "VDD", n("PB")], well="VDD")
    row.stack("p", 0.42, [("CALEN", 0.15)] * 2, [n("O3"), "VDD", n("O3S")], well="VDD")
    row.stack("p", 0.42, [(n("O3S"), 0.15)], ["VDD", n("O4S")], well="VDD")
    row.well_tap("VDD")
    row.stack("p", 0.84, [(n("O4"), 0.15), (n("O4S"), 0.15)], ["VDD", fail, "VDD"], well="VDD")
    row.stack("p", 2.0, [(n("H"), 4.0)] * 2, ["VDD", "VDD", "VDD"], well="VDD")
    row.stack("p", 2.0, [(n("O2S"), 2.0)], ["VDD", "VDD"], well="VDD")
    row.well_tap("VDD")
    # fall stage, second half's input pair
    row.stack("p", 0.42, [(n("O2S"), 0.3), (n("H"), 0.3)], [n("O1R"), n("TR"), n("O2R")], well=n("TR"))
    row.well_tap(n("TR"))
    # bias copy
    row.stack("n", 1.0, [("VBN", 4.0)], [n("PB"), n("NB")])
    row.stack("n", 0.42, [("CALEN", 0.15)], [n("NB"), "VSS"])
    # load mirror: the diode unit between six output units on each side
    outputs = [n("O2"), "VSS"] * 3 + [n("O2")]
    row.stack("n", 0.42, [(n("O1"), 2.0)] * 6, outputs)
    row.stack("n", 0.42, [(n("O1"), 2.0)], [n("O1"), "VSS"])
    row.stack("n", 0.42, [(n("O1"), 2.0)] * 6, outputs)
    # fall stage mirrors and switch
    row.stack("n", 0.42, [(n("O1S"), 2.0)] * 2, [n("O1S"), "VSS", n("O2S")])
    row.stack("n", 0.42, [("S", 0.15), ("S", 0.4)], [n("O2S"), n("H"), n("H")])
    row.stack("n", 0.42, [(n("O1R"), 2.0)] * 3, [n("O2R"), "VSS", n("O1R"), "VSS"])
    # second stages and output
    row.stack("n", 0.42, [("CALENB", 0.15)] * 2, [n("O2"), "VSS", n("O2R")])
    row.stack("n", 1.26, [(n("O2"), 2.0), (n("O2R"), 2.0)], [n("O3"), "VSS", n("O3S")])
    row.stack("n", 0.42, [(n("O3"), 0.15), (n("O3S"), 0.15)], [n("O4"), "VSS", n("O4S")])
    row.stack("n", 0.42, [(n("O4"), 0.15), (n("O4S"), 0.15)], [fail, n("NX"), "VSS"])


def timer(row):
    """sample_timer: ramp from a bias copy, and its output inverters."""
    def n(net):
        return f"XTIM/{net}"
    row.stack("p", 1.0, [(n("PT"), 1.0)], ["VDD", n("PT")], well="VDD")
    row.well_tap("VDD")
    row.stack("p", 0.42, [(n("PT"), 8.0), ("HOLDB", 0.15)], ["VDD", n("PC"), n("D")], well="VDD")
    row.well_tap("VDD")
    row.stack("p", 0.42, [(n("D"), 0.15), (n("N1"), 0.15)], [n("N1"), "VDD", n("N2")], well="VDD")
    row.stack("p", 0.84, [(n("N2"), 0.15)], ["VDD", "S"], well="VDD")
    row.well_tap("VDD")
    row.stack("n", 1.0, [("VBN", 4.0)], [n("PT"), n("NT")])
    row.stack("n", 0.42, [("CALEN", 0.15), ("HOLDB", 0.15)], [n("NT"), "VSS", n("D")])
    row.stack("n", 2.0, [(n("D"), 2.0)], ["VSS", "VSS"])
    row.stack("n", 0.42, [(n("D"), 0.15), (n("N1"), 0.15)], [n("N1"), "VSS", n("N2")])
    row.stack("n", 0.42, [(n("N2"), 0.15)], ["VSS", "S"])


# comparator nets that run between the canary row and the comparator row, and those of one row
INNER = ("TAIL", "O1", "O2", "TS", "O1S", "O2S", "H")
LOCAL = ("PB", "NB", "O3", "O4", "TR", "O1R", "O2R", "O3S", "O4S", "NX")

PORTS = ["VRAIL", "VCTRL", "VDD", "VSS", "VBN", "RST", "RSTB", "HOLD", "HOLDB", "CALEN", "CALENB",
         "FAIL0", "FAIL1", "FAIL2", "FAIL3", "FAIL4", "FAIL5"]


def place(top, row, y, pins):
    top.insert(db.CellInstArray(row.canvas.cell.cell_index(), db.Trans(0, nm(y))))
    pins.extend((x, net, py + y) for x, net, py in row.pins)


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("canary_set")
    canvas = Canvas(layout, top)

    # comparators set the slice pitch
    lower = Row(Canvas(layout, layout.create_cell("comparators")), 0.0)
    bias(lower)
    timer(lower)
    starts = []
    for index in range(6):
        starts.append(lower.x)
        comparator(lower, index)
    pitch = lower.x - starts[-1]

    # canaries above their comparators, a dummy at each end, replica load beside them
    upper = Row(Canvas(layout, layout.create_cell("canaries")), 0.0)
    replica(upper)
    upper.at(on_grid(starts[0] - pitch / 3))
    canary(upper, -1, dummy=True)
    for index in range(6):
        upper.at(starts[index])
        canary(upper, index, zero=index >= 3)
    upper.at(on_grid(starts[-1] + pitch / 3 + 0.5))
    canary(upper, -1, dummy=True)
    right = max(lower.x, upper.x)

    # storage nodes on short tracks above their own row, away from every other net's stubs
    storage = [f"{q}{k}" for k in range(6) for q in ("Q", "QB")] + [f"XC{k}/VVDD" for k in range(6)]
    local = [pin for pin in upper.pins if pin[1] in storage]
    upper.pins = [pin for pin in upper.pins if pin[1] not in storage]
    above = Channel(canvas, upper.top, local)
    for net in storage:
        xs = [x for x, name, _ in local if name == net]
        level = 0 if net.startswith("Q") and not net.startswith("QB") else (1 if "VVDD" in net else 2)
        above.tracks[net] = (upper.top + STORAGE_BASE + level * STORAGE_PITCH, min(xs) - 0.3, max(xs) + 0.3)
    upper_top = upper.finish(right, "VSS", STORAGE_BASE + 2 * STORAGE_PITCH)
    lower_top = lower.finish(right, "VSS")

    # rows and channels from the top down
    pins_upper = []
    place(top, upper, 0.0, pins_upper)
    first = Channel(canvas, -0.9, pins_upper)
    # global nets link left of every device, a comparator's inner nets beside its input pair
    links = {net: -2.0 - k * 0.8 for k, net in enumerate(["VSS", "VDD", "CALENB", "XBIAS/RB"])}
    for index in range(6):
        base = max(x for x, name, _ in pins_upper if name.startswith(f"XK{index}/"))
        for k, net in enumerate(INNER):
            links[f"XK{index}/{net}"] = base + 0.8 + 0.8 * k
    # the load gate and the held levels keep free tracks beside them, away from RST and the flags
    held = [f"XK{k}/{net}" for k in range(6) for net in ("H", "O2S", "TS")] + ["S"]
    bottom = first.assign([(net, x) for net, x in links.items()], ["VLOAD"] + held)
    lower_y = bottom - 0.6 - lower_top
    pins_lower = []
    place(top, lower, lower_y, pins_lower)
    second = Channel(canvas, lower_y - 1.3, pins_lower)
    bottom = second.assign([(net, x) for net, x in links.items()], held)
    count = 6
    res_pins, _ = resistors(canvas, 2.0, bottom - 1.2 - 0.95 - (count - 1) * RES_PITCH, 100.0, count,
                            ["VDD", "XBIAS/RB"])
    second.pins += res_pins
    second.tracks.clear()
    second.assign([(net, x) for net, x in links.items()], held)
    first.draw(PORTS)
    above.draw((), storage)
    second.draw(PORTS)
    if "--tracks" in sys.argv:
        for name, channel in (("first", first), ("second", second)):
            for net, (ty, left, right) in sorted(channel.tracks.items(), key=lambda t: -t[1][0]):
                print(name, net, round(ty, 3), round(left, 3), round(right, 3))
    for net, x in links.items():
        if net in first.tracks and net in second.tracks:
            link(canvas, x, first.tracks[net][0], second.tracks[net][0])
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
