"""Datasheet plots against made-up run folders"""

import importlib.util
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PLOTS = CASES / "plots"
spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def test_run_folder_names_give_corner_and_conditions():
    assert plots.run_conditions("ss_cold_amp_0.35_range_0.0") == ("ss_cold", {"amp": 0.35, "range": 0.0})
    assert plots.run_conditions("ff_hot_range_1.0_sample_12") == ("ff_hot", {"range": 1.0, "sample": 12.0})
    assert plots.describe("tt", {"amp": 0.4, "range": 0.0}) == "tt, 400 mV, fast range"
    with pytest.raises(plots.PlotError):
        plots.run_conditions("Chain run")


def test_run_log_figure_is_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("i_int               =  3.371501e-08 from=  0.000000e+00 to=  1.000010e-05\n"
                   "margin1_mv = 8.8783100000e+01\ngap1_delay_ns       =   failed\n")
    assert plots.read_figure(log, "margin1_mv") == pytest.approx(88.7831)
    assert plots.read_figure(log, "i_int") == pytest.approx(3.371501e-08)
    assert plots.read_figure(log, "gap1_delay_ns", may_fail=True) is None


@pytest.mark.parametrize("text", ["margin0_mv = 1.2.3e+02\n", "margin0_mv = failed\n", "margin0_mv = nan\n",
                                  "margin0 = 12\n", ""])
def test_garbled_or_missing_figure_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_figure(log, "margin0_mv")


def test_missing_log_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_figure(tmp_path / "run.log", "margin0_mv")


def test_mean_minus_3sigma():
    assert plots.mean_minus_3sigma([10.0, 20.0, 30.0]) == pytest.approx(-10.0)
    with pytest.raises(plots.PlotError):
        plots.mean_minus_3sigma([10.0])


def test_worst_group_by_mean_minus_3sigma_in_either_order():
    wide = {"margin0_mv": [150.0, 160.0, 170.0], "margin1_mv": [100.0, 140.0, 180.0]}
    narrow = {"margin0_mv": [120.0, 125.0, 130.0], "margin1_mv": [90.0, 95.0, 100.0]}
    forward = {("tt", ()): wide, ("ss_cold", ()): narrow}
    reverse = {("ss_cold", ()): narrow, ("tt", ()): wide}
    assert plots.worst_group(forward) == ("tt", ())
    assert plots.worst_group(reverse) == ("tt", ())

    # the lower of the two margins decides
    low0 = {"margin0_mv": [30.0, 40.0, 50.0], "margin1_mv": [200.0, 200.0, 200.0]}
    assert plots.worst_group({("tt", ()): wide, ("ff_hot", ()): low0}) == ("ff_hot", ())
    assert plots.worst_group({("ff_hot", ()): low0, ("tt", ()): wide}) == ("ff_hot", ())


def test_margin_runs_are_grouped_and_the_worst_found():
    groups = plots.read_margin_runs(PLOTS / "margin")
    assert sorted(groups) == [("ff_hot", (("range", 0.0), ("vdd", 1.15))), ("ss_cold", (("range", 0.0),)),
                              ("tt", (("range", 0.0),))]
    assert plots.worst_group(groups)[0] == "ff_hot"
    groups = plots.corner_groups(groups)
    tt = groups[("tt", (("range", 0.0),))]
    assert sorted(tt["margin1_mv"]) == [100.0, 140.0, 180.0]
    assert plots.mean_minus_3sigma(tt["margin1_mv"]) == pytest.approx(20.0)
    assert plots.worst_group(groups) == ("tt", (("range", 0.0),))


def test_margin_sample_with_a_missing_figure_fails(tmp_path):
    shutil.copytree(PLOTS / "margin", tmp_path / "margin")
    log = tmp_path / "margin" / "ss_cold_range_0.0_sample_2" / "run.log"
    log.write_text(log.read_text().replace("margin1_mv", "margin2_mv"))
    with pytest.raises(plots.PlotError, match="margin1_mv"):
        plots.read_margin_runs(tmp_path / "margin")
    (tmp_path / "margin" / "ss_cold_range_0.0_sample_2" / "run.log").unlink()
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_margin_runs(tmp_path / "margin")


def test_margin_plot(tmp_path):
    plots.plot_margins(PLOTS / "margin", tmp_path / "margins.png")
    assert 0 < (tmp_path / "margins.png").stat().st_size < plots.MAX_BYTES


def test_netlist_kind(tmp_path):
    folder = PLOTS / "margin" / "tt_range_0.0_sample_1"
    assert plots.netlist_kind(folder) == "every block extracted"
    text = (folder / "cells.spice").read_text()
    (tmp_path / "cells.spice").write_text(text.replace("* comparator, extracted by Magic\n", "* comparator\n"))
    assert plots.netlist_kind(tmp_path) == "extracted integrator, rest schematic"
    (tmp_path / "cells.spice").write_text(text.replace(", extracted by Magic", ""))
    assert plots.netlist_kind(tmp_path) == "schematic"
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(plots.PlotError):
        plots.netlist_kind(tmp_path)


def test_detector_runs_mark_a_missed_gap_as_none():
    runs = plots.read_detector_runs(PLOTS / "detector", corners=("tt",), amps=(0.3, 0.4))
    assert runs["tt"][0.3]["gap1_delay_ns"] is None
    assert runs["tt"][0.4]["gap0_delay_ns"] == pytest.approx(273.121)
    assert runs["tt"][0.4]["gap1_end_delay_ns"] == pytest.approx(94.9238)


def test_detector_missing_corner_or_amplitude_fails():
    with pytest.raises(plots.PlotError, match="0.5"):
        plots.read_detector_runs(PLOTS / "detector", corners=("tt",), amps=(0.3, 0.4, 0.5))
    with pytest.raises(plots.PlotError, match="ff_hot"):
        plots.read_detector_runs(PLOTS / "detector", corners=("tt", "ff_hot"), amps=(0.3, 0.4))


def test_gap_delay_plot(tmp_path):
    plots.plot_gap_delays(PLOTS / "detector", tmp_path / "gaps.png", corners=("tt",), amps=(0.3, 0.4))
    assert 0 < (tmp_path / "gaps.png").stat().st_size < plots.MAX_BYTES


def data1_ramps(slope=0.6e6):
    """chain_good with VINT ramping at slope (V/s) through each gap; its DEC rises 0.8 us into each data-1 gap."""
    waves = plots.chain_post.read_waves(CASES / "chain_good.dat")
    time = waves["time"]
    starts, ends = plots.chain_post.gaps(waves)
    vint = np.zeros_like(time)
    for start, end in zip(starts, ends):
        inside = (time >= start) & (time <= end)
        vint[inside] = slope * (time[inside] - start)
    waves["xdemod.vint"] = vint
    return waves


def test_trip_is_vint_where_dec_rises():
    trips = plots.dynamic_trips(data1_ramps(), 1.2)
    assert len(trips) == 3
    for _, level in trips:
        assert level == pytest.approx(0.48, abs=1e-3)


def test_chain_without_sin_fails(tmp_path):
    folder = tmp_path / "tt_amp_0.4_range_0.0"
    folder.mkdir()
    shutil.copy(CASES / "chain_good.dat", folder / "chain.dat")
    (folder / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n")
    shutil.copy(PLOTS / "margin" / "tt_range_0.0_sample_1" / "cells.spice", folder / "cells.spice")
    with pytest.raises(plots.PlotError, match="xdemod.sin"):
        plots.plot_chain(folder, tmp_path / "chain.png")
    assert not (tmp_path / "chain.png").exists()


def test_model_files_are_read():
    model = plots.read_model(PLOTS / "model" / "ff_hot_range_0.0" / "model.json")
    assert model["corner"] == "ff_hot" and model["range"] == 0 and model["estimate"] is True
    assert model["ber"][-1] == 0.0 and model["amps"][0] == pytest.approx(0.3)


@pytest.mark.parametrize("key, value", [("ber", [1e-3, 1e-5]), ("ber", [1e-3, 1e-5, -1e-8, 1e-10, 1e-11]),
                                        ("ber", [1e-3, 1e-5, "x", 1e-10, 1e-11]),
                                        ("amplitudes_v", [0.5, 0.45, 0.4, 0.35, 0.3]), ("range", "fast"),
                                        ("corner", None)])
def test_garbled_model_file_fails(tmp_path, key, value):
    data = json.loads((PLOTS / "model" / "tt_range_0.0" / "model.json").read_text())
    if value is None:
        del data[key]
    else:
        data[key] = value
    (tmp_path / "model.json").write_text(json.dumps(data))
    with pytest.raises(plots.PlotError):
        plots.read_model(tmp_path / "model.json")


def test_model_file_not_json_fails(tmp_path):
    (tmp_path / "model.json").write_text('{"corner": "tt", ')
    with pytest.raises(plots.PlotError):
        plots.read_model(tmp_path / "model.json")


def test_ber_plot(tmp_path):
    plots.plot_ber(PLOTS / "model", tmp_path / "ber.png")
    assert 0 < (tmp_path / "ber.png").stat().st_size < plots.MAX_BYTES


def test_ber_plot_needs_every_corner(tmp_path):
    shutil.copytree(PLOTS / "model", tmp_path / "model")
    shutil.rmtree(tmp_path / "model" / "ss_cold_range_0.0")
    with pytest.raises(plots.PlotError, match="ss_cold"):
        plots.plot_ber(tmp_path / "model", tmp_path / "ber.png")
    assert not (tmp_path / "ber.png").exists()


def test_missing_run_folder_exits_non_zero(tmp_path, capsys):
    assert plots.main(["--margin", str(tmp_path / "nothing"), "--doc", str(tmp_path)]) == 1
    assert "margins_mismatch.png not made" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))
