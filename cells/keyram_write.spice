.subckt keyram_write VDD VSS CK D WEN PULL_BL PULL_BLB

* local clock phases
xckb_p CKB CK  VDD VDD sg13_lv_pmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xckb_n CKB CK  VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u
xcki_p CKI CKB VDD VDD sg13_lv_pmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xcki_n CKI CKB VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u

* data latch, open while CK is low
xpass_n LAT CKB D VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xpass_p LAT CKI D VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xlatb_p LATB LAT VDD VDD sg13_lv_pmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xlatb_n LATB LAT VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u

* weak feedback, on while CK is high
xkeep_pa KEEPP LATB VDD   VDD sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xkeep_pb LAT   CKB  KEEPP VDD sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xkeep_nb LAT   CKI  KEEPN VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xkeep_na KEEPN LATB VSS   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* latched data
xdata_p DATA LATB VDD VDD sg13_lv_pmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xdata_n DATA LATB VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u

* BL select, low when WEN and not DATA
xselbl_pa SELBL  WEN  VDD    VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xselbl_pb SELBL  LATB VDD    VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xselbl_na SELBL  WEN  SELBLN VSS sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xselbl_nb SELBLN LATB VSS    VSS sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u

* BLB select, low when WEN and DATA
xselblb_pa SELBLB  WEN  VDD     VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xselblb_pb SELBLB  DATA VDD     VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xselblb_na SELBLB  WEN  SELBLBN VSS sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xselblb_nb SELBLBN DATA VSS     VSS sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u

* drivers of the pull-down gates in the core
xdrvbl_p  PULL_BL  SELBL  VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xdrvbl_n  PULL_BL  SELBL  VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xdrvblb_p PULL_BLB SELBLB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xdrvblb_n PULL_BLB SELBLB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends keyram_write
