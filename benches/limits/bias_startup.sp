* Bias start-up with VDD ramping from 0

.include ../../spice/mirror_bank.spice
.include ../../spice/integrator.spice
.include ../../spice/comparator.spice

.param vdd=1.2 range=0
.param tramp=5u tstop=3m

* supply and reference rise together over 5 us, carrier on so DIS stays high
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Iref iref 0 pwl(0 0 {tramp} 5n)
Vrange range 0 pwl(0 0 {tramp} {range*vdd})

* bias and the blocks that load its lines
Xbias iref range vbp vbn vbl vcas vdd 0 mirror_bank
Xint vdd vbp vint vdd 0 integrator
Xcmp vint 0 vbn dec vdd 0 comparator

* estimated bleed gate loads and wires, as in the margin bench
Cvbl vbl 0 20f
Cvcas vcas 0 20f
Cw_vbp vbp 0 4f
Cw_vbn vbn 0 4f

.tran 100n {tstop} 0 1u

.control
run
let tend = time[length(time)-1]
meas tran vbp_final find v(vbp) at=$&tend
meas tran vbn_final find v(vbn) at=$&tend
meas tran vth_final find v(xcmp.vth) at=$&tend
let vbp_error = abs(v(vbp) - vbp_final)
let vbn_error = abs(v(vbn) - vbn_final)
let vth_error = abs(v(xcmp.vth) - vth_final)
meas tran vbp_settle when vbp_error=1m fall=last
meas tran vbn_settle when vbn_error=1m fall=last
meas tran vth_settle when vth_error=1m fall=last
let vth_low = 1000*(vth_final - v(xcmp.vth))
meas tran vth_low_500us find vth_low at=500u
let vbp_settle_us = 1e6*vbp_settle
let vbn_settle_us = 1e6*vbn_settle
let vth_settle_us = 1e6*vth_settle
let vbp_final_mv = 1000*vbp_final
print vbp_settle_us
print vbn_settle_us
print vth_settle_us
print vth_low_500us
print vbp_final_mv
quit
.endc
