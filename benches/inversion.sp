* newkel stack inversion level at code 127
.include spice/newkel.spice

* RESISTOR TC AT THE RUN TEMPERATURE
.param xhigh_tc = 1
.csparam rs_sheet = {sw_sky130_fd_pr__res_xhigh_po_rs}

* RUN TEMPERATURE
* A parameter cannot read temper here, so a source outside the macro
* carries it into the control block.
Btemp run_temp 0 V={temper}
Rtemp run_temp 0 1meg

* SUPPLY AND CODE 127
Vsupply supply 0 {vdd}
Rsupply supply VDD 1
Vlogic logic 0 {vdd}
Vhigh high 0 {vdd}
Rcode0 high CODE0 10k
Rcode1 high CODE1 10k
Rcode2 high CODE2 10k
Rcode3 high CODE3 10k
Rcode4 high CODE4 10k
Rcode5 high CODE5 10k
Rcode6 high CODE6 10k

* SAMPLE HIGH FROM A KIT INVERTER
Rsample_n 0 sample_n 10k
Xsample_driver sample_n 0 0 logic logic SAMPLE sky130_fd_sc_hd__inv_1

* PD LOW FROM A KIT INVERTER
Rpd_n logic pd_n 10k
Xpd_driver pd_n 0 0 logic logic PD sky130_fd_sc_hd__inv_1

Xdut VDD 0 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 SAMPLE PD OUT VBUF VD1 VD2 newkel
Xload OUT 0 sky130_fd_pr__cap_mim_m3_1 w=49.3 l=49.3

* STACK DEVICE COPIES
* Each copy is one stack device (12 units of w=50 l=1) with its gate, drain
* and source on sources that are set to the stack's node voltages.
Vgate1 gate1 0 0
Vdrain1 drain1 0 0
Vsource1 source1 0 0
Xcopy1 drain1 gate1 source1 0 sky130_fd_pr__nfet_01v8_lvt w=50 l=1 m=12 mult=12 ad=14.5 as=14.5 pd=100.58 ps=100.58
Vgate2 gate2 0 0
Vdrain2 drain2 0 0
Vsource2 source2 0 0
Xcopy2 drain2 gate2 source2 0 sky130_fd_pr__nfet_01v8_lvt w=50 l=1 m=12 mult=12 ad=14.5 as=14.5 pd=100.58 ps=100.58
Vgate3 gate3 0 0
Vdrain3 drain3 0 0
Vsource3 source3 0 0
Xcopy3 drain3 gate3 source3 0 sky130_fd_pr__nfet_01v8_lvt w=50 l=1 m=12 mult=12 ad=14.5 as=14.5 pd=100.58 ps=100.58

* RUNNING STATE
* The reference also has a zero-current solution; the start-up device leaves
* it in a transient, but a DC solution can land in it. These nodesets steer
* every DC solution to the running state.
.nodeset v(xdut.pbias)={vdd-0.52} v(xdut.nbias)=0.6 v(xdut.xbias.nref)=0.39 v(xdut.xbias.vcas)=0.6

* Source stepping only. Dynamic gmin stepping landed on the reference's
* latched state at sf, 0 C and 1.9 V (crossings record).
.options gminsteps=0

.control
echo "code = 127"
* xhigh_tc follows the run temperature (a parameter that reads temper
* cannot be passed into a subcircuit, so it is set here)
op
let run_temp = v(run_temp)
let dt = run_temp - 25
let xhigh_tc = 1 + (-1.47e-3-5e-7*rs_sheet)*dt + 2.7e-6*dt*dt
alterparam xhigh_tc = $&xhigh_tc
reset
print run_temp xhigh_tc
op
let node = v(VD1)
set node1 = "$&node"
let node = v(VD2)
set node2 = "$&node"
let node = v(xdut.vd3)
set node3 = "$&node"
echo stack nodes $node1 $node2 $node3

* copies at the stack's own bias
alter Vgate1 dc = $node1
alter Vdrain1 dc = $node1
alter Vgate2 dc = $node2
alter Vdrain2 dc = $node2
alter Vsource2 dc = $node1
alter Vgate3 dc = $node3
alter Vdrain3 dc = $node3
alter Vsource3 dc = $node2
op
let value = 1e6*@m.xcopy1.msky130_fd_pr__nfet_01v8_lvt[id]
set stack = "$&value"
let value = @m.xcopy1.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xcopy1.msky130_fd_pr__nfet_01v8_lvt[id]
set bias1 = "$&value"
let value = @m.xcopy2.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xcopy2.msky130_fd_pr__nfet_01v8_lvt[id]
set bias2 = "$&value"
let value = @m.xcopy3.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xcopy3.msky130_fd_pr__nfet_01v8_lvt[id]
set bias3 = "$&value"
echo gm/ID at bias $bias1 $bias2 $bias3 at $stack uA

* weak-inversion value, gate lowered at the same drain and source
set weak1 = 0
set weak2 = 0
set weak3 = 0
foreach offset 0.2 0.3 0.4
  let gate = $node1 - $offset
  alter Vgate1 dc = $&gate
  let gate = $node2 - $offset
  alter Vgate2 dc = $&gate
  let gate = $node3 - $offset
  alter Vgate3 dc = $&gate
  op
  let value = @m.xcopy1.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xcopy1.msky130_fd_pr__nfet_01v8_lvt[id]
  let value = $weak1 gt value ? $weak1 : value
  set weak1 = "$&value"
  let value = @m.xcopy2.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xcopy2.msky130_fd_pr__nfet_01v8_lvt[id]
  let value = $weak2 gt value ? $weak2 : value
  set weak2 = "$&value"
  let value = @m.xcopy3.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xcopy3.msky130_fd_pr__nfet_01v8_lvt[id]
  let value = $weak3 gt value ? $weak3 : value
  set weak3 = "$&value"
end
echo weak-inversion gm/ID $weak1 $weak2 $weak3

let share1 = $bias1/$weak1
let share2 = $bias2/$weak2
let share3 = $bias3/$weak3
echo shares $&share1 $&share2 $&share3
let gmid_ratio = share1 lt share2 ? share1 : share2
let gmid_ratio = gmid_ratio lt share3 ? gmid_ratio : share3
let stack_ua = $stack
print gmid_ratio stack_ua
.endc
.end
