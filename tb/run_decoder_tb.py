#!/usr/bin/env python3
"""Decoder bench in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ("failures", "unknown_outputs")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def read_log(text):
    """Figures of a finished vvp run; a run that stopped early or a missing, repeated or garbled figure fails."""
    if not re.search(r"^bench finished after \d+ checks$", text, re.MULTILINE):
        raise ValueError("the bench did not finish")
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name not in FIGURES:
            raise ValueError(f"unexpected figure line: {line.strip()}")
        if name in figures:
            raise ValueError(f"{name} printed twice")
        if not value.isdigit():
            raise ValueError(f"{name} is not a count: {value}")
        figures[name] = int(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"no figure line for {', '.join(missing)}")
    return figures


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decoder_tb")
    out.mkdir(parents=True, exist_ok=True)
    events = out / "events.txt"
    compiled = out / "pwm_decoder_tb.vvp"
    log = out / "vvp.log"

    # Write the stimulus from the model's symbol stream
    print("decoder_tb: writing the stimulus", flush=True)
    subprocess.run([sys.executable, str(ROOT / "tb" / "decoder_stimulus.py"), str(events)], check=True)

    # Compile the bench and the RTL
    print("decoder_tb: compiling with iverilog", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(ROOT / "tb" / "pwm_decoder_tb.sv"),
                    str(ROOT / "rtl" / "pwm_decoder.sv")], check=True)

    # Run it, keeping the log
    print("decoder_tb: running vvp", flush=True)
    run = subprocess.run(["vvp", "-n", str(compiled), f"+events={events}"], capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if line.startswith(("FAIL", "UNKNOWN", "FATAL")):
            print(line.replace("=", " "))
    if run.returncode != 0:
        print(f"decoder_tb: vvp exited with {run.returncode}, log in {log}", file=sys.stderr)
        return 1

    # Report the figures once they are read
    try:
        figures = read_log(run.stdout)
    except ValueError as error:
        print(f"decoder_tb: {error}, log in {log}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
