Second front end, attempt 3: design B taken into the chain
==========================================================

What was tried
   Design B (doc/attempts/front_end_B.rst) was chosen over design A and taken into the chain. Its review (the
   G findings of the design review) pointed at the restore's p side: at ss_cold the lvt pfet diode that sets VGP
   sits under a 0.77 V body bias, so VGP is squeezed against VSS and the restore pulls SIN back toward VM at a
   fraction of its 2 Iu. Three variants of the Schmitt trigger were run on the detector bench, fast range,
   500 mV, at tt, ss_cold and ff_hot, then the chosen one in the chain.

Variants
   1. Restore as single lvt nfets from SIN to VM, gated one diode above VM (no p side). No gap was detected at tt
      or ff_hot: for SIN under VM the nfets source exponentially more current and hold SIN above the carrier-side
      threshold.
   2. The p-side restore devices (the VGP diode and the three limiters) in one n-well tied to VM, so they carry no
      body bias. Delays in ns, data-0 start / end, data-1 start / end:

      ========  ===============  ===============  =============
      corner    data-0           data-1           front end nA
      ========  ===============  ===============  =============
      tt        104 / 67         80 / 66          43.1
      ss_cold   104 / 194        72 / 189         35.3
      ff_hot    58 / 16          54 / 13          134.2
      ========  ===============  ===============  =============

      Against design B as reviewed, the ss_cold gap starts came 96 and 49 ns earlier; the ends stayed near
      190 ns.
   3. Variant 2 without the load cascode (XLC), so the four load units see all of FC's swing. ss_cold ends fell
      to 129 and 130 ns, but every gap start grew by 40-60 ns (tt 150 / 65 and 119 / 64, ff_hot 78 / 17 and
      73 / 15), because FC then carries the units' drain capacitance.

Chosen
   Variant 2. In the chain (signoff sim, schematic front end, extracted mirror bank, integrator and comparator)
   it decoded every bit at tt 400 and 500 mV fast, ss_cold 500 mV fast and slow, ff_hot 500 mV fast and slow.
   At ss_cold, 500 mV, fast range, t_valid_ns was 229.5 and dec_slack_ns 340.8 (variant 3: 154.5 and 233.4).

Cause of what is still missed
   * ss_cold, 400 mV: the ladder gives about 75 mV of ENV, since each pfet_01v8_lvt diode takes most of the
     amplitude at 0 C. The specification asks for 400 mV at typical only.
   * ss_cold gap ends: the load cascode leaves the load units about 20 mV of VDS, so FC falls from the clamp level
     on about 12 nA instead of 20 nA.
   * ff_hot current: in a gap XD4's reverse leakage lets ENV droop about 0.8 V/us, which pulls SIN under VM
     through the coupling capacitor faster than the restore returns it, and the fingers' excess flows through
     the clamp.
   * Width errors: the gap start and end delays move in opposite directions over corners.
