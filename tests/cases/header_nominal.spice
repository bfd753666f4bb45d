* tt temp=27 vdd=1.8
.param MC_MM_SWITCH=0
.option seed=1
.temp 27
.param vdd=1.8
