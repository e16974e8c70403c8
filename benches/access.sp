keyram access: far rows written and read, array supply settled
.options method=gear reltol=1e-4
.include ../cells/keyram.spice
.include benches/array_nodeset.inc

vsupply vdd 0 {vdd}

* row 15 written with odd columns high, row 14 with the opposite, row 14 read, row 15 read
vclk clk_in 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vwe we_in 0 pwl(0 {vdd} 30.5n {vdd} 30.6n 0)
va0 a0_in 0 pwl(0 {vdd} 10.5n {vdd} 10.6n 0 50.5n 0 50.6n {vdd})
vodd odd_in 0 pwl(0 {vdd} 10.5n {vdd} 10.6n 0)
veven even_in 0 pwl(0 0 10.5n 0 10.6n {vdd})

rclk clk_in clk 200
rwe we_in we 500
ra0 a0_in a0 500
rd0 even_in d0 500
rd1 odd_in d1 500
rd2 even_in d2 500
rd3 odd_in d3 500
rd4 even_in d4 500
rd5 odd_in d5 500
rd6 even_in d6 500
rd7 odd_in d7 500
rd8 even_in d8 500
rd9 odd_in d9 500
rd10 even_in d10 500
rd11 odd_in d11 500
rd12 even_in d12 500
rd13 odd_in d13 500
rd14 even_in d14 500
rd15 odd_in d15 500
rclear clear 0 500
rmargin_en margin_en 0 500
rmargin_pol margin_pol 0 500
rwl_all wl_all 0 500
rpwr_en vdd pwr_en 500
rcs vdd cs 500
ra1 vdd a1 500
ra2 vdd a2 500
ra3 vdd a3 500

xdut vdd 0 pwr_en ready mid clk cs we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ clear margin_en margin_pol wl_all keyram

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
save v(xdut.wl15) v(q15) v(q14) v(xdut.sae) v(xdut.bl15) v(xdut.blb15) v(xdut.bl14) v(xdut.blb14) v(vdd)
tran 10p 90n 0 50p
let half = v(vdd)[0] / 2

* the read of row 15 from 70 ns turns Q15 high and Q14 low
meas tran wl_rise when v(xdut.wl15)=$&half rise=1 td=69n
meas tran q_rise when v(q15)=$&half rise=1 td=69n
meas tran q_fall when v(q14)=$&half fall=1 td=69n
meas tran sae_rise when v(xdut.sae)=$&half rise=1 td=69n
meas tran high_one find v(xdut.bl15) at=$&sae_rise
meas tran low_one find v(xdut.blb15) at=$&sae_rise
meas tran high_zero find v(xdut.blb14) at=$&sae_rise
meas tran low_zero find v(xdut.bl14) at=$&sae_rise
let t_rise = q_rise - wl_rise
let t_fall = q_fall - wl_rise
let t_access_ns = 1e9 * t_rise
if t_fall gt t_rise
  let t_access_ns = 1e9 * t_fall
end
let split_mv = 1000 * (high_one - low_one)
if high_zero - low_zero lt high_one - low_one
  let split_mv = 1000 * (high_zero - low_zero)
end
let sae_after_wl_ns = 1e9 * (sae_rise - wl_rise)
echo "t_access_ns = $&t_access_ns"
echo "split_mv = $&split_mv"
echo "sae_after_wl_ns = $&sae_after_wl_ns"
.endc
.end
