* keyram_precharge
.subckt keyram_precharge VDDA PCBL PCBLB EQ_N BL BLB

* bitline pull-ups, identical so both lines track VDDA alike at power-up
xpre_bl  BL  PCBL  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xpre_blb BLB PCBLB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u

* equaliser, wider than the pull-ups so it dominates their mismatch in the supply ramp
xeq BL EQ_N BLB VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends keyram_precharge
