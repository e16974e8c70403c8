* start-up body of the command benches: one power-up, cell nodes printed at the end
* the control block's outputs come from the bench; the read and write columns are left out

* power-up controls shared by every start-up bench
.options method=gear reltol=1e-4 chgtol=1e-18

vsupply vdd 0 {vdd}

* clear, then power-up
vclear clear_in 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
vpwr pwr_en_in 0 pwl(0 0 50n 0 50.1n {vdd})

* skewed power-up: WL_ALL released after MID, then the divider, then the bitlines restored
vmargin_en margin_en_in 0 pwl(0 {margin_en*vdd} {margin_off} {margin_en*vdd} {margin_off+1e-10} 0)
vmargin_pol margin_pol_in 0 {margin_pol*vdd}
vwl_all wl_all_in 0 pwl(0 0 40n 0 40.1n {wl_all*vdd} {wl_all_off} {wl_all*vdd} {wl_all_off+1e-10} 0)
vpcbl pcbl_in 0 pwl(0 {margin_en*vdd} {margin_off} {margin_en*vdd} {margin_off+1e-10} 0)
vpcblb pcblb_in 0 pwl(0 {margin_en*vdd} {margin_off} {margin_en*vdd} {margin_off+1e-10} 0)
veq_n eq_n_in 0 pwl(0 {margin_en*vdd} {margin_off} {margin_en*vdd} {margin_off+1e-10} 0)

rclear clear_in clear 500
rpwr_en pwr_en_in pwr_en 500
rmargin_en margin_en_in margin_en 500
rmargin_pol margin_pol_in margin_pol 500
rwl_all wl_all_in wl_all 500
rpcbl pcbl_in pcbl 500
rpcblb pcblb_in pcblb 500
req_n eq_n_in eq_n 500
rck ck 0 500
ra0 a0 0 500
ra1 a1 0 500
ra2 a2 0 500
ra3 a3 0 500
rwlen wlen 0 500

* the macro's array side, in its netlist order
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdda 0 keyram_array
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
xdecoder vdd 0 ck a0 a1 a2 a3 wlen wl_all clear margin_en wltap
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 keyram_decoder
xmargin vdd vdda 0 margin_en margin_pol wltap
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 keyram_margin
cmid mid 0 5f
crdy_raw rdy_raw 0 5f

.control
save v(vdd) v(vdda)
let r = 0
while r lt 16
  let c = 0
  while c lt 16
    save v(xarray.xc{$&r}_{$&c}.q)
    let c = c + 1
  end
  let r = r + 1
end

* power-up controls shared by every start-up bench
tran 1n 1600n 0 2n

let last = length(time) - 1
let half = v(vdd)[0] / 2
let r = 0
while r lt 16
  let c = 0
  while c lt 16
    let bit = v(xarray.xc{$&r}_{$&c}.q)[last] gt half
    echo "cell $&r $&c $&bit"
    let c = c + 1
  end
  let r = r + 1
end
let vdda_end = v(vdda)[last]
echo "vdda_end $&vdda_end"
.endc
.end
