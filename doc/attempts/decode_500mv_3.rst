decode_500mv, attempt 3: Schmitt thresholds and bleed strength
==============================================================

What was tried
   Five variants of the second cut, changing only the Schmitt input devices (pull-up l = 0.22, 0.18, 0.15 um;
   pull-down w = 0.42, 0.84, 1.5 um) and the bleed (4 or 3 Iu), to move the thresholds toward ENV high.

Run
   Detector bench (ideal 1 Iu bias stand-ins, one data-0 gap, fast range) at tt 400 and 500 mV, ss_cold and
   ff_hot 500 mV; Schmitt bench at the three corners. Hand-run decks in a scratch folder.

Figures
   At tt and 500 mV GAP rose 275 to 427 ns after the gap start in every variant. At ss_cold and 500 mV ENV high
   stayed at 544 to 595 mV against rising thresholds of 559 to 594 mV, so GAP returned in one variant only, and
   then 300 ns late. Narrowing the hysteresis raised the Schmitt's idle current at ff_hot to 226 to 541 nA and
   cut its hysteresis to 26 to 47 mV.

Cause
   The limit is the ladder, not the thresholds: the charge held on the pump capacitors must leave through a bleed
   of tens of nA, and ENV high moves by 0.2 V between ss_cold and tt. The front end needs a different gap
   detection, which comes back to the design review before it is built.
