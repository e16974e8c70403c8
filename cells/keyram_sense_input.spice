.subckt keyram_sense_input VDD VSS SAE BL BLB DIL DIR

* input pair on the bitlines, starved tail keeps it near saturation for gain
xtail TAIL SAE VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xin_bl  DIL BL  TAIL VSS sg13_lv_nmos w=1.25u l=0.4u as=0.375p ad=0.375p ps=3.1u pd=3.1u  $ 0.5 um2 for under 10 mV offset sigma
xin_blb DIR BLB TAIL VSS sg13_lv_nmos w=1.25u l=0.4u as=0.375p ad=0.375p ps=3.1u pd=3.1u

* reset while SAE is low
xrst_dil DIL SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrst_dir DIR SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends keyram_sense_input
