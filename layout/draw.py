#!/usr/bin/env python3
"""Core block layouts"""

import argparse
import math
import pathlib

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, spacing, enclosure by the layer below and the layer above
CUTS = {
    "licon": (0.17, 0.17),
    "mcon": (0.17, 0.19),
    "via": (0.15, 0.17),
    "via2": (0.2, 0.2),
    "via3": (0.2, 0.2),
}
STACK = [("li", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4")]
PAD = {"li": 0.33, "met1": 0.35, "met2": 0.38, "met3": 0.5, "met4": 0.5}
SD = 0.31     # source or drain length: gate spacing, contact, enclosure
ENDCAP = 0.13


def snap(value):
    return round(value / 0.005) * 0.005


class Block:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.ports = set()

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
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def via(self, x, y, bottom, top):
        """Stack of square pads and single cuts from layer bottom up to layer top, centred on (x, y)."""
        names = [layers[0] for layers in STACK] + ["met4"]
        for lower, cut, upper in STACK[names.index(bottom):names.index(top)]:
            size = CUTS[cut][0]
            self.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            for layer in (lower, upper):
                half = PAD[layer] / 2
                self.box(layer, x - half, y - half, x + half, y + half)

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
        """mcon row along an li box, with met1 over it."""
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


def pmos_row(block, x, y, names, w=3.0, l=20.0, gap=0.7):
    """Long PMOS units side by side, sources up to one VDD strip, a dummy at each end.

    names holds the drain net of each active unit, left to right. The active gates share one poly sheet, which is
    contacted in the gaps between units. Returns (drain li strips by unit, gate contact points, VDD li box,
    nwell box, x of the row's right edge).
    """
    pitch = w + gap
    count = len(names) + 2
    drains, gates = [], []
    for index in range(count):
        strips, poly = block.mos(x + index * pitch, y, w, l, kind="p")
        drains.append(strips[0])
        gates.append(poly[0])
    top = y + l + 2 * SD

    # active gates as one sheet
    block.box("poly", gates[1][0], gates[1][1], gates[-2][2], gates[-2][3])
    contacts = []
    middle = y + SD + l / 2
    for index in range(1, count - 2):
        cx = x + index * pitch + w + gap / 2
        block.poly_contact(cx, middle)
        block.via(cx, middle, "li", "met1")
        contacts.append((cx, middle))

    # dummies: gate, drain and source to VDD through a li strip on the outer side
    for index, side in ((0, -1), (count - 1, 1)):
        left = x + index * pitch
        cx = left - 0.35 if side < 0 else left + w + 0.35
        block.box("poly", cx + 0.165 * side, gates[index][1], left if side < 0 else left + w, gates[index][3])
        block.poly_contact(cx, middle)
        strip = drains[index]
        block.box("li", cx + 0.165 * side, strip[1], strip[2] if side < 0 else strip[0], strip[3])

    # sources and well taps to VDD, a tap row at each end of the channels
    x0 = x - 0.515
    x1 = x + (count - 1) * pitch + w + 0.515
    block.box("psdm", x - 0.125, y - 0.125, x1 - 0.39, top + 0.125)
    tap = block.ntap(x, top + 0.38, x + (count - 1) * pitch + w, top + 0.79)
    vdd = block.box("li", x0, top - SD / 2 - 0.085, x1, tap[3])
    lower = block.ntap(x, y - 0.79, x + (count - 1) * pitch + w, y - 0.38)
    block.box("li", x0, lower[1], x1, lower[3])
    for cx in (x0 + 0.165, x1 - 0.165):
        block.box("li", cx - 0.165, lower[1], cx + 0.165, top)
    nwell = block.box("nwell", x - 0.65, lower[1] - 0.34, x1 + 0.15, tap[3] + 0.3)
    return drains[1:-1], contacts, vdd, nwell, x1


def integrator():
    block = Block("integrator")

    # source units
    drains, gates, vdd, nwell, right = pmos_row(block, 0.0, 0.0, ["VINT"] * 7)
    vint = block.box("li", drains[0][0], drains[0][1], drains[-1][2], drains[-1][3])
    vint_m1 = block.mcons(vint)
    block.label("met1", "VINT", vint[0] + 0.2, (vint[1] + vint[3]) / 2)
    vdd_m1 = block.mcons(vdd)
    block.label("met1", "VDD", vdd[0] + 0.3, (vdd[1] + vdd[3]) / 2)
    cy = gates[0][1]
    block.box("met1", -0.6, cy - 0.175, gates[-1][0] + 0.175, cy + 0.175)
    block.label("met1", "VBP", -0.4, cy)

    # ceiling diode in its own well, gate and drain to VSS
    base = nwell[1] - 1.27
    ceiling, poly = block.mos(4.0, base - 0.6, 0.42, 4.0, kind="p", across=True)
    source, drain = ceiling
    block.box("nwell", 3.0, base - 1.0, drain[2] + 0.3, base)
    body = block.ntap(3.2, base - 0.6, 3.7, base - 0.18)
    block.box("li", body[0], source[1], source[2], source[3])
    block.via(4.17, (source[1] + source[3]) / 2, "li", "met1")
    block.box("met1", 4.0, (source[1] + source[3]) / 2, 4.34, vint_m1[3])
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
    block.box("met1", 12.035, drain_y, 12.385, vint_m1[3])

    # substrate tap and VSS
    ground = block.ptap(0.0, base - 3.0, right - 0.5, base - 2.6)
    vss_m1 = block.mcons(ground)
    vss_y = (vss_m1[1] + vss_m1[3]) / 2
    block.label("met1", "VSS", 0.3, vss_y)
    block.box("li", drain[0], ground[3] - 0.1, drain[2], drain[3])
    block.box("li", reset[0][0], ground[3] - 0.1, reset[0][2], reset[0][3])

    # ramp capacitor over the source units, top plate to VINT
    plate, top = block.mim(12.0, 6.0, 2.9, 2.9)
    block.box("met3", 10.6, 6.0, plate[0] + 0.1, 6.6)
    block.via(10.9, 6.3, "met2", "met3")
    block.box("met2", 10.725, vss_y, 11.075, 6.3)
    block.via(10.9, vss_y, "met1", "met2")
    block.via(13.45, (vint_m1[1] + vint_m1[3]) / 2, "met1", "met4")
    block.box("met4", 13.25, (vint_m1[1] + vint_m1[3]) / 2, 13.65, top[1] + 0.1)

    block.cell.name = "integrator"
    return block


CELLS = {"integrator": integrator}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        block = CELLS[name]()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(block.cell)
        library.write_gds(out / f"{name}.gds")
        width, height = block.size()
        print(f"{name}: {width:.2f} x {height:.2f} um, ports {' '.join(sorted(block.ports))}")


if __name__ == "__main__":
    main()
