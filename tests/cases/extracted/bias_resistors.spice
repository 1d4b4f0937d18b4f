* newkel_bias, extracted by Magic
.subckt newkel_bias vdd vss pbias nbias pd pd_b
X0 rtop a_120_40# vss sky130_fd_pr__res_xhigh_po_0p35 l=6.81
X1 a_120_40# rmid vss sky130_fd_pr__res_xhigh_po_0p35 l=6.81
X2 vss vss vss sky130_fd_pr__res_xhigh_po_0p35 l=6.81
X3 rmid a_300_10# vss sky130_fd_pr__res_generic_nd w=0.5 l=625
X4 a_300_10# vss vss sky130_fd_pr__res_generic_nd
+ w=0.5 l=625
X5 vss vss vss sky130_fd_pr__res_generic_nd w=0.5 l=62.5
X6 nref nref vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
.ends
* newkel_buffer, extracted by Magic
.subckt newkel_buffer vdd vss nbias inp inn out pd_b
X0 stage1 a_5_5# vss sky130_fd_pr__res_high_po_0p35 l=45
X1 a_5_5# zero vss sky130_fd_pr__res_high_po_0p35 l=45
.ends
