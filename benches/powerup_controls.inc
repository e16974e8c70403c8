* time-step controls of every power-up: a cell node holds about 0.15 fC at the decision
* Gear integration, because trapezoidal steps ring on MID and on the READY synchroniser's clear
* at ss and in the skewed power-ups and stop the run.
.options chgtol=1e-18 reltol=1e-3 method=gear
