keyram divider: margin block with the mode off on a settled array supply
.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* array supply through the macro's own switch, on from the start
rpwr_en vdd pwr_en 500
xswitch vdd 0 pwr_en vdda mid rdy_raw keyram_switch

* mode off, bitlines held on VDDA by their precharge columns
rmargin_en margin_en 0 500
rmargin_pol margin_pol 0 500
rpcbl pcbl 0 500
rpcblb pcblb 0 500
req_n eq_n 0 500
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

xmargin vdd vdda 0 margin_en margin_pol wltap
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 keyram_margin

.control
* The current is taken in the divider's top segment, from VDDA, so that a leak that passes the
* enable stack is counted too.
save v(vdda) @n.xmargin.xdiv_top.nr1[ibody]
tran 1n 300n 0 5n
meas tran divider_current avg @n.xmargin.xdiv_top.nr1[ibody] from=100n to=300n
meas tran vdda_v avg v(vdda) from=100n to=300n
let off_na = 1e9 * abs(divider_current)
echo "off_na = $&off_na"
echo "vdda_v = $&vdda_v"
.endc
.end
