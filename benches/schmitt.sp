Schmitt trigger thresholds and hysteresis
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/schmitt.spice

.param vdd=1.2
.param vtop=1.0 tramp=4u rsource=10k vidle=0.65

* supply
Vdd vdd 0 {vdd}

* triangle through a source resistance
Vin source 0 pwl(0 0 {tramp} {vtop} {2*tramp} 0)
Rin source in {rsource}

* trigger and its real load
Xdut in gap vdd 0 schmitt
Xload gap 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_1

.save v(in) v(gap) i(vdd)
.tran 2n {2*tramp} 0 2n

* thresholds at the output midpoint
.meas tran vt_high_mv find par('v(in)*1000') when v(gap)={vdd/2} fall=1
.meas tran vt_low_mv find par('v(in)*1000') when v(gap)={vdd/2} rise=1 td={tramp}
.meas tran hysteresis_mv param='vt_high_mv-vt_low_mv'

* output edges
.meas tran gap_fall_time trig v(gap) val={0.9*vdd} fall=1 targ v(gap) val={0.1*vdd} fall=1
.meas tran gap_rise_time trig v(gap) val={0.1*vdd} rise=1 td={tramp} targ v(gap) val={0.9*vdd} rise=1 td={tramp}
.meas tran gap_fall_ns param='gap_fall_time*1e9'
.meas tran gap_rise_ns param='gap_rise_time*1e9'

* supply current with IN parked at a typical ENV high
.meas tran idle_na find par('-i(vdd)*1e9') at={vidle*tramp/vtop+50n}
.end
