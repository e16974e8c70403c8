keyram cell noise: one cell inverter at its trip point, input-referred
.options sparse

vsupply vdda 0 {vdd}

* cell inverter, sized as in keyram_bitcell
xpull_up out in vdda vdda sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xpull_down out in 0 0 sg13_lv_nmos w=0.30u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* node load: the other inverter's gates, the access device with its wordline low
xload_up other out vdda vdda sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xload_down other out 0 0 sg13_lv_nmos w=0.30u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xaccess bitline 0 out 0 sg13_lv_nmos w=0.20u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u
vbitline bitline 0 {vdd}

vin in 0 dc 0.5 ac 1

.control
dc vin 0 1.4 1m
let difference = v(out) - v(in)
meas dc trip when difference=0
let trip_mv = 1000 * trip
echo "trip_mv = $&trip_mv"
alter vin dc = trip
op
ac dec 20 1k 1e12
meas ac gain_db max vdb(out)
meas ac unity when vdb(out)=0 fall=1

* input-referred noise up to the frequency where the inverter's gain falls to one
noise v(out) vin dec 20 1k $&unity
setplot noise2
let vn_mv = 1000 * inoise_total
echo "vn_mv = $&vn_mv"
.endc
.end
