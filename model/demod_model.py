#!/usr/bin/env python3
"""Behavioural model of the demodulator"""

import numpy as np

# symbol timing of the fast range, in ns; the slow range stretches every timing by four
SYMBOL_NS = 2500.0
GAP_NS = {0: 500.0, 1: 1000.0}
STRETCH = {"fast": 1.0, "slow": 4.0}

# Nominal chain timing at tt, 400 mV, fast range (chain bench); replaced by the block simulations' figures
NOMINAL = {
    "gap_end_delay_ns": 96.0,
    "strobe_to_dclk_ns": 8.0,
    "dclk_lead_ns": 6.0,
    "bit_error_probability": 0.0,
}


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
