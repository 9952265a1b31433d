decode_500mv, attempt 1: nfet_01v8_lvt Dickson ladder
=====================================================

What was tried
   A two-stage Dickson doubler of diode-connected nfet_01v8_lvt (w = 20 um, l = 0.15 um), each body tied to its
   source, 200 fF MIM pump and hold capacitors, a 2.6 fF ENV hold capacitor, a clamp of two lvt diodes and a
   cascoded bleed of 100 nA (fast range), driving a Schmitt trigger with thresholds of 0.30 and 0.58 V.

Run
   Detector bench with ideal 4 Iu bias stand-ins, one data-0 gap, fast range, hand-run decks in a scratch folder:
   tt at 300, 400 and 500 mV, ff_hot at 500 mV, ss_cold at 300 mV; the slow range at tt, 400 mV.

Figures
   ENV high 38, 64 and 85 mV at tt (300, 400, 500 mV), 151 mV at ff_hot (500 mV), 186 mV in the slow range.
   GAP never switched, so every bit of the chain would be lost (bit_errors 6).

Cause
   With the body on the cathode, each diode is forward body biased while reverse biased and leaks back what it
   pumped. A nfet_01v8_lvt diode also passes only 2 nA/um at 0.3 V, so the ladder cannot carry a bleed of tens of
   nA from a 300 to 500 mV carrier.
