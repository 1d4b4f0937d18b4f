.subckt newkel_buffer vdd vss nbias inp inn out pd_b

* INPUT PAIR AND MIRROR LOAD
XM1 stage1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt keeps the tail saturated at 0.6 V in, 48 um2 for offset
XM2 mirror inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches XM1
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long and narrow so gm is well below the pair's, which cuts its offset share
XM4 stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM3
XM5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3 $ 0.75 uA tail keeps slew above 0.15 V/us at the lowest corner bias

* SECOND STAGE
XM6 out stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ wide for about 45 uS, l=1.5 brings stage1 near the mirror node to cut systematic offset
XM7 out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12 mult=12 $ 3 uA keeps the second pole well above GBW with 5 pF on out

* POWER-DOWN
XM8 stage1 pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds XM6 off while nbias is pulled down; minimum size, since nothing else drives stage1 then

* MILLER COMPENSATION
XC1 zero out sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 1.9 pF gives about 0.7 MHz GBW and 0.34 V/us with the 0.75 uA tail
XR1 stage1 zero vss sky130_fd_pr__res_high_po w=0.35 l=90 $ 91 kohm puts a left-half-plane zero near the second pole with 5 pF

* WIRES
Cwtail tail vss 5f $ wire estimate
Cwmirror mirror vss 5f $ wire estimate
Cwstage1 stage1 vss 10f $ wire estimate
Cwzero zero vss 5f $ wire estimate
Cwout out vss 10f $ wire estimate
Cwnbias nbias vss 5f $ wire estimate

.ends newkel_buffer
