Design notes
============

Each note records a design failure met while building the demodulator, its cause and the fix. Figures name the
run that gave them.

Envelope detector: nfet_01v8_lvt diodes cannot rectify the carrier
------------------------------------------------------------------

The first detector followed the plan: a two-stage Dickson doubler of diode-connected nfet_01v8_lvt devices,
each body tied to its source, with a mirrored bleed of about 100 nA. ENV never rose above 0.19 V at 300 to
500 mV peak (hand-run detector bench, tt and both extremes), far below any usable Schmitt threshold.

Two causes were found in short transient and operating-point runs at tt:

* With the body on the source, which is the cathode, every diode is forward body biased while it is reverse
  biased, so it leaks back a large part of what it pumped. Its drain junction also conducts once the reverse
  swing passes about 0.55 V, which makes 500 mV worse than 300 mV.
* A diode-connected nfet_01v8_lvt passes only 2 nA/um at 0.3 V and 26 nA/um at 0.4 V (W = 10 um, L = 0.15 um:
  20 nA and 260 nA). A diode of a Dickson ladder must deliver the bleed current near the carrier peaks, so each
  diode drops about 0.3 to 0.37 V at a bleed of tens of nA, which is the whole carrier amplitude. Tying the body
  to the anode or to VSS did not help (ENV 0.24 V at 300 mV, 0.58 V at 500 mV).

Fix: the diodes are pfet_01v8_lvt, each n-well tied to the gate-drain node (the cathode). Such a diode passes
about 90 times the current of the nfet_01v8_lvt at the same voltage (W = 10 um: 1.8 uA at 0.3 V), is forward body
biased only while it conducts, and forms no parasitic npn with a deep n-well. The ladder keeps the pump node next
to ENV and the ENV node itself small, because in a gap ENV first falls alone by about 0.9 of the amplitude and
only then drags the pump capacitor.

Comparator: VTH from standard pfet_01v8 diodes is leakage
---------------------------------------------------------

Three diode-connected pfet_01v8 at about VDD/3 each carry only 0.4 pA at tt, since the kit's pfet_01v8 has a
threshold near 1 V at long L (gm/ID table, tt). VTH then settles in seconds and follows leakage. Fix: the divider
uses pfet_01v8_lvt diodes, each body tied to its own source.

Comparator: the OTA output recovers slowly from the rail
--------------------------------------------------------

With VINT on the mirror-diode side, the mirror node sat at VDD until VINT reached VTH and then took about 240 ns
to recover, so the trip landed 130 mV above VTH (margin bench, tt, fast range). Fix: VTH drives the diode side,
so the mirror is biased before VINT arrives, the OTA node rests high and is parked high while EN is low, and a
third inverter restores the DEC polarity.
