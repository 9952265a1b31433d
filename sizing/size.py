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
VINT_NODE_CAP = 54.4e-15
VINT_DEVICE_CAP = 34.5e-15
VINT_BETWEEN_WIRING = 0.9e-15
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

# envelope detector
ENV_FALL_RATE = 3e6
BLEED_UNITS = 8
BLEED_L = 1
BLEED_MASTER_W = 1
TRICKLE_FRACTION = 0.2
TRICKLE_L = 2
VCAS_W = 0.42
VCAS_L = 8
DICKSON_W = 2
DICKSON_L = 0.35
DICKSON_GMID = 15
LAST_DIODE_W = 0.42
PUMP_CAP = 200e-15
LAST_PUMP_CAP = 50e-15
COUPLING_CAP = 20e-15
COUPLING_SHARE = 0.8
ENV_WIRE_CAP = 4e-15
GAP_DELAY = 100e-9
END_DELAY = 80e-9
CARRIER = 900e6

# XD1's well (netlist comment) and the kit's ps2dn saturation currents
# The model scales area to um2 and perimeter to um, so js and jsw are per um2 and per um.
WELL_AREA = 5.3
WELL_EDGE = 9.2
PS2DN_JS = 6.1049e-17
PS2DN_JSW = 8.1115e-16

# Schmitt
VM_BENCH = 0.45
REPLICA_UNITS = 2
LOAD_UNITS = 4
FINGERS = 4
FINGER_W = 0.42
FINGER_L = 0.35
HYSTERESIS_MIN = 30e-3
RESTORE_W = 1
RESTORE_L = 0.5
RESTORE_TAU = 0.15e-6
VM_MOVE = 10e-3
BIAS_KICK = 3e-3
CASCODE_L = 0.15
KICK_W = 0.42
KICK_L = 1
INVERTER_L = 0.15
SKEWED_W = 1.68
CLAMP_W = 1.5
CLAMP_L = 0.45
CASCODE_W = 1.3
OUTPUT_W = 0.84
SCHMITT_CURRENT = 50e-9
LOGIC_EDGE = 20e-9

# Pelgrom threshold coefficients (V um), the kit's sw_mm_vth0 values
AVT = {"pfet_01v8": 5.86e-3, "nfet_01v8_lvt": 5.46e-3, "nfet_01v8": 3.36e-3, "pfet_01v8_lvt": 10.89e-3,
       "pfet_01v8_hvt": 5.50e-3}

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
    mim_cap = VINT_NODE_CAP - VINT_DEVICE_CAP - VINT_BETWEEN_WIRING - VINT_DRAWN_WIRING
    side = mim_side(mim_cap)
    show("integrator MIM (cap_mim_m3_1)", [
        f"Iint = {INTEGRATOR_UNITS} Iu = {current * 1e9:.1f} nA, C(VINT) = Iint / slope = {node * 1e15:.1f} fF "
        f"at {SLOPE * 1e-6:g} V/us",
        f"chosen: VINT node {VINT_NODE_CAP * 1e15:.0f} fF ({current / VINT_NODE_CAP * 1e-6:.3f} V/us), of which "
        f"{VINT_DEVICE_CAP * 1e15:.1f} fF is the comparator input and the ceiling diode, "
        f"{VINT_DRAWN_WIRING * 1e15:.1f} fF the drawn wiring inside the integrator and comparator and "
        f"{VINT_BETWEEN_WIRING * 1e15:.1f} fF the wire between them (signoff/core.toml extraction), so the MIM is "
        f"{mim_cap * 1e15:.1f} fF",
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


def place_junction(cell, name, model, area, perimeter):
    """Record a junction diode by its area and perimeter and return its printed line."""
    placed[cell, name] = (model, area, perimeter)
    return f"{cell} {name}: {model} area={area:g} perim={perimeter:g}"


def sin_node_cap(lvt, nfet, pfet, plvt, hvt):
    # count the fingers' gates at VM and the drain overlaps on SIN
    # The tables hold no junction capacitance, so the sum is a lower bound.
    parts = [
        FINGERS * hvt.point(FINGER_L, "vgs", VDD_NOM - VM_BENCH)["cgg_w"] * FINGER_W,
        2 * lvt.point(RESTORE_L, "vgs", 0.0)["cgd_w"] * RESTORE_W,
        nfet.point(0.15, "vgs", 0.0)["cgd_w"] * W_MIN,
        pfet.point(0.15, "vgs", 0.0)["cgd_w"] * W_MIN,
        plvt.point(KICK_L, "vgs", 0.0)["cgd_w"] * KICK_W,
    ]
    return sum(parts) * 1e-15


def env_node_cap(nfet, plvt, coupled):
    # count the last diode's gate, the bleed drains, wiring and the coupling cap in series with SIN
    parts = [
        plvt.point(DICKSON_L, "vgs", 0.0)["cgg_w"] * LAST_DIODE_W * 1e-15,
        nfet.point(BLEED_L, "vgs", 0.0)["cgd_w"] * BLEED_UNITS * BLEED_MASTER_W * 1e-15,
        nfet.point(TRICKLE_L, "vgs", 0.0)["cgd_w"] * W_MIN * 1e-15,
        ENV_WIRE_CAP,
        coupled,
    ]
    return sum(parts)


def static_band(hvt, fingers):
    """Return the finger's VSG at VM and the two static thresholds' distances from VM."""
    at_vm = hvt.point(FINGER_L, "id_w", REPLICA_UNITS * IU_FAST / FINGER_W)
    one = hvt.point(FINGER_L, "id_w", LOAD_UNITS * IU_FAST / FINGER_W)
    every = hvt.point(FINGER_L, "id_w", LOAD_UNITS * IU_FAST / fingers / FINGER_W)
    return at_vm, one["vgs"] - at_vm["vgs"], at_vm["vgs"] - every["vgs"]


def size_detector(lvt, nfet, pfet, plvt, hvt):
    # share ENV's step with SIN through the coupling cap
    sin = sin_node_cap(lvt, nfet, pfet, plvt, hvt)
    coupling = sin * COUPLING_SHARE / (1 - COUPLING_SHARE)
    side = mim_side(coupling)
    netlist_side = 3.2
    drawn = mim(netlist_side)
    share = drawn / (drawn + sin)
    show("edge coupling (cap_mim_m3_1)", [
        f"target: SIN takes at least {COUPLING_SHARE:.0%} of ENV's step, SIN node {sin * 1e15:.2f} fF "
        f"(finger gates at VM {VM_BENCH} V and drain overlaps, tables, junctions left out)",
        f"C >= C(SIN) * {COUPLING_SHARE:g} / {1 - COUPLING_SHARE:.1g} = {coupling * 1e15:.1f} fF, "
        f"w = l = {side:.2f} um",
        versus("coupling cap", side, netlist_side,
               f"the netlist takes {COUPLING_CAP * 1e15:g} fF (kit {drawn * 1e15:.1f} fF), several times SIN's own "
               f"capacitance (netlist comment), and SIN's junctions and wiring are not in the sum"),
        f"at w = l = {netlist_side} um: SIN takes {share:.0%} of ENV's step, ENV carries "
        f"{drawn * sin / (drawn + sin) * 1e15:.2f} fF of it in series",
        place("envelope_detector", ["XCC"], "cap_mim_m3_1", netlist_side, netlist_side),
    ])

    # bleed current from the fall rate
    node = env_node_cap(nfet, plvt, drawn * sin / (drawn + sin))
    units = math.ceil(node * ENV_FALL_RATE / IU_FAST - 1e-9)
    rate = BLEED_UNITS * IU_FAST / node
    _, below, _ = static_band(hvt, FINGERS)
    step = below / share
    master = nfet.point(BLEED_L, "id_w", IU_FAST / BLEED_MASTER_W)
    show("bleed (nfet_01v8 at VBL, switched at its source)", [
        f"target: ENV falls at least {ENV_FALL_RATE * 1e-6:g} V/us, ENV node {node * 1e15:.2f} fF (last diode's "
        f"gate, bleed drains, {ENV_WIRE_CAP * 1e15:g} fF wire, coupling in series with SIN)",
        f"I = C dV/dt = {node * ENV_FALL_RATE * 1e9:.1f} nA = {units} Iu",
        versus("bleed", units * BLEED_MASTER_W, BLEED_UNITS * BLEED_MASTER_W,
               f"{BLEED_UNITS} Iu from the detector bench (fast range), where GAP rises 81-94 ns after the gap "
               f"start at tt and 400 mV, and ENV at ss_cold and 500 mV rose from 0.29 V with 12 Iu and 64 fF pumps "
               f"to 0.40 V with {BLEED_UNITS} Iu and 200 fF pumps (front end B record)"),
        f"at {BLEED_UNITS} Iu: {rate * 1e-6:.1f} V/us, so ENV moves SIN {below * 1e3:.0f} mV to the carrier-side "
        f"threshold in {step / rate * 1e9:.0f} ns of the {GAP_DELAY * 1e9:g} ns gap delay",
        f"VBL master at Iu, L {BLEED_L} um, W {BLEED_MASTER_W} um: ID/W {master['id_w'] * 1e9:.2f} nA/um, "
        f"gm/ID {master['gmid']:.1f}, VGS {master['vgs']:.3f} V",
        place("mirror_bank", ["XMN5"], "nfet_01v8", BLEED_MASTER_W, BLEED_L),
        f"bleed W = {BLEED_UNITS} x {BLEED_MASTER_W} um at L {BLEED_L} um, "
        f"{BLEED_UNITS * IU_FAST * 1e9:g} nA fast",
        place("envelope_detector", ["XB1"], "nfet_01v8", BLEED_UNITS * BLEED_MASTER_W, BLEED_L),
        place("mirror_bank", ["XMP5"], "pfet_01v8", PMOS_UNIT_AREA / PMOS_UNIT_L, PMOS_UNIT_L)
        + " (PMOS unit feeding VBL)",
    ])

    # keep a trickle from VBL at minimum width, its length setting the fraction
    lengths = nfet.lengths_from(BLEED_L)
    currents = {length: nfet.point(length, "vgs", master["vgs"])["id_w"] * W_MIN for length in lengths}
    chosen = min(lengths, key=lambda length: abs(math.log(currents[length] / (TRICKLE_FRACTION * IU_FAST))))
    trickle = ", ".join(f"L {length:g} um {currents[length] * 1e9:.2f} nA" for length in lengths[:4])
    switch = triode_resistance(nfet, SWITCH_L, W_MIN)
    lines = [
        f"target: about {TRICKLE_FRACTION:g} Iu left on in a gap, so ENV keeps falling away from its high level",
        f"table at VGS {master['vgs']:.3f} V (VBL), W {W_MIN} um: {trickle}",
        f"nearest to {TRICKLE_FRACTION * IU_FAST * 1e9:g} nA: L {chosen:g} um "
        f"(table at W 2 um, the narrow bin may differ)",
    ]
    if chosen != TRICKLE_L:
        reason = (f"the netlist takes L {TRICKLE_L:g} um, {currents[TRICKLE_L] * 1e9:.2f} nA or "
                  f"Iu/{IU_FAST / currents[TRICKLE_L]:.1f} by the table, as its comment says")
        differences.append(f"bleed trickle: equation L {chosen:g} um, netlist L {TRICKLE_L:g} um, {reason}")
        lines.append(f"equation L {chosen:g} um, netlist L {TRICKLE_L:g} um: {reason}")
    lines += [
        place("envelope_detector", ["XT"], "nfet_01v8", W_MIN, TRICKLE_L),
        f"STROBE switch at the bleed's source: Ron ~ 1/gm = {switch / 1e3:.0f} kOhm at W {W_MIN}, "
        f"{switch * BLEED_UNITS * IU_FAST * 1e3:.2f} mV at {BLEED_UNITS} Iu",
        place("envelope_detector", ["XS"], "nfet_01v8", W_MIN, SWITCH_L),
    ]
    show("bleed trickle and switch (nfet_01v8)", lines)

    # place the VCAS branch, which no device uses now
    vcas = nfet.point(VCAS_L, "id_w", IU_FAST / VCAS_W)
    show("VCAS branch (nfet_01v8, pfet_01v8)", [
        f"VCAS diode at Iu, L {VCAS_L} um, W {VCAS_W} um: VGS {vcas['vgs']:.3f} V; VCAS reaches the detector's "
        f"port but no device in it, so the branch costs 1 Iu for nothing",
        place("mirror_bank", ["XMN6"], "nfet_01v8", VCAS_W, VCAS_L),
        place("mirror_bank", ["XMP9"], "pfet_01v8", PMOS_UNIT_AREA / PMOS_UNIT_L, PMOS_UNIT_L)
        + " (PMOS unit feeding VCAS)",
    ])

    # Dickson diodes carry the bleed in short bursts at the carrier peaks
    peak = BLEED_UNITS * IU_FAST / DICKSON_DUTY
    diode = plvt.point(DICKSON_L, "gmid", DICKSON_GMID)
    equation_w = up(max(peak / diode["id_w"], W_MIN))
    at = plvt.point(DICKSON_L, "id_w", peak / DICKSON_W)
    transit = at["gmid"] * at["id_w"] / (2 * math.pi * at["cgg_w"] * 1e-15)
    last = plvt.point(DICKSON_L, "id_w", peak / LAST_DIODE_W)
    overlap = plvt.point(DICKSON_L, "vgs", 0.0)["cgd_w"] * 1e-15
    show("Dickson diodes (pfet_01v8_lvt, well on the cathode)", [
        f"target: bleed {BLEED_UNITS} Iu at duty {DICKSON_DUTY:g}, peak {peak * 1e9:.0f} nA",
        f"table at gm/ID {DICKSON_GMID}, L {DICKSON_L} um (minimum): ID/W {diode['id_w'] * 1e9:.1f} nA/um, "
        f"VSG {diode['vgs']:.3f} V, W = Ipeak / (ID/W) = {equation_w:.2f} um",
        versus("Dickson diodes", equation_w, DICKSON_W,
               "set on the detector bench, w=2 gave 0.64 V ENV against 0.58 V for w=4 (tt, 400 mV, 30 nA bleed, "
               "netlist comment)"),
        f"at W {DICKSON_W} um and the peak current: VSG {at['vgs']:.3f} V, gm/ID {at['gmid']:.1f}, "
        f"fT {transit * 1e-9:.2f} GHz ({transit / CARRIER:.1f} x carrier)",
        place("envelope_detector", ["XD1", "XD2", "XD3"], "pfet_01v8_lvt", DICKSON_W, DICKSON_L),
        versus("last diode", equation_w, LAST_DIODE_W,
               "narrow, because its source side couples n3's carrier swing into ENV; design A's prototype "
               "carried 0.36 V peak to peak of ripple with w = 2 um (tt, 500 mV), the detector bench 15 mV "
               "of ripple with w = 0.42 um (tt, 400 mV, fast range)"),
        f"at W {LAST_DIODE_W} um: VSG {last['vgs']:.3f} V at the peak current, "
        f"{(last['vgs'] - at['vgs']) * 1e3:.0f} mV more than the ladder's; gate overlap to n3 "
        f"{overlap * LAST_DIODE_W * 1e15:.2f} fF against {node * 1e15:.1f} fF on ENV "
        f"({overlap * LAST_DIODE_W / node:.1%} of n3's swing, overlap only)",
        place("envelope_detector", ["XD4"], "pfet_01v8_lvt", LAST_DIODE_W, DICKSON_L),
    ])

    # fold the well's edge into its area at the same saturation current
    edge_length = PS2DN_JSW / PS2DN_JS
    area = math.ceil(WELL_AREA + WELL_EDGE * edge_length - 1e-9)
    show("XD1 well junction (parasitic ps2dn diode)", [
        f"target: XD1's well, {WELL_AREA} um2 with {WELL_EDGE} um of edge, as one area term, because ngspice "
        f"stops on a forward-biased sidewall of this model",
        f"kit js {PS2DN_JS:.4g} A/um2, jsw {PS2DN_JSW:.4g} A/um, so 1 um of edge = {edge_length:.2f} um2",
        f"area = {WELL_AREA} + {WELL_EDGE} x {edge_length:.2f} = {WELL_AREA + WELL_EDGE * edge_length:.1f} um2, "
        f"rounded up to {area}, perimeter 0",
        place_junction("envelope_detector", "XJ1", "model__parasitic__diode_ps2dn", area, 0),
    ])

    # size the pumps against the bleed's droop per carrier cycle
    lines = []
    for names_, capacitance, netlist_side, reason in (
            (["XC1", "XC2"], PUMP_CAP, 10, "200 fF gave 0.49 V of ENV against 0.41 V for 64 fF (ss_cold, 500 mV, "
                                            "30 nA, netlist comment)"),
            (["XC3"], LAST_PUMP_CAP, 5, "with 200 fF at XC1 the ladder's output resistance no longer sets ENV "
                                        "at ss_cold (netlist comment)")):
        side = mim_side(capacitance)
        lines += [
            f"{', '.join(names_)}: {capacitance * 1e15:g} fF from the detector bench, {reason}; each carrier "
            f"cycle the bleed takes {BLEED_UNITS * IU_FAST / CARRIER / capacitance * 1e3:.2f} mV from it",
            f"w = l = sqrt(C / 2 fF/um2) - {MIM_GROWTH} = {side:.2f} um",
            versus(f"pump {names_[0]}", side, netlist_side,
                   f"the netlist rounds to a {netlist_side} um side ({mim(netlist_side) * 1e15:.0f} fF)"),
            place("envelope_detector", names_, "cap_mim_m3_1", netlist_side, netlist_side),
        ]
    show("detector capacitors (cap_mim_m3_1)", lines)


def size_schmitt(lvt, nfet, pfet, plvt, hvt):
    # set VM and the static band from the finger and load ratios
    at_vm, below, above = static_band(hvt, FINGERS)
    counts = [count for count in range(2, 9) if sum(static_band(hvt, count)[1:]) >= HYSTERESIS_MIN]
    offset = AVT["pfet_01v8_hvt"] * math.sqrt(2 / (FINGER_W * FINGER_L))
    lines = [
        f"target: static hysteresis at least {HYSTERESIS_MIN * 1e3:g} mV around VM, from one finger at VM "
        f"({REPLICA_UNITS} Iu) against {LOAD_UNITS} Iu of load",
        f"table at L {FINGER_L} um, {REPLICA_UNITS} Iu in W {FINGER_W} um: VSG {at_vm['vgs']:.3f} V, gm/ID "
        f"{at_vm['gmid']:.1f}; VM = VDD - VSG = {VDD_NOM - at_vm['vgs']:.3f} V against {VM_BENCH} V on the detector "
        f"bench (tt), because the table is swept at W 2 um and narrow pfets carry more current per micron",
        f"carrier side: one finger at {LOAD_UNITS} Iu, SIN {below * 1e3:.0f} mV under VM; gap side: {FINGERS} fingers "
        f"at {LOAD_UNITS} Iu, SIN {above * 1e3:.0f} mV over VM; band {(below + above) * 1e3:.0f} mV",
        f"fewest fingers for {HYSTERESIS_MIN * 1e3:g} mV: {counts[0] if counts else 'none up to 8'}",
    ]
    if not counts or counts[0] != FINGERS:
        reason = ("four from the detector bench, where six fingers and six load units slowed the gap start to "
                  "110 ns at tt and 400 mV (fast range), and the Schmitt bench gives 98-164 mV of hysteresis "
                  "over the three corners with four (front end B record)")
        differences.append(f"Schmitt fingers: equation {counts[0] if counts else 'none'}, netlist {FINGERS}, {reason}")
        lines.append(f"equation {counts[0] if counts else 'none'} fingers, netlist {FINGERS}: {reason}")
    lines += [
        f"replica to finger sigma Avt sqrt(2 / WL) = {offset * 1e3:.1f} mV at minimum area, "
        f"3 sigma {3 * offset * 1e3:.0f} mV against the {below * 1e3:.0f} mV carrier side",
        place("schmitt", ["XMR"], "pfet_01v8_hvt", FINGER_W, FINGER_L),
        place("schmitt", names("XF", 1, FINGERS), "pfet_01v8_hvt", FINGER_W, FINGER_L),
        "hysteresis switch: minimum, it passes the three gap-side fingers",
        place("schmitt", ["XSW"], "pfet_01v8", W_MIN, SWITCH_L),
    ]
    show("Schmitt replica and fingers (pfet_01v8_hvt)", lines)

    # count the mirror units and the static current
    static = (REPLICA_UNITS + 1 + 1 + REPLICA_UNITS) * IU_FAST
    show("Schmitt current sources (NMOS and PMOS units)", [
        f"target: at most {SCHMITT_CURRENT * 1e9:g} nA in the fast range",
        f"replica {REPLICA_UNITS} Iu, restore bias 1 Iu, load line 1 Iu, carrier-side finger {REPLICA_UNITS} Iu "
        f"into the {LOAD_UNITS} Iu load: {static * 1e9:g} nA with the carrier on (the detector bench gives 45 nA "
        f"for the front end at tt, 400 mV, fast range)",
        place("schmitt", ["XSRA", "XSRB", "XSG", "XNL"], "nfet_01v8", VBN_UNIT_W, VBN_UNIT_L),
        place("schmitt", names("XL", 1, LOAD_UNITS), "nfet_01v8", VBN_UNIT_W, VBN_UNIT_L),
        place("schmitt", ["XPG", "XPL"], "pfet_01v8", PMOS_UNIT_AREA / PMOS_UNIT_L, PMOS_UNIT_L),
    ])

    # restore SIN to VM through diodes at Iu
    sin = sin_node_cap(lvt, nfet, pfet, plvt, hvt)
    node = sin + mim(3.2)
    n_diode = lvt.point(RESTORE_L, "id_w", IU_FAST / RESTORE_W)
    p_diode = plvt.point(RESTORE_L, "id_w", IU_FAST / RESTORE_W)
    # In weak inversion at VDS 0 each side conducts its saturation current over UT.
    scale = 2 * UT * node / (RESTORE_TAU * IU_FAST)
    equation_w = up(max(scale * RESTORE_W, W_MIN))
    resistance = 2 * UT / (2 * IU_FAST)
    kick = plvt.point(KICK_L, "vgs", p_diode["vgs"])["id_w"] * KICK_W
    show("restore to VM (nfet_01v8_lvt, pfet_01v8_lvt)", [
        f"target: SIN back to VM with a time constant at most {RESTORE_TAU * 1e6:g} us into "
        f"{node * 1e15:.1f} fF (coupling cap and SIN)",
        f"table at Iu in W {RESTORE_W} um, L {RESTORE_L} um: VGS {n_diode['vgs']:.3f} V (VG over VM), "
        f"VSG {p_diode['vgs']:.3f} V (VGP under VM)",
        place("schmitt", ["XNG"], "nfet_01v8_lvt", RESTORE_W, RESTORE_L),
        place("schmitt", ["XQG"], "pfet_01v8_lvt", RESTORE_W, RESTORE_L),
        f"a pair of width W per side passes W/{RESTORE_W:g} um Iu at most and 1/R = (W Iu / UT) / 2 near VM, "
        f"so W >= 2 UT C / (tau Iu) = {equation_w:.2f} um",
        versus("restore pair", equation_w, 2 * RESTORE_W,
               "two copies of each diode, so the limit is 2 Iu (4 Iu while GAP is high); a 6 Iu gap-state "
               "restore ate half of SIN's rise at a gap's end (detector bench, tt, 400 mV, front end B record)"),
        f"at 2 x {RESTORE_W} um: R = {resistance / 1e6:.1f} Mohm, tau {resistance * node * 1e9:.0f} ns, slew "
        f"{2 * IU_FAST / node * 1e-6:.2f} V/us; twice that while GAP is high",
        place("schmitt", ["XRNA", "XRNB"], "nfet_01v8_lvt", RESTORE_W, RESTORE_L),
        place("schmitt", ["XRPA", "XRPB"], "pfet_01v8_lvt", RESTORE_W, RESTORE_L),
        "gap restore: one more pair of two diodes' width behind minimum switches on GAP and its complement",
        place("schmitt", ["XRNC"], "nfet_01v8_lvt", 2 * RESTORE_W, RESTORE_L),
        place("schmitt", ["XRPC"], "pfet_01v8_lvt", 2 * RESTORE_W, RESTORE_L),
        place("schmitt", ["XRSN"], "nfet_01v8", W_MIN, SWITCH_L),
        place("schmitt", ["XRSP"], "pfet_01v8", W_MIN, SWITCH_L),
        f"kick clamp: W/L {KICK_W / KICK_L:.2f} against {RESTORE_W / RESTORE_L:g} for XQG, "
        f"{kick * 1e9:.2f} nA at SIN = VM with VSB 0 (table); its body on VDD takes less",
        place("schmitt", ["XRC"], "pfet_01v8_lvt", KICK_W, KICK_L),
    ])

    # hold VM and VBNL against the restore charge and FC's edges
    charge = node * (below + above)
    vm_side = mim_side(charge / VM_MOVE)
    cascode_overlap = lvt.point(CASCODE_L, "vgs", 0.0)["cgd_w"] * 1e-15 * 1
    vbnl_side = mim_side(cascode_overlap * VDD_NOM / BIAS_KICK)
    show("Schmitt hold capacitors (cap_mim_m3_1)", [
        f"VM: SIN's return across the static band moves {charge * 1e15:.2f} fC, at most {VM_MOVE * 1e3:g} mV on VM "
        f"needs {charge / VM_MOVE * 1e15:.0f} fF, w = l = {vm_side:.2f} um",
        versus("VM hold", vm_side, 10,
               "200 fF in the netlist; the first build's restore ran into VM (about 7 Mohm), which followed SIN "
               "down, and no GAP came, so the next build added the hold (detector bench, tt, 400 mV, front end B "
               "record)"),
        place("schmitt", ["XCM"], "cap_mim_m3_1", 10, 10),
        f"VBNL: the cascode's gate overlap {cascode_overlap * 1e15:.2f} fF swings {VDD_NOM} V, at most "
        f"{BIAS_KICK * 1e3:g} mV needs {cascode_overlap * VDD_NOM / BIAS_KICK * 1e15:.0f} fF, w = l = "
        f"{vbnl_side:.2f} um",
        versus("VBNL hold", vbnl_side, 7, f"rounded to a 7 um side ({mim(7) * 1e15:.0f} fF)"),
        place("schmitt", ["XCL"], "cap_mim_m3_1", 7, 7),
    ])

    # keep the load units' drains off FC
    unit = nfet.point(VBN_UNIT_L, "id_w", IU_FAST / VBN_UNIT_W)
    cascode = lvt.point(CASCODE_L, "id_w", LOAD_UNITS * IU_FAST / CASCODE_W)
    drain = unit["vgs"] - cascode["vgs"]
    show("load cascode (nfet_01v8_lvt)", [
        "target: NT held above the units' saturation voltage while FC swings",
        f"VBNL = VGS of a unit at Iu = {unit['vgs']:.3f} V; cascode at {LOAD_UNITS} Iu in W {CASCODE_W} um, L {CASCODE_L} um: "
        f"VGS {cascode['vgs']:.3f} V, so NT = {drain * 1e3:.0f} mV at tt, VSB 0 "
        f"({'ok' if drain >= 4 * UT else 'BELOW'} 4 UT)",
        "W set on the chain and the Schmitt bench: at W 1 um the units kept 15 mV and half their current at ss_cold, "
        "which made GAP end late there; four times wider let FC drag NT at a gap's start (tt, 400 mV, front end B "
        "record)",
        place("schmitt", ["XLC"], "nfet_01v8_lvt", CASCODE_W, CASCODE_L),
    ])

    # speed FC's fall at a gap's end
    show("gap-state load (nfet_01v8)", [
        "target: FC falls faster at a gap's end at ss_cold, while the gap-side threshold keeps the static band at "
        f"least {HYSTERESIS_MIN * 1e3:g} mV wide",
        "a device of about one unit's W/L with no cascode joins while GAP is high, switched at its source",
        "at W/L 1/2, with the cascode at W 1 um, it carried as much as the starved load, and the Schmitt bench's "
        "static band was 26 mV at ss_cold (attempt record)",
        place("schmitt", ["XLX"], "nfet_01v8", W_MIN, 1.5),
        place("schmitt", ["XLS"], "nfet_01v8", W_MIN, SWITCH_L),
    ])

    # place the clamp and the skewed inverter's trip
    excess = FINGERS * REPLICA_UNITS * IU_FAST - LOAD_UNITS * IU_FAST
    clamp_table_l = min(plvt.lengths_from(CLAMP_L))
    clamp = plvt.point(clamp_table_l, "id_w", excess / CLAMP_W)
    level = VM_BENCH + clamp["vgs"]
    grid = np.linspace(0.2, 1.0, 801)
    pull_down = np.array([nfet.point(INVERTER_L, "vgs", v)["id_w"] * W_MIN for v in grid])
    pull_up = np.array([hvt.point(INVERTER_L, "vgs", VDD_NOM - v)["id_w"] * SKEWED_W for v in grid])
    trip = grid[np.argmin(np.abs(np.log(pull_down / pull_up)))]
    crowbar = hvt.point(INVERTER_L, "vgs", VDD_NOM - level)["id_w"] * SKEWED_W
    fc_cap = (hvt.point(INVERTER_L, "vgs", VDD_NOM - level)["cgg_w"] * SKEWED_W
              + nfet.point(INVERTER_L, "vgs", level)["cgg_w"] * W_MIN) * 1e-15
    fall = fc_cap * (level - trip) / (LOAD_UNITS * IU_FAST)
    show("FC clamp and skewed inverter (pfet_01v8_lvt, pfet_01v8_hvt, nfet_01v8)", [
        f"clamp: the fingers' excess in a gap, {FINGERS} x {REPLICA_UNITS} Iu - {LOAD_UNITS} Iu = "
        f"{excess * 1e9:g} nA, at W {CLAMP_W} um on the table's L {clamp_table_l:g} um (the netlist's L is "
        f"{CLAMP_L} um): VSG {clamp['vgs']:.3f} V, so FC stops near {level:.2f} V (VM {VM_BENCH} V, VSB 0; its body "
        "on VDD puts FC higher)",
        "L from the Schmitt bench at ff, 1.15 V, 70 C: at L 0.35 um the clamp passed 43 nA at the skewed inverter's "
        "trip and both thresholds sat under VM; W 1.5 um keeps the clamp level at 0 C (attempt record)",
        place("schmitt", ["XK"], "pfet_01v8_lvt", CLAMP_W, CLAMP_L),
        f"skewed inverter: hvt pull-up W {SKEWED_W} um against a minimum nfet, trip ~ {trip:.2f} V at tt (table "
        f"currents at |VDS| 0.6 V), {'under' if trip < level else 'OVER'} the clamp level",
        f"pull-up at the clamp level: {crowbar * 1e9:.2f} nA (tt); FC falls from the clamp to the trip at "
        f"{LOAD_UNITS} Iu in {fall * 1e9:.0f} ns ({fc_cap * 1e15:.2f} fF of inverter gates, junctions left out) of the "
        f"{END_DELAY * 1e9:g} ns end delay; the detector bench's ends are in the README's results",
        "hvt from the detector bench: with a regular pfet here (and regular-Vt fingers) it conducts at the clamp "
        "level at 70 C, 321 nA at ff_hot and 500 mV (front end B record)",
        place("schmitt", ["XI1P"], "pfet_01v8_hvt", SKEWED_W, INVERTER_L),
        place("schmitt", ["XI1N"], "nfet_01v8", W_MIN, INVERTER_L),
    ])

    # drive GAP within the logic edge
    drive = hvt.point(INVERTER_L, "vgs", VDD_MIN)["id_w"] * OUTPUT_W
    sink = nfet.point(INVERTER_L, "vgs", VDD_MIN)["id_w"] * W_MIN
    load = GAP_NODE_CAP + nfet.point(SWITCH_L, "vgs", 0.0)["cgg_w"] * W_MIN * 1e-15
    leak = hvt.point(INVERTER_L, "vgs", 0.0)["id_w"] * OUTPUT_W
    show("Schmitt output inverter (pfet_01v8_hvt, nfet_01v8)", [
        f"target: GAP edges within {LOGIC_EDGE * 1e9:g} ns into {load * 1e15:.1f} fF (one inv_1 and XRSN's gate)",
        f"table at |VGS| {VDD_MIN} V, L {INVERTER_L} um: rise ~ C 0.8 VDD / I = "
        f"{load * 0.8 * VDD_MIN / drive * 1e9:.2f} ns (W {OUTPUT_W} um), fall "
        f"{load * 0.8 * VDD_MIN / sink * 1e9:.2f} ns (W {W_MIN} um)",
        f"hvt pull-up off: {leak * 1e15:.1f} fA at VSG 0 (tt)",
        place("schmitt", ["XI2P"], "pfet_01v8_hvt", OUTPUT_W, INVERTER_L),
        place("schmitt", ["XI2N"], "nfet_01v8", W_MIN, INVERTER_L),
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
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("X"):
            continue
        fields = line.split(" $ ")[0].split()
        where = f"{path.name} line {number} ({fields[0]})"
        models = [field for field in fields if field.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise TableError(f"{where} names no single kit device")
        model = models[0].removeprefix("sky130_fd_pr__")

        # read a junction diode by its area and perimeter, every other device by w and l
        keys = ("area", "perim") if model.startswith("model__parasitic__diode_") else ("w", "l")
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        try:
            sizes[fields[0]] = (model,) + tuple(float(values[key]) for key in keys)
        except (KeyError, ValueError):
            raise TableError(f"{where} has no number for {' or '.join(keys)}")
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
        hvt = Device(table_dir, "pfet_01v8_hvt")
        delays = read_delays(table_dir)

        vbn_unit = size_mirror(pfet, nfet)
        size_integrator(pfet, nfet)
        size_comparator(lvt, nfet, pfet, plvt, vbn_unit)
        size_detector(lvt, nfet, pfet, plvt, hvt)
        size_schmitt(lvt, nfet, pfet, plvt, hvt)
        size_dclk(delays)
        check_netlists()
    except TableError as error:
        sys.exit(f"size.py: {error}")


if __name__ == "__main__":
    main()
