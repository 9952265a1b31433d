"""Datasheet writer tests"""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


def test_table_rows_keep_their_cells():
    rows = datasheet.read_table(CASES / "table_good.md")
    assert len(rows) == 2
    assert rows[0]["Worst"] == "206.19"
    assert rows[0]["Unit"] == "nW"
    assert rows[1]["Worst"] == ""


def test_short_row_fails():
    with pytest.raises(datasheet.DatasheetError, match="5 cells"):
        datasheet.read_table(CASES / "table_short_row.md")


def test_swapped_header_fails():
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.read_table(CASES / "table_bad_header.md")


def test_missing_table_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no spec table"):
        datasheet.read_table(tmp_path / "table.md")


def test_status_words():
    assert datasheet.status_of("met on the schematic") == "met"
    assert datasheet.status_of("missed on the schematic (stretch)") == "missed (stretch)"
    assert datasheet.status_of("not measured") == "not measured"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.status_of("passed")


def test_rows_are_found_by_their_text():
    rows = datasheet.read_rows(ROOT / "signoff" / "demod.toml")
    power = rows["supply power averaged over the fast-range pattern, reference included, 1.2 V and 27 C (transistors)"]
    assert power["name"] == "power"
    assert datasheet.source_of(power, "demod") == "extracted blocks"
    assert datasheet.source_of(power, "core") == "extracted flat core"
    assert datasheet.source_of({"figure": "model.ber_300mv"}, "demod") == "model"


def test_missing_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no report"):
        datasheet.read_report(tmp_path, "demod")


def test_garbled_report_fails(tmp_path):
    (tmp_path / "signoff" / "demod").mkdir(parents=True)
    (tmp_path / "signoff" / "demod" / "report.json").write_text("{\"verdict\": ")
    with pytest.raises(datasheet.DatasheetError, match="not JSON"):
        datasheet.read_report(tmp_path, "demod")


def prediction(amplitude, margin0, margin1, detected=True):
    return {"amplitude_v": amplitude, "detected": detected, "margin0_mv": margin0, "margin1_mv": margin1}


def test_model_amplitudes_must_match_values():
    predictions = {"tt": {"amplitudes_v": [0.3, 0.4], "ber": [0.5], "predictions": [prediction(0.4, 1.0, 2.0)]}}
    with pytest.raises(datasheet.DatasheetError, match="1 BER values for 2 amplitudes"):
        datasheet.model_table(predictions)


def test_model_table_line():
    predictions = {"tt": {"amplitudes_v": [0.3, 0.5], "ber": [0.5, 2e-9],
                          "predictions": [prediction(0.4, 101.26, 80.04)]}}
    lines = datasheet.model_table(predictions)
    assert lines[0].count("BER at") == 2
    assert lines[2] == "| tt | 101.3 | 80.0 | 0.5 | 2e-09 |"


def test_lost_gap_is_named_and_an_empty_margin_fails():
    predictions = {"ss_cold": {"amplitudes_v": [0.4], "ber": [0.5],
                               "predictions": [prediction(0.4, None, None, detected=False)]}}
    assert datasheet.model_table(predictions)[2] == "| ss_cold | no gap marked | no gap marked | 0.5 |"
    predictions["ss_cold"]["predictions"] = [prediction(0.4, None, 50.0)]
    with pytest.raises(datasheet.DatasheetError, match="empty"):
        datasheet.model_table(predictions)
    del predictions["ss_cold"]["predictions"]
    with pytest.raises(datasheet.DatasheetError, match="no 'predictions'"):
        datasheet.model_table(predictions)
