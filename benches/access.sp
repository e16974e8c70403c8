keyram access: write and read of the far row and column, array supply settled
.include ../cells/keyram.spice

vsupply vdd 0 {vdd}

* row 15 written 0, read, written 1, read, written 0, read
vclk clk_in 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vwe we_in 0 pulse({vdd} 0 10.5n 100p 100p 19.9n 40n)
vdata data_in 0 pwl(0 0 30.5n 0 30.6n {vdd} 70.5n {vdd} 70.6n 0)

rclk clk_in clk 200
rwe we_in we 500
rd0 data_in d0 500
rd1 data_in d1 500
rd2 data_in d2 500
rd3 data_in d3 500
rd4 data_in d4 500
rd5 data_in d5 500
rd6 data_in d6 500
rd7 data_in d7 500
rd8 data_in d8 500
rd9 data_in d9 500
rd10 data_in d10 500
rd11 data_in d11 500
rd12 data_in d12 500
rd13 data_in d13 500
rd14 data_in d14 500
rd15 data_in d15 500
rclear clear 0 500
rmargin_en margin_en 0 500
rmargin_pol margin_pol 0 500
rwl_all wl_all 0 500
rpwr_en vdd pwr_en 500
rcs vdd cs 500
ra0 vdd a0 500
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

* every cell settles from its operating point; only row 15 is read after it is written
.control
save v(xdut.wl15) v(q15) v(xdut.sae) v(xdut.bl15) v(xdut.blb15) v(clk) v(vdd)
tran 10p 130n 0 20p
let half = v(vdd)[0] / 2
* reads of a one from 70 ns and of a zero from 110 ns
meas tran wl_rise when v(xdut.wl15)=$&half rise=1 td=69n
meas tran q_rise when v(q15)=$&half rise=1 td=69n
meas tran wl_read_zero when v(xdut.wl15)=$&half rise=1 td=109n
meas tran q_fall when v(q15)=$&half fall=1 td=109n
meas tran sae_one when v(xdut.sae)=$&half rise=1 td=69n
meas tran sae_zero when v(xdut.sae)=$&half rise=1 td=109n
meas tran split_one find v(xdut.bl15) at=$&sae_one
meas tran split_one_b find v(xdut.blb15) at=$&sae_one
meas tran split_zero find v(xdut.blb15) at=$&sae_zero
meas tran split_zero_b find v(xdut.bl15) at=$&sae_zero
let t_rise = q_rise - wl_rise
let t_fall = q_fall - wl_read_zero
let t_access_ns = 1e9 * t_rise
if t_fall gt t_rise
  let t_access_ns = 1e9 * t_fall
end
let split_mv = 1000 * (split_one - split_one_b)
if split_zero - split_zero_b lt split_one - split_one_b
  let split_mv = 1000 * (split_zero - split_zero_b)
end
echo "t_access_ns = $&t_access_ns"
echo "split_mv = $&split_mv"
.endc
.end
