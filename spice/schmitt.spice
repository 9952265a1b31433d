* Schmitt trigger, sub-threshold
.subckt schmitt IN OUT VDD VSS

* pull-down stack
XN1 nmid IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum area, every fF on IN slows the ENV fall
XN2 OUT IN nmid VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as XN1

* pull-down feedback
XN3 VDD OUT nmid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long keeper, l=16 against l=8 moves the rising threshold from 0.61 to 0.59 V

* pull-up stack
XP1 pmid IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ short L lifts the falling threshold to 0.41 V, l=0.18 gives 0.45 V at twice the idle current
XP2 OUT IN pmid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as XP1

* pull-up feedback
XP3 VSS OUT pmid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long keeper, in the wide pull-up sweep l=16 moved the falling threshold under 10 mV and slowed the GAP rise by 30 %
.ends schmitt
