.subckt keyram_bitcell BL BLB WL VDDA VSS

* junction areas as drawn, where a source or bit line contact shared with the mirrored neighbour counts half

* pull-ups, long so that their mismatch stays small beside the pull-downs'
* The 1.5/1.5 gates add node capacitance: the wordline release after a clear then couples
* less charge into Q and QB, so the nodes settle within about 1 mV of each other.
xpu_q  Q  QB VDDA VDDA sg13_lv_pmos w=1.5u l=1.5u ad=0.51p pd=3.68u as=0.285p ps=1.88u
xpu_qb QB Q  VDDA VDDA sg13_lv_pmos w=1.5u l=1.5u ad=0.51p pd=3.68u as=0.285p ps=1.88u

* pull-downs, minimum size so that their mismatch decides the start-up
xpd_q  Q  QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.0555p ps=0.74u
xpd_qb QB Q  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.0555p ps=0.74u

* access devices, long and narrow for a cell ratio of about 1.5 and a stable read
xpg_q  BL  WL Q  VSS sg13_lv_nmos w=0.15u l=0.2u ad=0.0555p pd=0.74u as=0.1005p ps=1.34u
xpg_qb BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.2u ad=0.0555p pd=0.74u as=0.1005p ps=1.34u
.ends keyram_bitcell
