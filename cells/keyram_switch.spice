.subckt keyram_switch VDD VSS PWR_EN VDDA MID RDY_RAW

* enable inverter
xoff_p OFF PWR_EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xoff_n OFF PWR_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* header
xheader VDDA GATE VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8 as=12p ad=12p ps=80.6u pd=80.6u  $ 6 mV at 100 uA, ss

* miller loop
xmiller GATE VDDA cap_cmim w=40u l=40u  $ 2.4 pF
xgate_up GATE PWR_EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsink GATE BIAS VSS VSS sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ one unit

* slew bias
* Diode and sink are built from equal 4u/4u units. Unequal finger widths shift
* the ratio with temperature in weak inversion, and small units add mismatch.
xslew_on SLEW_TOP OFF VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xslew SLEW_TOP BIAS VSS rppd w=0.5u l=400u b=0  $ 205 kohm, sets the ramp near 0.9 us
xdiode BIAS BIAS VSS VSS sg13_lv_nmos w=8u l=4u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u  $ two units
xbias_off BIAS OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* array discharge
xdischarge VDDA OFF VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* start clamp
* The gate falls by a threshold before the header conducts and couples the array
* supply negative through the miller capacitor. This leg on the slew bias sinks
* far more than the sink and holds it near ground until the supply is half way up.
xclamp VDDA BIAS CLAMP_TAIL VSS sg13_lv_nmos w=16u l=1u ng=8 as=4.8p ad=4.8p ps=32.6u pd=32.6u  $ not a matched unit
xclamp_on CLAMP_TAIL MID_B VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* half supply detector
xhalf_p MID_B VDDA VDD VDD sg13_lv_pmos w=1.5u l=0.5u as=0.45p ad=0.45p ps=3.6u pd=3.6u  $ trip near half vdd
xhalf_n MID_B VDDA VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmid_p MID MID_B VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmid_n MID MID_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* gate low detector
* Strong NMOS against a long weak PMOS puts the trip point at 0.2 to 0.4 V, well
* below the miller plateau. The gate falls below 1 V/us there, so without feedback
* GATE_LOW and GATE_LOW_B sat near mid-supply for nanoseconds and RDY_RAW crept up
* into the ready flops and their clear. The feedback PMOS pulls GATE_LOW to VDD once
* GATE_LOW_B starts to fall, so RDY_RAW switches once; the 4 um pull-down still
* overrides it when PWR_EN falls and the gate is pulled up.
xlow_p GATE_LOW GATE VDD VDD sg13_lv_pmos w=0.15u l=4u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ weak pull-up
xlow_n GATE_LOW GATE VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ strong pull-down
xlow_fb GATE_LOW GATE_LOW_B VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ feedback, 4x the pull-up, far below the pull-down
xlow_b_p GATE_LOW_B GATE_LOW VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xlow_b_n GATE_LOW_B GATE_LOW VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xready_p RDY_RAW GATE_LOW_B VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xready_n RDY_RAW GATE_LOW_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends keyram_switch
