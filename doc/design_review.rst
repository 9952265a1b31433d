Design review
=============

Before design work the plan went through an independent review, which worked concrete failing cases through it
by hand. Each finding below is such a case, with the fix taken into the plan and the test or run that covers it. Findings
S1 to S3 come from a second reading of the plan. D1 and D2 were found while the first cut was built; their fixes
changed the detector and the integrator, so they stand here for the next review. F1 to F6 are the review of the
second front end's plan and its rough prototype. G1 to G5 are the review of the front end that was chosen
(design B, edge coupling), made from the specification and that front end's written plan alone. H1 to H4 are
the review of the plan for the Schmitt trigger's gap-state load and compact layout, made the same way, before the
change was built. J1 corrects the documents, and K1 is the resize of the gap-state load and the clamp, whose plan
was reviewed the same way.

Figures name their run. "Chain" is benches/chain.sp in the CI run of ``signoff run signoff/demod.toml``, fast
range unless stated. "CI run" in rows R1 to H4 is the clean-clone run on commit 70b507a, before the Schmitt
trigger's resize (K1); it simulates every block from its extraction, and a figure from an earlier run with the
schematic front end says so. "Margin" is benches/margin.sp, either through ``signoff sim`` without
mismatch or, where a sample is named, from the 30-sample runs of the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and its figure
   * - R1
     - A 5-10 nA tail slewing a 4-15 fF OTA node misses the 267 ns that a data-1 ramp spends above VTH at
       400 mV, so every data-1 reads 0.
     - blocks decode and margin rows
     - Tail of 12 Iu switched on by EN, OTA node parked high while EN is low, VTH on the mirror-diode side, a
       first output inverter skewed toward VDD and two more. The OTA node came out at 8.6 fF, not 5 fF.
     - Margin prints trip_mv beside vth_mv: 451 and 400 mV at tt (signoff sim). Chain prints dec_slack_ns:
       304.6 ns at tt, 400 mV; 283.1 ns at ff_hot, 500 mV; only 5.2 ns at ss_cold, 500 mV, slow range.
   * - R2
     - VTH at VDD/4 leaves 22 mV across the tail at ss_cold.
     - blocks decode_500mv and margin_data1 at ss_cold
     - VTH at VDD/3 from three pfet_01v8_lvt diodes, lvt pair of W/L 20. Still open: at ss_cold the tail has
       44.6 mV (hand-run margin deck, fast range), under the 4 UT that saturation needs, and the margin
       bench's dynamic trip absorbs the loss (49.3 mV in the first ss_cold sample of the CI run).
     - Margin prints tail_vds_mv. At the crossing of slow and cold at 1.25 V the data-1 margin is 43.0 mV with 61 to 86 mV of tail VDS (make crossings, doc/crossings.rst).
   * - R3
     - Mirror mismatch near 11 %, and a MIM corner of 16 %, leave data-1 at -50 mV after 3 sigma.
     - blocks margin rows
     - IREF feeds the PMOS master directly; master and source units of 60 um2 (w = 3 um, l = 20 um); peak
       sigma/mean 1.3 to 1.7 % in the fast range from 30-sample hand runs.
     - The locked margin rows, 30 samples at three corners and both ranges.
   * - R4
     - A series switch dumps its drain charge onto the integrator cap at the gap start.
     - blocks decode and margin_data0
     - No series switch: the source is always on and DIS alone resets VINT.
     - Margin prints pedestal_mv: -8.1 mV at tt and -8.6 mV at ss_cold (first samples of the CI run). It is
       negative because the pair's source node falls when EN rises; it lowers both peaks alike and sits
       inside the measured margins.
   * - R5
     - Unclamped ENV and a weak bleed delay GAP by 190-300 ns and spread it by 160-270 ns over 300-500 mV.
     - erodes margin, blocks decode_500mv at ss_cold
     - Clamp of two nfet_01v8_lvt diodes and a 4 Iu cascoded bleed. Still open: the gap start stays late.
     - Chain prints env_high_mv and gap_delay_ns: 629.6 mV and 227.5 ns at tt, 400 mV; 770.8 mV and 367.6 ns at
       tt, 500 mV; 727.3 mV and 51.2 ns at ff_hot, 500 mV. See doc/attempts.
   * - R6
     - ENV edges kick VBN through a shared bleed gate line.
     - erodes margin_data1
     - The bleed has its own gate line VBL behind a cascode at VCAS, each from its own branch. VBN still moves
       when EN switches the comparator tail on.
     - Row vbp_kick: VBP moves at most 0.77 mV on any edge (500 mV, both ranges, CI run). VBN still moves
       9 to 21 mV when EN switches the comparator tail on (record). The 30 us carrier-off case decodes every
       bit (make crossings).
   * - R7
     - Body ties of nfet diodes in deep n-well form a parasitic npn at 500 mV, ff_hot.
     - silicon hazard
     - Replaced by D1: the ladder now uses pfet_01v8_lvt diodes with their n-wells on the cathodes, so no
       deep n-well is used. The first diode's n-well still dips below VSS on each carrier trough, which
       forward biases its well-to-substrate junction; the models carry no such junction.
     - Chain at ff_hot and 550 mV, with XJ1 standing in for XD1's well junction: bit_errors 0 (make crossings).
       The npn run does not apply, since no deep n-well is used.
   * - R8
     - The decoder would read a frame's last bit before it exists.
     - blocks decoder_bench
     - DCLK is STROBE through four sky130_fd_sc_hd__dlygate4sd3_1; two left DCLK 0.6 ns ahead of BIT at
       ss_cold (doc/design_notes.rst).
     - Chain prints dclk_lead_ns (DCLK rise after BIT settles): 6.0 ns at tt, 400 mV; 3.0 ns at ff_hot,
       500 mV; 2.05 ns at ss_cold, 500 mV, slow range. The decoder ends a frame on the DCLK edge that
       registers the parity bit, and decoder_tb holds a frame whose last data bit differs from its parity bit
       (row decoder_bench).
   * - R9
     - 900 MHz chain runs take 25-45 minutes of CI.
     - erodes the 30-minute aim
     - One wide bleed device; the chain saves ten vectors and stops ngspice after one transient.
     - Chain prints sim_cpu_s: 159 to 179 s for a fast run, 607 to 701 s for a slow run; ``make test`` took
       801 s on 8 cores.
   * - S1
     - VTH follows VDD but the peaks do not: fast process and low MIM at 1.15 V take the data-0 margin below
       30 mV with a 3 % current sigma.
     - blocks margin_data0
     - Current sigma near 1.5 % (see R3). The case is a row of the project's own configuration.
     - Rows margin_data0_ff_low_supply and margin_data1_ff_low_supply (ff_hot with vdd 1.15, 30 samples):
       71.4 mV (data-0, slow range) and 134.8 mV (data-1, fast range), mean less 3 sigma.
   * - S2
     - DCLK covers the flop's clock-to-Q but not the decoder's BIT path at 1.15 V, so parity can use the
       previous bit.
     - would block decoder_bench
     - BIT reaches exactly one flop of the decoder, with no logic in front of its D pin, so the lead only has
       to cover that flop's setup.
     - Chain prints dclk_lead_ns at every corner. Row decoder_first_flop_setup (flop_setup bench, the
       decoder's dfrtp_1 fed by the chain's flop and clocked through its last delay cell) holds the setup on
       transistors under 1 ns at every corner; the flow's SDC times BIT from the DCLK edge before with the
       least lead at the locked corners, 1.99 ns since K1 (row decoder_setup).
   * - S3
     - Once blocks are drawn, a leaf's extraction holds none of the wiring between blocks, so the corner rows
       lose it.
     - would hide a margin_data1 miss
     - The wiring between blocks comes from the drawn core's extraction (signoff/core.toml, cell demod), less
       each leaf's own, into spice/demod.spice, benches/margin.sp and benches/detector.sp.
     - Margin rows on the extracted leaves with those loads: 115.2 mV (data-0, ss_cold, slow range) and
       70.7 mV (data-1, ss_cold, fast range), mean less 3 sigma (CI run).
   * - D1
     - nfet_01v8_lvt Dickson diodes give ENV under 0.2 V at 300-500 mV.
     - blocks every decode row
     - pfet_01v8_lvt diodes, n-wells on the cathodes (doc/design_notes.rst).
     - Chain at tt, 400 mV: bit_errors 0.
   * - D2
     - After carrier-off the integrator saturates at VDD; at carrier start VINT falls 1.2 V and the source
       units' gate charge kicks VBP by 20 mV, which settles over tens of us, so data-0 reads as 1.
     - blocks decode_400mv_typ
     - A pfet diode ceiling holds VINT near 0.95 V (tt), keeping the source units out of triode; the MIM was
       trimmed from 24 to 18.6 fF for the ceiling's capacitance and the VINT wire estimate.
     - Chain at tt, 400 mV: bit_errors 1 before, 0 after.
   * - F1
     - The gap end waits for the ladder's slow recovery once the bleed has dragged it below the knee.
     - blocks bit_valid and decode_500mv at ss_cold
     - The bleed has a switch at its source, opened by STROBE while GAP is high, and a trickle of about Iu/3.
     - Detector rows detector_gap0_end and detector_gap1_end at 500 mV: 88 and 88 ns at tt, 27 and 24 ns at
       ff_hot, 235 and 224 ns at ss_cold (CI run). The ss_cold ends are open (see G2 and the Schmitt trigger's
       gap-state load, H1 to H4).
   * - F2
     - Design B parks the Schmitt's input inside its band, where the first cut's Schmitt drew 0.8 uW.
     - front end power
     - A current-fed Schmitt trigger around a VM replica, a load of 4 Iu on its own line and a clamp on its
       inner node.
     - Detector bench prints schmitt_rest_na with SIN at rest: 18.6 nA at tt, 29.3 nA at ff_hot (500 mV, CI
       run). The front end's current in a gap at ff_hot is open (see G4).
   * - F3
     - ENV's mean sits under its peak by the last diode's coupled ripple.
     - decode_500mv
     - The last diode is w = 0.42 um. Design B reads edges, so the ripple only has to stay inside the
       Schmitt's band.
     - Detector bench prints sin_ripple_mv: 27.2 mV peak to peak at tt, 20.1 mV at ss_cold and 19.7 mV at
       ff_hot (500 mV, CI run), against a band of at least 88 mV (Schmitt bench).
   * - F4
     - A held peak droops faster than ENV falls at ff_hot.
     - decode_500mv in the slow range at ff_hot
     - Design A measured it (727 mV over a 4 us gap), so design B, which holds no peak, was chosen.
     - Chain at ff_hot, 500 mV, slow range: bit_errors 0 (CI run).
   * - F5
     - A tailed stage on 20 nA slews too slowly.
     - detector timing
     - Front end budget 50 nA fast; design B couples ENV's edge straight onto SIN.
     - Row detector_current at 500 mV: 40.4 nA at tt, 36.5 nA at ss_cold, 140.5 nA at ff_hot (CI run). The
       ff_hot figure is open.
   * - F6
     - The relative stage's input range does not reach ENV above VDD.
     - decode_500mv at tt and ff_hot
     - Design B has no stage on ENV's level: only ENV's edges pass XCC.
     - Record row detector_550mv: GAP rises 114.5 ns after the data-1 gap starts at ff_hot and 550 mV (CI run),
       with ENV at 1.27 V. Chain at ff_hot and 550 mV: bit_errors 0 (make crossings).
   * - G1
     - The Schmitt's threshold sits 42 mV from VM, and the replica and the first finger (0.147 um2 each) differ
       by about 20 mV sigma.
     - silicon hazard to the decode rows; the width error reaches the margins
     - Not fixed: a common-centroid replica and finger of about 2 um2 and a hysteresis made by switching the
       load are the planned fix. Listed in signoff/pending.
     - 30-sample mismatch run of the detector bench at tt, 500 mV: every gap detected, gap0_delay_ns 71.7 to
       199.9, width errors with a sigma of 36 ns (data-0) and 33 ns (data-1).
   * - G2
     - At ss_cold the restore is several times weaker than planned.
     - decode_500mv at ss_cold
     - The p-side restore devices moved into an n-well on VM (doc/attempts/front_end_B_integration.rst).
     - Detector rows at ss_cold, 500 mV: starts 171 and 137 ns, ends 235 and 224 ns, on the extracted
       front end (CI run). Chain at ss_cold, 500 mV, fast range: bit_errors 0, t_valid_ns 249.5 (CI run).
   * - G3
     - VM and VBNL ride up with VDD at power-up and settle slowly on their hold capacitors.
     - silicon hazard at start-up
     - Not changed. The bias start-up time is given in the README, and the power-up case of the crossings is
       meant to decode the first gaps after it.
     - bias_startup bench: 493 us at tt (make crossings). Power-up chain case at tt, 500 mV (make crossings,
       on the design before the gap-state load): both bits after 500 us read right, but STROBE rose once more at
       379.6 us with no gap on RF. VTH settles after 1.5 ms at ss_cold (bias_startup), so RST_N must be held
       that long.
   * - G4
     - In the slow range at ff_hot nothing limits the fingers' current while ENV droops.
     - power at ff_hot (no row)
     - Not fixed. Listed in signoff/pending with the figure.
     - Record row detector_slow_current: 123.4 nA at ff_hot and 500 mV, slow range (CI run).
   * - G5
     - The diodes are pfet_01v8_lvt, the Schmitt trigger is current fed, and XD1's n-well is forward biased on
       every trough.
     - departure from the specification, silicon hazard
     - Kept, with the measured reasons in doc/design_notes.rst and the README's table of departures. The
       ps2dn diode stands in for the n-well junction, which no kit model carries.
     - Chain at ff_hot and 550 mV with XJ1 in the netlist: bit_errors 0 (make crossings, schematic front end).
       Magic makes no device of the junction, so layout/draw.py measures XD1's well and layout/wells.py adds
       the junction to the detector's extraction, which demod.toml simulates.
   * - H1
     - When GAP rises, the switch joins the extra units' node, held at VSS, to FC just past the inverter's trip,
       and charge sharing pulls FC back under it, so GAP gives a runt pulse that clocks the flop mid-gap.
     - blocks decoding at every corner
     - The switch XLS moved to the source of the extra load XLX, so FC only ever sees XLX's drain, and NS is
       bare diffusion (0.05 fF of wiring).
     - A runt would show on the detector bench as a GAP fall inside the gap, so as a large negative width error,
       and on the chain as an extra capture. Detector bench at ss_cold, 500 mV: width errors +63 and +87 ns; chain
       at ss_cold, 500 mV, fast and slow range: 0 bit errors (CI run).
   * - H2
     - The gap-side threshold sits under VM at ff_hot, so inside a long gap the restore, which aims at VM, ends
       GAP early once ENV stops drooping.
     - decode_500mv, chiefly in the slow range
     - Fixed by K1: XK's leakage at the trip had pulled the gap-side threshold under VM. The restore that aims
       under VM while GAP is high is not built. Mismatch stays open (gap_side_threshold).
     - Schmitt bench on the extracted cell, 8 ms ramp: gap-side threshold 22.5 mV over VM at ff_hot and 13.3 mV
       at ff_hot_lv. Chain at ff_hot_lv, 500 mV, slow range: no error (make crossings case).
   * - H3
     - The gap-side threshold must stay between VM and SIN's peak at a gap's end, and it rests on minimum-size
       fingers and replica, about 15 mV sigma.
     - silicon hazard to the decode rows
     - Not fixed, as G1. Listed in signoff/pending (schmitt_mismatch) with the figures.
     - 30-sample mismatch run of the Schmitt bench on the extracted cell, 8 ms ramp, fast range: gap-side
       threshold over VM, mean and sigma, 27.6 and 19.6 mV at tt, 9.5 and 18.3 mV at ss_cold, 24.2 and 19.7 mV
       at ff_hot.
   * - H4
     - The plan says the extra current comes out of the clamp's, yet its own ff_hot figure rose by 11 nA.
     - power
     - Measured in the chain and the detector bench. The gap-state load draws only while GAP is high.
     - Chain at tt, 400 mV, fast range: 203.9 nW (CI run), against 210.1 nW in the previous CI run with the schematic front end. Detector
       bench at ff_hot, 500 mV: 140.5 nA of front-end current (row detector_current, already missed).
   * - J1
     - Documents claimed decoding at every corner and a settled bias after 0.5 ms.
     - blocks a release
     - Narrowed; the failing crossing is listed in signoff/pending.
     - Chain, ff_hot_lv, slow, 500 mV: 011001 read 000000. VTH settles after 1.5 ms at ss_cold (bias_startup).
   * - K1
     - Static hysteresis 26 mV at ss_cold; gap side under VM at ff_hot_lv.
     - blocks hysteresis row
     - XLC W 1.3, XLX 0.42/1.5, XK 1.5/0.45. Mismatch left open (schmitt_mismatch).
     - Schmitt bench, 8 ms ramp: 37.6 mV least. Chain, ff_hot_lv, slow: no error.
