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
* below the miller plateau. The feedback PMOS gives 40 to 110 mV of hysteresis on the
* gate. Every node of the loop and RDY_RAW carries a capacitor, so that the loop's gain
* over one 5 ns time step stays below one and no Newton step meets a loop that flips
* within it; with a few femtofarads here the power-ups stopped at this edge.
xlow_p GATE_LOW GATE VDD VDD sg13_lv_pmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ weak pull-up, 0.65 uA at ss with the gate at 0.3 V
xlow_n GATE_LOW GATE VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ strong pull-down
xlow_c GATE_LOW VSS cap_cmim w=5.8u l=5.8u  $ 50 fF, dominant pole of the loop
xlow_fb GATE_LOW GATE_LOW_B VDD VDD sg13_lv_pmos w=0.15u l=4u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ at most 3.1 uS, 0.3 of 50 fF per 5 ns
xlow_b_p GATE_LOW_B GATE_LOW VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ 9 to 18 uS with the NMOS at its trip
xlow_b_n GATE_LOW_B GATE_LOW VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xlow_b_c GATE_LOW_B VSS cap_cmim w=5.2u l=5.2u  $ 40 fF, loop gain over a 5 ns step at most 0.55 (sf)
xlow_off GATE_LOW OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ held low while PWR_EN is low

* ready output
* RDY_RAW rises in 40 to 65 ns, so the ready gates behind it see it move by about
* 0.1 V in one time step.
xready_p RDY_RAW GATE_LOW_B VDD VDD sg13_lv_pmos w=0.15u l=2u as=0.045p ad=0.045p ps=0.9u pd=0.9u  $ 0.6 to 2 uA over the corners
xready_n RDY_RAW GATE_LOW_B VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xready_c RDY_RAW VSS cap_cmim w=8u l=8u  $ 96 fF
.ends keyram_switch
