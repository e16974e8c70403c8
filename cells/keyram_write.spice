.subckt keyram_write VDD VSS CK D WEN CLEAR BL BLB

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

* BL select, low when WEN and not DATA, or CLEAR
xselbl_pa SELBLP WEN   VDD    VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xselbl_pb SELBLP LATB  VDD    VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xselbl_pc SELBL  CLEAR SELBLP VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xselbl_na SELBL  WEN   SELBLN VSS sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xselbl_nb SELBLN LATB  VSS    VSS sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xselbl_nc SELBL  CLEAR VSS    VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u

* BLB select, low when WEN and DATA, or CLEAR
xselblb_pa SELBLBP WEN   VDD     VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xselblb_pb SELBLBP DATA  VDD     VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xselblb_pc SELBLB  CLEAR SELBLBP VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xselblb_na SELBLB  WEN   SELBLBN VSS sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xselblb_nb SELBLBN DATA  VSS     VSS sg13_lv_nmos w=0.4u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xselblb_nc SELBLB  CLEAR VSS     VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u

* pull-down drivers
xdrvbl_p  DRVBL  SELBL  VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xdrvbl_n  DRVBL  SELBL  VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xdrvblb_p DRVBLB SELBLB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xdrvblb_n DRVBLB SELBLB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* bitline pull-downs, strong against the cell pull-up at sf
xpull_bl  BL  DRVBL  VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xpull_blb BLB DRVBLB VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
.ends keyram_write
