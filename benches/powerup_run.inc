* run of every power-up, in place of 'run', with its charge tolerance by phase
* (doc/runs/powerup_phases.txt): 0.1 fC through the supply ramp (0 to 15 ns) and through the
* PWR_EN edge (290 to 330 ns), 1e-18 C from powerup_controls.inc everywhere else, and so through
* the clear release and while VDDA ramps and the cells decide. Before 330 ns the clear holds or has
* just set every cell node: a tt run so left the cells' Q to QB splits within 0.2 uV of the tight
* run's at 331 ns, where halving the maximum step moves them by 12 uV.
* ngspice's default 10 fC there stopped runs with 'timestep too small': 9 of 18 powerup runs while
* VDD passed 0.25 to 0.5 V, and 2 of the 72 power-ups of make sweep at the clear release and the
* PWR_EN edge. The saves made before this stay in force; 'delete all' ends only the stop met.
* ngspice tests a stop condition only at written points, so a deck that includes this writes
* its output from 0 s. The stop times follow the edges of startup.inc, and a unit test holds them.
* From 330 ns the truncation error factor is 2 instead of 7: a near-tie cell at ss that regenerates
* 0.5 us after the others took 5 ns steps into its flip, and no shorter step from there converged.
option chgtol=1e-16
stop when time > 15n
run
option chgtol=1e-18
delete all
stop when time > 290n
resume
option chgtol=1e-16
delete all
stop when time > 330n
resume
option chgtol=1e-18 trtol=2
delete all
resume
