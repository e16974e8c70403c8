* read path of the macro for the access benches, from its own cells: the extracted array, the
* switch, sixteen precharge and sense columns, the decoder, the control block and the replica
* column, with write logic on the two read columns only

* array first
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda 0 keyram_array

* PWR_EN is high from the start, so the switch holds VDDA settled on VDD
xswitch vdd 0 pwr_en vdda mid rdy_raw keyram_switch

xprecharge0 vdd 0 vdda pcbl pcblb eq_n bl0 blb0 keyram_precharge
xprecharge1 vdd 0 vdda pcbl pcblb eq_n bl1 blb1 keyram_precharge
xprecharge2 vdd 0 vdda pcbl pcblb eq_n bl2 blb2 keyram_precharge
xprecharge3 vdd 0 vdda pcbl pcblb eq_n bl3 blb3 keyram_precharge
xprecharge4 vdd 0 vdda pcbl pcblb eq_n bl4 blb4 keyram_precharge
xprecharge5 vdd 0 vdda pcbl pcblb eq_n bl5 blb5 keyram_precharge
xprecharge6 vdd 0 vdda pcbl pcblb eq_n bl6 blb6 keyram_precharge
xprecharge7 vdd 0 vdda pcbl pcblb eq_n bl7 blb7 keyram_precharge
xprecharge8 vdd 0 vdda pcbl pcblb eq_n bl8 blb8 keyram_precharge
xprecharge9 vdd 0 vdda pcbl pcblb eq_n bl9 blb9 keyram_precharge
xprecharge10 vdd 0 vdda pcbl pcblb eq_n bl10 blb10 keyram_precharge
xprecharge11 vdd 0 vdda pcbl pcblb eq_n bl11 blb11 keyram_precharge
xprecharge12 vdd 0 vdda pcbl pcblb eq_n bl12 blb12 keyram_precharge
xprecharge13 vdd 0 vdda pcbl pcblb eq_n bl13 blb13 keyram_precharge
xprecharge14 vdd 0 vdda pcbl pcblb eq_n bl14 blb14 keyram_precharge
xprecharge15 vdd 0 vdda pcbl pcblb eq_n bl15 blb15 keyram_precharge

xdecoder vdd 0 ck a0 a1 a2 a3 wlen wl_all clear margin_en pwr_en wltap
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 keyram_decoder

* bitline pull-downs, every column
xpulldown0 0 clear pull_bl0 pull_blb0 bl0 blb0 keyram_pulldown
xpulldown1 0 clear pull_bl1 pull_blb1 bl1 blb1 keyram_pulldown
xpulldown2 0 clear pull_bl2 pull_blb2 bl2 blb2 keyram_pulldown
xpulldown3 0 clear pull_bl3 pull_blb3 bl3 blb3 keyram_pulldown
xpulldown4 0 clear pull_bl4 pull_blb4 bl4 blb4 keyram_pulldown
xpulldown5 0 clear pull_bl5 pull_blb5 bl5 blb5 keyram_pulldown
xpulldown6 0 clear pull_bl6 pull_blb6 bl6 blb6 keyram_pulldown
xpulldown7 0 clear pull_bl7 pull_blb7 bl7 blb7 keyram_pulldown
xpulldown8 0 clear pull_bl8 pull_blb8 bl8 blb8 keyram_pulldown
xpulldown9 0 clear pull_bl9 pull_blb9 bl9 blb9 keyram_pulldown
xpulldown10 0 clear pull_bl10 pull_blb10 bl10 blb10 keyram_pulldown
xpulldown11 0 clear pull_bl11 pull_blb11 bl11 blb11 keyram_pulldown
xpulldown12 0 clear pull_bl12 pull_blb12 bl12 blb12 keyram_pulldown
xpulldown13 0 clear pull_bl13 pull_blb13 bl13 blb13 keyram_pulldown
xpulldown14 0 clear pull_bl14 pull_blb14 bl14 blb14 keyram_pulldown
xpulldown15 0 clear pull_bl15 pull_blb15 bl15 blb15 keyram_pulldown

* write logic on the two read columns only
* A write driver is off in a read and holds its pull-down gates low, so columns 0 to 13 take
* their gates from the bench through the same impedance.
xwrite14 vdd 0 ck d14 wen pull_bl14 pull_blb14 keyram_write
xwrite15 vdd 0 ck d15 wen pull_bl15 pull_blb15 keyram_write
rpull_bl0 pull_bl0 0 500
rpull_blb0 pull_blb0 0 500
rpull_bl1 pull_bl1 0 500
rpull_blb1 pull_blb1 0 500
rpull_bl2 pull_bl2 0 500
rpull_blb2 pull_blb2 0 500
rpull_bl3 pull_bl3 0 500
rpull_blb3 pull_blb3 0 500
rpull_bl4 pull_bl4 0 500
rpull_blb4 pull_blb4 0 500
rpull_bl5 pull_bl5 0 500
rpull_blb5 pull_blb5 0 500
rpull_bl6 pull_bl6 0 500
rpull_blb6 pull_blb6 0 500
rpull_bl7 pull_bl7 0 500
rpull_blb7 pull_blb7 0 500
rpull_bl8 pull_bl8 0 500
rpull_blb8 pull_blb8 0 500
rpull_bl9 pull_bl9 0 500
rpull_blb9 pull_blb9 0 500
rpull_bl10 pull_bl10 0 500
rpull_blb10 pull_blb10 0 500
rpull_bl11 pull_bl11 0 500
rpull_blb11 pull_blb11 0 500
rpull_bl12 pull_bl12 0 500
rpull_blb12 pull_blb12 0 500
rpull_bl13 pull_bl13 0 500
rpull_blb13 pull_blb13 0 500

* every column senses, so SAE and the bitlines carry the macro's loads
xsense_input0 vdd 0 sae bl0 blb0 dil0 dir0 keyram_sense_input
xsense_input1 vdd 0 sae bl1 blb1 dil1 dir1 keyram_sense_input
xsense_input2 vdd 0 sae bl2 blb2 dil2 dir2 keyram_sense_input
xsense_input3 vdd 0 sae bl3 blb3 dil3 dir3 keyram_sense_input
xsense_input4 vdd 0 sae bl4 blb4 dil4 dir4 keyram_sense_input
xsense_input5 vdd 0 sae bl5 blb5 dil5 dir5 keyram_sense_input
xsense_input6 vdd 0 sae bl6 blb6 dil6 dir6 keyram_sense_input
xsense_input7 vdd 0 sae bl7 blb7 dil7 dir7 keyram_sense_input
xsense_input8 vdd 0 sae bl8 blb8 dil8 dir8 keyram_sense_input
xsense_input9 vdd 0 sae bl9 blb9 dil9 dir9 keyram_sense_input
xsense_input10 vdd 0 sae bl10 blb10 dil10 dir10 keyram_sense_input
xsense_input11 vdd 0 sae bl11 blb11 dil11 dir11 keyram_sense_input
xsense_input12 vdd 0 sae bl12 blb12 dil12 dir12 keyram_sense_input
xsense_input13 vdd 0 sae bl13 blb13 dil13 dir13 keyram_sense_input
xsense_input14 vdd 0 sae bl14 blb14 dil14 dir14 keyram_sense_input
xsense_input15 vdd 0 sae bl15 blb15 dil15 dir15 keyram_sense_input

xcontrol vdd 0 clk cs we pwr_en rdy_raw clear margin_en done
+ ck pcbl pcblb eq_n wlen rwl sae wen ready keyram_control

xreplica vdd 0 rwl clear pcbl pcblb eq_n done keyram_replica

xsense0 vdd 0 dil0 dir0 q0 keyram_sense
xsense1 vdd 0 dil1 dir1 q1 keyram_sense
xsense2 vdd 0 dil2 dir2 q2 keyram_sense
xsense3 vdd 0 dil3 dir3 q3 keyram_sense
xsense4 vdd 0 dil4 dir4 q4 keyram_sense
xsense5 vdd 0 dil5 dir5 q5 keyram_sense
xsense6 vdd 0 dil6 dir6 q6 keyram_sense
xsense7 vdd 0 dil7 dir7 q7 keyram_sense
xsense8 vdd 0 dil8 dir8 q8 keyram_sense
xsense9 vdd 0 dil9 dir9 q9 keyram_sense
xsense10 vdd 0 dil10 dir10 q10 keyram_sense
xsense11 vdd 0 dil11 dir11 q11 keyram_sense
xsense12 vdd 0 dil12 dir12 q12 keyram_sense
xsense13 vdd 0 dil13 dir13 q13 keyram_sense
xsense14 vdd 0 dil14 dir14 q14 keyram_sense
xsense15 vdd 0 dil15 dir15 q15 keyram_sense

* margin block off and last, as in the macro; it loads every bitline and holds WLTAP near VDDA
xmargin vdd vdda 0 margin_en margin_pol wltap
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 keyram_margin

* output loads
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cq8 q8 0 10f
cq9 q9 0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f
cq15 q15 0 10f
