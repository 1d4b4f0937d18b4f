newkel_bias block testbench

* TEMPERATURE FACTOR
* ngspice substitutes a temper-dependent .param as raw text into subcircuit calls and then
* fails to parse them, so the factor is read from a B source and applied with alterparam.
.param xhigh_tc = 1
Bxtc xtc 0 V={1 + (-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(temper-25) + 2.7e-6*(temper-25)**2}

* SUPPLY
* The operating points use the dc value, vdd. In transient the supply ramps
* from zero, or with hold = 1 starts at vdd. With stair = 1 it then climbs
* from 1.7 to 1.9 V in 50 mV steps, and with step = 50m it dips and rises by
* that much at 100 us and 150 us.
.param hold = 0 stair = 0 step = 0 latch = 0
Vramp ramp 0 dc {vdd} pwl(0 {hold*vdd} 10u {vdd})
Vstair stair ramp dc 0 pwl(0 {stair*(1.7-vdd)} 100u {stair*(1.7-vdd)} 101u {stair*(1.75-vdd)}
+ 150u {stair*(1.75-vdd)} 151u {stair*(1.8-vdd)} 200u {stair*(1.8-vdd)} 201u {stair*(1.85-vdd)}
+ 250u {stair*(1.85-vdd)} 251u {stair*(1.9-vdd)})
Vstep vdd stair dc 0 pwl(0 0 100u 0 100.1u {-step} 101u {-step} 101.1u 0 150u 0 150.1u {step}
+ 151u {step} 151.1u 0)
Vidd vdd vdd_bias 0

* POWER-DOWN DRIVE
* PD is low unless pdpulse = 1, which holds it high from 20 us to 120 us.
.param pdpulse = 0
Vpd pd_in 0 dc 0 pwl(0 0 20u 0 20.005u {pdpulse*vdd} 120u {pdpulse*vdd} 120.005u 0)
Xpd_b pd_in 0 0 vdd_bias vdd_bias pd_b sky130_fd_sc_hd__inv_1
Xpd pd_b 0 0 vdd_bias vdd_bias pd sky130_fd_sc_hd__inv_1

Xdut vdd_bias 0 pbias nbias pd pd_b newkel_bias

* DAC LOAD
Vunit unit_drain 0 0.9
XMU unit_drain pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Varray array_drain 0 0.9
XMA array_drain pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 m=24 mult=24 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BUFFER LOAD
Vsink sink_drain 0 0.9
XMN sink_drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 m=18 mult=18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE STATE
* latch = 0 starts every DC solution near the running state. latch = 1 starts
* it near the second state that the solver found at ss and sf at 0 C, with kick
* high, vcas some 0.5 V and pbias some 1.3 V below the supply. ngspice's gmin
* stepping landed there from the running nodesets too, so it is skipped (a
* netlist line, because a control-line option is lost at each reset).
.nodeset v(pbias)={vdd-0.52-0.8*latch} v(nbias)={0.6-0.1*latch} v(xdut.nref)={0.39+0.08*latch}
+ v(xdut.vcas)={0.6+latch*(vdd-1.1)} v(xdut.kick)={latch*(vdd-0.15)}
.options gminsteps=0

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
let kick_mv = v(xdut.kick)*1e3
print unit_na nbias_na kick_mv
set op_unit = "$&unit_na"

* START-UP FROM ZERO
tran 20n 200u
let unit = i(vunit)
let settled = unit[length(unit) - 1]
let error = abs(unit/settled - 1)
meas tran startup_s when error=0.01 cross=last
meas tran idd_a avg i(vidd) from=180u to=200u
let startup_us = startup_s*1e6
let idd_ua = idd_a*1e6
let settled_na = settled*1e9
let op_error_pct = 100*abs($op_unit/settled_na - 1)
print startup_us idd_ua settled_na op_error_pct

* SUPPLY SENSITIVITY
* A staircase in transient, so the reference follows its own state. Operating
* points solved afresh at each supply landed on the second state at some of
* them, at sf and 0 C even from the running nodesets.
alterparam stair = 1
reset
tran 20n 300u
meas tran unit_17 avg i(vunit) from=90u to=100u
meas tran unit_18 avg i(vunit) from=190u to=200u
meas tran unit_19 avg i(vunit) from=290u to=300u
let supply_pct = 100*abs(unit_19 - unit_17)/unit_18
print supply_pct
alterparam stair = 0

* SECOND STATE
* Held at the second state's nodesets from a full supply, then stepped by 50 mV
* either way. A circuit with one running state ends at unit_na.
alterparam latch = 1
alterparam hold = 1
alterparam step = 0.05
reset
tran 50n 300u
meas tran latch_a avg i(vunit) from=280u to=300u
meas tran latch_idd_a avg i(vidd) from=280u to=300u
meas tran latch_kick find v(xdut.kick) at=300u
let latch_unit_na = latch_a*1e9
let latch_idd_ua = latch_idd_a*1e6
let latch_kick_mv = latch_kick*1e3
print latch_unit_na latch_idd_ua latch_kick_mv
let latch_ratio = latch_unit_na/$op_unit
print latch_ratio

* RESTART FROM POWER-DOWN
* Held at the second state's nodesets again, powered down from 20 us to
* 120 us, then released. A release that starts the reference as a supply
* ramp does ends at unit_na.
alterparam step = 0
alterparam pdpulse = 1
reset
* Trapezoidal steps rang by 50 % on the unit current after the restart at
* ss_cold until a breakpoint reset them, so this run takes gear.
option method=gear
tran 50n 300u
meas tran pd_unit_a avg i(vunit) from=100u to=120u
meas tran pd_idd_a avg i(vidd) from=100u to=120u
meas tran restart_a avg i(vunit) from=280u to=300u
let unit = i(vunit)
let error = abs(unit/restart_a - 1)
meas tran restart_s when error=0.01 cross=last
let pd_unit_pa = pd_unit_a*1e12
let pd_idd_na = pd_idd_a*1e9
let restart_us = (restart_s - 120.005e-6)*1e6
let restart_ratio = restart_a*1e9/$op_unit
print pd_unit_pa pd_idd_na restart_us restart_ratio
.endc

.end
