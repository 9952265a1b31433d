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

First drawn, then widened cascode
   The first drawn change was XLX at W 0.42, L 2 and XK at W 1.5, L 0.45 (commit 3839584). Its band was 34.0 mV at
   its least, but the later gap end at ss_cold widened the data-0 GAPs there by 70 to 100 ns, and the chain's
   data-0 peaks came within 9 mV of the trip (chain at ss_cold, 500 mV, fast range, in the CI run of commit
   dec2c6c). The margin bench's ideal pulses do not see this. Widening the load cascode XLC lifts NT at the ss
   corners, so the load carries more of its current there. That speeds the gap end and lowers the carrier-side
   threshold at ss_cold, and widens the band, because the starved load is what the gap-state load was set against.
   The figures below read the chain's waveforms by hand: the trip is VINT where DEC rises in the data-1 gaps of the
   same run, the data-0 margin is the trip less the largest data-0 peak, and the data-1 margin the least data-1
   peak less the trip (chain bench, 500 mV, fast range, nominal, mV).

   ======================================  ==================  ==================  =======================
   Schmitt trigger                         ss_cold, data-0     ss, 1.25 V, 70 C,   ss, 1.25 V, 70 C,
                                                               data-1              detector starts (ns)
   ======================================  ==================  ==================  =======================
   as built (3b0cc7e)                      61                  78                  184 / 107
   XLX 0.42/2, XK 1.5/0.45                 9                   98                  178 / 106
   the same with XLC at W 1.2              43                  99                  not run
   the same with XLC at W 1.3              44                  79                  200 / 125
   XLC at W 1.3 and XLX at 0.42/1.5        52                  77                  not run
   ======================================  ==================  ==================  =======================

   The rows after the first two ran on the first drawn cell's extraction with the devices edited. With XLC at W 1.3
   the data-1 gap starts about 18 ns later at ss, 1.25 V, 70 C, but it also ends later, so the data-1 GAP is as wide
   as the original design's and the chain's data-1 margin there is the same.

Built
   XLC at W 1.3, XLX at W 0.42, L 1.5 and XK at W 1.5, L 0.45, on the same nets. The drawn cell is clean in DRC and
   LVS (signoff/core.toml). A review of the first plan found the carrier side 4.6 mV and the gap side 17 mV from VM
   at the worst corners, inside the threshold spread of the minimum-size replica and fingers. The wider cascode
   moves the carrier side to 16.9 mV under VM there, and both spreads stay listed under schmitt_mismatch.

   Schmitt bench on the extracted cell, 8 ms ramp: the band is 37.6 mV at its least (ss_cold and ss_cap_low, slow
   range). The gap-side threshold sits over VM at every locked corner and at the crossings of supply and
   temperature, by 6.5 mV at its least (ss_cold, fast range), and 21.1 mV under VM at fs. The chain decodes every
   bit at ss_cold, 500 mV, fast range with a data-0 margin of 46 mV read as above (t_valid 285.5 ns), and at
   ss, 1.25 V, 70 C with a data-1 margin of 77 mV (crossings/crossings.toml). In the slow range at ss_cold the
   data-0 margin is 59 mV, and at ff, 1.15 V, 70 C, 500 mV, slow range the chain decodes 011001 with no error
   (t_valid 108.5 ns).

   The model bench's agreement at tt, 400 mV came out at 45.7 mV on the first drawn cell, against 14.25 mV before.
   Its front-end deck lacked the integrator and comparator, whose tail kicks VBN at carrier start, so the first
   gaps after carrier start came 80 ns early against the chain. With both added the delays agreed within 3 ns gap
   by gap, and the error was 24 mV, because the ramp deck started from rest while the chain starts from carrier
   off, whose reset of VINT leaves VBP about 1 mV low. The ramp deck now starts from carrier off too, and the
   agreement came out at 3.1 mV on the first drawn cell (signoff sim of the model bench at tt).
