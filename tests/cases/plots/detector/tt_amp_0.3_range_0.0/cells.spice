* The cells of bench margin
* integrator, extracted by Magic
.subckt integrator DIS VBP VINT VDD VSS
.ends integrator
* comparator, extracted by Magic
.subckt comparator VINT EN VBN DEC VDD VSS
.ends comparator
* sky130_fd_sc_hd__inv_1
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends sky130_fd_sc_hd__inv_1
