* newkel buffer and sampling switch block testbench

* TEMPERATURE FACTOR
* Read from a B source and applied with alterparam, because a temper-dependent
* .param does not parse inside the reference's subcircuit call.
.param xhigh_tc = 1
Bxtc xtc 0 V={1 + (-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(temper-25) + 2.7e-6*(temper-25)**2}

* SUPPLIES AND BIAS
* The reference sits on its own supply, so the supply sweep moves the buffer alone.
Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}
Vref vref 0 {vdd}
* PD held low, each block's pd_b on its own supply
Xbias vref 0 pbias nbias 0 vref newkel_bias
Cwnbias nbias 0 60f

* REFERENCE STATE
* The running-state nodesets of the whole-circuit benches, with gmin stepping
* skipped because it landed on the reference's second state at 0 C.
.nodeset v(pbias)={vdd-0.52} v(nbias)=0.6 v(xbias.nref)=0.39 v(xbias.vcas)=0.6
.options gminsteps=0

* INPUT AND SAMPLE DRIVE
Vin source 0 dc 0.9 ac 1 pwl(0 0.9 24u 0.9 24.005u 0.7 40u 0.7 40.005u 1.05)
Rin source inp 10k
Vsample drive 0 dc 0 pulse(0 {vdd} 2u 5n 5n 100u 200u)
Rsample drive sample 1k

* DEVICE UNDER TEST
XBUF vdd 0 nbias inp buf buf vdd newkel_buffer
XSW vdds 0 sample vdds buf out newkel_switch
XCL out 0 sky130_fd_pr__cap_mim_m3_1 w=49.3 l=49.3
.ic v(out)=0

.control
op
let xhigh_tc = v(xtc)
alterparam xhigh_tc = $&xhigh_tc
reset

* REFERENCE CURRENT
op
let bias_ua = -1e6*i(vref)
let kick_mv = 1000*v(xbias.kick)
print bias_ua kick_mv

* SETTLING ONTO AN EMPTY 5 PF, THEN INPUT STEPS
* The switch closes at 2 us and the settling window ends at 24 us, where the
* input steps down to 0.7 V and at 40 us up to 1.05 V for the slew rate.
tran 5n 56u
let target = v(buf)[0]
let idd_ua = -1e6*i(vdd)[0]
let offset_mv = 1000*(target - v(inp)[0])
let error = abs(v(out) - target)
let late = time * (error gt 1m) * (time lt 24u)
let settle_us = 1e6*(vecmax(late) - 2u)
meas tran out_at_window find v(out) at=23.9u
let window_error_mv = 1000*(out_at_window - target)
meas tran t_low when v(out)=0.77 rise=1 from=40u
meas tran t_high when v(out)=0.98 rise=1 from=40u
let slew_v_per_us = 0.21/(t_high - t_low)/1e6
print idd_ua offset_mv settle_us window_error_mv slew_v_per_us

* SUPPLY SENSITIVITY
dc Vdd 1.7 1.9 0.01
let supply_shift_mv = 1000*(vecmax(v(buf)) - vecmin(v(buf)))
print supply_shift_mv

* LOOP GAIN, SWITCH OPEN THEN CLOSED
* The output is tied to the inverting gate inside the cell, so the loop gain
* is taken from the closed-loop response as T = H/(1-H).
op
let vdd_level = v(vdd)
set vdd_text = "$&vdd_level"
ac dec 40 100 100meg
let h = v(buf)/v(inp)
let loop = h/(1 - h)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac gbw_open when loop_db=0
meas ac phase_open find loop_phase at=gbw_open
let pm_open_deg = 180 + phase_open
let gbw_open_khz = gbw_open/1000
print pm_open_deg gbw_open_khz
set pm_open_text = "$&pm_open_deg"

alter vsample dc = $vdd_text
op
ac dec 40 100 100meg
let h = v(buf)/v(inp)
let loop = h/(1 - h)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac gbw_closed when loop_db=0
meas ac phase_closed find loop_phase at=gbw_closed
meas ac dc_gain find loop_db at=100
let pm_closed_deg = 180 + phase_closed
let gbw_khz = gbw_closed/1000
let pm_open_deg = $pm_open_text
let pm_deg = (pm_open_deg + pm_closed_deg - abs(pm_open_deg - pm_closed_deg))/2
print pm_closed_deg pm_deg gbw_khz
.endc

.end
