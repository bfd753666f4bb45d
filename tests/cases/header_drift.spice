* tt drift_temps=0 85 drift_vdds=1.62 1.98
.option seed=1
.temp 27
.param vdd=1.8
.param drift_temps=0 85
.param drift_vdds=1.62 1.98
.param cdet=10p
