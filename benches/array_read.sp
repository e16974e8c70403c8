keyram_array read current: farthest cell, bitlines fed from VDD through 1 kohm
.options method=gear reltol=1e-4
.include array_read_nodeset.inc

vsupply vdd 0 {vdd}

* row 15 rises after the operating point, the other rows are held low
vwl wl_in 0 pwl(0 0 1n 0 1.1n {vdd})
rwl15 wl_in wl15 500
rwl0 wl0 0 500
rwl1 wl1 0 500
rwl2 wl2 0 500
rwl3 wl3 0 500
rwl4 wl4 0 500
rwl5 wl5 0 500
rwl6 wl6 0 500
rwl7 wl7 0 500
rwl8 wl8 0 500
rwl9 wl9 0 500
rwl10 wl10 0 500
rwl11 wl11 0 500
rwl12 wl12 0 500
rwl13 wl13 0 500
rwl14 wl14 0 500

* bitlines from VDD, column 15's true line through the ammeter
vread vdd feed 0
rbl15 feed bl15 1k
rbl0 vdd bl0 1k
rbl1 vdd bl1 1k
rbl2 vdd bl2 1k
rbl3 vdd bl3 1k
rbl4 vdd bl4 1k
rbl5 vdd bl5 1k
rbl6 vdd bl6 1k
rbl7 vdd bl7 1k
rbl8 vdd bl8 1k
rbl9 vdd bl9 1k
rbl10 vdd bl10 1k
rbl11 vdd bl11 1k
rbl12 vdd bl12 1k
rbl13 vdd bl13 1k
rbl14 vdd bl14 1k
rblb0 vdd blb0 1k
rblb1 vdd blb1 1k
rblb2 vdd blb2 1k
rblb3 vdd blb3 1k
rblb4 vdd blb4 1k
rblb5 vdd blb5 1k
rblb6 vdd blb6 1k
rblb7 vdd blb7 1k
rblb8 vdd blb8 1k
rblb9 vdd blb9 1k
rblb10 vdd blb10 1k
rblb11 vdd blb11 1k
rblb12 vdd blb12 1k
rblb13 vdd blb13 1k
rblb14 vdd blb14 1k
rblb15 vdd blb15 1k

xdut bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 keyram_array

.control
save i(vread) v(bl15)
tran 10p 6n
meas tran i_read find i(vread) at=6n
let i_read_ua = 1e6 * i_read
echo "i_read_ua = $&i_read_ua"
.endc
.end
