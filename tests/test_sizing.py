"""Sizing script against the committed and broken tables"""

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "sizing" / "tables"
SCRIPT = ROOT / "sizing" / "size.py"
spec = importlib.util.spec_from_file_location("size", SCRIPT)
size = importlib.util.module_from_spec(spec)
spec.loader.exec_module(size)


def run(tables):
    return subprocess.run([sys.executable, str(SCRIPT), "--tables", str(tables)], capture_output=True, text=True)


def test_committed_tables_size_every_block():
    done = run(TABLES)
    assert done.returncode == 0, done.stderr
    for block in ("PMOS master", "comparator input pair", "integrator MIM", "bleed", "Schmitt"):
        assert block in done.stdout
    assert "matches its printed size" in done.stdout


def run_broken(tmp_path, name, edit):
    """Run the script on a copy of the tables whose file name was changed by edit (None deletes it)."""
    shutil.copytree(TABLES, tmp_path / "tables")
    path = tmp_path / "tables" / name
    if edit is None:
        path.unlink()
    else:
        path.write_text(edit(path.read_text()))
    return run(tmp_path / "tables")


def test_missing_table_fails(tmp_path):
    done = run_broken(tmp_path, "gmid_nfet_01v8.csv", None)
    assert done.returncode == 1
    assert "missing table" in done.stderr


def test_renamed_column_fails(tmp_path):
    done = run_broken(tmp_path, "gmid_pfet_01v8.csv", lambda text: text.replace("gm_id_per_v", "gm_over_id", 1))
    assert done.returncode == 1
    assert "gmid_pfet_01v8.csv" in done.stderr


def slow_flop(text):
    lines = text.split("\n")
    row = next(index for index, line in enumerate(lines) if line.startswith("sky130_fd_sc_hd__dfxtp_1"))
    parts = lines[row].split(",")
    parts[4] = "slow"
    lines[row] = ",".join(parts)
    return "\n".join(lines)


def test_text_in_a_number_fails(tmp_path):
    done = run_broken(tmp_path, "cell_delay_tt.csv", slow_flop)
    assert done.returncode == 1
    assert "cell_delay_tt.csv" in done.stderr


def synthetic_table(path):
    # ID/W = 1 nA/um at 0.5 V, rising e-fold every 50 mV
    vgs = np.linspace(0.2, 0.8, 61)
    id_w = 1e-9 * np.exp((vgs - 0.5) / 0.05)
    gm_id = 20 + vgs
    header = ",".join(size.GMID_COLUMNS)
    rows = [f"8,{v:.4f},{g:.4f},{i:.6e},100,1,0.2,0.6" for v, g, i in zip(vgs, gm_id, id_w)]
    path.write_text("# synthetic\n" + header + "\n" + "\n".join(rows) + "\n")


def test_lookup_gives_the_known_gate_voltage(tmp_path):
    synthetic_table(tmp_path / "gmid_pfet_01v8.csv")
    device = size.Device(tmp_path, "pfet_01v8")
    assert device.point(8, "id_w", 1e-9)["vgs"] == pytest.approx(0.5, abs=1e-4)
    assert device.point(8, "id_w", 2e-9)["vgs"] == pytest.approx(0.5 + 0.05 * math.log(2), abs=1e-4)
    assert device.point(8, "vgs", 0.6)["id_w"] == pytest.approx(1e-9 * math.e ** 2, rel=1e-3)


def test_lookup_outside_the_table_fails(tmp_path):
    synthetic_table(tmp_path / "gmid_pfet_01v8.csv")
    device = size.Device(tmp_path, "pfet_01v8")
    with pytest.raises(size.TableError):
        device.point(8, "id_w", 1e-3)
    with pytest.raises(size.TableError):
        device.point(4, "vgs", 0.5)


def test_netlist_reader_takes_a_junction_and_rejects_a_mosfet_without_w(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("XJ1 VSS n1 sky130_fd_pr__model__parasitic__diode_ps2dn area=169 perim=0 $ well\n"
                    "XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58\n")
    assert size.read_netlist(path) == {"XJ1": ("model__parasitic__diode_ps2dn", 169, 0),
                                       "XM1": ("nfet_01v8", 1, 4)}
    path.write_text("XM1 d g s b sky130_fd_pr__nfet_01v8 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58\n")
    with pytest.raises(size.TableError, match="XM1"):
        size.read_netlist(path)
