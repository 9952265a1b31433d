* gm/ID sweep of the core devices

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* bias
* The pfets sit at negative voltages, so one VGS sweep serves all five kinds.
Vgs g 0 0
Vds d 0 0.6
Egp gp 0 g 0 -1
Vdp dp 0 -0.6

* nfet_01v8_lvt, W 2 um
Xlvt1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xlvt2 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xlvt3 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xlvt4 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xlvt5 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xlvt6 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xlvt7 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xlvt8 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=16 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xlvt9 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=20 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* nfet_01v8, W 2 um
Xnom1 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xnom2 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xnom3 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xnom4 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xnom5 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xnom6 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xnom7 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xnom8 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* pfet_01v8, W 2 um
Xpch1 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xpch2 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=2 l=0.22 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xpch3 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xpch4 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xpch5 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xpch6 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xpch7 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xpch8 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xpch9 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* pfet_01v8_lvt, W 2 um
Xplv1 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xplv2 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xplv3 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xplv4 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xplv5 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xplv6 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xplv7 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xplv8 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* pfet_01v8_hvt, W 2 um
Xphv1 dp gp 0 0 sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xphv2 dp gp 0 0 sky130_fd_pr__pfet_01v8_hvt w=2 l=0.35 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xphv3 dp gp 0 0 sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xphv4 dp gp 0 0 sky130_fd_pr__pfet_01v8_hvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xphv5 dp gp 0 0 sky130_fd_pr__pfet_01v8_hvt w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xphv6 dp gp 0 0 sky130_fd_pr__pfet_01v8_hvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xphv7 dp gp 0 0 sky130_fd_pr__pfet_01v8_hvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xphv8 dp gp 0 0 sky130_fd_pr__pfet_01v8_hvt w=2 l=16 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xphv9 dp gp 0 0 sky130_fd_pr__pfet_01v8_hvt w=2 l=20 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* operating point per device
.save @m.xlvt1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xlvt1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xlvt1.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xlvt1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xlvt1.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xlvt1.msky130_fd_pr__nfet_01v8_lvt[cgd] @m.xlvt1.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xlvt1.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xlvt1.msky130_fd_pr__nfet_01v8_lvt[cgbo]
.save @m.xlvt2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xlvt2.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xlvt2.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xlvt2.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xlvt2.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xlvt2.msky130_fd_pr__nfet_01v8_lvt[cgd] @m.xlvt2.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xlvt2.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xlvt2.msky130_fd_pr__nfet_01v8_lvt[cgbo]
.save @m.xlvt3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xlvt3.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xlvt3.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xlvt3.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xlvt3.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xlvt3.msky130_fd_pr__nfet_01v8_lvt[cgd] @m.xlvt3.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xlvt3.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xlvt3.msky130_fd_pr__nfet_01v8_lvt[cgbo]
.save @m.xlvt4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xlvt4.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xlvt4.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xlvt4.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xlvt4.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xlvt4.msky130_fd_pr__nfet_01v8_lvt[cgd] @m.xlvt4.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xlvt4.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xlvt4.msky130_fd_pr__nfet_01v8_lvt[cgbo]
.save @m.xlvt5.msky130_fd_pr__nfet_01v8_lvt[id] @m.xlvt5.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xlvt5.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xlvt5.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xlvt5.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xlvt5.msky130_fd_pr__nfet_01v8_lvt[cgd] @m.xlvt5.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xlvt5.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xlvt5.msky130_fd_pr__nfet_01v8_lvt[cgbo]
.save @m.xlvt6.msky130_fd_pr__nfet_01v8_lvt[id] @m.xlvt6.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xlvt6.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xlvt6.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xlvt6.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xlvt6.msky130_fd_pr__nfet_01v8_lvt[cgd] @m.xlvt6.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xlvt6.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xlvt6.msky130_fd_pr__nfet_01v8_lvt[cgbo]
.save @m.xlvt7.msky130_fd_pr__nfet_01v8_lvt[id] @m.xlvt7.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xlvt7.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xlvt7.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xlvt7.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xlvt7.msky130_fd_pr__nfet_01v8_lvt[cgd] @m.xlvt7.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xlvt7.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xlvt7.msky130_fd_pr__nfet_01v8_lvt[cgbo]
.save @m.xlvt8.msky130_fd_pr__nfet_01v8_lvt[id] @m.xlvt8.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xlvt8.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xlvt8.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xlvt8.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xlvt8.msky130_fd_pr__nfet_01v8_lvt[cgd] @m.xlvt8.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xlvt8.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xlvt8.msky130_fd_pr__nfet_01v8_lvt[cgbo]
.save @m.xlvt9.msky130_fd_pr__nfet_01v8_lvt[id] @m.xlvt9.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xlvt9.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xlvt9.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xlvt9.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xlvt9.msky130_fd_pr__nfet_01v8_lvt[cgd] @m.xlvt9.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xlvt9.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xlvt9.msky130_fd_pr__nfet_01v8_lvt[cgbo]
.save @m.xnom1.msky130_fd_pr__nfet_01v8[id] @m.xnom1.msky130_fd_pr__nfet_01v8[gm] @m.xnom1.msky130_fd_pr__nfet_01v8[gds] @m.xnom1.msky130_fd_pr__nfet_01v8[vth] @m.xnom1.msky130_fd_pr__nfet_01v8[cgg] @m.xnom1.msky130_fd_pr__nfet_01v8[cgd] @m.xnom1.msky130_fd_pr__nfet_01v8[cgdo] @m.xnom1.msky130_fd_pr__nfet_01v8[cgso] @m.xnom1.msky130_fd_pr__nfet_01v8[cgbo]
.save @m.xnom2.msky130_fd_pr__nfet_01v8[id] @m.xnom2.msky130_fd_pr__nfet_01v8[gm] @m.xnom2.msky130_fd_pr__nfet_01v8[gds] @m.xnom2.msky130_fd_pr__nfet_01v8[vth] @m.xnom2.msky130_fd_pr__nfet_01v8[cgg] @m.xnom2.msky130_fd_pr__nfet_01v8[cgd] @m.xnom2.msky130_fd_pr__nfet_01v8[cgdo] @m.xnom2.msky130_fd_pr__nfet_01v8[cgso] @m.xnom2.msky130_fd_pr__nfet_01v8[cgbo]
.save @m.xnom3.msky130_fd_pr__nfet_01v8[id] @m.xnom3.msky130_fd_pr__nfet_01v8[gm] @m.xnom3.msky130_fd_pr__nfet_01v8[gds] @m.xnom3.msky130_fd_pr__nfet_01v8[vth] @m.xnom3.msky130_fd_pr__nfet_01v8[cgg] @m.xnom3.msky130_fd_pr__nfet_01v8[cgd] @m.xnom3.msky130_fd_pr__nfet_01v8[cgdo] @m.xnom3.msky130_fd_pr__nfet_01v8[cgso] @m.xnom3.msky130_fd_pr__nfet_01v8[cgbo]
.save @m.xnom4.msky130_fd_pr__nfet_01v8[id] @m.xnom4.msky130_fd_pr__nfet_01v8[gm] @m.xnom4.msky130_fd_pr__nfet_01v8[gds] @m.xnom4.msky130_fd_pr__nfet_01v8[vth] @m.xnom4.msky130_fd_pr__nfet_01v8[cgg] @m.xnom4.msky130_fd_pr__nfet_01v8[cgd] @m.xnom4.msky130_fd_pr__nfet_01v8[cgdo] @m.xnom4.msky130_fd_pr__nfet_01v8[cgso] @m.xnom4.msky130_fd_pr__nfet_01v8[cgbo]
.save @m.xnom5.msky130_fd_pr__nfet_01v8[id] @m.xnom5.msky130_fd_pr__nfet_01v8[gm] @m.xnom5.msky130_fd_pr__nfet_01v8[gds] @m.xnom5.msky130_fd_pr__nfet_01v8[vth] @m.xnom5.msky130_fd_pr__nfet_01v8[cgg] @m.xnom5.msky130_fd_pr__nfet_01v8[cgd] @m.xnom5.msky130_fd_pr__nfet_01v8[cgdo] @m.xnom5.msky130_fd_pr__nfet_01v8[cgso] @m.xnom5.msky130_fd_pr__nfet_01v8[cgbo]
.save @m.xnom6.msky130_fd_pr__nfet_01v8[id] @m.xnom6.msky130_fd_pr__nfet_01v8[gm] @m.xnom6.msky130_fd_pr__nfet_01v8[gds] @m.xnom6.msky130_fd_pr__nfet_01v8[vth] @m.xnom6.msky130_fd_pr__nfet_01v8[cgg] @m.xnom6.msky130_fd_pr__nfet_01v8[cgd] @m.xnom6.msky130_fd_pr__nfet_01v8[cgdo] @m.xnom6.msky130_fd_pr__nfet_01v8[cgso] @m.xnom6.msky130_fd_pr__nfet_01v8[cgbo]
.save @m.xnom7.msky130_fd_pr__nfet_01v8[id] @m.xnom7.msky130_fd_pr__nfet_01v8[gm] @m.xnom7.msky130_fd_pr__nfet_01v8[gds] @m.xnom7.msky130_fd_pr__nfet_01v8[vth] @m.xnom7.msky130_fd_pr__nfet_01v8[cgg] @m.xnom7.msky130_fd_pr__nfet_01v8[cgd] @m.xnom7.msky130_fd_pr__nfet_01v8[cgdo] @m.xnom7.msky130_fd_pr__nfet_01v8[cgso] @m.xnom7.msky130_fd_pr__nfet_01v8[cgbo]
.save @m.xnom8.msky130_fd_pr__nfet_01v8[id] @m.xnom8.msky130_fd_pr__nfet_01v8[gm] @m.xnom8.msky130_fd_pr__nfet_01v8[gds] @m.xnom8.msky130_fd_pr__nfet_01v8[vth] @m.xnom8.msky130_fd_pr__nfet_01v8[cgg] @m.xnom8.msky130_fd_pr__nfet_01v8[cgd] @m.xnom8.msky130_fd_pr__nfet_01v8[cgdo] @m.xnom8.msky130_fd_pr__nfet_01v8[cgso] @m.xnom8.msky130_fd_pr__nfet_01v8[cgbo]
.save @m.xpch1.msky130_fd_pr__pfet_01v8[id] @m.xpch1.msky130_fd_pr__pfet_01v8[gm] @m.xpch1.msky130_fd_pr__pfet_01v8[gds] @m.xpch1.msky130_fd_pr__pfet_01v8[vth] @m.xpch1.msky130_fd_pr__pfet_01v8[cgg] @m.xpch1.msky130_fd_pr__pfet_01v8[cgd] @m.xpch1.msky130_fd_pr__pfet_01v8[cgdo] @m.xpch1.msky130_fd_pr__pfet_01v8[cgso] @m.xpch1.msky130_fd_pr__pfet_01v8[cgbo]
.save @m.xpch2.msky130_fd_pr__pfet_01v8[id] @m.xpch2.msky130_fd_pr__pfet_01v8[gm] @m.xpch2.msky130_fd_pr__pfet_01v8[gds] @m.xpch2.msky130_fd_pr__pfet_01v8[vth] @m.xpch2.msky130_fd_pr__pfet_01v8[cgg] @m.xpch2.msky130_fd_pr__pfet_01v8[cgd] @m.xpch2.msky130_fd_pr__pfet_01v8[cgdo] @m.xpch2.msky130_fd_pr__pfet_01v8[cgso] @m.xpch2.msky130_fd_pr__pfet_01v8[cgbo]
.save @m.xpch3.msky130_fd_pr__pfet_01v8[id] @m.xpch3.msky130_fd_pr__pfet_01v8[gm] @m.xpch3.msky130_fd_pr__pfet_01v8[gds] @m.xpch3.msky130_fd_pr__pfet_01v8[vth] @m.xpch3.msky130_fd_pr__pfet_01v8[cgg] @m.xpch3.msky130_fd_pr__pfet_01v8[cgd] @m.xpch3.msky130_fd_pr__pfet_01v8[cgdo] @m.xpch3.msky130_fd_pr__pfet_01v8[cgso] @m.xpch3.msky130_fd_pr__pfet_01v8[cgbo]
.save @m.xpch4.msky130_fd_pr__pfet_01v8[id] @m.xpch4.msky130_fd_pr__pfet_01v8[gm] @m.xpch4.msky130_fd_pr__pfet_01v8[gds] @m.xpch4.msky130_fd_pr__pfet_01v8[vth] @m.xpch4.msky130_fd_pr__pfet_01v8[cgg] @m.xpch4.msky130_fd_pr__pfet_01v8[cgd] @m.xpch4.msky130_fd_pr__pfet_01v8[cgdo] @m.xpch4.msky130_fd_pr__pfet_01v8[cgso] @m.xpch4.msky130_fd_pr__pfet_01v8[cgbo]
.save @m.xpch5.msky130_fd_pr__pfet_01v8[id] @m.xpch5.msky130_fd_pr__pfet_01v8[gm] @m.xpch5.msky130_fd_pr__pfet_01v8[gds] @m.xpch5.msky130_fd_pr__pfet_01v8[vth] @m.xpch5.msky130_fd_pr__pfet_01v8[cgg] @m.xpch5.msky130_fd_pr__pfet_01v8[cgd] @m.xpch5.msky130_fd_pr__pfet_01v8[cgdo] @m.xpch5.msky130_fd_pr__pfet_01v8[cgso] @m.xpch5.msky130_fd_pr__pfet_01v8[cgbo]
.save @m.xpch6.msky130_fd_pr__pfet_01v8[id] @m.xpch6.msky130_fd_pr__pfet_01v8[gm] @m.xpch6.msky130_fd_pr__pfet_01v8[gds] @m.xpch6.msky130_fd_pr__pfet_01v8[vth] @m.xpch6.msky130_fd_pr__pfet_01v8[cgg] @m.xpch6.msky130_fd_pr__pfet_01v8[cgd] @m.xpch6.msky130_fd_pr__pfet_01v8[cgdo] @m.xpch6.msky130_fd_pr__pfet_01v8[cgso] @m.xpch6.msky130_fd_pr__pfet_01v8[cgbo]
.save @m.xpch7.msky130_fd_pr__pfet_01v8[id] @m.xpch7.msky130_fd_pr__pfet_01v8[gm] @m.xpch7.msky130_fd_pr__pfet_01v8[gds] @m.xpch7.msky130_fd_pr__pfet_01v8[vth] @m.xpch7.msky130_fd_pr__pfet_01v8[cgg] @m.xpch7.msky130_fd_pr__pfet_01v8[cgd] @m.xpch7.msky130_fd_pr__pfet_01v8[cgdo] @m.xpch7.msky130_fd_pr__pfet_01v8[cgso] @m.xpch7.msky130_fd_pr__pfet_01v8[cgbo]
.save @m.xpch8.msky130_fd_pr__pfet_01v8[id] @m.xpch8.msky130_fd_pr__pfet_01v8[gm] @m.xpch8.msky130_fd_pr__pfet_01v8[gds] @m.xpch8.msky130_fd_pr__pfet_01v8[vth] @m.xpch8.msky130_fd_pr__pfet_01v8[cgg] @m.xpch8.msky130_fd_pr__pfet_01v8[cgd] @m.xpch8.msky130_fd_pr__pfet_01v8[cgdo] @m.xpch8.msky130_fd_pr__pfet_01v8[cgso] @m.xpch8.msky130_fd_pr__pfet_01v8[cgbo]
.save @m.xpch9.msky130_fd_pr__pfet_01v8[id] @m.xpch9.msky130_fd_pr__pfet_01v8[gm] @m.xpch9.msky130_fd_pr__pfet_01v8[gds] @m.xpch9.msky130_fd_pr__pfet_01v8[vth] @m.xpch9.msky130_fd_pr__pfet_01v8[cgg] @m.xpch9.msky130_fd_pr__pfet_01v8[cgd] @m.xpch9.msky130_fd_pr__pfet_01v8[cgdo] @m.xpch9.msky130_fd_pr__pfet_01v8[cgso] @m.xpch9.msky130_fd_pr__pfet_01v8[cgbo]
.save @m.xplv1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xplv1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xplv1.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xplv1.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xplv1.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xplv1.msky130_fd_pr__pfet_01v8_lvt[cgd] @m.xplv1.msky130_fd_pr__pfet_01v8_lvt[cgdo] @m.xplv1.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xplv1.msky130_fd_pr__pfet_01v8_lvt[cgbo]
.save @m.xplv2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xplv2.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xplv2.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xplv2.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xplv2.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xplv2.msky130_fd_pr__pfet_01v8_lvt[cgd] @m.xplv2.msky130_fd_pr__pfet_01v8_lvt[cgdo] @m.xplv2.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xplv2.msky130_fd_pr__pfet_01v8_lvt[cgbo]
.save @m.xplv3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xplv3.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xplv3.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xplv3.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xplv3.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xplv3.msky130_fd_pr__pfet_01v8_lvt[cgd] @m.xplv3.msky130_fd_pr__pfet_01v8_lvt[cgdo] @m.xplv3.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xplv3.msky130_fd_pr__pfet_01v8_lvt[cgbo]
.save @m.xplv4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xplv4.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xplv4.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xplv4.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xplv4.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xplv4.msky130_fd_pr__pfet_01v8_lvt[cgd] @m.xplv4.msky130_fd_pr__pfet_01v8_lvt[cgdo] @m.xplv4.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xplv4.msky130_fd_pr__pfet_01v8_lvt[cgbo]
.save @m.xplv5.msky130_fd_pr__pfet_01v8_lvt[id] @m.xplv5.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xplv5.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xplv5.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xplv5.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xplv5.msky130_fd_pr__pfet_01v8_lvt[cgd] @m.xplv5.msky130_fd_pr__pfet_01v8_lvt[cgdo] @m.xplv5.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xplv5.msky130_fd_pr__pfet_01v8_lvt[cgbo]
.save @m.xplv6.msky130_fd_pr__pfet_01v8_lvt[id] @m.xplv6.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xplv6.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xplv6.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xplv6.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xplv6.msky130_fd_pr__pfet_01v8_lvt[cgd] @m.xplv6.msky130_fd_pr__pfet_01v8_lvt[cgdo] @m.xplv6.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xplv6.msky130_fd_pr__pfet_01v8_lvt[cgbo]
.save @m.xplv7.msky130_fd_pr__pfet_01v8_lvt[id] @m.xplv7.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xplv7.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xplv7.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xplv7.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xplv7.msky130_fd_pr__pfet_01v8_lvt[cgd] @m.xplv7.msky130_fd_pr__pfet_01v8_lvt[cgdo] @m.xplv7.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xplv7.msky130_fd_pr__pfet_01v8_lvt[cgbo]
.save @m.xplv8.msky130_fd_pr__pfet_01v8_lvt[id] @m.xplv8.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xplv8.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xplv8.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xplv8.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xplv8.msky130_fd_pr__pfet_01v8_lvt[cgd] @m.xplv8.msky130_fd_pr__pfet_01v8_lvt[cgdo] @m.xplv8.msky130_fd_pr__pfet_01v8_lvt[cgso] @m.xplv8.msky130_fd_pr__pfet_01v8_lvt[cgbo]
.save @m.xphv1.msky130_fd_pr__pfet_01v8_hvt[id] @m.xphv1.msky130_fd_pr__pfet_01v8_hvt[gm] @m.xphv1.msky130_fd_pr__pfet_01v8_hvt[gds] @m.xphv1.msky130_fd_pr__pfet_01v8_hvt[vth] @m.xphv1.msky130_fd_pr__pfet_01v8_hvt[cgg] @m.xphv1.msky130_fd_pr__pfet_01v8_hvt[cgd] @m.xphv1.msky130_fd_pr__pfet_01v8_hvt[cgdo] @m.xphv1.msky130_fd_pr__pfet_01v8_hvt[cgso] @m.xphv1.msky130_fd_pr__pfet_01v8_hvt[cgbo]
.save @m.xphv2.msky130_fd_pr__pfet_01v8_hvt[id] @m.xphv2.msky130_fd_pr__pfet_01v8_hvt[gm] @m.xphv2.msky130_fd_pr__pfet_01v8_hvt[gds] @m.xphv2.msky130_fd_pr__pfet_01v8_hvt[vth] @m.xphv2.msky130_fd_pr__pfet_01v8_hvt[cgg] @m.xphv2.msky130_fd_pr__pfet_01v8_hvt[cgd] @m.xphv2.msky130_fd_pr__pfet_01v8_hvt[cgdo] @m.xphv2.msky130_fd_pr__pfet_01v8_hvt[cgso] @m.xphv2.msky130_fd_pr__pfet_01v8_hvt[cgbo]
.save @m.xphv3.msky130_fd_pr__pfet_01v8_hvt[id] @m.xphv3.msky130_fd_pr__pfet_01v8_hvt[gm] @m.xphv3.msky130_fd_pr__pfet_01v8_hvt[gds] @m.xphv3.msky130_fd_pr__pfet_01v8_hvt[vth] @m.xphv3.msky130_fd_pr__pfet_01v8_hvt[cgg] @m.xphv3.msky130_fd_pr__pfet_01v8_hvt[cgd] @m.xphv3.msky130_fd_pr__pfet_01v8_hvt[cgdo] @m.xphv3.msky130_fd_pr__pfet_01v8_hvt[cgso] @m.xphv3.msky130_fd_pr__pfet_01v8_hvt[cgbo]
.save @m.xphv4.msky130_fd_pr__pfet_01v8_hvt[id] @m.xphv4.msky130_fd_pr__pfet_01v8_hvt[gm] @m.xphv4.msky130_fd_pr__pfet_01v8_hvt[gds] @m.xphv4.msky130_fd_pr__pfet_01v8_hvt[vth] @m.xphv4.msky130_fd_pr__pfet_01v8_hvt[cgg] @m.xphv4.msky130_fd_pr__pfet_01v8_hvt[cgd] @m.xphv4.msky130_fd_pr__pfet_01v8_hvt[cgdo] @m.xphv4.msky130_fd_pr__pfet_01v8_hvt[cgso] @m.xphv4.msky130_fd_pr__pfet_01v8_hvt[cgbo]
.save @m.xphv5.msky130_fd_pr__pfet_01v8_hvt[id] @m.xphv5.msky130_fd_pr__pfet_01v8_hvt[gm] @m.xphv5.msky130_fd_pr__pfet_01v8_hvt[gds] @m.xphv5.msky130_fd_pr__pfet_01v8_hvt[vth] @m.xphv5.msky130_fd_pr__pfet_01v8_hvt[cgg] @m.xphv5.msky130_fd_pr__pfet_01v8_hvt[cgd] @m.xphv5.msky130_fd_pr__pfet_01v8_hvt[cgdo] @m.xphv5.msky130_fd_pr__pfet_01v8_hvt[cgso] @m.xphv5.msky130_fd_pr__pfet_01v8_hvt[cgbo]
.save @m.xphv6.msky130_fd_pr__pfet_01v8_hvt[id] @m.xphv6.msky130_fd_pr__pfet_01v8_hvt[gm] @m.xphv6.msky130_fd_pr__pfet_01v8_hvt[gds] @m.xphv6.msky130_fd_pr__pfet_01v8_hvt[vth] @m.xphv6.msky130_fd_pr__pfet_01v8_hvt[cgg] @m.xphv6.msky130_fd_pr__pfet_01v8_hvt[cgd] @m.xphv6.msky130_fd_pr__pfet_01v8_hvt[cgdo] @m.xphv6.msky130_fd_pr__pfet_01v8_hvt[cgso] @m.xphv6.msky130_fd_pr__pfet_01v8_hvt[cgbo]
.save @m.xphv7.msky130_fd_pr__pfet_01v8_hvt[id] @m.xphv7.msky130_fd_pr__pfet_01v8_hvt[gm] @m.xphv7.msky130_fd_pr__pfet_01v8_hvt[gds] @m.xphv7.msky130_fd_pr__pfet_01v8_hvt[vth] @m.xphv7.msky130_fd_pr__pfet_01v8_hvt[cgg] @m.xphv7.msky130_fd_pr__pfet_01v8_hvt[cgd] @m.xphv7.msky130_fd_pr__pfet_01v8_hvt[cgdo] @m.xphv7.msky130_fd_pr__pfet_01v8_hvt[cgso] @m.xphv7.msky130_fd_pr__pfet_01v8_hvt[cgbo]
.save @m.xphv8.msky130_fd_pr__pfet_01v8_hvt[id] @m.xphv8.msky130_fd_pr__pfet_01v8_hvt[gm] @m.xphv8.msky130_fd_pr__pfet_01v8_hvt[gds] @m.xphv8.msky130_fd_pr__pfet_01v8_hvt[vth] @m.xphv8.msky130_fd_pr__pfet_01v8_hvt[cgg] @m.xphv8.msky130_fd_pr__pfet_01v8_hvt[cgd] @m.xphv8.msky130_fd_pr__pfet_01v8_hvt[cgdo] @m.xphv8.msky130_fd_pr__pfet_01v8_hvt[cgso] @m.xphv8.msky130_fd_pr__pfet_01v8_hvt[cgbo]
.save @m.xphv9.msky130_fd_pr__pfet_01v8_hvt[id] @m.xphv9.msky130_fd_pr__pfet_01v8_hvt[gm] @m.xphv9.msky130_fd_pr__pfet_01v8_hvt[gds] @m.xphv9.msky130_fd_pr__pfet_01v8_hvt[vth] @m.xphv9.msky130_fd_pr__pfet_01v8_hvt[cgg] @m.xphv9.msky130_fd_pr__pfet_01v8_hvt[cgd] @m.xphv9.msky130_fd_pr__pfet_01v8_hvt[cgdo] @m.xphv9.msky130_fd_pr__pfet_01v8_hvt[cgso] @m.xphv9.msky130_fd_pr__pfet_01v8_hvt[cgbo]

* sweep and dump
.dc Vgs 0 1.2 0.01
.control
run
set wr_singlescale
set wr_vecnames
wrdata gmid.data all
.endc

.end
