* power-up of the function benches: clear, then a normal or a skewed power-up of the macro
* the state at the end starts the accesses; margining levels and release times come from the command

* power-up controls shared by every start-up bench
.options method=gear reltol=1e-4 chgtol=1e-18

vsupply vdd 0 {vdd}
vclear clear_in 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
vpwr pwr_en_in 0 pwl(0 0 50n 0 50.1n {vdd})

* skewed power-up: WL_ALL released after MID, then the divider
vmargin_en margin_en_in 0 pwl(0 {margin_en*vdd} {margin_off} {margin_en*vdd} {margin_off+1e-10} 0)
vmargin_pol margin_pol_in 0 {margin_pol*vdd}
vwl_all wl_all_in 0 pwl(0 0 40n 0 40.1n {wl_all*vdd} {wl_all_off} {wl_all*vdd} {wl_all_off+1e-10} 0)

* clock stopped and no access
rclear clear_in clear 500
rpwr pwr_en_in pwr_en 500
rmargin_en margin_en_in margin_en 500
rmargin_pol margin_pol_in margin_pol 500
rwl_all wl_all_in wl_all 500
rclk clk 0 200
rcs cs 0 500
rwe we 0 500
ra0 a0 0 500
ra1 a1 0 500
ra2 a2 0 500
ra3 a3 0 500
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

xdut vdd 0 pwr_en ready mid clk cs we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ clear margin_en margin_pol wl_all keyram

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
tran 1n 2200n 2190n 2n
set filetype=ascii
write state.raw
.endc
.end
