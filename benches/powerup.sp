keyram power-up: array supply ramp, start-up values, clear residue, divider current with the mode off
.include ../cells/keyram_core.spice
.param margin_en=0 margin_pol=0 stop=3600n
.include startup.inc

.control
* The divider current is taken in its top segment, from VDDA, so that a leak that passes the
* enable stack is counted too.
save v(vdd) v(xcore.vdda) v(pwr_en) v(rdy_raw) @n.xcore.xmargin.xdiv_top.nr1[ibody]
let r = 0
while r lt 16
  let c = 0
  while c lt 16
    save v(xcore.xarray.xc{$&r}_{$&c}_q) v(xcore.xarray.xc{$&r}_{$&c}_qb)
    let c = c + 1
  end
  let r = r + 1
end
.include powerup_run.inc
linearize

let supply = v(vdd)[length(time) - 1]
let level10 = 0.1 * supply
let level90 = 0.9 * supply
let level50 = 0.5 * supply
* from PWR_EN on, past the array supply's pulse while VDD comes up
meas tran t_enable when v(pwr_en)=$&level50 rise=1
meas tran t10 when v(xcore.vdda)=$&level10 rise=1 td=$&t_enable
meas tran t90 when v(xcore.vdda)=$&level90 rise=1 td=$&t_enable
meas tran t_ready when v(rdy_raw)=$&level50 rise=1
let t_ramp_us = (t90 - t10) * 1e6

* samples are 1 ns apart after linearize
let step = time[1] - time[0]
let last = length(time) - 1

* largest fall below the running peak, from the 10% point on
let peak = 0
let dip = 0
let i = floor(t10 / step)
while i le last
  let level = v(xcore.vdda)[i]
  if level gt peak
    let peak = level
  end
  if peak - level gt dip
    let dip = peak - level
  end
  let i = i + 1
end
let dip_mv = 1000 * dip

* clear residue when PWR_EN rises, and start-up values at the end
let at_enable = floor(t_enable / step)
let residue = 0
let split = 0
let ones = 0
let r = 0
while r lt 16
  let c = 0
  while c lt 16
    let q = v(xcore.xarray.xc{$&r}_{$&c}_q)
    let qb = v(xcore.xarray.xc{$&r}_{$&c}_qb)
    let residue = max(residue, max(abs(q[at_enable]), abs(qb[at_enable])))
    let split = max(split, abs(q[at_enable] - qb[at_enable]))
    let ones = ones + (q[last] gt supply / 2)
    let c = c + 1
  end
  let r = r + 1
end
let residue_mv = 1000 * residue
let split_mv = 1000 * split
let ones_pct = 100 * ones / 256

* divider current averaged over 200 ns from 100 ns after RDY_RAW
let from = floor((t_ready + 100n) / step)
let to = from + floor(200n / step)
if to le last
  let divider_off_na = 1e9 * abs(mean(@n.xcore.xmargin.xdiv_top.nr1[ibody][from, to]))
  echo "divider_off_na = $&divider_off_na"
else
  echo "error: the run ends before 300 ns after RDY_RAW"
end

let t_ready_us = t_ready * 1e6
echo "t_ramp_us = $&t_ramp_us"
echo "dip_mv = $&dip_mv"
echo "ones_pct = $&ones_pct"
echo "clear_residue_mv = $&residue_mv"
echo "clear_split_mv = $&split_mv"
echo "t_ready_us = $&t_ready_us"

* ramp for the datasheet's plot
wrdata ramp.txt v(xcore.vdda) v(pwr_en)
.endc
.end
