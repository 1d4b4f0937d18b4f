* fs_cold
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.option seed=1 
.temp 0
.param vdd=1.7
