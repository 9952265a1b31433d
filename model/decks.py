"""SPICE decks of the model bench"""

import os
from pathlib import Path

KIT_CELLS = str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
TOP = str(Path(__file__).resolve().parent.parent / "spice" / "demod.spice")

# Fast-range timing in seconds; the slow range stretches every timing by four
SYMBOL = 2.5e-6
GAP_WIDTH = {0: 0.5e-6, 1: 1.0e-6}
CARRIER_HZ = 900e6

# Chain deck: pattern after one symbol of lead-in
CHAIN_PATTERN = "011001"

# Ramp deck: one long gap runs the ramp past the decision
# The chain starts from carrier off, and the reset of VINT from its ceiling leaves VBP about 1 mV low for tens of
# us, so the ramp deck starts the same way and places its gap where the chain's first data-1 gap starts.
RAMP_CARRIER_ON = 50e-9
RAMP_START = SYMBOL * (1 + CHAIN_PATTERN.index("1"))
RAMP_WIDTH = 1.5e-6
RAMP_STOP = RAMP_START + RAMP_WIDTH + 0.2e-6
RAMP_MAX_STEP = 5e-9

GAP_EDGE = 20e-9
GAP_SOURCE_OHM = "10k"

# Wiring between the drawn blocks in fF, as the top level carries it
TOP_WIRING = {"sin": 0.7, "gap": 0.6, "strobe": 10.1, "en": 3.0, "dis": 5.0, "vint": 0.9, "dec": 1.6,
              "vbp": 13.3, "vbn": 10.4, "vbl": 5.9, "vcas": 5.9}
RAMP_WIRED = ("strobe", "en", "dis", "vint", "dec", "vbp", "vbn")

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n"


def stretch(range_pin):
    return 4.0 if range_pin else 1.0


def mismatch_header(header_text, seed):
    """Copy of the corner header with the kit's mismatch switched on and a fixed seed."""
    lines, switched, seeded = [], False, False
    for line in header_text.splitlines():
        words = line.lower().replace(" ", "")
        if words.startswith(".parammc_mm_switch="):
            line, switched = ".param MC_MM_SWITCH=1", True
        elif words.startswith(".optionseed="):
            line, seeded = f".option seed={seed}", True
        lines.append(line)
    if not switched:
        raise ValueError("the header sets no MC_MM_SWITCH to switch on")
    if not seeded:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def wire_loads(nets, suffix=""):
    """Capacitor lines for the top level's wiring on each net, with an instance suffix on the names."""
    return [f"Cw_{net}{suffix} {net}{suffix} 0 {TOP_WIRING[net]:.1f}f" for net in nets]


def ramp_deck(header, netlist, vdd, range_pin, instances, data_file):
    """Mirror bank, integrator and comparator instances from one real-edged GAP."""
    s = stretch(range_pin)
    on, t0, width, stop, edge = RAMP_CARRIER_ON * s, RAMP_START * s, RAMP_WIDTH * s, RAMP_STOP * s, GAP_EDGE * s
    pwl = (f"0 {vdd} {on:.6g} {vdd} {on + edge:.6g} 0 {t0:.6g} 0 {t0 + edge:.6g} {vdd} {t0 + width:.6g} {vdd} "
           f"{t0 + width + edge:.6g} 0")
    lines = [
        "* Integrator and comparator instances for the model",
        f".include {header}",
        f".include {netlist}",
        f".include {KIT_CELLS}",
        "",
        "* supply, range pin and GAP, high from carrier off until the carrier comes",
        f"Vdd vdd 0 {vdd}",
        f"Vrange range 0 {range_pin * vdd}",
        f"Vgap gap_src 0 PWL({pwl})",
    ]
    for k in range(1, instances + 1):
        lines += [
            "",
            f"* instance {k}",
            f"Iref{k} iref{k} 0 5n",
            f"Rgap{k} gap_src gap{k} {GAP_SOURCE_OHM}",
            f"Vsupply{k} vdd vdd_int{k} 0",
            f"Xstrobe{k} gap{k} 0 0 vdd vdd strobe{k} sky130_fd_sc_hd__inv_1",
            f"Xenable{k} strobe{k} 0 0 vdd vdd en{k} sky130_fd_sc_hd__inv_1",
            f"Xreset{k} en{k} 0 0 vdd vdd dis{k} sky130_fd_sc_hd__inv_1",
            f"Xflop{k} strobe{k} dec{k} 0 0 vdd vdd bit{k} sky130_fd_sc_hd__dfxtp_1",
            f"Xbias{k} iref{k} range vbp{k} vbn{k} vbl{k} vcas{k} vdd 0 mirror_bank",
            f"Xint{k} dis{k} vbp{k} vint{k} vdd_int{k} 0 integrator",
            f"Xcmp{k} vint{k} en{k} vbn{k} dec{k} vdd 0 comparator",
            f"Cvbl{k} vbl{k} 0 20f",
            f"Cvcas{k} vcas{k} 0 20f",
            *wire_loads(RAMP_WIRED, k),
        ]
    k_range = range(1, instances + 1)
    vectors = "v(gap1) " + " ".join(f"v(strobe{k}) v(vint{k}) v(dec{k}) v(xcmp{k}.vth) i(vsupply{k})"
                                    for k in k_range)
    analysis = [f"tran {1e-9 * s:.4g} {stop:.6g} 0 {RAMP_MAX_STEP * s:.4g}", "rusage time"]
    lines += [
        "",
        f".save {vectors}",
        "",
        ".control",
        *analysis,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def front_end(vdd, range_pin):
    """Bias, detector, Schmitt trigger and the loads that the chain hangs on them, as the detector and noise decks
    share them."""
    return f"""* supplies, reference and range pin
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}
Iref iref 0 5n
Vrange range 0 {range_pin * vdd}
Xbias iref range vbp vbn vbl vcas vdd 0 mirror_bank

* front end
Xdetector rf sin strobe vbl vcas vdd 0 envelope_detector
Xtrigger sin gap vbp vbn vdd 0 schmitt

* strobe and its loads in the chain
Xstrobe gap 0 0 vlogic vlogic strobe sky130_fd_sc_hd__inv_1
Xenable strobe 0 0 vlogic vlogic en sky130_fd_sc_hd__inv_1
Xreset en 0 0 vlogic vlogic dis sky130_fd_sc_hd__inv_1
Xflop strobe dec 0 0 vlogic vlogic bit sky130_fd_sc_hd__dfxtp_1
Xdelay strobe 0 0 vlogic vlogic dclk1 sky130_fd_sc_hd__dlygate4sd3_1

* integrator and comparator on VBP and VBN
* The comparator's tail kicks VBN as EN switches, which moves the Schmitt trigger's VM through the first gaps
* after the carrier starts, so the gap delays need them.
Xint dis vbp vint vdd 0 integrator
Xcmp vint en vbn dec vdd 0 comparator

* wiring between the drawn blocks, as in the top level
{chr(10).join(wire_loads(TOP_WIRING))}
"""


def detector_deck(header, netlist, vdd, range_pin, amp, data_file):
    """Mirror bank, envelope detector, Schmitt trigger and the strobe chain's loads, on the chain's pattern."""
    s = stretch(range_pin)
    tedge = 50e-9 * s
    half = tedge / 2
    points = [f"0 0 {tedge:.6g} 1"]
    for start, end, _ in chain_times(range_pin):
        points.append(f"{start - half:.6g} 1 {start + half:.6g} 0.1 {end - half:.6g} 0.1 {end + half:.6g} 1")
    stop = SYMBOL * s * (1 + len(CHAIN_PATTERN))
    return f"""* Front end gap timing for the model, {amp} V carrier
.include {header}
.include {netlist}
.include {KIT_CELLS}

* carrier at 90 % depth through 50 ohm, pattern {CHAIN_PATTERN} after one symbol of carrier
Venvelope envelope 0 pwl({' '.join(points)})
Bcarrier source 0 v={{{amp}*v(envelope)*sin(2*pi*{CARRIER_HZ:.6g}*time)}}
Rsource source rf 50

{front_end(vdd, range_pin)}
.save v(gap) v(sin)
.tran 1n {stop:.6g} 0 111p

.control
run
rusage time
linearize v(gap) v(sin)
set wr_singlescale
set wr_vecnames
wrdata {data_file} v(gap) v(sin)
quit
.endc
.end
"""


def noise_deck(header, netlist, vdd, range_pin, data_file):
    """Front end at its carrier-off operating point, GAP low, noise at SIN."""
    return f"""* Front end noise at SIN for the model
.include {header}
.include {netlist}
.include {KIT_CELLS}

* carrier source, off, through 50 ohm
Vrf source 0 dc 0 ac 1
Rsource source rf 50

{front_end(vdd, range_pin)}
* Start the Schmitt trigger on its carrier side, as it stands when a gap starts
.nodeset v(gap)=0

.control
op
print v(sin) v(gap) v(strobe)
noise v(sin) vrf dec 20 1k 10g
rusage time
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata {data_file} onoise_spectrum
quit
.endc
.end
"""


def chain_deck(header, netlist, vdd, range_pin, amp, data_file):
    """Whole demodulator, pattern 011001, saving what the peaks and their captures need."""
    s = stretch(range_pin)
    tsym, tedge = SYMBOL * s, 50e-9 * s
    half = tedge / 2
    starts = [tsym * (1 + index) for index in range(len(CHAIN_PATTERN))]
    ends = [start + GAP_WIDTH[int(bit)] * s for start, bit in zip(starts, CHAIN_PATTERN)]
    points = [f"0 0 {tedge:.6g} 1"]
    for start, end in zip(starts, ends):
        points.append(f"{start - half:.6g} 1 {start + half:.6g} 0.1 {end - half:.6g} 0.1 {end + half:.6g} 1")
    stop = tsym * (1 + len(CHAIN_PATTERN))
    vectors = "v(envelope) v(strobe) v(bit) v(xdemod.gap) v(xdemod.dec) v(xdemod.vint)"
    return f"""* Demodulator chain for the model, {amp} V carrier
.include {header}
.include {netlist}
.include {KIT_CELLS}
.include {TOP}

* carrier envelope at 90 % depth, on from carrier off, pattern {CHAIN_PATTERN}
Venvelope envelope 0 pwl({' '.join(points)})
Bcarrier carrier 0 V={{{amp}*v(envelope)*sin(2*pi*{CARRIER_HZ:.6g}*time)}}
Rsource carrier rf 50

* supplies, reference and range pin
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Iref iref 0 5n
Vrange range 0 {range_pin * vdd}
xdemod rf iref range bit strobe dclk vdd 0 demod

* next stage: a decoder flop on BIT, clocked by DCLK
xnext dclk bit 0 0 vload vload next sky130_fd_sc_hd__dfxtp_1

.save {vectors}
.tran 1n {stop:.6g} 0 111p

.control
run
rusage time
linearize {vectors}
set wr_singlescale
set wr_vecnames
wrdata {data_file} {vectors}
quit
.endc
.end
"""


def chain_times(range_pin):
    s = stretch(range_pin)
    starts = [SYMBOL * s * (1 + index) for index in range(len(CHAIN_PATTERN))]
    return [(start, start + GAP_WIDTH[int(bit)] * s, int(bit)) for start, bit in zip(starts, CHAIN_PATTERN)]


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path
