* Schmitt trigger around VM, current fed
.subckt schmitt IN OUT VBP VBN VDD VSS

* VM replica
XMRA VM VM VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ input finger size, Iu
XMRB VM VM VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ input finger size, Iu
XSRA VM VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit
XSRB VM VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit
XCM VM VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, takes a gap's restore charge with about 10 mV of VM movement

* restore bias
XPG VG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=20 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ PMOS unit
XNG VG VG VM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ diode at Iu above VM
XQG VGP VGP VM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ diode at Iu below VM
XSG VGP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit

* restore to VM
* The series pair limits the restore current to about 2 Iu either way, so IN slews back to VM at a set rate
* and barely slows the fall at a gap's start.
XRNA IN VG RX VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as XNG, limits IN above VM
XRNB IN VG RX VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as XNG
XRPA RX VGP VM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as XQG, limits IN below VM
XRPB RX VGP VM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as XQG

* input fingers
* Every finger has the replica's width, because narrow pfets carry more current per micron. Two fingers hold
* the carrier side against the 4 Iu load, eight the gap side.
XF1 FC IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ replica size
XF2 FC IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ replica size
XF3 PD IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ replica size
XF4 PD IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ replica size
XF5 PD IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ replica size
XF6 PD IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ replica size
XF7 PD IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ replica size
XF8 PD IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ replica size
XSW FC OUTB PD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ hysteresis switch, minimum
XPC OUTI VSS FC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ cascode, its gate at VSS leaves the fingers about 0.5 V

* load
* XLK feeds the units whenever the fingers carry less than 4 Iu, so the units never leave saturation and their
* gate charge never kicks VBN.
XL1 NT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit
XL2 NT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit
XL3 NT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit
XL4 NT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit
XLK VDD VM NT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ catches NT a little under VM less one VGS
XLC OUTI VG NT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ cascode, hides the units' drains from OUTI

* skewed inverter
XI1P OUTB OUTI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak, trips low where the cascodes give the stage its gain
XI1N OUTB OUTI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, OUTI's low level near 0.25 V leaves it off

* output inverter
XI2P OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ minimum, drives an inv_1
XI2N OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
.ends schmitt
