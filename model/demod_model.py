#!/usr/bin/env python3
"""Behavioural model of the demodulator"""

import math

import numpy as np
from scipy.stats import norm

# symbol timing of the fast range, in ns; the slow range stretches every timing by four
SYMBOL_NS = 2500.0
GAP_NS = {0: 500.0, 1: 1000.0}
STRETCH = {"fast": 1.0, "slow": 4.0}

# A symbol whose gap the front end never marks is read at random
LOST_SYMBOL_ERROR = 0.5

# The margin rows judge the mean less 3 sigma of mismatch, and so does the error rate
MISMATCH_SIGMAS = 3.0

# Nominal chain timing at tt, 400 mV, fast range (chain bench); the decoder bench reads its symbols with these
NOMINAL = {
    "gap_end_delay_ns": 143.0,
    "strobe_to_dclk_ns": 8.0,
    "dclk_lead_ns": 7.0,
    "bit_error_probability": 0.0,
}


class ModelError(Exception):
    pass


def gap_high_ns(gap_ns, start_delay_ns, end_delay_ns):
    """GAP's width: the carrier gap less the detector's start delay plus its end delay."""
    return gap_ns - start_delay_ns + end_delay_ns


def peak_v(ramp, gap_high, strobe_delay_ns):
    """Integrator peak: VINT's own step response, read one inverter after GAP falls.

    The ramp's capacitance grows as the comparator pair takes its tail current above VTH, so the step response
    from the integrator's block simulation, t(V) = integral of Cint(v) / Iint dv, stands in for Iint t / Cint.
    """
    time = gap_high + strobe_delay_ns
    if not ramp["t_ns"][0] <= time <= ramp["t_ns"][-1]:
        raise ModelError(f"a ramp of {time:.0f} ns lies outside the simulated {ramp['t_ns'][-1]:.0f} ns")
    return float(np.interp(time, ramp["t_ns"], ramp["vint_v"]))


def margins_mv(trip_v, peak0_v, peak1_v):
    """Decision margins: the trip less the data-0 peak, the data-1 peak less the trip."""
    return 1e3 * (trip_v - peak0_v), 1e3 * (peak1_v - trip_v)


def jitter_ns(noise_rms_v, slope_v_per_ns):
    """Timing jitter of a GAP edge: SIN's rms noise over its slope where the Schmitt trigger decides."""
    if slope_v_per_ns == 0:
        raise ModelError("SIN has no slope at the threshold")
    return noise_rms_v / abs(slope_v_per_ns)


def symbol_error(margin_mv, mismatch_sigma_mv, noise_sigma_mv):
    """Chance that noise carries the peak across the trip, on a chip at the mean less 3 sigma of mismatch."""
    if noise_sigma_mv <= 0:
        raise ModelError("the noise sigma must be positive")
    worst_chip = margin_mv - MISMATCH_SIGMAS * mismatch_sigma_mv
    return float(norm.sf(worst_chip / noise_sigma_mv))


def interpolate_delays(amplitude_v, table):
    """The detector's gaps at an amplitude, each gap's delays linear between the simulated amplitudes.

    table maps each simulated amplitude to a list of gaps (bit, delays and jitters in ns), or to None where a gap
    went unmarked. Between a missed amplitude and a marked one the gaps count as missed, since nothing says where
    detection starts.
    """
    amplitudes = sorted(table)
    if not amplitudes[0] - 1e-9 <= amplitude_v <= amplitudes[-1] + 1e-9:
        raise ModelError(f"{amplitude_v} V lies outside the simulated {amplitudes[0]} to {amplitudes[-1]} V")
    for amplitude in amplitudes:
        if math.isclose(amplitude_v, amplitude):
            return table[amplitude]
    low = max(a for a in amplitudes if a < amplitude_v)
    high = min(a for a in amplitudes if a > amplitude_v)
    if table[low] is None or table[high] is None:
        return None
    share = (amplitude_v - low) / (high - low)
    return [{name: value if name == "bit" else (1 - share) * value + share * gaps_high[name]
             for name, value in gaps_low.items()} for gaps_low, gaps_high in zip(table[low], table[high])]


def predict(params, amplitude_v, range_name="fast"):
    """Each gap's peak and margin, the worst margins and the bit error rate at one amplitude, at one corner."""
    stretch = STRETCH[range_name]
    gaps = interpolate_delays(amplitude_v, params["detector"])
    if gaps is None:
        return {"amplitude_v": amplitude_v, "detected": False, "margin0_mv": None, "margin1_mv": None,
                "ber": LOST_SYMBOL_ERROR}

    integrator, mismatch = params["integrator"], params["mismatch"]
    trip = params["comparator"]["trip_v"]
    peaks, margins, errors = [], [], []
    for gap in gaps:
        bit = gap["bit"]
        high = gap_high_ns(GAP_NS[bit] * stretch, gap["start_ns"], gap["end_ns"])
        peak = peak_v(integrator["ramp"], high, integrator["strobe_delay_ns"])
        margin = margins_mv(trip, peak, peak)[bit]

        # Noise moves each GAP edge on its own; mismatch moves the slope and the trip of the chip
        width_jitter = math.hypot(gap["start_jitter_ns"], gap["end_jitter_ns"])
        noise_mv = 1e3 * integrator["slope_v_per_ns"] * width_jitter
        spread_mv = math.hypot(1e3 * peak * mismatch["slope_sigma_ratio"], 1e3 * mismatch["trip_sigma_v"])
        peaks.append(peak)
        margins.append(margin)
        errors.append(symbol_error(margin, spread_mv, noise_mv))
    bits = [gap["bit"] for gap in gaps]
    return {"amplitude_v": amplitude_v, "detected": True, "bits": bits,
            "peaks_mv": [1e3 * peak for peak in peaks], "margins_mv": margins,
            "margin0_mv": min(m for m, bit in zip(margins, bits) if bit == 0),
            "margin1_mv": min(m for m, bit in zip(margins, bits) if bit == 1),
            "errors": errors, "ber": float(np.mean(errors))}


def symbol_stream(bits, range_name="fast", params=None, seed=1, start_ns=0.0):
    """Return (bit_ns, dclk_ns, bit) for each symbol: when BIT settles, when DCLK rises, and the bit held."""
    if range_name not in STRETCH:
        raise ValueError(f"range must be fast or slow, not {range_name!r}")
    p = dict(NOMINAL, **(params or {}))
    stretch = STRETCH[range_name]
    rng = np.random.default_rng(seed)
    stream = []
    for index, bit in enumerate(bits):
        if bit not in (0, 1):
            raise ValueError(f"symbol {index}: bit must be 0 or 1, not {bit!r}")

        # every symbol opens with its gap, and STROBE rises after the gap's end
        gap_end = start_ns + index * SYMBOL_NS * stretch + GAP_NS[bit] * stretch
        dclk = gap_end + p["gap_end_delay_ns"] + p["strobe_to_dclk_ns"]
        held = bit ^ int(rng.random() < p["bit_error_probability"])
        stream.append((dclk - p["dclk_lead_ns"], dclk, held))
    return stream
