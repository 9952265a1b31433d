#!/usr/bin/env python3
# Sizing table generator

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

SIZING = Path(__file__).resolve().parent
GMID_DECK = SIZING / "gmid.sp"
DELAY_DECK = SIZING / "cell_delay.sp"

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
MAX_RUNS = 2

# gm/ID sweep layout, matching sizing/gmid.sp
DEVICES = {
    "nfet_01v8_lvt": ("lvt", [0.15, 0.25, 0.5, 1, 2, 4, 8, 16, 20]),
    "nfet_01v8": ("nom", [0.15, 0.5, 1, 2, 4, 8, 16, 20]),
    "pfet_01v8": ("pch", [0.15, 0.22, 0.5, 1, 2, 4, 8, 16, 20]),
    "pfet_01v8_lvt": ("plv", [0.35, 0.5, 1, 2, 4, 8, 16, 20]),
    "pfet_01v8_hvt": ("phv", [0.15, 0.35, 0.5, 1, 2, 4, 8, 16, 20]),
}
SWEEP_WIDTH = 2.0
SWEEP_VDS = 0.6

# corners for the delay tables
CORNERS = {
    "tt": ("tt", 1.2, 27),
    "ss_cold": ("ss", 1.15, 0),
    "ff_hot": ("ff", 1.25, 70),
}

# delay cases, matching the measure names in sizing/cell_delay.sp
DELAY_CASES = [
    ("inv_to_inv", "sky130_fd_sc_hd__inv_1", "inv_1 A"),
    ("inv_to_clk", "sky130_fd_sc_hd__inv_1", "dfxtp_1 CLK"),
    ("dff_to_d", "sky130_fd_sc_hd__dfxtp_1", "dfxtp_1 D"),
    ("dlygate4sd3", "sky130_fd_sc_hd__dlygate4sd3_1", "inv_1 A"),
    ("dlymetal6s6s", "sky130_fd_sc_hd__dlymetal6s6s_1", "inv_1 A"),
]

MEASURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)")


def fail(message):
    sys.exit(f"tables.py: {message}")


def run_deck(deck, workdir, log_name):
    """Run one batch ngspice job and return its log text and CPU seconds."""
    log_path = workdir / log_name
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=workdir,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    if process.returncode != 0:
        fail(f"ngspice failed on {deck.name} (exit {process.returncode}), see {log_path}")
    if "could not find a valid modelname" in text:
        fail(f"{deck.name} asks for a size outside the kit's bins, see {log_path}")
    return text, usage.ru_utime + usage.ru_stime


def corner_deck(corner, workdir):
    """Copy the delay deck with the corner's model section, supply and temperature."""
    section, vdd, temp = CORNERS[corner]
    text = DELAY_DECK.read_text()
    text, lib_count = re.subn(r"(sky130\.lib\.spice) tt\b", rf"\1 {section}", text)
    text, vdd_count = re.subn(r"^\.param vdd=\S+", f".param vdd={vdd}", text, flags=re.M)
    text, end_count = re.subn(r"^\.end\s*$", f".temp {temp}\n.end\n", text, flags=re.M)
    if (lib_count, vdd_count, end_count) != (1, 1, 1):
        fail(f"{DELAY_DECK.name} no longer has exactly one .lib tt, .param vdd and .end line")
    deck = workdir / f"cell_delay_{corner}.sp"
    deck.write_text(text)
    return deck


def read_gmid(workdir):
    """Turn the raw operating-point dump into one table per device kind."""
    path = workdir / "gmid.data"
    if not path.exists():
        fail(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = [[float(x) for x in line.split()] for line in lines[1:] if line.strip()]
    column = {name: [row[i] for row in rows] for i, name in enumerate(names)}

    tables = {}
    for model, (tag, lengths) in DEVICES.items():
        table = []
        for index, length in enumerate(lengths, 1):
            inner = f"@m.x{tag}{index}.msky130_fd_pr__{model}"

            def vector(parameter):
                key = f"{inner}[{parameter}]"
                if key not in column:
                    fail(f"gmid.data lacks {key}")
                return column[key]

            # sum intrinsic and overlap parts
            values = zip(column["v-sweep"], vector("id"), vector("gm"), vector("gds"), vector("vth"),
                         vector("cgg"), vector("cgd"), vector("cgdo"), vector("cgso"), vector("cgbo"))
            for vgs, drain, gm, gds, vth, cgg, cgd, cgdo, cgso, cgbo in values:
                drain = abs(drain)
                if drain <= 0 or gds <= 0:
                    continue
                table.append((length, vgs, gm / drain, drain / SWEEP_WIDTH, gm / gds,
                              (cgg + cgdo + cgso + cgbo) / SWEEP_WIDTH * 1e15,
                              (cgdo - cgd) / SWEEP_WIDTH * 1e15, abs(vth)))
        tables[model] = table
    return tables


def read_delays(log_text, corner):
    """Collect every measure of the delay deck, failing on any that is missing."""
    found = {}
    for line in log_text.splitlines():
        match = MEASURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))

    rows = []
    for case, cell, load in DELAY_CASES:
        for edge in ("rise", "fall"):
            keys = [f"{case}_{edge}_{item}" for item in ("input", "delay", "slew")]
            missing = [key for key in keys if key not in found]
            if missing:
                fail(f"cell_delay at {corner}: measure {', '.join(missing)} failed")
            rows.append((cell, load, edge) + tuple(found[key] * 1e12 for key in keys))
    return rows


def write_csv(path, header, columns, rows, formats):
    with open(path, "w") as out:
        out.write(f"# {header}\n")
        out.write(",".join(columns) + "\n")
        for row in rows:
            out.write(",".join(format(value, spec) for value, spec in zip(row, formats)) + "\n")
    print(f"  wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="Sweep the kit devices and cells into sizing tables.")
    parser.add_argument("--out", default="build/sizing", help="run folder for decks, logs and raw data")
    parser.add_argument("--tables", default=str(SIZING / "tables"), help="folder for the CSV tables")
    args = parser.parse_args()

    workdir = Path(args.out).resolve()
    if workdir == SIZING or SIZING in workdir.parents:
        fail(f"run folder {workdir} lies in the source tree")
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    table_dir = Path(args.tables)
    table_dir.mkdir(parents=True, exist_ok=True)

    # launch the sweeps, two at a time
    print(f"tables.py: running ngspice in {workdir}, {MAX_RUNS} runs at a time")
    started = time.time()
    jobs = [("gmid", GMID_DECK, "gmid.log")]
    jobs += [(corner, corner_deck(corner, workdir), f"cell_delay_{corner}.log") for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=MAX_RUNS) as pool:
        futures = {name: pool.submit(run_deck, deck, workdir, log) for name, deck, log in jobs}
        results = {}
        for name, future in futures.items():
            results[name] = future.result()
            print(f"  {name}: {results[name][1]:.1f} s CPU")

    # write the gm/ID tables
    gmid_columns = ["l_um", "vgs_v", "gm_id_per_v", "id_w_a_per_um", "gm_gds",
                    "cgg_w_ff_per_um", "cgd_w_ff_per_um", "vth_v"]
    gmid_formats = [".2f", ".3f", ".3f", ".4e", ".4g", ".4f", ".4f", ".4f"]
    for model, rows in read_gmid(workdir).items():
        header = (f"generated by make tables from sizing/tables.py: sizing/gmid.sp, kit corner tt, 27 C, "
                  f"sky130_fd_pr__{model}, W {SWEEP_WIDTH:g} um, |VDS| {SWEEP_VDS} V, VSB 0, pfet values as magnitudes")
        write_csv(table_dir / f"gmid_{model}.csv", header, gmid_columns, rows, gmid_formats)

    # write the delay tables
    delay_columns = ["cell", "load", "output_edge", "input_slew_ps", "delay_ps", "output_slew_ps"]
    delay_formats = ["s", "s", "s", ".1f", ".1f", ".1f"]
    for corner, (section, vdd, temp) in CORNERS.items():
        header = (f"generated by make tables from sizing/tables.py: sizing/cell_delay.sp, kit corner {section}, "
                  f"{vdd} V, {temp} C, input from an inv_1, delay at VDD/2, slews 10-90 %")
        write_csv(table_dir / f"cell_delay_{corner}.csv", header, delay_columns,
                  read_delays(results[corner][0], corner), delay_formats)

    cpu = sum(seconds for _, seconds in results.values())
    print(f"tables.py: done, {cpu:.1f} s CPU in ngspice, {time.time() - started:.1f} s wall")


if __name__ == "__main__":
    main()
