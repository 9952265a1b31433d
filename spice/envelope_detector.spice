* Envelope detector, pfet diode ladder
.subckt envelope_detector RF ENV VBL VCAS VDD VSS

* first pump stage
* Each pfet diode has its n-well on the gate-drain node (cathode), so the well is forward biased only while the diode conducts.
XC1 RF n1 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 64 fF pump, tens of fF keeps the ladder quick to discharge in a gap
* n1 dips below VSS on every carrier trough, so XD1's well-to-substrate junction is forward biased by the diode drop. The models do not carry that junction.
XD1 n1 n1 VSS n1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ minimum L, w=2 gave 0.64 V ENV against 0.58 V for w=4 (tt, 400 mV, 30 nA bleed)
XD2 n2 n2 n1 n2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XD1
XC2 n2 VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 64 fF hold, equal to the pump

* second pump stage
XC3 RF n3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, small because ENV drags n3 once it falls below the n3 level
XD3 n3 n3 n2 n3 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XD1
XD4 ENV ENV n3 ENV sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XD1, no hold cap on ENV beyond device capacitance

* clamp
XK1 ENV ENV clamp VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ two lvt diodes, w=6 holds 500 mV at 0.78 V against 0.84 V for w=2 and costs 30 mV at 400 mV (tt)
XK2 clamp clamp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ as XK1

* bleed
XB2 ENV VCAS bleed VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ cascode, wide for a small VGS at 4 Iu, leaves XB1 70-85 mV of VDS (tt)
XB1 bleed VBL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ four times the w=1 l=1 VBL diode, 4 Iu (20 nA fast), more pulls ENV high down
.ends envelope_detector
