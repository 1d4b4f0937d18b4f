* The reference resistor's length carries xhigh_tc (see below). This default
* lets LVS size it; every bench sets its own value with alterparam.
.param xhigh_tc = 1

.subckt newkel_bias vdd vss pbias nbias pd pd_b

* PMOS UNITS
* Every mirror device gated by pbias is the trim DAC unit, so the array can be laid out common-centroid.
* The cascodes hold the unit drains of branches a, b and nbias 0.8 to 1.15 V above vss, close to
* the DAC drains, so these units see the same channel-length modulation with the supply.
* branch a, nine units to match the whole of branch b
XMPA pdrain_a pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 m=9 mult=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
* branch b, eight units plus the diode
XMPB pdrain_b pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pbias diode, one unit
XMPD pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nbias branch, fifteen units for 250 nA at 27 C
XMPN pdrain_n pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 m=15 mult=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode bias, one unit
XMPV vcas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS CASCODES
* Wide low-threshold devices with the body on the source, about 0.4 V of Vsg in weak inversion
XMCA nref vcas pdrain_a pdrain_a sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCB sense vcas pdrain_b pdrain_b sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCN nbias vcas pdrain_n pdrain_n sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CASCODE BIAS
* Narrow and long, so one unit gives about 0.59 V
XMNV vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BETA MULTIPLIER
* two w=4 l=2 devices keep 160 nA near weak inversion
XMN1 nref nref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* K = 8, sixteen of the same devices
XMN2 sense nref rtop vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* REFERENCE RESISTOR
* 391 kohm at 35 C for n*U_T*ln(8), in two kinds. res_xhigh_po falls by
* 2.5e-3/C and n+ diffusion rises by 1.4e-3/C, so with three quarters of the
* resistance in n+ the series sum rises by about 0.43e-3/C. The linearity
* bench put the share there: more n+ gains under 0.01 C at fs_cold a step
* and loses it at sf_hot. ngspice drops res_xhigh_po's coefficient, so its
* length carries it. The n+ part sits at the bottom, where its junction to
* the substrate is near zero bias.
XR1 rtop rmid vss sky130_fd_pr__res_xhigh_po_0p35 l={13.62*xhigh_tc} $ 98 kohm at 35 C
XR2 rmid vss vss sky130_fd_pr__res_generic_nd w=0.5 l=1250 $ 293 kohm at 35 C, narrow to keep its junction area, leakage and load small
* Clamps rtop to keep ngspice off a false root. The resistor model turns negative above a few
* hundred volts, and a dc sweep landed there at fs and 0 C. At 70 mV the clamp leaks about 10 pA.
XMCL rtop rtop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PBIAS REGULATION
* The common-gate device returns the surplus of branch b to the pbias diode, which closes the
* loop while every mirror unit keeps a ground-referenced drain. It also holds the drain of the
* degenerated device at vcas - 0.36 V. Long enough to keep DIBL off that node.
XMNC pbias vcas sense vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NBIAS DIODE
* buffer sink unit
XMNB nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* START-UP
* kick is held high by a weak pull-up while the reference is off, and
* XMST then pours current from pbias into nref. Once nbias runs, XMSD pulls
* kick low against the pull-up and XMST sits at Vgs < 0, so no start-up
* current reaches the loop in operation.
XMST nref kick pbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, because it only has to start the loop
* Four in series make one l=80 pull-up. With kick held low it draws about
* 135 nA at tt and 27 C (operating point of one tt mismatch sample), the
* start-up's standby cost. The kit has no pfet_01v8 bin longer than l=20.
* Their gates take pd, so the chain is off in power-down and turns on with
* the rest of the macro when PD falls.
XMSU1 pull1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSU2 pull2 pd pull1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSU3 pull3 pd pull2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSU4 kick pd pull3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Four buffer sink units. One unit let the reference hold a second state at
* ss and sf, 0 C (1.2 uA a DAC unit): with nbias starved it could not pull
* kick down against the pull-up, and the kick held pbias low. Four pull kick
* down from a quarter of the nbias current, and kick rests near 5 mV.
XMSD kick nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POWER-DOWN
* Every branch is cut at its gate net. kick and vcas go to vss with the
* rest: kick high would let XMST join the pbias pull-up to the nref
* pull-down, and vcas at vdd would forward-bias XMNV. Each node has only
* off devices left on it, so minimum-width devices hold it, and l=1 keeps
* their off leakage in operation in the fA range.
XMPP pbias pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ every pbias unit off, the trim DAC with them
XMPN nbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ buffer tail and sinks off
XMPR nref pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ beta multiplier off
XMPC vcas pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascodes off
XMPK kick pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ start-up device off, ready to kick on release

.ends newkel_bias
