* operating-point guesses for every net outside the array, with CLK low, A = 15, CS high and WE low
* Newton does not converge from zero within itl1 on this bench, and the gmin stepping that ngspice
* then falls back to drops the nodesets of the output and ready latches. The values come from an
* operating point printed at ss, -40 C, as fractions of vdd, with the ready flops set and the output
* latches of even columns mirrored to start low. They are guesses only, and the operating point found from them is an exact solution.
.nodeset v(bl0)={vdd} v(bl1)={vdd} v(bl10)={vdd} v(bl11)={vdd} v(bl12)={vdd} v(bl13)={vdd}
.nodeset v(bl14)={vdd} v(bl15)={vdd} v(bl2)={vdd} v(bl3)={vdd} v(bl4)={vdd} v(bl5)={vdd}
.nodeset v(bl6)={vdd} v(bl7)={vdd} v(bl8)={vdd} v(bl9)={vdd} v(blb0)={vdd} v(blb1)={vdd}
.nodeset v(blb10)={vdd} v(blb11)={vdd} v(blb12)={vdd} v(blb13)={vdd} v(blb14)={vdd} v(blb15)={vdd}
.nodeset v(blb2)={vdd} v(blb3)={vdd} v(blb4)={vdd} v(blb5)={vdd} v(blb6)={vdd} v(blb7)={vdd}
.nodeset v(blb8)={vdd} v(blb9)={vdd} v(ck)=0 v(dil0)={vdd} v(dil1)={vdd} v(dil10)={vdd}
.nodeset v(dil11)={vdd} v(dil12)={vdd} v(dil13)={vdd} v(dil14)={vdd} v(dil15)={vdd} v(dil2)={vdd}
.nodeset v(dil3)={vdd} v(dil4)={vdd} v(dil5)={vdd} v(dil6)={vdd} v(dil7)={vdd} v(dil8)={vdd}
.nodeset v(dil9)={vdd} v(dir0)={vdd} v(dir1)={vdd} v(dir10)={vdd} v(dir11)={vdd} v(dir12)={vdd}
.nodeset v(dir13)={vdd} v(dir14)={vdd} v(dir15)={vdd} v(dir2)={vdd} v(dir3)={vdd} v(dir4)={vdd}
.nodeset v(dir5)={vdd} v(dir6)={vdd} v(dir7)={vdd} v(dir8)={vdd} v(dir9)={vdd} v(eq_n)=0
.nodeset v(mid)={vdd} v(pcbl)=0 v(pcblb)=0 v(q0)=0 v(q1)={vdd} v(q10)=0
.nodeset v(q11)={vdd} v(q12)=0 v(q13)={vdd} v(q14)=0 v(q15)={vdd} v(q2)=0
.nodeset v(q3)={vdd} v(q4)=0 v(q5)={vdd} v(q6)=0 v(q7)={vdd} v(q8)=0
.nodeset v(q9)={vdd} v(rdy_raw)={vdd} v(ready)={vdd} v(sae)=0 v(vdda)={vdd} v(wen)=0
.nodeset v(wl0)=0 v(wl1)=0 v(wl10)=0 v(wl11)=0 v(wl12)=0 v(wl13)=0
.nodeset v(wl14)=0 v(wl15)=0 v(wl2)=0 v(wl3)=0 v(wl4)=0 v(wl5)=0
.nodeset v(wl6)=0 v(wl7)=0 v(wl8)=0 v(wl9)=0 v(wlen)=0 v(wltap)={vdd}
.nodeset v(xcontrol.act)=0 v(xcontrol.act_b)={vdd} v(xcontrol.ck_b)={vdd} v(xcontrol.clk_b)={vdd} v(xcontrol.clk_d)=0 v(xcontrol.cs_b)=0
.nodeset v(xcontrol.cs_delayed)={vdd} v(xcontrol.cs_l)={vdd} v(xcontrol.delay1)=0 v(xcontrol.delay2)=0 v(xcontrol.delay3)=0 v(xcontrol.delay4)=0
.nodeset v(xcontrol.delay5)=0 v(xcontrol.delay6)=0 v(xcontrol.delay7)=0 v(xcontrol.eq_b)={vdd} v(xcontrol.hold_bl)=0 v(xcontrol.hold_bl_b)={vdd}
.nodeset v(xcontrol.hold_blb)=0 v(xcontrol.hold_blb_b)={vdd} v(xcontrol.hold_eq)=0 v(xcontrol.hold_eq_b)={vdd} v(xcontrol.pcbl_b)={vdd} v(xcontrol.pcblb_b)={vdd}
.nodeset v(xcontrol.ready1)={vdd} v(xcontrol.ready2)={vdd} v(xcontrol.ready3)={vdd} v(xcontrol.ready_b)=0 v(xcontrol.ready_clear)=0 v(xcontrol.ready_nand)=0
.nodeset v(xcontrol.run)={vdd} v(xcontrol.sae_b)={vdd} v(xcontrol.sense_delay)=0 v(xcontrol.we_b)={vdd} v(xcontrol.we_delayed)=0 v(xcontrol.we_l)=0
.nodeset v(xcontrol.wen_b)={vdd} v(xcontrol.xact_b.mid)=0 v(xcontrol.xcs.store)={vdd} v(xcontrol.xcs.xhold.bottom)={0.18*vdd} v(xcontrol.xcs.xhold.top)={vdd} v(xcontrol.xcs.xstore.mid)=0
.nodeset v(xcontrol.xcs_hold.slow)=0 v(xcontrol.xdelay1.slow)={vdd} v(xcontrol.xdelay2.slow)={vdd} v(xcontrol.xdelay3.slow)={vdd} v(xcontrol.xdelay4.slow)={vdd} v(xcontrol.xdelay5.slow)={vdd}
.nodeset v(xcontrol.xdelay6.slow)={vdd} v(xcontrol.xdelay7.slow)={vdd} v(xcontrol.xdelay8.slow)={vdd} v(xcontrol.xeq_b.mid)={vdd} v(xcontrol.xhold_bl_b.mid)={vdd} v(xcontrol.xhold_blb_b.mid)={vdd}
.nodeset v(xcontrol.xhold_eq_b.mid)={vdd} v(xcontrol.xpcbl_b.mid)={vdd} v(xcontrol.xpcblb_b.mid)={vdd} v(xcontrol.xready1.master)={vdd} v(xcontrol.xready1.master_b)=0 v(xcontrol.xready1.slave)=0
.nodeset v(xcontrol.xready2.master)={vdd} v(xcontrol.xready2.master_b)=0 v(xcontrol.xready2.slave)=0 v(xcontrol.xready3.master)={vdd} v(xcontrol.xready3.master_b)=0 v(xcontrol.xready3.slave)=0
.nodeset v(xcontrol.xready_nand.mid)=0 v(xcontrol.xready_run.mid)={vdd} v(xcontrol.xsae_b.lower)=0 v(xcontrol.xsae_b.upper)={0.05*vdd} v(xcontrol.xwe.store)=0 v(xcontrol.xwe.xhold.bottom)=0
.nodeset v(xcontrol.xwe.xhold.top)={0.97*vdd} v(xcontrol.xwe.xstore.mid)=0 v(xcontrol.xwe_hold.slow)={vdd} v(xcontrol.xwen_b.mid)={0.06*vdd} v(xdecoder.address0)={vdd} v(xdecoder.address0_b)=0
.nodeset v(xdecoder.address1)={vdd} v(xdecoder.address1_b)=0 v(xdecoder.address2)={vdd} v(xdecoder.address2_b)=0 v(xdecoder.address3)={vdd} v(xdecoder.address3_b)=0
.nodeset v(xdecoder.busy_b)={vdd} v(xdecoder.clear_b)={vdd} v(xdecoder.delayed0)={vdd} v(xdecoder.delayed1)={vdd} v(xdecoder.delayed2)={vdd} v(xdecoder.delayed3)={vdd}
.nodeset v(xdecoder.force)=0 v(xdecoder.force_b)={vdd} v(xdecoder.gate_sink)={vdd} v(xdecoder.gate_supply)=0 v(xdecoder.gate_tap)={vdd} v(xdecoder.high0)=0
.nodeset v(xdecoder.high0_b)={vdd} v(xdecoder.high1)=0 v(xdecoder.high1_b)={vdd} v(xdecoder.high2)=0 v(xdecoder.high2_b)={vdd} v(xdecoder.high3)={vdd}
.nodeset v(xdecoder.high3_b)=0 v(xdecoder.hold)=0 v(xdecoder.hold_b)={vdd} v(xdecoder.low0)=0 v(xdecoder.low0_b)={vdd} v(xdecoder.low1)=0
.nodeset v(xdecoder.low1_b)={vdd} v(xdecoder.low2)=0 v(xdecoder.low2_b)={vdd} v(xdecoder.low3)=0 v(xdecoder.low3_b)={vdd} v(xdecoder.open)={vdd}
.nodeset v(xdecoder.open_b)=0 v(xdecoder.release)=0 v(xdecoder.release_b)={vdd} v(xdecoder.row0_b)={vdd} v(xdecoder.row10_b)={vdd} v(xdecoder.row11_b)={vdd}
.nodeset v(xdecoder.row12_b)={vdd} v(xdecoder.row13_b)={vdd} v(xdecoder.row14_b)={vdd} v(xdecoder.row15_b)={vdd} v(xdecoder.row1_b)={vdd} v(xdecoder.row2_b)={vdd}
.nodeset v(xdecoder.row3_b)={vdd} v(xdecoder.row4_b)={vdd} v(xdecoder.row5_b)={vdd} v(xdecoder.row6_b)={vdd} v(xdecoder.row7_b)={vdd} v(xdecoder.row8_b)={vdd}
.nodeset v(xdecoder.row9_b)={vdd} v(xdecoder.sink_late)=0 v(xdecoder.sink_late1)=0 v(xdecoder.sink_late2)=0 v(xdecoder.sink_late3)=0 v(xdecoder.sink_on)=0
.nodeset v(xdecoder.supply_ok)={vdd} v(xdecoder.tap)=0 v(xdecoder.tap_b)={vdd} v(xdecoder.tap_on)=0 v(xdecoder.vwl)={vdd} v(xdecoder.xbusy.lower)={vdd}
.nodeset v(xdecoder.xbusy.upper)={vdd} v(xdecoder.xdrive0.select)=0 v(xdecoder.xdrive1.select)=0 v(xdecoder.xdrive10.select)=0 v(xdecoder.xdrive11.select)=0 v(xdecoder.xdrive12.select)=0
.nodeset v(xdecoder.xdrive13.select)=0 v(xdecoder.xdrive14.select)=0 v(xdecoder.xdrive15.select)=0 v(xdecoder.xdrive2.select)=0 v(xdecoder.xdrive3.select)=0 v(xdecoder.xdrive4.select)=0
.nodeset v(xdecoder.xdrive5.select)=0 v(xdecoder.xdrive6.select)=0 v(xdecoder.xdrive7.select)=0 v(xdecoder.xdrive8.select)=0 v(xdecoder.xdrive9.select)=0 v(xdecoder.xforce_b.mid)={vdd}
.nodeset v(xdecoder.xgate_sink.mid)={0.14*vdd} v(xdecoder.xgate_supply.mid)=0 v(xdecoder.xgate_tap.mid)={0.08*vdd} v(xdecoder.xhigh0_b.mid)={vdd} v(xdecoder.xhigh0_b.stack)={0.08*vdd} v(xdecoder.xhigh1_b.mid)={vdd}
.nodeset v(xdecoder.xhigh1_b.stack)={0.82*vdd} v(xdecoder.xhigh2_b.mid)={vdd} v(xdecoder.xhigh2_b.stack)=0 v(xdecoder.xhigh3_b.mid)={0.20*vdd} v(xdecoder.xhigh3_b.stack)=0 v(xdecoder.xhold.mid)={0.97*vdd}
.nodeset v(xdecoder.xhold0.slow)=0 v(xdecoder.xhold1.slow)=0 v(xdecoder.xhold2.slow)=0 v(xdecoder.xhold3.slow)=0 v(xdecoder.xhold_b.mid)={vdd} v(xdecoder.xlatch0.keep_n)={0.18*vdd}
.nodeset v(xdecoder.xlatch0.keep_p)={vdd} v(xdecoder.xlatch0.store)={vdd} v(xdecoder.xlatch1.keep_n)={0.18*vdd} v(xdecoder.xlatch1.keep_p)={vdd} v(xdecoder.xlatch1.store)={vdd} v(xdecoder.xlatch2.keep_n)={0.18*vdd}
.nodeset v(xdecoder.xlatch2.keep_p)={vdd} v(xdecoder.xlatch2.store)={vdd} v(xdecoder.xlatch3.keep_n)={0.18*vdd} v(xdecoder.xlatch3.keep_p)={vdd} v(xdecoder.xlatch3.store)={vdd} v(xdecoder.xlow0_b.lower)=0
.nodeset v(xdecoder.xlow0_b.mid)={vdd} v(xdecoder.xlow0_b.upper)={0.09*vdd} v(xdecoder.xlow1_b.lower)=0 v(xdecoder.xlow1_b.mid)={vdd} v(xdecoder.xlow1_b.upper)={0.05*vdd} v(xdecoder.xlow2_b.lower)={0.49*vdd}
.nodeset v(xdecoder.xlow2_b.mid)={vdd} v(xdecoder.xlow2_b.upper)={0.49*vdd} v(xdecoder.xlow3_b.lower)=0 v(xdecoder.xlow3_b.mid)={vdd} v(xdecoder.xlow3_b.upper)=0 v(xdecoder.xopen.mid)={vdd}
.nodeset v(xdecoder.xrelease_b.mid)=0 v(xdecoder.xrow0.mid)={0.06*vdd} v(xdecoder.xrow1.mid)={0.06*vdd} v(xdecoder.xrow10.mid)={0.06*vdd} v(xdecoder.xrow11.mid)={0.06*vdd} v(xdecoder.xrow12.mid)=0
.nodeset v(xdecoder.xrow13.mid)=0 v(xdecoder.xrow14.mid)=0 v(xdecoder.xrow15.mid)=0 v(xdecoder.xrow2.mid)={0.06*vdd} v(xdecoder.xrow3.mid)={0.06*vdd} v(xdecoder.xrow4.mid)={0.06*vdd}
.nodeset v(xdecoder.xrow5.mid)={0.06*vdd} v(xdecoder.xrow6.mid)={0.06*vdd} v(xdecoder.xrow7.mid)={0.06*vdd} v(xdecoder.xrow8.mid)={0.06*vdd} v(xdecoder.xrow9.mid)={0.06*vdd} v(xdecoder.xsink_late1.slow)={vdd}
.nodeset v(xdecoder.xsink_late2.slow)={vdd} v(xdecoder.xsink_late3.slow)={vdd} v(xdecoder.xsink_late4.slow)={vdd} v(xdecoder.xsupply_ok.mid)={vdd} v(xdecoder.xtap_b.mid)=0 v(xmargin.bltap)={vdd}
.nodeset v(xmargin.comp_stack)=0 v(xmargin.div_foot)={vdd} v(xmargin.div_stack)={0.04*vdd} v(xmargin.enable)=0 v(xmargin.enable_b)={vdd} v(xmargin.pol_b)={vdd}
.nodeset v(xmargin.rail_bl)={vdd} v(xmargin.rail_blb)={vdd} v(xmargin.tap_comp)=0 v(xmargin.tap_comp_b)={vdd} v(xmargin.tap_true)=0 v(xmargin.tap_true_b)={vdd}
.nodeset v(xmargin.true_stack)={0.05*vdd} v(xmargin.xdiv_bottom.dt)=0 v(xmargin.xdiv_mid.dt)=0 v(xmargin.xdiv_top.dt)=0 v(xprecharge0.pcbl_on)={vdd} v(xprecharge0.pcblb_on)={vdd}
.nodeset v(xprecharge1.pcbl_on)={vdd} v(xprecharge1.pcblb_on)={vdd} v(xprecharge10.pcbl_on)={vdd} v(xprecharge10.pcblb_on)={vdd} v(xprecharge11.pcbl_on)={vdd} v(xprecharge11.pcblb_on)={vdd}
.nodeset v(xprecharge12.pcbl_on)={vdd} v(xprecharge12.pcblb_on)={vdd} v(xprecharge13.pcbl_on)={vdd} v(xprecharge13.pcblb_on)={vdd} v(xprecharge14.pcbl_on)={vdd} v(xprecharge14.pcblb_on)={vdd}
.nodeset v(xprecharge15.pcbl_on)={vdd} v(xprecharge15.pcblb_on)={vdd} v(xprecharge2.pcbl_on)={vdd} v(xprecharge2.pcblb_on)={vdd} v(xprecharge3.pcbl_on)={vdd} v(xprecharge3.pcblb_on)={vdd}
.nodeset v(xprecharge4.pcbl_on)={vdd} v(xprecharge4.pcblb_on)={vdd} v(xprecharge5.pcbl_on)={vdd} v(xprecharge5.pcblb_on)={vdd} v(xprecharge6.pcbl_on)={vdd} v(xprecharge6.pcblb_on)={vdd}
.nodeset v(xprecharge7.pcbl_on)={vdd} v(xprecharge7.pcblb_on)={vdd} v(xprecharge8.pcbl_on)={vdd} v(xprecharge8.pcblb_on)={vdd} v(xprecharge9.pcbl_on)={vdd} v(xprecharge9.pcblb_on)={vdd}
.nodeset v(xsense0.holdbn)={0.81*vdd} v(xsense0.holdn)=0 v(xsense0.outl)=0 v(xsense0.outr)=0
.nodeset v(xsense0.resetn)={vdd} v(xsense0.setn)={vdd} v(xsense0.top)={0.07*vdd}
.nodeset v(xsense1.holdbn)=0 v(xsense1.holdn)={0.81*vdd} v(xsense1.outl)=0 v(xsense1.outr)=0 v(xsense1.resetn)={vdd}
.nodeset v(xsense1.setn)={vdd} v(xsense1.top)={0.07*vdd} v(xsense10.holdbn)={0.81*vdd} v(xsense10.holdn)=0
.nodeset v(xsense10.outl)=0 v(xsense10.outr)=0 v(xsense10.resetn)={vdd} v(xsense10.setn)={vdd} v(xsense10.top)={0.07*vdd}
.nodeset v(xsense11.holdbn)=0 v(xsense11.holdn)={0.81*vdd} v(xsense11.outl)=0 v(xsense11.outr)=0
.nodeset v(xsense11.resetn)={vdd} v(xsense11.setn)={vdd} v(xsense11.top)={0.07*vdd}
.nodeset v(xsense12.holdbn)={0.81*vdd} v(xsense12.holdn)=0 v(xsense12.outl)=0 v(xsense12.outr)=0 v(xsense12.resetn)={vdd}
.nodeset v(xsense12.setn)={vdd} v(xsense12.top)={0.07*vdd} v(xsense13.holdbn)=0 v(xsense13.holdn)={0.81*vdd}
.nodeset v(xsense13.outl)=0 v(xsense13.outr)=0 v(xsense13.resetn)={vdd} v(xsense13.setn)={vdd} v(xsense13.top)={0.07*vdd}
.nodeset v(xsense14.holdbn)={0.81*vdd} v(xsense14.holdn)=0 v(xsense14.outl)=0 v(xsense14.outr)=0
.nodeset v(xsense14.resetn)={vdd} v(xsense14.setn)={vdd} v(xsense14.top)={0.07*vdd}
.nodeset v(xsense15.holdbn)=0 v(xsense15.holdn)={0.81*vdd} v(xsense15.outl)=0 v(xsense15.outr)=0 v(xsense15.resetn)={vdd}
.nodeset v(xsense15.setn)={vdd} v(xsense15.top)={0.07*vdd} v(xsense2.holdbn)={0.81*vdd} v(xsense2.holdn)=0
.nodeset v(xsense2.outl)=0 v(xsense2.outr)=0 v(xsense2.resetn)={vdd} v(xsense2.setn)={vdd} v(xsense2.top)={0.07*vdd}
.nodeset v(xsense3.holdbn)=0 v(xsense3.holdn)={0.81*vdd} v(xsense3.outl)=0 v(xsense3.outr)=0
.nodeset v(xsense3.resetn)={vdd} v(xsense3.setn)={vdd} v(xsense3.top)={0.07*vdd}
.nodeset v(xsense4.holdbn)={0.81*vdd} v(xsense4.holdn)=0 v(xsense4.outl)=0 v(xsense4.outr)=0 v(xsense4.resetn)={vdd}
.nodeset v(xsense4.setn)={vdd} v(xsense4.top)={0.07*vdd} v(xsense5.holdbn)=0 v(xsense5.holdn)={0.81*vdd}
.nodeset v(xsense5.outl)=0 v(xsense5.outr)=0 v(xsense5.resetn)={vdd} v(xsense5.setn)={vdd} v(xsense5.top)={0.07*vdd}
.nodeset v(xsense6.holdbn)={0.81*vdd} v(xsense6.holdn)=0 v(xsense6.outl)=0 v(xsense6.outr)=0
.nodeset v(xsense6.resetn)={vdd} v(xsense6.setn)={vdd} v(xsense6.top)={0.07*vdd}
.nodeset v(xsense7.holdbn)=0 v(xsense7.holdn)={0.81*vdd} v(xsense7.outl)=0 v(xsense7.outr)=0 v(xsense7.resetn)={vdd}
.nodeset v(xsense7.setn)={vdd} v(xsense7.top)={0.07*vdd} v(xsense8.holdbn)={0.81*vdd} v(xsense8.holdn)=0
.nodeset v(xsense8.outl)=0 v(xsense8.outr)=0 v(xsense8.resetn)={vdd} v(xsense8.setn)={vdd} v(xsense8.top)={0.07*vdd}
.nodeset v(xsense9.holdbn)=0 v(xsense9.holdn)={0.81*vdd} v(xsense9.outl)=0 v(xsense9.outr)=0
.nodeset v(xsense9.resetn)={vdd} v(xsense9.setn)={vdd} v(xsense9.top)={0.07*vdd} v(xsense_input0.tail)={0.91*vdd} v(xsense_input1.tail)={0.91*vdd}
.nodeset v(xsense_input10.tail)={0.91*vdd} v(xsense_input11.tail)={0.91*vdd} v(xsense_input12.tail)={0.91*vdd} v(xsense_input13.tail)={0.91*vdd} v(xsense_input14.tail)={0.91*vdd} v(xsense_input15.tail)={0.91*vdd}
.nodeset v(xsense_input2.tail)={0.91*vdd} v(xsense_input3.tail)={0.91*vdd} v(xsense_input4.tail)={0.91*vdd} v(xsense_input5.tail)={0.91*vdd} v(xsense_input6.tail)={0.91*vdd} v(xsense_input7.tail)={0.91*vdd}
.nodeset v(xsense_input8.tail)={0.91*vdd} v(xsense_input9.tail)={0.91*vdd} v(xswitch.bias)={0.33*vdd} v(xswitch.clamp_tail)={0.42*vdd} v(xswitch.gate)=0 v(xswitch.gate_low)={vdd}
.nodeset v(xswitch.gate_low_b)=0 v(xswitch.mid_b)=0 v(xswitch.off)=0 v(xswitch.slew_top)={vdd} v(xswitch.xmiller.1)=0 v(xswitch.xslew.dt)=0
.nodeset v(xwrite14.ckb)={vdd} v(xwrite14.cki)=0 v(xwrite14.data)=0 v(pull_bl14)=0 v(pull_blb14)=0 v(xwrite14.keepn)=0
.nodeset v(xwrite14.keepp)={0.94*vdd} v(xwrite14.lat)=0 v(xwrite14.latb)={vdd} v(xwrite14.selbl)={vdd} v(xwrite14.selblb)={vdd} v(xwrite14.selblbn)={0.14*vdd}
.nodeset v(xwrite14.selbln)=0 v(xwrite15.ckb)={vdd} v(xwrite15.cki)=0 v(xwrite15.data)=0
.nodeset v(pull_bl15)=0 v(pull_blb15)=0 v(xwrite15.keepn)=0 v(xwrite15.keepp)={0.94*vdd} v(xwrite15.lat)=0 v(xwrite15.latb)={vdd}
.nodeset v(xwrite15.selbl)={vdd} v(xwrite15.selblb)={vdd} v(xwrite15.selblbn)={0.14*vdd} v(xwrite15.selbln)=0

* output latches held at their start during the operating point
* A nodeset alone let the gmin stepping at sf, -40 C settle column 14's latch high, so its read
* of a 1 never moved Q14.
.ic v(xsense0.hold)=0 v(xsense0.holdb)={vdd} v(xsense1.hold)={vdd} v(xsense1.holdb)=0 v(xsense2.hold)=0 v(xsense2.holdb)={vdd}
.ic v(xsense3.hold)={vdd} v(xsense3.holdb)=0 v(xsense4.hold)=0 v(xsense4.holdb)={vdd} v(xsense5.hold)={vdd} v(xsense5.holdb)=0
.ic v(xsense6.hold)=0 v(xsense6.holdb)={vdd} v(xsense7.hold)={vdd} v(xsense7.holdb)=0 v(xsense8.hold)=0 v(xsense8.holdb)={vdd}
.ic v(xsense9.hold)={vdd} v(xsense9.holdb)=0 v(xsense10.hold)=0 v(xsense10.holdb)={vdd} v(xsense11.hold)={vdd} v(xsense11.holdb)=0
.ic v(xsense12.hold)=0 v(xsense12.holdb)={vdd} v(xsense13.hold)={vdd} v(xsense13.holdb)=0 v(xsense14.hold)=0 v(xsense14.holdb)={vdd}
.ic v(xsense15.hold)={vdd} v(xsense15.holdb)=0
