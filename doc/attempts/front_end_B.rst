Front end, design B: edge coupling to a Schmitt around VM
=========================================================

Design
------

The ladder keeps its two Dickson stages of pfet_01v8_lvt diodes, with larger pumps (200 fF at XC1 and XC2,
50 fF at XC3) and a narrow last diode (w = 0.42 um). The ENV clamp is gone. The bleed is 8 Iu from VBL with a
switch at its source, opened by STROBE while GAP is high, and a trickle of about Iu/5 stays on. ENV drives SIN
through a 20 fF cap_mim_m3_1.

The Schmitt (spice/schmitt.spice, ports IN OUT VBP VBN VDD VSS) works around VM, the gate voltage of an hvt
pfet replica finger at 2 Iu. Its input is one finger (2 Iu at VM) against a 4 Iu load from its own bias line
VBNL; in a gap three more fingers join through XSW, so the static thresholds sit near VM - 42 mV and
VM + 42 mV. A series pair of lvt devices biased from VM returns SIN to VM with at most 2 Iu, twice that
while GAP is high, and a weak pfet drains SIN when it stands far above VM after power-up. A clamp holds the
finger node FC one VSG above VM in a gap, and two inverters (the first skewed) give GAP. The Schmitt draws
about 5 Iu with the carrier on.

The detector bench (benches/detector.sp) drives one symbol of carrier from carrier-off, a data-0 gap, a data-1
gap and one more symbol, and measures the detector and Schmitt on their own supply. The Schmitt bench carries
an idle copy of the Schmitt, whose VM is read as the reference, because the triangle drags the device's own VM
through its restore. You run every figure below with::

   signoff sim signoff/demod.toml detector --corner CORNER --at amp=AMP --at range=RANGE --out DIR

on commit 16bb298 (schematic, fast range unless marked). A gap that GAP never marks prints no number
("none").

Results
-------

Delays and errors in ns, levels in mV, currents in nA. Targets: gap delay at most 100, end delay at most 80,
width error spread at most 60 over the six target runs, front-end current at most 50.

=============  =====  =====  =====  =====  =====  =====  =======  ========  ========  ===  ======  ===========
run            gap0   end0   gap1   end1   err0   err1   fe_cur   env_high  sin_rest  VM   ripple  schmitt_rest
=============  =====  =====  =====  =====  =====  =====  =======  ========  ========  ===  ======  ===========
tt 400         94     82     81     77     -12    -4     45       555       455       450  15      26
tt 500         82     77     70     69     -5     -1     50       898       457       450  19      26
ss_cold 400    none   none   none   none   none   none   21       75        403       376  13      19
ss_cold 500    200    195    121    230    -5     108    30       403       507       382  24      14
ff_hot 400     55     32     51     22     -23    -29    123      887       629       630  17      32
ff_hot 500     42     33     39     20     -9     -19    140      1207      629       631  21      32
=============  =====  =====  =====  =====  =====  =====  =======  ========  ========  ===  ======  ===========

Records:

=================  =====  =====  =====  =====  =====  =====  =======  ========
run                gap0   end0   gap1   end1   err0   err1   fe_cur   env_high
=================  =====  =====  =====  =====  =====  =====  =======  ========
tt 300             126    103    108    99     -22    -9     42       222
ss_cold 300        none   none   none   none   none   none   22       5
ff_hot 300         83     32     76     27     -51    -49    128      576
ff_hot 550         37     33     35     20     -4     -15    161      1370
tt 400, slow       228    263    200    238    35     37     15       775
=================  =====  =====  =====  =====  =====  =====  =======  ========

The Schmitt bench (benches/schmitt.sp, 0.2 to 1.0 V triangle over 4 us through 10 kohm) gives a hysteresis
of 128 mV (tt), 164 mV (ss_cold) and 98 mV (ff_hot); the band's centre sits 12, 13 and 36 mV under VM, which
includes the lag of the slow ramp. With IN parked at 1.0 V it draws 30, 17 and 15 nA. With IN parked at 0.2 V,
far under VM, the fingers and the clamp draw 1.45 uA (tt) and 5.8 uA (ff_hot), so SIN must never rest there.
With SIN at rest inside the band the Schmitt draws 32 nA at ff_hot (detector bench, schmitt_rest).

What is met and what is missed
------------------------------

At tt and ff_hot every gap delay is met and the width errors span -29 to -1 ns. The end delay misses by 2 ns
at tt and 400 mV (data-0 gap). The whole target set misses the spread (-29 to 108 ns) because of ss_cold.

* ss_cold 400 mV: the ladder gives 75 mV of ENV, so no gap is detected. Larger pumps and a lighter bleed raised
  ENV at ss_cold and 500 mV from 0.29 V (64 fF pumps, 12 Iu) to 0.40 V, but at 400 mV each diode still needs
  most of the amplitude.
* ss_cold 500 mV: SIN is still 125 mV above VM at the first gap, because ENV's rise at power-up kicks SIN up
  and the restore at 2 Iu, with the kick clamp weak at 0 C, has not brought it back after one symbol. The
  Schmitt is slow there too: FC takes about 100 ns to reach the skewed inverter.
* ff_hot: 123 to 161 nA, against 50. In a gap ENV droops about 0.8 mV/ns through the last diode's reverse
  leakage, which pulls about 16 nA out of SIN through the coupling cap. That is more than VM's 2 Iu replica can
  give, so VM and SIN sag about 100 mV and the fingers' excess runs through the clamp XK: 0.53 uA averaged over
  2.6 to 2.95 us of the data-0 gap at 500 mV (hand run), against 79 nA in the skewed inverter.
* tt ends: FC must fall from the clamp level to the skewed inverter's threshold at the 4 Iu load current.
* ss_cold ends: the load cascode XLC leaves the load units about 20 mV, so the load carries about 12 nA
  instead of 20 nA and FC falls slowly.
* slow range: 15 nA against a quarter of 50 nA; the delays are within four times the fast limits.

Variants tried
--------------

All were run at tt and 400 mV on hand-run copies of the detector deck (same models and corner header as
signoff sim) unless noted. Delays in ns as gap0 / end0, gap1 / end1.

==================================================  ===========================  ==============================
variant                                             figures                      cause of the miss
==================================================  ===========================  ==============================
First build: cascoded 8 Iu bleed, 15 fF coupling,   no GAP; SIN fell 110 mV for  the restore current ran into
exponential restore from SIN to the replica node    430 mV of ENV                VM (about 7 Mohm), which
                                                                                 followed SIN down
200 fF hold on VM, restore limited to 2 Iu,         120 / 246, 104 / 235, 36 nA  band about 160 mV on the
replica-size fingers, load units caught at NT       (c7d4c79, signoff sim)       Schmitt bench; the output node
                                                                                 dragged the load units' drains
Load on its own line VBNL, 12 Iu bleed, 4 Iu        158 / 191, 134 / 182, 57 nA; ENV too low at ss_cold with
restore, hvt output inverter                        ss_cold 400: ENV 35 mV;      12 Iu; the skewed inverter's
                                                    ff_hot 500: 184 nA           crowbar at ff_hot
                                                    (66d9321, signoff sim)
Load cascode gated from VBNL, bleed switched at     89 / 89, 69 / 79, 54 nA      the fingers' excess in a gap
its source, clamp at FC (ec496e3)                                                and SIN's dips drew tens of nA
Clamp current capped at 6 Iu, skewed inverter's     83 / 75, 68 / 39, 51 nA;     ENV droops through the last
threshold raised, 200 fF pumps, kick clamp          ff_hot 500: 36 / 88, 78 nA   diode's leakage at ff_hot, so
                                                                                 SIN sat 220 mV under VM and
                                                                                 FC rose to VDD
Gap-state restore plus a 16 Iu limiter on the       109 / 25, 95 / 22, 70 nA;    drop and body effect at the
fingers' source                                     ff_hot 500: 428 nA           limiter; the ff_hot current was
                                                                                 the skewed inverter's crowbar
Gap-state restore of 6 Iu (e4f7fbf)                 96 / 93, 81 / 88, 44 nA;     the strong restore ate half of
                                                    tt 500: 84 / 85, 71 / 77;    SIN's rise at a gap's end
                                                    ff_hot 500: 127 nA
                                                    (signoff sim)
Six load units and six fingers                      110 / 93, 93 / 86, 50 nA     more finger capacitance at SIN
                                                                                 and FC
XLC four times wider                                140 / 85, 122 / 78;          FC drags NT and the units again
                                                    ss_cold 500: 336 / 156       at a gap's start
Final netlist with regular-Vt fingers (VM 45 mV     93 / 76, 79 / 73, 52 nA;     the skewed inverter's pfet
higher at ss_cold) and a regular pfet in the        ff_hot 500: 321 nA;          conducts at the clamp level
skewed inverter                                     ss_cold 500: 123 / 156       at 70 C
==================================================  ===========================  ==============================

The restore target that follows the state (SIN returned just on the carrier side of the threshold with the
carrier on and just on the gap side in a gap) was not built. The gap-state restore above only changes the
restore's strength with GAP, not its target.

Not run
-------

The 30 us carrier-off case, a RANGE change, power-up with VDD ramping, the crossings and the mismatch run were
not run. PEAK does not exist in design B, so no droop figure applies. The kit's n-well junction at XD1 is the
deep n-well model with the well's edge folded into its area (see the netlist), because ngspice stops on the
sidewall term.
