* a schematic array: cells by instance, the bit cell as its own subcircuit
.subckt keyram_array BL0 BLB0 WL0 VDDA VSS
xc0_0 BL0 BLB0 WL0 VDDA VSS keyram_bitcell
.ends keyram_array
.subckt keyram_bitcell BL BLB WL VDDA VSS
xpu_q  Q  QB VDDA VDDA sg13_lv_pmos w=1.5u l=1.5u ad=0.51p pd=3.68u as=0.285p ps=1.88u
xpu_qb QB Q  VDDA VDDA sg13_lv_pmos w=1.5u l=1.5u ad=0.51p pd=3.68u as=0.285p ps=1.88u
xpd_q  Q  QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.0555p ps=0.74u
xpd_qb QB Q  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.0555p ps=0.74u
xpg_q  BL  WL Q  VSS sg13_lv_nmos w=0.15u l=0.2u ad=0.0555p pd=0.74u as=0.1005p ps=1.34u
xpg_qb BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.2u ad=0.0555p pd=0.74u as=0.1005p ps=1.34u
.ends keyram_bitcell
