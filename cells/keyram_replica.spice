* bit cell with QB tied to the supply, so that Q holds 0 and pulls RBL like a cell read as 0
.subckt keyram_replica_cell RBL RBLB WL VDD VSS
xpu_q  Q   VDD VDD VDD sg13_lv_pmos w=1.5u l=1.5u ad=0.51p pd=3.68u as=0.285p ps=1.88u
xpd_q  Q   VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.0555p ps=0.74u
xpd_qb VDD Q   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.1005p pd=1.34u as=0.0555p ps=0.74u
xpg_q  RBL  WL Q   VSS sg13_lv_nmos w=0.15u l=0.2u ad=0.0555p pd=0.74u as=0.1005p ps=1.34u
xpg_qb RBLB WL VDD VSS sg13_lv_nmos w=0.15u l=0.2u ad=0.0555p pd=0.74u as=0.1005p ps=1.34u
.ends keyram_replica_cell

.subckt keyram_replica VDD VSS RWL CLEAR PCBL PCBLB EQ_N DONE

* replica cells
* Five cells pull RBL, so that it falls to the detector's trip while a read column splits by
* about a fifth of that. The other eleven stay off and load RBL as the rest of a column does.
* They sit on VDD: reads start only after READY, when VDDA is within a millivolt of VDD.
xcell0 RBL RBLB RWL VDD VSS keyram_replica_cell
xcell1 RBL RBLB RWL VDD VSS keyram_replica_cell
xcell2 RBL RBLB RWL VDD VSS keyram_replica_cell
xcell3 RBL RBLB RWL VDD VSS keyram_replica_cell
xcell4 RBL RBLB RWL VDD VSS keyram_replica_cell
xcell5 RBL RBLB VSS VDD VSS keyram_replica_cell
xcell6 RBL RBLB VSS VDD VSS keyram_replica_cell
xcell7 RBL RBLB VSS VDD VSS keyram_replica_cell
xcell8 RBL RBLB VSS VDD VSS keyram_replica_cell
xcell9 RBL RBLB VSS VDD VSS keyram_replica_cell
xcell10 RBL RBLB VSS VDD VSS keyram_replica_cell
xcell11 RBL RBLB VSS VDD VSS keyram_replica_cell
xcell12 RBL RBLB VSS VDD VSS keyram_replica_cell
xcell13 RBL RBLB VSS VDD VSS keyram_replica_cell
xcell14 RBL RBLB VSS VDD VSS keyram_replica_cell
xcell15 RBL RBLB VSS VDD VSS keyram_replica_cell

* column periphery as on every bitline
xprecharge VDD VSS VDD PCBL PCBLB EQ_N RBL RBLB keyram_precharge
xpulldown VSS CLEAR VSS VSS RBL RBLB keyram_pulldown
xsense_input VDD VSS VSS RBL RBLB SENSE_L SENSE_R keyram_sense_input
xtap_p RBL VDD VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_n RBL VSS VDD VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* bitline wire, 18.1 fF on BL15 of the extracted array, until the replica column is drawn
cwire_rbl RBL VSS 18.1f
cwire_rblb RBLB VSS 18.3f

* detector
* The PMOS is strong, so the trip sits above half the supply and DONE rises soon after RBL
* starts to fall. It drives the sense enable and wordline gates directly.
xdone_p DONE RBL VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
xdone_n DONE RBL VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
.ends keyram_replica
