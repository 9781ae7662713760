* typical
.param MC_MM_SWITCH=0
.param vdd=1.8
