* a flat array netlist whose cell 7,7 lacks the pull-up on Q
.subckt keyram_array BL7 BLB7 WL7 VDDA VSS
X1 VDDA xc7_7_q xc7_7_qb VDDA sg13_lv_pmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=1.5u
X2 VSS xc7_7_qb xc7_7_q VSS sg13_lv_nmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u
X3 xc7_7_qb xc7_7_q VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u
X4 BL7 WL7 xc7_7_q VSS sg13_lv_nmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.2u
X5 xc7_7_qb WL7 BLB7 VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.2u
.ends keyram_array
