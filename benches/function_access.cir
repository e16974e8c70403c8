* clocked part of the function benches, from the state at the end of the power-up
* the access stimulus and the stop time come from the command

.include clocked_controls.inc

vsupply vdd 0 {vdd}

* array supply up, clear and margining released
vclear clear_in 0 0
vpwr pwr_en_in 0 {vdd}
vmargin_en margin_en_in 0 0
vwl_all wl_all_in 0 0
vmargin_pol margin_pol_in 0 {margin_pol*vdd}

* 50 MHz clock, first rising edge at 10 ns
vclk clk_in 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)

* source impedance of the driving logic
rclear clear_in clear 500
rpwr pwr_en_in pwr_en 500
rwl_all wl_all_in wl_all 500
rmargin_en margin_en_in margin_en 500
rmargin_pol margin_pol_in margin_pol 500
rclk clk_in clk 200
rcs cs_in cs 500
rwe we_in we 500
ra0 a0_in a0 500
ra1 a1_in a1 500
ra2 a2_in a2 500
ra3 a3_in a3 500
rd0 d0_in d0 500
rd1 d1_in d1 500
rd2 d2_in d2 500
rd3 d3_in d3 500
rd4 d4_in d4 500
rd5 d5_in d5 500
rd6 d6_in d6 500
rd7 d7_in d7 500
rd8 d8_in d8 500
rd9 d9_in d9 500
rd10 d10_in d10 500
rd11 d11_in d11 500
rd12 d12_in d12 500
rd13 d13_in d13 500
rd14 d14_in d14 500
rd15 d15_in d15 500

xdut vdd 0 pwr_en ready mid clk cs we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ clear margin_en margin_pol wl_all keyram

* pin loads
cmid mid 0 10f
cready ready 0 10f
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
