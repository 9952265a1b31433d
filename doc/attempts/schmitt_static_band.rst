Schmitt trigger's static band
=============================

What failed
   The Schmitt bench ramped IN from 0.2 to 1.0 V in 4 us. At nA bias the trigger cannot follow that, so each
   threshold was read late and the figure grew with the rate (127.8 mV at tt, 160.9 mV at ss_cold). With the ramp
   slowed to 4 ms (0.2 mV/us) the extracted cell of commit 3b0cc7e gave these static bands (signoff sim of
   benches/schmitt.sp, fast-range and slow-range bias, mV):

   ============  ==========  ==========
   corner        fast range  slow range
   ============  ==========  ==========
   tt            47.6        44.2
   ss_cold       26.1        26.9
   ff_hot        44.3        31.9
   ss_cold_hv    27.5        28.2
   ff_hot_lv     54.8        28.0
   ss_cap_low    26.1        26.9
   ff_cap_high   44.1        32.0
   sf            52.7        49.5
   fs            61.3        56.9
   ============  ==========  ==========

   The band centre sat 58.5 mV under VM at ff_hot_lv and 171 mV under at fs. The chain at ff_hot_lv, 500 mV,
   slow range read 011001 as 000000 with 38 bit errors (crossings/crossings.toml), because GAP fell inside each
   gap once the restore brought SIN back to VM.

   Going from 4 to 8 ms moved the band of the repaired cell by up to 1.05 mV (ss_cold, slow range), and from 8 to
   16 ms by at most 0.68 mV, so the bench now ramps over 8 ms. Over 16 ms the planted fault of the hysteresis
   switch, which makes the trigger oscillate between its crossed thresholds, took 1589 s of CPU at ss_cold.

Cause
   Zero-volt sources on FC's branches of a copy of the schematic, read 5 mV of IN before each switching point of
   the slow ramp, gave the currents into FC. At ss_cold the cascode left the load units 15 to 18 mV of VDS, so the
   load carried 9.2 to 10.3 nA instead of 20 nA, and the gap-state load XLX (W/L 1/2, no cascode) added 8.3 nA.
   Four fingers against 19.4 nA put the gap-side threshold only 5.5 mV over VM. At ff_hot_lv the clamp XK
   (pfet_01v8_lvt, 0.42/0.35) passed 43 nA at the skewed inverter's trip in the gap state and 22.5 nA in the
   carrier state. That pfet passes 1 nA at VSG 2 mV and 20 nA at 25 mV at ff, 70 C (operating point of a lone
   device), so it loads FC near the trip and both thresholds fall under VM.

Variants on the schematic, static ramp
   Worst of tt, ss_cold, ss_cold_hv, ff_hot, ff_hot_lv and ss, 1.25 V, 70 C, both ranges, in mV:

   * XK as pfet_01v8 of the same size: ff_hot_lv band centred on VM, ss_cold still 26.0.
   * XK lvt at L 1: the same at ff_hot_lv, ss_cold 25.7.
   * A cascode replica under the load's bias diode, so that the load carries 4 Iu at every corner: both thresholds
     9 mV lower at the ss corners, band 25.6 at ss_cold.
   * XLX at W/L 1/4: band at least 33.9 at every corner, but the gap-side threshold 20.5 to 26.1 mV under VM at
     ff_hot_lv.
   * XLX at W/L 1/4 with XK at L 0.4, 0.45 or 0.5: gap side 14 to 27 mV over VM at ff_hot_lv (L 0.4 and 0.45 were
     run at tt, ff_hot and ff_hot_lv alone; L 0.5 gave a band of at least 33.9 everywhere).
   * XLX at W/L 1/4, XK at L 0.5 and the cascode at W 2: band 42.8, but the gap side 1.8 mV under VM at ss_cold.

Variants on the extraction, with the devices edited
   Detector bench, fast range, 500 mV unless stated, GAP start and end delays in ns, data-0 / data-1:

   ============================  ===================  ==============  ==============  ================
   variant                       tt, 400 mV           ss_cold         ss, 1.25 V,     ff_hot_lv
                                                                      70 C
   ============================  ===================  ==============  ==============  ================
   as built (3b0cc7e)            273/201, 96/95       171/137,        184/107,        no gap end
                                                      235/224         136/145
   XLX 1/4                       287/208, 109/108     171/137,        186/109,        no gap end
                                                      283/272         166/178
   XLX 1/4, XK L 1               266/195, 213/217     165/129,        173/103,        165/142, 107/111
                                                      384/368         258/280
   XLX 1/4, XK L 0.4             280/204, 135/135     168/133,        181/107,        157/143, 39/36
                                                      308/295         192/206
   XLX 0.42/1.68, XK 1/0.4       254/189, 120/120     165/132,        174/103,        144/132, 29/26
                                                      283/269         163/171
   XLX 0.42/1.68, XK 1.5/0.45    310/200, 124/129     166/133,        176/104,        153/135, 40/39
                                                      297/282         171/179
   ============================  ===================  ==============  ==============  ================

   The longer clamp stops FC higher in a gap, so FC has further to fall at a gap's end. A wider clamp at L 0.45
   brings its level at 0 C back to within 11 mV of the old one (VSG at 20 nA, lone device), while keeping the gap
   side 15 mV over VM at ff_hot_lv. With XK at 1/0.4 that margin is 7.6 mV. On the ff_hot_lv detector bench in the
   slow range, XLX 1/4 alone still lost the data-1 gap's end, and XLX 1/4 with XK at L 0.4 held both gaps.

Built
   XLX at W 0.42, L 2 (the poly spacing to XLS's gate pad allows no more) and XK at W 1.5, L 0.45, on the same
   nets. The drawn cell is clean in DRC and LVS (signoff/core.toml). A review of the plan found the carrier side
   4.6 mV and the gap side 17 mV from VM at the worst corners, inside the threshold spread of the minimum-size
   replica and fingers; the change moves neither, and both stay listed under schmitt_mismatch.

   Schmitt bench on the extracted cell, 8 ms ramp: the band is 34.0 mV at its least (ss_cold and ss_cap_low,
   slow range) and the gap-side threshold is 15.9 mV over VM at its least among the specification's crossings
   (ff_hot_lv, fast range). At fs the gap side stays 14.8 mV under VM. The chain at ff_hot_lv, 500 mV, slow range
   decoded 011001 with no error (t_valid 109.1 ns, crossings/crossings.toml).

   The model bench's agreement at tt, 400 mV then came out at 45.7 mV against 14.25 mV before. Its front-end deck
   lacked the integrator and comparator, whose tail kicks VBN as EN switches, so the first gaps after carrier
   start came 80 ns early against the chain. With both added the delays agreed within 3 ns gap by gap, and the
   error was 24 mV, because the ramp deck started from rest while the chain starts from carrier off, whose reset
   of VINT leaves VBP about 1 mV low. The ramp deck now starts from carrier off too.
