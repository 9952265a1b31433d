* Gap decision comparator
.subckt comparator VINT EN VBN DEC VDD VSS

* threshold divider
XMD1 VDD VMID1 VMID1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ narrowest and longest to keep the divider current low
XMD2 VMID1 VTH VTH VMID1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ same, body on source so VTH is VDD/3
XMD3 VTH VSS VSS VTH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ same
XCD VTH VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 102 fF holds VTH against pair kicks

* input pair
* VTH sits on the diode side so the mirror is biased before VINT arrives, and the
* OTA node rests high. A third inverter restores the DEC polarity.
XMN1 NX VTH NS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 as=2.9 ad=1.45 ps=11.16 pd=10.58 $ W/L 20 for tail headroom, L=0.5 to keep the VINT load small
XMN2 OTA VINT NS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 as=2.9 ad=1.45 ps=11.16 pd=10.58 $ matched, shared middle drain keeps the OTA node small

* mirror load
XMP1 NX NX VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 as=0.44 ad=0.44 ps=3.58 pd=3.58 $ 1.5 um2, matching traded against a fast mirror pole
XMP2 OTA NX VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 nf=1 as=0.44 ad=0.44 ps=3.58 pd=3.58 $ matched to XMP1

* tail
XMT1 NT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit, 12 give 60 nA fast
XMT2 NT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit
XMT3 NT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit
XMT4 NT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit
XMT5 NT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit
XMT6 NT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit
XMT7 NT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit
XMT8 NT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit
XMT9 NT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit
XMT10 NT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit
XMT11 NT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit
XMT12 NT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit
XMSW NS EN NT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ above the tail so the VBN side barely moves

* park high while EN is low
XMK1 OTA EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum drain on the OTA node

* output inverters
XMA1 OUT1 OTA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak side, L=0.5 keeps its gate small
XMA2 OUT1 OTA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ strong side pulls the trip toward VDD, standard VT for leakage
XMB1 OUT2 OUT1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMB2 OUT2 OUT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMC1 DEC OUT2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, drives one flop D pin
XMC2 DEC OUT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ twice the NMOS for balanced edges

.ends comparator
