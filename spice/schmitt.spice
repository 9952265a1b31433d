* Schmitt trigger around VM, current fed
.subckt schmitt IN OUT VBP VBN VDD VSS

* VM replica
XMR VM VM VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ finger size at 2 Iu
XSRA VM VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit
XSRB VM VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit
XCM VM VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, takes a gap's restore charge with about 10 mV of VM movement

* restore bias
XPG VG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=20 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ PMOS unit
XNG VG VG VM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ diode at Iu above VM
XQG VGP VGP VM VM sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ diode at Iu below VM
XSG VGP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit

* restore to VM
* The series pair limits the restore current to about 2 Iu either way, so IN slews back to VM at a set rate
* and barely slows the fall at a gap's start.
XRNA IN VG RX VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as XNG, limits IN above VM
XRNB IN VG RX VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as XNG
XRPA RX VGP VM VM sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as XQG, limits IN below VM
XRPB RX VGP VM VM sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as XQG

* gap restore
* While GAP is high the restore is twice as strong, so IN is back near VM before a data-0 gap ends and
* the fingers' current falls back to 8 Iu. The bleed is off then, so only ENV's droop fights it.
XRSN IN OUT RW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ switch on the IN side, so the pair's inner nodes never load IN
XRSP IN OUTB RW VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ switch, minimum
XRNC RW VG RY VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ two XNG
XRPC RY VGP VM VM sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ two XQG

* kick clamp
* A fifth of XQG, so it drains IN to VSS only when IN stands far above VM, as after power-up, and
* leaves VM alone.
XRC IN VGP VSS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ W/L a fifth of XQG

* input fingers
* Every finger has the replica's size, because narrow pfets carry more current per micron. One finger (2 Iu
* at VM) holds the carrier side against the 4 Iu load, all four the gap side.
XF1 FC IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ replica size
XF2 PD IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ replica size
XF3 PD IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ replica size
XF4 PD IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ replica size
XSW FC OUTB PD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ hysteresis switch, minimum
XK FC VM VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.45 as=0.44 ad=0.44 ps=3.58 pd=3.58 $ clamp, FC stops one VSG above VM; l 0.45 so it passes little at the skewed inverter's trip at 70 C, w 1.5 holds its level at 0 C

* load bias
* The load has its own line, so the load units' gate charge, which moves as FC swings, never reaches VBN.
XPL VBNL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=20 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ PMOS unit
XNL VBNL VBNL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit diode
XCL VBNL VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF holds VBNL against FC's edges

* load
XL1 NT VBNL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit
XL2 NT VBNL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit
XL3 NT VBNL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit
XL4 NT VBNL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NMOS unit
XLC FC VBNL NT VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18 $ cascode from VBNL, keeps FC off the units' drains; w 1.3 lifts NT at ss_cold, where w 1 left the units 15 mV and half their current

* gap-state load
* With the drawn wiring FC falls too slowly at ss_cold when a gap ends, so one more load joins FC while GAP is
* high. It has no cascode, and its switch sits at its source so that no node of its own shares charge with FC
* when GAP rises.
XLX FC VBNL NS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ about a quarter of a unit's W/L beside the 4 Iu load, so the gap-side threshold stays over VM
XLS NS OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ switch, minimum

* skewed inverter
XI1P OUTB FC VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94 $ high threshold and wide, off at the clamp level yet trips early as FC falls at the gap's end
XI1N OUTB FC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* output inverter
XI2P OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ high threshold, leaks little at ff_hot
XI2N OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
.ends schmitt
