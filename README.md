# lobias-demod

lobias-demod is the forward-link demodulator of a passive UHF RFID tag on SKY130. It takes the 900 MHz carrier
from the antenna, ASK-keyed at 90 % depth by gaps of two widths, and holds the data bit that each gap carries.
Every analog block runs in sub-threshold from a 5 nA reference, and the supply power stays under 250 nW. The
static pin RANGE selects the fast range (data-0 gap 0.5 us, data-1 gap 1.0 us, symbol 2.5 us) or the slow range,
in which every timing is four times longer.

The chain is on transistors with a second front end that detects each gap from the envelope's own edges. Every
block and the core's top cell are drawn, every block is simulated from its extraction, and the wiring between
blocks is taken from the drawn core. It decodes every bit at 400 mV at typical (on the extracted core too) and
at 500 mV in both ranges at the three locked corners (tt, ss_cold and ff_hot), and it meets power, both margins,
hysteresis and the bit-valid time. It also decodes the slow range at 500 mV at the crossing of fast process and
70 C with the 1.15 V supply (make crossings).
The front end still misses its own timing and current rows (see Results and signoff/pending). A behavioural
model built from block simulations predicts the decision margins and the bit error rate against amplitude, and a
PWM symbol decoder in SystemVerilog turns BIT and DCLK into bytes. The datasheet is doc/datasheet.md.

## How it works

```
 RF --[envelope_detector]-- SIN --[schmitt]-- GAP --[inv]-- STROBE --+--> flop CLK --[4 x dly]--> DCLK
        ^ VBL, STROBE              ^ VBP, VBN                        +--[inv]-- EN --+--> comparator EN
 IREF --[mirror_bank]-- VBP VBN VBL VCAS                                             +--[inv]-- DIS --> integrator
          ^ RANGE        integrator -- VINT --[comparator]-- DEC --> flop D --> BIT
```

While the carrier is on, the Dickson ladder holds ENV at its high level against an 8 Iu bleed, and SIN, which
ENV drives through a 20 fF MIM capacitor, rests at VM, the centre of the Schmitt trigger's band. GAP is low,
STROBE high and DIS holds the integrator capacitor at 0 V. When a gap starts, the bleed pulls ENV down and SIN
follows it. Once SIN has fallen past the carrier-side threshold (33 mV under VM at tt, static, Schmitt bench) and
the inner node FC has slewed up to the skewed inverter's trip, GAP rises and STROBE opens the bleed's switch, so
ENV stops near that point (a trickle stays on). The comparator tail switches on and the always-on PMOS
source ramps VINT, and a data-1 gap ramps VINT past the comparator's trip, so DEC rises. Inside the gap the
Schmitt trigger returns SIN toward VM, and its hysteresis holds GAP, because the gap-side threshold sits over
VM (by 6.5 mV at least at the locked corners and the crossings of supply and temperature, doc/crossings.rst). When the carrier returns, ENV climbs back by about the step it
fell and SIN rises past the upper threshold. The Schmitt trigger's inner node then falls on its load, which a
second load joins while GAP is high so that the fall stays quick at slow corners, GAP falls and STROBE rises,
and the flop captures DEC as BIT. One inverter later the comparator is parked, and two later VINT is reset, so
the capture always wins. DCLK is STROBE delayed by four kit delay cells, so a decoder clocked by it sees every
bit after it has settled.

Because only ENV's edges reach SIN, the front end works whatever ENV's level, which moves from 0.4 V (ss_cold,
500 mV) to 1.2 V (ff_hot, 500 mV). The Schmitt trigger is current fed from the mirror bank, so it draws a few Iu
with SIN parked inside its band.

Every current is a multiple of the unit current Iu that the mirror bank derives from IREF: 5 nA in the fast range
and 1.25 nA in the slow range, where the master has four units. The integrator takes 7 Iu, the comparator
tail 12 Iu while EN is high, the bleed 8 Iu while the carrier is on, and the Schmitt trigger about 5 Iu.

| block | file | what it contains |
|---|---|---|
| mirror_bank | spice/mirror_bank.spice | PMOS master of 60 um2 units fed by IREF, range switches, VBN, VBL and VCAS branches |
| envelope_detector | spice/envelope_detector.spice | two-stage Dickson ladder of pfet_01v8_lvt diodes with 200 fF pumps, a narrow last diode, the STROBE-switched bleed with a trickle, the 20 fF coupling MIM to SIN, the ps2dn diode standing in for XD1's n-well junction |
| schmitt | spice/schmitt.spice | current-fed Schmitt trigger around a VM replica: restore of SIN to VM, four input fingers, a load on its own line with a gap-state load that joins while GAP is high, a clamp, a skewed inverter and an output inverter |
| integrator | spice/integrator.spice | seven PMOS source units, 12 fF MIM, reset switch, VINT ceiling |
| comparator | spice/comparator.spice | lvt pair OTA with a switched tail, pfet_01v8_lvt VTH divider, three output inverters |
| demod | spice/demod.spice | the top: the five blocks, kit inverters, flop and four delay cells, the wiring between blocks from the drawn core |

## Pins

| pin | direction | function |
|---|---|---|
| RF | in | carrier from the antenna, 300 to 500 mV peak through 50 ohm |
| IREF | in | 5 nA reference current sunk by the tag's reference, which must keep sinking it with the pin at 0.14 V (ss_cold, 1.15 V, 0 C; 0.25 V at tt; chain bench, iref_mv) |
| RANGE | in | static range select, 0 fast, VDD slow; after a change VBP needs about 100 us at tt, and the other bias lines, and other corners, take longer; a slow data-0 read 10.5 us after the change came out as 1 (range_change case, make crossings) |
| BIT | out | held data bit, valid after each gap |
| STROBE | out | rises at each gap end, clocks the capture flop |
| DCLK | out | STROBE delayed past the flop's clock-to-Q, for the decoder |
| VDD, VSS | supply | 1.15 to 1.25 V, 0 to 70 C |

## PWM decoder

rtl/pwm_decoder.sv decodes the bit stream on DCLK into bytes. Its first flop takes BIT with nothing in front of
its D pin, so the DCLK delay only has to cover that flop's setup. The rest of the decoder works one edge behind,
on that flop's output.

| port | direction | width | description |
|---|---|---|---|
| BIT | input | 1 | data bit held after each gap, registered on DCLK's rising edge by exactly one flop |
| DCLK | input | 1 | decoder clock, one rise a symbol, at most 400 kHz |
| RST_N | input | 1 | asynchronous reset, active low; release it between DCLK edges |
| DATA | output | 8 | last byte received with good parity, 0 after reset |
| VALID | output | 1 | high for one DCLK period when a frame ends with good parity |
| ERR | output | 1 | high for one DCLK period when a frame ends with bad parity |

| bits | content | decoder action |
|---|---|---|
| 1 to 4 | start pattern 1011 | searched for on every DCLK edge; all four bits must come after the previous frame's parity bit |
| 5 to 12 | data, MSB first | taken one bit per DCLK edge |
| 13 | even parity bit (data and parity hold an even number of ones) | on the edge that registers it, VALID rises and DATA takes the new byte, or ERR rises and DATA keeps its value |
| next | | VALID or ERR falls on the next DCLK edge, the parity bit is dropped, and the search starts again |

A frame ends on the DCLK edge that registers its parity bit, because DCLK only ticks on a gap and no later edge
is guaranteed. The outputs are decoded from registers, settle within 100 ns of DCLK rising and can glitch before
that, so you should sample them on DCLK. Asserting RST_N clears DATA, VALID and ERR and abandons any partial
frame. After power-up, hold RST_N until the comparator's threshold VTH has settled, which takes 1.5 ms at 0 C
(see Using it).

The testbench (tb/) drives the RTL and a reference model written apart from it in Python (tb/decoder_stimulus.py)
with the same frames, taken through the behavioural model's symbol stream so that BIT and DCLK have the chain's
timing. Its cases are good frames, a parity error, a broken start pattern, a frame whose last data bit differs
from its parity bit, back-to-back frames and a reset in the middle of a frame. It compares DATA, VALID and ERR
after every DCLK edge and again just before the next one, and counts every output bit that is X or Z after reset.

flow/run.sh takes the decoder through the stock OpenROAD flow on sky130hd with the slow Liberty
ss_n40C_1v28 (the lowest supply the PDK characterises, still above this design's 1.15 V) and the fast Liberty
ff_n40C_1v95, a 5 % derate and 0.1 ns of hold margin. The SDC clocks DCLK at 400 kHz. BIT's input delay is
referenced to the DCLK edge before it: BIT settles at least 2.00 ns ahead of the next edge in the chain runs at the locked corners
(dclk_lead_ns, ss_cold, 500 mV, fast range), and the SDC takes the period less 1.99 ns as its maximum input delay. The
decoder's first flop (sky130_fd_sc_hd__dfrtp_1) needs 1.45 ns of setup in the slow Liberty, which leaves 0.54 ns
of the 1.99 ns. On transistors at 1.15 V and 0 C the same flop, fed by the chain's flop and clocked through the
chain's last delay cell, needs 0.72 ns (flop_setup bench, row decoder_first_flop_setup).

## Behavioural model

model/demod_model.py predicts each gap's integrator peak from three block simulations made at the same corner by
the model bench (model/bench.py):

| block simulation | what the model takes from it |
|---|---|
| front end (mirror bank, detector, Schmitt trigger, strobe loads, and the integrator and comparator on the bias lines) on the chain's pattern 011001 at 300, 400 and 500 mV | each gap's start delay and end delay, and SIN's slope where GAP switches |
| .noise at SIN with the carrier off | SIN's rms noise from one symbol's frequency up, referred through SIN's slope to a jitter on each GAP edge |
| mirror bank, integrator and comparator from one real-edged gap placed as the chain's first data-1 gap after carrier off, once nominal and as 20 mismatch instances (seed 1) | VINT's step response, the strobe delay, the dynamic trip, and the spread of the ramp's slope and of the trip |

Both decks start from carrier off, as the chain does. At carrier start the comparator tail's switching kicks VBN
and the reset of VINT from its ceiling leaves VBP about 1 mV low for tens of us, and both move the first gaps.

GAP is high for the gap width less the start delay plus the end delay, and the peak is VINT's step response at
that time plus the strobe delay. The step response stands in for Iint t / Cint, because the ramp's capacitance
grows once the comparator pair takes its tail current above VTH (0.73 V/us below 0.3 V, 0.65 V/us above, chain at
tt). The data-0 margin is the trip less a data-0 peak, the data-1 margin a data-1 peak less the trip. A symbol is
read wrong when the width jitter carries its peak across the trip, on a chip at the mean less 3 sigma of the
mismatch spread, and a gap that the front end never marks is read at random (0.5). The noise is an estimate,
because ngspice has no periodic noise analysis. Between simulated amplitudes the delays are interpolated, and an
amplitude next to one with no gap counts as missed.

The main figure is the decision margin of each gap of the chain's pattern at tt, 400 mV, fast range: at tt the
model bench also runs the whole chain and compares its six VINT peaks, on the same trip, with the model's
(margin_error_mv, row model_agreement). `make model RANGE=slow AMP=0.3` runs the same bench at the three corners
and prints the margins and bit error rate at that amplitude.

## Results

Every figure below comes from the clean-clone CI run of `make test` on commit ffdb4ab: `signoff run
signoff/demod.toml` (SIGNOFF OPEN, only the front end's own rows failed, all on signoff/pending) and `signoff run
signoff/core.toml` (SIGNOFF PASS). In demod.toml every block is simulated from its extraction (capacitance only),
the envelope detector's with XD1's well junction added (see Layout), the wiring between blocks comes from the drawn
core, and the kit cells are the kit's netlists. core.toml simulates the whole core from its flat extraction.
Margins are the mean less 3 sigma of 30 mismatch samples. signoff/pending lists every row not met.

| row | limit | worst figure | where |
|---|---|---|---|
| decode at 400 mV, typical, fast range | 0 bit errors | 0 | chain, tt, in demod.toml and on the extracted flat core (core.toml) |
| decode at 500 mV, every corner, both ranges | 0 bit errors | 0 | chain, six runs at the three locked corners; the slow range at ff, 1.15 V, 70 C also decodes (make crossings) |
| power at 1.2 V, 27 C, fast range | at most 250 nW | 230.9 nW | chain, tt, 400 mV, on the extracted flat core (core.toml, row power_core); the per-block runs of demod.toml read lower, 209.0 nW at 500 mV and 205.5 nW at 400 mV |
| bit valid after a fast-range gap | at most 500 ns | 285.5 ns | chain, ss_cold, 500 mV (133.5 ns at tt, 64.5 ns at ff_hot) |
| margin, data-0 | at least 30 mV | 115.2 mV | margin, ss_cold, slow range |
| margin, data-1 | at least 30 mV | 70.7 mV | margin, ss_cold, fast range |
| Schmitt hysteresis | at least 30 mV | 40.6 mV | schmitt, static 8 ms ramp, ss_cold (57.6 mV at tt, 54.4 mV at ff_hot) |
| decode at 300 mV (stretch) | 0 bit errors | 7 (unmet) | chain, ss_cold, slow range; 6 at every corner in the fast range, 2 at ff_hot slow, 0 at tt slow |
| model against transistors, decision margin, tt, 400 mV, fast range | at most 15 mV | 14.27 mV | model bench, the worst of the chain's six gaps (a data-1 gap, model 14.2 mV over the chain) |
| model bit error rate at 300 mV (stretch) | below 1e-6 | 0.5 (unmet) | model bench, every corner, fast range: the front end marks no gap at 300 mV |
| decoder bench failures | 0 | 0 | decoder_tb, Icarus |
| decoder outputs unknown after reset | 0 | 0 | decoder_tb, Icarus |
| decoder routing violations | 0 | 0 | decoder_flow, OpenROAD flow |
| decoder setup slack, slow and fast, 5 % derate | at least 0 ns | 0.27 ns | decoder_flow, slow Liberty, on BIT's path |
| decoder hold slack, slow and fast, 5 % derate | at least 0 ns | 0.30 ns | decoder_flow, fast Liberty |

The project's own rows:

| row | limit | worst figure | where |
|---|---|---|---|
| Schmitt hysteresis on slow-range bias | at least 30 mV | 37.6 mV | schmitt, static 8 ms ramp, ss_cold (51.3 mV at tt, 44.3 mV at ff_hot) |
| data-0 margin, ff, low MIM, 1.15 V | at least 30 mV | 95.3 mV | margin, ff_hot at 1.15 V, slow range |
| data-1 margin, ff, low MIM, 1.15 V | at least 30 mV | 111.1 mV | margin, ff_hot at 1.15 V, fast range |
| decision settled before the capture, fast | at least 100 ns | 143.6 ns | chain, ff_hot, 500 mV |
| decision settled before the capture, slow | at least 400 ns | 934.5 ns | chain, tt, 500 mV |
| VBP's move on a gap or EN edge | at most 3 mV | 0.76 mV | chain, ff_hot, 500 mV, slow range |
| decoder's first flop setup on transistors | at most 1 ns | 0.72 ns | flop_setup, ss_cold (0.19 ns at tt, 0.09 ns at ff_hot) |
| GAP rise after a gap starts | at most 100 ns | 370 ns (unmet) | detector, tt, 400 mV, data-0 gap (307 ns at ff_hot, 400 mV); no gap at ss_cold and 400 mV (ENV 53 mV) |
| GAP fall after a gap ends | at most 80 ns | 270 ns (unmet) | detector, ss_cold, 500 mV (125 ns at tt, 400 mV; 68 ns at ff_hot) |
| GAP width error | within 30 ns of zero | -247 to +102 ns (unmet) | detector, tt at 400 mV and ss_cold at 500 mV |
| front end current | at most 50 nA | 98.0 nA (unmet) | detector, ff_hot, 400 mV (39.8 nA at tt, 37.7 nA at ss_cold) |

The drawn core passes DRC in Magic and KLayout and matches in LVS for every cell and for the top (signoff/core.toml).
The core measures 59.05 x 59.99 um, within its goal of 60 x 60 um (signoff/core.toml, goals).

The chain bench also prints record figures. At tt, 400 mV, fast range, GAP rises 361 ns after the gap start and
falls 140 ns after its end, DEC settles 175 ns before the capture, ENV sits at 512 mV, and VBN moves 13.8 mV when
the comparator tail switches on. The IREF pin sits at 139 mV at ss_cold and 252 mV at tt (iref_mv). A fast-range
chain run takes 201 to 217 s of CPU on one thread and a slow-range run 832 to 942 s (sim_cpu_s). `make test`
took 2586 s on 8 cores in the clean-clone run of .ci/run on ffdb4ab, and the whole run 43 min 10 s, over the
30 minutes that CI aims at. Of that, the planted faults took 871 s, nearly all of it the hysteresis switch's fault at
ss_cold: its crossed thresholds make the trigger oscillate along the Schmitt bench's slow ramp. Every planted fault
was caught (schmitt_switch_polarity by hysteresis, range_switch_gate by margin_data1_ff_low_supply,
decoder_odd_parity by decoder_bench, and missing_via by the top's LVS in core.toml). The model bench took 871 s of
CPU at tt, with its chain run. The crossings and the chain's limit cases are in
doc/crossings.rst.

## Departures from the specification

Each departure has its measured reason in doc/design_notes.rst and its review finding in doc/design_review.rst.

| specification | this design | figure behind it |
|---|---|---|
| Dickson diodes of nfet_01v8_lvt, bodies on their sources in deep n-well | pfet_01v8_lvt diodes, each n-well on its cathode | ENV never above 0.19 V at 300 to 500 mV with the nfet diodes (hand-run detector bench, tt and both extremes, first cut) |
| ENV into an inverting six-transistor Schmitt trigger with thresholds inside the envelope swing | ENV's edges coupled through a 20 fF MIM to SIN, into a current-fed Schmitt trigger around VM, whose load grows while GAP is high | the first cut lost 3 bits at tt and 5 at ss_cold at 500 mV, fast range (CI run of the first cut); its GAP rose 342 ns after the gap start at tt, 500 mV, and never at ss_cold, 400 mV (detector bench); without the gap-state load the extracted Schmitt trigger lost 4 bits at ss_cold, 500 mV, fast range (chain, doc/attempts/schmitt_drawn.rst) |
| comparator VTH from long-channel pfets | pfet_01v8_lvt diodes | pfet_01v8 diodes pass 0.4 pA at tt, so VTH would settle in seconds |
| OTA with one output inverter | VTH on the mirror-diode side and three output inverters | with VINT on the diode side the trip landed 130 mV above VTH (margin bench, tt, fast range) |
| integrator of a PMOS source, a MIM and a discharge switch | the same with a pfet diode ceiling on VINT | without it a carrier-off spell left VINT at VDD, kicked VBP by 20 mV, and the first data-0 read as 1 (chain, tt, 400 mV) |

## Using it

You need ngspice, Magic, netgen and KLayout, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts
under FLOW_HOME, the SKY130 PDK under PDK_ROOT, Python 3 with numpy, scipy, matplotlib, pytest and gdstk, and the
sign-off command `signoff`, which judges every row of the specification. `.ci/run` installs the Python packages
and checks that the tools are on PATH.

```
make sim-typ RANGE=fast          # the whole chain on transistors at typical, 400 mV; prints the bits read
make sim-typ RANGE=slow AMP=0.5  # the slow range at 500 mV, about four times longer
make layout                      # GDS of the drawn cells, then their DRC, LVS, extraction and rows
make test                        # unit tests, the GDS, then signoff run on every configuration in signoff/
make crossings                   # block benches at the crossings and the chain's limit cases, outside CI
make model RANGE=slow AMP=0.3    # the model's margins and bit error rate at each corner, from fresh block runs
make datasheet                   # doc/datasheet.md from the last signoff run (runs the sign-off first if none)
make plots                       # the datasheet's plots in doc/, from fresh chain, detector and margin runs
```

`make test` is the project's test command and the one CI runs. The last line of `signoff run` is its verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
signoff/demod.toml holds the specification's rows (through the locked limits) and the project's own rows on the
chain, the margin bench and the detector bench; signoff/core.toml holds the drawn cells' DRC, LVS and extraction.

`make corners` runs the specification rows alone. `make tables` regenerates the gm/ID and cell delay tables in
sizing/tables, and `python3 sizing/size.py` prints the sizing chain that they feed.

After power-up VBP and VBN need about 0.5 ms to settle within 1 mV (493 us at tt, 515 us at ss_cold), because
5 nA must charge the several pF of gate on VBP. The comparator's threshold VTH, on its pfet_01v8_lvt divider,
settles later when cold: 1.5 ms at ss_cold, where it is still 44.6 mV low at 500 us, and 726 us at ss_cold_hv,
against 50 us at tt. A VTH that low takes most of the data-0 margin, so you must hold RST_N until VTH has settled
(1.5 ms at 0 C) and ignore the captures before that time. These figures come from the bias_startup bench
(`signoff sim crossings/crossings.toml bias_startup`). In the power-up case of make crossings (tt, 500 mV, on the
design before the gap-state load) STROBE rose once at 3.2 us and once more at 379.6 us with no gap on RF, and both
bits after 500 us were read right (doc/crossings.rst).

## Layout

`make layout` runs layout/draw.py, which draws every block with gdstk and places them with the kit's inverters,
flop, delay cells and taps in the core's top cell demod. It writes one GDS a cell to build/gds, and to build/spice
the copies of the detector's and the top's schematics that LVS reads, without their estimated wire loads (signoff
refuses ideal elements) and without XJ1, the junction of XD1's n-well to the substrate, which is a parasitic of
the drawn well rather than a drawn device. Magic makes no device of that junction, so draw.py measures the well
and writes the junction, `signoff extract` extracts the detector, and layout/wells.py adds the junction to that
netlist. signoff/demod.toml simulates the result as the project's own extraction, and matches it against the
detector's schematic with XJ1, so the hand-sized junction is checked against the drawn well too.
Then `signoff run signoff/core.toml` checks every cell in DRC (Magic and KLayout) and LVS, extracts it, plants
the layout fault, and runs the 400 mV typical decode on the extracted flat core. `python3 layout/draw.py
demod_partial` still writes the core without its front end, which the first floorplan was checked with; no
configuration reads it, so make leaves it out.

![core layout](doc/core_layout.png)

The plot is made by `python3 layout/plot.py` from build/gds/demod.gds. The core is 59.05 x 59.99 um (3542 um2).

| cell or row | size (um) | lower left (um) | notes |
|---|---|---|---|
| comparator | 22.45 x 18.55 | (0.2, 0) | flipped, its VINT pin under the integrator's |
| integrator | 29.9 x 26.4 | (0.8, 19.35) | |
| logic rows | 7.82 x 10.88 | (22.98, 7.68) | four rows between the comparator and the mirror bank: the enable and reset inverters, the flop, then two delay cells in each of the upper rows, a tap in every row |
| mirror_bank | 27.2 x 30.5 | (31.22, 0) | turned a quarter turn clockwise, its bias diodes facing left |
| schmitt | 30.4 x 13.5 | (0.3, 46.22) | on the integrator, OUT, IN, VBP, VBN, VDD and VSS at its right edge |
| strobe inverter | 1.84 x 2.72 | (31.06, 46.36) | with its tap, in the corridor at the Schmitt trigger's OUT pin |
| envelope_detector | 26.04 x 28.8 | (33.22, 31.19) | its pins on the corridor |

The strobe inverter sits at the Schmitt trigger's OUT pin, so GAP leaves the cell straight into its input. STROBE runs down the corridor on met3 to the logic rows and across on met4 to the detector. EN runs
along the comparator to its pin, DIS rises beside the mirror bank to the integrator's pin, and DEC is a short hop
into the flop. VBP and VBN rise in the corridor to the Schmitt trigger's pins. VSS alone taps the substrate.

### Schmitt trigger

The Schmitt trigger sits directly on the integrator. Its signal devices form one cluster along the lower half of the
cell, placed in the order of their connections. The finger row comes first, then XSW and XK with XLC under them,
then XI1 and XI2, each in a column with its NMOS under its PMOS, then XRSP over XRSN, XRC over the restore pair XRNA
and XRNB, and XRNC. XQG, XRPA, XRPB and XRPC share a well tied to VM at the right end of the cluster, so RX and RY are
short met2 runs. XRSP and XRSN share their strip positions, so IN and RW join on li between them.

FC runs on met2 from XF1 past XLC to the strips of XSW and XK, and on li to XI1's gate. OUTB reaches XI2's gate on
li, XSW's gate on met2 and XRSP's gate on poly. IN runs on met2 under the cluster from the finger row to the
restore devices and leaves on met4 for its pin at the right edge. OUT is the one long signal run, on met4 along the
lower edge from XI2 to the pin beside the strobe inverter. The bias lines keep to the edges of the cluster. VG and
VBNL come down the left edge and along the lower edge, and VM and VGP run above the PMOS row. The gap-state load
XLX shares XLC's drain diffusion on its left, so it adds nothing to FC's wiring, and its switch XLS shares a strip
of XLX's source, so NS is bare diffusion. OUT reaches XLS's gate along the same met4 strip.

The bias sources lie across the top with the replica row under them in the same well. The row holds XF2, XF3,
XF4, XMR and XF1 in that order with a dummy at each end whose terminals all go to VDD, so XF1 sits between the
replica and the dummy next to XSW. The bias sinks sit at the right as four rows of two 4 um fingers, XSRA and XSRB
in the bottom row, then XSG with XNL, both rows with VSS in the middle, then XL1 to XL4 with NT in the middle and
VSS outside. XNL and the load units share the right column's gate sheet. XCM lies over the replica row and XPL
with its bottom plate on VDD, and XCL over XPG with its bottom plate on VSS. The cell is clean in DRC and LVS in
signoff/core.toml.

The extraction of the cell (`signoff extract signoff/core.toml schmitt`, capacitance only) gives the wiring on the
signal nodes below, each the sum of every Cw on the net.

| net | wiring (fF) | net | wiring (fF) |
|---|---|---|---|
| FC | 2.4 | RY | 1.3 |
| IN | 6.2 | PD | 2.0 |
| OUTB | 2.6 | NT | 4.6 |
| RW | 1.6 | OUT | 4.3 |
| RX | 1.7 | NS | 0.03 |

The top labels its inner nets (SIN, GAP, EN, DIS, DEC, VINT, VBP, VBN, VBL and VCAS, and xdetector_env on a met4 patch
over the detector's ENV strap), and the chain bench probes these nets by name. signoff/core.toml runs the 400 mV typical decode
(decode_400mv_typ_core) on the extracted flat core.

### Envelope detector

The hold capacitor XC2 lies over the three large pump diodes, because its bottom plate is VSS. Nothing is drawn
under XC1 and XC3, whose bottom plates are the pump nodes n1 and n3 and swing with the carrier. Each pump diode
sits in its own n-well, tied to its cathode, inside a p+ guard ring on VSS, and neighbouring rings share a side.
RF reaches both pump plates on met4 from its pad at the upper edge. The bleed is drawn as two 4 um fingers on
either side of one ENV drain, so ENV carries 0.62 um2 of drain junction where the schematic takes 2.32 um2.

The extraction (signoff/core.toml, capacitance only) gives the detector's own wiring as follows.

| net | wiring (fF) | largest parts |
|---|---|---|
| ENV | 4.0 | 2.0 to VSS, 1.1 to SIN (the coupling capacitor's fringe), 0.43 to VBL, 0.27 to the bleed's source |
| SIN | 2.0 | 1.1 to ENV, 0.78 to VSS (the coupling capacitor's bottom plate) |

The schematic carries the extracted 4.0 fF on ENV for the runs that use it, such as the sizing script.

XJ1, the ps2dn diode that stands in for the junction between XD1's n-well and the substrate, has no device in
Magic's extraction: the SKY130 tech file makes that device only under the photodiode marker and gives an n-well
nothing but 0.12 fF/um2 of area capacitance to the substrate. XD1's drawn well is 5.30 um2 with 9.22 um of edge.
layout/draw.py folds the edge into the area at the model's saturation current per edge and per area (127.8 um2,
against 128 um2 in the schematic), which overstates the junction's capacitance by about 10 fF on n1, and
layout/wells.py adds the junction to the detector's extraction.

## Open work

signoff/pending lists every row not met and every item still open, and CI prints it. The front end's own timing
and current rows stay missed after three recorded attempts (doc/attempts), with their best figures: its gap
starts are slow because SIN carries 8.9 fF of drawn wiring against a 20 fF coupling capacitor, its gap ends are
slow at ss_cold because the load cascode starves the load, and at ff_hot ENV's droop drives its input fingers
hard. The open items of behaviour carry their figures there. The Schmitt trigger's thresholds rest on
minimum-size fingers and replica (review findings G1 and H3). With mismatch the carrier-side threshold can sit
above VM, so GAP can rise with the carrier steady and a data-0 can be read as 1; a chain run with mismatch at
ss_cold failed so on the design before the load cascode was widened. The gap-side threshold sits over VM at
every locked corner and crossing of supply and temperature, so the slow-range chain at ff, 1.15 V, 70 C decodes,
but under mismatch it can fall under VM, and at fs it sits 21.1 mV under (H2). VTH takes 1.5 ms to settle after
power-up at 0 C. At ss, 1.25 V, 70 C DCLK rises only 1.01 ns after BIT, under the 1.99 ns that the decoder flow
takes, though the first flop needs only 0.25 ns there. make crossings has run its Schmitt and detector benches and
the chain at ff, 1.15 V, 70 C (slow range) and ss, 1.25 V, 70 C on the present design; the margin bench and the
other chain cases ran on earlier designs. doc/design_review.rst keeps the review findings with the runs that cover
them, doc/design_notes.rst the design failures met so far, and doc/crossings.rst the crossings and limit cases.

At ff_hot and 400 mV the model bench's front-end deck, which starts from carrier off, marks only the last two of
the chain pattern's six gaps, so the model counts 400 mV as missed there (bit error rate 0.5, model bench of the CI
run). The detector bench, with one symbol of carrier before its gaps, marks both of its gaps there. No row binds
at that point, and no chain was run there. At ss_cold and 400 mV the front end marks no gap at all. The model's
agreement at tt, 400 mV is 14.27 mV against its 15 mV limit: its gap delays agree with the chain's within 5 ns
gap by gap, and the rest of the error lies in the data-1 peaks, which the model puts 10 to 14 mV high; that has
not been run down.

These figures miss a budget of the plan but no row, so they are not in signoff/pending:

| item | figure |
|---|---|
| VBN kick | VBN moves 12 to 21 mV when EN switches the comparator tail on (chain, 500 mV); VBP stays within 0.8 mV (row vbp_kick) |
| comparator tail headroom | at ss_cold the tail has 44 to 62 mV of VDS at the trip in the fast range (margin bench, 30 samples), under the 4 UT it needs for saturation, because VTH at VDD/3 leaves little room above the lvt pair's VGS; the margins are met there |
| OTA node | 8.6 fF (AC check at tt) against 5 fF planned, plus 2.25 fF of drawn wiring, so the decision takes 100 to 130 ns after VINT crosses VTH against 100 ns planned |
| VCAS branch | the mirror bank's VCAS branch (XMP9, XMN6) still draws 1 Iu, but no detector device uses VCAS any more |
| Schmitt load cascode | at W 1.3 um XLC leaves NT 64 mV at tt by the sizing table, under the 4 UT that the load units need; the carrier-side threshold rests on the starved load |
| skewed inverter | the hvt pfet XI1P passes about 6 nA with its input at the clamp level (sizing table at tt) |

The 300 mV stretch row is limited by the ladder: at ss_cold each pfet_01v8_lvt diode takes most of the
amplitude, so ENV stays at a few mV (4 mV, chain, fast range), and at tt in the fast range ENV reaches only
185 mV (detector bench), so the coupled step leaves SIN short of the carrier-side threshold and no gap is seen.
The earlier CI run, with the Schmitt trigger simulated from its schematic and without the gap-state load, read
every bit at tt and 300 mV; this one reads 6 bits wrong there in the fast range and none in the slow range.
