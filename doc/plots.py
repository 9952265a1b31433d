#!/usr/bin/env python3
# Datasheet plots: makes doc/chain_waveforms.png, margins_mismatch.png, gap_delays.png and ber_vs_amplitude.png

import argparse
import importlib.util
import json
import math
import re
import statistics
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.transforms import blended_transform_factory

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("chain_post", ROOT / "benches" / "chain_post.py")
chain_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chain_post)

SIZE_IN = (8.0, 5.0)
DPI = 100
MAX_BYTES = 100_000
CORNERS = ("tt", "ss_cold", "ff_hot")
DETECTOR_AMPS = (0.3, 0.35, 0.4, 0.45, 0.5, 0.55)
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
MARGIN_LIMIT_MV = 30.0
RANGES = {0: "fast range", 1: "slow range"}

# A run folder is CORNER then _KEY_VALUE pairs, the last of a mismatch run being _sample_N
RUN_NAME = re.compile(r"^(?P<corner>[a-z][a-z0-9_]*?)(?P<params>(?:_[a-z]+_-?[0-9][0-9.e+-]*)*)$")
PARAM = re.compile(r"_([a-z]+)_(-?[0-9][0-9.e+-]*)")


class PlotError(Exception):
    pass


def run_conditions(name):
    """Corner and parameters of a signoff run folder's name, e.g. tt_amp_0.4_range_0.0."""
    match = RUN_NAME.match(name)
    if not match:
        raise PlotError(f"run folder '{name}' is not CORNER_KEY_VALUE...")
    params = {}
    for key, value in PARAM.findall(match["params"]):
        try:
            params[key] = float(value)
        except ValueError:
            raise PlotError(f"run folder '{name}': {key} is not a number") from None
    return match["corner"], params


def describe(corner, params):
    """Words for a title: corner, amplitude, range and any other condition."""
    words = [corner]
    for key, value in sorted(params.items()):
        if key == "amp":
            words.append(f"{value * 1e3:.0f} mV")
        elif key == "range":
            words.append(RANGES.get(int(value), f"range {value:g}"))
        elif key != "sample":
            words.append(f"{key} {value:g}")
    return ", ".join(words)


def netlist_kind(folder):
    """Whether the project's blocks in a run came from their extraction, read from the run's cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: no such file, so the run's netlists are unknown")
    text = path.read_text(errors="replace")
    names = re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    extracted = set(re.findall(r"^\* (\S+), extracted by ", text, re.MULTILINE))
    blocks = {name: name in extracted for name in names if not name.lower().startswith("sky130_")}
    if not blocks:
        raise PlotError(f"{path}: defines no block of the project")
    if all(blocks.values()):
        return "every block extracted"
    if not any(blocks.values()):
        return "schematic"
    return "extracted " + ", ".join(name for name, done in blocks.items() if done) + ", rest schematic"


def read_figure(log, name, may_fail=False):
    """The value that a run.log prints as 'name = number'; None for a failed measure where that is allowed."""
    path = Path(log)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", path.read_text(errors="replace"), re.MULTILINE)
    if not found:
        raise PlotError(f"{path}: no line '{name} = ...'")
    word = found[-1]
    if word == "failed" and may_fail:
        return None
    try:
        value = float(word)
    except ValueError:
        raise PlotError(f"{path}: {name} reads '{word}', not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} is {word}")
    return value


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    print(f"plots: wrote {path} ({size / 1000:.0f} kB)")
    if size > MAX_BYTES:
        path.unlink()
        raise PlotError(f"{path} is {size} bytes, over {MAX_BYTES}")


# chain waveforms

def supply(run_sp):
    """Corner supply from the header line that signoff writes on its deck."""
    path = Path(run_sp)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    match = re.match(r"\* run at .*?, ([0-9.]+) V,", path.read_text(errors="replace"))
    if not match:
        raise PlotError(f"{path}: first line gives no supply ('* run at CORNER, V, C')")
    return float(match[1])


def dynamic_trips(waves, vdd):
    """VINT where DEC rises inside each gap window (gap start to the next gap start), as the margin bench's trip."""
    time = waves["time"]
    starts, _ = chain_post.gaps(waves)
    nexts = starts[1:] + [float(time[-1])]
    rises = chain_post.crossings(time, waves["xdemod.dec"], vdd / 2, rising=True)
    trips = []
    for start, following in zip(starts, nexts):
        for when in chain_post.within(rises, start, following):
            trips.append((when, chain_post.value_at(time, waves["xdemod.vint"], when)))
    return trips


def plot_chain(folder, out, pattern="011001"):
    folder = Path(folder)
    print(f"plots: chain waveforms from {folder}")
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    corner, params = run_conditions(folder.name)
    vdd = supply(folder / "run.sp")
    kind = netlist_kind(folder)
    try:
        waves = chain_post.read_waves(folder / "chain.dat")
        if "xdemod.sin" not in waves:
            raise PlotError(f"{folder / 'chain.dat'}: no column for xdemod.sin")
        read, _ = chain_post.figures(waves, pattern, vdd)
        starts, ends = chain_post.gaps(waves)
    except chain_post.WaveError as error:
        raise PlotError(str(error)) from None
    trips = dynamic_trips(waves, vdd)
    if not trips:
        raise PlotError(f"{folder / 'chain.dat'}: DEC never rises in a gap, so there is no trip to mark")
    trip = float(np.mean([level for _, level in trips]))
    print(f"plots: bits sent {pattern}, read {read}; trip {trip * 1e3:.0f} mV from {len(trips)} DEC rises")

    # Stack the six nets
    rows = [("ENV", "xdemod.xdetector.env"), ("SIN", "xdemod.sin"), ("GAP", "xdemod.gap"),
            ("VINT", "xdemod.vint"), ("DEC", "xdemod.dec"), ("BIT", "bit")]
    figure, axes = plt.subplots(len(rows), 1, sharex=True, figsize=SIZE_IN)
    time_us = waves["time"] * 1e6
    for axis, (label, column) in zip(axes, rows):
        axis.plot(time_us, waves[column], color="black", linewidth=0.7)
        axis.set_ylabel(f"{label} (V)", fontsize=7, rotation=0, ha="right", va="center")
        axis.tick_params(labelsize=7)
        axis.margins(y=0.15)
        for start, end in zip(starts, ends):
            axis.axvspan(start * 1e6, end * 1e6, color="0.88", linewidth=0)

    # Mark the trip on VINT
    vint_axis = axes[3]
    vint_axis.axhline(trip, color="tab:red", linestyle="--", linewidth=0.8)
    vint_axis.plot([when * 1e6 for when, _ in trips], [level for _, level in trips], "o", color="tab:red",
                   markersize=3)
    vint_axis.text(0.995, 0.95, f"trip (VINT at DEC rise) {trip * 1e3:.0f} mV", transform=vint_axis.transAxes,
                   fontsize=7, color="tab:red", va="top", ha="right")

    # Label each gap with the bit it carries
    for bit, start, end in zip(pattern, starts, ends):
        axes[0].text((start + end) / 2 * 1e6, 1.02, bit, transform=blended_transform_factory(axes[0].transData,
                     axes[0].transAxes), ha="center", va="bottom", fontsize=8)
    axes[-1].set_xlabel("time (us)", fontsize=8)
    figure.suptitle(f"chain bench, {describe(corner, params)}, {kind}\n"
                    f"gaps shaded, bits sent {pattern}, read at DCLK {read}", fontsize=9)
    figure.subplots_adjust(left=0.11, right=0.98, top=0.87, bottom=0.09, hspace=0.12)
    save(figure, out)


# mismatch margins

def mean_minus_3sigma(values):
    if len(values) < 2:
        raise PlotError(f"{len(values)} sample(s) give no sigma")
    return statistics.fmean(values) - 3 * statistics.stdev(values)


def read_margin_runs(folder):
    """Margins of every sample, grouped by corner and conditions: {(corner, params): {figure: [values]}}."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder")
    samples = sorted(path for path in folder.iterdir() if path.is_dir() and "_sample_" in path.name)
    if not samples:
        raise PlotError(f"{folder}: holds no *_sample_* run folder")
    groups = {}
    for path in samples:
        corner, params = run_conditions(path.name)
        params.pop("sample", None)
        key = (corner, tuple(sorted(params.items())))
        group = groups.setdefault(key, {"margin0_mv": [], "margin1_mv": [], "folder": path})
        for name in ("margin0_mv", "margin1_mv"):
            group[name].append(read_figure(path / "run.log", name))
    return groups


def worst_group(groups):
    """The group whose lower margin, as mean minus 3 sigma, is the lowest."""
    if not groups:
        raise PlotError("no margin groups")
    def lower(key):
        return min(mean_minus_3sigma(groups[key][name]) for name in ("margin0_mv", "margin1_mv"))
    return min(groups, key=lower)


def corner_groups(groups):
    """The groups at a corner's own conditions, those that differ only in range."""
    return {key: group for key, group in groups.items() if {name for name, _ in key[1]} == {"range"}}


def plot_margins(folder, out):
    print(f"plots: mismatch margins from {folder}")
    groups = read_margin_runs(folder)
    for (corner, params), group in sorted(groups.items()):
        lows = [mean_minus_3sigma(group[name]) for name in ("margin0_mv", "margin1_mv")]
        print(f"plots: {describe(corner, dict(params))}: {len(group['margin0_mv'])} samples, mean - 3 sigma "
              f"{lows[0]:.1f} mV (data-0), {lows[1]:.1f} mV (data-1)")

    # Take the worst of the corners at their own supply, as the locked margin rows do
    corners = corner_groups(groups)
    if not corners:
        raise PlotError(f"{folder}: no group at a corner's own conditions (CORNER_range_R_sample_N)")
    key = worst_group(corners)
    group = groups[key]
    count = len(group["margin0_mv"])
    kind = netlist_kind(group["folder"])
    print(f"plots: worst of {len(corners)} corner and range groups is {describe(key[0], dict(key[1]))}; "
          f"{len(groups) - len(corners)} groups at other conditions left out")

    # Strip each margin, spread evenly across its column
    figure, axis = plt.subplots(figsize=SIZE_IN)
    for column, name in enumerate(("margin0_mv", "margin1_mv")):
        values = np.array(group[name])
        spread = column + np.linspace(-0.18, 0.18, len(values))
        axis.plot(spread, values, "o", color="tab:blue", markersize=4, alpha=0.8)
        low = mean_minus_3sigma(list(values))
        axis.hlines(low, column - 0.3, column + 0.3, color="tab:orange", linewidth=2)
        axis.text(column + 0.32, low, f"mean - 3 sigma\n{low:.1f} mV", fontsize=8, va="center", color="tab:orange")
        axis.hlines(values.mean(), column - 0.25, column + 0.25, color="0.4", linewidth=1, linestyle=":")
    axis.axhline(MARGIN_LIMIT_MV, color="tab:red", linestyle="--", linewidth=1)
    axis.text(1.5, MARGIN_LIMIT_MV, f" limit {MARGIN_LIMIT_MV:.0f} mV", color="tab:red", fontsize=8, va="bottom",
              ha="right")
    axis.set_xticks([0, 1], ["margin0_mv (data-0: trip - peak)", "margin1_mv (data-1: peak - trip)"])
    axis.set_xlim(-0.5, 1.6)
    lowest = min(min(group["margin0_mv"]), min(group["margin1_mv"]),
                 *(mean_minus_3sigma(group[name]) for name in ("margin0_mv", "margin1_mv")))
    axis.set_ylim(bottom=min(0.0, lowest - 10.0))
    axis.set_ylabel("decision margin (mV)")
    axis.grid(axis="y", alpha=0.3)
    axis.set_title(f"margin bench, {count} mismatch samples, worst of {len(corners)} corner and range runs:\n"
                   f"{describe(key[0], dict(key[1]))} (lowest mean - 3 sigma), {kind}; dotted line: mean", fontsize=9)
    figure.tight_layout()
    save(figure, out)


# gap detection delays

DELAYS = (("gap0_delay_ns", "gap1_delay_ns"), ("gap0_end_delay_ns", "gap1_end_delay_ns"))


def read_detector_runs(folder, corners=CORNERS, amps=DETECTOR_AMPS, range_value=0):
    """{corner: {amp: {figure: ns or None}}}, None where GAP gave no edge; every corner and amplitude must be there."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder")
    found = {}
    for path in sorted(folder.iterdir()):
        if not path.is_dir():
            continue
        corner, params = run_conditions(path.name)
        if corner not in corners or params.get("range") != range_value or "sample" in params:
            continue
        amp = round(params.get("amp", float("nan")), 3)
        found.setdefault(corner, {})[amp] = {name: read_figure(path / "run.log", name, may_fail=True)
                                             for pair in DELAYS for name in pair}
        found[corner][amp]["folder"] = path
    for corner in corners:
        missing = [amp for amp in amps if round(amp, 3) not in found.get(corner, {})]
        if missing:
            raise PlotError(f"{folder}: no {corner} run at {', '.join(f'{amp:g}' for amp in missing)} V, "
                            f"range {range_value}")
    return found


def plot_gap_delays(folder, out, corners=CORNERS, amps=DETECTOR_AMPS):
    print(f"plots: gap delays from {folder}")
    runs = read_detector_runs(folder, corners, amps)
    kinds = {netlist_kind(runs[corner][amp]["folder"]) for corner in corners for amp in amps}
    if len(kinds) != 1:
        raise PlotError(f"{folder}: runs mix netlists ({'; '.join(sorted(kinds))})")

    figure, axes = plt.subplots(1, 2, figsize=SIZE_IN, sharey=False)
    amps_mv = np.array(amps) * 1e3
    titles = ("GAP rise after the gap starts", "GAP fall after the gap ends")
    limits = (100, 80)
    for axis, pair, title, limit in zip(axes, DELAYS, titles, limits):
        misses = []
        for row, corner in enumerate(corners):
            for name, style, marker in zip(pair, ("-", "--"), ("o", "s")):
                values = [runs[corner][round(amp, 3)][name] for amp in amps]
                drawn = np.array([np.nan if value is None else value for value in values])
                axis.plot(amps_mv, drawn, linestyle=style, marker=marker, markersize=4, color=COLOURS.get(corner),
                          label=f"{corner}, data-{name[3]}")
                slot = 2 * row + int(name[3])
                misses += [(amp, slot, corner) for amp, value in zip(amps_mv, values) if value is None]
        axis.axhline(limit, color="0.3", linestyle=":", linewidth=1)
        axis.text(amps_mv[0], limit, f"row limit {limit} ns", fontsize=7, ha="left", va="bottom", color="0.3")

        # Mark each missed edge in a band under zero, one height for each corner and gap
        top = max(axis.get_ylim()[1], limit * 1.1)
        band = 0.3 * top
        axis.axhspan(-band, 0, color="0.94", linewidth=0)
        for amp, slot, corner in misses:
            axis.plot(amp, -band * (0.1 + 0.8 * slot / (2 * len(corners) - 1)), "x", color=COLOURS.get(corner),
                      markersize=5)
        axis.set_ylim(-band, top)
        axis.set_yticks([tick for tick in axis.get_yticks() if 0 <= tick <= top])
        axis.text(amps_mv[-1], -band / 2, "no GAP edge", fontsize=7, ha="right", va="center", color="0.3")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("carrier peak (mV)")
        axis.set_ylabel("delay (ns)")
        axis.grid(alpha=0.3)
    axes[0].plot([], [], "x", color="0.3", label="no GAP edge")
    handles, labels = axes[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="upper center", bbox_to_anchor=(0.5, 0.92), ncol=7, fontsize=7,
                  frameon=False, handletextpad=0.3, columnspacing=1.0)
    figure.suptitle(f"detector bench, fast range, {', '.join(corners)}, {kinds.pop()}\n"
                    f"x in the grey band: the measure found no GAP edge (tt on top, data-0 above data-1)", fontsize=9)
    figure.subplots_adjust(left=0.08, right=0.98, top=0.82, bottom=0.1, wspace=0.22)
    save(figure, out)


# bit error rate from the model

MODEL_KEYS = ("corner", "range", "amplitudes_v", "ber", "noise_is_estimate")
BER_FLOOR = 1e-12


def read_model(path):
    """One model.json, checked: equal-length amplitude and BER lists, BER within 0 to 1."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise PlotError(f"{path}: not a JSON object")
    missing = [key for key in MODEL_KEYS if key not in data]
    if missing:
        raise PlotError(f"{path}: no key {', '.join(missing)}")
    amps, ber = data["amplitudes_v"], data["ber"]
    if not isinstance(amps, list) or not isinstance(ber, list) or len(amps) != len(ber) or len(amps) < 2:
        raise PlotError(f"{path}: amplitudes_v and ber must be lists of equal length, at least 2")
    try:
        amps, ber = np.array(amps, dtype=float), np.array(ber, dtype=float)
    except (TypeError, ValueError):
        raise PlotError(f"{path}: amplitudes_v or ber holds a value that is not a number") from None
    if not np.all(np.isfinite(amps)) or not np.all(np.isfinite(ber)) or np.any(ber < 0) or np.any(ber > 1):
        raise PlotError(f"{path}: an amplitude is not finite or a BER is outside 0 to 1")
    if np.any(np.diff(amps) <= 0):
        raise PlotError(f"{path}: amplitudes_v is not increasing")
    if not isinstance(data["noise_is_estimate"], bool) or data["range"] not in (0, 1):
        raise PlotError(f"{path}: noise_is_estimate must be true or false and range 0 or 1")
    return {"corner": str(data["corner"]), "range": int(data["range"]), "amps": amps, "ber": ber,
            "estimate": data["noise_is_estimate"], "path": path}


def plot_ber(folder, out, corners=CORNERS):
    folder = Path(folder)
    print(f"plots: bit error rate from the model.json files under {folder}")
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder (the model bench writes model.json in each run folder)")
    models = [read_model(path) for path in sorted(folder.rglob("model.json"))]
    if not models:
        raise PlotError(f"{folder}: holds no model.json")
    missing = [corner for corner in corners if corner not in {model["corner"] for model in models}]
    if missing:
        raise PlotError(f"{folder}: no model.json for {', '.join(missing)}")
    keys = [(model["corner"], model["range"]) for model in models]
    if len(set(keys)) != len(keys):
        raise PlotError(f"{folder}: two model.json files for one corner and range")

    figure, axis = plt.subplots(figsize=SIZE_IN)
    bottom = blended_transform_factory(axis.transData, axis.transAxes)
    for model in sorted(models, key=lambda model: (model["range"], model["corner"])):
        colour = COLOURS.get(model["corner"])
        style = "-" if model["range"] == 0 else "--"
        shown = np.where(model["ber"] > 0, model["ber"], np.nan)
        axis.semilogy(model["amps"] * 1e3, shown, style, marker="o", markersize=4, color=colour,
                      label=f"{model['corner']}, {RANGES[model['range']]}")
        zeros = model["amps"][model["ber"] == 0] * 1e3
        if zeros.size:
            axis.plot(zeros, [0.03] * zeros.size, "v", color=colour, markersize=6, transform=bottom, clip_on=False)
    axis.axhline(1e-6, color="0.3", linestyle=":", linewidth=1)
    axis.text(axis.get_xlim()[1], 1e-6, "1e-6, stretch row at 300 mV", fontsize=7, ha="right", va="bottom", color="0.3")
    axis.set_ylim(BER_FLOOR, 1)
    axis.plot([], [], "v", color="0.3", label="BER 0 (at the foot)")
    axis.set_xlabel("carrier peak (mV)")
    axis.set_ylabel("bit error rate")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    noise = "detector noise an estimate from .noise" if any(model["estimate"] for model in models) \
        else "detector noise not an estimate"
    ranges = sorted({RANGES[model["range"]] for model in models})
    axis.set_title(f"behavioural model, bit error rate against carrier peak, {', '.join(ranges)}, "
                   f"{', '.join(sorted({model['corner'] for model in models}))}\n({noise})", fontsize=9)
    figure.tight_layout()
    save(figure, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the datasheet figures from bench run folders")
    parser.add_argument("--chain", help="chain run folder holding chain.dat (tt, 400 mV, fast range)")
    parser.add_argument("--margin", help="folder holding the margin bench's *_sample_* run folders")
    parser.add_argument("--detector", help="folder holding the detector bench's run folders")
    parser.add_argument("--model", help="folder searched for the model bench's model.json files")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="where the PNGs go")
    options = parser.parse_args(argv)

    jobs = [(options.chain, plot_chain, "chain_waveforms.png"), (options.margin, plot_margins, "margins_mismatch.png"),
            (options.detector, plot_gap_delays, "gap_delays.png"), (options.model, plot_ber, "ber_vs_amplitude.png")]
    asked = [(folder, plot, name) for folder, plot, name in jobs if folder]
    if not asked:
        parser.error("name at least one of --chain, --margin, --detector, --model")

    # Make each figure asked for, and fail at the end if one could not be made
    failed = []
    for folder, plot, name in asked:
        try:
            plot(folder, Path(options.doc) / name)
        except PlotError as error:
            print(f"plots: {name} not made: {error}", file=sys.stderr)
            failed.append(name)
    print(f"plots: made {len(asked) - len(failed)} of {len(asked)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
