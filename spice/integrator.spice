* Gap integrator
.subckt integrator DIS VBP VINT VDD VSS

* source units
XMP1 VINT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=20 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ mirror unit, 7 give 35 nA fast
XMP2 VINT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=20 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ mirror unit
XMP3 VINT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=20 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ mirror unit
XMP4 VINT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=20 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ mirror unit
XMP5 VINT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=20 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ mirror unit
XMP6 VINT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=20 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ mirror unit
XMP7 VINT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=20 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ mirror unit

* ramp capacitor
XC1 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 12 fF, VINT totals about 54 fF with the comparator input, the ceiling diode and 8.3 fF of drawn wiring, 0.64 V/us at tt

* ceiling
* A carrier-off spell leaves DIS low, so VINT would rise to VDD and drive the source units into triode; their gate
* charge then kicks VBP, which takes tens of us to settle. The ceiling stops VINT near 0.95 V (tt), well above
* a data-1 peak.
XMC1 VSS VSS VINT VINT sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ pfet diode, about 0.15 nA at 0.65 V against 35 nA through it near 0.95 V (tt)

* reset switch
XMN1 VINT DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum channel charge keeps the pedestal small

.ends integrator
