.subckt newkel_core vdd vss pbias sw0 sw1 sw2 sw3 sw4 sw5 sw6 vd1 vd2 vd3

* TRIM MIRROR UNITS
* Every unit is the reference diode's own device, w=1 l=8. The long channel
* keeps the output current within 0.4 % over the 200 mV that the supply range
* moves its drain, and a unit of 8 um2 keeps the array near 0.03 mm2.
XUbase dbase pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUbit0 dbit0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUbit1 dbit1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUbit2 dbit2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUbit3 dbit3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUbit4 dbit4 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUbit5 dbit5 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUbit6 dbit6 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Ring of dummy units, off, so every active unit has a unit beside it (7 rows of 29 less 135)
XUdummy vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 m=68 mult=68 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIT SWITCHES
* Gate low is on. The base gets an always-on copy so that it sees the same
* drop as the bits. Switches are standard-Vt because an off lvt switch at
* Vsg = 0 leaks 3 nA at 0 C and 64 nA at 70 C at fs (switch_leak bench),
* against about 18 nA a unit, which bent the slope at low codes; the
* standard device leaks under 1 pA. On, a switch sits near its threshold
* with its source, the unit drain, at about 1.0 to 1.1 V, so it holds the
* drain like a cascode and drops 0.1 to 0.4 V to the stack top. The units
* still keep about 0.3 V across them at fs, 0 C, code 127 and 1.7 V, over
* three times their saturation voltage, so one small size serves every bit.
XSbase vd3 vss dbase vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSbit0 vd3 sw0 dbit0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSbit1 vd3 sw1 dbit1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSbit2 vd3 sw2 dbit2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSbit3 vd3 sw3 dbit3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSbit4 vd3 sw4 dbit4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSbit5 vd3 sw5 dbit5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSbit6 vd3 sw6 dbit6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SENSING STACK
* Each device is 12 units of w=50 l=1 (W/L 600). At code 127 and 70 C
* (up to 3.4 uA) the lowest device keeps gm/ID at 0.93 of its weak-inversion
* value, and L=1 keeps each node near 5 pF for start-up at 0.15 uA.
XN3 vd3 vd3 vd2 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 m=12 mult=12 ad=14.5 as=14.5 pd=100.58 ps=100.58
XN2 vd2 vd2 vd1 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 m=12 mult=12 ad=14.5 as=14.5 pd=100.58 ps=100.58
XN1 vd1 vd1 vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 m=12 mult=12 ad=14.5 as=14.5 pd=100.58 ps=100.58

* End dummies of the stack's three segments, off
XNdummy vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 m=6 mult=6 ad=14.5 as=14.5 pd=100.58 ps=100.58

.ends newkel_core
