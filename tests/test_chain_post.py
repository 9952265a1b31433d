"""Chain bench figures against synthetic waveforms"""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("chain_post", ROOT / "benches" / "chain_post.py")
chain_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chain_post)

PATTERN = "011001"
VDD = 1.2


def decode(case):
    return chain_post.figures(chain_post.read_waves(CASES / f"{case}.dat"), PATTERN, VDD)


def figures(case):
    return decode(case)[1]


def test_good_run_decodes_with_known_delays():
    found = figures("chain_good")
    assert found["bit_errors"] == 0
    assert found["t_valid_ns"] == pytest.approx(45.0, abs=0.5)
    assert found["dclk_lead_ns"] == pytest.approx(16.0, abs=0.5)
    assert found["gap_delay_ns"] == pytest.approx(40.0, abs=0.5)
    assert found["gap_end_delay_ns"] == pytest.approx(20.0, abs=0.5)
    assert found["dec_slack_ns"] == pytest.approx(221.0, abs=1.0)
    assert found["env_high_mv"] == pytest.approx(900.0, abs=1.0)
    assert found["vbn_kick_mv"] == pytest.approx(2.0, abs=0.1)
    assert found["vbp_kick_mv"] == pytest.approx(1.0, abs=0.1)
    assert found["iref_mv"] == pytest.approx(410.0, abs=1.0)


def test_worst_bit_is_taken_in_either_order():
    forward, reverse = figures("chain_good"), figures("chain_good_reversed")
    assert forward["t_valid_ns"] == pytest.approx(reverse["t_valid_ns"], abs=0.1)
    assert forward["dclk_lead_ns"] == pytest.approx(reverse["dclk_lead_ns"], abs=0.1)


def test_kick_on_a_later_edge_is_found():
    found = figures("chain_kick_late")
    assert found["vbn_kick_mv"] == pytest.approx(5.0, abs=0.1)
    assert found["vbp_kick_mv"] == pytest.approx(1.0, abs=0.1)


def test_wrong_bit_counts_once():
    read, found = decode("chain_flipped")
    assert found["bit_errors"] == 1
    assert read == "010001"


def test_extra_capture_counts():
    assert figures("chain_extra")["bit_errors"] == 1


def test_decoder_clock_ahead_of_bit_reads_old_bits():
    found = figures("chain_early_dclk")
    assert found["bit_errors"] == 3
    assert found["dclk_lead_ns"] == pytest.approx(-5.0, abs=0.5)


def test_dead_chain_counts_every_symbol_and_has_no_timing():
    found = figures("chain_dead")
    assert found["bit_errors"] == len(PATTERN)
    assert decode("chain_dead")[0] == "------"
    assert found["t_valid_ns"] is None
    assert found["gap_delay_ns"] is None


def test_pattern_length_must_match_stimulus():
    with pytest.raises(chain_post.WaveError):
        chain_post.figures(chain_post.read_waves(CASES / "chain_good.dat"), "0110", VDD)


def test_missing_file_fails(tmp_path):
    assert chain_post.main(["--pattern", PATTERN, "--vdd", "1.2", "--folder", str(tmp_path)]) == 1


def test_garbled_row_fails(tmp_path):
    text = (CASES / "chain_good.dat").read_text().split("\n")
    text[10] = text[10].replace("e", "x", 1)
    (tmp_path / "chain.dat").write_text("\n".join(text))
    assert chain_post.main(["--pattern", PATTERN, "--vdd", "1.2", "--folder", str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    lines = (CASES / "chain_good.dat").read_text().split("\n")
    cut = [" ".join(line.split()[:-1]) for line in lines if line and not line.startswith("#")]
    (tmp_path / "chain.dat").write_text("\n".join(cut) + "\n")
    assert chain_post.main(["--pattern", PATTERN, "--vdd", "1.2", "--folder", str(tmp_path)]) == 1


def test_good_run_prints_every_figure(tmp_path, capsys):
    shutil.copy(CASES / "chain_good.dat", tmp_path / "chain.dat")
    assert chain_post.main(["--pattern", PATTERN, "--vdd", "1.2", "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "bits sent 011001, read at DCLK 011001" in printed
    assert "bit_errors = 0" in printed
    assert "t_valid_ns = 45" in printed
    assert "sim_cpu_s = failed" in printed


def test_flat_name_of_an_extracted_top_is_read(tmp_path):
    text = (CASES / "chain_good.dat").read_text().replace("v(xdemod.xdetector.env)", "v(xdemod.xdetector_env)")
    (tmp_path / "chain.dat").write_text(text)
    waves = chain_post.read_waves(tmp_path / "chain.dat")
    assert "xdemod.xdetector.env" in waves
    assert chain_post.figures(waves, PATTERN, VDD)[1]["env_high_mv"] == pytest.approx(900.0, abs=1.0)
