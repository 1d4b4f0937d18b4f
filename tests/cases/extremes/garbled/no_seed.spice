* fs_cold sample 4
.param MC_MM_SWITCH=1
.temp 0
