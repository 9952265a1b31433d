* kit cell delays at real loads

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.2
Vdd vdd 0 {vdd}

* stimulus
* Every cell under test gets its own inv_1 driver, so its input edge is a real inv_1 edge into its own pin.
Vstim stim 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0 70n 0 70.1n {vdd} 90n {vdd} 90.1n 0)
Vdata dstim 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 70n 0 70.1n {vdd})

* inv_1 into inv_1
Xdrv1 stim 0 0 vdd vdd a1 sky130_fd_sc_hd__inv_1
Xinv1 a1 0 0 vdd vdd y1 sky130_fd_sc_hd__inv_1
Xload1 y1 0 0 vdd vdd z1 sky130_fd_sc_hd__inv_1

* inv_1 into dfxtp_1 CLK
Xdrv2 stim 0 0 vdd vdd a2 sky130_fd_sc_hd__inv_1
Xinv2 a2 0 0 vdd vdd y2 sky130_fd_sc_hd__inv_1
Xload2 y2 0 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1

* dfxtp_1 clock to Q into dfxtp_1 D
Xdrv3 stim 0 0 vdd vdd a3 sky130_fd_sc_hd__inv_1
Xdrvd dstim 0 0 vdd vdd d3 sky130_fd_sc_hd__inv_1
Xdff3 a3 d3 0 0 vdd vdd y3 sky130_fd_sc_hd__dfxtp_1
Xload3 0 y3 0 0 vdd vdd q3 sky130_fd_sc_hd__dfxtp_1

* dlygate4sd3_1 into inv_1
Xdrv4 stim 0 0 vdd vdd a4 sky130_fd_sc_hd__inv_1
Xdly4 a4 0 0 vdd vdd y4 sky130_fd_sc_hd__dlygate4sd3_1
Xload4 y4 0 0 vdd vdd z4 sky130_fd_sc_hd__inv_1

* dlymetal6s6s_1 into inv_1
Xdrv5 stim 0 0 vdd vdd a5 sky130_fd_sc_hd__inv_1
Xdly5 a5 0 0 vdd vdd y5 sky130_fd_sc_hd__dlymetal6s6s_1
Xload5 y5 0 0 vdd vdd z5 sky130_fd_sc_hd__inv_1

.save v(a1) v(y1) v(a2) v(y2) v(a3) v(y3) v(a4) v(y4) v(a5) v(y5)
.tran 5p 110n

* measure after 40 ns
* The first clock edge at 10 ns only sets the flop to a known state, so every measure starts at 40 ns.
.meas tran inv_to_inv_fall_delay TRIG v(a1) VAL={vdd/2} RISE=1 TD=40n TARG v(y1) VAL={vdd/2} FALL=1 TD=40n
.meas tran inv_to_inv_rise_delay TRIG v(a1) VAL={vdd/2} FALL=1 TD=40n TARG v(y1) VAL={vdd/2} RISE=1 TD=40n
.meas tran inv_to_inv_fall_slew TRIG v(y1) VAL={0.9*vdd} FALL=1 TD=40n TARG v(y1) VAL={0.1*vdd} FALL=1 TD=40n
.meas tran inv_to_inv_rise_slew TRIG v(y1) VAL={0.1*vdd} RISE=1 TD=40n TARG v(y1) VAL={0.9*vdd} RISE=1 TD=40n
.meas tran inv_to_inv_fall_input TRIG v(a1) VAL={0.1*vdd} RISE=1 TD=40n TARG v(a1) VAL={0.9*vdd} RISE=1 TD=40n
.meas tran inv_to_inv_rise_input TRIG v(a1) VAL={0.9*vdd} FALL=1 TD=40n TARG v(a1) VAL={0.1*vdd} FALL=1 TD=40n

.meas tran inv_to_clk_fall_delay TRIG v(a2) VAL={vdd/2} RISE=1 TD=40n TARG v(y2) VAL={vdd/2} FALL=1 TD=40n
.meas tran inv_to_clk_rise_delay TRIG v(a2) VAL={vdd/2} FALL=1 TD=40n TARG v(y2) VAL={vdd/2} RISE=1 TD=40n
.meas tran inv_to_clk_fall_slew TRIG v(y2) VAL={0.9*vdd} FALL=1 TD=40n TARG v(y2) VAL={0.1*vdd} FALL=1 TD=40n
.meas tran inv_to_clk_rise_slew TRIG v(y2) VAL={0.1*vdd} RISE=1 TD=40n TARG v(y2) VAL={0.9*vdd} RISE=1 TD=40n
.meas tran inv_to_clk_fall_input TRIG v(a2) VAL={0.1*vdd} RISE=1 TD=40n TARG v(a2) VAL={0.9*vdd} RISE=1 TD=40n
.meas tran inv_to_clk_rise_input TRIG v(a2) VAL={0.9*vdd} FALL=1 TD=40n TARG v(a2) VAL={0.1*vdd} FALL=1 TD=40n

.meas tran dff_to_d_rise_delay TRIG v(a3) VAL={vdd/2} RISE=1 TD=40n TARG v(y3) VAL={vdd/2} RISE=1 TD=40n
.meas tran dff_to_d_fall_delay TRIG v(a3) VAL={vdd/2} RISE=1 TD=80n TARG v(y3) VAL={vdd/2} FALL=1 TD=80n
.meas tran dff_to_d_rise_slew TRIG v(y3) VAL={0.1*vdd} RISE=1 TD=40n TARG v(y3) VAL={0.9*vdd} RISE=1 TD=40n
.meas tran dff_to_d_fall_slew TRIG v(y3) VAL={0.9*vdd} FALL=1 TD=80n TARG v(y3) VAL={0.1*vdd} FALL=1 TD=80n
.meas tran dff_to_d_rise_input TRIG v(a3) VAL={0.1*vdd} RISE=1 TD=40n TARG v(a3) VAL={0.9*vdd} RISE=1 TD=40n
.meas tran dff_to_d_fall_input TRIG v(a3) VAL={0.1*vdd} RISE=1 TD=80n TARG v(a3) VAL={0.9*vdd} RISE=1 TD=80n

.meas tran dlygate4sd3_rise_delay TRIG v(a4) VAL={vdd/2} RISE=1 TD=40n TARG v(y4) VAL={vdd/2} RISE=1 TD=40n
.meas tran dlygate4sd3_fall_delay TRIG v(a4) VAL={vdd/2} FALL=1 TD=40n TARG v(y4) VAL={vdd/2} FALL=1 TD=40n
.meas tran dlygate4sd3_rise_slew TRIG v(y4) VAL={0.1*vdd} RISE=1 TD=40n TARG v(y4) VAL={0.9*vdd} RISE=1 TD=40n
.meas tran dlygate4sd3_fall_slew TRIG v(y4) VAL={0.9*vdd} FALL=1 TD=40n TARG v(y4) VAL={0.1*vdd} FALL=1 TD=40n
.meas tran dlygate4sd3_rise_input TRIG v(a4) VAL={0.1*vdd} RISE=1 TD=40n TARG v(a4) VAL={0.9*vdd} RISE=1 TD=40n
.meas tran dlygate4sd3_fall_input TRIG v(a4) VAL={0.9*vdd} FALL=1 TD=40n TARG v(a4) VAL={0.1*vdd} FALL=1 TD=40n

.meas tran dlymetal6s6s_rise_delay TRIG v(a5) VAL={vdd/2} RISE=1 TD=40n TARG v(y5) VAL={vdd/2} RISE=1 TD=40n
.meas tran dlymetal6s6s_fall_delay TRIG v(a5) VAL={vdd/2} FALL=1 TD=40n TARG v(y5) VAL={vdd/2} FALL=1 TD=40n
.meas tran dlymetal6s6s_rise_slew TRIG v(y5) VAL={0.1*vdd} RISE=1 TD=40n TARG v(y5) VAL={0.9*vdd} RISE=1 TD=40n
.meas tran dlymetal6s6s_fall_slew TRIG v(y5) VAL={0.9*vdd} FALL=1 TD=40n TARG v(y5) VAL={0.1*vdd} FALL=1 TD=40n
.meas tran dlymetal6s6s_rise_input TRIG v(a5) VAL={0.1*vdd} RISE=1 TD=40n TARG v(a5) VAL={0.9*vdd} RISE=1 TD=40n
.meas tran dlymetal6s6s_fall_input TRIG v(a5) VAL={0.9*vdd} FALL=1 TD=40n TARG v(a5) VAL={0.1*vdd} FALL=1 TD=40n

.end
