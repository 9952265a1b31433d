Schmitt trigger thresholds and hysteresis
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/mirror_bank.spice
.include ../spice/schmitt.spice

.param vdd=1.2
.param vbottom=0.2 vtop=1.0 tramp=8m tstep=1u rsource=10k range=0

* supplies: bias, trigger (measured)
Vdd vdd 0 {vdd}
Vtrigger vtrigger 0 {vdd}

* bias from the mirror bank and its 5 nA reference
Iref iref 0 5n
Vrange range 0 {range*vdd}
Xbias iref range vbp vbn vbl vcas vdd 0 mirror_bank

* triangle through a source resistance
* The ramp is slow enough that halving its rate moves the thresholds by under 1 mV, so the band is the static one.
Vin source 0 pwl(0 {vbottom} {tramp} {vtop} {2*tramp} {vbottom})
Rin source in {rsource}

* trigger and its real load
Xdut in gap vbp vbn vtrigger 0 schmitt
Xload gap 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_1

* an idle copy whose input rests at its own VM, since the triangle drags the DUT's VM through its restore
Xidle rest rest_out vbp vbn vdd 0 schmitt
Xrest rest 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

.save v(in) v(gap) v(xidle.vm) i(vtrigger)
.tran {tstep} {2*tramp} 0 {tstep}

* thresholds at the output midpoint
.meas tran vt_high_mv find par('v(in)*1000') when v(gap)={vdd/2} fall=1
.meas tran vt_low_mv find par('v(in)*1000') when v(gap)={vdd/2} rise=1 td={tramp}
.meas tran hysteresis_mv param='vt_high_mv-vt_low_mv'

* band centre against VM
.meas tran vm_mv find par('v(xidle.vm)*1000') at={tramp/2}
.meas tran centre_offset_mv param='(vt_high_mv+vt_low_mv)/2-vm_mv'
.meas tran gap_side_mv param='vt_high_mv-vm_mv'
.meas tran carrier_side_mv param='vt_low_mv-vm_mv'

* supply current with IN parked at either end and crossing the band
.meas tran idle_high_na find par('-i(vtrigger)*1e9') at={tramp-50u}
.meas tran idle_low_na find par('-i(vtrigger)*1e9') at={2*tramp-50u}
.meas tran peak_na max par('-i(vtrigger)*1e9') from=0 to={2*tramp}
.end
