* supply, PWR_EN and CLEAR of the remanence power-up, in place of those of startup.inc
* VDD and PWR_EN are up at the operating point, where .ic lines hold every cell at the complement
* of its enrollment value, so the imprint starts from a settled array supply. The power-down, the
* clear and the power-up then follow the sequencer's timing.
vsupply vdd 0 {vdd}
vpwr pwr_en_in 0 pwl(0 {vdd} 100n {vdd} 101n 0 1020n 0 1021n {vdd})
vclear clear_in 0 pwl(0 0 600n 0 601n {vdd} 700n {vdd} 701n 0)

* operating point iterations
* From the enrollment's end state Newton needed more than the default 100 iterations on one
* sample, and the gmin stepping that ngspice then falls back to settled VDDA at 1.13 V.
.options itl1=400
