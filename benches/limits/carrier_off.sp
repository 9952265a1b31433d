* Chain after a 30 us carrier-off

.include ../../spice/mirror_bank.spice
.include ../../spice/envelope_detector.spice
.include ../../spice/schmitt.spice
.include ../../spice/integrator.spice
.include ../../spice/comparator.spice
.include ../../spice/demod.spice

.param vdd=1.2 amp=0.5 range=0

* timing of the range
.param stretch={1+3*range}
.param tsym={2.5u*stretch} tedge={50n*stretch} half={tedge/2}
.param wide0={0.5u*stretch} wide1={1.0u*stretch}
.param toff=30u

* carrier off for 30 us after one symbol, then a data-0 and a data-1 symbol
.param g1={tsym} e1={g1+toff}
.param g2={e1+tsym} e2={g2+wide0}
.param g3={g2+tsym} e3={g3+wide1}
.param tstop={g3+tsym}

* carrier envelope; the off spell has no residual carrier
Venvelope envelope 0 pwl(0 0 {tedge} 1
+ {g1-half} 1 {g1+half} 0 {e1-half} 0 {e1+half} 1
+ {g2-half} 1 {g2+half} 0.1 {e2-half} 0.1 {e2+half} 1
+ {g3-half} 1 {g3+half} 0.1 {e3-half} 0.1 {e3+half} 1)

* 900 MHz carrier through the antenna's 50 ohm
Bcarrier carrier 0 V={amp}*v(envelope)*sin(2*3.141592653589793*900e6*time)
Rsource carrier rf 50

* supplies, reference and range pin
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Iref iref 0 5n
Vrange range 0 {range*vdd}

xdemod rf iref range bit strobe dclk vdd 0 demod
xnext dclk bit 0 0 vload vload next sky130_fd_sc_hd__dfxtp_1

.tran 1n {tstop} 0 111p

.save v(envelope) v(strobe) v(bit) v(dclk) v(xdemod.xdetector.env) v(xdemod.gap) v(xdemod.dec) v(xdemod.vint)
+ v(xdemod.vbn) v(xdemod.vbp) v(iref)

.control
run
rusage time
linearize v(envelope) v(strobe) v(bit) v(dclk) v(xdemod.xdetector.env) v(xdemod.gap) v(xdemod.dec) v(xdemod.vint) v(xdemod.vbn) v(xdemod.vbp) v(iref)
set wr_singlescale
set wr_vecnames
wrdata chain.dat v(envelope) v(strobe) v(bit) v(dclk) v(xdemod.xdetector.env) v(xdemod.gap) v(xdemod.dec) v(xdemod.vint) v(xdemod.vbn) v(xdemod.vbp) v(iref)
* Leave here, or batch mode runs the transient a second time.
quit
.endc
