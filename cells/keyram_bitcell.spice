.subckt keyram_bitcell BL BLB WL VDDA VSS

* pull-ups, minimum width so that the start-up race is decided by their mismatch
xpu_q  Q  QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xpu_qb QB Q  VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* pull-downs, cell ratio 1.5 against the access devices for read stability at fs
xpd_q  Q  QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xpd_qb QB Q  VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* access devices
xpg_q  BL  WL Q  VSS sg13_lv_nmos w=0.20u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u
xpg_qb BLB WL QB VSS sg13_lv_nmos w=0.20u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u
.ends keyram_bitcell
