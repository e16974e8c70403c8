.subckt keyram_bitcell BL BLB WL VDDA VSS

* pull-downs, minimum, so that their mismatch (about 28 mV) decides the start-up
xpd_q  Q  QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xpd_qb QB Q  VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* pull-ups, long, so that theirs (about 4 mV) barely counts
xpu_q  Q  QB VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpu_qb QB Q  VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* access devices, long for a cell ratio of 1.5 against the pull-downs
xpg_q  BL  WL Q  VSS sg13_lv_nmos w=0.15u l=0.2u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xpg_qb BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.2u as=0.045p ad=0.045p ps=0.9u pd=0.9u
.ends keyram_bitcell
