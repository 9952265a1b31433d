"""Behavioural model and model bench measurement tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import demod_model as model  # noqa: E402
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


# equations

RAMP = {"t_ns": [0.0, 500.0, 1000.0, 2000.0], "vint_v": [0.0, 0.35, 0.6, 0.9]}


def test_peak_reads_the_step_response_after_the_strobe_delay():
    assert model.peak_v(RAMP, 495.0, 5.0) == pytest.approx(0.35)
    assert model.peak_v(RAMP, 745.0, 5.0) == pytest.approx(0.475)
    with pytest.raises(model.ModelError):
        model.peak_v(RAMP, 2500.0, 5.0)


def test_gap_width_subtracts_start_and_adds_end():
    assert model.gap_high_ns(500.0, 150.0, 90.0) == pytest.approx(440.0)


def test_margin_signs():
    assert model.margins_mv(0.4, 0.3, 0.55) == pytest.approx((100.0, 150.0))
    margin0, margin1 = model.margins_mv(0.4, 0.45, 0.35)
    assert margin0 == pytest.approx(-50.0) and margin1 == pytest.approx(-50.0)


def test_jitter_is_noise_over_slope_of_either_sign():
    assert model.jitter_ns(1e-3, 0.5e-3) == pytest.approx(2.0)
    assert model.jitter_ns(1e-3, -0.5e-3) == pytest.approx(2.0)
    with pytest.raises(model.ModelError):
        model.jitter_ns(1e-3, 0.0)


def test_symbol_error_at_the_three_sigma_chip():
    assert model.symbol_error(30.0, 0.0, 10.0) == pytest.approx(norm.sf(3.0))
    assert model.symbol_error(30.0, 5.0, 10.0) == pytest.approx(norm.sf(1.5))
    assert model.symbol_error(-30.0, 0.0, 10.0) == pytest.approx(norm.sf(-3.0))
    with pytest.raises(model.ModelError):
        model.symbol_error(30.0, 0.0, 0.0)


def gap(bit, start, end=100.0, jitter=1.0):
    return {"bit": bit, "start_ns": start, "end_ns": end, "start_jitter_ns": jitter, "end_jitter_ns": jitter}


def test_delays_interpolate_between_marked_amplitudes():
    table = {0.3: None, 0.4: [gap(0, 200.0)], 0.5: [gap(0, 100.0)]}
    middle = model.interpolate_delays(0.45, table)
    assert middle[0]["start_ns"] == pytest.approx(150.0) and middle[0]["bit"] == 0
    assert model.interpolate_delays(0.5, table)[0]["start_ns"] == pytest.approx(100.0)
    assert model.interpolate_delays(0.35, table) is None
    assert model.interpolate_delays(0.3, table) is None
    with pytest.raises(model.ModelError):
        model.interpolate_delays(0.6, table)


def parameters(detected=True):
    gaps = [gap(0, 100.0), gap(1, 100.0), gap(0, 50.0)]
    return {"integrator": {"ramp": {"t_ns": [0.0, 5000.0], "vint_v": [0.0, 3.5]}, "strobe_delay_ns": 0.0,
                           "slope_v_per_ns": 0.7e-3},
            "comparator": {"trip_v": 0.5},
            "mismatch": {"slope_sigma_ratio": 0.0, "trip_sigma_v": 0.0},
            "detector": {0.3: gaps if detected else None, 0.5: gaps}}


def test_prediction_at_known_slope():
    item = model.predict(parameters(), 0.5)
    assert item["peaks_mv"] == pytest.approx([350.0, 700.0, 385.0])
    assert item["margins_mv"] == pytest.approx([150.0, 200.0, 115.0])

    # the worst data-0 gap is the widest, whichever comes first
    assert item["margin0_mv"] == pytest.approx(115.0)
    assert item["margin1_mv"] == pytest.approx(200.0)

    # 0.7 V/us over sqrt(2) ns of width jitter
    noise = 0.7 * math.sqrt(2)
    expected = [norm.sf(margin / noise) for margin in (150.0, 200.0, 115.0)]
    assert item["errors"] == pytest.approx(expected)
    assert item["ber"] == pytest.approx(sum(expected) / 3)


def test_worst_margin_in_either_order():
    params = parameters()
    params["detector"][0.5] = params["detector"][0.5][::-1]
    assert model.predict(params, 0.5)["margin0_mv"] == pytest.approx(115.0)


def test_slow_range_stretches_the_gaps():
    item = model.predict(parameters(), 0.5, "slow")
    assert item["peaks_mv"][0] == pytest.approx(1e3 * 0.7e-3 * 2000.0)


def test_lost_gap_reads_at_random():
    item = model.predict(parameters(detected=False), 0.3)
    assert not item["detected"] and item["ber"] == 0.5


# measurements

def test_crossing_finds_each_edge():
    time = np.linspace(0, 4, 401)
    wave = np.where(time < 2, time, 4 - time)
    assert measure.crossing(time, wave, 1.0, rising=True) == pytest.approx(1.0)
    assert measure.crossing(time, wave, 1.0, rising=False) == pytest.approx(3.0)
    assert measure.crossing(time, wave, 1.0, rising=True, after=1.5) is None


def test_noise_integrates_a_flat_and_a_flicker_density():
    frequency = np.logspace(3, 6, 31)
    flat = measure.integrate_noise(frequency, np.full(31, 1e-6))
    assert flat == pytest.approx(1e-6 * math.sqrt(1e6 - 1e3), rel=1e-6)
    flicker = measure.integrate_noise(frequency, 1e-6 * np.sqrt(1e3 / frequency))
    assert flicker == pytest.approx(math.sqrt(1e-12 * 1e3 * math.log(1e3)), rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.integrate_noise(frequency[::-1], np.full(31, 1e-6))
    with pytest.raises(measure.MeasureError):
        measure.integrate_noise(frequency, np.full(31, np.nan))


def ramp_waves(slope, trip, lag=10e-9):
    """One instance: GAP from 0.5 to 2.0 us, VINT ramping lag after GAP rises, DEC where VINT passes trip."""
    time = np.linspace(0, 2.2e-6, 22001)
    gap = np.where((time > 0.5e-6) & (time < 2.0e-6), 1.2, 0.0)
    start = 0.5e-6 + lag
    vint = np.where((time > start) & (time < 2.0e-6), slope * (time - start), 0.0)
    return {"x": time, "gap1": gap, "vint1": vint, "dec1": np.where(vint > trip, 1.2, 0.0),
            "strobe1": np.where(time > 2.002e-6, 1.2, 0.0), "i(vsupply1)": np.full(time.shape, 35e-9),
            "xcmp1.vth": np.full(time.shape, 0.4)}


def test_integrator_figures_of_a_known_ramp():
    figures = bench.integrator_figures(ramp_waves(0.7e6, 0.45), 1, 0.5e-6, 1.2)
    assert figures["slope_v_per_s"] == pytest.approx(0.7e6, rel=1e-3)
    assert figures["cint_f"] == pytest.approx(50e-15, rel=1e-3)
    assert figures["ramp_lag_ns"] == pytest.approx(10.0, abs=0.2)
    assert figures["strobe_delay_ns"] == pytest.approx(2.0, abs=0.2)
    assert figures["trip_v"] == pytest.approx(0.45, abs=1e-3)
    assert np.interp(510.0, figures["ramp"]["t_ns"], figures["ramp"]["vint_v"]) == pytest.approx(0.35, abs=2e-3)


def test_integrator_without_a_decision_fails():
    with pytest.raises(measure.MeasureError):
        bench.integrator_figures(ramp_waves(0.7e6, 5.0), 1, 0.5e-6, 1.2)


GAPS = [(2.5e-6, 3.0e-6, 0), (5.0e-6, 6.0e-6, 1)]


def detector_waves(rise0=150e-9, fall0=90e-9, rise1=120e-9, fall1=80e-9):
    time = np.linspace(0, 7.5e-6, 75001)
    gap = np.zeros(time.shape)
    sin = np.full(time.shape, 0.5)
    for (start, end, _), rise, fall in zip(GAPS, (rise0, rise1), (fall0, fall1)):
        if rise is not None:
            gap[(time > start + rise) & (time < end + (fall if fall is not None else 10))] = 1.2
        sin -= np.clip((time - start) * 1e6, 0, 0.2) * (time < end)
    return {"x": time, "gap": gap, "sin": sin}


def test_detector_delays_of_known_edges():
    figures = bench.detector_figures(detector_waves(), GAPS, 1.2, 1e-3, 50e-9)
    assert [item["bit"] for item in figures] == [0, 1]
    assert figures[0]["start_ns"] == pytest.approx(150.0, abs=0.2)
    assert figures[0]["end_ns"] == pytest.approx(90.0, abs=0.2)
    assert figures[1]["start_ns"] == pytest.approx(120.0, abs=0.2)
    assert figures[1]["end_ns"] == pytest.approx(80.0, abs=0.2)

    # SIN falls at 1 mV/ns after each gap starts, so 1 mV of noise gives 1 ns
    assert figures[0]["start_jitter_ns"] == pytest.approx(1.0, rel=1e-3)


def test_detector_without_a_gap_end_is_lost():
    assert bench.detector_figures(detector_waves(fall1=None), GAPS, 1.2, 1e-3, 50e-9) is None
    assert bench.detector_figures(detector_waves(rise0=None), GAPS, 1.2, 1e-3, 50e-9) is None


def test_chain_peak_is_taken_before_the_capture():
    time = np.linspace(0, 4e-6, 4001)
    vint = np.where((time > 1e-6) & (time < 2.1e-6), 0.6e6 * (time - 1e-6), 0.0)
    strobe = np.where(time > 2.05e-6, 1.2, 0.0)
    peaks = bench.chain_peaks({"x": time, "xdemod.vint": vint, "strobe": strobe}, [(1e-6, 2e-6, 1)], 1.2)
    assert peaks[0][0] == 1
    assert peaks[0][1] == pytest.approx(0.63, abs=2e-3)


def test_margin_error_takes_the_worst_gap_in_either_order():
    model_margins = [100.0, 80.0, 100.0]
    peaks = [(0, 0.30), (1, 0.47), (0, 0.29)]
    assert bench.margin_error(model_margins, peaks, 0.4) == pytest.approx(10.0)
    assert bench.margin_error(model_margins[::-1], peaks[::-1], 0.4) == pytest.approx(10.0)
    with pytest.raises(measure.MeasureError):
        bench.margin_error(model_margins, peaks[:2], 0.4)


def test_garbled_and_missing_simulator_output_fails():
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_wrdata(CASES / "absent.dat", ["gap"])
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_wrdata(CASES / "garbled.dat", ["gap"])
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.read_wrdata(CASES / "good.dat", ["sin"])
    waves = measure.read_wrdata(CASES / "good.dat", ["gap"])
    assert waves["gap"][-1] == pytest.approx(1.2)


def test_mismatch_header_needs_the_switch():
    header = ".param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n"
    text = bench.decks.mismatch_header(header, 7)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text
    with pytest.raises(ValueError):
        bench.decks.mismatch_header(".temp 27\n", 7)
