#!/usr/bin/env python3
# Device sizing from the gm/ID and delay tables

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

# bias
IU_FAST = 5e-9
IU_SLOW = 1.25e-9
VDD_MIN = 1.15
VDD_NOM = 1.2
UT = 0.0259

# integrator
INTEGRATOR_UNITS = 7
SLOPE = 0.65e6
MIM_DENSITY = 2.0e-15
IINT_MISMATCH = 0.015
MASTER_AREA_MIN = 40.0
IREF_HEADROOM = 0.3
RESET_RESIDUE = 5e-3

# comparator
DECISION_TIME = 100e-9
OTA_NODE_CAP = 5e-15
TAIL_UNITS = range(8, 17)
OFFSET_3SIGMA = 12e-3
PAIR_ASPECT = 10
VTH_FRACTION = 1 / 3
DIVIDER_CURRENT_MAX = 2e-9

# envelope detector and Schmitt
ENV_FALL_RATE = 10e6
ENV_CLAMP = 1.0
SCHMITT_LOW = 0.35
SCHMITT_HIGH = 0.5
SCHMITT_POWER = 20e-9
LOGIC_EDGE = 20e-9
CARRIER = 900e6

# Pelgrom threshold coefficients (V um)
AVT = {"pfet_01v8": 5.86e-3, "nfet_01v8_lvt": 5.46e-3, "nfet_01v8": 3.36e-3}

# Estimates held here until the detector and Schmitt netlists land. The ENV node
# counts the holding cap and the last pump cap, and a Dickson diode conducts only
# near the carrier peaks.
ENV_NODE_CAP = 100e-15
DICKSON_DUTY = 0.1
GAP_NODE_CAP = 5e-15

# chosen lengths and inversion levels
PMOS_UNIT_L = 8
VBN_UNIT_L = 8
VBN_GMID = 24
DIVIDER_L = 8
RESET_L = 0.15
DICKSON_L = 0.15
DICKSON_GMID = 15
BLEED_L = 1
BLEED_GMID = 22
SCHMITT_N_L = 0.5
SCHMITT_P_L = 1

W_MIN = 0.42
GRID = 0.05

GMID_COLUMNS = ["l_um", "vgs_v", "gm_id_per_v", "id_w_a_per_um", "gm_gds",
                "cgg_w_ff_per_um", "cgd_w_ff_per_um", "vth_v"]
DELAY_COLUMNS = ["cell", "load", "output_edge", "input_slew_ps", "delay_ps", "output_slew_ps"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
DELAY_ROWS = [("inv_1", "inv_1 A"), ("inv_1", "dfxtp_1 CLK"), ("dfxtp_1", "dfxtp_1 D"),
              ("dlygate4sd3_1", "inv_1 A"), ("dlymetal6s6s_1", "inv_1 A")]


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


def size_mirror(pfet, nfet):
    # solve the PMOS unit where its gate area meets the mismatch target
    groups = 1 + 1 / INTEGRATOR_UNITS
    for row in pfet.curve(PMOS_UNIT_L)[::-1]:
        gmid, id_w = row[2], row[3]
        area = PMOS_UNIT_L * IU_FAST / id_w
        needed = max((gmid * AVT["pfet_01v8"]) ** 2 * groups / IINT_MISMATCH ** 2, MASTER_AREA_MIN)
        if area >= needed:
            break
    else:
        raise TableError("no pfet_01v8 row meets the integrator mismatch target")
    width = up(needed / PMOS_UNIT_L)
    fast = pfet.point(PMOS_UNIT_L, "id_w", IU_FAST / width)
    slow = pfet.point(PMOS_UNIT_L, "id_w", IU_SLOW / width)
    area = width * PMOS_UNIT_L
    sigma_fast = fast["gmid"] * AVT["pfet_01v8"] * math.sqrt(groups / area)
    sigma_slow = slow["gmid"] * AVT["pfet_01v8"] * math.sqrt((1 / 4 + 1 / INTEGRATOR_UNITS) / area)
    show("PMOS master and integrator source unit (pfet_01v8)", [
        f"target: sigma(Iint)/Iint <= {IINT_MISMATCH:.1%} from master 1 unit and source {INTEGRATOR_UNITS} units, "
        f"unit gate >= {MASTER_AREA_MIN:g} um2",
        f"WL >= (gm/ID * Avt)^2 * (1 + 1/{INTEGRATOR_UNITS}) / sigma^2 = {needed:.1f} um2 at gm/ID {gmid:.1f}",
        f"L = {PMOS_UNIT_L} um, W = WL / L = {width:.2f} um (WL {area:.1f} um2)",
        f"table at Iu {IU_FAST * 1e9:g} nA: ID/W {fast['id_w'] * 1e9:.3f} nA/um, gm/ID {fast['gmid']:.1f}, "
        f"VSG {fast['vgs']:.3f} V, gm/gds {fast['gain']:.0f}",
        f"sigma(Iint)/Iint: fast {sigma_fast:.2%}, slow {sigma_slow:.2%} (gm/ID {slow['gmid']:.1f}, master 4 units)",
        f"IREF pin at tt: VDD_min - VSG = {VDD_MIN - fast['vgs']:.3f} V "
        f"({'ok' if VDD_MIN - fast['vgs'] >= IREF_HEADROOM else 'BELOW'} {IREF_HEADROOM} V headroom)",
    ])

    # size the NMOS unit in weak inversion for a low tail VDS
    unit = nfet.point(VBN_UNIT_L, "gmid", VBN_GMID)
    vbn_width = up(max(IU_FAST / unit["id_w"], W_MIN))
    unit = nfet.point(VBN_UNIT_L, "id_w", IU_FAST / vbn_width)
    show("VBN unit (nfet_01v8)", [
        f"target: Iu {IU_FAST * 1e9:g} nA in weak inversion, gm/ID {VBN_GMID}, L {VBN_UNIT_L} um for ro",
        f"table: ID/W {unit['id_w'] * 1e9:.3f} nA/um at VGS {unit['vgs']:.3f} V",
        f"W = Iu / (ID/W) = {vbn_width:.2f} um, L = {VBN_UNIT_L} um, gm/gds {unit['gain']:.0f}",
    ])
    return vbn_width, unit


def size_integrator(nfet):
    current = INTEGRATOR_UNITS * IU_FAST
    capacitance = current / SLOPE
    side = up(math.sqrt(capacitance / MIM_DENSITY))
    actual = side ** 2 * MIM_DENSITY
    show("integrator MIM (cap_mim_m3_1)", [
        f"Iint = {INTEGRATOR_UNITS} Iu = {current * 1e9:.1f} nA, Cint = Iint / slope = {capacitance * 1e15:.1f} fF",
        f"area = Cint / {MIM_DENSITY * 1e15:g} fF/um2 = {capacitance / MIM_DENSITY:.1f} um2, "
        f"w = l = {side:.2f} um ({actual * 1e15:.1f} fF, slope {current / actual * 1e-6:.3f} V/us)",
    ])

    # treat the switch as 1/gm at full gate drive, which is its triode conductance
    on = nfet.point(RESET_L, "vgs", VDD_MIN)
    gm_w = on["gmid"] * on["id_w"]
    resistance = RESET_RESIDUE / current
    width = up(max(1 / (resistance * gm_w), W_MIN), 0.01)
    off = nfet.point(RESET_L, "vgs", 0.0)
    pedestal = on["cgg_w"] * 1e-15 * width * VDD_MIN / 2 / actual
    show("integrator reset switch (nfet_01v8)", [
        f"target: VINT held under {RESET_RESIDUE * 1e3:g} mV while it sinks Iint, Ron <= {resistance / 1e3:.0f} kOhm",
        f"table at VGS {VDD_MIN} V, L {RESET_L} um: gm/W {gm_w * 1e6:.0f} uS/um, Ron ~ 1/gm",
        f"W = max(1 / (Ron * gm/W), {W_MIN}) = {width:.2f} um, L = {RESET_L} um, "
        f"reset time constant {1 / (gm_w * width) * actual * 1e9:.2f} ns",
        f"charge injection ~ Cgg W VDD/2 / Cint = {pedestal * 1e3:.1f} mV below 0 at the gap start",
        f"leakage at VGS 0: {off['id_w'] * width * 1e12:.3f} pA ({off['id_w'] * width / (current / 4):.1e} of slow Iint)",
    ])


def size_comparator(lvt, pfet, vbn_width, vbn_unit):
    # give the pair and the divider equal shares of the offset variance
    sigma = OFFSET_3SIGMA / 3 / math.sqrt(2)
    area = 2 * (AVT["nfet_01v8_lvt"] / sigma) ** 2
    length = min(lvt.lengths_from(math.sqrt(area / PAIR_ASPECT)))
    width = up(max(PAIR_ASPECT * length, area / length))
    lines = [
        f"target: 3 sigma offset {OFFSET_3SIGMA * 1e3:g} mV shared with the divider, pair sigma {sigma * 1e3:.2f} mV",
        f"WL >= 2 (Avt / sigma)^2 = {area:.2f} um2, W/L >= {PAIR_ASPECT}",
        f"L = {length:g} um (next table length), W = {width:.2f} um, "
        f"sigma {AVT['nfet_01v8_lvt'] * math.sqrt(2 / (width * length)) * 1e3:.2f} mV",
    ]

    # take the fewest tail units that cross a ramp within the decision time
    swing = VDD_NOM / 2
    gm_needed = 2 * OTA_NODE_CAP * swing / (SLOPE * DECISION_TIME ** 2)
    for units in TAIL_UNITS:
        pair = lvt.point(length, "id_w", units * IU_FAST / 2 / width)
        if pair["gmid"] * units * IU_FAST / 2 >= gm_needed:
            break
    else:
        lines.append(f"WARNING: {TAIL_UNITS[-1]} tail units still miss gm {gm_needed * 1e6:.2f} uS")
    vth = VDD_MIN * VTH_FRACTION
    tail_vds = vth - pair["vgs"]
    lines += [
        f"decision: t = sqrt(2 C dV / (gm S)) <= {DECISION_TIME * 1e9:g} ns into {OTA_NODE_CAP * 1e15:g} fF, "
        f"dV {swing} V, so gm >= {gm_needed * 1e6:.3f} uS",
        f"tail {units} Iu = {units * IU_FAST * 1e9:g} nA: pair ID/W {pair['id_w'] * 1e9:.2f} nA/um, "
        f"gm/ID {pair['gmid']:.1f}, gm {pair['gmid'] * units * IU_FAST / 2 * 1e6:.3f} uS",
        f"overshoot on the ramp ~ S t = {SLOPE * DECISION_TIME * 1e3:.0f} mV above VTH",
        f"tail VDS at VTH = VDD_min/3 = {vth:.3f} V: VTH - VGS(pair) = {tail_vds * 1e3:.0f} mV at tt, VSB 0 "
        f"({'ok' if tail_vds >= 4 * UT else 'BELOW'} 4 UT)",
    ]
    show("comparator input pair (nfet_01v8_lvt)", lines)
    show("comparator tail (nfet_01v8, VBN units)", [
        f"{units} repeated VBN units, each W {vbn_width:.2f} um L {VBN_UNIT_L} um, "
        f"{units * IU_FAST * 1e9:g} nA fast, {units * IU_SLOW * 1e9:g} nA slow",
    ])

    # size the divider from its mismatch, then read its current at VDD/3
    # The lower node moves by sqrt(6)/3 of one device's sigma(VT) for a stack of three equal diodes.
    divider_sigma = sigma * 3 / math.sqrt(6)
    divider_area = (AVT["pfet_01v8"] / divider_sigma) ** 2
    divider_width = up(max(divider_area / DIVIDER_L, W_MIN))
    point = pfet.point(DIVIDER_L, "vgs", VDD_NOM * VTH_FRACTION)
    current = point["id_w"] * divider_width
    settle = 1.5 * UT / current * (lvt.point(length, "id_w", units * IU_FAST / 2 / width)["cgg_w"] * 1e-15 * width)
    show("VTH divider (3 x pfet_01v8, diode connected)", [
        f"target: sigma(VTH) {sigma * 1e3:.2f} mV, so sigma(VT) per device <= {divider_sigma * 1e3:.2f} mV",
        f"WL >= (Avt / sigma)^2 = {divider_area:.2f} um2, L = {DIVIDER_L} um, W = {divider_width:.2f} um",
        f"table at VSG {VDD_NOM * VTH_FRACTION:.2f} V: ID/W {point['id_w'] * 1e15:.2f} fA/um, "
        f"current {current * 1e12:.4f} pA (limit {DIVIDER_CURRENT_MAX * 1e9:g} nA)",
        f"VTH node time constant into one pair gate ~ n UT / I * Cgg = {settle:.2e} s",
    ])


def size_detector(lvt, nfet):
    # bleed current from the fall rate
    bleed = ENV_NODE_CAP * ENV_FALL_RATE
    units = math.ceil(bleed / IU_FAST - 1e-9)
    unit = nfet.point(BLEED_L, "gmid", BLEED_GMID)
    unit_width = up(max(IU_FAST / unit["id_w"], W_MIN))
    unit = nfet.point(BLEED_L, "id_w", IU_FAST / unit_width)
    show("bleed (nfet_01v8, one wide device at VBL)", [
        f"target: ENV falls {ENV_FALL_RATE * 1e-6:g} V/us into {ENV_NODE_CAP * 1e15:g} fF, "
        f"I = C dV/dt = {bleed * 1e6:.2f} uA = {units} Iu",
        f"VBL unit: gm/ID {BLEED_GMID}, L {BLEED_L} um, table ID/W {unit['id_w'] * 1e9:.2f} nA/um, "
        f"W = {unit_width:.2f} um, VGS {unit['vgs']:.3f} V",
        f"bleed W = {units} x {unit_width:.2f} = {units * unit_width:.2f} um, L = {BLEED_L} um",
    ])

    # Dickson diodes carry the bleed in short bursts at the carrier peaks
    peak = bleed / DICKSON_DUTY
    diode = lvt.point(DICKSON_L, "gmid", DICKSON_GMID)
    width = up(max(peak / diode["id_w"], W_MIN))
    transit = DICKSON_GMID * diode["id_w"] / (2 * math.pi * diode["cgg_w"] * 1e-15)
    show("Dickson diodes (nfet_01v8_lvt, body to source)", [
        f"target: average {bleed * 1e6:.2f} uA at duty {DICKSON_DUTY:g}, peak {peak * 1e6:.1f} uA",
        f"gm/ID {DICKSON_GMID} at L {DICKSON_L} um: ID/W {diode['id_w'] * 1e6:.2f} uA/um, VGS {diode['vgs']:.3f} V",
        f"W = Ipeak / (ID/W) = {width:.2f} um, fT = gm / (2 pi Cgg) = {transit * 1e-9:.1f} GHz "
        f"({transit / CARRIER:.0f} x carrier)",
    ])


def size_schmitt(lvt, pfet):
    current = GAP_NODE_CAP * 0.8 * VDD_MIN / LOGIC_EDGE
    down = lvt.point(SCHMITT_N_L, "vgs", SCHMITT_HIGH)
    pull = pfet.point(SCHMITT_P_L, "vgs", VDD_MIN - SCHMITT_LOW)
    n_width = up(max(2 * current / down["id_w"], W_MIN))
    p_width = up(max(2 * current / pull["id_w"], W_MIN))
    leak = pfet.point(SCHMITT_P_L, "vgs", VDD_NOM - ENV_CLAMP)["id_w"] * p_width / 2
    show("Schmitt trigger, first estimate", [
        f"target: GAP edge <= {LOGIC_EDGE * 1e9:g} ns 10-90 % into {GAP_NODE_CAP * 1e15:g} fF, "
        f"I = C 0.8 VDD / t = {current * 1e9:.0f} nA through a stack of two",
        f"pull-down (nfet_01v8_lvt) at VGS = {SCHMITT_HIGH} V, L {SCHMITT_N_L} um: "
        f"ID/W {down['id_w'] * 1e9:.1f} nA/um, W = {n_width:.2f} um each",
        f"pull-up (pfet_01v8) at VSG = {VDD_MIN - SCHMITT_LOW:.2f} V, L {SCHMITT_P_L} um: "
        f"ID/W {pull['id_w'] * 1e9:.2f} nA/um, W = {p_width:.2f} um each",
        f"feedback devices start as copies of the stack devices and are trimmed on the Schmitt bench",
        f"static current with ENV at {ENV_CLAMP} V: {leak * 1e12:.2f} pA "
        f"(budget {SCHMITT_POWER / VDD_NOM * 1e9:.1f} nA)",
    ])


def size_dclk(delays):
    lines = []
    for cell in ("dlygate4sd3_1", "dlymetal6s6s_1"):
        count = 1
        while any(count * delays[corner, cell, "inv_1 A", "rise"]
                  <= max(delays[corner, "dfxtp_1", "dfxtp_1 D", edge] for edge in ("rise", "fall"))
                  for corner in CORNERS):
            count += 1
        slack = ", ".join(
            f"{corner} {(count * delays[corner, cell, 'inv_1 A', 'rise'] - max(delays[corner, 'dfxtp_1', 'dfxtp_1 D', edge] for edge in ('rise', 'fall'))) * 1e9:.2f} ns"
            for corner in CORNERS)
        lines.append(f"{cell}: {count} in series beat the flop's clock-to-Q at every corner (slack {slack})")
    show("DCLK delay cells", lines)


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
        delays = read_delays(table_dir)

        vbn_width, vbn_unit = size_mirror(pfet, nfet)
        size_integrator(nfet)
        size_comparator(lvt, pfet, vbn_width, vbn_unit)
        size_detector(lvt, nfet)
        size_schmitt(lvt, pfet)
        size_dclk(delays)
    except TableError as error:
        sys.exit(f"size.py: {error}")


if __name__ == "__main__":
    main()
