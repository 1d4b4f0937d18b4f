.subckt resistor_check rtop rmid vss
* Magic names a w=0.35 res_xhigh_po by its fixed-width model and writes no w,
* so this line uses that name rather than the generic one in newkel_bias.
XR1 rtop rmid vss sky130_fd_pr__res_xhigh_po_0p35 l=13.62
* netgen merges the ten drawn segments of 125 um into this one device
XR2 rmid vss vss sky130_fd_pr__res_generic_nd w=0.5 l=1250
.ends resistor_check
