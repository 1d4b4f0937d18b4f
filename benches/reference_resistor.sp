* Reference resistor of newkel_bias alone: value at 0, 35 and 70 C, n+ junction leakage and noise
* A current source on the top node sets the operating point, 190 nA as in the running reference
* at 35 C, and is at zero for .noise. The n+ part's junction returns through Vsub, so its
* leakage is read apart from the resistor's current. No row reads this bench.

.param probe = 190n
.param xhigh_tc = 1
.csparam rs_sheet = {sw_sky130_fd_pr__res_xhigh_po_rs}
Btemp temp 0 V={temper}

* REFERENCE RESISTOR, AS IN NEWKEL_BIAS
Iref 0 rtop dc {probe} ac 1
XR1 rtop rmid 0 sky130_fd_pr__res_xhigh_po w=0.35 l={13.62*xhigh_tc}
XR2 rmid 0 sub sky130_fd_pr__res_generic_nd w=0.5 l=1250
Vsub sub 0 0

* Sparse, because ngspice refuses .noise with KLU
.options sparse

.control
set num_threads=1

* VALUE AND LEAKAGE
foreach t 0 35 70
  let dt = $t - 25
  let factor = 1 + (-1.47e-3-5e-7*rs_sheet)*dt + 2.7e-6*dt*dt
  alterparam xhigh_tc = $&factor
  alterparam probe = 190n
  reset
  option temp = $t
  op
  let kohm = v(rtop)/190n/1e3
  let share = v(rmid)/v(rtop)
  let leak = abs(i(Vsub))
  echo resistor $t $&kohm $&share $&leak
  set kohm_$t = "$&kohm"
  set leak_$t = "$&leak"
end
let r0 = $kohm_0
let r35 = $kohm_35
let r70 = $kohm_70
let kohm_35c = r35
let alpha_35c = (r70 - r0)/(70*r35)
let leak_70c_pa = $leak_70*1e12
let leak_share_70c = $leak_70/190n
print kohm_35c alpha_35c leak_70c_pa leak_share_70c

* DENSITY AT 10 HZ, 35 C
let factor = 1 + (-1.47e-3-5e-7*rs_sheet)*10 + 2.7e-6*100
alterparam xhigh_tc = $&factor
alterparam probe = 0
reset
option temp = 35
noise v(rtop) Iref dec 1 10 100
setplot previous
let density = onoise_spectrum[0]^2
let noise_ratio = density/(4*1.380649e-23*308.15*$kohm_35*1e3)
print noise_ratio
.endc
.end
