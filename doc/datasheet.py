#!/usr/bin/env python3
"""Datasheet writer"""

import argparse
import datetime
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("demod", "core")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
PLOTS = [
    ("chain_waveforms.png", "Chain at tt, 400 mV, fast range, every block extracted"),
    ("margins_mismatch.png", "Decision margins of the mismatch run at the worst corner"),
    ("gap_delays.png", "GAP delays against carrier amplitude at three corners"),
    ("ber_vs_amplitude.png", "Bit error rate against carrier amplitude from the model"),
    ("core_layout.png", "Core layout"),
]
MODEL_CORNERS = ("tt", "ss_cold", "ff_hot")


class DatasheetError(Exception):
    pass


def read_report(build, name):
    """Load one configuration's report.json, which signoff run writes."""
    path = build / "signoff" / name / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no report; run make test (or signoff run signoff/{name}.toml) first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    for key in ("verdict", "checks", "version"):
        if key not in report:
            raise DatasheetError(f"{path}: no '{key}'")
    return report


def read_table(path):
    """Read signoff's spec table, one dict a row."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no spec table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip().strip("|").split("|")]
    if header != TABLE_HEADER:
        raise DatasheetError(f"{path}: header is {header}, not {TABLE_HEADER}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(cells)} cells, header has {len(TABLE_HEADER)}")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    return rows


def read_rows(config):
    """Map each row's 'about' text to its definition, from a configuration and what it includes."""
    config = Path(config)
    rows = {}
    pending = [config]
    while pending:
        path = pending.pop()
        data = tomllib.loads(path.read_text())
        if "include" in data:
            pending.append(ROOT / data["include"])
        for row in data.get("spec", []):
            rows[row.get("about", row["name"])] = row
    return rows


def source_of(row, config_name):
    """Say which netlist a row's figure comes from."""
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if bench == "decoder_tb":
        return "RTL in Icarus"
    if bench == "decoder_flow":
        return "routed gates, OpenROAD"
    if config_name == "core":
        return "extracted flat core"
    return "extracted blocks"


def status_of(text):
    """Shorten signoff's status to met, missed or not measured."""
    for word in ("not measured", "missed", "met"):
        if text.startswith(word):
            return word + (" (stretch)" if "stretch" in text else "")
    raise DatasheetError(f"unknown status '{text}'")


def results_table(build):
    """One line a row of every configuration, with its worst figure and where it came from."""
    lines = ["| row | limit | worst | unit | where | from | status |", "|---|---|---|---|---|---|---|"]
    missed = []
    for name in CONFIGS:
        definitions = read_rows(ROOT / "signoff" / f"{name}.toml")
        for entry in read_table(build / "signoff" / name / "spec" / "table.md"):
            row = definitions.get(entry["Row"])
            if row is None:
                raise DatasheetError(f"{name}: no row in the configuration reads '{entry['Row']}'")
            status = status_of(entry["Status"])
            worst = entry["Worst"] or "-"
            lines.append(f"| {row['name']} | {entry['Limit']} | {worst} | {entry['Unit']} | {entry['Where'] or '-'} "
                         f"| {source_of(row, name)} | {status} |")
            if not status.startswith("met"):
                missed.append(row["name"])
    return lines, missed


def read_model(build):
    """Load the model bench's predictions of the last run at each corner."""
    predictions = {}
    for corner in MODEL_CORNERS:
        path = build / "signoff" / "demod" / "spec" / "model" / corner / "model.json"
        if not path.is_file():
            raise DatasheetError(f"{path}: no model output; the model bench did not run at {corner}")
        try:
            predictions[corner] = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{path}: not JSON ({error})") from None
    return predictions


def margin_text(prediction, key):
    """A predicted margin, or why there is none."""
    if prediction[key] is None:
        if prediction.get("detected", True):
            raise DatasheetError(f"model at {prediction['amplitude_v']} V: {key} is empty though a gap was marked")
        return "no gap marked"
    return f"{prediction[key]:.1f}"


def model_table(predictions):
    """Predicted margins at 400 mV and bit error rate against amplitude, a line a corner."""
    amplitudes = None
    lines = []
    for corner, model in predictions.items():
        for key in ("amplitudes_v", "ber", "predictions"):
            if key not in model:
                raise DatasheetError(f"model at {corner}: no '{key}'")
        if len(model["amplitudes_v"]) != len(model["ber"]):
            raise DatasheetError(f"model at {corner}: {len(model['ber'])} BER values for "
                                 f"{len(model['amplitudes_v'])} amplitudes")
        at_400 = [item for item in model["predictions"] if abs(item["amplitude_v"] - 0.4) < 1e-9]
        if len(at_400) != 1:
            raise DatasheetError(f"model at {corner}: no prediction at 400 mV")
        if amplitudes is None:
            amplitudes = model["amplitudes_v"]
            lines.append("| corner | data-0 margin at 400 mV (mV) | data-1 margin at 400 mV (mV) | "
                         + " | ".join(f"BER at {1000 * a:.0f} mV" for a in amplitudes) + " |")
            lines.append("|---" * (3 + len(amplitudes)) + "|")
        elif model["amplitudes_v"] != amplitudes:
            raise DatasheetError(f"model at {corner}: amplitudes differ from the other corners")
        lines.append(f"| {corner} | {margin_text(at_400[0], 'margin0_mv')} | {margin_text(at_400[0], 'margin1_mv')} | "
                     + " | ".join(f"{value:.2g}" for value in model["ber"]) + " |")
    return lines


def readme_section(title):
    """Copy one section of the README, whose tables are the single source of pins and departures."""
    text = (ROOT / "README.md").read_text()
    match = re.search(rf"^## {re.escape(title)}\n(.*?)(?=^## |\Z)", text, flags=re.S | re.M)
    if not match:
        raise DatasheetError(f"README.md: no section '{title}'")
    return match.group(1).strip()


def pending_rows():
    """Rows of signoff/pending, key and reason."""
    rows = []
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows.append((key, reason.strip()))
    return rows


def operating_range():
    """Corners from the locked limits, and the conditions the rows are run at."""
    limits = tomllib.loads((ROOT / "signoff" / "demod.limits.toml").read_text())
    lines = ["| corner | process | supply (V) | temperature (C) | resistors and MIM |", "|---|---|---|---|---|"]
    for corner in limits["corner"]:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} |")
    return lines


def commit(build):
    """The commit of the tree whose build folder holds the reports."""
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=Path(build).resolve().parent,
                            capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def write(build, out):
    reports = {name: read_report(build, name) for name in CONFIGS}
    results, missed = results_table(build)
    predictions = read_model(build)
    for name, _ in PLOTS:
        if not (ROOT / "doc" / name).is_file():
            raise DatasheetError(f"doc/{name}: missing; make plots makes it")

    stamp = datetime.datetime.fromtimestamp((build / "signoff" / "demod" / "report.json").stat().st_mtime,
                                            datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    runs = ", ".join(f"signoff/{name}.toml: SIGNOFF {reports[name]['verdict']}" for name in CONFIGS)
    text = [
        "# lobias-demod datasheet",
        "",
        "Generated by `make datasheet` (doc/datasheet.py) from the reports of the last `signoff run` "
        f"(signoff {reports['demod']['version']}, demod report written {stamp}, commit {commit(build)}; {runs}). "
        "Do not edit it by hand.",
        "",
        intro(),
        "",
        "## Pins",
        "",
        readme_section("Pins"),
        "",
        "## Operating range",
        "",
        "The carrier is 900 MHz at 90 % depth through 50 ohm, 300 to 500 mV peak; the rows bind at 400 mV at tt "
        "and at 500 mV at every corner. IREF is 5 nA. RANGE low selects the fast range (data-0 gap 0.5 us, data-1 "
        "gap 1.0 us, symbol 2.5 us) and RANGE high the slow range, four times longer. The corners are:",
        "",
        *operating_range(),
        "",
        "## Results",
        "",
        "Each figure is the worst over the row's runs. \"extracted blocks\" means every analog block simulated "
        "from its extraction with the wiring between blocks from the drawn core, and the kit's inverters, flop "
        "and delay cells from their SPICE netlists, which is why signoff's own table calls these runs schematic. "
        "\"model\" figures come from the behavioural model, whose parameters the model bench simulates at the "
        "same corner. A stretch row gates nothing.",
        "",
        *results,
        "",
        "## Behavioural model",
        "",
        "Predicted by model/demod_model.py in the model bench of the same run, fast range. The detector noise "
        "behind the bit error rate is an estimate from .noise, since ngspice has no periodic noise analysis.",
        "",
        *model_table(predictions),
        "",
        "## Rows not met",
        "",
        ("Rows missed or not measured in this run: " + ", ".join(missed) + "." if missed
         else "Every row was met in this run."),
        "Their best figures and reasons stand in signoff/pending:",
        "",
        "| item | reason and best figure |",
        "|---|---|",
        *[f"| {key} | {reason} |" for key, reason in pending_rows()],
        "",
        "## Departures from the specification",
        "",
        readme_section("Departures from the specification"),
        "",
        "## Plots",
        "",
        *[f"![{title}]({name})\n" for name, title in PLOTS],
    ]
    out.write_text("\n".join(text).rstrip() + "\n")
    print(f"datasheet: wrote {out} from {', '.join(CONFIGS)} reports and the model at {', '.join(MODEL_CORNERS)}")


def intro():
    """The README's opening paragraph, what the IP is."""
    text = (ROOT / "README.md").read_text()
    body = text.split("\n## ", 1)[0]
    paragraphs = [part.strip() for part in body.split("\n\n") if part.strip() and not part.startswith("# ")]
    if not paragraphs:
        raise DatasheetError("README.md: no opening paragraph")
    return paragraphs[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.md")
    args = parser.parse_args()
    try:
        write(args.build, args.out)
    except (DatasheetError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
