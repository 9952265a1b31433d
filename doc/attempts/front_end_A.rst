Front end, design A: peak reference and relative stage
=======================================================

The ladder keeps the first cut's two Dickson stages and drops the ENV clamp. A second output diode, a copy of
the ENV diode with a copy of ENV's bleed, charges PEAK on a 288 fF cap_mim_m3_1. A pmos relative stage compares
ENV with PEAK and drives SIN, and a current-fed Schmitt turns SIN into GAP. STROBE cuts both bleeds to a half
unit trickle while GAP is high (F1). Every figure below comes from ``signoff sim signoff/demod.toml detector``
(fast range unless noted) on branch fe-a, in the run folders under /tmp/fe_a/.

Circuit
-------

Ladder
   XD1 to XD3 are pfet_01v8_lvt w = 2 um on 64 fF pumps and hold. XD1's well sits on n2, so no well dips below
   VSS, no well-to-substrate junction conducts and no ps2dn stand-in is needed (see "Ladder" below).
   XD4 (ENV) and XD5 (PEAK) are both w = 0.42 um, l = 0.35 um (F3).

Bleeds
   Each of ENV and PEAK has a cascode at VCAS, a 4 Iu device at VBL behind a STROBE switch, and a 0.5 Iu trickle.
   Equal diodes and equal bleeds put PEAK within -5 to +28 mV of ENV's mean with the carrier on.

Relative stage
   A tail of seven VBP units (35 nA fast), XM1 (gate ENV) against twelve copies of XM1 (gate PEAK), and an nmos
   mirror that sinks twice the PEAK side's current from SIN. SIN trips once ENV is nUT ln 24 (about 110 mV at tt)
   below PEAK. A pmos pair keeps its tail saturated at ss_cold, where ENV is only 0.32 V at 500 mV.
   XL1, an nfet_01v8_lvt follower with its gate on VDD, stops SIN about 0.4 V under VDD in a gap, which shortens
   the swing at the gap end and answers F6 for the output (the stage's input range is the F6 choice below).

Schmitt
   XN1 (nfet_01v8_lvt, the only gate on SIN) against a pull-up from small pfets at VBP, a switched second pull-up
   for the hysteresis, and a skewed output inverter, so it is non-inverting (SIN low with the carrier on). Ports
   IN OUT VBP VDD VSS. Schmitt bench (mirror bank bias, 5 nA reference): thresholds 469/417 mV at tt,
   528/481 mV at ss_cold, 397/338 mV at ff_hot, hysteresis 52, 47 and 59 mV. It draws its pull-up current only
   while GAP is high.

F6 choice
   Neither a tap nor a divider: the pmos pair's common source sits one lvt gate drop (0.3 V at ss_cold, near 0 at
   ff_hot) above ENV, so the same stage covers ENV from 0.32 V (ss_cold, 500 mV) to 1.09 V (ff_hot, 500 mV) with
   its tail at 375 and 86 mV of VDS. At ff_hot and 550 mV (ENV 1.24 V) the tail keeps 21 mV and the stage still
   switches (record below). A clamp low enough for an nmos pair would have conducted inside the 400-500 mV range.

Figures
-------

Fast range, targets (delays in ns, gap 0 is data-0, gap 1 is data-1; current in nA; levels in mV). Run folders
/tmp/fe_a/M3_<corner>_<amplitude>_0:

.. list-table::
   :header-rows: 1

   * - corner, amplitude
     - gap0 delay / end
     - gap1 delay / end
     - width error 0 / 1
     - fe_current
     - ENV high
     - PEAK - ENV
     - tail VDS
     - PEAK droop
   * - tt, 400 mV
     - 103 / 80
     - 90 / 90
     - -23 / 1
     - 45.9
     - 482
     - -4.8
     - 447
     - 25
   * - tt, 500 mV
     - 72 / 101
     - 64 / 114
     - 29 / 51
     - 43.1
     - 794
     - -3.6
     - 147
     - 24
   * - ss_cold, 400 mV
     - none
     - none
     - none
     - 34.9
     - 56
     - 9
     -
     -
   * - ss_cold, 500 mV
     - 88 / 68
     - 76 / 73
     - -20 / -3
     - 47.6
     - 319
     - 2.0
     - 375
     - 18
   * - ff_hot, 400 mV
     - 74 / 78
     - 74 / 55
     - 4 / -19
     - 47.6
     - 801
     - 20.6
     - 367
     - 258
   * - ff_hot, 500 mV
     - 32 / 103
     - 31 / 89
     - 72 / 57
     - 45.6
     - 1093
     - 26.2
     - 86
     - 296

The stage's output with the carrier on (stage_out_mv) is 1.8 to 3.3 mV in every run that switched.

Records
   * 300 mV, fast: tt 198 / 63 and 186 / 64 ns (ENV 188 mV); ff_hot 217 / 25 ns, and the data-1 gap's GAP
     fell 421 ns before the carrier returned (PEAK droop 228 mV, ENV 520 mV); ss_cold never switched (ENV 6 mV).
   * ff_hot, 550 mV, fast: 34 / 75 and 34 / 98 ns, ENV high 1243 mV, stage output 3.3 mV, tail VDS 21 mV,
     fe_current 31.7 nA.
   * Slow range, tt, 400 mV: 241 / 389 and 223 / 409 ns (limits x4: 400 and 320 ns), width errors 147 / 186 ns,
     fe_current 11.9 nA, ENV high 707 mV, PEAK droop 32 mV.
   * Slow range, ff_hot, 400 mV (F4): PEAK droop 727 mV over the 4 us data-1 gap, and GAP fell 1954 ns before the carrier
     returned; data-0 139 / 16 ns, fe_current 17.6 nA.
   * Schmitt bench, IN parked at 0.6 V: 45 nA at tt, 142 nA at ss_cold, 24 nA at ff_hot (F2).

Misses
   * ss_cold at 400 mV: the ladder gives ENV 56 mV and PEAK 65 mV, so no gap is seen. Each pfet_01v8_lvt diode
     drops about 0.4 V at ss_cold and four of them take nearly all of 2 x 400 mV.
   * Gap delay at tt and 400 mV, data-0: 103 ns against 100. The first gap comes while PEAK is still charging.
   * Gap end delay: 101 and 114 ns at tt and 500 mV, 103 and 89 ns at ff_hot and 500 mV, 90 ns at tt and 400 mV
     (data-1), against 80. In a gap SIN rises to XL1's limit (0.69 V at tt and 500 mV), and the mirror
     then needs 40-60 ns to pull it to the Schmitt's falling threshold once XM1 lets go.
   * Width error spread: -23 to 72 ns, 95 ns against 60. Gap starts shorten with amplitude (ENV falls further
     below the trip before STROBE cuts the bleed) while gap ends lengthen with it (SIN's level in a gap).
   * PEAK droop at ff_hot: 258-296 mV over a 1 us gap, from XD5's reverse leakage at 70 C. In the fast range
     at 400-500 mV ENV stays further below, but at 300 mV and in the slow range PEAK comes within the step of
     ENV's floor and GAP falls inside the data-1 gap (F4 unmet).

Variants tried
--------------

Ladder
   Without the clamp and with both bleeds, the ladder alone (hand-run decks, carrier held on) gave ENV 0.36 V at
   ss_cold and 500 mV, 0.09 V at ss_cold and 400 mV. Diodes of w = 4 and 8 um lowered ENV (0.38 and 0.22 V
   against 0.38 V at ss_cold), since their gate capacitance shunts the pump. A 64 fF second pump lifted ENV by
   40 mV at ss_cold against 20 fF. A PEAK bleed of one unit instead of four put PEAK 37-51 mV above ENV.
   With XD1's well on n1 and its junction as sky130_fd_pr__model__parasitic__diode_ps2dn (area 6 um2,
   perimeter 10 um), ngspice stopped on "timestep too small" in every deck that held PEAK. The cause is the
   model's sidewall capacitance: a copy of the model with its sidewall coefficient fcs at 0.9, or without the
   sidewall term, runs. Moving the well to n2 avoids the forward-biased junction, at a cost of 140 mV of ENV at
   tt and 500 mV and 25 mV at ss_cold.

Stage and Schmitt (tt, 400 mV, delays gap0 start / end, gap1 start / end in ns)
   1. Pair w = 1 / 10 um, mirror 2, five units, a six-transistor Schmitt with lvt and long pfet inputs: 399 / 386,
      281 / 325. The Schmitt's inputs put about 15 fF on SIN and its thresholds sat near 0.57 V.
   2. Current-fed Schmitt, mirror w = 0.42 um: 69 / 236, 61 / 257. The core node rose on 10-20 nA.
   3. An hvt fast pull-up on IN: 83 / 155, 74 / 178, but at tt and 500 mV the gap end took 177-212 ns, because
      SIN rose to the tail (about 1 V) in a gap.
   4. A diode clamp on SIN to VSS, or into the mirror: gap ends of 170-320 ns. XM1 then takes the whole tail in a
      gap, and the tail node (about 15 fF) must climb back 0.13-0.25 V on 35 nA when the carrier returns.
   5. The peak side as one w = 10 um device carried only 2.5 times XM1's current, not ten, since narrow lvt pfets
      do not scale with W. Twelve copies of XM1 fixed the ratio: 172 / 96, 148 / 107.
   6. XL1 in XM1's drain: at tt and 500 mV the gap ends fell from 163-208 to 88-102 ns.
   7. A floor on SIN from an lvt pfet follower: gap starts 10-30 ns earlier at tt, but SIN sat at 0.38 V at
      ss_cold, where nothing switched.
   8. Mirror 3 against 2: mirror 2 gave gap starts 20-30 ns earlier (tt, 400 mV: 100 / 112, 87 / 122).
   9. Eight tail units: ff_hot at 400 mV drew 51.4 nA; seven units draw 46.5 nA for about 5 ns of delay.
   10. Schmitt pull-ups at l = 4 against l = 2 (final): gap ends at tt and 400 mV of 116 / 127 against 80 / 90 ns,
       at ff_hot and 500 mV 146 / 131 against 103 / 89 ns, for about 2 nA more supply current.
