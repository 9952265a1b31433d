Schmitt trigger on its drawn wiring
===================================

What failed
   With the detector and the Schmitt trigger simulated from their extraction in signoff/demod.toml, the chain
   lost bits at ss_cold, 500 mV, fast range (signoff sim, one run each):

   ==============================================  ==========  ========  ==============  ============
   layout                                          bit errors  t_valid   GAP start, end  FC wiring
   ==============================================  ==========  ========  ==============  ============
   first floorplan                                 3           600.6 ns  255, 1574 ns    5.4 fF
   floorplan within 60 x 60 um                     4           735.5 ns  none            5.5 fF
   ==============================================  ==========  ========  ==============  ============

   The detector bench at the same corner gave gap ends of 585 and 568 ns (first floorplan) and 715 and 655 ns
   (second), against 216 and 212 ns with the schematic Schmitt trigger and its SIN wiring lumped. At tt and
   ff_hot the chain decoded every bit.

Cause
   The Schmitt trigger is current fed, and its inner node FC falls at a gap's end on the load alone. At ss_cold
   the load cascode XLC leaves the four load units about 20 mV of VDS, so they carry about 7 nA, and FC must fall
   from the clamp level (0.78 V) to the skewed inverter's trip (0.4 V). The drawn FC ran 18 um on met2 beside RW,
   OUTB and IN, which swing against it, and carried 5.4 fF of wiring against the 3 to 4 fF of its devices. While
   GAP stays high the gap restore pulls SIN back toward VM, so a late end also loses SIN's overdrive.

   Diagnostic runs on the first floorplan's extraction, with FC's wiring scaled (chain, ss_cold, 500 mV, fast):

   ============  ==========  ========  ========
   FC wiring     bit errors  t_valid   GAP end
   ============  ==========  ========  ========
   none          0           340.4 ns  354 ns
   a quarter     2           356.5 ns  470 ns
   half          2           434.5 ns  606 ns
   ============  ==========  ========  ========

   Removing the wiring of the restore nodes RX, RY and RW instead moved the detector bench's ss_cold ends only
   from 585 to 514 ns, and grounding IN's couplings to the Schmitt trigger's inner nodes moved the data-0 start at
   tt and 400 mV only from 370 to 340 ns.

Attempt 1: layout only
   Every wiring capacitance of the Schmitt trigger's signal nodes was scaled in its extraction to what a compact
   cell can reach (FC a quarter, IN 0.4, OUTB 0.35, RW 0.4, RX and RY half). Chain, fast range: 2 bit errors at
   ss_cold and 500 mV (t_valid 323.6 ns, end 429 ns), 0 at tt and 400 mV, 0 at ff_hot and 500 mV. Detector
   bench at ss_cold, 500 mV: starts 148 and 109 ns, ends 332 and 313 ns. Moving FC itself onto met3 cut its
   couplings to RW, OUTB and IN by half, but raised its capacitance to VDD and VSS, so its sum only fell from 5.4
   to 5.1 fF. A compact layout is needed, but it is not enough alone.

Attempt 2: more load current on FC
   Each variant was made in the extraction and a copy of the schematic (first floorplan's wiring):

   * XLC 2 um wide: detector at ss_cold, 500 mV: starts 313 and 234 ns, ends 471 and 423 ns. At tt and 400 mV
     no data-0 gap was seen.
   * XLC 4 um wide: ss_cold ends 436 and 393 ns, starts 378 and 271 ns. At tt and 400 mV no data-0 gap end.
   * No cascode: no data-0 gap at ss_cold and 500 mV nor at tt and 400 mV.

   More load in every state lowers the carrier-side threshold as well, which is set by one finger against the
   load, so the data-0 gaps at tt and 400 mV stop reaching it.

Attempt 3: lower clamp level
   The clamp XK gated from VGP instead of VM, so FC has less to fall. As pfet_01v8_lvt no gap was seen at ss_cold
   and 500 mV, nor a data-0 gap at tt and 400 mV. As pfet_01v8 the ss_cold ends grew to 1164 and 1182 ns.

Chosen: a gap-state load
   Two more load units with no cascode join FC only while GAP is high, switched by GAP at their sources, so the
   carrier-side threshold and the gap start stay as they were and FC falls on about twice the current at a gap's
   end. The plan was reviewed before it was built (findings H1 to H4 of the design review). On attempt 1's
   scaled wiring (chain and detector, fast range unless stated):

   ==============================================  =============================================================
   variant                                         figures
   ==============================================  =============================================================
   2 units, switch between FC and the units        ss_cold 500 mV chain: 0 errors, t_valid 200.5 ns, end 197 ns;
                                                   tt 400 mV detector: starts 216 and 152, ends 77 and 78 ns
   4 units, switch between FC and the units        ss_cold chain: 0 errors, t_valid 139.5 ns; tt 400 mV: no
                                                   data-0 gap end
   1 unit, switch at the source                    ss_cold chain: 0 errors, t_valid 296.5 ns, end 304 ns;
                                                   gap-side threshold 84 mV over VM at ss_cold, 6 mV under at
                                                   ff_hot
   2 units, switch at the source (built)           ss_cold chain: 0 errors, t_valid 249.5 ns, end 257 ns;
                                                   gap-side threshold 63 mV over VM at ss_cold, 34 mV at tt,
                                                   12 mV under at ff_hot; ff_hot 500 mV slow range detector:
                                                   both gaps held to their ends
   ==============================================  =============================================================

   The switch moved to the units' sources after review finding H1 (charge sharing from the units' node onto FC
   when GAP rises). Two units rather than one keep 37 mV between the gap-side threshold and SIN's peak at
   ss_cold, where one unit left 16 mV.

Built
   The compact Schmitt cell (FC 2.3 fF, IN 6.2 fF, OUTB 2.6 fF) had room beside the cascode for one device of
   two units' W/L, not for two l = 4 units. Both were tried on the compact cell's extraction (detector bench at
   tt and 400 mV, data-0 and data-1 starts and ends in ns; chain at ss_cold and 500 mV; fast range):

   ======================  =====================  ===================================  ========================
   gap-state load          detector, tt, 400 mV   chain, ss_cold, 500 mV               chain, tt, 400 mV
   ======================  =====================  ===================================  ========================
   none                    239 / 135, 179 / 133   not run                              not run
   two units, l = 4        446 / 102, 272 / 96    0 errors, t_valid 289.8 ns           0 errors, dec_slack 15 ns
   one device, W/L 1/2     293 / 103, 213 / 101   0 errors, t_valid 274.5 ns           0 errors, dec_slack 85 ns
   ======================  =====================  ===================================  ========================

   The gap-state load engages while GAP rises and opposes that transition, so it slows the gap start. The
   single W/L 1/2 device (XLX, with its switch XLS) was drawn. On the finished layout (signoff sim, fast range
   unless stated) the chain decoded every bit at ss_cold and 500 mV (t_valid 249.5 ns, GAP start 179 ns, end
   248 ns), at ss_cold and 500 mV in the slow range (t_valid 791.5 ns), at tt and 400 mV (GAP start 359 ns) and at
   ff_hot and 500 mV (t_valid 27.5 ns). The detector bench at 500 mV gave starts and ends of 301 / 88 and
   169 / 88 ns at tt, 171 / 235 and 137 / 224 ns at ss_cold, and 147 / 27 and 135 / 24 ns at ff_hot, where the
   front end drew 140.5 nA.
