"""Well junctions added to an extraction"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = """* cell, extracted by Magic
.subckt cell A VSS
X0 A n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
Cw0 n1 VSS 1e-15
.ends cell
"""
JUNCTIONS = """* cell: n-well junctions to the substrate
XJ1 VSS n1 sky130_fd_pr__model__parasitic__diode_ps2dn area=127.8 perim=0 $ well 5.30 um2, edge 9.22 um
"""


def run(tmp_path, extracted=EXTRACTED, junctions=JUNCTIONS):
    for folder, text in (("extracted", extracted), ("spice", junctions)):
        if text is not None:
            (tmp_path / folder).mkdir(exist_ok=True)
            name = "cell.spice" if folder == "extracted" else "cell_junctions.spice"
            (tmp_path / folder / name).write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "layout" / "wells.py"), "cell",
                           "--extracted", str(tmp_path / "extracted"), "--junctions", str(tmp_path / "spice"),
                           "--out", str(tmp_path / "out")], capture_output=True, text=True)


def test_junction_goes_inside_the_subcircuit(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "out" / "cell.spice").read_text().splitlines()
    assert lines[-1] == ".ends cell"
    assert lines[-2].startswith("XJ1 VSS n1 ")
    assert sum(line.startswith("XJ") for line in lines) == 1


def test_missing_extraction_fails(tmp_path):
    result = run(tmp_path, extracted=None)
    assert result.returncode != 0
    assert not (tmp_path / "out" / "cell.spice").exists()


def test_missing_junctions_fail(tmp_path):
    result = run(tmp_path, junctions=None)
    assert result.returncode != 0


def test_empty_junction_list_fails(tmp_path):
    result = run(tmp_path, junctions="* nothing measured\n")
    assert result.returncode != 0


def test_netlist_without_ends_fails(tmp_path):
    result = run(tmp_path, extracted=EXTRACTED.replace(".ends cell\n", ""))
    assert result.returncode != 0
