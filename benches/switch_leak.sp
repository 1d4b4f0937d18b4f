* Off-state leakage of one trim bit switch, low-threshold against standard
* Both at Vsg = 0 with 0.8 V across them, as an off bit sits at code 0.
* No row reads this bench. It is the record behind the switch choice in newkel_core.

Vs s 0 dc {vdd}
Vg g 0 dc {vdd}
Vdl dl 0 dc {vdd-0.8}
Vds ds 0 dc {vdd-0.8}
XL dl g s s sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS ds g s s sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
option temp = 0
op
let lvt = i(Vdl)*1e9
let std = i(Vds)*1e12
echo "lvt_0c_na = $&lvt"
echo "std_0c_pa = $&std"
option temp = 70
op
let lvt = i(Vdl)*1e9
let std = i(Vds)*1e12
echo "lvt_70c_na = $&lvt"
echo "std_70c_pa = $&std"
.endc
.end
