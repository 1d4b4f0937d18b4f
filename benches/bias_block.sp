newkel_bias block testbench

* TEMPERATURE FACTOR
* ngspice substitutes a temper-dependent .param as raw text into subcircuit calls and then
* fails to parse them, so the factor is read from a B source and applied with alterparam.
.param xhigh_tc = 1
Bxtc xtc 0 V={1 + (-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(temper-25) + 2.7e-6*(temper-25)**2}

* SUPPLY
* The operating point and the sweep use the dc value, the transient starts from zero.
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vidd vdd vdd_bias 0

Xdut vdd_bias 0 pbias nbias newkel_bias

* DAC LOAD
Vunit unit_drain 0 0.9
XMU unit_drain pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Varray array_drain 0 0.9
XMA array_drain pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 m=24 mult=24 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BUFFER LOAD
Vsink sink_drain 0 0.9
XMN sink_drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 m=18 mult=18 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op
let xhigh_tc = v(xtc)
print xhigh_tc
alterparam xhigh_tc = $&xhigh_tc
reset

* OPERATING POINT
op
let unit_na = i(vunit)*1e9
let nbias_na = -i(vsink)*1e9
print unit_na nbias_na

* SUPPLY SENSITIVITY
dc vdd 1.7 1.9 0.02
let unit = i(vunit)
let supply_pct = 100*(vecmax(unit) - vecmin(unit))/mean(unit)
print supply_pct

* START-UP FROM ZERO
tran 20n 200u
let unit = i(vunit)
let settled = unit[length(unit) - 1]
let error = abs(unit/settled - 1)
meas tran startup_s when error=0.01 cross=last
meas tran idd_a avg i(vidd) from=180u to=200u
let startup_us = startup_s*1e6
let idd_ua = idd_a*1e6
print startup_us idd_ua
.endc

.end
