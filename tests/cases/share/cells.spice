.subckt newkel_bias vdd vss pbias nbias pd pd_b
XMN2 sense nref rtop vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 m=16 mult=16
XR1 rtop rmid vss sky130_fd_pr__res_xhigh_po w=0.35 l={13.62*xhigh_tc} $ 98 kohm at 35 C
XR2 rmid vss vss sky130_fd_pr__res_generic_nd w=0.5 l=1250 $ 293 kohm at 35 C
XMCL rtop rtop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
.ends newkel_bias

.subckt newkel_buffer vdd vss nbias inp inn out pd_b
XR1 stage1 zero vss sky130_fd_pr__res_high_po w=0.35 l=90
.ends newkel_buffer
