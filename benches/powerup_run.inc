* run of every power-up, in place of 'run', with its charge tolerance in three phases
* (doc/runs/powerup_phases.txt):
* 0 to 15 ns, the supply ramp: 0.1 fC. With ngspice's default 10 fC, steps of about 1 ns while
*   VDD passed 0.25 to 0.5 V stopped 9 of 18 powerup runs with 'timestep too small' at CLEAR.
* 15 to 330 ns, the clear, its release at 40 ns and the PWR_EN edge at 300 ns: the default 10 fC.
*   The clear sets every cell node: a tt run with this tolerance through both phases left the
*   cells' Q to QB splits within 0.4 uV of the tight run's at 331 ns, where halving the maximum
*   step moves them by 12 uV.
* from 330 ns, while VDDA ramps and the cells decide: 1e-18 C, from powerup_controls.inc.
* The saves made before this stay in force; 'delete all' ends only the stop that was met.
option chgtol=1e-16
stop when time > 15n
run
option chgtol=1e-14
delete all
stop when time > 330n
resume
option chgtol=1e-18
delete all
resume
