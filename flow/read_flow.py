#!/usr/bin/env python3
"""Decoder flow figures"""

import argparse
import re
import sys

CORNERS = ("slow", "fast")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
RESULT = re.compile(r"^result (\S+)(?: (.*))?$")
SETUP_TIME = re.compile(rf"^\s*(-?{NUMBER})\s+{NUMBER}\s+library setup time\s*$")

# Cells that may hang on BIT's net besides its flop
DIODES = ("sky130_fd_sc_hd__diode_",)


def count_drc(text):
    """Violations in the detailed router's report; an empty report is a clean route."""
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise ValueError("the route DRC report holds text but no violation entries")
    return count


def read_sta(text):
    """Slack per corner, antenna violations, the loads on BIT and the first flop's setup time."""
    slack = {"setup": {}, "hold": {}}
    antenna = None
    logic_cells = None
    loads = []
    in_bit_path = False
    setup_times = []
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match:
            key, rest = match.group(1), (match.group(2) or "").split()
            if key in ("setup_slack", "hold_slack"):
                if len(rest) != 2 or rest[0] not in CORNERS or not re.fullmatch(NUMBER, rest[1]):
                    raise ValueError(f"garbled slack line: {line.strip()}")
                slack[key.split("_")[0]][rest[0]] = float(rest[1])
            elif key == "antenna_violations":
                if len(rest) != 1 or not rest[0].isdigit():
                    raise ValueError(f"garbled antenna line: {line.strip()}")
                antenna = int(rest[0])
            elif key == "logic_cells":
                if len(rest) != 1 or not rest[0].isdigit():
                    raise ValueError(f"garbled cell count line: {line.strip()}")
                logic_cells = int(rest[0])
            elif key == "bit_load":
                if len(rest) != 3:
                    raise ValueError(f"garbled BIT load line: {line.strip()}")
                loads.append(tuple(rest))
            elif key == "bit_path":
                in_bit_path = rest == ["begin"]
            continue
        if in_bit_path:
            match = SETUP_TIME.match(line)
            if match:
                setup_times.append(-float(match.group(1)))

    for check in ("setup", "hold"):
        missing = [corner for corner in CORNERS if corner not in slack[check]]
        if missing:
            raise ValueError(f"no {check} slack for corner {', '.join(missing)}")
    if antenna is None:
        raise ValueError("no antenna count")
    if len(setup_times) != 1:
        raise ValueError(f"expected one setup time on BIT's path, found {len(setup_times)}")

    # BIT must reach exactly one flop's D pin and nothing else but diodes
    flops = [load for load in loads if not load[2].startswith(DIODES)]
    if len(flops) != 1:
        raise ValueError(f"BIT reaches {len(flops)} cells other than diodes, not one flop")
    pin, direction, cell = flops[0]
    if not (pin.endswith("/D") and direction == "input" and re.match(r"sky130_fd_sc_hd__df", cell)):
        raise ValueError(f"BIT reaches {pin} of {cell}, not a flop's D pin")

    return {
        "setup": slack["setup"],
        "hold": slack["hold"],
        "antenna": antenna,
        "logic_cells": logic_cells,
        "first_flop": (pin, cell),
        "first_flop_setup_ns": setup_times[0],
    }


def figures(sta_text, drc_text):
    found = read_sta(sta_text)
    return {
        "route_violations": count_drc(drc_text) + found["antenna"],
        "setup_slack_ns": min(found["setup"].values()),
        "hold_slack_ns": min(found["hold"].values()),
        "first_flop_setup_ns": found["first_flop_setup_ns"],
    }, found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sta", required=True, help="log of flow/final_sta.tcl")
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    args = parser.parse_args(argv)
    try:
        with open(args.sta) as handle:
            sta_text = handle.read()
        with open(args.drc) as handle:
            drc_text = handle.read()
        result, found = figures(sta_text, drc_text)
    except (OSError, ValueError) as error:
        print(f"decoder_flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"decoder_flow: {corner} corner, setup slack {found['setup'][corner]:.4f} ns, "
              f"hold slack {found['hold'][corner]:.4f} ns")
    if found["logic_cells"] is not None:
        print(f"decoder_flow: {found['logic_cells']} logic cells in the final layout, taps and fillers aside")
    print(f"decoder_flow: first flop {found['first_flop'][0]} ({found['first_flop'][1]})")
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
