* The cells of bench startup
* newkel_core, extracted by Magic
.subckt newkel_core vdd vss pbias
.ends
