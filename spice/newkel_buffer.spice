.subckt newkel_buffer vdd vss nbias inp inn out pd_b

* INPUT PAIR AND MIRROR LOAD
* Each pair is drawn as two fingers a side, ABBA, between two end dummies.
XM1 stage1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt keeps the tail saturated at 0.6 V in, 48 um2 for offset
XM2 mirror inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XM1
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long and narrow so gm is well below the pair's, which cuts its offset share
XM4 stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM3
XM1dummy stage1 vss stage1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ end dummies of the pair, off, on the diffusion of XM1's outer drains
XM4dummy stage1 vdd stage1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ end dummies of the load, off, on the diffusion of XM4's outer drains
XM5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3 $ 0.75 uA tail keeps slew above 0.15 V/us at the lowest corner bias
XM5dummy tail vss tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ end dummy of the nbias row, off, beside a tail unit (the dummy at the far end is wholly on vss, so LVS drops it)

* SECOND STAGE
XM6 out stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1.5 m=6 mult=6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide for about 45 uS, l=1.5 brings stage1 near the mirror node to cut systematic offset
XM7 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12 mult=12 $ 3 uA keeps the second pole well above GBW with 5 pF on out

* POWER-DOWN
XM8 stage1 pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds XM6 off while nbias is pulled down; minimum size, since nothing else drives stage1 then

* MILLER COMPENSATION
XC1 zero out sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 1.9 pF gives about 0.7 MHz GBW and 0.34 V/us with the 0.75 uA tail
* Three drawn segments of the fixed-width res_high_po, the name Magic extracts,
* 90.5 kohm together at 27 C with each segment's heads, as the generic w=0.35 l=90 gave
XR1a stage1 zero_a vss sky130_fd_pr__res_high_po_0p35 l=29.36 $ puts a left-half-plane zero near the second pole with 5 pF
XR1b zero_a zero_b vss sky130_fd_pr__res_high_po_0p35 l=29.36 $ second segment of XR1
XR1c zero_b zero vss sky130_fd_pr__res_high_po_0p35 l=29.36 $ third segment of XR1

.ends newkel_buffer
