* Chain across a RANGE change

.include ../../spice/mirror_bank.spice
.include ../../spice/envelope_detector.spice
.include ../../spice/schmitt.spice
.include ../../spice/integrator.spice
.include ../../spice/comparator.spice
.include ../../spice/demod.spice

.param vdd=1.2 amp=0.5

* two fast symbols, RANGE raised in the carrier after them, then two slow symbols
.param fsym=2.5u fedge=50n ssym=10u sedge=200n
.param g1={fsym} e1={g1+0.5u}
.param g2={g1+fsym} e2={g2+1u}
.param tswitch={e2+1u}
.param g3={g2+fsym+ssym} e3={g3+2u}
.param g4={g3+ssym} e4={g4+4u}
.param tstop={g4+ssym}

* carrier envelope at 90 % depth
Venvelope envelope 0 pwl(0 0 {fedge} 1
+ {g1-fedge/2} 1 {g1+fedge/2} 0.1 {e1-fedge/2} 0.1 {e1+fedge/2} 1
+ {g2-fedge/2} 1 {g2+fedge/2} 0.1 {e2-fedge/2} 0.1 {e2+fedge/2} 1
+ {g3-sedge/2} 1 {g3+sedge/2} 0.1 {e3-sedge/2} 0.1 {e3+sedge/2} 1
+ {g4-sedge/2} 1 {g4+sedge/2} 0.1 {e4-sedge/2} 0.1 {e4+sedge/2} 1)

* 900 MHz carrier through the antenna's 50 ohm
Bcarrier carrier 0 V={amp}*v(envelope)*sin(2*3.141592653589793*900e6*time)
Rsource carrier rf 50

* supplies, reference and a range pin that switches once
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Iref iref 0 5n
Vrange range 0 pwl(0 0 {tswitch} 0 {tswitch+5n} {vdd})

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
