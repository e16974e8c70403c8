.subckt other A B
xin_bl A B 0 0 sg13_lv_nmos w=1u l=0.13u
.ends other
.subckt keyram_sense_input VDD VSS SAE BL BLB DIL DIR
xtail TAIL SAE VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xin_bl  DIL BL  TAIL VSS sg13_lv_nmos w=1.25u l=0.4u $ input pair
xin_blb DIR BLB TAIL VSS sg13_lv_nmos w=1.25u l=0.4u
xrst_dil DIL SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xrst_dir DIR SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends keyram_sense_input
.subckt keyram_sense VDD VSS DIL DIR Q
xtop_l TOP DIL VDD VDD sg13_lv_pmos w=1u l=0.13u
xtop_r TOP DIR VDD VDD sg13_lv_pmos w=1u l=0.13u
xlatch_pl OUTL OUTR TOP TOP sg13_lv_pmos w=1u l=0.2u
xlatch_pr OUTR OUTL TOP TOP sg13_lv_pmos w=1u l=0.2u
xlatch_nl OUTL OUTR VSS VSS sg13_lv_nmos w=1u l=0.4u
xlatch_nr OUTR OUTL VSS VSS sg13_lv_nmos w=1u l=0.4u
xhold_l OUTL DIL VSS VSS sg13_lv_nmos w=1u l=0.5u
xout_p Q OUTL VDD VDD sg13_lv_pmos w=1u l=0.13u
xout_n Q OUTL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends keyram_sense
