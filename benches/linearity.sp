* newkel linearity at mid code, 0 to 70 C
.include spice/newkel.spice

.param xhigh_tc = 1
.csparam rs_sheet = {sw_sky130_fd_pr__res_xhigh_po_rs}

* SUPPLY AND CODE 64
Vsupply supply 0 {vdd}
Rsupply supply VDD 1
Vlogic logic 0 {vdd}
Vhigh high 0 {vdd}
Rcode0 0 CODE0 10k
Rcode1 0 CODE1 10k
Rcode2 0 CODE2 10k
Rcode3 0 CODE3 10k
Rcode4 0 CODE4 10k
Rcode5 0 CODE5 10k
Rcode6 high CODE6 10k

* SAMPLE HIGH FROM A KIT INVERTER
Rsample_n 0 sample_n 10k
Xsample_driver sample_n 0 0 logic logic SAMPLE sky130_fd_sc_hd__inv_1

* PD LOW FROM A KIT INVERTER
Rpd_n logic pd_n 10k
Xpd_driver pd_n 0 0 logic logic PD sky130_fd_sc_hd__inv_1

Xdut VDD 0 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 SAMPLE PD OUT VBUF VD1 VD2 newkel
Xload OUT 0 sky130_fd_pr__cap_mim_m3_1 w=49.3 l=49.3

* RUNNING STATE
* The reference also has a zero-current solution; the start-up device leaves
* it in a transient, but a DC solution can land in it. These nodesets steer
* every DC solution to the running state.
.nodeset v(xdut.pbias)={vdd-0.52} v(xdut.nbias)=0.6 v(xdut.xbias.nref)=0.39 v(xdut.xbias.vcas)=0.6

* Source stepping only. Dynamic gmin stepping landed on the reference's
* latched state at sf, 0 C and 1.9 V (crossings record).
.options gminsteps=0

.control
echo "code = 64"
foreach t 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70
  let dt = $t - 25
  let factor = 1 + (-1.47e-3-5e-7*rs_sheet)*dt + 2.7e-6*dt*dt
  alterparam xhigh_tc = $&factor
  reset
  option temp = $t
  op
  let vout = v(OUT)
  echo point $t $&factor $&vout >> linearity.txt
end
.endc
.end
