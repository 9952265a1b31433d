Envelope detector and Schmitt trigger gap timing
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/mirror_bank.spice
.include ../spice/envelope_detector.spice
.include ../spice/schmitt.spice

.param vdd=1.2
.param amp=0.4 range=0
.param tedge={50n*(1+3*range)} tgap={0.5u*(1+3*range)} tstart={2.5u*(1+range)}

* supply
Vdd vdd 0 {vdd}

* carrier keyed to 10 % for one data-0 gap
Venvelope envelope 0 pwl(0 0 {tedge} 1 {tstart-tedge/2} 1 {tstart+tedge/2} 0.1 {tstart+tgap-tedge/2} 0.1 {tstart+tgap+tedge/2} 1)
Bcarrier source 0 v={amp*v(envelope)*sin(2*pi*900e6*time)}
Rsource source rf 50

* bias from the mirror bank and its 5 nA reference
Iref iref 0 5n
Vrange range 0 {range*vdd}
Xbias iref range vbp vbn vbl vcas vdd 0 mirror_bank

* detector, trigger and the inverter GAP drives
Xdetector rf env vbl vcas vdd 0 envelope_detector
Xtrigger env gap vdd 0 schmitt
Xstrobe gap 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_1

.save v(env) v(gap)
.tran 55p {tstart+tgap+0.4u*(1+3*range)} 0 55p

* envelope level, averaged over the ripple
.meas tran env_high_mv avg par('v(env)*1000') from={tstart-tedge/2-100n} to={tstart-tedge/2}

* gap edges against the carrier edge midpoints
.meas tran gap_rise_time when v(gap)={vdd/2} rise=1 td={tstart-tedge/2}
.meas tran gap_fall_time when v(gap)={vdd/2} fall=1 td={tstart+tgap-tedge/2}
.meas tran gap_delay_ns param='(gap_rise_time-tstart)*1e9'
.meas tran gap_end_delay_ns param='(gap_fall_time-tstart-tgap)*1e9'
.end
