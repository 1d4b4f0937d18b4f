* The cells of bench trim
* newkel_core, extracted by Magic
.subckt newkel_core vdd vss pbias
.ends
