* tt sample 2
.lib /nokit/models/corner.lib mos_tt_mismatch
.option seed=20002 reltol=1e-4 method=gear chgtol=1e-18
.temp 27
.param vdd=1.2
