# lobias-demod

lobias-demod is the forward-link demodulator of a passive UHF RFID tag on SKY130. It takes the 900 MHz carrier
from the antenna, ASK-keyed at 90 % depth by gaps of two widths, and holds the data bit that each gap carries.
Every analog block runs in sub-threshold from a 5 nA reference, and the supply power stays under 250 nW. The
static pin RANGE selects the fast range (data-0 gap 0.5 us, data-1 gap 1.0 us, symbol 2.5 us) or the slow range,
in which every timing is four times longer.

The design is a first cut on schematics. It decodes at 400 mV peak at typical. At 500 mV it decodes at ff_hot
but not at tt or ss_cold, because the envelope detector's gap detection is too slow and too level dependent
(see Results and signoff/pending).

## How it works

```
 RF --[envelope_detector]-- ENV --[schmitt]-- GAP --[inv]-- STROBE --+--> flop CLK --[dly][dly]--> DCLK
        ^ clamp, bleed (VBL, VCAS)                                   +--[inv]-- EN --+--> comparator EN
 IREF --[mirror_bank]-- VBP VBN VBL VCAS                                             +--[inv]-- DIS --> integrator
          ^ RANGE        integrator -- VINT --[comparator]-- DEC --> flop D --> BIT
```

While the carrier is on, the envelope detector holds ENV high, the Schmitt trigger holds GAP low and DIS holds
the integrator capacitor at 0 V. In a gap the bleed pulls ENV below the Schmitt's falling threshold, GAP rises,
the comparator tail switches on and the always-on PMOS source ramps VINT. A data-1 gap ramps VINT past the
comparator's trip, so DEC rises. When the carrier returns, STROBE rises and the flop captures DEC as BIT. One
inverter later the comparator is parked, and two later VINT is reset, so the capture always wins. DCLK is
STROBE delayed by two kit delay cells, so a decoder clocked by it sees every bit after it has settled.

Every current is a multiple of the unit current Iu that the mirror bank derives from IREF: 5 nA in the fast range
and 1.25 nA in the slow range, where the master has four units. The integrator takes 7 Iu, the comparator
tail 12 Iu while EN is high, the bleed 4 Iu.

| block | file | what it contains |
|---|---|---|
| mirror_bank | spice/mirror_bank.spice | PMOS master of 60 um2 units fed by IREF, range switches, VBN, VBL and VCAS branches |
| envelope_detector | spice/envelope_detector.spice | two-stage Dickson ladder of pfet_01v8_lvt diodes, MIM pumps, nfet clamp, cascoded bleed |
| schmitt | spice/schmitt.spice | inverting six-transistor Schmitt trigger |
| integrator | spice/integrator.spice | seven PMOS source units, 18.6 fF MIM, reset switch, VINT ceiling |
| comparator | spice/comparator.spice | lvt pair OTA with a switched tail, pfet_01v8_lvt VTH divider, three output inverters |
| demod | spice/demod.spice | the top: the five blocks, kit inverters, flop and delay cells, wire-load estimates |

## Pins

| pin | direction | function |
|---|---|---|
| RF | in | carrier from the antenna, 300 to 500 mV peak through 50 ohm |
| IREF | in | 5 nA reference current sunk by the tag's reference |
| RANGE | in | static range select, 0 fast, VDD slow |
| BIT | out | held data bit, valid after each gap |
| STROBE | out | rises at each gap end, clocks the capture flop |
| DCLK | out | STROBE delayed past the flop's clock-to-Q, for the decoder |
| VDD, VSS | supply | 1.15 to 1.25 V, 0 to 70 C |

## Results

Every figure below comes from the benches on schematics with estimated wire loads (no block is drawn yet).
"signoff sim" runs were made at one corner each, with the conditions given. The whole sign-off run in CI prints
its own table, and signoff/pending lists every row not met.

| row | limit | figure | run |
|---|---|---|---|
| decode at 400 mV, typical | 0 bit errors | 0 | chain, tt, fast, 400 mV, signoff sim |
| decode at 500 mV, every corner, both ranges | 0 bit errors | 3 (tt), 5 (ss_cold), 0 (ff_hot) | chain, fast, 500 mV, signoff sim |
| power at 1.2 V, 27 C, fast range | at most 250 nW | 155.9 nW at 400 mV | chain, tt, fast, 400 mV, signoff sim (before the MIM trim of the integrator) |
| bit valid after a fast gap | at most 500 ns | 34.5 ns (ff_hot) | chain, ff_hot, fast, 500 mV, signoff sim |
| margin data-0 | at least 30 mV after 3 sigma | 124.5 mV nominal (tt) | margin, tt, fast, no mismatch, signoff sim |
| margin data-1 | at least 30 mV after 3 sigma | 124.5 mV nominal (tt), 99.1 mV (ss_cold) | margin, fast, no mismatch, signoff sim |
| Schmitt hysteresis | at least 30 mV | 174 mV (tt), 293 mV (ss_cold), 73 mV (ff_hot) | schmitt bench, hand-run decks of the same netlist |

A fast-range chain run takes 120 to 135 s of CPU on one thread (sim_cpu_s, printed by every chain run).

## Using it

You need ngspice, the SKY130 PDK under PDK_ROOT, Python 3 with numpy, scipy, matplotlib and pytest, and the
sign-off command `signoff`, which judges every row of the specification. `.ci/run` installs the Python packages.

```
make sim-typ RANGE=fast          # the whole chain on transistors at typical, 400 mV; prints the bits read
make sim-typ RANGE=slow AMP=0.5  # the slow range at 500 mV, about four times longer
make test                        # unit tests, then signoff run on every configuration in signoff/
```

`make test` is the project's test command and the one CI runs. The last line of `signoff run` is its verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

`make corners` runs the specification rows alone. `make tables` regenerates the gm/ID and cell delay tables in
sizing/tables, and `python3 sizing/size.py` prints the sizing chain that they feed.

## Open work

signoff/pending lists every unmet row and every part not built yet: the drawn core and its extraction, the
behavioural model, the PWM decoder and its flow, the planted faults, the crossings runs, and the make targets
layout, model, datasheet and crossings. doc/design_review.rst keeps the review findings with the runs that
cover them, doc/design_notes.rst the design failures met so far, and doc/attempts the attempts at the rows
still missed.
