#!/usr/bin/env python3
"""Made-up run folders for the datasheet plots"""

import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent / "plots"
CELLS = """* The cells of bench margin
* integrator, extracted by Magic
.subckt integrator DIS VBP VINT VDD VSS
.ends integrator
* comparator, extracted by Magic
.subckt comparator VINT EN VBN DEC VDD VSS
.ends comparator
* sky130_fd_sc_hd__inv_1
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends sky130_fd_sc_hd__inv_1
"""

# tt has the higher mean but the wider spread, so it is the worst by mean - 3 sigma (20 mV against 80 mV);
# the low-supply group is lower still but is not at a corner's own conditions
MARGINS = {
    "tt_range_0.0": ([150, 160, 170], [100, 140, 180]),
    "ss_cold_range_0.0": ([120, 125, 130], [90, 95, 100]),
    "ff_hot_range_0.0_vdd_1.15": ([10, 15, 20], [90, 95, 100]),
}

# tt at 300 mV finds no gap, as the detector bench prints it
FAILED = dict.fromkeys(("gap0_delay_ns", "gap0_end_delay_ns", "gap1_delay_ns", "gap1_end_delay_ns"), "failed")
DETECTOR = {
    "tt_amp_0.3_range_0.0": FAILED,
    "tt_amp_0.4_range_0.0": {"gap0_delay_ns": "2.73121e+02", "gap0_end_delay_ns": "9.61940e+01",
                             "gap1_delay_ns": "2.00673e+02", "gap1_end_delay_ns": "9.49238e+01"},
}

# ff_hot reaches a BER of 0 at its top amplitude
AMPLITUDES = [0.3, 0.35, 0.4, 0.45, 0.5]
BER = {"tt": [1e-3, 1e-5, 1e-8, 1e-10, 1e-11], "ss_cold": [0.2, 1e-2, 1e-4, 1e-6, 1e-8],
       "ff_hot": [1e-4, 1e-7, 1e-9, 1e-11, 0.0]}


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path.relative_to(HERE.parent)}")


def main():
    for name, (data0, data1) in MARGINS.items():
        for sample, (margin0, margin1) in enumerate(zip(data0, data1), start=1):
            folder = HERE / "margin" / f"{name}_sample_{sample}"
            write(folder / "cells.spice", CELLS)
            write(folder / "run.log", "i_bias              =  1.982887e-08 from=  0.000000e+00 to=  1.000010e-05\n"
                  f"margin0_mv = {margin0:.10e}\nmargin1_mv = {margin1:.10e}\ntrip_mv = 4.67e+02\n")
    for name, figures in DETECTOR.items():
        write(HERE / "detector" / name / "cells.spice", CELLS)
        write(HERE / "detector" / name / "run.log", "".join(f"{key:<20}=  {value}\n" for key, value in figures.items()))
    for corner, ber in BER.items():
        model = {"corner": corner, "range": 0, "amplitudes_v": AMPLITUDES, "ber": ber, "noise_is_estimate": True}
        write(HERE / "model" / f"{corner}_range_0.0" / "model.json", json.dumps(model, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
