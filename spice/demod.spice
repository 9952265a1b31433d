* Demodulator top level
.subckt demod RF IREF RANGE BIT STROBE DCLK VDD VSS

* bias
xbias IREF RANGE VBP VBN VBL VCAS VDD VSS mirror_bank

* envelope and gap detection
xdetector RF SIN STROBE VBL VCAS VDD VSS envelope_detector
xschmitt SIN GAP VBP VBN VDD VSS schmitt

* strobe, comparator enable and integrator reset
xstrobe GAP VSS VSS VDD VDD STROBE sky130_fd_sc_hd__inv_1
xenable STROBE VSS VSS VDD VDD EN sky130_fd_sc_hd__inv_1
xreset EN VSS VSS VDD VDD DIS sky130_fd_sc_hd__inv_1

* gap width decision
xintegrator DIS VBP VINT VDD VSS integrator
xcomparator VINT EN VBN DEC VDD VSS comparator

* bit capture
xflop STROBE DEC VSS VSS VDD VDD BIT sky130_fd_sc_hd__dfxtp_1

* decoder clock
* Four cells, because two left DCLK 0.6 ns ahead of BIT at ss_cold: this cell is faster at ss than at tt, so it
* does not track the flop's clock-to-Q.
xdelay1 STROBE VSS VSS VDD VDD DCLK1 sky130_fd_sc_hd__dlygate4sd3_1
xdelay2 DCLK1 VSS VSS VDD VDD DCLK2 sky130_fd_sc_hd__dlygate4sd3_1
xdelay3 DCLK2 VSS VSS VDD VDD DCLK3 sky130_fd_sc_hd__dlygate4sd3_1
xdelay4 DCLK3 VSS VSS VDD VDD DCLK sky130_fd_sc_hd__dlygate4sd3_1

* wire loads between blocks
* Taken from the extraction of the drawn core (signoff/core.toml, cell demod), less each drawn leaf's own wiring,
* which its extraction already holds. The kit cells' own wiring is included, because their SPICE models carry none.
* SIN's 8.9 fF in all is 6.2 fF inside the Schmitt trigger, 2.0 fF inside the detector and 0.7 fF between them.
Cw_sin SIN VSS 0.7f
Cw_gap GAP VSS 0.6f
Cw_strobe STROBE VSS 10.1f
Cw_en EN VSS 3.0f
Cw_dis DIS VSS 5.0f
Cw_vint VINT VSS 0.9f
Cw_dec DEC VSS 1.6f
Cw_bit BIT VSS 0.5f
Cw_vbp VBP VSS 13.3f
Cw_vbn VBN VSS 10.4f
Cw_vbl VBL VSS 5.9f
Cw_vcas VCAS VSS 5.9f
.ends demod
