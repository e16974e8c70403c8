* a cut-down start-up body for the netlist edits of the start-up bench
xarray bl0 blb0 wl0 vdda 0 keyram_array
xswitch vdd 0 pwr_en vdda mid rdy_raw keyram_switch
xmargin vdd vdda 0 margin_en margin_pol wltap
+ bl0
+ blb0 keyram_margin
cmid mid 0 5f

.control
tran 1n 1600n 0 2n
.endc
.end
