* a cut-down array side for the netlist edits of the start-up bench
.subckt keyram_core VDD VSS PWR_EN MID WLTAP
xarray BL0 BLB0 WL0 VDDA VSS keyram_array
xswitch VDD VSS PWR_EN VDDA MID RDY_RAW keyram_switch
xmargin VDD VDDA VSS MARGIN_EN MARGIN_POL WLTAP
+ BL0
+ BLB0 keyram_margin
.ends keyram_core
