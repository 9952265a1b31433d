* Demodulator chain, carrier to held bit

.include ../spice/mirror_bank.spice
.include ../spice/envelope_detector.spice
.include ../spice/schmitt.spice
.include ../spice/integrator.spice
.include ../spice/comparator.spice
.include ../spice/demod.spice

.param vdd=1.2 amp=0.4 range=0

* timing of the range
.param stretch={1+3*range}
.param tsym={2.5u*stretch} tedge={50n*stretch} half={tedge/2}
.param wide0={0.5u*stretch} wide1={1.0u*stretch}
.param tlead={tsym} tstop={tlead+6*tsym}

* pattern 0 1 1 0 0 1, each symbol opening with its gap
.param g1={tlead} g2={tlead+tsym} g3={tlead+2*tsym} g4={tlead+3*tsym} g5={tlead+4*tsym} g6={tlead+5*tsym}
.param e1={g1+wide0} e2={g2+wide1} e3={g3+wide1} e4={g4+wide0} e5={g5+wide0} e6={g6+wide1}

* carrier envelope at 90 % depth, on from carrier off
Venvelope envelope 0 pwl(0 0 {tedge} 1
+ {g1-half} 1 {g1+half} 0.1 {e1-half} 0.1 {e1+half} 1
+ {g2-half} 1 {g2+half} 0.1 {e2-half} 0.1 {e2+half} 1
+ {g3-half} 1 {g3+half} 0.1 {e3-half} 0.1 {e3+half} 1
+ {g4-half} 1 {g4+half} 0.1 {e4-half} 0.1 {e4+half} 1
+ {g5-half} 1 {g5+half} 0.1 {e5-half} 0.1 {e5+half} 1
+ {g6-half} 1 {g6+half} 0.1 {e6-half} 0.1 {e6+half} 1)

* 900 MHz carrier through the antenna's 50 ohm
Bcarrier carrier 0 V={amp}*v(envelope)*sin(2*3.141592653589793*900e6*time)
Rsource carrier rf 50

* supplies, reference and range pin
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Iref iref 0 5n
Vrange range 0 {range*vdd}

xdemod rf iref range bit strobe dclk vdd 0 demod

* next stage: a decoder flop on BIT, clocked by DCLK
xnext dclk bit 0 0 vload vload next sky130_fd_sc_hd__dfxtp_1

* average supply power over the six symbols
.meas tran supply_current avg i(Vdd) from={tlead} to={tstop}
.meas tran power_nw param='-supply_current*vdd*1e9'

* The carrier sets the step. With a ceiling of a tenth of its period, ngspice steps at about a twentieth
* (55 ps, 18040 points a microsecond at tt), which halves the run time against a 55 ps ceiling.
.tran 1n {tstop} 0 111p

.save v(envelope) v(strobe) v(bit) v(dclk) v(xdemod.xdetector.env) v(xdemod.sin) v(xdemod.gap) v(xdemod.dec) v(xdemod.vint)
+ v(xdemod.vbn) v(xdemod.vbp) v(iref) i(Vdd)

.control
run
rusage time
linearize v(envelope) v(strobe) v(bit) v(dclk) v(xdemod.xdetector.env) v(xdemod.sin) v(xdemod.gap) v(xdemod.dec) v(xdemod.vint) v(xdemod.vbn) v(xdemod.vbp) v(iref)
set wr_singlescale
set wr_vecnames
wrdata chain.dat v(envelope) v(strobe) v(bit) v(dclk) v(xdemod.xdetector.env) v(xdemod.sin) v(xdemod.gap) v(xdemod.dec) v(xdemod.vint) v(xdemod.vbn) v(xdemod.vbp) v(iref)
* Leave here, or batch mode runs the transient a second time.
quit
.endc
