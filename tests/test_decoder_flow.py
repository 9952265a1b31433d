"""Decoder flow figures against trimmed flow reports"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("read_flow", ROOT / "flow" / "read_flow.py")
read_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(read_flow)

STA = (CASES / "decoder_sta.log").read_text()
DRC = (CASES / "decoder_route_drc.rpt").read_text()


def test_known_figures():
    found, _ = read_flow.figures(STA, DRC)
    assert found["route_violations"] == 3
    assert found["setup_slack_ns"] == pytest.approx(0.3304, abs=1e-4)
    assert found["hold_slack_ns"] == pytest.approx(0.2958, abs=1e-4)
    assert found["first_flop_setup_ns"] == pytest.approx(1.4534, abs=1e-4)


def test_clean_route_counts_zero():
    clean = STA.replace("result antenna_violations 1", "result antenna_violations 0")
    assert read_flow.figures(clean, "")[0]["route_violations"] == 0


def test_worst_slack_is_taken_from_either_corner():
    # the case holds its worst setup at slow and its worst hold at fast; here each comes from the other corner
    flipped = STA.replace("setup_slack slow 0.3304", "setup_slack slow 2.0000")
    flipped = flipped.replace("setup_slack fast 1.9402", "setup_slack fast -0.5000")
    flipped = flipped.replace("hold_slack slow 2.6485", "hold_slack slow -0.0100")
    found = read_flow.figures(flipped, "")[0]
    assert found["setup_slack_ns"] == pytest.approx(-0.5, abs=1e-4)
    assert found["hold_slack_ns"] == pytest.approx(-0.01, abs=1e-4)


@pytest.mark.parametrize("damage", [
    ("result hold_slack fast 0.2958\n", ""),
    ("result setup_slack slow 0.3304", "result setup_slack slow n/a"),
    ("result antenna_violations 1\n", ""),
    ("  -1.4534 2500.4275   library setup time\n", ""),
    ("result bit_load sample$_DFF_PN0_/D input sky130_fd_sc_hd__dfrtp_1",
     "result bit_load input1/A input sky130_fd_sc_hd__buf_2"),
    ("result bit_load sample$_DFF_PN0_/D input sky130_fd_sc_hd__dfrtp_1",
     "result bit_load sample$_DFF_PN0_/D input sky130_fd_sc_hd__dfrtp_1\n"
     "result bit_load _040_/A input sky130_fd_sc_hd__xor2_1"),
])
def test_missing_or_garbled_report_fails(damage):
    with pytest.raises(ValueError):
        read_flow.figures(STA.replace(*damage), DRC)


def test_diode_on_bit_is_allowed():
    with_diode = STA.replace("result bit_path begin",
                             "result bit_load ANTENNA_1/DIODE input sky130_fd_sc_hd__diode_2\nresult bit_path begin")
    assert read_flow.figures(with_diode, "")[0]["first_flop_setup_ns"] == pytest.approx(1.4534, abs=1e-4)


def test_garbled_drc_report_fails():
    with pytest.raises(ValueError):
        read_flow.count_drc("DRC report truncated\n")


def test_missing_report_exits_nonzero(tmp_path):
    assert read_flow.main(["--sta", str(CASES / "decoder_sta.log"), "--drc", str(tmp_path / "none.rpt")]) == 1
