* power-up of the function benches: clear, then a normal or a skewed power-up of the whole macro
* clock stopped; margin_en and margin_pol (0 or 1) come from the command

* The supply comes up in the first 10 ns with every node at 0 V, as on a chip, so that no
* latch is set by an operating point.
vsupply vdd 0 pwl(0 0 10n {vdd})

* clear and power-up timing of benches/startup.inc
vclear clear_in 0 pwl(0 0 10n {vdd} 40n {vdd} 40.1n 0)
vpwr pwr_en_in 0 pwl(0 0 300n 0 300.1n {vdd})

* skewed power-up, as the sequencer runs it: WL_ALL and MARGIN_EN high through the clear,
* WL_ALL low once MID is high, MARGIN_EN low about 30 ns later
bwl_all wl_all_in 0 v={margin_en/2}*v(vdd)*(1-tanh((v(mid)-{vdd/2})/0.02))
rmid_late mid mid_late 60k
cmid_late mid_late 0 0.5p
bmargin_en margin_en_in 0 v={margin_en/2}*v(vdd)*(1-tanh((v(mid_late)-{vdd/2})/0.02))
vmargin_pol margin_pol_in 0 pwl(0 0 10n {margin_pol*vdd})

* source impedance of the driving logic, clock and accesses idle
rclear clear_in clear 500
rpwr pwr_en_in pwr_en 500
rwl_all wl_all_in wl_all 500
rmargin_en margin_en_in margin_en 500
rmargin_pol margin_pol_in margin_pol 500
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

* The window is sized for the latest RDY_RAW. At ss and -40 C the header gate is still 0.47 V
* above ground at 2.8 us and falls by 0.62 V/us, so RDY_RAW rises near 3 to 3.3 us.
* Only the last 10 ns are stored, since every node there seeds the clocked run.
.control
tran 1n 3600n 3590n 4n
set filetype=ascii
write state.raw
.endc
.end
