Crossings
=========

The locked corners move process, supply, temperature and the passives together. ss_cold is slow process at
1.15 V and 0 C with high resistors and MIM, and ff_hot is fast process at 1.25 V and 70 C with low ones. A block
that depends on only one of these can therefore meet every locked corner and still fail inside the
specification's ranges. The crossings pull them apart. Each block's bench runs at the six crossing corners
below, and the whole chain runs four limit cases that no CI bench holds: a large carrier at ff_hot, a long
carrier-off, a RANGE change and a power-up.

===========  =======  =====  ====  =================
corner       process  VDD    temp  resistors and MIM
===========  =======  =====  ====  =================
ss_cold_hv   ss       1.25   0     high
ff_hot_lv    ff       1.15   70    low
sf           sf       1.2    27    nominal
fs           fs       1.2    27    nominal
ss_cap_low   ss       1.15   0     low
ff_cap_high  ff       1.25   70    high
===========  =======  =====  ====  =================

The chain's limit cases run at tt and ff_hot. crossings/crossings.toml holds the corners, the benches and the rows
that the block benches are held to, which are the rows and limits that signoff/demod.toml holds them to at
the locked corners.

Running the crossings
---------------------

You run everything with::

   make crossings

It remakes the GDS, runs the Schmitt, margin and detector benches at the crossing corners on two cores each,
and then starts the chain's limit cases, at most ``CROSSINGS_JOBS`` (default 3) at a time, with the power-up
case last. The block benches take about 20 minutes and the first three chain cases 3 to 8 minutes of one core
each. The power-up case takes about 2 hours, since the chain runs take 12 to 16 s of CPU a simulated
microsecond (sim_cpu_s of the CI run) and this case simulates 505 us. Each bench or case writes its log to
build/crossings/NAME.log and its runs to build/crossings/NAME/. A single case can be run alone, for example
``make crossing-carrier_off``.
The target exits non-zero when a row is missed or a run fails, and the log says which.

In the runs on this page the mirror bank, the integrator and the comparator are simulated from their extraction
(capacitance only), the envelope detector and the Schmitt trigger are schematics, and the kit cells are the kit's
own netlists. Every figure comes from the runs that ``make crossings`` makes, on the netlists of commit 61a95a2,
except where a hand run is named and the power-up case, which ran on commit f9ecc5d. crossings/crossings.toml now
simulates every block from its extraction, as signoff/demod.toml does, and the Schmitt trigger has since gained
its gap-state load and a compact layout (doc/attempts/schmitt_drawn.rst). make crossings has not been run on that
design, so the figures here are the earlier design's.

Block benches at the crossings
------------------------------

Schmitt trigger
~~~~~~~~~~~~~~~

benches/schmitt.sp, a 0.2 to 1.0 V triangle over 4 us through 10 kohm, fast-range bias. The Schmitt is a
schematic and the mirror bank is extracted. The row is hysteresis, at least 30 mV.

===========  ==========  ===========  ============  ==============
corner       hysteresis  low thresh.  high thresh.  band centre
                                                    less VM
===========  ==========  ===========  ============  ==============
ss_cold_hv   152.6       386.9        539.4         20.8
ff_hot_lv    46.2        433.8        480.0         -68.7
sf           158.4       271.3        429.6         -8.9
fs           63.9        338.7        402.7         -162.1
ss_cap_low   162.4       277.7        440.1         11.9
ff_cap_high  91.3        539.7        631.0         -39.5
===========  ==========  ===========  ============  ==============

All figures are in mV. The row is met at every crossing, at worst 46.2 mV at ff_hot_lv. At fs the band sits
162 mV under VM, which the detector bench shows to matter (see Misses).

Decision margin
~~~~~~~~~~~~~~~

benches/margin.sp, the mirror bank, integrator and comparator from their extraction, driven by a real-edged
gap pulse. Each figure is the mean less 3 sigma of 30 mismatch samples (fixed seed), in mV. The rows are
margin_data0 and margin_data1, at least 30 mV, in both ranges.

===========  ===========  ===========  ===========  ===========  ===========
corner       data-0 fast  data-0 slow  data-1 fast  data-1 slow  tail VDS
                                                                 fast
===========  ===========  ===========  ===========  ===========  ===========
ss_cold_hv   154.8        151.3        43.0         50.9         61 to 86
ff_hot_lv    104.1        101.8        101.2        116.8        145 to 177
sf           124.2        124.2        68.9         83.6         114 to 147
fs           124.7        125.7        78.0         85.8         69 to 94
ss_cap_low   106.2        90.5         96.7         117.2        44 to 61
ff_cap_high  163.2        162.3        37.5         42.2         178 to 210
===========  ===========  ===========  ===========  ===========  ===========

Both rows are met at every crossing. The data-1 margin is smallest where high MIM meets 1.25 V, 37.5 mV at
ff_cap_high and 43.0 mV at ss_cold_hv (fast range). There the high MIM slows the ramp while VTH, a third of
VDD, sits at its highest: in the run without mismatch at ff_cap_high the data-1 peak is 552 mV against a trip of
494 mV, where ff_hot_lv gives 583 and 457 mV. The last column is the comparator tail's VDS at the trip over the
30 samples. It is least at ss_cap_low, 44 to 61 mV, under the 4 UT (94 mV at 0 C) that saturation needs, and
the margins are met there all the same.

Detector
~~~~~~~~

benches/detector.sp, the envelope detector and the Schmitt trigger as schematics with the extracted mirror bank,
one symbol of carrier from carrier-off, then a data-0 gap and a data-1 gap, fast range. Delays and width errors
are in ns, the front end's current in nA and ENV's level before the first gap in mV. "none" marks a gap edge
that GAP never showed.

=================  =====  =====  =====  =====  ======  ======  =======  ========
run                gap0   gap1   end0   end1   width0  width1  current  ENV high
=================  =====  =====  =====  =====  ======  ======  =======  ========
limit              100    100    80     80     +-30    +-30    50
ss_cold_hv 400     69.7   none   498.0  none   428.3   none    36.2     95
ss_cold_hv 500     78.7   54.9   190.7  182.7  112.0   127.8   37.2     405
ff_hot_lv 400      88.6   79.7   -2.3   -4.2   -90.8   -83.9   103.7    887
ff_hot_lv 500      61.1   55.7   -1.6   -4.1   -62.8   -59.7   105.7    1207
sf 400             none   none   none   none   none    none    29.3     119
sf 500             128.3  100.8  103.6  101.4  -24.6   0.5     43.1     453
fs 400             none   none   none   none   none    none    36.8     862
fs 500             119.7  114.4  none   none   none    none    48.2     1186
ss_cap_low 400     none   none   none   none   none    none    27.1     61
ss_cap_low 500     88.0   69.9   205.7  193.0   117.7   123.1   35.5     382
ff_cap_high 400    77.3   68.9   20.5   17.4   -56.8   -51.5   131.7    902
ff_cap_high 500    55.5   49.6   17.8   13.7   -37.7   -35.9   128.4    1226
=================  =====  =====  =====  =====  ======  ======  =======  ========

Only ff_hot_lv and ff_cap_high detect every gap edge at both amplitudes, and both miss the current and the
width rows.

Chain limit cases
-----------------

Each case runs the whole demodulator (spice/demod.spice) with the carrier through 50 ohm and a decoder flop on
BIT, and benches/chain_post.py reads the bits at DCLK. Every case is held to 0 bit errors and, except
range_change, whose slow gaps the limit does not cover, to a t_valid (BIT settled after the gap's end) of at
most 500 ns. The gap delays are printed beside the detector rows' limits, 100 ns for GAP's
rise after a gap starts and 80 ns for its fall after a gap ends, which hold for the fast range only. Each delay
is the worst over the case's gaps.

============  ===================================  ======  =======  ======  =======  =====  =====
case          run                                  sent    read     bit     t_valid  gap    gap
                                                                    errors           delay  end
============  ===================================  ======  =======  ======  =======  =====  =====
chain_550mv   chain, ff_hot, 550 mV, fast range    011001  011001   0       14.5     66.5   13.7
carrier_off   carrier_off, tt, 500 mV, fast range  101     101      0       67.5     122.0  65.1
range_change  range_change, tt, 500 mV, fast       0101    0111     1       66.5     122.2  151.0
              range then slow
power_up      power_up, tt, 500 mV, fast range,    01      01       1       83.5     121.7  92.2
              first gap 500 us after VDD rises
============  ===================================  ======  =======  ======  =======  =====  =====

Times are in ns. The cases print these figures too:

* power_up: both bits after the bias has settled are read right, but STROBE rose at 3.2 us, as VDD came up, and
  once more at 379.6 us, before the bias had settled within 1 mV, with no gap on RF. The chain allows one
  start-up capture ahead of the first gap and counts the second as the bit error. A decoder must therefore ignore
  the captures until the bias and VTH have settled (see Bias start-up). DEC settles 186.2 ns before the capture, DCLK rises 7.0 ns after BIT, and
  the case took 5035 s of CPU.

* chain_550mv: ENV sits at 1357 mV, above VDD. The supply power is 460.6 nW (no power row holds at ff_hot),
  DEC settles 211.3 ns before the capture, DCLK rises 3.0 ns after BIT, and VBN moves 21.1 mV at a gap
  edge.
* carrier_off: the 30 us carrier-off is itself read as a data-1 gap, as a 30 us gap must be. The data-0 gap
  right after it rises 110.7 ns after its start and the data-1 gap 88.7 ns; the 122.0 ns belongs to the
  carrier-off's own start, one symbol after carrier start. VBN moves 21.4 mV and VBP 1.4 mV at a gap edge,
  and every bit after the off spell is read right.
* range_change: RANGE rises 1 us after the second fast gap ends, 10.5 us ahead of the first slow gap. The
  fast gaps rise 122.2 and 91.4 ns after their starts, and the slow gaps' ends (139 and 151 ns) belong to the
  slow range, whose edges are 200 ns.

Bias start-up
~~~~~~~~~~~~~

benches/limits/bias_startup.sp ramps VDD and the 5 nA reference from 0 over 5 us with the extracted mirror bank,
integrator and comparator on the bias lines, fast range, and prints when each line, and the comparator's threshold
VTH, last crosses 1 mV from its level at 3 ms. The table comes from ``signoff sim crossings/crossings.toml
bias_startup`` on the netlists of commit 3b0cc7e.

===========  ==========  ==========  ==========  ==========  ==========  ==========
corner       VBP settle  VBN settle  VTH settle  VBP level   VBN level   VTH level
===========  ==========  ==========  ==========  ==========  ==========  ==========
tt           492.9       485.2       50.3        253.7       453.1       400.0
ss_cold      515.0       507.7       1500.2      141.0       501.3       383.3
ss_cold_hv   514.5       507.3       725.7       241.0       501.3       416.7
ff_hot_lv    463.4       456.6       10.9        296.3       388.0       383.3
===========  ==========  ==========  ==========  ==========  ==========  ==========

Settle times are in us and levels in mV. VTH settles late when cold, because its divider of long pfet_01v8_lvt
diodes passes little current at 0 C. At ss_cold it is still 44.6 mV low at 500 us, which takes most of the
data-0 margin, so RST_N must be held for 1.5 ms after power-up at 0 C. The power-up case waits 500 us
(``TWAIT`` in the Makefile) before its first gap, which covers VBP, VBN and VTH at tt, the corner it runs at.

Misses
------

* Detector, ss_cold_hv and ss_cap_low at 400 mV: the ladder gives ENV 95 and 61 mV, so the data-1 gap is never
  seen (ss_cold_hv) or no gap at all (ss_cap_low). 400 mV is held at typical alone by the decode rows, but the
  detector rows ask for it at every corner.
* Detector, sf at 400 mV: ENV reaches only 119 mV and no gap is seen. At 500 mV ENV is 453 mV and GAP rises
  128.3 ns (data-0) and 100.8 ns (data-1) after the gap starts and falls 103.6 and 101.4 ns after it ends,
  against 100 and 80 ns.
* Detector, fs: at 400 mV no gap is seen although ENV is 862 mV. At 500 mV GAP rises 119.7 and 114.4 ns after
  each gap starts and falls again 144 and 149 ns later, long before the carrier returns, so GAP is about as
  wide for a data-1 gap as for a data-0 gap (hand run of the fs, 500 mV deck with GAP, SIN, VM and ENV
  written out). In the gap SIN falls 87 mV under VM and the restore pulls it back while ENV is still low. The
  Schmitt bench puts the band's centre 162 mV under VM at fs, against -69 to +21 mV at the other crossings.
* Detector, ss_cold_hv and ss_cap_low at 500 mV: GAP falls 183 to 206 ns after each gap ends against 80 ns,
  so GAP is 112 to 128 ns too wide against 30 ns. ss_cold_hv at 400 mV shows 498 ns for the data-0 gap.
* Detector, ff_hot_lv and ff_cap_high: the front end draws 103.7 to 131.7 nA against 50 nA, the ff_hot miss
  that doc/attempts/front_end_B.rst traces to ENV's droop in a gap pulling SIN and VM down. GAP rises 50 to
  89 ns late but falls within 21 ns of the gap's end, so it is 36 to 91 ns short against 30 ns.
* Chain, range_change (tt, 500 mV): the first slow-range data-0 gap reads as 1. After RANGE rises, VBP needs
  about 100 us to settle within 1 mV of its slow-range level (335.2 mV from 253.7 mV, hand run of
  benches/limits/bias_startup.sp at tt with RANGE stepped to VDD at 1 ms). At the first slow gap, 10.5 us after
  the switch, VBP is at 288.7 mV, so the integrator still runs faster than the slow range's current: VINT
  reaches 645 mV and DEC rises 1.36 us into the 2 us gap. The data-1 gap after it, 20.5 us after the switch,
  reads right. RANGE is a static pin, so this case says that the first slow symbols after a range change
  cannot be trusted for about 100 us at tt. The other bias lines, and other corners, take longer.
* Chain, carrier_off and range_change (tt, 500 mV): GAP rises 122.0 and 122.2 ns after the start of the first
  gap after carrier start, and 110.7 ns after the data-0 gap that follows the carrier-off, against the
  detector rows' 100 ns. The other fast-range gaps rise 88.7 and 91.4 ns after their starts. Every bit is
  read right in carrier_off.

Not run
-------

* The parasitic npn run at 500 and 550 mV at ff_hot (review finding R7) was not made, because the ladder's
  pfet_01v8_lvt diodes use no deep n-well. Only XD1's n-well dips below VSS on each carrier trough. The kit
  has no model for an n-well's junction to the substrate, so the netlist carries the ps2dn diode XJ1 as its
  stand-in, and chain_550mv runs with it.
* Mismatch was run on the margin bench alone. The Schmitt and detector figures are single runs.
* The detector bench ran in the fast range only. Each chain limit case ran at the one corner in its table
  row, so the power-up case and the carrier-off ran at tt alone.
