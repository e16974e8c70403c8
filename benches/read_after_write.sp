keyram read after write: row 14 written with the complement of row 15 in columns 14 and 15, then row 15 read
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

* write of row 14 from 0.5 ns, read of row 15 from 20.5 ns, A and WE change 0.5 ns after the edge
* The write pulls BLB15 and BL14 to ground, and they are the high side of the next read in their
* columns, so the low phase between must restore them.
vclk clk_in 0 pulse(0 {vdd} 0.5n 150p 150p 9.85n 20n)
va0 a0_in 0 pwl(0 0 1n 0 1.15n {vdd})
vwe we_in 0 pwl(0 {vdd} 1n {vdd} 1.15n 0)
rclk clk_in clk 200
ra0 a0_in a0 500
rwe we_in we 500
ra1 vdd a1 500
ra2 vdd a2 500
ra3 vdd a3 500
rcs vdd cs 500
rpwr_en vdd pwr_en 500
rclear clear 0 500
rmargin_en margin_en 0 500
rmargin_pol margin_pol 0 500
rwl_all wl_all 0 500
rd14 d14 0 500
rd15 vdd d15 500

.include read_path.inc

.control
save v(vdd) v(clk) v(we) v(wlen) v(wl15) v(wl14) v(sae) v(done) v(rwl) v(xreplica.rbl) v(bl14) v(blb14) v(bl15) v(blb15) v(q14) v(q15)
tran 10p 28n 0 100p
let half = v(vdd)[0] / 2

meas tran wl_rise when v(wl15)=$&half rise=1
meas tran sae_rise when v(sae)=$&half rise=1
meas tran written_low min v(blb15) from=1n to=10n
meas tran zero_reference find v(blb15) at=20.5n
meas tran one_reference find v(bl14) at=20.5n
meas tran zero_high find v(blb15) at=$&sae_rise
meas tran zero_low find v(bl15) at=$&sae_rise
meas tran one_high find v(bl14) at=$&sae_rise
meas tran one_low find v(blb14) at=$&sae_rise
meas tran zero_read find v(q15) at=28n
meas tran one_read find v(q14) at=28n

* the written bitlines short of the supply at the read's clock edge, the smaller split at SAE
let restore_mv = 1000 * (v(vdd)[0] - zero_reference)
if 1000 * (v(vdd)[0] - one_reference) gt restore_mv
  let restore_mv = 1000 * (v(vdd)[0] - one_reference)
end
let split_mv = 1000 * (zero_high - zero_low)
if 1000 * (one_high - one_low) lt split_mv
  let split_mv = 1000 * (one_high - one_low)
end
let read_errors = 0
if zero_read gt half
  let read_errors = read_errors + 1
end
if one_read lt half
  let read_errors = read_errors + 1
end
let written_low_mv = 1000 * written_low
echo "written_low_mv = $&written_low_mv"
echo "restore_mv = $&restore_mv"
echo "split_mv = $&split_mv"
echo "read_errors = $&read_errors"
.endc
.end
