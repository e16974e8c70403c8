* accesses of the function bench: 16 reads against the cell nodes, then 4 rows written and read back
* it starts from the state that the power-up body leaves

.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* array supply up and READY high, from the state at the end of the power-up
vclear clear_in 0 0
vpwr pwr_en_in 0 {vdd}

* clock from 10 ns
vclk clk_in 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)

* accesses from cycle 4; A and D change 0.5 ns after the rising edge
* rows 0 to 15 read in cycles 4 to 19, rows 0 to 3 written in 20 to 23 and read in 24 to 27
vcs cs_in 0 pwl(0 0 70.5n 0 70.6n {vdd} 550.5n {vdd} 550.6n 0)
vwe we_in 0 pwl(0 0 390.5n 0 390.6n {vdd} 470.5n {vdd} 470.6n 0)
va0 a0_in 0 pulse(0 {vdd} 90.5n 100p 100p 19.9n 40n)
va1 a1_in 0 pulse(0 {vdd} 110.5n 100p 100p 39.9n 80n)
va2 a2_in 0 pwl(0 0 150.5n 0 150.6n {vdd} 230.5n {vdd} 230.6n 0 310.5n 0 310.6n {vdd} 390.5n {vdd} 390.6n 0)
va3 a3_in 0 pwl(0 0 230.5n 0 230.6n {vdd} 390.5n {vdd} 390.6n 0)

* write pattern: row bit 0 or 1 in columns 0, 1, 4, 5, ..., inverted in 2, 3, 6, 7, ...
vd0 d0_in 0 pulse(0 {vdd} 90.5n 100p 100p 19.9n 40n)
vd1 d1_in 0 pulse(0 {vdd} 110.5n 100p 100p 39.9n 80n)
vd2 d2_in 0 pulse({vdd} 0 90.5n 100p 100p 19.9n 40n)
vd3 d3_in 0 pulse({vdd} 0 110.5n 100p 100p 39.9n 80n)
vd4 d4_in 0 pulse(0 {vdd} 90.5n 100p 100p 19.9n 40n)
vd5 d5_in 0 pulse(0 {vdd} 110.5n 100p 100p 39.9n 80n)
vd6 d6_in 0 pulse({vdd} 0 90.5n 100p 100p 19.9n 40n)
vd7 d7_in 0 pulse({vdd} 0 110.5n 100p 100p 39.9n 80n)
vd8 d8_in 0 pulse(0 {vdd} 90.5n 100p 100p 19.9n 40n)
vd9 d9_in 0 pulse(0 {vdd} 110.5n 100p 100p 39.9n 80n)
vd10 d10_in 0 pulse({vdd} 0 90.5n 100p 100p 19.9n 40n)
vd11 d11_in 0 pulse({vdd} 0 110.5n 100p 100p 39.9n 80n)
vd12 d12_in 0 pulse(0 {vdd} 90.5n 100p 100p 19.9n 40n)
vd13 d13_in 0 pulse(0 {vdd} 110.5n 100p 100p 39.9n 80n)
vd14 d14_in 0 pulse({vdd} 0 90.5n 100p 100p 19.9n 40n)
vd15 d15_in 0 pulse({vdd} 0 110.5n 100p 100p 39.9n 80n)

* source impedance of the driving logic
rclear clear_in clear 500
rpwr pwr_en_in pwr_en 500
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
rmargin_en margin_en 0 500
rmargin_pol margin_pol 0 500
rwl_all wl_all 0 500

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
save v(vdd) v(xdut.vdda) v(ready)
let c = 0
while c lt 16
  save v(q{$&c}) v(d{$&c})
  let c = c + 1
end
let r = 0
while r lt 16
  let c = 0
  while c lt 16
    save v(xdut.xarray.xc{$&r}_{$&c}.q)
    let c = c + 1
  end
  let r = r + 1
end

tran 1n 570n 0 2n
linearize

* sample indices in ns: first edge 10, a cycle 20
let half = v(vdd)[0] / 2
let settled = 10 + 3 * 20
let first_read = 10 + 4 * 20
let startup_errors = 0
let pattern_errors = 0
let ones = 0
let r = 0
while r lt 16
  let read = 10 + (4 + r) * 20 + 19
  let c = 0
  while c lt 16
    let cell = v(xdut.xarray.xc{$&r}_{$&c}.q)[settled] gt half
    let ones = ones + cell
    let first = v(q{$&c})[read] gt half
    if first ne cell
      let startup_errors = startup_errors + 1
    end
    let c = c + 1
  end
  let r = r + 1
end

let r = 0
while r lt 4
  let write = 10 + (20 + r) * 20 - 1
  let readback = 10 + (24 + r) * 20 + 19
  let c = 0
  while c lt 16
    let data = v(d{$&c})[write] gt half
    let back = v(q{$&c})[readback] gt half
    if back ne data
      let pattern_errors = pattern_errors + 1
    end
    let c = c + 1
  end
  let r = r + 1
end

* the first read must come after READY
let ready_errors = 0
if v(ready)[first_read] lt half
  let ready_errors = 1
end
let errors = startup_errors + pattern_errors + ready_errors
let vdda_at_read_mv = 1000 * v(xdut.vdda)[first_read]
let ones_pct = 100 * ones / 256
echo "errors = $&errors"
echo "startup_errors = $&startup_errors"
echo "pattern_errors = $&pattern_errors"
echo "ready_errors = $&ready_errors"
echo "vdda_at_read_mv = $&vdda_at_read_mv"
echo "ones_pct = $&ones_pct"
.endc
.end
