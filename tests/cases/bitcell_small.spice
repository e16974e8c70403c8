* a 6T cell with its own node names, a split line and one access device turned round
.subckt keyram_bitcell BL BLB WL VDDA VSS
xa N1 N2 VDDA VDDA sg13_lv_pmos w=0.4u l=0.4u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xb N2 N1 VDDA VDDA sg13_lv_pmos w=0.4u l=0.4u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xc N1 N2 VSS VSS sg13_lv_nmos w=0.2u l=0.13u
+ as=0.06p ad=0.06p ps=1u pd=1u  $ split over two lines
xd N2 N1 VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1u pd=1u
xe N1 WL BL VSS sg13_lv_nmos w=0.15u l=0.2u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xf BLB WL N2 VSS sg13_lv_nmos w=0.15u l=0.2u as=0.045p ad=0.045p ps=0.9u pd=0.9u
.ends keyram_bitcell
