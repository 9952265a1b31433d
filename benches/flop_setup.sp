* Setup of the decoder's first flop against the DCLK lead
.param vdd=1.2
.param offset=4n
.option method=gear

* STROBE launches BIT from the chain's flop: 0 at 10 ns, 1 at 40 ns, 0 at 70 ns
Vdd vdd 0 {vdd}
Vsource source 0 pwl(0 0 35n 0 35.1n {vdd} 65n {vdd} 65.1n 0)
Vstrobe strobe_src 0 pulse(0 {vdd} 10n 100p 100p 10n 30n)
Rstrobe strobe_src strobe 1k
Xlaunch strobe source 0 0 vdd vdd bit sky130_fd_sc_hd__dfxtp_1

* DCLK: the same edges shifted by offset, through the chain's last delay cell
Vdclk dclk_src 0 pulse(0 {vdd} {10n+offset} 100p 100p 10n 30n)
Rdclk dclk_src dclk_in 1k
Xdelay dclk_in 0 0 vdd vdd dclk sky130_fd_sc_hd__dlygate4sd3_1

* decoder's first flop, with a second D pin's load as on the chain's BIT
Xsample dclk bit vdd 0 0 vdd vdd sample sky130_fd_sc_hd__dfrtp_1
Cw_bit bit 0 0.5f

.control
setplot const
let high = 4e-9
let low = -2e-9
let lead_ok = 0
let k = 0

* Bisect the DCLK offset between a lead that takes both edges and one that misses, 14 steps of about 0.4 ps
while k < 14
  let shift = (high + low)/2
  alterparam offset = $&shift
  reset
  tran 10p 100n 0 50p
  let half = 0.5*v(vdd)[0]
  meas tran bit_rise when v(bit)=$&half rise=1
  meas tran dclk_rise when v(dclk)=$&half rise=2
  meas tran q_after_rise find v(sample) at=60n
  meas tran q_after_fall find v(sample) at=90n
  if q_after_rise > half and q_after_fall < half
    let high = shift
    let lead_ok = dclk_rise - bit_rise
  else
    let low = shift
  end
  setplot const
  destroy all
  let k = k + 1
end

* The setup is the least lead that still took both edges
let setup_ns = lead_ok*1e9
let offset_ns = high*1e9
print setup_ns
print offset_ns
quit
.endc
.end
