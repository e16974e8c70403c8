.subckt keyram_sense VDD VSS DIL DIR Q

* latch stage, released by whichever of DIL and DIR falls first
* The latch is supplied through two PMOS gated by DIL and DIR, so it has no supply until one of
* them is a threshold below VDD. A tail on SAE powered it while both hold devices still pulled its
* outputs low, and that crowbar current was about two thirds of the latch's read charge.
* the latch and release devices are long because their mismatch is only partly divided by the input gain
xtop_l TOP DIL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ one per side, so neither side supplies the latch first
xtop_r TOP DIR VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlatch_pl OUTL OUTR TOP TOP sg13_lv_pmos w=1u l=0.2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlatch_pr OUTR OUTL TOP TOP sg13_lv_pmos w=1u l=0.2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlatch_nl OUTL OUTR VSS VSS sg13_lv_nmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlatch_nr OUTR OUTL VSS VSS sg13_lv_nmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhold_l OUTL DIL VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhold_r OUTR DIR VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* isolation inverters, so the output latch cannot load one side more than the other
xsetinv_p  SETN   OUTL VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xsetinv_n  SETN   OUTL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xresinv_p  RESETN OUTR VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xresinv_n  RESETN OUTR VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* output latch of two NAND gates
xhold_pa  HOLD   SETN   VDD    VDD sg13_lv_pmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xhold_pb  HOLD   HOLDB  VDD    VDD sg13_lv_pmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xhold_na  HOLD   SETN   HOLDN  VSS sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xhold_nb  HOLDN  HOLDB  VSS    VSS sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xholdb_pa HOLDB  RESETN VDD    VDD sg13_lv_pmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xholdb_pb HOLDB  HOLD   VDD    VDD sg13_lv_pmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xholdb_na HOLDB  RESETN HOLDBN VSS sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xholdb_nb HOLDBN HOLD   VSS    VSS sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u

* output driver
xout_p Q HOLDB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xout_n Q HOLDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends keyram_sense
