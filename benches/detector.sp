Envelope detector and Schmitt trigger gap timing
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/mirror_bank.spice
.include ../spice/envelope_detector.spice
.include ../spice/schmitt.spice

.param vdd=1.2
.param amp=0.4 range=0

* timing of the range
.param stretch={1+3*range}
.param tsym={2.5u*stretch} tedge={50n*stretch} half={tedge/2}
.param g0={tsym} e0={g0+0.5u*stretch} g1={2*tsym} e1={g1+1.0u*stretch} tstop={4*tsym}

* carrier at 90 % depth, on from carrier off, a data-0 gap, then a data-1 gap
Venvelope envelope 0 pwl(0 0 {tedge} 1
+ {g0-half} 1 {g0+half} 0.1 {e0-half} 0.1 {e0+half} 1
+ {g1-half} 1 {g1+half} 0.1 {e1-half} 0.1 {e1+half} 1)
Bcarrier source 0 v={amp*v(envelope)*sin(2*pi*900e6*time)}
Rsource source rf 50

* supplies: bias, front end (measured), logic
Vdd vdd 0 {vdd}
Vfe vfe 0 {vdd}
Vlogic vlogic 0 {vdd}

* bias from the mirror bank and its 5 nA reference
Iref iref 0 5n
Vrange range 0 {range*vdd}
Xbias iref range vbp vbn vbl vcas vdd 0 mirror_bank

* front end
Xdetector rf sin strobe vbl vcas vfe 0 envelope_detector
Xtrigger sin gap vbp vbn vfe 0 schmitt

* strobe and its loads in the chain
Xstrobe gap 0 0 vlogic vlogic strobe sky130_fd_sc_hd__inv_1
Xenable strobe 0 0 vlogic vlogic enable sky130_fd_sc_hd__inv_1
Xflop strobe 0 0 0 vlogic vlogic bit sky130_fd_sc_hd__dfxtp_1
Xdelay strobe 0 0 vlogic vlogic dclk1 sky130_fd_sc_hd__dlygate4sd3_1

* wiring between the drawn blocks, as in the top level
Cw_sin sin 0 0.7f
Cw_gap gap 0 0.6f
Cw_strobe strobe 0 10.1f

* GAP held inside each measuring window, so a gap never detected gives no crossing
Bgap0_rise gap0_rise 0 v={v(gap)*u(e0-time)}
Bgap0_fall gap0_fall 0 v={v(gap)+(vdd-v(gap))*u(time-g1+half)}
Bgap1_rise gap1_rise 0 v={v(gap)*u(e1-time)}

.save v(gap) v(sin) v(xdetector.env) v(xtrigger.vm) v(gap0_rise) v(gap0_fall) v(gap1_rise) i(vfe)
.tran 1n {tstop} 0 111p

* gap edges against the carrier edge midpoints
.meas tran gap0_rise_time when v(gap0_rise)={vdd/2} rise=1 td={g0-half}
.meas tran gap0_fall_time when v(gap0_fall)={vdd/2} fall=1 td={e0-half}
.meas tran gap1_rise_time when v(gap1_rise)={vdd/2} rise=1 td={g1-half}
.meas tran gap1_fall_time when v(gap)={vdd/2} fall=1 td={e1-half}
.meas tran gap0_delay_ns param='(gap0_rise_time-g0)*1e9'
.meas tran gap0_end_delay_ns param='(gap0_fall_time-e0)*1e9'
.meas tran gap1_delay_ns param='(gap1_rise_time-g1)*1e9'
.meas tran gap1_end_delay_ns param='(gap1_fall_time-e1)*1e9'
.meas tran width0_error_ns param='gap0_end_delay_ns-gap0_delay_ns'
.meas tran width1_error_ns param='gap1_end_delay_ns-gap1_delay_ns'

* front-end supply after the lead-in
.meas tran fe_supply avg i(vfe) from={g0-1u} to={tstop}
.meas tran fe_current_na param='-fe_supply*1e9'

* levels with the carrier on, before the first gap
.meas tran env_high_mv avg par('v(xdetector.env)*1000') from={g0-half-100n} to={g0-half}
.meas tran sin_rest_mv avg par('v(sin)*1000') from={g0-half-100n} to={g0-half}
.meas tran sin_top pp v(sin) from={g0-half-100n} to={g0-half}
.meas tran sin_ripple_mv param='sin_top*1000'
.meas tran vm_mv avg par('v(xtrigger.vm)*1000') from={g0-half-100n} to={g0-half}
.meas tran rest_supply avg i(vfe) from={g0-half-500n} to={g0-half}
.meas tran schmitt_rest_na param='-rest_supply*1e9'
.end
