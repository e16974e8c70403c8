* time-step controls of every power-up
* While the cells decide the maximum step sets every step, and a cell node then holds about
* 0.15 fC. The charge tolerance sets the steps through the supply, clear and PWR_EN edges. Half
* the step and a hundredth of this tolerance changed no start-up value on the CI samples
* (doc/runs/step_check.txt).
* Gear integration, because trapezoidal steps ring on MID and on the READY synchroniser's clear
* at ss and in the skewed power-ups and stop the run.
.options chgtol=1e-16 reltol=1e-3 method=gear
