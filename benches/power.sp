keyram read power: 16 reads at 50 MHz of a checkerboard, array supply settled
* With the default chgtol, a run at tt stopped with 'timestep too small' as SAE rose in the
* fourteenth read, as the clocked function runs did before their chgtol was set.
.include clocked_controls.inc
.include ../cells/keyram.spice
.include ../cells/keyram_core.spice
.include array_nodeset.inc
.include power_start.inc

vsupply vdd 0 {vdd}

* rows 0 to 15 read from 1 ns, A changes 0.5 ns after each rising edge
vclk clk_in 0 pulse(0 {vdd} 1n 150p 150p 9.85n 20n)
va0 a0_in 0 pulse(0 {vdd} 1.5n 150p 150p 19.85n 40n)
va1 a1_in 0 pulse(0 {vdd} 21.5n 150p 150p 39.85n 80n)
va2 a2_in 0 pulse(0 {vdd} 61.5n 150p 150p 79.85n 160n)
va3 a3_in 0 pulse(0 {vdd} 141.5n 150p 150p 159.85n 320n)

rclk clk_in clk 200
ra0 a0_in a0 500
ra1 a1_in a1 500
ra2 a2_in a2 500
ra3 a3_in a3 500
rcs vdd cs 500
rwe we 0 500
rpwr_en vdd pwr_en 500
rclear clear 0 500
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
save v(vdd) i(vsupply) v(clk) q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
tran 20p 321n 0 5n
meas tran supply_current avg i(vsupply) from=1n to=321n
let read_uw = -1e6 * supply_current * v(vdd)[0]
let half = v(vdd)[0] / 2

* every Q against the checkerboard 1 ns before the end of each read
let read_errors = 0
let row = 0
while row lt 16
  let sample = 1e-9 * (10 + 20 * row)
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level find v(q$column) at=$&sample
    let expected = (row + $column) % 2
    let seen = level gt half
    if seen ne expected
      let read_errors = read_errors + 1
    end
  end
  let row = row + 1
end

echo "read_uw = $&read_uw"
echo "read_errors = $&read_errors"
rusage totiter traniter tranpoints
.endc
.end
