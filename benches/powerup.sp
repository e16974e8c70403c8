keyram power-up: array supply ramp, start-up values, divider current with the mode off
* power-up controls shared by every start-up bench
.options method=gear reltol=1e-4 chgtol=1e-18
.include ../cells/keyram.spice

vsupply vdd 0 {vdd}

* clear, then power-up; clock stopped and no access
vclear clear_in 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
vpwr pwr_en_in 0 pwl(0 0 50n 0 50.1n {vdd})
rclear clear_in clear 500
rpwr pwr_en_in pwr_en 500
rclk clk 0 500
rcs cs 0 500
rwe we 0 500
ra0 a0 0 500
ra1 a1 0 500
ra2 a2 0 500
ra3 a3 0 500
rmargin_en margin_en 0 500
rmargin_pol margin_pol 0 500
rwl_all wl_all 0 500
rd0 d0 0 500
rd1 d1 0 500
rd2 d2 0 500
rd3 d3 0 500
rd4 d4 0 500
rd5 d5 0 500
rd6 d6 0 500
rd7 d7 0 500
rd8 d8 0 500
rd9 d9 0 500
rd10 d10 0 500
rd11 d11 0 500
rd12 d12 0 500
rd13 d13 0 500
rd14 d14 0 500
rd15 d15 0 500

* the macro's own netlist, with an ammeter in the margin block's supply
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
xcontrol vdd 0 clk cs we pwr_en rdy_raw clear margin_en
+ ck pcbl pcblb eq_n wlen sae wen ready keyram_control
xsense0 vdd 0 sae bl0 blb0 q0 keyram_sense
xsense1 vdd 0 sae bl1 blb1 q1 keyram_sense
xsense2 vdd 0 sae bl2 blb2 q2 keyram_sense
xsense3 vdd 0 sae bl3 blb3 q3 keyram_sense
xsense4 vdd 0 sae bl4 blb4 q4 keyram_sense
xsense5 vdd 0 sae bl5 blb5 q5 keyram_sense
xsense6 vdd 0 sae bl6 blb6 q6 keyram_sense
xsense7 vdd 0 sae bl7 blb7 q7 keyram_sense
xsense8 vdd 0 sae bl8 blb8 q8 keyram_sense
xsense9 vdd 0 sae bl9 blb9 q9 keyram_sense
xsense10 vdd 0 sae bl10 blb10 q10 keyram_sense
xsense11 vdd 0 sae bl11 blb11 q11 keyram_sense
xsense12 vdd 0 sae bl12 blb12 q12 keyram_sense
xsense13 vdd 0 sae bl13 blb13 q13 keyram_sense
xsense14 vdd 0 sae bl14 blb14 q14 keyram_sense
xsense15 vdd 0 sae bl15 blb15 q15 keyram_sense
xwrite0 vdd 0 ck d0 wen clear bl0 blb0 keyram_write
xwrite1 vdd 0 ck d1 wen clear bl1 blb1 keyram_write
xwrite2 vdd 0 ck d2 wen clear bl2 blb2 keyram_write
xwrite3 vdd 0 ck d3 wen clear bl3 blb3 keyram_write
xwrite4 vdd 0 ck d4 wen clear bl4 blb4 keyram_write
xwrite5 vdd 0 ck d5 wen clear bl5 blb5 keyram_write
xwrite6 vdd 0 ck d6 wen clear bl6 blb6 keyram_write
xwrite7 vdd 0 ck d7 wen clear bl7 blb7 keyram_write
xwrite8 vdd 0 ck d8 wen clear bl8 blb8 keyram_write
xwrite9 vdd 0 ck d9 wen clear bl9 blb9 keyram_write
xwrite10 vdd 0 ck d10 wen clear bl10 blb10 keyram_write
xwrite11 vdd 0 ck d11 wen clear bl11 blb11 keyram_write
xwrite12 vdd 0 ck d12 wen clear bl12 blb12 keyram_write
xwrite13 vdd 0 ck d13 wen clear bl13 blb13 keyram_write
xwrite14 vdd 0 ck d14 wen clear bl14 blb14 keyram_write
xwrite15 vdd 0 ck d15 wen clear bl15 blb15 keyram_write
vdivider vdda vdda_margin 0
xmargin vdd vdda_margin 0 margin_en margin_pol wltap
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

.control
save v(vdd) v(vdda) i(vdivider)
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
tran 1n 2400n 0 2n
linearize

let supply = v(vdd)[0]
let level10 = 0.1 * supply
let level90 = 0.9 * supply
meas tran t10 when v(vdda)=$&level10 rise=1
meas tran t90 when v(vdda)=$&level90 rise=1
let t_ramp_us = (t90 - t10) * 1e6

* largest fall below the running peak, from the 10% point on
let peak = 0
let dip = 0
let last = length(time) - 1
let i = floor(t10 * 1e9)
while i le last
  let level = v(vdda)[i]
  if level gt peak
    let peak = level
  end
  if peak - level gt dip
    let dip = peak - level
  end
  let i = i + 1
end
let dip_mv = 1000 * dip

let ones = 0
let r = 0
while r lt 16
  let c = 0
  while c lt 16
    let ones = ones + (v(xarray.xc{$&r}_{$&c}.q)[last] gt supply / 2)
    let c = c + 1
  end
  let r = r + 1
end
let ones_pct = 100 * ones / 256

* mean over the last 200 ns, VDDA settled
let divider_off_na = 1e9 * abs(mean(i(vdivider)[last - 200, last]))

echo "t_ramp_us = $&t_ramp_us"
echo "dip_mv = $&dip_mv"
echo "ones_pct = $&ones_pct"
echo "divider_off_na = $&divider_off_na"
.endc
.end
