* Decision margin of the integrator and comparator
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/mirror_bank.spice
.include ../spice/integrator.spice
.include ../spice/comparator.spice

.param vdd=1.2 range=0
.param s={1+3*range}
.param tr={20n*s}
.param t0={2.5u*s} t1={5u*s} t2={8u*s}
.param w0={0.5u*s} w1={1u*s} w2={2u*s}

* supply with one ammeter a block
Vdd vdd 0 {vdd}
Vsupply_bias vdd vdd_bias 0
Vsupply_int vdd vdd_int 0
Vsupply_cmp vdd vdd_cmp 0
Vsupply_logic vdd vdd_logic 0

* reference and range pin
Iref iref 0 5n
Vrange range 0 {range*vdd}

* pass the time scale to the control block
Vstretch stretch 0 {s}

* gaps for data-0, data-1 and the dynamic trip
Vgap gap_src 0 PWL(0 0 {t0} 0 {t0+tr} {vdd} {t0+w0} {vdd} {t0+w0+tr} 0
+ {t1} 0 {t1+tr} {vdd} {t1+w1} {vdd} {t1+w1+tr} 0
+ {t2} 0 {t2+tr} {vdd} {t2+w2} {vdd} {t2+w2+tr} 0)
Rgap gap_src gap 10k

* strobe, enable and discharge chain
Xinv1 gap 0 0 vdd_logic vdd_logic strobe sky130_fd_sc_hd__inv_1
Xinv2 strobe 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__inv_1
Xinv3 en 0 0 vdd_logic vdd_logic dis sky130_fd_sc_hd__inv_1
Xflop strobe dec 0 0 vdd_logic vdd_logic bit sky130_fd_sc_hd__dfxtp_1

* blocks under test
Xbias iref range vbp vbn vbl vcas vdd_bias 0 mirror_bank
Xint dis vbp vint vdd_int 0 integrator
Xcmp vint en vbn dec vdd_cmp 0 comparator

* estimated bleed gate loads
Cvbl vbl 0 20f
Cvcas vcas 0 20f

* wire loads between blocks, as in the top level
Cw_strobe strobe 0 10.1f
Cw_en en 0 3.0f
Cw_dis dis 0 5.0f
Cw_vint vint 0 0.9f
Cw_dec dec 0 1.6f
Cw_vbp vbp 0 13.3f
Cw_vbn vbn 0 10.4f

.save v(vdd) v(stretch) v(vint) v(dec) v(strobe) v(dis) v(xcmp.vth) v(xcmp.nt) i(vsupply_bias) i(vsupply_int) i(vsupply_cmp)
.tran {1n*s} {t2+w2+1u*s}

.control
run
let half = v(vdd)[0]/2

* take the peaks at the capture edge
* The last VINT sample before STROBE crosses is used, because the reset follows
* the capture by two gate delays and interpolation across it reads low.
meas tran t_capture0 when v(strobe)=$&half rise=1
meas tran t_capture1 when v(strobe)=$&half rise=2
let t_gap0 = v(stretch)[0]*2.5u
let t_gap1 = v(stretch)[0]*5u
meas tran peak0 max v(vint) from=$&t_gap0 to=$&t_capture0
meas tran peak1 max v(vint) from=$&t_gap1 to=$&t_capture1

* find the dynamic trip in the long gap
let t_long = v(stretch)[0]*8u
meas tran trip find v(vint) when v(dec)=$&half rise=1 td=$&t_long
meas tran tail_vds find v(xcmp.nt) when v(dec)=$&half rise=1 td=$&t_long
let t_static = v(stretch)[0]*2.4u
meas tran vth find v(xcmp.vth) at=$&t_static

* remove the ramp from the pedestal
meas tran t_dis when v(dis)=$&half fall=1
let t_b = t_dis + v(stretch)[0]*20n
let t_c = t_dis + v(stretch)[0]*100n
let t_d = t_dis + v(stretch)[0]*300n
meas tran vint_a find v(vint) at=$&t_dis
meas tran vint_b find v(vint) at=$&t_b
meas tran vint_c find v(vint) at=$&t_c
meas tran vint_d find v(vint) at=$&t_d

* average the supply currents
let t_end = v(stretch)[0]*10u
meas tran i_bias avg i(vsupply_bias) from=0 to=$&t_end
meas tran i_int avg i(vsupply_int) from=0 to=$&t_end
meas tran i_cmp avg i(vsupply_cmp) from=0 to=$&t_end

* report in mV and nA
let margin0_mv = 1000*(trip - peak0)
let margin1_mv = 1000*(peak1 - trip)
let trip_mv = 1000*trip
let vth_mv = 1000*vth
let pedestal_mv = 1000*((vint_b - vint_a) - (vint_d - vint_c)/10)
let tail_vds_mv = 1000*tail_vds
let peak0_mv = 1000*peak0
let peak1_mv = 1000*peak1
let bias_na = 1e9*i_bias
let integrator_na = 1e9*i_int
let comparator_na = 1e9*i_cmp
print margin0_mv
print margin1_mv
print trip_mv
print vth_mv
print pedestal_mv
print tail_vds_mv
print peak0_mv
print peak1_mv
print bias_na
print integrator_na
print comparator_na
* Leave here, or batch mode runs the transient a second time.
quit
.endc
.end
