#!/usr/bin/env python3
"""Well junctions added to an extraction"""

import argparse
import pathlib
import sys


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--junctions", default="build/spice")
    parser.add_argument("--out", default="build/extracted_wells")
    args = parser.parse_args()

    # read Magic's netlist and the junctions measured from the drawing
    extracted = pathlib.Path(args.extracted) / f"{args.cell}.spice"
    junctions = pathlib.Path(args.junctions) / f"{args.cell}_junctions.spice"
    for path in (extracted, junctions):
        if not path.is_file():
            sys.exit(f"wells: {path} is missing; run make gds and signoff extract first")
    lines = extracted.read_text().splitlines(keepends=True)
    added = [line for line in junctions.read_text().splitlines(keepends=True) if line.startswith("XJ")]
    if not added:
        sys.exit(f"wells: {junctions} lists no junction")

    # put the junctions inside the subcircuit
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        sys.exit(f"wells: {extracted} should hold exactly one subcircuit, found {len(ends)} .ends lines")
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    header = [f"* {args.cell}: Magic's extraction with the well junctions that layout/draw.py measured\n"]
    (out / f"{args.cell}.spice").write_text("".join(header + lines[:ends[0]] + added + lines[ends[0]:]))
    print(f"wells: {args.cell} with {len(added)} junction(s) in {out / f'{args.cell}.spice'}")


if __name__ == "__main__":
    main()
