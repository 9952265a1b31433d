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

Integrator: a carrier-off spell upsets VBP
------------------------------------------

The chain bench starts with the carrier off, so DIS is low and VINT sits at VDD with the seven source units in
triode. When the carrier starts, VINT falls by 1.2 V and the units' gate charge pulls VBP 20 mV away from its
operating point. VBP carries about 7 pF of gate (14 units of 60 um2) against the 90 nS of the master diode, so
it needs tens of microseconds to settle, and the integrator ran 30 % fast for the whole pattern. The first
data-0 then read as 1 (chain, tt, 400 mV, fast range: bit_errors 1, VINT slope 0.87 V/us against 0.66 V/us on
the margin bench). Fix: a pfet_01v8 diode (w = 0.42 um, l = 4 um) from VINT to VSS holds VINT near 0.95 V at tt,
so the source units stay in saturation, and the MIM capacitor was trimmed from 24 to 20 fF to make up for the
diode's capacitance (margin bench without mismatch, tt, fast range: 124.5 and 124.5 mV). The same chain then
decoded every bit. Once the margin bench carried the same 2 fF wire estimate on VINT as the top level, the
margins split to 133.8 and 109.7 mV, and the MIM went to 18.6 fF (w = l = 2.9 um) to centre them again
(123.7 and 124.6 mV).

Chain bench: the transient ran twice
------------------------------------

A fast-range chain run took 729 s of CPU. ngspice in batch mode ran the transient once for the ``run`` command
of the control block and again for the deck's own ``.tran`` line, and the second pass broke the power
measure. Fix: the control block ends with ``quit``. A step ceiling of a tenth of the carrier period (111 ps)
makes ngspice step at about 55 ps (18040 points a microsecond), where a 55 ps ceiling made it step at
27 ps. The two ceilings agree on the detector bench (tt, 400 mV, fast range): ENV high 631.1 and 630.8 mV,
GAP delay 206.5 and 206.6 ns, GAP return 132.6 and 132.8 ns. A fast run then took 120 to 135 s and a slow run
475 s (sim_cpu_s of signoff sim runs at 400 and 500 mV, one or four at a time).

Decoder clock: DCLK ahead of BIT at ss_cold
-------------------------------------------

With two sky130_fd_sc_hd__dlygate4sd3_1 cells, DCLK rose 0.6 ns before BIT settled on the chain bench at
ss_cold, 500 mV, slow range (dclk_lead_ns -0.595, CI run of the first cut), so a decoder would have read the
previous bit. The delay table shows why: this cell is faster at ss than at tt (rise 1.05 ns at ss_cold against
1.87 ns at tt, into an inv_1), so it does not track the flop's clock-to-Q (1.73 ns at ss_cold). Fix: four cells,
which the sizing script finds to lead clock-to-Q by at least 2 ns at every corner.

Front end: a held peak droops through a slow-range gap at ff_hot
----------------------------------------------------------------

Design A detected the gap when ENV fell a fixed step under PEAK, a copy of ENV held on 288 fF. At ff_hot the
PEAK diode's reverse leakage lowered PEAK by 258 to 296 mV in a 1 us gap and by 727 mV in the slow range's 4 us
data-1 gap, while ENV cannot fall under the last pump node. GAP then fell 1954 ns before the carrier returned
(detector bench, ff_hot, 400 mV, slow range; doc/attempts/front_end_A.rst). A hold large enough for 4 us would
need several pF. Fix: the gap is detected from ENV's edges instead (design B), which holds no reference level.

Front end: the restore's p side starves at ss_cold
--------------------------------------------------

In design B, SIN is returned to VM through an lvt nfet and an lvt pfet in series, each gated one diode from VM.
The pfet diode that sets VGP had its n-well on VDD, so at ss_cold (VM 0.36 V) it needed more VSG than VM offers,
and the restore ran at a fraction of its 2 Iu. SIN was still 125 mV above VM at the first gap and GAP rose 200 ns
after the gap start (detector bench, ss_cold, 500 mV). Fix: the VGP diode and the pfet limiters share one n-well
tied to VM. The ss_cold gap starts fell to 104 and 72 ns.

Front end: ngspice stops on the n-well junction's sidewall
----------------------------------------------------------

The first Dickson diode's n-well dips below VSS on every carrier trough, and the kit's ps2dn diode stands in for
its junction to the substrate. With a perimeter given, ngspice stopped with "timestep too small" once that
junction was forward biased past about 0.27 V. Fix: the perimeter is folded into the area at the same saturation
current (169 um2, no perimeter), as the netlist says.

Integrator: the drawn VINT wiring slows the ramp
------------------------------------------------

The drawn integrator and comparator add 7.4 fF of wiring to VINT (6.2 and 1.2 fF, extraction through
signoff/core.toml), against the 2 fF that the sizing took for the whole net. On the extracted leaves the
data-1 margin fell to 18.9 mV at ss_cold, fast range (margin bench, 30 samples). Fix: the MIM went from 18.6 to
12 fF (w = l = 2.3 um), which gave 62.8 mV (data-1, ss_cold, fast range) and 101.8 mV (data-0, ff_hot at 1.15 V,
slow range) on the extracted leaves (signoff sim of the margin rows, 30 samples).

Front end: the drawn wiring on SIN slows the gap start
------------------------------------------------------

The first drawn Schmitt trigger held 7.7 fF of wiring on its input, and the detector and the top level added
2.6 fF more (signoff extract of demod), against the 1 fF that SIN's estimate took. With 10.3 fF on SIN the 20 fF
coupling capacitor passes less of ENV's step, and GAP rose 218 ns after the data-0 gap start at tt and 500 mV
(detector bench, CI run of the schematic front end) against about 115 ns with the estimate (signoff sim, same
bench). Fix: none for the delay rows, since the front end's three attempts are used; they stand open in
signoff/pending. The compact Schmitt cell brought SIN down to 8.9 fF (6.2 fF inside the Schmitt trigger, 2.0 fF
inside the detector, 0.7 fF between them), and both blocks are now simulated from their extraction.

Extraction: Magic makes no device of XD1's well junction
--------------------------------------------------------

The schematic puts the kit's ps2dn diode on XD1's n-well, which dips below VSS on every carrier trough. Magic's
sky130 tech file extracts that diode only under the photodiode marker and gives a plain n-well capacitance to the
substrate, so LVS found one device more in the schematic than in the layout. Fix: the junction is a parasitic of
the drawn well, not a drawn device, so the LVS copies of the detector's and the top's schematics leave it out.
layout/draw.py measures XD1's well (5.30 um2, 9.22 um of edge) and writes the junction, and layout/wells.py adds
it to Magic's extraction of the detector, which signoff/demod.toml simulates as the project's own extraction.
That netlist is matched against the schematic with the junction, so the hand-sized XJ1 (128 um2) and the drawn
well (127.8 um2 with the edge folded in) are compared too.

Schmitt trigger: its drawn wiring makes the gap's end late at ss_cold
--------------------------------------------------------------------

Simulated from its extraction, the Schmitt trigger carried 5.5 fF of wiring on FC, its current-fed inner node,
and 6.5 fF on OUTB, with FC's met2 running 18 um beside RW, OUTB and IN (signoff extract of schmitt, every Cw on
the net summed). At ss_cold FC falls from the clamp level on about 7 nA at a gap's end, because the load cascode
leaves the four load units about 20 mV of VDS. GAP fell 715 ns after the gap ended (detector bench, ss_cold,
500 mV, fast range), the data-0 gaps read as data-1, and the chain lost 4 bits there.

Fix, in two parts. The signal devices now form one cluster in the order of their connections, with the VM well
at its right end, so FC carries 2.3 fF, OUTB 2.6 fF and IN 6.2 fF. That alone still lost 2 bits. One more load,
XLX (W/L 1/2, no cascode), joins FC while GAP is high through a switch at its source, so FC falls on about twice
the current at a gap's end. The chain then decoded every bit at ss_cold, 500 mV, fast range, with bit valid
249.5 ns after the gap end (signoff sim). The gap-state load also lowers the carrier-side threshold a little,
because it engages while GAP rises and opposes that transition: at tt the threshold moved from 353 to 347 mV
(Schmitt bench) and the data-0 gap start at 400 mV from 239 to 293 ns (detector bench). OUT now runs 14 um along
the lower edge to its pin and on to XLS, so GAP carries 5.0 fF instead of 1.4 fF (signoff extract of demod). The
attempts and their figures are in doc/attempts/schmitt_drawn.rst. XLX has since shrunk to about one unit's W/L,
and the cascode has widened (next note).

Schmitt trigger: the static band is under 30 mV at the ss corners
------------------------------------------------------------------

The Schmitt bench used to ramp IN over 4 us, faster than the trigger settles at nA bias, so it read each threshold
late and gave 88 to 161 mV. Ramped slowly enough that the figure no longer moves, the extracted cell gave 26.1 mV
at ss_cold and 28.0 mV at ff_hot_lv in the slow range. At ss_cold the cascode starves the load to about half its
current while XLX (then W/L 1/2) carried as much again, so four fingers balanced the loads only 5.5 mV over VM. At
ff, 70 C the clamp XK (pfet_01v8_lvt, 0.42/0.35) conducts near VSG 0 and took 43 nA at the skewed inverter's trip,
which pulled both thresholds under VM. There the chain read 011001 as 000000 in the slow range at 500 mV, because
the restore brought SIN back to VM inside each gap and GAP fell early.

Fix, in two steps. XLX at W 0.42, L 2 and XK at W 1.5, L 0.45 gave a band of 34.0 mV at its least, but FC then
fell on less current at a gap's end, and at ss_cold the data-0 peaks of the chain came within 9 mV of the trip
(chain, 500 mV, fast range, trip read where DEC rises in the data-1 gaps). The load cascode XLC is therefore wider
(W 1.3), so the starved load carries more at the ss corners, and XLX is W 0.42, L 1.5. The band is 37.6 mV at its
least (ss_cold, slow range, 8 ms ramp), the gap-side threshold sits over VM at every locked corner and crossing of
supply and temperature, the data-0 margin read the same way is 46 mV at ss_cold (61 mV before the change), and
the slow-range chain at ff, 1.15 V, 70 C decodes every bit. The attempts are in
doc/attempts/schmitt_static_band.rst.

Model: the front-end and ramp decks missed the chain's start-up
----------------------------------------------------------------

After the Schmitt fix the model bench's agreement at tt, 400 mV came out at 45.7 mV against the 15 mV limit,
where it had been 14.25 mV. The chain starts from carrier off. At carrier start the comparator tail's switching
kicks VBN, which moves VM, and the reset of VINT from its ceiling leaves VBP about 1 mV low for tens of us. The
front-end deck carried no integrator or comparator, so its first gaps started 80 ns before the chain's, and the
ramp deck started from rest, so its ramp ran 2 % slow with a deeper pedestal. The old agreement held only because
the two errors cancelled. Fix: the front-end deck carries the integrator, comparator and top-level wiring on the
bias lines, and the ramp deck starts from carrier off and places its gap where the chain's first data-1 gap
starts. The gap delays then agreed within 3 ns gap by gap, and the agreement came out at 3.1 mV (signoff sim of
the model bench at tt, on the first drawn fix).

Layout: the Schmitt trigger does not fit its area
-------------------------------------------------

The floorplan left the Schmitt trigger 30.5 x 9.7 um, but its two bias sources (3 um wide, 20 um long) take 7 um
of height and its 200 fF hold plate is 10.3 um square, so the cell came out 30.4 x 13.6 um and the core
59.24 x 63.92 um (signoff/core.toml). Fix: the Schmitt trigger now sits directly on the integrator, the logic rows
moved between the comparator and the mirror bank, and the strobe inverter moved into the corridor beside the
Schmitt trigger's output stage, which was redrawn at its right edge. The core is 59.05 x 59.99 um (signoff/core.toml,
drc, lvs and goals), and GAP carries 1.4 fF of wiring instead of 2.6 fF (signoff extract of demod).

Bias: a RANGE change needs about 100 us
---------------------------------------

After RANGE rises, VBP moves from 253.7 to 335.2 mV through the master diode's small conductance and several pF
of gate, and at tt it needs about 100 us to settle within 1 mV. The other bias lines, and other corners, take
longer. A slow data-0 gap 10.5 us after the change read as 1 (range_change case, tt, 500 mV, make crossings).
Fix: none in the circuit. RANGE is a static pin, and the README's pin table says so.

Front end: a threshold fixed against VSS cannot follow ENV
----------------------------------------------------------

The first cut fed ENV into an inverting six-transistor Schmitt trigger whose thresholds were fixed against VSS.
ENV's high level moved from 0.53 V at ss_cold to 1.0 V at tt (500 mV), and below a knee the bleed had to drag the
pump capacitors, so GAP rose 342 ns after the gap start at tt and 500 mV and never at ss_cold and 400 mV
(detector bench, first cut), and the chain lost 3 bits at tt and 5 at ss_cold at 500 mV (CI run of the first
cut). With its input parked inside its band at ff_hot, that Schmitt trigger drew 0.8 uW. Fix: ENV's edges are
coupled through a 20 fF MIM to SIN, the bleed is switched off in a gap, and a current-fed Schmitt trigger around a
VM replica holds the state (doc/attempts/front_end_B.rst); the chain then decodes every bit at 500 mV at every
corner in both ranges (CI run).

Model: a linear ramp and a lone detector gap missed the chain by 113 mV
-----------------------------------------------------------------------

The model's first cut took GAP's delays from one data-0 and one data-1 gap after a carrier-on lead-in, and the
peak as Iint t / Cint from the ramp's slope below 0.3 V. Against the chain at tt, 400 mV, fast range, its margins
were off by up to 113.1 mV (model bench, margin_error_mv). Two causes were found in the same run. The front end
marks its first gaps later than the following ones (data-0 start delay 359 ns on the chain's first gap, 193 to
203 ns on the later ones), and VINT's slope falls from 0.73 V/us below 0.3 V to 0.65 V/us above, once the
comparator pair takes its tail current. Fix: the model's front-end deck runs the chain's whole pattern, the model
predicts each gap from that gap's own delays, and the peak is read from VINT's step response in the integrator
bench. The error fell to 14.25 mV (model bench at tt).
