Crossings
=========

The locked corners move process, supply, temperature and the passives together. ss_cold is slow process at
1.15 V and 0 C with high resistors and MIM, and ff_hot is fast process at 1.25 V and 70 C with low ones. A block
that depends on only one of these can therefore meet every locked corner and still fail inside the
specification's ranges. The crossings pull them apart. Each block's bench runs at the seven crossing corners
below, and the whole chain runs five limit cases that no CI bench holds: a large carrier at ff_hot, the slow range at
ff_hot_lv, a long carrier-off, a RANGE change and a power-up.

===========  =======  =====  ====  =================
corner       process  VDD    temp  resistors and MIM
===========  =======  =====  ====  =================
ss_cold_hv   ss       1.25   0     high
ff_hot_lv    ff       1.15   70    low
ss_hot_hv    ss       1.25   70    nominal
sf           sf       1.2    27    nominal
fs           fs       1.2    27    nominal
ss_cap_low   ss       1.15   0     low
ff_cap_high  ff       1.25   70    high
===========  =======  =====  ====  =================

The chain's limit cases run at tt, ff_hot and ff_hot_lv. crossings/crossings.toml holds the corners, the benches and the rows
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

Every block is simulated from its extraction (capacitance only), the envelope detector with XD1's well junction
added, and the kit cells are the kit's own netlists. The Schmitt and detector benches and the chain cases at
ff_hot_lv in the slow range and at ss_hot_hv ran with ``signoff sim crossings/crossings.toml`` on the netlists of
commit c84b568, which resized the Schmitt trigger's load cascode, gap-state load and clamp, the Schmitt bench with
its 8 ms ramp. The margin bench and the other chain
cases ran with ``make crossings`` on earlier designs (commit 61a95a2, the power-up case on commit f9ecc5d), with the
envelope detector and the Schmitt trigger as schematics, before the gap-state load and the compact Schmitt layout.
The mirror bank, integrator and comparator that the margin bench holds have not changed since.

Block benches at the crossings
------------------------------

Schmitt trigger
~~~~~~~~~~~~~~~

benches/schmitt.sp, a 0.2 to 1.0 V triangle over 8 ms through 10 kohm, slow enough that halving its rate moves
the band by under 1 mV, so the thresholds are the static ones. Both ranges' bias is run. The row is hysteresis,
at least 30 mV. The gap and carrier sides are the thresholds less VM of an idle copy, which the ramp does not drag.
The locked corners are in the table too.

===========  =====  ==========  ===========  ============  =========  ============
corner       range  hysteresis  low thresh.  high thresh.  gap side   carrier side
===========  =====  ==========  ===========  ============  =========  ============
tt           fast   57.6        405.5        463.1         25.0       -32.6
tt           slow   51.3        480.1        531.5         24.2       -27.1
ss_cold      fast   40.6        313.4        353.9         6.5        -34.1
ss_cold      slow   37.6        385.4        423.0         15.6       -21.9
ff_hot       fast   54.4        593.0        647.3         22.5       -31.9
ff_hot       slow   44.3        675.1        719.5         23.3       -21.0
ss_cold_hv   fast   41.5        417.2        458.7         16.2       -25.3
ss_cold_hv   slow   38.4        489.3        527.6         21.5       -16.9
ff_hot_lv    fast   51.8        487.4        539.1         13.3       -38.5
ff_hot_lv    slow   39.1        573.1        612.2         15.1       -24.0
ss_hot_hv    fast   52.8        542.3        595.1         27.3       -25.5
ss_hot_hv    slow   47.8        620.2        668.0         31.6       -16.1
sf           fast   54.7        319.7        374.4         14.5       -40.2
sf           slow   48.8        394.0        442.8         17.0       -31.7
fs           fast   83.8        428.0        511.8         -21.1      -104.9
fs           slow   65.2        524.6        589.9         -12.7      -77.9
ss_cap_low   fast   40.6        313.3        354.0         6.5        -34.1
ss_cap_low   slow   37.6        385.4        423.0         15.7       -21.9
ff_cap_high  fast   54.3        593.1        647.3         22.5       -31.8
ff_cap_high  slow   43.7        675.7        719.5         23.3       -20.4
===========  =====  ==========  ===========  ============  =========  ============

All figures are in mV. The row is met everywhere, at worst 37.6 mV at ss_cold and ss_cap_low in the slow range.
The gap side sits over VM at every corner but fs, where the band sits 63 mV under VM (fast range), against
171 mV before the clamp was resized.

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

benches/detector.sp, the mirror bank, envelope detector and Schmitt trigger from their extraction, one symbol of
carrier from carrier-off, then a data-0 gap and a data-1 gap, fast range. Delays and width errors are in ns, the
front end's current in nA and ENV's level before the first gap in mV. "none" marks a gap edge that GAP never
showed.

=================  =====  =====  =====  =====  ======  ======  =======  ========
run                gap0   gap1   end0   end1   width0  width1  current  ENV high
=================  =====  =====  =====  =====  ======  ======  =======  ========
limit              100    100    80     80     +-30    +-30    50
ss_cold_hv 400     none   none   none   none   none    none    30.4     48
ss_cold_hv 500     182.8  135.3  246.7  243.8  63.9    108.5   38.7     342
ff_hot_lv 400      323.1  259.1  43.6   43.7   -279.4  -215.5  76.4     820
ff_hot_lv 500      161.8  147.3  42.6   40.2   -119.2  -107.1  79.9     1120
ss_hot_hv 400      167.6  131.8  184.0  183.9  16.5    52.1    44.2     380
ss_hot_hv 500      203.9  127.6  156.1  163.0  -47.8   35.4    42.7     693
sf 400             none   none   none   none   none    none    29.3     74
sf 500             226.1  198.7  159.1  149.6  -67.0   -49.1   41.7     376
fs 400             308.7  242.8  34.4   27.0   -274.3  -215.8  46.2     809
fs 500             171.5  150.5  42.5   30.8   -129.0  -119.7  50.9     1116
ss_cap_low 400     none   none   none   none   none    none    28.8     38
ss_cap_low 500     195.9  168.4  280.5  262.6  84.6    94.2    36.8     309
ff_cap_high 400    217.2  182.9  69.5   67.2   -147.7  -115.7  95.5     849
ff_cap_high 500    136.6  122.0  66.1   62.0   -70.5   -60.0   95.7     1157
=================  =====  =====  =====  =====  ======  ======  =======  ========

At 400 mV the ladder leaves ENV at 38 to 74 mV at ss_cold_hv, sf and ss_cap_low, and no gap is seen; 400 mV is
held at typical alone by the decode rows. Every other run marks every gap edge, fs included, which before the
clamp was resized showed no gap at 400 mV and a GAP that fell inside each gap at 500 mV. The starts, ends, widths
and current miss the detector rows as they do at the locked corners. The ends are latest where the load cascode
starves the load (244 to 281 ns at ss_cold_hv and ss_cap_low, 500 mV).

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
chain_slow    chain, ff_hot_lv, 500 mV, slow       011001  011001   0       108.5    198.1  104.5
              range
carrier_off   carrier_off, tt, 500 mV, fast range  101     101      0       67.5     122.0  65.1
range_change  range_change, tt, 500 mV, fast       0101    0111     1       66.5     122.2  151.0
              range then slow
power_up      power_up, tt, 500 mV, fast range,    01      01       1       83.5     121.7  92.2
              first gap 500 us after VDD rises
============  ===================================  ======  =======  ======  =======  =====  =====

Times are in ns. chain_slow is make's case chain_slow_ff_low_supply. It ran on commit c84b568 and the other cases on the earlier designs named above.
The cases print these figures too:

* chain_slow: this case failed before the Schmitt trigger's clamp and gap-state load were resized,
  reading 011001 as 000000 with 38 bit errors that count the extra captures (netlists of commit 3b0cc7e), because
  GAP fell inside each gap once the restore brought SIN back to VM. The resize mends it. DEC settles 1185.5 ns
  before the capture, DCLK rises 4.0 ns after BIT, and the case took 816 s of CPU. Its t_valid spans slow-range
  gaps, which the 500 ns limit does not cover.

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

* Chain at ss_hot_hv, 500 mV, fast range (commit c84b568): every bit is read right with t_valid 178.5 ns, but
  DCLK rises only 1.01 ns after BIT settles, under the 1.99 ns that the decoder flow's SDC takes as the least
  lead. The decoder's first flop needs 0.25 ns of setup there on transistors (flop_setup bench, against 0.35 ns
  at ss_cold_hv and 0.19 ns at tt), so the capture holds, but the flow's input delay is optimistic at this
  crossing. Listed in signoff/pending (dclk_lead_ss_hot).
* Detector: see the Detector section. No gap is seen at 400 mV where ENV stays under 75 mV, and the starts, ends,
  widths and front-end current miss their rows at every crossing, as at the locked corners.
* Chain, range_change (tt, 500 mV, earlier design): the first slow-range data-0 gap reads as 1. After RANGE rises, VBP needs
  about 100 us to settle within 1 mV of its slow-range level (335.2 mV from 253.7 mV, hand run of
  benches/limits/bias_startup.sp at tt with RANGE stepped to VDD at 1 ms). At the first slow gap, 10.5 us after
  the switch, VBP is at 288.7 mV, so the integrator still runs faster than the slow range's current: VINT
  reaches 645 mV and DEC rises 1.36 us into the 2 us gap. The data-1 gap after it, 20.5 us after the switch,
  reads right. RANGE is a static pin, so this case says that the first slow symbols after a range change
  cannot be trusted for about 100 us at tt. The other bias lines, and other corners, take longer.
* Chain, carrier_off and range_change (tt, 500 mV, earlier design): GAP rises 122.0 and 122.2 ns after the start of the first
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
* The margin bench and the chain cases chain_550mv, carrier_off, range_change and power_up were not rerun after
  the Schmitt trigger's resize.
