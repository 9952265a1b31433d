#!/usr/bin/env python3
"""Chain bench figures"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("envelope", "strobe", "bit", "dclk", "xdemod.xdetector.env", "xdemod.gap", "xdemod.dec", "xdemod.vint",
           "xdemod.vbn", "xdemod.vbp", "iref")

# Envelope level between carrier on (1) and a 90 % gap (0.1)
EDGE_LEVEL = 0.55

# Window before an edge that gives a bias line its resting level
BIAS_REST_NS = 50.0


class WaveError(Exception):
    pass


def read_waves(path):
    """Read the columns that wrdata wrote, with its header of vector names."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = [line for line in path.read_text().split("\n") if not line.startswith("#")]
    header = lines[0].split() if lines else []
    if not header or header[0] != "time":
        raise WaveError(f"{path}: first line is not a header of vector names")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name).lower() for name in header[1:]]

    # map flat names back to the hierarchy
    # An extracted top is flat, so signoff probes xdemod.xdetector.env as xdemod.xdetector_env.
    for index, name in enumerate(names):
        first, _, rest = name.partition(".")
        nested = first + "." + rest.replace("_", ".") if rest else name
        if name not in COLUMNS and nested in COLUMNS:
            names[index] = nested
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise WaveError(f"{path}: no column for {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise WaveError(f"{path}:{number}: {len(words)} values, header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if len(rows) < 10:
        raise WaveError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: time is not increasing or a value is not finite")
    waves = {"time": data[:, 0]}
    waves.update({name: data[:, index + 1] for index, name in enumerate(names)})
    return waves


def crossings(time, values, level, rising):
    """Times where values cross level in one direction, interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def within(times, start, stop):
    return [t for t in times if start <= t < stop]


def value_at(time, values, when):
    return float(np.interp(when, time, values))


def gaps(waves):
    """Start and end of each gap, at the midpoints of the envelope's edges."""
    time, envelope = waves["time"], waves["envelope"]
    starts = list(crossings(time, envelope, EDGE_LEVEL, rising=False))
    ends = [t for t in crossings(time, envelope, EDGE_LEVEL, rising=True) if starts and t > starts[0]]
    if not starts or len(starts) != len(ends) or any(end <= start for start, end in zip(starts, ends)):
        raise WaveError(f"envelope gives {len(starts)} gap starts and {len(ends)} gap ends")
    return starts, ends


def figures(waves, pattern, vdd):
    """The bits read at DCLK and the chain's figures in ns and mV. A figure that the waveforms cannot give is None."""
    time = waves["time"]
    half = vdd / 2
    starts, ends = gaps(waves)
    if len(starts) != len(pattern):
        raise WaveError(f"the stimulus has {len(starts)} gaps, the pattern {len(pattern)} bits")
    stop = float(time[-1])
    nexts = starts[1:] + [stop]

    # A capture belongs to the gap whose second half or following carrier it falls in
    middles = [(start + end) / 2 for start, end in zip(starts, ends)]

    strobe_rises = crossings(time, waves["strobe"], half, rising=True)
    dclk_rises = crossings(time, waves["dclk"], half, rising=True)
    bit_edges = sorted([*crossings(time, waves["bit"], half, True), *crossings(time, waves["bit"], half, False)])
    gap_rises = crossings(time, waves["xdemod.gap"], half, rising=True)
    gap_falls = crossings(time, waves["xdemod.gap"], half, rising=False)
    dec_rises = crossings(time, waves["xdemod.dec"], half, rising=True)

    # Count captures: one start-up capture may fall in the lead-in, none inside a gap
    errors = max(0, len(within(strobe_rises, 0.0, starts[0])) - 1)
    errors += sum(len(within(strobe_rises, start, middle)) for start, middle in zip(starts, middles))

    # Decode each symbol as the decoder sees it, BIT at the DCLK rise
    valid, lead, slack, decoded = [], [], [], ""
    for expected, middle, end, following in zip(pattern, middles, ends, nexts):
        captures = within(strobe_rises, middle, following)
        clocks = within(dclk_rises, middle, following)
        errors += abs(len(captures) - 1) if captures else 1
        if not clocks:
            errors += 1 if captures else 0
            decoded += "-"
            continue
        read = int(value_at(time, waves["bit"], clocks[0]) > half)
        decoded += str(read)
        errors += int(read != int(expected))
        changes = within(bit_edges, middle, following)
        if changes:
            valid.append(changes[-1] - end)
            lead.append(clocks[0] - changes[-1])

    # Check the decision ahead of the capture on each data-1
    for expected, start, middle, following in zip(pattern, starts, middles, nexts):
        captures = within(strobe_rises, middle, following)
        decided = within(dec_rises, start, captures[0] if captures else following)
        if expected == "1":
            slack.append(captures[0] - decided[-1] if captures and decided else None)

    # Time the gap detection
    delays = [(within(gap_rises, start, end) or [None])[0] for start, end in zip(starts, ends)]
    gap_delay = None if None in delays else max(rise - start for rise, start in zip(delays, starts))
    returns = [(within(gap_falls, middle, following) or [None])[0] for middle, following in zip(middles, nexts)]
    gap_end_delay = None if None in returns else max(fall - end for fall, end in zip(returns, ends))

    # Read ENV over the 100 ns ahead of each gap
    env = waves["xdemod.xdetector.env"]
    highs = [float(np.mean(env[(time >= start - 100e-9) & (time < start)])) for start in starts]

    # Measure how far each gap edge moves the bias lines
    kick = {"xdemod.vbn": 0.0, "xdemod.vbp": 0.0}
    for edge in [*starts, *ends]:
        rest = (time >= edge - BIAS_REST_NS * 1e-9) & (time < edge)
        after = (time >= edge) & (time < min(edge + 0.4 * (ends[0] - starts[0]), stop))
        for line in kick:
            kick[line] = max(kick[line], float(np.max(np.abs(waves[line][after] - np.mean(waves[line][rest])))))

    # Read the reference pin's lowest level over the pattern
    iref_low = float(np.min(waves["iref"][time >= starts[0] - 100e-9]))

    def ns(value):
        return None if value is None else value * 1e9

    return decoded, {
        "bit_errors": errors,
        "t_valid_ns": ns(max(valid)) if valid else None,
        "dclk_lead_ns": ns(min(lead)) if lead else None,
        "dec_slack_ns": None if not slack or None in slack else ns(min(slack)),
        "gap_delay_ns": ns(gap_delay),
        "gap_end_delay_ns": ns(gap_end_delay),
        "env_high_mv": max(highs) * 1e3,
        "env_high_min_mv": min(highs) * 1e3,
        "vbp_kick_mv": kick["xdemod.vbp"] * 1e3,
        "vbn_kick_mv": kick["xdemod.vbn"] * 1e3,
        "iref_mv": iref_low * 1e3,
    }


def cpu_seconds(log):
    """CPU time that ngspice reported for the run, or None."""
    if not Path(log).is_file():
        return None
    found = re.findall(r"Total (?:analysis|elapsed) time \(seconds\) = ([\d.eE+-]+)", Path(log).read_text(errors="replace"))
    return float(found[-1]) if found else None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pattern", required=True, help="expected bits, e.g. 011001")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    options = parser.parse_args(argv)
    if not re.fullmatch(r"[01]+", options.pattern):
        parser.error("--pattern takes a string of 0 and 1")
    if not 0.5 < options.vdd < 2.0:
        parser.error("--vdd (or SIGNOFF_VDD) must give the supply in volts")

    folder = Path(options.folder)
    print(f"reading {folder / 'chain.dat'}", file=sys.stderr)
    try:
        decoded, found = figures(read_waves(folder / "chain.dat"), options.pattern, options.vdd)
    except WaveError as error:
        print(f"chain_post: {error}", file=sys.stderr)
        return 1
    print(f"bits sent {options.pattern}, read at DCLK {decoded}")
    found["sim_cpu_s"] = cpu_seconds(folder / "run.log")
    for name, value in found.items():
        print(f"{name} = " + ("failed" if value is None or (isinstance(value, float) and math.isnan(value)) else f"{value:.6g}"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
