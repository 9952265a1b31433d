decode_500mv, attempt 2: pfet_01v8_lvt ladder with a clamp
==========================================================

What was tried
   The ladder diodes became pfet_01v8_lvt (w = 2 um, l = 0.35 um), each n-well on its cathode; pump and hold
   capacitors of 64 fF, a 20 fF second pump capacitor, no ENV hold capacitor, a clamp of two nfet_01v8_lvt
   diodes (w = 6 um), a 4 Iu bleed behind a cascode, and a Schmitt trigger with thresholds of 0.41 and 0.59 V
   (tt). This is the detector in the repository at this commit.

Run
   The chain bench through signoff sim, fast range, 500 mV peak, at tt, ss_cold and ff_hot.

Figures
   ========  ==========  =============  ================  ===========
   corner    bit_errors  gap_delay_ns   gap_end_delay_ns  env_high_mv
   ========  ==========  =============  ================  ===========
   tt        3           367.6          50.4              770.8
   ss_cold   5           276.6          1361.7            563.3
   ff_hot    0           51.2           31.6              727.3
   ========  ==========  =============  ================  ===========

   At 400 mV and tt the same chain decodes every bit (bit_errors 0, gap_delay_ns 227.5).

Cause
   At tt the bleed must first drag the pump capacitor next to ENV and then the whole ladder, so ENV takes 370 ns to
   fall from 0.77 V to the 0.41 V threshold, and every data-1 gap integrates too short. At ss_cold the ladder gives
   only 0.56 V, under the Schmitt's 0.59 V rising threshold, so GAP does not return after a gap.
