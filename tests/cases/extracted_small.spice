* a cut-down extracted array with two dummies
.subckt keyram_array BL0 BLB0 WL0 VDDA VSS
X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.2n ps=2.4m w=0.15u l=0.2u
X1 xc0_0_qb xc0_0_q VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=55f ps=0.7u w=0.15u l=0.13u
X2 VSS VSS VSS VDDA sg13_lv_pmos ad=0.51p pd=3.7u as=0 ps=0 w=1.5u l=1.5u
X3 BL0 WL0 xc0_0_q VSS sg13_lv_nmos ad=55f pd=0.7u as=0.1p ps=1.3u w=0.15u l=0.2u
X4 xc0_0_q xc0_0_q xc0_0_q VSS sg13_lv_nmos ad=55f pd=0.7u as=0.1p ps=1.3u w=0.15u l=0.2u
Cw0 BL0 VSS 6.5e-15
.ends
