* Thermal noise of the kit's poly resistors in .noise, against 4kTR
* Each resistor hangs from ground with a current source on its top node. The source is
* at zero for .noise, so the resistor carries no current there, and at 10 nA for the
* operating point that gives its resistance. No row reads this bench.

.param probe = 0
Btemp temp 0 V={temper}

* RES_XHIGH_PO AS IN THE REFERENCE
Ixhigh 0 xhigh_top dc {probe} ac 1
XRxhigh xhigh_top 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=54.4

* RES_HIGH_PO AS IN THE BUFFER
Ihigh 0 high_top dc {probe} ac 1
XRhigh high_top 0 0 sky130_fd_pr__res_high_po w=0.35 l=90

* Sparse, because ngspice refuses .noise with KLU
.options sparse

.control
set num_threads=1

* RESISTANCE
alterparam probe = 10n
reset
op
let kelvin = v(temp) + 273.15
let xhigh_ohm = v(xhigh_top)/10n
let high_ohm = v(high_top)/10n
set kelvin = "$&kelvin"
set xhigh_ohm = "$&xhigh_ohm"
set high_ohm = "$&high_ohm"
let xhigh_kohm = xhigh_ohm/1e3
let high_kohm = high_ohm/1e3
print xhigh_kohm high_kohm

* DENSITY AT 10 HZ
alterparam probe = 0
reset
noise v(xhigh_top) Ixhigh dec 1 10 100
let xhigh_density = noise1.onoise_spectrum[0]^2
let xhigh_noise_ratio = xhigh_density/(4*1.380649e-23*$kelvin*$xhigh_ohm)
print xhigh_noise_ratio
noise v(high_top) Ihigh dec 1 10 100
let high_density = noise3.onoise_spectrum[0]^2
let high_noise_ratio = high_density/(4*1.380649e-23*$kelvin*$high_ohm)
print high_noise_ratio
.endc
.end
