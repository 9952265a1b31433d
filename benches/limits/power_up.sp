* Chain from power-up, first gaps after the bias has settled

.include ../../spice/mirror_bank.spice
.include ../../spice/envelope_detector.spice
.include ../../spice/schmitt.spice
.include ../../spice/integrator.spice
.include ../../spice/comparator.spice
.include ../../spice/demod.spice

.param vdd=1.2 amp=0.5 range=0

* timing of the range; twait is the bias start-up time from bias_startup.sp
.param stretch={1+3*range}
.param tsym={2.5u*stretch} tedge={50n*stretch} half={tedge/2}
.param wide0={0.5u*stretch} wide1={1.0u*stretch}
.param tramp=5u twait=500u
.param g1={twait} e1={g1+wide0}
.param g2={g1+tsym} e2={g2+wide1}
.param tstop={g2+tsym}

* supply, reference and carrier rise together over 5 us
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vload vload 0 pwl(0 0 {tramp} {vdd})
Iref iref 0 pwl(0 0 {tramp} 5n)
Vrange range 0 {range*vdd}
Venvelope envelope 0 pwl(0 0 {tramp} 1
+ {g1-half} 1 {g1+half} 0.1 {e1-half} 0.1 {e1+half} 1
+ {g2-half} 1 {g2+half} 0.1 {e2-half} 0.1 {e2+half} 1)

* 900 MHz carrier through the antenna's 50 ohm
Bcarrier carrier 0 V={amp}*v(envelope)*sin(2*3.141592653589793*900e6*time)
Rsource carrier rf 50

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
