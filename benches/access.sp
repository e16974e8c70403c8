keyram access: read of row 15 through the extracted array, cells 15,15 and 15,14 hold 0 and 1, the rest of each column the complement
.options method=gear reltol=1e-4
.include access_nodeset.inc
.include access_start.inc

* output latches start opposite to row 15, so that every Q moves in the read
* They are held by .ic through the operating point: a nodeset alone let the gmin stepping at sf, -40 C settle column 14's latch high, so its read
* of a 1 never moved Q14.
.ic v(xsense0.hold)=0 v(xsense0.holdb)={vdd} v(xsense1.hold)={vdd} v(xsense1.holdb)=0 v(xsense2.hold)=0 v(xsense2.holdb)={vdd}
.ic v(xsense3.hold)={vdd} v(xsense3.holdb)=0 v(xsense4.hold)=0 v(xsense4.holdb)={vdd} v(xsense5.hold)={vdd} v(xsense5.holdb)=0
.ic v(xsense6.hold)=0 v(xsense6.holdb)={vdd} v(xsense7.hold)={vdd} v(xsense7.holdb)=0 v(xsense8.hold)=0 v(xsense8.holdb)={vdd}
.ic v(xsense9.hold)={vdd} v(xsense9.holdb)=0 v(xsense10.hold)=0 v(xsense10.holdb)={vdd} v(xsense11.hold)={vdd} v(xsense11.holdb)=0
.ic v(xsense12.hold)=0 v(xsense12.holdb)={vdd} v(xsense13.hold)={vdd} v(xsense13.holdb)=0 v(xsense14.hold)=0 v(xsense14.holdb)={vdd}
.ic v(xsense15.hold)={vdd} v(xsense15.holdb)=0

vsupply vdd 0 {vdd}

* one read from 0.5 ns, A changes 0.5 ns after the rising edge
vclk clk_in 0 pulse(0 {vdd} 0.5n 150p 150p 9.85n 20n)
va0 a0_in 0 pwl(0 {vdd} 1n {vdd} 1.15n 0)
rclk clk_in clk 200
ra0 a0_in a0 500
ra1 vdd a1 500
ra2 vdd a2 500
ra3 vdd a3 500
rcs vdd cs 500
rwe we 0 500
rpwr_en vdd pwr_en 500
rclear clear 0 500
rmargin_en margin_en 0 500
rmargin_pol margin_pol 0 500
rwl_all wl_all 0 500
rd14 d14 0 500
rd15 d15 0 500

.include read_path.inc

.control
save v(vdd) v(clk) v(wlen) v(wl15) v(wl14) v(sae) v(done) v(rwl) v(xreplica.rbl) v(bl14) v(blb14) v(bl15) v(blb15) v(dil15) v(dir15) v(q14) v(q15) v(vdda)
+ v(xarray.xc15_15.q) v(xarray.xc15_15.qb) v(xarray.xc15_14.q) v(xarray.xc15_14.qb)
tran 10p 7.5n 0 100p
let half = v(vdd)[0] / 2

meas tran wl_rise when v(wl15)=$&half rise=1
meas tran sae_rise when v(sae)=$&half rise=1
meas tran replica_rise when v(rwl)=$&half rise=1
meas tran done_rise when v(done)=$&half rise=1
meas tran wl_fall when v(wl15)=$&half fall=1
meas tran zero_swing min v(bl15) from=$&wl_rise to=7.5n
meas tran one_swing min v(blb14) from=$&wl_rise to=7.5n
meas tran zero_out when v(q15)=$&half fall=1
meas tran one_out when v(q14)=$&half rise=1
meas tran zero_high find v(blb15) at=$&sae_rise
meas tran zero_low find v(bl15) at=$&sae_rise
meas tran one_high find v(bl14) at=$&sae_rise
meas tran one_low find v(blb14) at=$&sae_rise

* the slower of the two reads sets the access time, the smaller split the margin
let read_zero_ns = 1e9 * (zero_out - wl_rise)
let read_one_ns = 1e9 * (one_out - wl_rise)
let t_access_ns = read_zero_ns
if read_one_ns gt read_zero_ns
  let t_access_ns = read_one_ns
end
let split_zero_mv = 1000 * (zero_high - zero_low)
let split_one_mv = 1000 * (one_high - one_low)
let split_mv = split_zero_mv
if split_one_mv lt split_zero_mv
  let split_mv = split_one_mv
end
let sae_after_wl_ns = 1e9 * (sae_rise - wl_rise)
let replica_delay_ns = 1e9 * (done_rise - replica_rise)
let replica_lead_ns = 1e9 * (wl_rise - replica_rise)
let wl_width_ns = 1e9 * (wl_fall - wl_rise)
let swing_mv = 1000 * (v(vdd)[0] - zero_swing)
if 1000 * (v(vdd)[0] - one_swing) gt swing_mv
  let swing_mv = 1000 * (v(vdd)[0] - one_swing)
end
echo "read_zero_ns = $&read_zero_ns"
echo "read_one_ns = $&read_one_ns"
echo "t_access_ns = $&t_access_ns"
echo "split_zero_mv = $&split_zero_mv"
echo "split_one_mv = $&split_one_mv"
echo "split_mv = $&split_mv"
echo "sae_after_wl_ns = $&sae_after_wl_ns"
echo "replica_delay_ns = $&replica_delay_ns"
echo "replica_lead_ns = $&replica_lead_ns"
echo "wl_width_ns = $&wl_width_ns"
echo "swing_mv = $&swing_mv"
rusage totiter traniter tranpoints
.endc
.end
