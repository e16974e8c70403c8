.subckt keyram_core VDD VSS PWR_EN MID RDY_RAW CLEAR MARGIN_EN MARGIN_POL WL_ALL
+ CK WLEN PCBL PCBLB EQ_N SAE WEN A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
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

* write drivers
xwrite0 VDD VSS CK D0 WEN CLEAR BL0 BLB0 keyram_write
xwrite1 VDD VSS CK D1 WEN CLEAR BL1 BLB1 keyram_write
xwrite2 VDD VSS CK D2 WEN CLEAR BL2 BLB2 keyram_write
xwrite3 VDD VSS CK D3 WEN CLEAR BL3 BLB3 keyram_write
xwrite4 VDD VSS CK D4 WEN CLEAR BL4 BLB4 keyram_write
xwrite5 VDD VSS CK D5 WEN CLEAR BL5 BLB5 keyram_write
xwrite6 VDD VSS CK D6 WEN CLEAR BL6 BLB6 keyram_write
xwrite7 VDD VSS CK D7 WEN CLEAR BL7 BLB7 keyram_write
xwrite8 VDD VSS CK D8 WEN CLEAR BL8 BLB8 keyram_write
xwrite9 VDD VSS CK D9 WEN CLEAR BL9 BLB9 keyram_write
xwrite10 VDD VSS CK D10 WEN CLEAR BL10 BLB10 keyram_write
xwrite11 VDD VSS CK D11 WEN CLEAR BL11 BLB11 keyram_write
xwrite12 VDD VSS CK D12 WEN CLEAR BL12 BLB12 keyram_write
xwrite13 VDD VSS CK D13 WEN CLEAR BL13 BLB13 keyram_write
xwrite14 VDD VSS CK D14 WEN CLEAR BL14 BLB14 keyram_write
xwrite15 VDD VSS CK D15 WEN CLEAR BL15 BLB15 keyram_write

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
