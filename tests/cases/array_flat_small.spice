* a flat array netlist in the extracted form, cell 7,7 and one neighbour
.subckt keyram_array BL7 BLB7 WL6 WL7 VDDA VSS
X0 xc7_7_qb xc7_7_q VDDA VDDA sg13_lv_pmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=1.5u
X1 VDDA xc7_7_qb xc7_7_q VDDA sg13_lv_pmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=1.5u
X2 VSS xc7_7_qb xc7_7_q VSS sg13_lv_nmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u
X3 xc7_7_qb xc7_7_q VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u
X4 BL7 WL7 xc7_7_q VSS sg13_lv_nmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.2u
X5 xc7_7_qb WL7 BLB7 VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.2u
X6 xc6_7_q xc6_7_qb VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u
+ pre_layout=0
Cw1 BL7 xc7_7_q 9.7e-17
Cw2 VDDA xc7_7_q 7.87e-16
Cw3 VDDA xc7_7_qb 7.87e-16
Cw4 VSS xc7_7_qb 2.5e-16
Cw5 WL6 xc7_7_q 6.3e-18
Cw6 xc7_7_q xc7_7_qb 4.0e-17
Cw7 VSS xc6_7_q 2.5e-16
Cw8 VSS VDDA 1.0e-15
.ends keyram_array
