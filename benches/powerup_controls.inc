* time-step controls of every power-up: a cell node holds about 0.15 fC at the decision
* A charge tolerance of 1e-16 C throughout changed no start-up value, but its longer steps through
* the MID edge and the clear release stopped power-ups of the sweep (doc/failures.rst).
* powerup_run.inc relaxes it only through the supply ramp and the PWR_EN edge, before VDDA rises.
* Gear integration, because trapezoidal steps ring on MID and on the READY synchroniser's clear
* at ss and in the skewed power-ups and stop the run.
.options chgtol=1e-18 reltol=1e-3 method=gear
