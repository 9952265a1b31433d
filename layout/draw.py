#!/usr/bin/env python3
"""Core block layouts"""

import argparse
import math
import os
import pathlib

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size and spacing
CUTS = {
    "licon": (0.17, 0.17),
    "mcon": (0.17, 0.19),
    "via": (0.15, 0.17),
    "via2": (0.2, 0.2),
    "via3": (0.2, 0.2),
}
STACK = [("li", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4")]
PAD = {"li": 0.33, "met1": 0.35, "met2": 0.38, "met3": 0.5, "met4": 0.5}
NARROW = {"li": (0.33, 0.33), "met1": (0.26, 0.37), "met2": (0.28, 0.37), "met3": (0.33, 0.75), "met4": (0.33, 0.73)}
SD = 0.31     # source or drain length: gate spacing, contact, enclosure
ENDCAP = 0.13


def snap(value):
    return round(value / 0.005) * 0.005


class Block:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.ports = set()
        self.pins = {}
        self.junctions = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYERS[layer]))
        return (x0, y0, x1, y1)

    def cuts(self, layer, x0, y0, x1, y1):
        """Fill a box with the largest centred array of cuts."""
        size, space = CUTS[layer]
        columns = max(1, math.floor((x1 - x0 + space) / (size + space) + 1e-6))
        rows = max(1, math.floor((y1 - y0 + space) / (size + space) + 1e-6))
        left = snap((x0 + x1) / 2 - (columns * size + (columns - 1) * space) / 2)
        bottom = snap((y0 + y1) / 2 - (rows * size + (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def label(self, layer, text, x, y):
        assert text not in self.ports, text
        self.ports.add(text)
        self.pins[text] = (snap(x), snap(y))
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def via(self, x, y, bottom, top, narrow=False):
        """Stack of pads and single cuts from layer bottom up to layer top, centred on (x, y).

        The pads are square, or if narrow as thin as the enclosure rules allow in x and long enough in y for each
        layer's minimum area.
        """
        names = [layers[0] for layers in STACK] + ["met4"]
        for lower, cut, upper in STACK[names.index(bottom):names.index(top)]:
            size = CUTS[cut][0]
            self.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            for layer in (lower, upper):
                width, height = NARROW[layer] if narrow else (PAD[layer], PAD[layer])
                self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def poly_contact(self, x, y):
        """Poly pad with its licon, npc and li pad, centred on (x, y)."""
        self.box("poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        self.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def mos(self, x, y, w, l, nf=1, kind="n", lvt=False, across=False):
        """A MOSFET whose channel runs up from (x, y), or to the right if across.

        Returns the li strip over each source or drain region, bottom (left) first, and each gate's poly box.
        """
        width = w / nf
        length = nf * l + (nf + 1) * SD

        def put(layer, u0, v0, u1, v1):
            if across:
                return self.box(layer, x + v0, y + u0, x + v1, y + u1)
            return self.box(layer, x + u0, y + v0, x + u1, y + v1)

        def fill(layer, u0, v0, u1, v1):
            if across:
                return self.cuts(layer, x + v0, y + u0, x + v1, y + u1)
            return self.cuts(layer, x + u0, y + v0, x + u1, y + v1)

        put("diff", 0, 0, width, length)
        put("psdm" if kind == "p" else "nsdm", -0.125, -0.125, width + 0.125, length + 0.125)
        strips, gates = [], []
        v = 0
        for finger in range(nf + 1):
            middle = v + SD / 2
            fill("licon", 0.06, middle - 0.085, width - 0.06, middle + 0.085)
            reach = max(0.0, 0.2 - width / 2)
            strips.append(put("li", -0.02 - reach, middle - 0.085, width + 0.02 + reach, middle + 0.085))
            v += SD
            if finger < nf:
                gates.append(put("poly", -ENDCAP, v, width + ENDCAP, v + l))
                v += l
        if lvt:
            put("lvtn", -0.18 - ENDCAP, SD - 0.18, width + ENDCAP + 0.18, length - SD + 0.18)
        return strips, gates

    def ptap(self, x0, y0, x1, y1):
        """Substrate tap strip with li over its contacts."""
        self.box("tap", x0, y0, x1, y1)
        self.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
        return self.box("li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)

    def ntap(self, x0, y0, x1, y1):
        """Well tap strip with li over its contacts."""
        self.box("tap", x0, y0, x1, y1)
        self.box("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
        return self.box("li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)

    def mcons(self, box):
        """mcon row along a horizontal li box, with met1 over it."""
        x0, y0, x1, y1 = box
        self.cuts("mcon", x0 + 0.06, y0, x1 - 0.06, y1)
        return self.box("met1", x0, y0 - 0.03, x1, y1 + 0.03)

    def mim(self, x, y, w, l):
        """cap_mim_m3_1 of w x l um from (x, y): met3 bottom plate, capm, via3 array and met4 top plate."""
        self.box("capm", x, y, x + w, y + l)
        bottom = self.box("met3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
        self.cuts("via3", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
        top = self.box("met4", x + 0.1, y + 0.1, x + w - 0.1, y + l - 0.1)
        return bottom, top

    def size(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x1 - x0, y1 - y0


def pmos_row(block, x, y, units, w=3.0, l=20.0, gap=0.7, tap_gap=0.38, dummy_w=1.0):
    """Long PMOS units side by side, sources up to one VDD strip, a narrower dummy at each end.

    The active gates share one poly sheet, which is contacted in the gaps between units. Returns (drain li strip
    of each active unit, gate contact points, VDD li box over the sources, VDD li box of the lower tap row, nwell
    box, x of the row's right edge).
    """
    widths = [dummy_w] + [w] * units + [dummy_w]
    lefts = [x]
    for width in widths[:-1]:
        lefts.append(lefts[-1] + width + gap)
    drains, gates = [], []
    for left, width in zip(lefts, widths):
        strips, poly = block.mos(left, y, width, l, kind="p")
        drains.append(strips[0])
        gates.append(poly[0])
    top = y + l + 2 * SD
    end = lefts[-1] + dummy_w

    # active gates as one sheet
    block.box("poly", gates[1][0], gates[1][1], gates[-2][2], gates[-2][3])
    contacts = []
    middle = y + SD + l / 2
    for left in lefts[1:-2]:
        cx = left + w + gap / 2
        block.poly_contact(cx, middle)
        block.via(cx, middle, "li", "met1")
        contacts.append((cx, middle))

    # dummies: gate, drain and source to VDD through a li strip on the outer side
    for index, side in ((0, -1), (len(widths) - 1, 1)):
        left = lefts[index]
        cx = left - 0.35 if side < 0 else left + dummy_w + 0.35
        block.box("poly", cx + 0.165 * side, gates[index][1], left if side < 0 else left + dummy_w, gates[index][3])
        block.poly_contact(cx, middle)
        strip = drains[index]
        block.box("li", cx + 0.165 * side, strip[1], strip[2] if side < 0 else strip[0], strip[3])

    # sources and well taps to VDD, a tap row at each end of the channels
    x0 = x - 0.515
    x1 = end + 0.515
    block.box("psdm", x - 0.125, y - 0.125, end + 0.125, top + 0.125)
    tap = block.ntap(x, top + 0.38, end, top + 0.79)
    vdd = block.box("li", x0, top - SD / 2 - 0.085, x1, tap[3])
    lower = block.ntap(x, y - tap_gap - 0.41, end, y - tap_gap)
    block.box("li", x0, lower[1], x1, lower[3])
    for cx in (x0 + 0.165, x1 - 0.165):
        block.box("li", cx - 0.165, lower[1], cx + 0.165, top)
    nwell = block.box("nwell", x - 0.65, lower[1] - 0.34, x1 + 0.15, tap[3] + 0.3)
    return drains[1:-1], contacts, vdd, lower, nwell, x1


def integrator():
    block = Block("integrator")

    # source units
    # The lower tap row stands off from the VINT strip to cut its coupling to VDD.
    drains, gates, vdd, _, nwell, right = pmos_row(block, 0.0, 0.0, 7, tap_gap=0.8)
    vint = block.box("li", drains[0][0], drains[0][1], drains[-1][2], drains[-1][3])
    vint_y = (vint[1] + vint[3]) / 2
    for x in (4.17, 12.21, 13.45):
        block.via(x, vint_y, "li", "met1")
    block.label("met1", "VINT", 13.45, vint_y)
    block.mcons(vdd)
    block.label("met1", "VDD", vdd[0] + 0.3, (vdd[1] + vdd[3]) / 2)
    cy = gates[0][1]
    block.box("met1", -0.6, cy - 0.175, gates[-1][0] + 0.175, cy + 0.175)
    block.label("met1", "VBP", -0.4, cy)
    block.pins["VBP_END"] = gates[-1]

    # ceiling diode in its own well, gate and drain to VSS
    base = nwell[1] - 1.27
    ceiling, poly = block.mos(4.0, base - 0.6, 0.42, 4.0, kind="p", across=True)
    source, drain = ceiling
    block.box("nwell", 3.0, base - 1.0, drain[2] + 0.3, base)
    body = block.ntap(3.2, base - 0.6, 3.7, base - 0.18)
    block.box("li", body[0], source[1], source[2], source[3])
    block.via(4.17, (source[1] + source[3]) / 2, "li", "met1")
    block.box("met1", 4.0, (source[1] + source[3]) / 2, 4.34, vint_y)
    pad_y = drain[1] - 0.02 - 0.165 - 0.2
    block.box("poly", 7.835, pad_y, 8.165, poly[0][1])
    block.poly_contact(8.0, pad_y)
    block.box("li", 7.835, pad_y - 0.165, drain[2], pad_y + 0.165)

    # reset switch
    reset, poly = block.mos(12.0, base - 0.2, 0.42, 0.15, kind="n")
    gate_y = (poly[0][1] + poly[0][3]) / 2
    block.box("poly", poly[0][2] - 0.01, poly[0][1], 12.82, poly[0][3])
    block.poly_contact(12.82, gate_y)
    block.via(12.82, gate_y, "li", "met1")
    block.label("met1", "DIS", 12.82, gate_y)
    drain_y = (reset[1][1] + reset[1][3]) / 2
    block.via(12.21, drain_y, "li", "met1")
    block.box("met1", 12.035, drain_y, 12.385, vint_y)

    # substrate tap and VSS
    ground = block.ptap(0.0, base - 1.8, right - 0.5, base - 1.4)
    vss_m1 = block.mcons(ground)
    vss_y = (vss_m1[1] + vss_m1[3]) / 2
    block.label("met1", "VSS", 0.3, vss_y)
    block.box("li", drain[0], ground[3] - 0.1, drain[2], drain[3])
    block.box("li", reset[0][0], ground[3] - 0.1, reset[0][2], reset[0][3])

    # ramp capacitor over the source units, top plate to VINT
    # Keep the plate 1.4 um above the VINT via stack, as close as the MIM spacing rules allow.
    plate, top = block.mim(12.0, 1.8, 2.3, 2.3)
    block.box("met3", 10.6, 1.8, plate[0] + 0.1, 2.4)
    block.via(10.9, 2.1, "met2", "met3")
    block.box("met2", 10.725, vss_y, 11.075, 2.1)
    block.via(10.9, vss_y, "met1", "met2")
    block.via(13.45, vint_y, "met1", "met4")
    block.box("met4", 13.25, vint_y, 13.65, top[1] + 0.1)
    return block


def inverter(block, right, n, p, pad_y, ground, supply):
    """Inverter whose NMOS and PMOS diffusions end at x = right, sources to the ground and supply li.

    n and p are (w, l, bottom y). Returns the li output strip and the gate pad centre.
    """
    (wn, ln, yn), (wp, lp, yp) = n, p
    nmos, ngate = block.mos(right - ln - 2 * SD, yn, wn, ln, kind="n", across=True)
    pmos, pgate = block.mos(right - lp - 2 * SD, yp, wp, lp, kind="p", across=True)
    block.box("poly", right - SD - min(ln, lp), ngate[0][3] - 0.01, right - SD, pgate[0][1] + 0.01)
    x = right - 0.605
    block.box("poly", x - 0.165, pad_y - 0.165, right - SD, pad_y + 0.165)
    block.poly_contact(x, pad_y)
    block.box("li", nmos[0][0], ground[3] - 0.1, nmos[0][2], nmos[0][3])
    block.box("li", pmos[0][0], pmos[0][1], pmos[0][2], supply[1] + 0.1)
    output = block.box("li", nmos[1][0], nmos[1][1], nmos[1][2], pmos[1][3])
    return output, (x, pad_y)


def divider_row(block, x, y, tap=True):
    """One long divider pfet across, with its own parallel well tap above it."""
    strips, gates = block.mos(x, y, 0.42, 20.0, kind="p", lvt=True, across=True)
    length = 20.0 + 2 * SD
    body = block.ntap(x, y + 0.8, x + length, y + 1.22) if tap else None
    return strips, gates[0], body


def comparator():
    block = Block("comparator")
    width = 22.2

    # substrate tap and VSS
    ground = block.ptap(0.0, 0.0, width, 0.4)
    vss = block.mcons(ground)
    block.label("met1", "VSS", 0.2, 0.2)

    # tail units: six columns of two gates, VSS rows outside, NT row in the middle
    columns = [1.2 + 1.3 * index for index in range(6)]
    for x in columns:
        strips, gates = block.mos(x, 0.9, 2.0, 4.0, nf=2, kind="n")
    left, right = columns[0] - 0.02, columns[-1] + 1.02
    rows = [(left, strip[1], right, strip[3]) for strip in strips]
    for row in rows:
        block.box("li", *row)
    for gate in gates:
        block.box("poly", columns[0] - ENDCAP, gate[1], columns[-1] + 1.0 + ENDCAP, gate[3])
        middle = (gate[1] + gate[3]) / 2
        block.box("poly", 0.635, middle - 0.165, columns[0], middle + 0.165)
        block.poly_contact(0.8, middle)
    tail_gates = [(gate[1] + gate[3]) / 2 for gate in gates]
    block.box("li", 0.635, tail_gates[0], 0.965, tail_gates[1])
    block.via(0.8, tail_gates[0], "li", "met1")
    block.label("met1", "VBN", 0.8, tail_gates[0])
    block.box("li", left, ground[1], right, rows[0][3])
    top_row = block.mcons(rows[2])
    block.box("met1", 0.0, top_row[1], top_row[0] + 0.2, top_row[3])
    block.box("met1", 0.0, vss[1], 0.3, top_row[3])
    block.box("nsdm", columns[0] - 0.125, 0.775, columns[-1] + 1.125, 10.3)

    # tail switch on NT, source NS
    switch, poly = block.mos(9.3, 5.21, 1.0, 0.15, kind="n")
    block.box("li", right, rows[1][1], switch[0][2], rows[1][3])
    en_y = (poly[0][1] + poly[0][3]) / 2
    block.box("poly", poly[0][2] - 0.01, poly[0][1], 10.7, poly[0][3])
    block.poly_contact(10.7, en_y)
    block.via(10.7, en_y, "li", "met1")
    ns_y = (switch[1][1] + switch[1][3]) / 2
    block.via(9.8, ns_y, "li", "met2")

    # input pair, common centroid: NX, VTH gate, NS, VINT gate, OTA, VINT gate, NS, VTH gate, NX
    pair_x, pair_y = 12.8, 1.6
    pair, gates = block.mos(pair_x, pair_y, 20.0, 0.5, nf=4, kind="n", lvt=True, across=True)
    top_y, bottom_y = pair_y + 5.0 + 0.4, pair_y - 0.4
    centres = [(gate[0] + gate[2]) / 2 for gate in gates]
    for index, centre in enumerate(centres):
        y = top_y if index in (0, 3) else bottom_y
        block.box("poly", centre - 0.165, min(y, pair_y), centre + 0.165, max(y, pair_y + 5.0))
        block.poly_contact(centre, y)
    block.box("li", centres[0] - 0.165, top_y - 0.165, centres[3] + 0.165, top_y + 0.165)
    block.box("li", centres[1] - 0.165, bottom_y - 0.165, centres[2] + 0.165, bottom_y + 0.165)
    vth_x = pair[1][0] + 0.085
    block.via(vth_x, top_y, "li", "met2")
    vint_x = pair[2][0] + 0.085
    block.via(vint_x, bottom_y, "li", "met1")
    block.label("met1", "VINT", vint_x, bottom_y)
    # Contact the pair's strips only where a via lands, to keep the OTA and NS wiring short.
    pair_top = pair_y + 4.8
    nx_x, ota_x = pair[0][0] + 0.085, pair[2][0] + 0.085
    for index in (1, 3):
        block.via(pair[index][0] + 0.085, ns_y, "li", "met2")
    block.box("met2", 9.8, ns_y - 0.19, pair[3][0] + 0.085, ns_y + 0.19)
    for index in (0, 4):
        block.via(pair[index][0] + 0.085, pair_y + 1.0, "li", "met2")
    block.box("met2", nx_x, pair_y + 1.0 - 0.19, pair[4][0] + 0.085, pair_y + 1.0 + 0.19)

    # dummies, every terminal on VSS
    for x in (pair_x - 1.52, pair_x + 3.55 + 0.4):
        strips, poly = block.mos(x, pair_y, 5.0, 0.5, kind="n", lvt=True, across=True)
        centre = (poly[0][0] + poly[0][2]) / 2
        block.box("poly", centre - 0.165, bottom_y, centre + 0.165, pair_y)
        block.poly_contact(centre, bottom_y)
        block.box("li", strips[0][0], ground[1], strips[1][2], bottom_y + 0.165)
        for strip in strips:
            block.box("li", strip[0], bottom_y, strip[2], strip[3])
    block.box("nsdm", columns[-1] + 1.125, pair_y - 0.125, width - 0.2, pair_y + 5.125)

    # mirror load: NX, VDD, OTA along one diffusion
    mirror_x, mirror_y = pair_x, 8.2
    mirror, gates = block.mos(mirror_x, mirror_y, 3.0, 1.0, nf=2, kind="p", across=True)
    gate_y = mirror_y - 0.37
    gate_x = (gates[0][2] + gates[1][0]) / 2
    for gate in gates:
        block.box("poly", gate[0], gate_y, gate[2], gate[1] + 0.01)
    block.box("poly", gates[0][0], gate_y - 0.165, gates[1][2], gate_y + 0.165)
    block.poly_contact(gate_x, gate_y)
    block.box("li", mirror[0][0], gate_y - 0.165, gate_x, gate_y + 0.165)
    block.box("li", mirror[0][0], gate_y - 0.165, mirror[0][2], mirror[0][3])
    block.via(nx_x, pair_top, "li", "met1")
    block.box("met1", nx_x - 0.17, pair_top, nx_x + 0.17, gate_y)
    block.via(nx_x, gate_y, "li", "met1")

    # OTA node: pair drain, mirror drain, park switch and first inverter gate
    ota_y = 7.8
    block.via(ota_x, pair_top, "li", "met1")
    block.box("met1", ota_x - 0.17, pair_top, ota_x + 0.17, ota_y + 0.175)
    block.box("met1", ota_x - 0.17, ota_y - 0.175, 15.0, ota_y + 0.175)
    block.via(15.0, ota_y, "li", "met1")
    block.box("li", mirror[2][0], ota_y - 0.1, mirror[2][2], mirror[2][1] + 0.1)

    # park switch
    park, poly = block.mos(16.2, mirror_y, 0.42, 0.15, kind="p")
    block.box("li", mirror[2][0], park[0][1], park[0][2], park[0][3])
    park_gate = (poly[0][1] + poly[0][3]) / 2
    block.box("poly", poly[0][2] - 0.01, poly[0][1], 17.02, poly[0][3])
    block.poly_contact(17.02, park_gate)
    block.via(17.02, park_gate, "li", "met1")

    # enable line
    en_route = 9.95
    block.box("met1", 10.53, en_y, 10.87, en_route + 0.17)
    block.box("met1", 10.53, en_route - 0.17, 17.19, en_route + 0.17)
    block.box("met1", 16.85, park_gate, 17.19, en_route + 0.17)
    block.label("met1", "EN", 10.7, en_route)

    # well tap row and VDD
    supply = block.ntap(1.0, 10.4, width - 0.4, 10.82)
    vdd = block.mcons(supply)
    block.label("met1", "VDD", 1.3, (vdd[1] + vdd[3]) / 2)
    block.box("li", mirror[1][0], mirror[1][1], mirror[1][2], supply[1] + 0.1)
    block.box("li", park[1][0], park[1][1], park[1][0] + 0.2, supply[1] + 0.1)

    # output inverters
    edge = 18.3 + 1.12
    sizes = [((0.42, 0.5, 5.8), (0.84, 0.15, mirror_y), ota_y), ((0.42, 0.15, 5.8), (0.42, 0.15, mirror_y), 7.2),
             ((0.42, 0.15, 5.8), (0.84, 0.15, mirror_y), 7.2)]
    previous = None
    for n, p, pad_y in sizes:
        output, pad = inverter(block, edge, n, p, pad_y, ground, supply)
        if previous is None:
            block.box("li", 14.835, ota_y - 0.1, pad[0], ota_y + 0.1)
        else:
            block.box("li", previous[0], pad_y - 0.165, pad[0], pad_y + 0.165)
        previous = output
        edge += 0.77 + 0.5
    block.via(previous[0] + 0.085, 6.6, "li", "met1")
    block.label("met1", "DEC", previous[0] + 0.085, 6.6)
    block.box("psdm", mirror_x - 0.125, mirror_y - 0.125, edge - 1.27 + 0.125, mirror_y + 0.965)
    block.box("nwell", 9.6, 8.0, width, 12.3)

    # threshold divider: VDD, D1, VMID1, D2, VTH, D3, VSS
    x = 1.0
    d1, d2, d3 = 11.7, 14.0, 17.0
    end = x + 20.0 + 2 * SD
    block.box("nwell", 0.5, 10.2, width, d1 + 0.6)
    first, _, _ = divider_row(block, x, d1, tap=False)
    block.box("li", first[0][0], supply[3] - 0.1, first[0][2], first[0][3])
    middle_x = end - 0.52
    block.box("poly", middle_x - 0.165, d1 - 0.4, middle_x + 0.165, d1)
    block.poly_contact(middle_x, d1 - 0.4)
    block.box("li", middle_x - 0.165, d1 - 0.565, end + 0.56, d1 - 0.235)
    block.box("li", first[1][0], first[1][1], end + 0.56, first[1][3])

    second, _, body = divider_row(block, x, d2)
    block.box("nwell", x - 0.3, d2 - 0.3, end + 0.3, d2 + 1.42)
    block.box("li", end + 0.23, d1 - 0.565, end + 0.56, body[3])
    block.box("li", second[1][0], second[1][1], end + 0.56, second[1][3])
    block.box("li", body[2] - 0.1, body[1], end + 0.56, body[3])
    block.box("poly", x + 0.355, d2 - 0.4, x + 0.685, d2)
    block.poly_contact(x + 0.52, d2 - 0.4)
    block.box("li", x - 0.58, d2 - 0.565, x + 0.685, d2 - 0.235)
    block.box("li", x - 0.58, second[0][1], second[0][2], second[0][3])

    third, _, body = divider_row(block, x, d3)
    block.box("nwell", x - 0.3, d3 - 0.3, end + 0.3, d3 + 1.42)
    block.box("li", x - 0.58, d2 - 0.565, x - 0.25, body[3])
    block.box("li", x - 0.58, third[0][1], third[0][2], third[0][3])
    block.box("li", x - 0.58, body[1], body[0] + 0.1, body[3])
    block.box("poly", middle_x - 0.165, d3 - 0.4, middle_x + 0.165, d3)
    block.poly_contact(middle_x, d3 - 0.4)
    block.box("li", middle_x - 0.165, d3 - 0.565, third[1][2], d3 - 0.235)
    block.box("li", third[1][0], d3 - 0.565, end + 0.56, third[1][3])
    block.via(end + 0.4, d3 + 0.21, "li", "met2")
    block.box("met2", end + 0.21, 0.2, end + 0.59, d3 + 0.21)
    block.via(end + 0.4, 0.2, "met1", "met2")

    # VTH from the divider to the pair gates and the hold capacitor
    vth_y = d2 + 2.0
    block.via(x - 0.415, vth_y, "li", "met2")
    block.box("met2", x - 0.605, vth_y - 0.19, vth_x + 0.19, vth_y + 0.19)
    block.box("met2", vth_x - 0.19, top_y, vth_x + 0.19, vth_y + 0.19)
    plate, top = block.mim(1.3, 1.5, 7.0, 7.0)
    block.box("met3", 1.75, -0.05, 2.25, plate[1] + 0.1)
    block.via(2.0, 0.2, "met1", "met3")
    block.box("met4", top[0], 7.6, vth_x + 0.25, 8.1)
    block.via(vth_x, 7.85, "met2", "met4")
    return block


def diode(block, x, y, w, l):
    """NMOS diode across: drain and gate on the left, source on the right. Returns (drain, source) li strips."""
    strips, gates = block.mos(x, y, w, l, kind="n", across=True)
    drain, source = strips
    pad_x, pad_y = x + SD + 0.165, y - 0.4
    block.box("poly", pad_x - 0.165, pad_y, pad_x + 0.165, y)
    block.poly_contact(pad_x, pad_y)
    block.box("li", drain[0], pad_y - 0.165, pad_x + 0.165, pad_y + 0.165)
    block.box("li", drain[0], pad_y, drain[2], drain[3])
    return drain, source


def switch(block, x, y):
    """Minimum NMOS, channel up from (x, y), gate pad on the right. Returns (bottom, top) li strips and the pad."""
    strips, gates = block.mos(x, y, 0.42, 0.15, kind="n")
    gate = gates[0]
    pad = (x + 0.42 + 0.4, (gate[1] + gate[3]) / 2)
    block.box("poly", gate[2] - 0.01, gate[1], pad[0], gate[3])
    block.poly_contact(*pad)
    return strips[0], strips[1], pad


def mirror_bank():
    block = Block("mirror_bank")

    # PMOS units, slow-range group {XMP1, XMP2, XMP0, XMP3} centred on the master XMP0
    order = ["VBN", "NR1", "NR2", "IREF", "VBL", "VCAS", "NR3"]
    drains, gates, vdd, lower, nwell, right = pmos_row(block, 0.0, 0.0, len(order))
    block.mcons(vdd)
    block.label("met1", "VDD", vdd[0] + 0.3, (vdd[1] + vdd[3]) / 2)
    cy = gates[0][1]
    block.box("met1", -0.65, cy - 0.175, gates[-1][0] + 0.175, cy + 0.175)
    block.label("met1", "VBP", -0.45, cy)
    column = {name: strip for name, strip in zip(order, drains)}
    drain_y = (drains[0][1] + drains[0][3]) / 2

    # drain lines down from each unit
    offsets = {"VBN": 1.5, "NR1": 1.01, "NR2": 1.01, "IREF": 1.01, "VBL": 1.5, "VCAS": 0.45, "NR3": 1.01}
    taps = {name: column[name][0] + 0.02 + offset for name, offset in offsets.items()}
    for name, x in taps.items():
        block.via(x, drain_y, "li", "met1")

    # range switches and the always-on switch that closes the master diode
    band = -2.3
    iref_y = -2.65
    range_pads = []
    for name in ("NR1", "NR2", "NR3"):
        x = taps[name] - 0.21
        bottom, top, pad = switch(block, x, band)
        middle = (top[1] + top[3]) / 2
        block.via(taps[name], middle, "li", "met1")
        block.box("met1", taps[name] - 0.17, middle, taps[name] + 0.17, drain_y)
        block.box("li", bottom[0], iref_y - 0.1, bottom[2], bottom[3])
        block.via(pad[0], pad[1], "li", "met2")
        range_pads.append(pad)
    block.box("met2", range_pads[0][0], range_pads[0][1] - 0.19, range_pads[-1][0], range_pads[0][1] + 0.19)
    block.label("met2", "RANGE", range_pads[-1][0], range_pads[-1][1])
    block.box("li", taps["NR1"] - 0.23, iref_y - 0.1, taps["NR3"] + 0.23, iref_y + 0.1)

    x = taps["IREF"] - 0.21
    bottom, top, pad = switch(block, x, band)
    block.box("li", pad[0] - 0.165, pad[1], pad[0] + 0.165, lower[1] + 0.1)
    block.via(taps["IREF"], (top[1] + top[3]) / 2, "li", "met1")
    block.via(taps["IREF"], iref_y, "li", "met1")
    block.box("met1", taps["IREF"] - 0.17, iref_y, taps["IREF"] + 0.17, drain_y)
    block.label("met1", "IREF", taps["IREF"], iref_y)
    vbp_x = taps["IREF"] - 0.71
    middle = (bottom[1] + bottom[3]) / 2
    block.box("li", vbp_x - 0.165, bottom[1], bottom[2], bottom[3])
    block.via(vbp_x, middle, "li", "met1")
    block.box("met1", vbp_x - 0.17, middle, vbp_x + 0.17, cy)

    # bias diodes across, drains up to their units
    ground = block.ptap(0.0, -5.4, right + 0.6, -5.0)
    vss = block.mcons(ground)
    vss_y = (vss[1] + vss[3]) / 2
    block.label("met1", "VSS", 0.3, vss_y)
    for name, w, l, y in (("VBN", 1.0, 4.0, -4.0), ("VBL", 1.0, 1.0, -4.0), ("VCAS", 0.42, 8.0, -3.42)):
        x = taps[name] - SD / 2
        drain, source = diode(block, x, y, w, l)
        middle = (drain[1] + drain[3]) / 2
        block.via(taps[name], middle, "li", "met1")
        block.box("met1", taps[name] - 0.17, middle, taps[name] + 0.17, drain_y)
        block.label("met1", name, taps[name], middle)
        block.box("li", source[0], ground[3] - 0.1, source[2], source[3])

    # VBN hold capacitor over the units
    plate, top = block.mim(2.5, 6.0, 8.0, 8.0)
    block.box("met3", 1.6, 6.0, plate[0] + 0.1, 6.6)
    block.via(2.0, 6.3, "met2", "met3")
    block.box("met2", 1.81, vss_y, 2.19, 6.3)
    block.via(2.0, vss_y, "met1", "met2")
    block.via(taps["VBN"], -1.0, "met1", "met4")
    block.box("met4", taps["VBN"] - 0.25, -1.0, taps["VBN"] + 0.25, top[1] + 0.1)
    block.pins["VBN_PLATE"] = (taps["VBN"], -1.0)
    block.pins["CAP_CORNER"] = (plate[2], plate[3])
    return block


def guard_ring(block, x0, y0, x1, y1, width=0.42):
    """p+ substrate ring of the given width around the inner box, li over its contacts."""
    for box in ((x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
                (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)):
        block.box("tap", *box)
    # Put the cuts along the top and bottom on a fixed grid, so rings that share a side overlap cut for cut.
    pitch = sum(CUTS["licon"])
    first = math.ceil((x0 - width + 0.12) / pitch - 1e-6)
    last = math.floor((x1 + width - 0.12 - CUTS["licon"][0]) / pitch + 1e-6)
    for y in (y0 - width / 2, y1 + width / 2):
        for index in range(first, last + 1):
            x = index * pitch
            block.box("licon", x, y - 0.085, x + 0.17, y + 0.085)
    for box in ((x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)):
        block.cuts("licon", box[0] + 0.12, box[1] + 0.12, box[2] - 0.12, box[3] - 0.12)
    inset = 0.04
    block.box("li", x0 - width + inset, y0 - width + inset, x1 + width - inset, y0 - inset)
    block.box("li", x0 - width + inset, y1 + inset, x1 + width - inset, y1 + width - inset)
    block.box("li", x0 - width + inset, y0 - width + inset, x0 - inset, y1 + width - inset)
    block.box("li", x1 + inset, y0 - width + inset, x1 + width - inset, y1 + width - inset)
    block.box("psdm", x0 - width - 0.125, y0 - width - 0.125, x1 + width + 0.125, y0 + 0.125)
    block.box("psdm", x0 - width - 0.125, y1 - 0.125, x1 + width + 0.125, y1 + width + 0.125)
    block.box("psdm", x0 - width - 0.125, y0 - 0.125, x0 + 0.125, y1 + 0.125)
    block.box("psdm", x1 - 0.125, y0 - 0.125, x1 + width + 0.125, y1 + 0.125)
    return (x0 - width, y0 - width, x1 + width, y1 + width)


def well_diode(block, x, y, w, l=0.35):
    """pfet_01v8_lvt diode, channel up from (x, y), in its own n-well with gate, drain and well tied, inside a
    guard ring.

    Returns the source li strip, the centre of the well tap (the cathode), the well box and the ring's outer box.
    """
    strips, gates = block.mos(x, y, w, l, kind="p", lvt=True)
    source, drain = strips
    gate = gates[0]
    pad = (x + w + 0.4, (gate[1] + gate[3]) / 2)
    block.box("poly", gate[2] - 0.01, gate[1], pad[0], gate[3])
    block.poly_contact(*pad)
    block.box("li", pad[0] - 0.165, pad[1], pad[0] + 0.165, drain[3])
    block.box("li", drain[2] - 0.1, drain[1], pad[0] + 0.165, drain[3])
    top = y + l + 2 * SD
    body = block.ntap(x, top + 0.38, x + w, top + 0.8)
    block.box("li", body[0], drain[1], body[2], body[3])
    well = block.box("nwell", x - 0.21, y - 0.21, x + w + 0.21, top + 1.01)
    ring = guard_ring(block, well[0] - 0.6, well[1] - 0.6, well[2] + 0.6, well[3] + 0.6)
    return source, (x + w / 2, top + 0.59), well, ring


def tap_strip(block, x0, y0, x1, y1):
    """Substrate tap strip with its contacts and li, implant included."""
    block.box("tap", x0, y0, x1, y1)
    block.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    block.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    return block.box("li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)


def detector():
    block = Block("envelope_detector")

    # pump diodes under the hold capacitor, XD1 at the right
    # Each ring shares its side with the next one, so the shared strips carry identical contacts.
    row_y = 7.0
    pitch = 2.0 + 2 * 1.23 - 0.42
    places = {"XD3": 14.6, "XD2": 14.6 + pitch, "XD1": 14.6 + 2 * pitch}
    diodes = {name: well_diode(block, x, row_y, 2.0) for name, x in places.items()}
    source_y = row_y + 0.155
    shared = {pair: (diodes[pair[0]][3][2] + diodes[pair[1]][3][0]) / 2 for pair in (("XD3", "XD2"), ("XD2", "XD1"))}

    # XD1's well dips below VSS, so its junction to the substrate is listed for the extraction
    block.junctions.append(("XJ1", "VSS", "n1", diodes["XD1"][2]))

    # XD1 from VSS
    source = diodes["XD1"][0]
    ring = diodes["XD1"][3]
    block.box("li", source[0] + 0.5, ring[1] + 0.1, source[2] - 0.5, source[3])

    # n1 and n2 along the row, each from a cathode tap to the next source
    for upper, lower, pair in (("XD1", "XD2", ("XD2", "XD1")), ("XD2", "XD3", ("XD3", "XD2"))):
        tap = diodes[upper][1]
        into = (places[lower] + 1.0, source_y)
        middle = shared[pair]
        block.via(*tap, "li", "met1")
        block.via(*into, "li", "met1")
        block.box("met1", middle - 0.115, tap[1] - 0.115, tap[0], tap[1] + 0.115)
        block.box("met1", middle - 0.115, into[1] - 0.115, middle + 0.115, tap[1] + 0.115)
        block.box("met1", into[0], into[1] - 0.115, middle + 0.115, into[1] + 0.115)

    # capacitors
    peak_cap = block.mim(14.7, 5.0, 10.0, 10.0)
    pump_cap = block.mim(14.7, 16.8, 10.0, 10.0)
    second_cap = block.mim(6.0, 22.0, 5.0, 5.0)
    edge_cap = block.mim(1.2, 19.2, 3.2, 3.2)

    # n1 up the right side to the pump capacitor's bottom plate
    # The plate is reached from its side because a met3 tab between the two large plates would sit within 1.34 um
    # of the hold capacitor.
    n1 = diodes["XD1"][1]
    side = (25.6, 17.5)
    block.via(*n1, "li", "met2")
    block.box("met2", n1[0], n1[1] - 0.15, side[0] + 0.15, n1[1] + 0.15)
    block.box("met2", side[0] - 0.15, n1[1] - 0.15, side[0] + 0.15, side[1])
    block.via(*side, "met2", "met3")
    block.box("met3", pump_cap[0][2] - 0.1, side[1] - 0.25, side[0] + 0.25, side[1] + 0.25)

    # n2 down and up to the hold capacitor's top plate
    # The stack stays 1.7 um off the capacitor, since a free met3 pad must keep 1.2 um from any bottom plate.
    middle = shared[("XD3", "XD2")]
    stack_y = 5.0 - 1.7
    block.box("met1", middle - 0.115, stack_y, middle + 0.115, source_y)
    block.via(middle, stack_y, "met1", "met4")
    block.box("met4", middle - 0.25, stack_y - 0.25, middle + 0.25, peak_cap[1][1] + 0.3)

    # hold capacitor's bottom plate to the XD3 ring
    ring = diodes["XD3"][3]
    plate_x = ring[0] + 0.21
    block.via(plate_x, 9.2, "li", "met3")
    block.box("met3", plate_x - 0.25, 8.95, peak_cap[0][0] + 0.1, 9.45)

    # n3 from XD3 to the second pump capacitor and XD4
    n3 = diodes["XD3"][1]
    riser = 10.5
    block.via(*n3, "li", "met2")
    block.box("met2", riser - 0.15, n3[1] - 0.15, n3[0], n3[1] + 0.15)
    block.box("met2", riser - 0.15, n3[1] - 0.15, riser + 0.15, 21.3)
    block.via(riser, 21.3, "met2", "met3")
    block.box("met3", riser - 0.25, 21.05, riser + 0.25, second_cap[0][1] + 0.1)

    # last diode, narrow so little carrier reaches ENV
    last_x, last_y = 7.8, 12.2
    source, env_tap, _, ring = well_diode(block, last_x, last_y, 0.42)
    last_source = (last_x + 0.21, last_y + 0.155)
    block.via(*last_source, "li", "met2")
    block.box("met2", last_source[0], last_source[1] - 0.15, riser + 0.15, last_source[1] + 0.15)

    # substrate tap row and column, VSS
    row = tap_strip(block, 0.2, 9.58, diodes["XD3"][3][0], 10.0)
    block.box("li", row[2] - 0.1, row[1], diodes["XD3"][3][0] + 0.2, row[3])
    column = tap_strip(block, 0.2, 10.0, 0.62, 16.6)
    block.box("li", column[0], row[1], column[2], column[3])
    block.cuts("mcon", column[0], column[1] + 0.1, column[2], column[3] - 0.1)
    block.box("met1", 0.2, column[1], 0.62, column[3])
    block.label("met1", "VSS", 0.41, 12.0)
    block.box("li", ring[0] + 0.13, row[1], ring[0] + 0.43, ring[1] + 0.2)

    # bleed, two fingers about ENV
    bleed, gates = block.mos(1.6, 12.0, 8.0, 1.0, nf=2, kind="n")
    for gate in gates:
        block.box("poly", 1.0, gate[1], gate[0] + 0.01, gate[3])
    block.box("poly", 1.0, gates[0][1], 1.33, gates[1][3])
    bias = (1.165, (bleed[1][1] + bleed[1][3]) / 2)
    block.poly_contact(*bias)

    # switch under the bleed, at its source
    bottom, top, pad = switch(block, 2.0, 10.9)
    block.box("nsdm", 2.0 - 0.125, 11.5, 2.42 + 0.125, 12.0)
    block.box("li", top[0], top[1], top[2], bleed[0][3])
    block.box("li", bottom[0], row[3] - 0.1, bottom[2], bottom[3])
    switched_x = 1.9
    for strip in (bleed[0], bleed[2]):
        block.via(switched_x, (strip[1] + strip[3]) / 2, "li", "met1")
    block.box("met1", switched_x - 0.115, (bleed[0][1] + bleed[0][3]) / 2,
              switched_x + 0.115, (bleed[2][1] + bleed[2][3]) / 2)

    # trickle across, above the bleed
    trickle, poly = block.mos(1.6, 15.6, 0.42, 2.0, kind="n", across=True)
    trickle_pad = ((poly[0][0] + poly[0][2]) / 2, 16.6)
    block.box("poly", trickle_pad[0] - 0.165, poly[0][3] - 0.01, trickle_pad[0] + 0.165, trickle_pad[1])
    block.poly_contact(*trickle_pad)
    block.box("li", bias[0] - 0.165, bias[1], bias[0] + 0.165, trickle_pad[1] + 0.165)
    block.box("li", bias[0] - 0.165, trickle_pad[1] - 0.165, trickle_pad[0], trickle_pad[1] + 0.165)
    trickle_vss = ((trickle[0][0] + trickle[0][2]) / 2, 15.81)
    block.via(*trickle_vss, "li", "met1")
    block.box("met1", 0.2, trickle_vss[1] - 0.17, trickle_vss[0], trickle_vss[1] + 0.17)

    # ENV: last diode, bleed and trickle drains, coupling capacitor's top plate
    # Take the bleed's drain out past the end of its diffusion, so the ENV wire crosses none of the gates.
    env_x = 5.95
    env_stack = 17.0
    drain_y = (bleed[1][1] + bleed[1][3]) / 2
    block.box("li", bleed[1][2] - 0.1, bleed[1][1], env_x + 0.165, bleed[1][3])
    block.via(*env_tap, "li", "met1")
    block.via(env_x, drain_y, "li", "met1")
    block.box("met1", env_x - 0.115, env_tap[1] - 0.115, env_tap[0], env_tap[1] + 0.115)
    block.box("met1", env_x - 0.175, drain_y - 0.175, env_x + 0.175, env_stack)
    trickle_drain = ((trickle[1][0] + trickle[1][2]) / 2, 15.81)
    block.via(*trickle_drain, "li", "met1")
    block.box("met1", trickle_drain[0], trickle_drain[1] - 0.115, env_x, trickle_drain[1] + 0.115)
    block.via(env_x, env_stack, "met1", "met4")
    block.box("met4", 3.8, env_stack - 0.25, env_x + 0.25, env_stack + 0.25)
    block.box("met4", 3.8, env_stack - 0.25, 4.3, edge_cap[1][1] + 0.3)

    # VBL from the lower edge to the bleed and trickle gates
    vbl = (20.265, 0.45)
    block.box("met3", vbl[0] - 0.15, 0.0, vbl[0] + 0.15, vbl[1] + 0.25)
    block.via(*vbl, "met2", "met3")
    block.box("met2", bias[0] - 0.15, vbl[1] - 0.15, vbl[0], vbl[1] + 0.15)
    block.box("met2", bias[0] - 0.15, vbl[1], bias[0] + 0.15, bias[1])
    block.via(*bias, "li", "met2")
    block.label("met3", "VBL", vbl[0], 0.15)

    # VCAS is not used inside
    block.box("met3", 19.315, 0.0, 19.615, 0.85)
    block.label("met3", "VCAS", 19.465, 0.15)

    # STROBE from the left edge down to the switch
    block.via(*pad, "li", "met4")
    strobe_y = 16.53
    block.box("met4", 0.0, strobe_y - 0.15, pad[0] + 0.15, strobe_y + 0.15)
    block.box("met4", pad[0] - 0.15, pad[1], pad[0] + 0.15, strobe_y + 0.15)
    block.label("met4", "STROBE", 0.1, strobe_y)

    # SIN on the coupling capacitor's bottom plate
    sin = (0.3, 20.8)
    block.box("met3", 0.0, sin[1] - 0.25, edge_cap[0][0] + 0.1, sin[1] + 0.25)
    block.via(*sin, "met3", "met4")
    block.label("met4", "SIN", *sin)

    # RF from the upper edge to both pump plates
    rf = (13.035, 28.51)
    block.box("met3", 12.785, 28.21, 13.285, 28.8)
    block.via(*rf, "met3", "met4")
    block.box("met4", second_cap[1][2] - 0.5, 28.25, pump_cap[1][0] + 0.5, 28.75)
    block.box("met4", second_cap[1][2] - 0.5, second_cap[1][3] - 0.3, second_cap[1][2], 28.75)
    block.box("met4", pump_cap[1][0], pump_cap[1][3] - 0.3, pump_cap[1][0] + 0.5, 28.75)
    block.label("met3", "RF", 13.035, 28.6)

    # VDD is not used inside
    block.box("met2", 0.0, 24.3, 0.4, 24.7)
    block.label("met2", "VDD", 0.2, 24.5)
    return block


def contact(block, x, y):
    """mcon on li with a narrow met1 pad, for strips too close for the square pad."""
    block.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    block.box("met1", x - 0.13, y - 0.185, x + 0.13, y + 0.185)


def via12(block, x, y):
    """via with met1 and met2 pads the width of a 0.26 um wire."""
    block.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    block.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    block.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def run(block, layer, start, end):
    """Straight 0.26 um wire between two points on one axis."""
    (x0, y0), (x1, y1) = start, end
    assert x0 == x1 or y0 == y1, (layer, start, end)
    block.box(layer, min(x0, x1) - 0.13, min(y0, y1) - 0.13, max(x0, x1) + 0.13, max(y0, y1) + 0.13)


def gate_pad(block, gate, x, y):
    """Poly contact at (x, y) joined to a gate by a stem along the gate and a bar across to the pad."""
    x0, y0, x1, y1 = gate
    block.box("poly", x0, min(y0, y), x1, max(y1, y))
    block.box("poly", min(x0, x - 0.165), y - 0.165, max(x1, x + 0.165), y + 0.165)
    block.poly_contact(x, y)


def centre(box):
    return (box[0] + box[2]) / 2


def schmitt():
    block = Block("schmitt")
    low, high = 1.5, 3.75    # bottoms of the NMOS and PMOS rows

    # substrate tap along the bottom
    # The tap stands 0.3 um in from the lower edge, so that its implant keeps its spacing from the integrator below.
    ground = block.ptap(0.3, 0.3, 16.5, 0.72)

    # VDD well, long PMOS units and the PMOS row
    block.box("nwell", 0.1, 3.2, 21.1, 13.6)
    supply = block.ntap(0.4, 5.8, 20.92, 6.22)

    # bias sources XPG (VG) and XPL (VBNL), one gate sheet on VBP
    lower, _ = block.mos(0.3, 6.6, 3.0, 20.0, kind="p", across=True)
    upper, _ = block.mos(0.3, 10.4, 3.0, 20.0, kind="p", across=True)
    block.box("poly", 0.61, 6.47, 20.61, 13.53)
    block.poly_contact(19.0, 10.0)
    block.via(19.0, 10.0, "li", "met2")
    run(block, "met2", (19.0, 10.0), (30.37, 10.0))
    block.label("met2", "VBP", 30.3, 10.0)
    block.box("li", 20.68, 6.18, 20.85, 13.42)

    # input fingers and replica, a dummy at each end, XF1 beside XMR on the side of the switch
    fingers = ["dummy", "XF2", "XF3", "XF4", "XMR", "XF1", "dummy"]
    drains = {}
    for index, name in enumerate(fingers):
        x = 0.9 + 1.5 * index
        strips, gates = block.mos(x, high, 0.42, 0.35, kind="p", across=True)
        pad = (centre(gates[0]), high - 0.36)
        gate_pad(block, gates[0], *pad)
        block.box("li", x + 0.07, high + 0.42, x + 0.24, supply[1] + 0.05)
        if name == "dummy":
            block.box("li", x + 0.07, pad[1] - 0.165, pad[0] + 0.165, pad[1] + 0.165)
            block.box("li", x + 0.07, pad[1] - 0.165, x + 0.24, high)
            block.box("li", x + 0.73, high + 0.42, x + 0.9, supply[1] + 0.05)
        elif name == "XMR":
            block.box("li", pad[0] - 0.165, pad[1] - 0.165, x + 0.9, pad[1] + 0.165)
            block.box("li", x + 0.73, pad[1] - 0.165, x + 0.9, high)
        else:
            block.box("li", pad[0] - 0.085, 2.865, pad[0] + 0.085, pad[1])
        drains[name] = (x + 0.815, high + 0.21)
        contact(block, *drains[name])
    block.box("li", 2.8, 2.865, 9.05, 3.035)
    block.box("hvtp", 0.72, high - 0.18, 11.05, high + 0.6)
    block.box("psdm", 0.775, high - 0.125, 19.995, high + 1.805)

    # hysteresis switch XSW and clamp XK
    sw, gates = block.mos(11.6, high, 0.42, 0.15, kind="p", across=True)
    sw_pad = (centre(gates[0]), high - 0.36)
    gate_pad(block, gates[0], *sw_pad)
    clamp, gates = block.mos(12.75, high, 1.5, 0.45, kind="p", lvt=True, across=True)
    clamp_pad = (centre(gates[0]), high - 0.36)
    gate_pad(block, gates[0], *clamp_pad)
    block.box("li", 12.13, 3.875, 12.99, 4.045)
    block.box("li", 13.48, 3.875, 14.05, 4.045)
    contact(block, 11.755, 3.96)
    contact(block, 12.56, 3.96)
    contact(block, 13.9, 3.96)
    contact(block, *sw_pad)

    # skewed inverter XI1 and output inverter XI2, NMOS under PMOS
    inverters = {}
    for name, x, wp in (("XI1", 14.3, 1.68), ("XI2", 15.6, 0.84)):
        pmos, _ = block.mos(x, high, wp, 0.15, kind="p", across=True)
        nmos, _ = block.mos(x, low, 0.42, 0.15, kind="n", across=True)
        block.box("poly", x + 0.31, low + 0.42, x + 0.46, high)
        gate_pad(block, (x + 0.31, low + 0.42, x + 0.46, high), x + 0.1, 2.83)
        block.box("li", nmos[0][0], ground[3] - 0.05, nmos[0][2], low)
        block.box("li", pmos[0][0], high + wp, pmos[0][2], supply[1] + 0.05)
        inverters[name] = (nmos, pmos)
    block.box("li", 14.83, 1.92, 15.0, high)
    block.box("li", 16.13, 1.055, 16.3, high)
    block.box("hvtp", 14.12, high - 0.18, 16.55, high + 1.86)

    # gap restore switches XRSN under XRSP, their strips joined: IN on the left, RW on the right
    restore_n, gates = block.mos(16.9, low, 0.42, 0.15, kind="n", across=True)
    gate_pad(block, gates[0], 17.0, low - 0.36)
    restore_p, gates = block.mos(16.9, high, 0.42, 0.15, kind="p", across=True)
    restore_p_gate = gates[0]
    for index in (0, 1):
        block.box("li", restore_n[index][0], low + 0.4, restore_n[index][2], high + 0.02)
    block.box("li", 17.43, 0.865, 17.6, low)

    # kick clamp XRC over the restore pair, IN on the left
    kick, gates = block.mos(18.1, high, 0.42, 1.0, kind="p", lvt=True, across=True)
    kick_pad = (centre(gates[0]), high - 0.36)
    gate_pad(block, gates[0], *kick_pad)
    contact(block, *kick_pad)

    # restore pair XRNA and XRNB (IN, RX, IN) and XRNC (RW below, RY above), gates on VG
    pair, gates = block.mos(18.1, low, 2.0, 0.5, nf=2, kind="n", lvt=True, across=True)
    pair_pads = [(centre(gate), low - 0.36) for gate in gates]
    for gate, pad in zip(gates, pair_pads):
        gate_pad(block, gate, *pad)
    wide, gates = block.mos(20.4, low, 2.0, 0.5, kind="n", lvt=True)
    wide_pad = (22.76, (gates[0][1] + gates[0][3]) / 2)
    block.box("poly", gates[0][2] - 0.01, gates[0][1], wide_pad[0], gates[0][3])
    block.poly_contact(*wide_pad)
    block.box("li", wide_pad[0] - 0.085, 1.055, wide_pad[0] + 0.085, wide_pad[1])
    block.box("li", pair_pads[0][0], 1.055, wide_pad[0] + 0.085, 1.225)
    block.box("lvtn", 18.23, 1.19, 22.71, 2.81)
    block.box("nsdm", 14.175, low - 0.125, 22.525, low + 1.125)

    # load cascode XLC beside XSW, gate below
    cascode, gates = block.mos(10.6, low, 1.3, 0.15, kind="n", lvt=True, across=True)
    cascode_pad = (centre(gates[0]), low - 0.36)
    gate_pad(block, gates[0], *cascode_pad)
    contact(block, *cascode_pad)

    # gap-state load XLX and its switch XLS, left of XLC on one diffusion
    # XLX shares XLC's drain and NS is diffusion only, which keeps wiring off both nodes. Magic wants 0.415 um
    # between an lvt and a standard gate on one diffusion, and XLX's gate stands 0.93 um from XLC's.
    block.box("diff", 7.49, low, 10.6, low + 0.42)
    block.box("nsdm", 7.365, low - 0.125, 10.6, low + 1.125)
    block.box("poly", 8.48, low - 0.13, 9.98, low + 0.55)

    # VBNL: XLX's gate over to XLC's pad on poly
    block.box("poly", 9.65, 0.975, 9.98, low)
    block.box("poly", 9.65, 0.975, cascode_pad[0], 1.305)

    # XLS, source down to the tap
    switch_gate = block.box("poly", 7.8, low - 0.13, 7.95, low + 0.55)
    switch_pad = (8.08, 1.17)
    gate_pad(block, switch_gate, *switch_pad)
    block.cuts("licon", 7.56, low + 0.06, 7.73, low + 0.36)
    block.box("li", 7.56, ground[3] - 0.05, 7.73, low + 0.44)

    # FC: XF1 along met2 to XLC, the XSW and XK strips, then li across to XI1's gate
    # The met2 passes above XLX's gate end, which would otherwise add to FC.
    block.box("li", 10.67, low + 1.0, 10.84, 2.92)
    block.box("li", 12.43, 2.745, 12.69, 3.5)
    block.box("li", 12.47, 3.4, 12.64, 4.045)
    block.box("li", 12.47, 2.745, 14.4, 2.915)
    run(block, "met1", (9.215, 2.75), drains["XF1"])
    contact(block, 10.755, 2.75)
    for x in (9.215, 10.755, 12.56):
        via12(block, x, 2.75)
    contact(block, 12.56, 3.2)
    run(block, "met1", (12.56, 2.75), (12.56, 3.2))
    run(block, "met2", (9.215, 2.75), (12.56, 2.75))

    # OUTB: XI1's drains to XI2's gate on li, to XSW's gate on met2, and XI2's gate on poly over to XRSP's
    block.box("li", 14.83, 2.745, 15.7, 2.915)
    contact(block, 14.915, 2.1)
    run(block, "met1", (sw_pad[0], 2.1), sw_pad)
    for x in (sw_pad[0], 14.915):
        via12(block, x, 2.1)
    run(block, "met2", (sw_pad[0], 2.1), (14.915, 2.1))
    block.box("poly", 15.91, high + 0.84, 16.06, high + 1.2)
    block.box("poly", 15.91, high + 0.97, restore_p_gate[2], high + 1.2)
    block.box("poly", restore_p_gate[0], restore_p_gate[3], restore_p_gate[2], high + 1.2)

    # OUT: XI2's drains to XRSN's gate, then along the lower edge on met4 to the pin
    block.box("li", 16.13, 1.055, 17.0, 1.225)
    block.via(16.215, 3.0, "li", "met4")
    block.box("met4", 16.065, 0.45, 16.365, 3.0)
    block.box("met4", 16.065, 0.45, 29.95, 0.75)
    block.box("met4", 29.65, 0.45, 29.95, 1.71)
    block.via(29.8, 1.71, "met1", "met4")
    block.box("met1", 29.67, 1.58, 30.5, 1.84)
    block.label("met1", "OUT", 30.4, 1.71)

    # OUT on to XLS's gate, the met4 strip carried left
    # The stack sits low because the VM capacitor needs 1.34 um to any other met3.
    block.via(*switch_pad, "li", "met4")
    block.box("met4", 7.83, 0.45, 16.065, 0.75)
    block.box("met4", 7.83, 0.45, 8.33, 1.42)

    # PD: XF2, XF3, XF4 and XSW
    # PD runs on met1 to stay clear of the VDD plate above it.
    for x in (3.215, 4.715, 6.215, 11.755):
        run(block, "met1", (x, 3.96), (x, 4.5))
    run(block, "met1", (3.215, 4.5), (11.755, 4.5))

    # IN: finger gates along met2 to the switch strips, across to the pair and XRC on met1 and li
    # The drop from the finger gates runs over XLX's gate, clear of NS.
    contact(block, 8.62, 2.95)
    run(block, "met1", (8.62, 1.28), (8.62, 2.95))
    contact(block, 17.055, 1.7)
    run(block, "met1", (17.055, 1.28), (17.055, 1.7))
    for x in (8.62, 17.055):
        via12(block, x, 1.28)
    run(block, "met2", (8.62, 1.28), (17.055, 1.28))
    contact(block, 17.055, 2.9)
    contact(block, 18.255, 2.9)
    run(block, "met1", (17.055, 2.9), (18.255, 2.9))
    block.box("li", 18.17, low + 0.9, 18.34, high + 0.1)
    block.box("li", 18.17, 2.815, 19.96, 2.985)
    block.box("li", 19.79, low + 0.9, 19.96, 2.985)

    # take IN out to the right edge on met4, above the restore wiring
    block.via(19.875, 2.9, "li", "met4")
    block.box("met4", 19.725, 2.75, 30.5, 3.05)
    block.label("met4", "IN", 30.4, 2.9)

    # RW: switch strips to XRNC on met1 under the pair
    contact(block, 17.515, 0.95)
    run(block, "met1", (17.515, 0.95), (20.7, 0.95))
    contact(block, 20.7, 1.655)
    run(block, "met1", (20.7, 0.95), (20.7, 1.655))

    # VG: XPG's drain down the left edge, to XNG and along the lower edge to the restore gates
    diode_strips, gates = block.mos(4.1, low, 1.0, 0.5, kind="n", lvt=True, across=True)
    diode_pad = (centre(gates[0]), low - 0.36)
    gate_pad(block, gates[0], *diode_pad)
    block.box("li", diode_pad[0] - 0.165, diode_pad[1] - 0.165, 5.15, diode_pad[1] + 0.165)
    block.box("li", 4.98, diode_pad[1] - 0.165, 5.15, low)
    block.box("li", diode_pad[0], 1.055, 5.685, 1.225)
    contact(block, 0.455, 7.0)
    run(block, "met1", (0.455, 0.75), (0.455, 7.0))
    run(block, "met1", (0.455, 0.75), (5.6, 0.75))
    run(block, "met1", (5.6, 0.3), (5.6, 1.14))
    contact(block, 5.6, 1.14)
    via12(block, 5.6, 0.3)
    run(block, "met2", (5.6, 0.3), (21.5, 0.3))
    run(block, "met2", (21.5, 0.3), (21.5, 0.8))
    via12(block, 21.5, 0.8)
    block.box("li", 21.335, 0.835, 21.665, 1.165)
    contact(block, 21.5, 1.0)

    # RX: pair's middle strip to XRPA and XRPB on met2
    contact(block, 19.065, 1.7)
    run(block, "met1", (19.065, 1.4), (19.065, 1.7))
    via12(block, 19.065, 1.4)

    # RY: XRNC to XRPC on met2
    contact(block, 22.1, 2.465)
    via12(block, 22.1, 2.465)
    run(block, "met2", (22.1, 2.465), (27.455, 2.465))

    # VSS from XK down to the tap and up to the VBNL capacitor's plate
    contact(block, 13.9, 0.51)
    run(block, "met1", (13.9, 0.23), (13.9, 3.96))
    run(block, "met1", (13.9, 3.96), (13.9, 4.3))
    block.via(13.9, 4.3, "met1", "met3")
    block.box("met3", 13.75, 4.3, 14.05, 6.3)
    block.box("met1", 13.77, 0.1, 30.5, 0.36)

    # VSS from XRC up to the same plate
    block.via(19.565, 3.96, "li", "met3")
    block.box("met3", 19.415, 3.96, 19.715, 6.3)

    # VM restore group in its own well, all gates on VGP
    block.box("nwell", 23.5, 1.2, 29.1, 5.6)
    group, gates = block.mos(23.9, 2.0, 3.0, 0.5, nf=3, kind="p", lvt=True, across=True)
    wide_p, wide_gate = block.mos(27.3, 2.0, 2.0, 0.5, kind="p", lvt=True, across=True)
    block.box("poly", gates[0][0], 1.475, wide_gate[0][2], 1.87)
    block.poly_contact(24.46, 1.64)
    block.box("li", 23.97, 1.475, 24.625, 1.805)
    block.box("li", 23.97, 1.475, 24.14, 2.0)
    well_tap = block.ntap(23.7, 4.8, 28.7, 5.22)
    for x, bottom in ((24.865, 3.0), (26.485, 3.0), (28.265, 4.0)):
        block.box("li", x - 0.085, bottom, x + 0.085, well_tap[1] + 0.05)
    block.box("li", 25.59, 1.4, 25.76, 2.0)
    block.box("li", 25.51, 1.235, 25.84, 1.565)
    contact(block, 25.675, 1.4)
    via12(block, 25.675, 1.4)
    run(block, "met2", (19.065, 1.4), (25.675, 1.4))
    contact(block, 27.455, 2.465)
    via12(block, 27.455, 2.465)

    # VGP: XQG's drain along met2 to the kick clamp's gate and up to XSG's drain
    contact(block, 24.055, 2.5)
    run(block, "met1", (24.055, 2.5), (24.055, 4.6))
    run(block, "met1", kick_pad, (kick_pad[0], 4.6))
    run(block, "met1", (21.0, 4.6), (21.0, 9.2))
    for x in (kick_pad[0], 21.0, 24.055):
        via12(block, x, 4.6)
    run(block, "met2", (kick_pad[0], 4.6), (24.055, 4.6))

    # bias sinks: XSRA and XSRB, XSG and XNL, sources in the middle, then XL1 to XL4 with NT in the middle
    rows = {}
    for name, y in (("R1", 7.1), ("R2", 8.7), ("R3", 10.3), ("R4", 11.9)):
        rows[name], _ = block.mos(21.44, y, 2.0, 4.0, nf=2, kind="n", across=True)
    left = (21.75, 25.75)
    right = (26.06, 30.06)
    block.box("poly", left[0], 6.575, left[1], 9.83)
    block.box("poly", right[0], 6.575, right[1], 8.23)
    block.box("poly", left[0], 6.575, right[1], 6.97)
    block.box("poly", left[0], 10.17, left[1], 13.425)
    block.box("poly", right[0], 8.57, right[1], 13.425)
    block.box("poly", left[0], 13.03, right[1], 13.425)
    block.box("nsdm", 21.315, 6.975, 30.495, 13.025)
    block.box("li", 25.82, 7.08, 25.99, 9.72)
    block.box("li", 25.82, 10.28, 25.99, 12.92)
    block.box("li", 21.51, 11.3, 21.68, 11.9)
    block.box("li", 30.13, 11.3, 30.3, 11.9)

    # VBN under the sinks
    block.poly_contact(29.7, 6.74)
    contact(block, 29.7, 6.74)
    via12(block, 29.7, 6.74)
    run(block, "met2", (29.7, 6.74), (30.37, 6.74))
    block.label("met2", "VBN", 30.3, 6.74)

    # XNL's drain to its gate between R2 and R3
    block.poly_contact(29.7, 10.0)
    block.box("li", 29.7, 9.915, 30.3, 10.085)
    block.box("li", 30.13, 9.7, 30.3, 10.085)

    # VM across R1, up from the restore group's well tap
    for x in (21.595, 30.215):
        contact(block, x, 7.6)
        via12(block, x, 7.6)
    run(block, "met2", (21.595, 7.6), (30.215, 7.6))
    block.via(28.2, 5.01, "li", "met1")
    run(block, "met1", (28.2, 5.01), (28.2, 7.6))
    via12(block, 28.2, 7.6)

    # VM: XMR down to XNG, XK's gate and the restore group's tap on met4 from the capacitor's plate
    run(block, "met1", (7.715, 3.39), drains["XMR"])
    run(block, "met1", (4.255, 3.39), (7.715, 3.39))
    run(block, "met1", (4.255, 1.66), (4.255, 3.39))
    block.via(*clamp_pad, "li", "met4")
    block.box("met4", 13.085, clamp_pad[1], 13.385, 5.05)
    block.via(25.2, 5.01, "li", "met4")
    block.box("met4", 10.3, 4.75, 25.45, 5.05)

    # VGP to R2
    contact(block, 21.595, 9.2)
    run(block, "met1", (21.0, 9.2), (21.595, 9.2))

    # NT: XLC on met3 under the rows, up beside the VM well to the load units' middle strip
    block.via(11.215, 1.75, "li", "met3")
    block.box("met3", 11.215, 1.6, 23.35, 1.9)
    block.box("met3", 23.05, 1.6, 23.35, 2.0)
    block.via(23.2, 1.9, "met1", "met3")
    run(block, "met1", (23.2, 1.9), (23.2, 10.8))
    run(block, "met1", (23.2, 10.8), (25.905, 10.8))
    contact(block, 25.905, 10.8)

    # VSS on the load units' outer strips, across R4 and down the right edge
    for x in (21.595, 30.215):
        contact(block, x, 12.4)
        via12(block, x, 12.4)
    run(block, "met2", (21.595, 12.4), (30.215, 12.4))
    run(block, "met1", (30.215, 9.2), (30.215, 12.4))

    # VSS: sink sources to a met3 riser on the right edge and the VBNL capacitor's plate
    contact(block, 25.905, 9.2)
    run(block, "met1", (25.905, 9.2), (30.37, 9.2))
    block.via(30.25, 9.2, "met1", "met3")
    block.box("met3", 30.1, 7.9, 30.4, 9.2)
    block.label("met1", "VSS", 30.3, 9.2)

    # VDD out along the right edge
    block.via(19.6, 6.01, "li", "met2")
    run(block, "met2", (19.6, 6.1), (30.37, 6.1))
    block.label("met2", "VDD", 30.3, 6.1)

    # VBNL: XPL, the sink gates and XCL's top plate, down the left edge and along the lower edge to XLC's gate
    block.via(0.455, 13.2, "li", "met2")
    block.poly_contact(22.2, 13.26)
    block.box("li", 21.485, 13.095, 22.2, 13.425)
    block.via(21.65, 13.26, "li", "met4")
    run(block, "met2", (0.455, 13.2), (21.65, 13.2))
    block.box("met4", 19.3, 12.76, 21.9, 13.51)
    run(block, "met2", (0.9, 0.7), (0.9, 13.2))
    block.box("met2", 0.265, 12.94, 1.03, 13.39)
    run(block, "met2", (0.9, 0.7), (cascode_pad[0], 0.7))
    via12(block, cascode_pad[0], 0.7)
    run(block, "met1", (cascode_pad[0], 0.7), cascode_pad)

    # VM capacitor over the fingers and XPL, bottom plate to VDD
    # The plate stays 1.34 um above the VM stack at XNG, as close as the MIM rules allow.
    plate, top = block.mim(0.5, 3.3, 10.0, 10.0)
    block.box("met3", plate[2] - 0.1, 5.6, 11.5, 6.2)
    block.via(11.2, 5.95, "li", "met3")
    block.via(4.255, 1.66, "li", "met4")
    block.box("met4", 4.005, 1.66, 4.505, top[1] + 0.1)

    # VBNL capacitor over XPG and XPL, bottom plate strapped to the VSS riser
    plate, top = block.mim(12.9, 6.2, 7.0, 7.0)
    block.box("met3", plate[2] - 0.1, 7.9, 30.4, 8.4)
    return block


KIT_GDS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_CELLS = {name: f"sky130_fd_sc_hd__{name}" for name in ("inv_1", "dfxtp_1", "dlygate4sd3_1", "tapvpwrvgnd_1")}
ROW_WIDTH = {"inv_1": 1.38, "dfxtp_1": 7.36, "dlygate4sd3_1": 3.68, "tapvpwrvgnd_1": 0.46}

# pin contacts of the kit cells, each inside its pin's li
KIT_PINS = {
    "inv_1": {"A": (0.485, 1.195), "Y": (0.885, 1.9), "Y_low": (0.885, 0.57)},
    "dlygate4sd3_1": {"A": (0.43, 1.445), "X": (3.4, 1.9)},
    "dfxtp_1": {"CLK": (0.265, 1.3), "D": (1.51, 0.85), "Q": (7.05, 2.0)},
}
WIDTH = {"met1": 0.23, "met2": 0.3, "met3": 0.3, "met4": 0.3}
LEVELS = ["li", "met1", "met2", "met3", "met4"]

# leaves that only the full top places
FRONT_END = ("envelope_detector", "schmitt")


def kit_cells():
    library = gdstk.read_gds(pathlib.Path(os.environ["PDK_ROOT"]) / KIT_GDS)
    cells = {cell.name: cell for cell in library.cells}
    return {name: cells[full] for name, full in KIT_CELLS.items()}


class Placed:
    """A cell reference and the map from the cell's coordinates to the parent's."""

    def __init__(self, parent, cell, origin, rotation=0, flip=False):
        self.origin = origin
        self.rotation = rotation
        self.flip = flip
        parent.cell.add(gdstk.Reference(cell, origin, rotation=math.radians(rotation), x_reflection=flip))

    def at(self, x, y):
        if self.flip:
            y = -y
        turns = {0: (x, y), 90: (-y, x), -90: (y, -x), 180: (-x, -y)}[self.rotation]
        return snap(self.origin[0] + turns[0]), snap(self.origin[1] + turns[1])


class Top(Block):
    def wire(self, layer, start, end):
        """Straight wire of the layer's width between two points on one axis, square ends past both."""
        half = WIDTH[layer] / 2
        (x0, y0), (x1, y1) = start, end
        assert x0 == x1 or y0 == y1, (layer, start, end)
        return self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def path(self, layers, *points):
        """Manhattan route through the points, alternating between two layers with a via at each bend."""
        for index, (start, end) in enumerate(zip(points, points[1:])):
            layer = layers[index % len(layers)]
            self.wire(layer, start, end)
            if 0 < index + 1 < len(points) - 1 and len(layers) > 1:
                bend = points[index + 1]
                self.via(*bend, *sorted((layer, layers[(index + 1) % len(layers)]), key=LEVELS.index))

    def contact(self, x, y):
        """mcon and met1 pad on a kit cell's li pin."""
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("met1", x - 0.175, y - 0.175, x + 0.175, y + 0.175)


def core(leaves, kit, front_end=None):
    """The demodulator's top cell, or with no front end the partial top that LVS can check alone."""
    name = "demod" if front_end else "demod_partial"
    top = Top(name)
    integrator_block, comparator_block, mirror_block = leaves["integrator"], leaves["comparator"], leaves["mirror_bank"]
    x0 = 0.2

    # place the comparator flipped under the integrator
    # Line the two VINT pins up so that VINT is one short met2 wire.
    (integrator_left, integrator_low), (integrator_width, integrator_high) = integrator_block.cell.bounding_box()
    (comparator_left, comparator_low), (comparator_width, comparator_high) = comparator_block.cell.bounding_box()
    (mirror_left, mirror_low), (mirror_right, _) = mirror_block.cell.bounding_box()
    offset = comparator_block.pins["VINT"][0] - integrator_block.pins["VINT"][0]
    integrator_x = x0 + max(-integrator_left, offset - comparator_left)
    comparator_x = integrator_x - offset
    comparator_y = comparator_high
    comparator = Placed(top, comparator_block.cell, (comparator_x, comparator_y), flip=True)
    comparator_right = comparator_x + comparator_width
    channel_y = comparator_y - comparator_low + 0.4
    integrator_y = channel_y + 0.4 - integrator_low
    integrator = Placed(top, integrator_block.cell, (integrator_x, integrator_y))
    integrator_right = integrator_x + integrator_width
    integrator_top = integrator_y + integrator_high

    # turn the mirror bank, bias diodes facing left
    mirror_x = integrator_right + 0.5 - mirror_low
    mirror = Placed(top, mirror_block.cell, (mirror_x, mirror_right), rotation=-90)
    mirror_top = mirror_right - mirror_left
    mirror_edge = mirror_x + mirror_low

    # mark the corridor columns between the integrator and the detector
    detector_left = snap(integrator_right + 2.5)
    strobe_x = snap(integrator_right + 0.185)
    dis_x = snap(strobe_x + 0.7)
    vbp_x = snap(strobe_x + 1.1)
    vbn_x = snap(strobe_x + 1.72)
    detector_bottom = mirror_top + 0.7
    schmitt_bottom = snap(integrator_top + 0.4)
    schmitt_edge = snap(x0 + 30.5)
    ceiling = 59.7
    label_y = 40.0

    # stack the logic rows between the comparator and the mirror bank
    # The rows keep their wells 1.27 um from the comparator's wells: the wide rows start above its VDD well and the
    # short row starts past its right end. Each pair of rows shares a rail, and the short row keeps the wide rows'
    # site grid so that the contacts on the shared rail line up.
    cells = {}

    def place(row, x, y, flip=False):
        for instance, kind in row:
            cells[instance] = (Placed(top, kit[kind], (x, y), flip=flip), kind)
            x += ROW_WIDTH[kind]

    pitch = 2.72
    site = ROW_WIDTH["tapvpwrvgnd_1"]
    base = 10.4
    strip_right = snap(mirror_edge - 0.415)
    wide = snap(strip_right - ROW_WIDTH["tapvpwrvgnd_1"] - ROW_WIDTH["dfxtp_1"])
    place([("enable", "inv_1"), ("reset", "inv_1"), ("tap0", "tapvpwrvgnd_1")], snap(wide + 3 * site), base, flip=True)
    place([("tap1", "tapvpwrvgnd_1"), ("flop", "dfxtp_1")], wide, base)
    place([("tap2", "tapvpwrvgnd_1"), ("delay1", "dlygate4sd3_1"), ("delay2", "dlygate4sd3_1")], wide,
          base + 2 * pitch, flip=True)
    place([("tap3", "tapvpwrvgnd_1"), ("delay3", "dlygate4sd3_1"), ("delay4", "dlygate4sd3_1")], wide,
          base + 2 * pitch)

    # The top tap's p implant would sit 0.33 um from the comparator's tap implant, under the 0.38 um rule, so the
    # gap between them is filled.
    top.box("psdm", comparator_right - 0.1, comparator_y - comparator_low - 0.65, wide, base + 3 * pitch + 0.19)

    # place the strobe inverter in the corridor beside the Schmitt trigger's output stage
    # The inverter sits at the end of a short OUT wire because GAP is driven by a few nA.
    strobe_row = snap(schmitt_bottom + 0.24)
    strobe_left = snap(integrator_right + 0.345)
    place([("strobe", "inv_1"), ("tap4", "tapvpwrvgnd_1")], strobe_left, strobe_row)

    def pin(instance, name):
        placed, kind = cells[instance]
        point = placed.at(*KIT_PINS[kind][name])
        top.contact(*point)
        return point

    def schmitt_pin(net):
        x, y = front_end["schmitt"].pins[net]
        return snap(x0 + x), snap(schmitt_bottom + y)

    # join VINT
    vint_low = comparator.at(*comparator_block.pins["VINT"])
    vint_high = integrator.at(*integrator_block.pins["VINT"])
    top.via(*vint_low, "met1", "met2")
    top.via(*vint_high, "met1", "met2")
    top.wire("met2", vint_low, vint_high)
    if front_end:
        top.label("met2", "VINT", *vint_low)

    # run VBN across the channel and up
    vbn_comparator = comparator.at(*comparator_block.pins["VBN"])
    vbn_mirror = mirror.at(*mirror_block.pins["VBN_PLATE"])
    vbn_top = schmitt_pin("VBN")[1] if front_end else ceiling
    top.via(*vbn_comparator, "met1", "met2")
    top.wire("met2", vbn_comparator, (vbn_comparator[0], channel_y))
    top.via(vbn_comparator[0], channel_y, "met2", "met4")
    top.path(["met4"], (vbn_comparator[0], channel_y), (vbn_mirror[0], channel_y), vbn_mirror)
    top.via(vbn_x, channel_y, "met3", "met4")
    top.wire("met3", (vbn_x, channel_y), (vbn_x, vbn_top))
    top.label("met3", "VBN", vbn_x, label_y)

    # run VBP to the corridor and integrator
    # The VBP and VBN columns are closer than two square pads allow, so the vias on them take narrow pads.
    vbp_mirror = mirror.at(*mirror_block.pins["VBP"])
    vbp_integrator = integrator.at(*integrator_block.pins["VBP_END"])
    vbp_top = schmitt_pin("VBP")[1] if front_end else ceiling
    top.via(*vbp_mirror, "met1", "met4")
    top.wire("met4", vbp_mirror, (vbp_x, vbp_mirror[1]))
    top.via(vbp_x, vbp_mirror[1], "met3", "met4", narrow=True)
    top.wire("met3", (vbp_x, vbp_mirror[1]), (vbp_x, vbp_top))
    top.via(*vbp_integrator, "met1", "met4")
    top.wire("met4", vbp_integrator, (vbp_x, vbp_integrator[1]))
    top.via(vbp_x, vbp_integrator[1], "met3", "met4", narrow=True)
    top.label("met3", "VBP", vbp_x, label_y)

    # bring VBL and VCAS up
    # The risers keep the MIM spacing from the mirror's capacitor.
    for index, net in enumerate(("VCAS", "VBL")):
        start = mirror.at(*mirror_block.pins[net])
        riser = snap(mirror.at(*mirror_block.pins["CAP_CORNER"])[0] + 1.8 + 0.8 * index)
        top.via(*start, "met1", "met4")
        top.wire("met4", start, (riser, start[1]))
        top.via(riser, start[1], "met3", "met4")
        top.wire("met3", (riser, start[1]), (riser, detector_bottom))
        top.label("met3", net, riser, detector_bottom - 0.2)

    # chain the delay cells
    for first, second in (("delay1", "delay2"), ("delay3", "delay4")):
        out = pin(first, "X")
        into = pin(second, "A")
        top.box("met1", out[0] - 0.1, out[1] - 0.115, into[0] + 0.07, out[1] + 0.115)
        top.box("met1", into[0] - 0.07, into[1], into[0] + 0.07, out[1] + 0.115)
    out = pin("delay2", "X")
    into = pin("delay3", "A")
    hop = snap(base + 2 * pitch + 0.66)
    top.via(*out, "met1", "met2")
    top.via(*into, "met1", "met2")
    top.path(["met2"], out, (out[0], hop), (into[0], hop), into)
    dclk = pin("delay4", "X")
    top.label("met1", "DCLK", *dclk)

    # run STROBE down the corridor to a spine over the rows' left ends
    driver = pin("strobe", "Y_low")
    drop = (driver[0], snap(integrator_top - 0.22))
    top.via(*driver, "met1", "met2")
    top.path(["met2"], driver, drop, (strobe_x, drop[1]))
    top.via(strobe_x, drop[1], "met2", "met4")
    branch_y = snap(base + 2 * pitch - 0.84)
    spine_x = snap(wide + 0.81)
    top.wire("met3", (strobe_x, drop[1]), (strobe_x, branch_y))
    top.via(strobe_x, branch_y, "met3", "met4")
    top.wire("met4", (strobe_x, branch_y), (spine_x, branch_y))
    top.via(spine_x, branch_y, "met2", "met4")
    loads = [pin("enable", "A"), pin("flop", "CLK"), pin("delay1", "A")]
    for point in loads:
        top.wire("met1", point, (spine_x, point[1]))
        via12(top, spine_x, point[1])
    top.wire("met2", (spine_x, loads[0][1]), (spine_x, branch_y))
    strobe_top = detector_left - 0.215
    top.wire("met4", (strobe_x, drop[1]), (strobe_top, drop[1]))
    top.label("met4", "STROBE", strobe_top, drop[1])

    # run EN along the comparator to its pin, and on to the reset inverter
    enable = pin("enable", "Y")
    reset_in = pin("reset", "A")
    top.box("met1", enable[0] - 0.1, enable[1] - 0.115, reset_in[0] + 0.07, enable[1] + 0.115)
    top.box("met1", reset_in[0] - 0.07, reset_in[1], reset_in[0] + 0.07, enable[1] + 0.115)
    en = comparator.at(*comparator_block.pins["EN"])
    top.via(*enable, "met1", "met3")
    top.via(*en, "met1", "met3")
    lane = snap(enable[1] + 0.3)
    top.path(["met3"], en, (en[0], lane), (enable[0], lane), enable)
    if front_end:
        top.label("met3", "EN", snap((en[0] + enable[0]) / 2), lane)

    # run DIS past the rows' right ends and over to the integrator's pin
    reset = pin("reset", "Y_low")
    dis = integrator.at(*integrator_block.pins["DIS"])
    top.via(*reset, "met1", "met2")
    top.wire("met2", reset, (dis_x, reset[1]))
    top.via(dis_x, reset[1], "met2", "met3")
    top.wire("met3", (dis_x, reset[1]), (dis_x, dis[1]))
    top.via(dis_x, dis[1], "met3", "met4")
    top.via(*dis, "met1", "met4")
    top.wire("met4", (dis_x, dis[1]), dis)
    if front_end:
        top.label("met4", "DIS", snap((dis[0] + dis_x) / 2), dis[1])

    # DEC leaves on met1 because the comparator's VSS return runs on met2 over its pin.
    dec = comparator.at(*comparator_block.pins["DEC"])
    data = pin("flop", "D")
    turn = (snap(comparator_right + 0.27), data[1])
    top.path(["met1"], dec, (turn[0], dec[1]), turn)
    top.via(*turn, "met1", "met3")
    top.via(*data, "met1", "met3")
    top.wire("met3", turn, data)
    if front_end:
        top.label("met3", "DEC", snap((turn[0] + data[0]) / 2), data[1])

    # label BIT
    bit = pin("flop", "Q")
    top.label("met1", "BIT", *bit)

    # label IREF and RANGE
    iref = mirror.at(*mirror_block.pins["IREF"])
    top.box("met1", iref[0] - 0.175, iref[1] - 0.175, iref[0] + 0.175, iref[1] + 0.175)
    top.label("met1", "IREF", *iref)
    bias_range = mirror.at(*mirror_block.pins["RANGE"])
    top.box("met2", bias_range[0] - 0.19, bias_range[1] - 0.19, bias_range[0] + 0.19, bias_range[1] + 0.19)
    top.label("met2", "RANGE", *bias_range)

    # leave RF at the upper edge
    top.box("met3", 46.0, ceiling - 0.3, 46.5, ceiling + 0.29)
    top.label("met3", "RF", 46.25, ceiling)

    # join VSS to the mirror's tap strip
    mirror_vss = mirror.at(*mirror_block.pins["VSS"])[0]
    integrator_vss = integrator.at(*integrator_block.pins["VSS"])[1]
    top.box("met1", integrator_right - 1.5, integrator_vss - 0.19, mirror_vss + 0.19, integrator_vss + 0.19)
    comparator_vss = comparator.at(0, 0.2)[1]
    for x in (x0 + 4.0, x0 + 20.0):
        top.box("met1", x, comparator_vss, x + 0.5, integrator_vss)
    for rail in (base, base + 2 * pitch):
        top.box("met1", strip_right - 0.2, rail - 0.24, mirror_vss + 0.19, rail + 0.24)
    top.box("met1", mirror_vss - 0.19, mirror_top - 1.0, mirror_vss + 0.19, strobe_row)
    top.label("met1", "VSS", mirror_vss, label_y)

    # join VDD through the corridor
    mirror_vdd = mirror.at(*mirror_block.pins["VDD"])
    supply_y = snap(mirror_top + 0.3)
    vdd_top = schmitt_pin("VDD")[1] if front_end else ceiling
    top.via(*mirror_vdd, "met1", "met2")
    top.path(["met2"], mirror_vdd, (mirror_vdd[0], supply_y), (vbn_x, supply_y), (vbn_x, vdd_top))
    integrator_vdd = integrator.at(*integrator_block.pins["VDD"])[1]
    top.via(integrator_right - 0.8, integrator_vdd, "met1", "met2")
    top.wire("met2", (integrator_right - 0.8, integrator_vdd), (vbn_x, integrator_vdd))
    via12(top, snap(vbn_x - 0.1), strobe_row + pitch)
    comparator_vdd = (x0 + 21.0, comparator.at(*comparator_block.pins["VDD"])[1])
    top.via(*comparator_vdd, "met1", "met4")
    top.via(mirror_vdd[0], comparator_vdd[1], "met1", "met4")
    top.wire("met4", comparator_vdd, (mirror_vdd[0], comparator_vdd[1]))
    top.label("met2", "VDD", vbn_x, label_y)

    # feed the rows' VDD rails from the comparator's supply line
    short_rail = (snap(strip_right - 3.9), snap(base - pitch + 0.065))
    top.via(*short_rail, "met1", "met4")
    feed_x = snap(wide + 0.22)
    top.wire("met4", (feed_x, comparator_vdd[1]), (feed_x, base + pitch))
    top.via(feed_x, base + pitch, "met1", "met4")
    top.wire("met2", (feed_x, base + pitch), (feed_x, base + 3 * pitch))
    via12(top, feed_x, base + 3 * pitch)

    if not front_end:
        gap = pin("strobe", "A")
        top.label("met1", "GAP", *gap)
        top.box("met3", strobe_x + 0.35, schmitt_bottom + 5.3, strobe_x + 0.65, schmitt_bottom + 5.8)
        top.label("met3", "ENV", strobe_x + 0.5, schmitt_bottom + 5.5)
        return top

    # place the envelope detector and join SIN, VSS and VDD across the corridor
    detector_block = front_end["envelope_detector"]
    detector = Placed(top, detector_block.cell, (detector_left, detector_bottom))
    detector_vss = detector.at(*detector_block.pins["VSS"])
    top.box("met1", mirror_vss - 0.19, detector_vss[1] - 0.17, detector_vss[0], detector_vss[1] + 0.17)
    strobe = detector.at(*detector_block.pins["STROBE"])
    top.path(["met4"], (strobe_top, drop[1]), (strobe_top, strobe[1]), strobe)

    # place the Schmitt trigger on the integrator
    Placed(top, front_end["schmitt"].cell, (x0, schmitt_bottom))

    # join GAP from the Schmitt trigger's output to the strobe inverter
    output = schmitt_pin("OUT")
    gap = pin("strobe", "A")
    top.path(["met1"], output, (gap[0], output[1]), gap)
    top.label("met1", "GAP", *gap)

    # join SIN from the detector's pin to the Schmitt trigger's input
    schmitt_in = schmitt_pin("IN")
    sin = detector.at(*detector_block.pins["SIN"])
    joint = (snap(vbp_x - 0.7), schmitt_in[1])
    top.path(["met4"], schmitt_in, joint, (joint[0], sin[1]), sin)
    top.label("met4", "SIN", snap((joint[0] + sin[0]) / 2), sin[1])

    # join the Schmitt trigger's bias and supplies
    for net, column in (("VBP", vbp_x), ("VBN", vbn_x)):
        start = schmitt_pin(net)
        top.wire("met2", start, (column, start[1]))
        top.via(column, start[1], "met2", "met3", narrow=True)
    start = (schmitt_edge, schmitt_pin("VDD")[1])
    detector_vdd = detector.at(*detector_block.pins["VDD"])
    feed = snap(detector_left - 0.015)
    top.path(["met2"], start, (feed, start[1]), (feed, detector_vdd[1]), detector_vdd)
    top.box("met1", schmitt_edge - 0.1, schmitt_bottom + 0.1, strobe_left + 0.1, schmitt_bottom + 0.36)

    # name the detector's ENV for the chain bench's probe
    # The bench probes ENV inside the detector, so a patch of the top's met4 over the detector's ENV strap carries
    # the flat name that the extraction gives it once LVS matches.
    env = detector.at(4.3, 17.0)
    top.box("met4", env[0] - 0.2, env[1] - 0.2, env[0] + 0.2, env[1] + 0.2)
    top.label("met4", "xdetector_env", *env)
    return top


PARTIAL_SCHEMATIC = """* Demodulator core without its front end
.subckt demod_partial RF IREF RANGE BIT STROBE DCLK VDD VSS ENV GAP VBL VCAS VBP VBN
xbias IREF RANGE VBP VBN VBL VCAS VDD VSS mirror_bank
xstrobe GAP VSS VSS VDD VDD STROBE sky130_fd_sc_hd__inv_1
xenable STROBE VSS VSS VDD VDD EN sky130_fd_sc_hd__inv_1
xreset EN VSS VSS VDD VDD DIS sky130_fd_sc_hd__inv_1
xintegrator DIS VBP VINT VDD VSS integrator
xcomparator VINT EN VBN DEC VDD VSS comparator
xflop STROBE DEC VSS VSS VDD VDD BIT sky130_fd_sc_hd__dfxtp_1
xdelay1 STROBE VSS VSS VDD VDD DCLK1 sky130_fd_sc_hd__dlygate4sd3_1
xdelay2 DCLK1 VSS VSS VDD VDD DCLK2 sky130_fd_sc_hd__dlygate4sd3_1
xdelay3 DCLK2 VSS VSS VDD VDD DCLK3 sky130_fd_sc_hd__dlygate4sd3_1
xdelay4 DCLK3 VSS VSS VDD VDD DCLK sky130_fd_sc_hd__dlygate4sd3_1
.ends demod_partial
"""

CELLS = {"integrator": integrator, "comparator": comparator, "mirror_bank": mirror_bank, "envelope_detector": detector,
         "schmitt": schmitt}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", default=list(CELLS) + ["demod"])
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # draw every leaf
    leaves = {name: builder() for name, builder in CELLS.items()}
    for name in args.cells:
        if name in leaves:
            write(out, name, leaves[name], [])
    if "envelope_detector" in args.cells:
        write_drawn_schematic(out, "envelope_detector")
        write_junctions(out, leaves["envelope_detector"])
    if not {"demod_partial", "demod"} & set(args.cells):
        return

    # draw the top cells
    kit = kit_cells()
    if "demod_partial" in args.cells:
        write(out, "demod_partial", core(leaves, kit), [leaves[name] for name in ("integrator", "comparator", "mirror_bank")],
              kit.values())
        schematic = out.parent / "spice"
        schematic.mkdir(parents=True, exist_ok=True)
        (schematic / "demod_partial.spice").write_text(PARTIAL_SCHEMATIC)
        print(f"demod_partial: schematic in {schematic / 'demod_partial.spice'}")
    if "demod" in args.cells:
        front_end = {name: leaves[name] for name in FRONT_END}
        write(out, "demod", core(leaves, kit, front_end), list(leaves.values()), kit.values())
        write_drawn_schematic(out, "demod")


def write_drawn_schematic(out, name):
    """Copy a block's schematic for LVS without its estimated wire loads and well junctions, which the drawn
    layout holds as wiring and wells rather than devices. A second copy keeps the junctions."""
    source = pathlib.Path(__file__).resolve().parent.parent / "spice" / f"{name}.spice"
    lines = [line for line in source.read_text().splitlines(keepends=True) if not line.startswith("Cw_")]
    schematic = out.parent / "spice"
    schematic.mkdir(parents=True, exist_ok=True)
    (schematic / f"{name}.spice").write_text("".join(line for line in lines if not line.startswith("XJ")))
    print(f"{name}: schematic for LVS in {schematic / f'{name}.spice'}")
    if any(line.startswith("XJ") for line in lines):
        (schematic / f"{name}_wells.spice").write_text("".join(lines))
        print(f"{name}: schematic with its well junctions in {schematic / f'{name}_wells.spice'}")


# Saturation currents of the kit's ps2dn junction per area and per edge, as its model gives them
JUNCTION_JS = 6.1049e-17
JUNCTION_JSW = 8.1115e-16


def write_junctions(out, block):
    """Write each listed well's junction to the substrate, sized from the drawn well, for the extraction.

    ngspice stops with 'timestep too small' once the model's sidewall is forward biased, so the edge is folded into
    the area at the same saturation current (a DC sweep of the model gives 13.3 um2 of area for each um of edge).
    This overstates the junction's capacitance by about 10 fF on the first pump node.
    """
    lines = [f"* {block.cell.name}: n-well junctions to the substrate, measured by layout/draw.py\n"]
    for name, anode, cathode, (x0, y0, x1, y1) in block.junctions:
        area = (x1 - x0) * (y1 - y0)
        edge = 2 * ((x1 - x0) + (y1 - y0))
        folded = area + edge * JUNCTION_JSW / JUNCTION_JS
        lines.append(f"{name} {anode} {cathode} sky130_fd_pr__model__parasitic__diode_ps2dn area={folded:.1f} perim=0"
                     f" $ well {area:.2f} um2, edge {edge:.2f} um\n")
    schematic = out.parent / "spice"
    (schematic / f"{block.cell.name}_junctions.spice").write_text("".join(lines))
    print(f"{block.cell.name}: well junctions in {schematic / f'{block.cell.name}_junctions.spice'}")


def write(out, name, block, children, kit=()):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(block.cell)
    for child in children:
        library.add(child.cell)
    for cell in kit:
        library.add(cell)
    library.write_gds(out / f"{name}.gds")
    width, height = block.size()
    print(f"{name}: {width:.2f} x {height:.2f} um, ports {' '.join(sorted(block.ports))}")


if __name__ == "__main__":
    main()
