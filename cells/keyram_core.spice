.subckt keyram_core VDD VSS PWR_EN MID RDY_RAW CLEAR MARGIN_EN MARGIN_POL WL_ALL
+ CK WLEN PCBL PCBLB EQ_N SAE A0 A1 A2 A3
+ PULL_BL0 PULL_BL1 PULL_BL2 PULL_BL3 PULL_BL4 PULL_BL5 PULL_BL6 PULL_BL7 PULL_BL8 PULL_BL9 PULL_BL10 PULL_BL11 PULL_BL12 PULL_BL13 PULL_BL14 PULL_BL15
+ PULL_BLB0 PULL_BLB1 PULL_BLB2 PULL_BLB3 PULL_BLB4 PULL_BLB5 PULL_BLB6 PULL_BLB7 PULL_BLB8 PULL_BLB9 PULL_BLB10 PULL_BLB11 PULL_BLB12 PULL_BLB13 PULL_BLB14 PULL_BLB15
+ DIL0 DIL1 DIL2 DIL3 DIL4 DIL5 DIL6 DIL7 DIL8 DIL9 DIL10 DIL11 DIL12 DIL13 DIL14 DIL15
+ DIR0 DIR1 DIR2 DIR3 DIR4 DIR5 DIR6 DIR7 DIR8 DIR9 DIR10 DIR11 DIR12 DIR13 DIR14 DIR15

* array first, so that its mismatch draws do not depend on the periphery
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS keyram_array

xswitch VDD VSS PWR_EN VDDA MID RDY_RAW keyram_switch

* bitline precharge and equalise
xprecharge0 VDD VSS VDDA PCBL PCBLB EQ_N BL0 BLB0 keyram_precharge
xprecharge1 VDD VSS VDDA PCBL PCBLB EQ_N BL1 BLB1 keyram_precharge
xprecharge2 VDD VSS VDDA PCBL PCBLB EQ_N BL2 BLB2 keyram_precharge
xprecharge3 VDD VSS VDDA PCBL PCBLB EQ_N BL3 BLB3 keyram_precharge
xprecharge4 VDD VSS VDDA PCBL PCBLB EQ_N BL4 BLB4 keyram_precharge
xprecharge5 VDD VSS VDDA PCBL PCBLB EQ_N BL5 BLB5 keyram_precharge
xprecharge6 VDD VSS VDDA PCBL PCBLB EQ_N BL6 BLB6 keyram_precharge
xprecharge7 VDD VSS VDDA PCBL PCBLB EQ_N BL7 BLB7 keyram_precharge
xprecharge8 VDD VSS VDDA PCBL PCBLB EQ_N BL8 BLB8 keyram_precharge
xprecharge9 VDD VSS VDDA PCBL PCBLB EQ_N BL9 BLB9 keyram_precharge
xprecharge10 VDD VSS VDDA PCBL PCBLB EQ_N BL10 BLB10 keyram_precharge
xprecharge11 VDD VSS VDDA PCBL PCBLB EQ_N BL11 BLB11 keyram_precharge
xprecharge12 VDD VSS VDDA PCBL PCBLB EQ_N BL12 BLB12 keyram_precharge
xprecharge13 VDD VSS VDDA PCBL PCBLB EQ_N BL13 BLB13 keyram_precharge
xprecharge14 VDD VSS VDDA PCBL PCBLB EQ_N BL14 BLB14 keyram_precharge
xprecharge15 VDD VSS VDDA PCBL PCBLB EQ_N BL15 BLB15 keyram_precharge

xdecoder VDD VSS CK A0 A1 A2 A3 WLEN WL_ALL CLEAR MARGIN_EN PWR_EN WLTAP
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 keyram_decoder

* bitline pull-downs
* The write logic that drives them sits in the top cell, so that no power-up simulates it.
xpulldown0 VSS CLEAR PULL_BL0 PULL_BLB0 BL0 BLB0 keyram_pulldown
xpulldown1 VSS CLEAR PULL_BL1 PULL_BLB1 BL1 BLB1 keyram_pulldown
xpulldown2 VSS CLEAR PULL_BL2 PULL_BLB2 BL2 BLB2 keyram_pulldown
xpulldown3 VSS CLEAR PULL_BL3 PULL_BLB3 BL3 BLB3 keyram_pulldown
xpulldown4 VSS CLEAR PULL_BL4 PULL_BLB4 BL4 BLB4 keyram_pulldown
xpulldown5 VSS CLEAR PULL_BL5 PULL_BLB5 BL5 BLB5 keyram_pulldown
xpulldown6 VSS CLEAR PULL_BL6 PULL_BLB6 BL6 BLB6 keyram_pulldown
xpulldown7 VSS CLEAR PULL_BL7 PULL_BLB7 BL7 BLB7 keyram_pulldown
xpulldown8 VSS CLEAR PULL_BL8 PULL_BLB8 BL8 BLB8 keyram_pulldown
xpulldown9 VSS CLEAR PULL_BL9 PULL_BLB9 BL9 BLB9 keyram_pulldown
xpulldown10 VSS CLEAR PULL_BL10 PULL_BLB10 BL10 BLB10 keyram_pulldown
xpulldown11 VSS CLEAR PULL_BL11 PULL_BLB11 BL11 BLB11 keyram_pulldown
xpulldown12 VSS CLEAR PULL_BL12 PULL_BLB12 BL12 BLB12 keyram_pulldown
xpulldown13 VSS CLEAR PULL_BL13 PULL_BLB13 BL13 BLB13 keyram_pulldown
xpulldown14 VSS CLEAR PULL_BL14 PULL_BLB14 BL14 BLB14 keyram_pulldown
xpulldown15 VSS CLEAR PULL_BL15 PULL_BLB15 BL15 BLB15 keyram_pulldown

* sense amplifier inputs
xsense_input0 VDD VSS SAE BL0 BLB0 DIL0 DIR0 keyram_sense_input
xsense_input1 VDD VSS SAE BL1 BLB1 DIL1 DIR1 keyram_sense_input
xsense_input2 VDD VSS SAE BL2 BLB2 DIL2 DIR2 keyram_sense_input
xsense_input3 VDD VSS SAE BL3 BLB3 DIL3 DIR3 keyram_sense_input
xsense_input4 VDD VSS SAE BL4 BLB4 DIL4 DIR4 keyram_sense_input
xsense_input5 VDD VSS SAE BL5 BLB5 DIL5 DIR5 keyram_sense_input
xsense_input6 VDD VSS SAE BL6 BLB6 DIL6 DIR6 keyram_sense_input
xsense_input7 VDD VSS SAE BL7 BLB7 DIL7 DIR7 keyram_sense_input
xsense_input8 VDD VSS SAE BL8 BLB8 DIL8 DIR8 keyram_sense_input
xsense_input9 VDD VSS SAE BL9 BLB9 DIL9 DIR9 keyram_sense_input
xsense_input10 VDD VSS SAE BL10 BLB10 DIL10 DIR10 keyram_sense_input
xsense_input11 VDD VSS SAE BL11 BLB11 DIL11 DIR11 keyram_sense_input
xsense_input12 VDD VSS SAE BL12 BLB12 DIL12 DIR12 keyram_sense_input
xsense_input13 VDD VSS SAE BL13 BLB13 DIL13 DIR13 keyram_sense_input
xsense_input14 VDD VSS SAE BL14 BLB14 DIL14 DIR14 keyram_sense_input
xsense_input15 VDD VSS SAE BL15 BLB15 DIL15 DIR15 keyram_sense_input

* margin block last, so that leaving it out keeps every cell's draw
xmargin VDD VDDA VSS MARGIN_EN MARGIN_POL WLTAP
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 keyram_margin
.ends keyram_core
