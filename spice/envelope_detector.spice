* Envelope detector, pfet diode ladder
.subckt envelope_detector RF SIN STROBE VBL VCAS VDD VSS

* first pump stage
* Each pfet diode has its n-well on the gate-drain node (cathode), so the well is forward biased only while the diode conducts.
XC1 RF n1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF pump, 0.49 V against 0.41 V for 64 fF (ss_cold, 500 mV, 30 nA)
XD1 n1 n1 VSS n1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ minimum L, w=2 gave 0.64 V ENV against 0.58 V for w=4 (tt, 400 mV, 30 nA bleed)
XD2 n2 n2 n1 n2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XD1
XC2 n2 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF hold, equal to the pump

* well of XD1
* n1 dips below VSS on every carrier trough. This deep n-well junction stands in for the n-well to substrate
* junction that the kit does not model. The drawn well is 5.3 um2 with 9.2 um of edge, but ngspice stops with
* "timestep too small" once any sidewall of this model is forward biased past 0.27 V, so the edge is folded
* into the area at the same saturation current (9.2 um x jsw / js = 122 um2).
XJ1 VSS n1 sky130_fd_pr__model__parasitic__diode_ps2dn area=128 perim=0 $ XD1's well

* second pump stage
XC3 RF n3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, with 200 fF at XC1 the ladder's output resistance no longer sets ENV at ss_cold
XD3 n3 n3 n2 n3 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XD1
XD4 ENV ENV n3 ENV sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ narrow, its junction couples little carrier ripple into ENV

* switched bleed
* VCAS is not used: a cascode's headroom cost ENV 0.1 V of its fall at ss_cold.
* STROBE opens XS in a gap, so ENV stops where GAP rises and climbs back by the same step at the gap's end.
XS switched STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ switch at the source, so no node of its own dumps charge on ENV when it closes
XB1 ENV VBL switched VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 Iu (40 nA fast)
XT ENV VBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ trickle, about Iu/3 by the sizing table stays on in a gap

* edge coupling
XCC ENV SIN sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF, several times SIN's own capacitance

* ENV wiring
* The drawn detector's extraction gives ENV 4.0 fF of wiring (signoff/core.toml), so the schematic carries that
* much until the chain simulates the detector from its layout.
Cw_env ENV VSS 4f
.ends envelope_detector
