#!/usr/bin/env python3
"""Model bench: block simulations at one corner, then the behavioural model"""

import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks  # noqa: E402
import demod_model  # noqa: E402
from measure import MeasureError, crossing, cpu_seconds, integrate_noise, read_wrdata, slope  # noqa: E402

AMPLITUDES = (0.3, 0.35, 0.4, 0.45, 0.5)
DETECTOR_AMPLITUDES = (0.3, 0.4, 0.5)
MISMATCH_INSTANCES = 20
MISMATCH_SEED = 1
WORKERS = 2

# VINT window for the ramp's slope, under the trip and clear of the reset's pedestal
SLOPE_LOW_V = 0.05
SLOPE_HIGH_V = 0.3

# Keep every fifth point of VINT's step response in the model's parameters
RAMP_THIN = 5

# SIN's slope is taken over the last 20 ns before GAP switches
SLOPE_WINDOW_S = 20e-9

# Noise slower than a symbol moves SIN and the level it is compared with alike, so it is left out
NOISE_TOP_HZ = 10e9

# The chain is compared with the model at this amplitude, fast range, typical
AGREEMENT_AMPLITUDE = 0.4


class BenchError(Exception):
    pass


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def run_deck(folder, name, text):
    """Run one deck in batch mode; a non-zero exit or an ngspice error fails the bench."""
    deck = decks.write(folder, f"{name}.sp", text)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "Error" in text or "aborted" in text:
        raise BenchError(f"{name}: ngspice failed, see {log}")
    progress(f"{name} took {cpu_seconds(log):.1f} s of CPU")
    return log


def integrator_figures(waves, instance, gap_start, vdd):
    """Source current, ramp slope and capacitance, ramp lag, strobe delay and dynamic trip of one instance."""
    time = waves["x"]
    half = vdd / 2
    vint, dec = waves[f"vint{instance}"], waves[f"dec{instance}"]
    rest = (time > 0.2 * gap_start) & (time < gap_start - 50e-9)
    if not np.any(rest):
        raise MeasureError("no resting window before the gap")
    iint = float(np.mean(waves[f"i(vsupply{instance})"][rest]))

    gap_rise = crossing(time, waves["gap1"], half, rising=True)
    gap_fall = crossing(time, waves["gap1"], half, rising=False, after=gap_rise)
    low = crossing(time, vint, SLOPE_LOW_V, rising=True, after=gap_rise)
    high = crossing(time, vint, SLOPE_HIGH_V, rising=True, after=gap_rise)
    strobe_rise = crossing(time, waves[f"strobe{instance}"], half, rising=True, after=gap_fall)
    decision = crossing(time, dec, half, rising=True, after=gap_rise)
    if None in (gap_rise, gap_fall, low, high, strobe_rise, decision):
        raise MeasureError(f"instance {instance}: an edge of GAP, VINT, STROBE or DEC is missing")
    ramp = slope(time, vint, low, high)
    window = (time >= gap_rise) & (time <= gap_fall)
    step = np.maximum.accumulate(vint[window])
    return {
        "ramp": {"t_ns": list(1e9 * (time[window] - gap_rise))[::RAMP_THIN], "vint_v": list(step)[::RAMP_THIN]},
        "slope_v_per_ns": 1e-9 * ramp,
        "iint_a": iint,
        "slope_v_per_s": ramp,
        "cint_f": iint / ramp,
        "ramp_lag_ns": 1e9 * (low - SLOPE_LOW_V / ramp - gap_rise),
        "strobe_delay_ns": 1e9 * (strobe_rise - gap_fall),
        "trip_v": float(np.interp(decision, time, vint)),
        "vth_v": float(np.interp(gap_start - 50e-9, time, waves[f"xcmp{instance}.vth"])),
    }


def detector_figures(waves, gaps, vdd, noise_rms_v, edge):
    """GAP's delays after each gap starts and ends, and each edge's jitter; None when a gap is not marked."""
    time, gap, sin = waves["x"], waves["gap"], waves["sin"]
    half = vdd / 2
    nexts = [following for following, _, _ in gaps[1:]] + [time[-1] + edge]
    figures = []
    for (start, end, bit), following in zip(gaps, nexts):
        rise = crossing(time, gap, half, rising=True, after=start - edge / 2, before=end + edge / 2)
        fall = crossing(time, gap, half, rising=False, after=rise, before=following - edge / 2) \
            if rise is not None else None
        if rise is None or fall is None:
            return None
        start_slope = slope(time, sin, rise - SLOPE_WINDOW_S, rise)
        end_slope = slope(time, sin, fall - SLOPE_WINDOW_S, fall)
        figures.append({"bit": bit, "start_ns": 1e9 * (rise - start), "end_ns": 1e9 * (fall - end),
                        "start_jitter_ns": demod_model.jitter_ns(noise_rms_v, start_slope * 1e-9),
                        "end_jitter_ns": demod_model.jitter_ns(noise_rms_v, end_slope * 1e-9)})
    return figures


def chain_peaks(waves, gaps, vdd):
    """VINT at each capture of the chain: the last sample before STROBE rises after the gap."""
    time, vint = waves["x"], waves["xdemod.vint"]
    peaks = []
    for start, end, bit in gaps:
        capture = crossing(time, waves["strobe"], vdd / 2, rising=True, after=end)
        if capture is None:
            raise MeasureError(f"no capture after the gap at {start * 1e6:.2f} us")
        window = (time >= start) & (time < capture)
        peaks.append((bit, float(np.max(vint[window]))))
    return peaks


def margin_error(model_margins, peaks, trip_v):
    """Largest difference between the model's margin and the chain's, gap by gap."""
    if not peaks or len(peaks) != len(model_margins):
        raise MeasureError(f"{len(peaks)} chain peaks against {len(model_margins)} model gaps")
    errors = []
    for (bit, peak), model in zip(peaks, model_margins):
        transistors = demod_model.margins_mv(trip_v, peak, peak)[bit]
        errors.append(abs(model - transistors))
        progress(f"data-{bit} gap: transistors {transistors:.1f} mV, model {model:.1f} mV")
    return max(errors)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    range_pin = int(float(os.environ.get("SIGNOFF_RANGE", "0")))
    range_name = "slow" if range_pin else "fast"
    asked = os.environ.get("SIGNOFF_AMP")
    compare = asked is None and corner == "tt" and range_pin == 0
    (folder / ".spiceinit").write_text(decks.SPICEINIT)
    mismatch_header = folder / "header_mismatch.spice"
    mismatch_header.write_text(decks.mismatch_header(Path(header).read_text(), MISMATCH_SEED))
    progress(f"block simulations at {corner}, {range_name} range" + (", then the chain at 400 mV" if compare else ""))

    # Simulate the blocks, two decks at a time
    jobs = {
        "ramp": decks.ramp_deck(header, netlist, vdd, range_pin, 1, "ramp.dat"),
        "ramp_mismatch": decks.ramp_deck(str(mismatch_header), netlist, vdd, range_pin, MISMATCH_INSTANCES,
                                         "ramp_mismatch.dat"),
        "noise": decks.noise_deck(header, netlist, vdd, range_pin, "noise.dat"),
    }
    for amplitude in DETECTOR_AMPLITUDES:
        jobs[f"detector_{amplitude}"] = decks.detector_deck(header, netlist, vdd, range_pin, amplitude,
                                                            f"detector_{amplitude}.dat")
    if compare:
        jobs["chain"] = decks.chain_deck(header, netlist, vdd, range_pin, AGREEMENT_AMPLITUDE, "chain.dat")
    order = sorted(jobs, key=lambda name: name != "chain")
    with ThreadPoolExecutor(WORKERS) as pool:
        logs = dict(zip(order, pool.map(lambda name: run_deck(folder, name, jobs[name]), order)))
    cpu = sum(cpu_seconds(log) for log in logs.values())

    # Integrator and comparator: the nominal instance, then the spread of the mismatch instances
    s = decks.stretch(range_pin)
    gap_start = decks.RAMP_START * s
    waves = read_wrdata(folder / "ramp.dat", ["gap1", "vint1", "dec1", "strobe1", "i(vsupply1)", "xcmp1.vth"])
    nominal = integrator_figures(waves, 1, gap_start, vdd)
    columns = ["gap1"]
    for k in range(1, MISMATCH_INSTANCES + 1):
        columns += [f"vint{k}", f"dec{k}", f"strobe{k}", f"i(vsupply{k})", f"xcmp{k}.vth"]
    waves = read_wrdata(folder / "ramp_mismatch.dat", columns)
    spread = [integrator_figures(waves, k, gap_start, vdd) for k in range(1, MISMATCH_INSTANCES + 1)]
    slopes = np.array([item["slope_v_per_s"] for item in spread])
    trips = np.array([item["trip_v"] for item in spread])

    # Front end: noise at SIN, then the delays at each amplitude
    noise = read_wrdata(folder / "noise.dat", ["onoise_spectrum"])
    bottom = 1.0 / (decks.SYMBOL * s)
    band = noise["x"] >= bottom
    noise_rms = integrate_noise(noise["x"][band], noise["onoise_spectrum"][band])
    gaps = decks.chain_times(range_pin)
    detector = {}
    for amplitude in DETECTOR_AMPLITUDES:
        waves = read_wrdata(folder / f"detector_{amplitude}.dat", ["gap", "sin"])
        detector[amplitude] = detector_figures(waves, gaps, vdd, noise_rms, 50e-9 * s)

    params = {
        "integrator": {name: nominal[name] for name in ("iint_a", "cint_f", "slope_v_per_ns", "ramp_lag_ns",
                                                        "strobe_delay_ns", "ramp")},
        "comparator": {"trip_v": nominal["trip_v"], "vth_v": nominal["vth_v"]},
        "mismatch": {"slope_sigma_ratio": float(np.std(slopes, ddof=1) / np.mean(slopes)),
                     "trip_sigma_v": float(np.std(trips, ddof=1)), "instances": MISMATCH_INSTANCES,
                     "seed": MISMATCH_SEED},
        "noise": {"sin_rms_v": noise_rms, "from_hz": bottom, "to_hz": float(noise["x"][-1])},
        "detector": detector,
    }
    predictions = [demod_model.predict(params, amplitude, range_name) for amplitude in AMPLITUDES]
    at = {round(item["amplitude_v"], 3): item for item in predictions}

    # Report the parameters and the predictions
    print("model: the detector noise is an estimate from .noise at SIN, since ngspice has no periodic noise analysis",
          file=sys.stderr)
    print(f"iint_na = {1e9 * nominal['iint_a']:.4g}")
    print(f"cint_ff = {1e15 * nominal['cint_f']:.4g}")
    print(f"trip_mv = {1e3 * nominal['trip_v']:.4g}")
    print(f"vth_mv = {1e3 * nominal['vth_v']:.4g}")
    print(f"slope_sigma_pct = {100 * params['mismatch']['slope_sigma_ratio']:.4g}")
    print(f"trip_sigma_mv = {1e3 * params['mismatch']['trip_sigma_v']:.4g}")
    print(f"sin_noise_uv = {1e6 * noise_rms:.4g}")
    if detector[0.4] is not None:
        worst = max(max(gap["start_jitter_ns"], gap["end_jitter_ns"]) for gap in detector[0.4])
        print(f"jitter_ns = {worst:.4g}")
    for item in predictions:
        label = f"{1000 * item['amplitude_v']:.0f}mv"
        if item["detected"] and item["amplitude_v"] in (0.4, 0.5):
            print(f"margin0_{label} = {item['margin0_mv']:.4g}")
            print(f"margin1_{label} = {item['margin1_mv']:.4g}")
        if item["amplitude_v"] in (0.3, 0.4, 0.5):
            print(f"ber_{label} = {item['ber']:.4g}")
    if asked is not None:
        amplitude = float(asked)
        item = demod_model.predict(params, amplitude, range_name)
        print(f"model: {corner}, {range_name} range, {1000 * amplitude:.0f} mV: "
              + (f"data-0 margin {item['margin0_mv']:.1f} mV, data-1 margin {item['margin1_mv']:.1f} mV, "
                 if item["detected"] else "no gap marked by the front end, ")
              + f"bit error rate {item['ber']:.3g}", file=sys.stderr)
        print(f"ber_asked = {item['ber']:.4g}")

    result = {"corner": corner, "range": range_pin, "range_name": range_name, "noise_is_estimate": True, "params": params,
              "amplitudes_v": list(AMPLITUDES), "ber": [item["ber"] for item in predictions],
              "predictions": predictions, "cpu_s": cpu}
    if at[0.4]["detected"]:
        result["margin0_mv"], result["margin1_mv"] = at[0.4]["margin0_mv"], at[0.4]["margin1_mv"]

    # Compare with the chain's own peaks at 400 mV on the same trip
    if compare:
        if not at[AGREEMENT_AMPLITUDE]["detected"]:
            raise BenchError("the model marks no gap at 400 mV, so there is nothing to compare")
        waves = read_wrdata(folder / "chain.dat", ["strobe", "xdemod.vint"])
        peaks = chain_peaks(waves, gaps, vdd)
        error = margin_error(at[AGREEMENT_AMPLITUDE]["margins_mv"], peaks, nominal["trip_v"])
        result["chain_peaks_mv"] = [(bit, 1e3 * peak) for bit, peak in peaks]
        result["margin_error_mv"] = error
        print(f"margin_error_mv = {error:.4g}")

    (folder / "model.json").write_text(json.dumps(result, indent=1))
    progress(f"{cpu:.0f} s of CPU in all; wrote model.json")
    print(f"model_cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, demod_model.ModelError, KeyError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
