* time-step controls of every power-up: a cell node holds about 0.15 fC at the decision
.options chgtol=1e-18 reltol=1e-3
