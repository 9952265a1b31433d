* Bias mirror bank
.subckt mirror_bank IREF RANGE VBP VBN VBL VCAS VDD VSS

* master diode
* IREF and VBP are separate pins, so an always-on switch closes the diode.
XMP0 IREF VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=20 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ unit, 60 um2 so sigma(Iint)/Iint is 1.5 % at gm/ID 18
XMT0 IREF VDD VBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, carries no DC current

* slow range units
XMP1 NR1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=20 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ unit
XMP2 NR2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=20 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ unit
XMP3 NR3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=20 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ unit
XMS1 NR1 RANGE IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, in series with a drain only
XMS2 NR2 RANGE IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, in series with a drain only
XMS3 NR3 RANGE IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, in series with a drain only

* VBN branch
XMP4 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=20 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ unit, 1 Iu
XMN4 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit, W/L 1/4 in weak inversion at Iu
XCN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 133 fF holds VBN against tail switching edges

* VBL branch
XMP5 VBL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=20 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ unit, 1 Iu
XMN5 VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ bleed master at 1 Iu, the bleed is eight times its W

* VCAS branch
XMP9 VCAS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=20 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ unit, 1 Iu
XMN6 VCAS VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak diode, 0.50 V against 0.42 V on VBL at tt, VDS for the bleed behind its cascode

.ends mirror_bank
