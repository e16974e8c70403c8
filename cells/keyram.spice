.subckt keyram VDD VSS PWR_EN READY MID CLK CS WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ CLEAR MARGIN_EN MARGIN_POL WL_ALL

* array side first, so that the cells' mismatch draws do not depend on the rest
xcore VDD VSS PWR_EN MID RDY_RAW CLEAR MARGIN_EN MARGIN_POL WL_ALL
+ CK WLEN PCBL PCBLB EQ_N SAE A0 A1 A2 A3
+ PULL_BL0 PULL_BL1 PULL_BL2 PULL_BL3 PULL_BL4 PULL_BL5 PULL_BL6 PULL_BL7 PULL_BL8 PULL_BL9 PULL_BL10 PULL_BL11 PULL_BL12 PULL_BL13 PULL_BL14 PULL_BL15
+ PULL_BLB0 PULL_BLB1 PULL_BLB2 PULL_BLB3 PULL_BLB4 PULL_BLB5 PULL_BLB6 PULL_BLB7 PULL_BLB8 PULL_BLB9 PULL_BLB10 PULL_BLB11 PULL_BLB12 PULL_BLB13 PULL_BLB14 PULL_BLB15
+ DIL0 DIL1 DIL2 DIL3 DIL4 DIL5 DIL6 DIL7 DIL8 DIL9 DIL10 DIL11 DIL12 DIL13 DIL14 DIL15
+ DIR0 DIR1 DIR2 DIR3 DIR4 DIR5 DIR6 DIR7 DIR8 DIR9 DIR10 DIR11 DIR12 DIR13 DIR14 DIR15 keyram_core

xcontrol VDD VSS CLK CS WE PWR_EN RDY_RAW CLEAR MARGIN_EN DONE
+ CK PCBL PCBLB EQ_N WLEN RWL SAE WEN READY keyram_control

* sense amplifier latches
xsense0 VDD VSS DIL0 DIR0 Q0 keyram_sense
xsense1 VDD VSS DIL1 DIR1 Q1 keyram_sense
xsense2 VDD VSS DIL2 DIR2 Q2 keyram_sense
xsense3 VDD VSS DIL3 DIR3 Q3 keyram_sense
xsense4 VDD VSS DIL4 DIR4 Q4 keyram_sense
xsense5 VDD VSS DIL5 DIR5 Q5 keyram_sense
xsense6 VDD VSS DIL6 DIR6 Q6 keyram_sense
xsense7 VDD VSS DIL7 DIR7 Q7 keyram_sense
xsense8 VDD VSS DIL8 DIR8 Q8 keyram_sense
xsense9 VDD VSS DIL9 DIR9 Q9 keyram_sense
xsense10 VDD VSS DIL10 DIR10 Q10 keyram_sense
xsense11 VDD VSS DIL11 DIR11 Q11 keyram_sense
xsense12 VDD VSS DIL12 DIR12 Q12 keyram_sense
xsense13 VDD VSS DIL13 DIR13 Q13 keyram_sense
xsense14 VDD VSS DIL14 DIR14 Q14 keyram_sense
xsense15 VDD VSS DIL15 DIR15 Q15 keyram_sense

* write drivers
xwrite0 VDD VSS CK D0 WEN PULL_BL0 PULL_BLB0 keyram_write
xwrite1 VDD VSS CK D1 WEN PULL_BL1 PULL_BLB1 keyram_write
xwrite2 VDD VSS CK D2 WEN PULL_BL2 PULL_BLB2 keyram_write
xwrite3 VDD VSS CK D3 WEN PULL_BL3 PULL_BLB3 keyram_write
xwrite4 VDD VSS CK D4 WEN PULL_BL4 PULL_BLB4 keyram_write
xwrite5 VDD VSS CK D5 WEN PULL_BL5 PULL_BLB5 keyram_write
xwrite6 VDD VSS CK D6 WEN PULL_BL6 PULL_BLB6 keyram_write
xwrite7 VDD VSS CK D7 WEN PULL_BL7 PULL_BLB7 keyram_write
xwrite8 VDD VSS CK D8 WEN PULL_BL8 PULL_BLB8 keyram_write
xwrite9 VDD VSS CK D9 WEN PULL_BL9 PULL_BLB9 keyram_write
xwrite10 VDD VSS CK D10 WEN PULL_BL10 PULL_BLB10 keyram_write
xwrite11 VDD VSS CK D11 WEN PULL_BL11 PULL_BLB11 keyram_write
xwrite12 VDD VSS CK D12 WEN PULL_BL12 PULL_BLB12 keyram_write
xwrite13 VDD VSS CK D13 WEN PULL_BL13 PULL_BLB13 keyram_write
xwrite14 VDD VSS CK D14 WEN PULL_BL14 PULL_BLB14 keyram_write
xwrite15 VDD VSS CK D15 WEN PULL_BL15 PULL_BLB15 keyram_write

* replica column, last, so that every other block keeps its mismatch draws
xreplica VDD VSS RWL CLEAR PCBL PCBLB EQ_N DONE keyram_replica
.ends keyram
