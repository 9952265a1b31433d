#!/usr/bin/env python3
# Device sizing from the gm/ID and delay tables

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

# bias
IU_FAST = 5e-9
IU_SLOW = 1.25e-9
VDD_MIN = 1.15
VDD_NOM = 1.2
UT = 0.0259

# mirror units
PMOS_UNIT_L = 20
PMOS_UNIT_AREA = 60.0
MASTER_AREA_MIN = 40.0
IINT_MISMATCH = 0.015
IREF_HEADROOM = 0.3
VBN_UNIT_W = 1
VBN_UNIT_L = 4
VBN_GMID = 24
SWITCH_L = 0.15

# integrator
INTEGRATOR_UNITS = 7
SLOPE = 0.65e6
VINT_NODE_CAP = 55.5e-15
VINT_DEVICE_CAP = 36.5e-15
VINT_DRAWN_WIRING = 7.4e-15
RESET_RESIDUE = 5e-3
CEILING_L = 4
CEILING_TOP = 0.95
DATA1_PEAK = 0.65

# decoder clock
DCLK_LEAD = 2e-9

# comparator
DECISION_TIME = 100e-9
OTA_NODE_CAP = 5e-15
TAIL_UNITS = 12
TAIL_RANGE = range(8, 17)
COMPARATOR_POWER = 25e-9
EN_DUTY = 0.3
OFFSET_3SIGMA = 12e-3
PAIR_W = 10
PAIR_L = 0.5
PAIR_ASPECT = 10
LOAD_W = 1.5
LOAD_L = 1
VTH_FRACTION = 1 / 3
DIVIDER_W = 0.42
DIVIDER_L = 20
DIVIDER_CURRENT_MAX = 2e-9

# envelope detector and Schmitt
ENV_FALL_RATE = 10e6
ENV_CLAMP = 1.0
ENV_EDGE_LEVEL = 0.5
BLEED_UNITS = 4
BLEED_L = 1
BLEED_MASTER_W = 1
CASCODE_W = 6
CASCODE_L = 0.5
VCAS_W = 0.42
VCAS_L = 8
DICKSON_W = 2
DICKSON_L = 0.35
DICKSON_GMID = 15
CLAMP_W = 6
CLAMP_L = 0.15
SCHMITT_LOW = 0.35
SCHMITT_HIGH = 0.5
SCHMITT_POWER = 20e-9
LOGIC_EDGE = 20e-9
CARRIER = 900e6

# Pelgrom threshold coefficients (V um), the kit's sw_mm_vth0 values
AVT = {"pfet_01v8": 5.86e-3, "nfet_01v8_lvt": 5.46e-3, "nfet_01v8": 3.36e-3, "pfet_01v8_lvt": 10.89e-3}

# MIM plate density and the edge growth the kit adds to w and l at tt
MIM_DENSITY = 2.0e-15
MIM_GROWTH = 0.15

# Estimates that no table gives. A Dickson diode conducts only near the carrier
# peaks, and the GAP node is one inv_1 input plus wiring.
DICKSON_DUTY = 0.1
GAP_NODE_CAP = 5e-15

W_MIN = 0.42
GRID = 0.05

GMID_COLUMNS = ["l_um", "vgs_v", "gm_id_per_v", "id_w_a_per_um", "gm_gds",
                "cgg_w_ff_per_um", "cgd_w_ff_per_um", "vth_v"]
DELAY_COLUMNS = ["cell", "load", "output_edge", "input_slew_ps", "delay_ps", "output_slew_ps"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
DELAY_ROWS = [("inv_1", "inv_1 A"), ("inv_1", "dfxtp_1 CLK"), ("dfxtp_1", "dfxtp_1 D"),
              ("dlygate4sd3_1", "inv_1 A"), ("dlymetal6s6s_1", "inv_1 A")]
NETLISTS = Path(__file__).resolve().parents[1] / "spice"

# sizes printed, checked against the netlists at the end
placed = {}
differences = []


class TableError(Exception):
    pass


def read_csv(path, columns):
    """Return the data rows of a generated table, checking its header line."""
    if not path.exists():
        raise TableError(f"missing table {path} (run make tables)")
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or rows[0] != columns:
        raise TableError(f"{path} does not start with the columns {','.join(columns)}")
    if len(rows) < 2 or any(len(row) != len(columns) for row in rows[1:]):
        raise TableError(f"{path} has no data or a row of the wrong length")
    return rows[1:]


class Device:
    """gm/ID table of one kit device, looked up at one length."""

    def __init__(self, table_dir, model):
        self.model = model
        path = table_dir / f"gmid_{model}.csv"
        try:
            data = np.array(read_csv(path, GMID_COLUMNS), dtype=float)
        except ValueError as error:
            raise TableError(f"{path} holds a value that is not a number ({error})")
        if not np.all(np.isfinite(data)) or np.any(data[:, 3] <= 0):
            raise TableError(f"{path} holds a non-finite or non-positive current density")
        self.curves = {length: data[data[:, 0] == length] for length in np.unique(data[:, 0])}

    def curve(self, length):
        if length not in self.curves:
            raise TableError(f"gmid_{self.model}.csv has no L = {length:g} um")
        rows = self.curves[length]
        return rows[np.argsort(rows[:, 1])]

    def lengths_from(self, length):
        return [value for value in sorted(self.curves) if value >= length]

    def point(self, length, column, value):
        """Interpolate every column at a given vgs, log current density or gm/ID."""
        rows = self.curve(length)
        if column == "vgs":
            key = rows[:, 1]
        elif column == "id_w":
            key, value = np.log(rows[:, 3]), math.log(value)
        else:
            # keep the side above the gm/ID peak, where gm/ID falls with vgs
            rows = rows[np.argmax(rows[:, 2]):][::-1]
            key = rows[:, 2]
        if np.any(np.diff(key) <= 0):
            raise TableError(f"gmid_{self.model}.csv at L {length:g}: {column} is not monotonic")
        if not key[0] <= value <= key[-1]:
            raise TableError(f"{self.model} L {length:g}: {column} {value:.4g} lies outside the table")
        at = {name: float(np.interp(value, key, rows[:, index]))
              for index, name in enumerate(["l", "vgs", "gmid", "id_w", "gain", "cgg_w", "cgd_w", "vth"])}
        at["id_w"] = float(np.exp(np.interp(value, key, np.log(rows[:, 3]))))
        return at


def read_delays(table_dir):
    delays = {}
    for corner in CORNERS:
        path = table_dir / f"cell_delay_{corner}.csv"
        for cell, load, edge, _, delay, _ in read_csv(path, DELAY_COLUMNS):
            try:
                delays[corner, cell.removeprefix("sky130_fd_sc_hd__"), load, edge] = float(delay) * 1e-12
            except ValueError:
                raise TableError(f"{path} holds a delay that is not a number")
        for cell, load in DELAY_ROWS:
            for edge in ("rise", "fall"):
                if (corner, cell, load, edge) not in delays:
                    raise TableError(f"{path} has no {edge} row for {cell} into {load}")
    return delays


def up(value, grid=GRID):
    return math.ceil(value / grid - 1e-9) * grid


def show(title, lines):
    print(f"\n{title}")
    for line in lines:
        print(f"  {line}")


def names(prefix, first, last):
    return [f"{prefix}{index}" for index in range(first, last + 1)]


def place(cell, instances, model, width, length):
    """Record the size of a group of instances and return its printed line."""
    for name in instances:
        placed[cell, name] = (model, width, length)
    runs = []
    for name in instances:
        match = re.fullmatch(r"([A-Z]+)(\d+)", name)
        key = (match.group(1), int(match.group(2))) if match else (name, None)
        if runs and key[1] is not None and runs[-1][0] == key[0] and runs[-1][2] == key[1] - 1:
            runs[-1][2] = key[1]
        else:
            runs.append([key[0], key[1], key[1], name])
    label = ", ".join(run[3] if run[1] == run[2] else
                      f"{run[0]}{run[1]}{',' if run[2] == run[1] + 1 else '-'}{run[0]}{run[2]}"
                      .replace(",", ", ") for run in runs)
    return f"{cell} {label}: {model} w={width:g} l={length:g}"


def versus(device, equation, netlist, reason):
    """Compare the equation's width with the netlist's and keep the reason for any gap."""
    if math.isclose(equation, netlist, rel_tol=1e-6):
        return f"W = {netlist:g} um, as the netlist"
    differences.append(f"{device}: equation W {equation:g} um, netlist W {netlist:g} um, {reason}")
    return f"equation W {equation:g} um, netlist W {netlist:g} um: {reason}"


def mim(side):
    return MIM_DENSITY * (side + MIM_GROWTH) ** 2


def mim_side(capacitance):
    return up(math.sqrt(capacitance / MIM_DENSITY) - MIM_GROWTH)


def triode_resistance(device, length, width):
    # take 1/gm at full gate drive as the switch's on resistance
    on = device.point(length, "vgs", VDD_MIN)
    return 1 / (on["gmid"] * on["id_w"] * width)


def size_mirror(pfet, nfet):
    # iterate the unit area with gm/ID, which falls as the unit widens
    groups = 1 + 1 / INTEGRATOR_UNITS
    width = PMOS_UNIT_AREA / PMOS_UNIT_L
    for _ in range(20):
        point = pfet.point(PMOS_UNIT_L, "id_w", IU_FAST / width)
        needed = (point["gmid"] * AVT["pfet_01v8"]) ** 2 * groups / IINT_MISMATCH ** 2
        width = max(needed, MASTER_AREA_MIN) / PMOS_UNIT_L
    equation_w = up(width)

    unit_w = PMOS_UNIT_AREA / PMOS_UNIT_L
    fast = pfet.point(PMOS_UNIT_L, "id_w", IU_FAST / unit_w)
    slow = pfet.point(PMOS_UNIT_L, "id_w", IU_SLOW / unit_w)
    sigma_fast = fast["gmid"] * AVT["pfet_01v8"] * math.sqrt(groups / PMOS_UNIT_AREA)
    sigma_slow = slow["gmid"] * AVT["pfet_01v8"] * math.sqrt((1 / 4 + 1 / INTEGRATOR_UNITS) / PMOS_UNIT_AREA)
    show("PMOS master and integrator source unit (pfet_01v8)", [
        f"target: sigma(Iint)/Iint <= {IINT_MISMATCH:.1%} from master 1 unit and source {INTEGRATOR_UNITS} units, "
        f"master gate >= {MASTER_AREA_MIN:g} um2",
        f"chosen: L = {PMOS_UNIT_L} um, weak inversion at Iu",
        f"table at L {PMOS_UNIT_L} um: ID/W {point['id_w'] * 1e9:.3f} nA/um, gm/ID {point['gmid']:.1f}",
        f"WL >= (gm/ID * Avt)^2 * (1 + 1/{INTEGRATOR_UNITS}) / sigma^2 = {needed:.1f} um2, "
        f"W = WL / L = {equation_w:.2f} um",
        versus("PMOS unit", equation_w, unit_w,
               f"the netlist rounds the gate up to {PMOS_UNIT_AREA:g} um2, its comment takes gm/ID 18 "
               f"where the table gives {point['gmid']:.1f}"),
        f"at W {unit_w:g} um and Iu {IU_FAST * 1e9:g} nA: ID/W {fast['id_w'] * 1e9:.3f} nA/um, "
        f"gm/ID {fast['gmid']:.1f}, VSG {fast['vgs']:.3f} V, gm/gds {fast['gain']:.0f}",
        f"sigma(Iint)/Iint: fast {sigma_fast:.2%}, slow {sigma_slow:.2%} (gm/ID {slow['gmid']:.1f}, master 4 units)",
        f"IREF pin at tt: VDD_min - VSG = {VDD_MIN - fast['vgs']:.3f} V "
        f"({'ok' if VDD_MIN - fast['vgs'] >= IREF_HEADROOM else 'BELOW'} {IREF_HEADROOM} V headroom)",
        place("mirror_bank", ["XMP0", "XMP1", "XMP2", "XMP3", "XMP4", "XMP5", "XMP9"], "pfet_01v8",
              unit_w, PMOS_UNIT_L),
        place("integrator", names("XMP", 1, INTEGRATOR_UNITS), "pfet_01v8", unit_w, PMOS_UNIT_L),
    ])

    # check the range switches carry a unit current with no real drop
    resistance = triode_resistance(nfet, SWITCH_L, W_MIN)
    show("mirror bank switches (nfet_01v8)", [
        "target: minimum size, the diode switch carries no DC current and each range switch one unit",
        f"table at VGS {VDD_MIN} V, L {SWITCH_L} um: Ron ~ 1/gm = {resistance / 1e3:.0f} kOhm at W {W_MIN}, "
        f"{resistance * IU_FAST * 1e6:.0f} uV at Iu",
        place("mirror_bank", ["XMT0", "XMS1", "XMS2", "XMS3"], "nfet_01v8", W_MIN, SWITCH_L),
    ])

    # size the NMOS unit in weak inversion for a low tail VDS
    target = nfet.point(VBN_UNIT_L, "gmid", VBN_GMID)
    equation_w = up(max(IU_FAST / target["id_w"], W_MIN))
    unit = nfet.point(VBN_UNIT_L, "id_w", IU_FAST / VBN_UNIT_W)
    hold = 8
    show("VBN unit (nfet_01v8)", [
        f"target: Iu {IU_FAST * 1e9:g} nA in weak inversion, gm/ID {VBN_GMID}, L {VBN_UNIT_L} um for ro",
        f"table at L {VBN_UNIT_L} um, gm/ID {VBN_GMID}: ID/W {target['id_w'] * 1e9:.3f} nA/um, "
        f"W = Iu / (ID/W) = {equation_w:.2f} um",
        versus("VBN unit", equation_w, VBN_UNIT_W,
               f"the netlist takes W/L 1/4, still weak inversion at gm/ID {unit['gmid']:.1f}"),
        f"at W {VBN_UNIT_W} um: ID/W {unit['id_w'] * 1e9:.3f} nA/um, VGS {unit['vgs']:.3f} V, "
        f"gm/gds {unit['gain']:.0f}",
        place("mirror_bank", ["XMN4"], "nfet_01v8", VBN_UNIT_W, VBN_UNIT_L),
        f"VBN hold cap: kit C = 2 fF/um2 * (w + {MIM_GROWTH})^2 = {mim(hold) * 1e15:.0f} fF at w = l = {hold} um, "
        f"chosen to hold VBN against the tail switching edges",
        place("mirror_bank", ["XCN"], "cap_mim_m3_1", hold, hold),
    ])
    return unit


def size_integrator(pfet, nfet):
    current = INTEGRATOR_UNITS * IU_FAST
    node = current / SLOPE
    mim_cap = VINT_NODE_CAP - VINT_DEVICE_CAP - VINT_DRAWN_WIRING
    side = mim_side(mim_cap)
    show("integrator MIM (cap_mim_m3_1)", [
        f"Iint = {INTEGRATOR_UNITS} Iu = {current * 1e9:.1f} nA, C(VINT) = Iint / slope = {node * 1e15:.1f} fF "
        f"at {SLOPE * 1e-6:g} V/us",
        f"chosen: VINT node {VINT_NODE_CAP * 1e15:.0f} fF ({current / VINT_NODE_CAP * 1e-6:.3f} V/us), of which "
        f"{VINT_DEVICE_CAP * 1e15:.1f} fF is the comparator input, the ceiling diode and 2 fF of wire between "
        f"blocks, and {VINT_DRAWN_WIRING * 1e15:.1f} fF the drawn wiring inside the integrator and comparator "
        f"(signoff/core.toml extraction), so the MIM is {mim_cap * 1e15:.1f} fF",
        f"kit C = 2 fF/um2 * (w + {MIM_GROWTH})^2, so w = l = sqrt(C / 2 fF/um2) - {MIM_GROWTH} = {side:.2f} um "
        f"({mim(side) * 1e15:.1f} fF)",
        place("integrator", ["XC1"], "cap_mim_m3_1", side, side),
    ])

    # size the ceiling diode from its leakage at a data-1 peak
    leak = pfet.point(CEILING_L, "vgs", DATA1_PEAK)
    ceiling = pfet.point(CEILING_L, "id_w", current / W_MIN)
    show("integrator ceiling diode (pfet_01v8)", [
        f"target: stop VINT near {CEILING_TOP} V and take almost nothing at a {DATA1_PEAK} V data-1 peak",
        f"chosen: minimum W, L {CEILING_L} um, body on VINT",
        f"table at L {CEILING_L} um: {leak['id_w'] * W_MIN * 1e9:.3f} nA at VSG {DATA1_PEAK} V, Iint through it at "
        f"VSG {ceiling['vgs']:.2f} V (netlist comment, tt: 0.15 nA and 0.95 V)",
        place("integrator", ["XMC1"], "pfet_01v8", W_MIN, CEILING_L),
    ])

    # treat the switch as 1/gm at full gate drive, which is its triode conductance
    on = nfet.point(SWITCH_L, "vgs", VDD_MIN)
    gm_w = on["gmid"] * on["id_w"]
    resistance = RESET_RESIDUE / current
    width = up(max(1 / (resistance * gm_w), W_MIN), 0.01)
    off = nfet.point(SWITCH_L, "vgs", 0.0)
    pedestal = on["cgg_w"] * 1e-15 * width * VDD_MIN / 2 / VINT_NODE_CAP
    show("integrator reset switch (nfet_01v8)", [
        f"target: VINT held under {RESET_RESIDUE * 1e3:g} mV while it sinks Iint, Ron <= {resistance / 1e3:.0f} kOhm",
        f"table at VGS {VDD_MIN} V, L {SWITCH_L} um: gm/W {gm_w * 1e6:.0f} uS/um, Ron ~ 1/gm",
        f"W = max(1 / (Ron * gm/W), {W_MIN}) = {width:.2f} um, reset time constant "
        f"{VINT_NODE_CAP / (gm_w * width) * 1e9:.2f} ns",
        f"charge injection ~ Cgg W VDD/2 / C(VINT) = {pedestal * 1e3:.1f} mV below 0 at the gap start",
        f"leakage at VGS 0: {off['id_w'] * width * 1e12:.3f} pA ({off['id_w'] * width / (current / 4):.1e} of slow Iint)",
        place("integrator", ["XMN1"], "nfet_01v8", width, SWITCH_L),
    ])


def size_comparator(lvt, nfet, pfet, plvt, vbn_unit):
    # share the offset variance equally between the pair and the divider
    sigma = OFFSET_3SIGMA / 3 / math.sqrt(2)
    area = 2 * (AVT["nfet_01v8_lvt"] / sigma) ** 2
    equation_w = up(max(PAIR_ASPECT * PAIR_L, area / PAIR_L))
    pair_sigma = AVT["nfet_01v8_lvt"] * math.sqrt(2 / (PAIR_W * PAIR_L))
    divider_sigma = math.sqrt(6) / 3 * AVT["pfet_01v8_lvt"] / math.sqrt(DIVIDER_W * DIVIDER_L)
    total = 3 * math.hypot(pair_sigma, divider_sigma)
    pair_gate = lvt.point(PAIR_L, "id_w", TAIL_UNITS * IU_FAST / 2 / PAIR_W)["cgg_w"] * PAIR_W
    lines = [
        f"target: 3 sigma offset {OFFSET_3SIGMA * 1e3:g} mV shared with the divider, pair sigma {sigma * 1e3:.2f} mV",
        f"WL >= 2 (Avt / sigma)^2 = {area:.2f} um2 and W/L >= {PAIR_ASPECT}",
        f"chosen: L = {PAIR_L} um to keep the VINT load small, W = WL / L = {equation_w:.2f} um",
        versus("comparator pair", equation_w, PAIR_W,
               f"the netlist takes W/L 20 for tail headroom and a smaller VINT gate ({pair_gate:.1f} fF), "
               f"at 3 sigma {total * 1e3:.1f} mV with the divider"),
        f"at W {PAIR_W} um: pair sigma {pair_sigma * 1e3:.2f} mV, W/L {PAIR_W / PAIR_L:g}",
    ]

    # take the fewest tail units that cross a ramp within the decision time
    swing = VDD_NOM / 2
    gm_needed = 2 * OTA_NODE_CAP * swing / (SLOPE * DECISION_TIME ** 2)
    for units in TAIL_RANGE:
        pair = lvt.point(PAIR_L, "id_w", units * IU_FAST / 2 / PAIR_W)
        if pair["gmid"] * units * IU_FAST / 2 >= gm_needed:
            break
    pair = lvt.point(PAIR_L, "id_w", TAIL_UNITS * IU_FAST / 2 / PAIR_W)
    gm = pair["gmid"] * TAIL_UNITS * IU_FAST / 2
    power = TAIL_UNITS * IU_FAST * VDD_NOM * EN_DUTY
    vth = VDD_MIN * VTH_FRACTION
    tail_vds = vth - pair["vgs"]
    lines += [
        f"decision: t = sqrt(2 C dV / (gm S)) <= {DECISION_TIME * 1e9:g} ns into {OTA_NODE_CAP * 1e15:g} fF, "
        f"dV {swing} V, so gm >= {gm_needed * 1e6:.3f} uS, first met at {units} Iu",
    ]
    if units != TAIL_UNITS:
        reason = (f"{TAIL_UNITS} Iu decides in {math.sqrt(2 * OTA_NODE_CAP * swing / (gm * SLOPE)) * 1e9:.0f} ns "
                  f"for {power * 1e9:.1f} nW, {units} Iu would cost {units / TAIL_UNITS * power * 1e9:.1f} nW of "
                  f"the {COMPARATOR_POWER * 1e9:g} nW budget at {EN_DUTY:.0%} EN duty")
        differences.append(f"comparator tail: equation {units} Iu, netlist {TAIL_UNITS} Iu, {reason}")
        lines.append(f"equation tail {units} Iu, netlist {TAIL_UNITS} Iu: {reason}")
    lines += [
        f"tail {TAIL_UNITS} Iu = {TAIL_UNITS * IU_FAST * 1e9:g} nA: pair ID/W {pair['id_w'] * 1e9:.2f} nA/um, "
        f"gm/ID {pair['gmid']:.1f}, gm {gm * 1e6:.3f} uS, VGS {pair['vgs']:.3f} V",
        f"tail VDS at VTH = VDD_min/3 = {vth:.3f} V: VTH - VGS(pair) = {tail_vds * 1e3:.0f} mV at tt, VSB 0 "
        f"({'ok' if tail_vds >= 4 * UT else 'BELOW'} 4 UT)",
        place("comparator", ["XMN1", "XMN2"], "nfet_01v8_lvt", PAIR_W, PAIR_L),
    ]
    show("comparator input pair (nfet_01v8_lvt, nf=2)", lines)

    resistance = triode_resistance(nfet, SWITCH_L, 1)
    show("comparator tail (nfet_01v8, VBN units)", [
        f"{TAIL_UNITS} repeated VBN units at gm/ID {vbn_unit['gmid']:.1f}: {TAIL_UNITS * IU_FAST * 1e9:g} nA fast, "
        f"{TAIL_UNITS * IU_SLOW * 1e9:g} nA slow",
        place("comparator", names("XMT", 1, TAIL_UNITS), "nfet_01v8", VBN_UNIT_W, VBN_UNIT_L),
        f"EN switch above the tail so the VBN side barely moves: Ron ~ 1/gm = {resistance / 1e3:.0f} kOhm at "
        f"W 1 um, {resistance * TAIL_UNITS * IU_FAST * 1e3:.2f} mV at the tail current",
        place("comparator", ["XMSW"], "nfet_01v8", 1, SWITCH_L),
    ])

    # weigh the mirror's offset against its pole
    half = TAIL_UNITS * IU_FAST / 2
    load = pfet.point(LOAD_L, "id_w", half / LOAD_W)
    load_sigma = AVT["pfet_01v8"] * math.sqrt(2 / (LOAD_W * LOAD_L)) * load["gmid"] / pair["gmid"]
    pole = load["gmid"] * half / (2 * math.pi * 2 * load["cgg_w"] * 1e-15 * LOAD_W)
    show("comparator mirror load (pfet_01v8)", [
        "target: matching traded against a fast mirror pole (netlist comment), no table sets W",
        f"table at L {LOAD_L} um, {half * 1e9:g} nA in W {LOAD_W} um: ID/W {load['id_w'] * 1e9:.1f} nA/um, "
        f"gm/ID {load['gmid']:.1f}, VSG {load['vgs']:.3f} V",
        f"input-referred sigma {load_sigma * 1e3:.2f} mV, mirror pole gm / (2 pi 2 Cgg) = {pole * 1e-6:.1f} MHz",
        place("comparator", ["XMP1", "XMP2"], "pfet_01v8", LOAD_W, LOAD_L),
    ])

    # size the divider for a low current, then check its share of the offset
    point = plvt.point(DIVIDER_L, "vgs", VDD_NOM * VTH_FRACTION)
    current = point["id_w"] * DIVIDER_W
    hold = 7
    settle = 1.5 * UT / current * (mim(hold) + pair_gate * 1e-15)
    show("VTH divider (3 x pfet_01v8_lvt, diode connected, body on source)", [
        f"target: divider current under {DIVIDER_CURRENT_MAX * 1e9:g} nA, VTH at VDD/3",
        f"chosen: narrowest W {DIVIDER_W} um and longest L {DIVIDER_L} um",
        f"table at VSG {VDD_NOM * VTH_FRACTION:.2f} V, L {DIVIDER_L} um: ID/W {point['id_w'] * 1e9:.3f} nA/um, "
        f"gm/ID {point['gmid']:.1f}, so {current * 1e9:.2f} nA (table at W 2 um, the narrow bin may differ)",
        f"sigma(VTH) = sqrt(6)/3 * Avt / sqrt(WL) = {divider_sigma * 1e3:.2f} mV with Avt "
        f"{AVT['pfet_01v8_lvt'] * 1e3:.2f} mV um, {'under' if divider_sigma <= sigma else 'over'} "
        f"the {sigma * 1e3:.2f} mV share",
        place("comparator", ["XMD1", "XMD2", "XMD3"], "pfet_01v8_lvt", DIVIDER_W, DIVIDER_L),
        f"hold cap {mim(hold) * 1e15:.0f} fF at w = l = {hold} um against pair kicks, "
        f"VTH settles with n UT / I * C = {settle * 1e6:.1f} us",
        place("comparator", ["XCD"], "cap_mim_m3_1", hold, hold),
    ])

    # estimate the first inverter's trip from the two table curves
    grid = np.linspace(0.3, 0.9, 601)
    pull_down = [nfet.point(0.5, "vgs", v)["id_w"] * W_MIN for v in grid]
    pull_up = [pfet.point(SWITCH_L, "vgs", VDD_NOM - v)["id_w"] * 2 * W_MIN for v in grid]
    trip = grid[np.argmin(np.abs(np.log(np.array(pull_down) / np.array(pull_up))))]
    show("comparator output (nfet_01v8, pfet_01v8)", [
        "park: minimum pfet on the OTA node while EN is low",
        place("comparator", ["XMK1"], "pfet_01v8", W_MIN, SWITCH_L),
        f"first inverter: weak nfet at L 0.5 um against a double pfet, trip ~ {trip:.2f} V at tt "
        f"(table currents at |VDS| 0.6 V), skewed toward the OTA's resting rail",
        place("comparator", ["XMA1"], "nfet_01v8", W_MIN, 0.5),
        place("comparator", ["XMA2"], "pfet_01v8", 2 * W_MIN, SWITCH_L),
        "second and third inverters: minimum, the third drives one flop D pin with a double pfet",
        place("comparator", ["XMB1", "XMC1"], "nfet_01v8", W_MIN, SWITCH_L),
        place("comparator", ["XMB2"], "pfet_01v8", W_MIN, SWITCH_L),
        place("comparator", ["XMC2"], "pfet_01v8", 2 * W_MIN, SWITCH_L),
    ])


def env_node_cap(lvt, nfet, pfet, plvt):
    # count gate capacitance on ENV at the edge level
    # The tables hold no junction capacitance, so the sum is a lower bound.
    parts = [
        plvt.point(DICKSON_L, "vgs", 0.0)["cgg_w"] * DICKSON_W,
        2 * lvt.point(0.25, "vgs", ENV_EDGE_LEVEL)["cgg_w"] * W_MIN,
        2 * pfet.point(0.22, "vgs", VDD_NOM - ENV_EDGE_LEVEL)["cgg_w"] * W_MIN,
        lvt.point(CLAMP_L, "vgs", ENV_EDGE_LEVEL / 2)["cgg_w"] * CLAMP_W,
        nfet.point(CASCODE_L, "vgs", 0.5)["cgd_w"] * CASCODE_W,
    ]
    return sum(parts) * 1e-15


def size_detector(lvt, nfet, pfet, plvt):
    # bleed current from the fall rate
    node = env_node_cap(lvt, nfet, pfet, plvt)
    bleed = node * ENV_FALL_RATE
    units = math.ceil(bleed / IU_FAST - 1e-9)
    master = nfet.point(BLEED_L, "id_w", IU_FAST / BLEED_MASTER_W)
    vcas = nfet.point(VCAS_L, "id_w", IU_FAST / VCAS_W)
    cascode = nfet.point(CASCODE_L, "id_w", BLEED_UNITS * IU_FAST / CASCODE_W)
    show("bleed (nfet_01v8 at VBL, cascode at VCAS)", [
        f"target: ENV falls {ENV_FALL_RATE * 1e-6:g} V/us, ENV node {node * 1e15:.1f} fF of gate capacitance "
        f"at {ENV_EDGE_LEVEL} V (tables, junctions left out)",
        f"I = C dV/dt = {bleed * 1e9:.0f} nA = {units} Iu, where {BLEED_UNITS} Iu gives "
        f"{BLEED_UNITS * IU_FAST / node * 1e-6:.1f} V/us",
        versus("bleed", units * BLEED_MASTER_W, BLEED_UNITS * BLEED_MASTER_W,
               f"{BLEED_UNITS} Iu, because a larger bleed pulls the carrier-on ENV level down (netlist comment)"),
        f"VBL master at Iu, L {BLEED_L} um, W {BLEED_MASTER_W} um: ID/W {master['id_w'] * 1e9:.2f} nA/um, "
        f"gm/ID {master['gmid']:.1f}, VGS {master['vgs']:.3f} V",
        place("mirror_bank", ["XMN5"], "nfet_01v8", BLEED_MASTER_W, BLEED_L),
        f"bleed W = {BLEED_UNITS} x {BLEED_MASTER_W} um at L {BLEED_L} um, {BLEED_UNITS * IU_FAST * 1e9:g} nA fast",
        place("envelope_detector", ["XB1"], "nfet_01v8", BLEED_UNITS * BLEED_MASTER_W, BLEED_L),
        f"VCAS diode at Iu, L {VCAS_L} um, W {VCAS_W} um: VGS {vcas['vgs']:.3f} V (netlist comment 0.50 V against "
        f"0.42 V on VBL)",
        place("mirror_bank", ["XMN6"], "nfet_01v8", VCAS_W, VCAS_L),
        f"cascode at {BLEED_UNITS} Iu, L {CASCODE_L} um, W {CASCODE_W} um: VGS {cascode['vgs']:.3f} V, "
        f"so the bleed keeps VCAS - VGS = {(vcas['vgs'] - cascode['vgs']) * 1e3:.0f} mV of VDS "
        f"(netlist comment 70-85 mV, tt)",
        place("envelope_detector", ["XB2"], "nfet_01v8", CASCODE_W, CASCODE_L),
        place("mirror_bank", ["XMP5", "XMP9"], "pfet_01v8", PMOS_UNIT_AREA / PMOS_UNIT_L, PMOS_UNIT_L)
        + " (PMOS units feeding VBL and VCAS)",
    ])

    # Dickson diodes carry the bleed in short bursts at the carrier peaks
    peak = BLEED_UNITS * IU_FAST / DICKSON_DUTY
    diode = plvt.point(DICKSON_L, "gmid", DICKSON_GMID)
    equation_w = up(max(peak / diode["id_w"], W_MIN))
    at = plvt.point(DICKSON_L, "id_w", peak / DICKSON_W)
    transit = at["gmid"] * at["id_w"] / (2 * math.pi * at["cgg_w"] * 1e-15)
    show("Dickson diodes (pfet_01v8_lvt, well on the cathode)", [
        f"target: bleed {BLEED_UNITS} Iu at duty {DICKSON_DUTY:g}, peak {peak * 1e9:.0f} nA",
        f"table at gm/ID {DICKSON_GMID}, L {DICKSON_L} um (minimum): ID/W {diode['id_w'] * 1e9:.1f} nA/um, "
        f"VSG {diode['vgs']:.3f} V, W = Ipeak / (ID/W) = {equation_w:.2f} um",
        versus("Dickson diodes", equation_w, DICKSON_W,
               "set on the detector bench, w=2 gave 0.64 V ENV against 0.58 V for w=4 (tt, 400 mV, 30 nA bleed)"),
        f"at W {DICKSON_W} um and the peak current: VSG {at['vgs']:.3f} V, gm/ID {at['gmid']:.1f}, "
        f"fT {transit * 1e-9:.2f} GHz ({transit / CARRIER:.1f} x carrier)",
        place("envelope_detector", ["XD1", "XD2", "XD3", "XD4"], "pfet_01v8_lvt", DICKSON_W, DICKSON_L),
    ])

    # clamp current at its limit and at a weak carrier
    limit = lvt.point(CLAMP_L, "vgs", ENV_CLAMP / 2)
    weak = lvt.point(CLAMP_L, "vgs", 0.2)
    show("ENV clamp (2 x nfet_01v8_lvt, diode connected)", [
        f"target: ENV at most {ENV_CLAMP} V over two diodes, {ENV_CLAMP / 2} V each",
        f"table at L {CLAMP_L} um: ID/W {limit['id_w'] * 1e6:.2f} uA/um at {ENV_CLAMP / 2} V, "
        f"{weak['id_w'] * 1e9:.2f} nA/um at 0.2 V (ENV 0.4 V)",
        f"W set on the detector bench: w=6 holds 500 mV at 0.78 V against 0.84 V for w=2 and costs 30 mV at "
        f"400 mV (tt)",
        f"at W {CLAMP_W} um: {limit['id_w'] * CLAMP_W * 1e6:.1f} uA at the limit, "
        f"{weak['id_w'] * CLAMP_W * 1e9:.1f} nA at ENV 0.4 V",
        place("envelope_detector", ["XK1", "XK2"], "nfet_01v8_lvt", CLAMP_W, CLAMP_L),
    ])

    pump, last = 5.5, 3
    show("detector capacitors (cap_mim_m3_1)", [
        f"first pump and hold: {mim(pump) * 1e15:.0f} fF each at w = l = {pump} um, tens of fF keep the ladder quick to discharge in a gap",
        place("envelope_detector", ["XC1", "XC2"], "cap_mim_m3_1", pump, pump),
        f"second pump: {mim(last) * 1e15:.0f} fF at w = l = {last} um, small because ENV "
        f"drags n3 once it falls below the n3 level",
        place("envelope_detector", ["XC3"], "cap_mim_m3_1", last, last),
    ])


def size_schmitt(lvt, pfet):
    # read the stack currents at the bench thresholds
    rising, falling = 0.59, 0.41
    down = lvt.point(0.25, "vgs", rising)
    pull = pfet.point(0.22, "vgs", VDD_NOM - falling)
    input_cap = 2 * (lvt.point(0.25, "vgs", rising)["cgg_w"] + pfet.point(0.22, "vgs", VDD_NOM - rising)["cgg_w"])
    rise_current = pull["id_w"] * W_MIN / 2
    idle = pfet.point(0.22, "vgs", VDD_NOM - 0.64)["id_w"] * W_MIN / 2
    show("Schmitt trigger (sizes from the Schmitt bench)", [
        f"target: thresholds inside the clamped ENV swing, first plan {SCHMITT_LOW} and {SCHMITT_HIGH} V, "
        f"bench {falling} and {rising} V (tt)",
        f"pull-down stack: minimum area, every fF on IN slows the ENV fall; IN load {input_cap * W_MIN:.2f} fF "
        f"(gates, table)",
        f"table at VGS {rising} V, L 0.25 um: ID/W {down['id_w'] * 1e9:.1f} nA/um",
        place("schmitt", ["XN1", "XN2"], "nfet_01v8_lvt", W_MIN, 0.25),
        "pull-down keeper set on the bench: l=16 against l=8 moves the rising threshold from 0.61 to 0.59 V",
        place("schmitt", ["XN3"], "nfet_01v8", W_MIN, 16),
        "pull-up stack set on the bench: l=0.22 lifts the falling threshold to 0.41 V, l=0.18 gives 0.45 V at "
        "twice the idle current",
        f"table at VSG {VDD_NOM - falling:.2f} V, L 0.22 um: ID/W {pull['id_w'] * 1e9:.1f} nA/um, GAP rise at the "
        f"threshold "
        f"~ C 0.8 VDD / I = {GAP_NODE_CAP * 0.8 * VDD_NOM / rise_current * 1e9:.1f} ns into "
        f"{GAP_NODE_CAP * 1e15:g} fF (target {LOGIC_EDGE * 1e9:g} ns)",
        place("schmitt", ["XP1", "XP2"], "pfet_01v8", W_MIN, 0.22),
        "pull-up keeper set on the bench: l=16 moved the falling threshold under 10 mV and slowed the GAP rise "
        "by 30 %, so l=8",
        place("schmitt", ["XP3"], "pfet_01v8", W_MIN, 8),
        f"idle current with ENV at 0.64 V: {idle * 1e9:.2f} nA through the pull-up stack "
        f"(budget {SCHMITT_POWER / VDD_NOM * 1e9:.1f} nA)",
    ])


def size_dclk(delays):
    lines = [f"target: DCLK at least {DCLK_LEAD * 1e9:g} ns after the flop's clock-to-Q at every corner, "
             "for BIT's slow edge and the decoder's BIT path"]
    clock_to_q = {corner: max(delays[corner, "dfxtp_1", "dfxtp_1 D", edge] for edge in ("rise", "fall"))
                  for corner in CORNERS}
    for cell in ("dlygate4sd3_1", "dlymetal6s6s_1"):
        count = 1
        while any(count * delays[corner, cell, "inv_1 A", "rise"] < clock_to_q[corner] + DCLK_LEAD
                  for corner in CORNERS):
            count += 1
        slack = ", ".join(
            f"{corner} {(count * delays[corner, cell, 'inv_1 A', 'rise'] - clock_to_q[corner]) * 1e9:.2f} ns"
            for corner in CORNERS)
        lines.append(f"{cell}: {count} in series (lead over clock-to-Q {slack})")
    lines.append("demod xdelay1-xdelay4: 4 x dlygate4sd3_1, since two left DCLK 0.6 ns ahead of BIT on the chain bench "
                 "(ss_cold, 500 mV, slow range)")
    show("DCLK delay cells", lines)


def read_netlist(path):
    sizes = {}
    for line in path.read_text().splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split(" $ ")[0].split()
        model = next(field for field in fields if field.startswith("sky130_fd_pr__"))
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        sizes[fields[0]] = (model.removeprefix("sky130_fd_pr__"), float(values["w"]), float(values["l"]))
    return sizes


def check_netlists():
    cells = sorted({cell for cell, _ in placed})
    missing = [cell for cell in cells if not (NETLISTS / f"{cell}.spice").exists()]
    if missing:
        raise TableError(f"no netlist for {', '.join(missing)} in {NETLISTS}")
    netlist = {(cell, name): size for cell in cells
               for name, size in read_netlist(NETLISTS / f"{cell}.spice").items()}
    lines = []
    for key in sorted(set(netlist) | set(placed)):
        if key not in placed:
            lines.append(f"{key[0]} {key[1]}: in the netlist, not sized here")
        elif key not in netlist:
            lines.append(f"{key[0]} {key[1]}: sized here, not in the netlist")
        elif netlist[key][0] != placed[key][0] or not np.allclose(netlist[key][1:], placed[key][1:]):
            lines.append(f"{key[0]} {key[1]}: netlist {netlist[key]}, script {placed[key]}")
    show("equation and netlist differ", differences or ["nowhere"])
    if lines:
        show("netlist check", lines)
        raise TableError(f"{len(lines)} devices differ from the netlists")
    show("netlist check", [f"every one of the {len(netlist)} devices in {', '.join(cells)} matches its printed size"])


def main():
    parser = argparse.ArgumentParser(description="Print device sizes and the reasons behind them.")
    parser.add_argument("--tables", default=str(Path(__file__).resolve().parent / "tables"))
    args = parser.parse_args()

    try:
        table_dir = Path(args.tables)
        print(f"size.py: reading tables from {table_dir}")
        pfet = Device(table_dir, "pfet_01v8")
        nfet = Device(table_dir, "nfet_01v8")
        lvt = Device(table_dir, "nfet_01v8_lvt")
        plvt = Device(table_dir, "pfet_01v8_lvt")
        delays = read_delays(table_dir)

        vbn_unit = size_mirror(pfet, nfet)
        size_integrator(pfet, nfet)
        size_comparator(lvt, nfet, pfet, plvt, vbn_unit)
        size_detector(lvt, nfet, pfet, plvt)
        size_schmitt(lvt, pfet)
        size_dclk(delays)
        check_netlists()
    except TableError as error:
        sys.exit(f"size.py: {error}")


if __name__ == "__main__":
    main()
