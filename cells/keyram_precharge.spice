.subckt keyram_precharge VDD VSS VDDA PCBL PCBLB EQ_N BL BLB

* bitline pull-ups, identical so both lines track VDDA alike at power-up
xpre_bl  BL  PCBL  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xpre_blb BLB PCBLB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u

* low-side followers
* While VDDA is below a PMOS threshold the pull-ups barely conduct, and the bitlines
* would float on leakage while the cells decide. These NMOS, gated from VDD, hold both
* bitlines on VDDA through the ramp and help the restore after a read.
xfollow_bl  BL  PCBL_ON  VDDA VSS sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xfollow_blb BLB PCBLB_ON VDDA VSS sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xpcbl_on_p  PCBL_ON  PCBL  VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xpcbl_on_n  PCBL_ON  PCBL  VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xpcblb_on_p PCBLB_ON PCBLB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xpcblb_on_n PCBLB_ON PCBLB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* equaliser
xeq BL EQ_N BLB VDDA sg13_lv_pmos w=1.0u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends keyram_precharge
