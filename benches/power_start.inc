* operating-point guesses for every net of the macro outside the array, with CLK low, A = 0, CS high
* and WE low. Newton does not converge from zero within itl1 on the whole macro, and the gmin stepping
* that ngspice then falls back to drops the nodesets of the ready flops. The values come from an
* operating point printed at tt, as fractions of vdd, with the ready flops set. They are guesses only,
* and the operating point found from them is an exact solution.
.nodeset v(mid)={vdd} v(q0)={vdd} v(q1)={vdd} v(q10)={vdd} v(q11)={vdd}
.nodeset v(q12)={vdd} v(q13)={vdd} v(q14)={vdd} v(q15)={vdd} v(q2)={vdd}
.nodeset v(q3)={vdd} v(q4)={vdd} v(q5)={vdd} v(q6)={vdd} v(q7)={vdd}
.nodeset v(q8)={vdd} v(q9)={vdd} v(ready)={vdd} v(xdut.ck)=0 v(xdut.dil0)={vdd}
.nodeset v(xdut.dil1)={vdd} v(xdut.dil10)={vdd} v(xdut.dil11)={vdd} v(xdut.dil12)={vdd} v(xdut.dil13)={vdd}
.nodeset v(xdut.dil14)={vdd} v(xdut.dil15)={vdd} v(xdut.dil2)={vdd} v(xdut.dil3)={vdd} v(xdut.dil4)={vdd}
.nodeset v(xdut.dil5)={vdd} v(xdut.dil6)={vdd} v(xdut.dil7)={vdd} v(xdut.dil8)={vdd} v(xdut.dil9)={vdd}
.nodeset v(xdut.dir0)={vdd} v(xdut.dir1)={vdd} v(xdut.dir10)={vdd} v(xdut.dir11)={vdd} v(xdut.dir12)={vdd}
.nodeset v(xdut.dir13)={vdd} v(xdut.dir14)={vdd} v(xdut.dir15)={vdd} v(xdut.dir2)={vdd} v(xdut.dir3)={vdd}
.nodeset v(xdut.dir4)={vdd} v(xdut.dir5)={vdd} v(xdut.dir6)={vdd} v(xdut.dir7)={vdd} v(xdut.dir8)={vdd}
.nodeset v(xdut.dir9)={vdd} v(xdut.eq_n)=0 v(xdut.pcbl)=0 v(xdut.pcblb)=0 v(xdut.rdy_raw)={vdd}
.nodeset v(xdut.sae)=0 v(xdut.wen)=0 v(xdut.wlen)=0 v(xdut.xcontrol.act)=0 v(xdut.xcontrol.act_b)={vdd}
.nodeset v(xdut.xcontrol.ck_b)={vdd} v(xdut.xcontrol.clk_b)={vdd} v(xdut.xcontrol.clk_d)=0 v(xdut.xcontrol.cs_b)=0 v(xdut.xcontrol.cs_delayed)={vdd}
.nodeset v(xdut.xcontrol.cs_l)={vdd} v(xdut.xcontrol.delay1)=0 v(xdut.xcontrol.delay2)=0 v(xdut.xcontrol.delay3)=0 v(xdut.xcontrol.delay4)=0
.nodeset v(xdut.xcontrol.delay5)=0 v(xdut.xcontrol.delay6)=0 v(xdut.xcontrol.delay7)=0 v(xdut.xcontrol.eq_b)={vdd} v(xdut.xcontrol.hold_bl)=0
.nodeset v(xdut.xcontrol.hold_bl_b)={vdd} v(xdut.xcontrol.hold_blb)=0 v(xdut.xcontrol.hold_blb_b)={vdd} v(xdut.xcontrol.hold_eq)=0 v(xdut.xcontrol.hold_eq_b)={vdd}
.nodeset v(xdut.xcontrol.pcbl_b)={vdd} v(xdut.xcontrol.pcblb_b)={vdd} v(xdut.xcontrol.ready1)={vdd} v(xdut.xcontrol.ready2)={vdd} v(xdut.xcontrol.ready3)={vdd}
.nodeset v(xdut.xcontrol.ready_b)=0 v(xdut.xcontrol.ready_clear)=0 v(xdut.xcontrol.ready_nand)=0 v(xdut.xcontrol.run)={vdd} v(xdut.xcontrol.sae_b)={vdd}
.nodeset v(xdut.xcontrol.sense_delay)=0 v(xdut.xcontrol.we_b)={vdd} v(xdut.xcontrol.we_delayed)=0 v(xdut.xcontrol.we_l)=0 v(xdut.xcontrol.wen_b)={vdd}
.nodeset v(xdut.xcontrol.xact_b.mid)=0 v(xdut.xcontrol.xcs.store)={vdd} v(xdut.xcontrol.xcs.xhold.bottom)={0.03*vdd} v(xdut.xcontrol.xcs.xhold.top)={vdd} v(xdut.xcontrol.xcs.xstore.mid)=0
.nodeset v(xdut.xcontrol.xcs_hold.slow)=0 v(xdut.xcontrol.xdelay1.slow)={vdd} v(xdut.xcontrol.xdelay2.slow)={vdd} v(xdut.xcontrol.xdelay3.slow)={vdd} v(xdut.xcontrol.xdelay4.slow)={vdd}
.nodeset v(xdut.xcontrol.xdelay5.slow)={vdd} v(xdut.xcontrol.xdelay6.slow)={vdd} v(xdut.xcontrol.xdelay7.slow)={vdd} v(xdut.xcontrol.xdelay8.slow)={vdd} v(xdut.xcontrol.xeq_b.mid)={vdd}
.nodeset v(xdut.xcontrol.xhold_bl_b.mid)={vdd} v(xdut.xcontrol.xhold_blb_b.mid)={vdd} v(xdut.xcontrol.xhold_eq_b.mid)={vdd} v(xdut.xcontrol.xpcbl_b.mid)={vdd} v(xdut.xcontrol.xpcblb_b.mid)={vdd}
.nodeset v(xdut.xcontrol.xready1.master)={vdd} v(xdut.xcontrol.xready1.master_b)=0 v(xdut.xcontrol.xready1.slave)=0 v(xdut.xcontrol.xready2.master)={vdd} v(xdut.xcontrol.xready2.master_b)=0
.nodeset v(xdut.xcontrol.xready2.slave)=0 v(xdut.xcontrol.xready3.master)={vdd} v(xdut.xcontrol.xready3.master_b)=0 v(xdut.xcontrol.xready3.slave)=0 v(xdut.xcontrol.xready_nand.mid)=0
.nodeset v(xdut.xcontrol.xready_run.mid)={vdd} v(xdut.xcontrol.xsae_b.lower)=0 v(xdut.xcontrol.xsae_b.upper)={0.05*vdd} v(xdut.xcontrol.xwe.store)=0 v(xdut.xcontrol.xwe.xhold.bottom)=0
.nodeset v(xdut.xcontrol.xwe.xhold.top)={0.97*vdd} v(xdut.xcontrol.xwe.xstore.mid)=0 v(xdut.xcontrol.xwe_hold.slow)={vdd} v(xdut.xcontrol.xwen_b.mid)={0.06*vdd} v(xdut.xcore.bl0)={0.94*vdd}
.nodeset v(xdut.xcore.bl1)={0.94*vdd} v(xdut.xcore.bl10)={0.94*vdd} v(xdut.xcore.bl11)={0.94*vdd} v(xdut.xcore.bl12)={0.94*vdd} v(xdut.xcore.bl13)={0.94*vdd}
.nodeset v(xdut.xcore.bl14)={0.94*vdd} v(xdut.xcore.bl15)={0.94*vdd} v(xdut.xcore.bl2)={0.94*vdd} v(xdut.xcore.bl3)={0.94*vdd} v(xdut.xcore.bl4)={0.94*vdd}
.nodeset v(xdut.xcore.bl5)={0.94*vdd} v(xdut.xcore.bl6)={0.94*vdd} v(xdut.xcore.bl7)={0.94*vdd} v(xdut.xcore.bl8)={0.94*vdd} v(xdut.xcore.bl9)={0.94*vdd}
.nodeset v(xdut.xcore.blb0)={0.94*vdd} v(xdut.xcore.blb1)={0.94*vdd} v(xdut.xcore.blb10)={0.94*vdd} v(xdut.xcore.blb11)={0.94*vdd} v(xdut.xcore.blb12)={0.94*vdd}
.nodeset v(xdut.xcore.blb13)={0.94*vdd} v(xdut.xcore.blb14)={0.94*vdd} v(xdut.xcore.blb15)={0.94*vdd} v(xdut.xcore.blb2)={0.94*vdd} v(xdut.xcore.blb3)={0.94*vdd}
.nodeset v(xdut.xcore.blb4)={0.94*vdd} v(xdut.xcore.blb5)={0.94*vdd} v(xdut.xcore.blb6)={0.94*vdd} v(xdut.xcore.blb7)={0.94*vdd} v(xdut.xcore.blb8)={0.94*vdd}
.nodeset v(xdut.xcore.blb9)={0.94*vdd} v(xdut.xcore.vdda)={0.94*vdd} v(xdut.xcore.wl0)=0 v(xdut.xcore.wl1)=0 v(xdut.xcore.wl10)=0
.nodeset v(xdut.xcore.wl11)=0 v(xdut.xcore.wl12)=0 v(xdut.xcore.wl13)=0 v(xdut.xcore.wl14)=0 v(xdut.xcore.wl15)=0
.nodeset v(xdut.xcore.wl2)=0 v(xdut.xcore.wl3)=0 v(xdut.xcore.wl4)=0 v(xdut.xcore.wl5)=0 v(xdut.xcore.wl6)=0
.nodeset v(xdut.xcore.wl7)=0 v(xdut.xcore.wl8)=0 v(xdut.xcore.wl9)=0 v(xdut.xcore.wltap)={0.94*vdd} v(xdut.xcore.xdecoder.address0)=0
.nodeset v(xdut.xcore.xdecoder.address0_b)={vdd} v(xdut.xcore.xdecoder.address1)=0 v(xdut.xcore.xdecoder.address1_b)={vdd} v(xdut.xcore.xdecoder.address2)=0 v(xdut.xcore.xdecoder.address2_b)={vdd}
.nodeset v(xdut.xcore.xdecoder.address3)=0 v(xdut.xcore.xdecoder.address3_b)={vdd} v(xdut.xcore.xdecoder.busy_b)={vdd} v(xdut.xcore.xdecoder.clear_b)={vdd} v(xdut.xcore.xdecoder.delayed0)=0
.nodeset v(xdut.xcore.xdecoder.delayed1)=0 v(xdut.xcore.xdecoder.delayed2)=0 v(xdut.xcore.xdecoder.delayed3)=0 v(xdut.xcore.xdecoder.force)=0 v(xdut.xcore.xdecoder.force_b)={vdd}
.nodeset v(xdut.xcore.xdecoder.gate_sink)={vdd} v(xdut.xcore.xdecoder.gate_supply)=0 v(xdut.xcore.xdecoder.gate_tap)={vdd} v(xdut.xcore.xdecoder.high0)={vdd} v(xdut.xcore.xdecoder.high0_b)=0
.nodeset v(xdut.xcore.xdecoder.high1)=0 v(xdut.xcore.xdecoder.high1_b)={vdd} v(xdut.xcore.xdecoder.high2)=0 v(xdut.xcore.xdecoder.high2_b)={vdd} v(xdut.xcore.xdecoder.high3)=0
.nodeset v(xdut.xcore.xdecoder.high3_b)={vdd} v(xdut.xcore.xdecoder.hold)=0 v(xdut.xcore.xdecoder.hold_b)={vdd} v(xdut.xcore.xdecoder.low0)=0 v(xdut.xcore.xdecoder.low0_b)={vdd}
.nodeset v(xdut.xcore.xdecoder.low1)=0 v(xdut.xcore.xdecoder.low1_b)={vdd} v(xdut.xcore.xdecoder.low2)=0 v(xdut.xcore.xdecoder.low2_b)={vdd} v(xdut.xcore.xdecoder.low3)=0
.nodeset v(xdut.xcore.xdecoder.low3_b)={vdd} v(xdut.xcore.xdecoder.open)={vdd} v(xdut.xcore.xdecoder.open_b)=0 v(xdut.xcore.xdecoder.release)=0 v(xdut.xcore.xdecoder.release_b)={vdd}
.nodeset v(xdut.xcore.xdecoder.row0_b)={vdd} v(xdut.xcore.xdecoder.row10_b)={vdd} v(xdut.xcore.xdecoder.row11_b)={vdd} v(xdut.xcore.xdecoder.row12_b)={vdd} v(xdut.xcore.xdecoder.row13_b)={vdd}
.nodeset v(xdut.xcore.xdecoder.row14_b)={vdd} v(xdut.xcore.xdecoder.row15_b)={vdd} v(xdut.xcore.xdecoder.row1_b)={vdd} v(xdut.xcore.xdecoder.row2_b)={vdd} v(xdut.xcore.xdecoder.row3_b)={vdd}
.nodeset v(xdut.xcore.xdecoder.row4_b)={vdd} v(xdut.xcore.xdecoder.row5_b)={vdd} v(xdut.xcore.xdecoder.row6_b)={vdd} v(xdut.xcore.xdecoder.row7_b)={vdd} v(xdut.xcore.xdecoder.row8_b)={vdd}
.nodeset v(xdut.xcore.xdecoder.row9_b)={vdd} v(xdut.xcore.xdecoder.sink_late)=0 v(xdut.xcore.xdecoder.sink_late1)=0 v(xdut.xcore.xdecoder.sink_late2)=0 v(xdut.xcore.xdecoder.sink_late3)=0
.nodeset v(xdut.xcore.xdecoder.sink_on)=0 v(xdut.xcore.xdecoder.supply_ok)={vdd} v(xdut.xcore.xdecoder.tap)=0 v(xdut.xcore.xdecoder.tap_b)={vdd} v(xdut.xcore.xdecoder.tap_on)=0
.nodeset v(xdut.xcore.xdecoder.vwl)={vdd} v(xdut.xcore.xdecoder.xbusy.lower)={vdd} v(xdut.xcore.xdecoder.xbusy.upper)={vdd} v(xdut.xcore.xdecoder.xdrive0.select)=0 v(xdut.xcore.xdecoder.xdrive1.select)=0
.nodeset v(xdut.xcore.xdecoder.xdrive10.select)=0 v(xdut.xcore.xdecoder.xdrive11.select)=0 v(xdut.xcore.xdecoder.xdrive12.select)=0 v(xdut.xcore.xdecoder.xdrive13.select)=0 v(xdut.xcore.xdecoder.xdrive14.select)=0
.nodeset v(xdut.xcore.xdecoder.xdrive15.select)=0 v(xdut.xcore.xdecoder.xdrive2.select)=0 v(xdut.xcore.xdecoder.xdrive3.select)=0 v(xdut.xcore.xdecoder.xdrive4.select)=0 v(xdut.xcore.xdecoder.xdrive5.select)=0
.nodeset v(xdut.xcore.xdecoder.xdrive6.select)=0 v(xdut.xcore.xdecoder.xdrive7.select)=0 v(xdut.xcore.xdecoder.xdrive8.select)=0 v(xdut.xcore.xdecoder.xdrive9.select)=0 v(xdut.xcore.xdecoder.xforce_b.mid)={vdd}
.nodeset v(xdut.xcore.xdecoder.xgate_sink.mid)={0.03*vdd} v(xdut.xcore.xdecoder.xgate_supply.mid)=0 v(xdut.xcore.xdecoder.xgate_tap.mid)={0.03*vdd} v(xdut.xcore.xdecoder.xhigh0_b.mid)={0.18*vdd} v(xdut.xcore.xdecoder.xhigh0_b.stack)=0
.nodeset v(xdut.xcore.xdecoder.xhigh1_b.mid)={vdd} v(xdut.xcore.xdecoder.xhigh1_b.stack)=0 v(xdut.xcore.xdecoder.xhigh2_b.mid)={vdd} v(xdut.xcore.xdecoder.xhigh2_b.stack)={0.85*vdd} v(xdut.xcore.xdecoder.xhigh3_b.mid)={vdd}
.nodeset v(xdut.xcore.xdecoder.xhigh3_b.stack)={0.05*vdd} v(xdut.xcore.xdecoder.xhold.mid)={0.96*vdd} v(xdut.xcore.xdecoder.xhold0.slow)={vdd} v(xdut.xcore.xdecoder.xhold1.slow)={vdd} v(xdut.xcore.xdecoder.xhold2.slow)={vdd}
.nodeset v(xdut.xcore.xdecoder.xhold3.slow)={vdd} v(xdut.xcore.xdecoder.xhold_b.mid)={vdd} v(xdut.xcore.xdecoder.xlatch0.keep_n)=0 v(xdut.xcore.xdecoder.xlatch0.keep_p)={0.96*vdd} v(xdut.xcore.xdecoder.xlatch0.store)=0
.nodeset v(xdut.xcore.xdecoder.xlatch1.keep_n)=0 v(xdut.xcore.xdecoder.xlatch1.keep_p)={0.97*vdd} v(xdut.xcore.xdecoder.xlatch1.store)=0 v(xdut.xcore.xdecoder.xlatch2.keep_n)=0 v(xdut.xcore.xdecoder.xlatch2.keep_p)={0.96*vdd}
.nodeset v(xdut.xcore.xdecoder.xlatch2.store)=0 v(xdut.xcore.xdecoder.xlatch3.keep_n)=0 v(xdut.xcore.xdecoder.xlatch3.keep_p)={0.98*vdd} v(xdut.xcore.xdecoder.xlatch3.store)=0 v(xdut.xcore.xdecoder.xlow0_b.lower)=0
.nodeset v(xdut.xcore.xdecoder.xlow0_b.mid)={vdd} v(xdut.xcore.xdecoder.xlow0_b.upper)=0 v(xdut.xcore.xdecoder.xlow1_b.lower)={0.19*vdd} v(xdut.xcore.xdecoder.xlow1_b.mid)={vdd} v(xdut.xcore.xdecoder.xlow1_b.upper)={0.19*vdd}
.nodeset v(xdut.xcore.xdecoder.xlow2_b.lower)=0 v(xdut.xcore.xdecoder.xlow2_b.mid)={vdd} v(xdut.xcore.xdecoder.xlow2_b.upper)={0.04*vdd} v(xdut.xcore.xdecoder.xlow3_b.lower)={0.03*vdd} v(xdut.xcore.xdecoder.xlow3_b.mid)={vdd}
.nodeset v(xdut.xcore.xdecoder.xlow3_b.upper)={0.07*vdd} v(xdut.xcore.xdecoder.xopen.mid)={vdd} v(xdut.xcore.xdecoder.xrelease_b.mid)=0 v(xdut.xcore.xdecoder.xrow0.mid)=0 v(xdut.xcore.xdecoder.xrow1.mid)=0
.nodeset v(xdut.xcore.xdecoder.xrow10.mid)={0.05*vdd} v(xdut.xcore.xdecoder.xrow11.mid)={0.04*vdd} v(xdut.xcore.xdecoder.xrow12.mid)={0.05*vdd} v(xdut.xcore.xdecoder.xrow13.mid)={0.04*vdd} v(xdut.xcore.xdecoder.xrow14.mid)={0.03*vdd}
.nodeset v(xdut.xcore.xdecoder.xrow15.mid)={0.05*vdd} v(xdut.xcore.xdecoder.xrow2.mid)=0 v(xdut.xcore.xdecoder.xrow3.mid)=0 v(xdut.xcore.xdecoder.xrow4.mid)={0.05*vdd} v(xdut.xcore.xdecoder.xrow5.mid)={0.03*vdd}
.nodeset v(xdut.xcore.xdecoder.xrow6.mid)={0.04*vdd} v(xdut.xcore.xdecoder.xrow7.mid)={0.03*vdd} v(xdut.xcore.xdecoder.xrow8.mid)={0.05*vdd} v(xdut.xcore.xdecoder.xrow9.mid)={0.03*vdd} v(xdut.xcore.xdecoder.xsink_late1.slow)={vdd}
.nodeset v(xdut.xcore.xdecoder.xsink_late2.slow)={vdd} v(xdut.xcore.xdecoder.xsink_late3.slow)={vdd} v(xdut.xcore.xdecoder.xsink_late4.slow)={vdd} v(xdut.xcore.xdecoder.xsupply_ok.mid)={vdd} v(xdut.xcore.xdecoder.xtap_b.mid)=0
.nodeset v(xdut.xcore.xmargin.bltap)={0.94*vdd} v(xdut.xcore.xmargin.comp_stack)=0 v(xdut.xcore.xmargin.div_foot)={0.94*vdd} v(xdut.xcore.xmargin.div_stack)={0.04*vdd} v(xdut.xcore.xmargin.enable)=0
.nodeset v(xdut.xcore.xmargin.enable_b)={vdd} v(xdut.xcore.xmargin.pol_b)={vdd} v(xdut.xcore.xmargin.rail_bl)={0.94*vdd} v(xdut.xcore.xmargin.rail_blb)={0.94*vdd} v(xdut.xcore.xmargin.tap_comp)=0
.nodeset v(xdut.xcore.xmargin.tap_comp_b)={vdd} v(xdut.xcore.xmargin.tap_true)=0 v(xdut.xcore.xmargin.tap_true_b)={vdd} v(xdut.xcore.xmargin.true_stack)={0.05*vdd} v(xdut.xcore.xmargin.xdiv_bottom.dt)=0
.nodeset v(xdut.xcore.xmargin.xdiv_mid.dt)=0 v(xdut.xcore.xmargin.xdiv_top.dt)=0 v(xdut.xcore.xprecharge0.pcbl_on)={vdd} v(xdut.xcore.xprecharge0.pcblb_on)={vdd} v(xdut.xcore.xprecharge1.pcbl_on)={vdd}
.nodeset v(xdut.xcore.xprecharge1.pcblb_on)={vdd} v(xdut.xcore.xprecharge10.pcbl_on)={vdd} v(xdut.xcore.xprecharge10.pcblb_on)={vdd} v(xdut.xcore.xprecharge11.pcbl_on)={vdd} v(xdut.xcore.xprecharge11.pcblb_on)={vdd}
.nodeset v(xdut.xcore.xprecharge12.pcbl_on)={vdd} v(xdut.xcore.xprecharge12.pcblb_on)={vdd} v(xdut.xcore.xprecharge13.pcbl_on)={vdd} v(xdut.xcore.xprecharge13.pcblb_on)={vdd} v(xdut.xcore.xprecharge14.pcbl_on)={vdd}
.nodeset v(xdut.xcore.xprecharge14.pcblb_on)={vdd} v(xdut.xcore.xprecharge15.pcbl_on)={vdd} v(xdut.xcore.xprecharge15.pcblb_on)={vdd} v(xdut.xcore.xprecharge2.pcbl_on)={vdd} v(xdut.xcore.xprecharge2.pcblb_on)={vdd}
.nodeset v(xdut.xcore.xprecharge3.pcbl_on)={vdd} v(xdut.xcore.xprecharge3.pcblb_on)={vdd} v(xdut.xcore.xprecharge4.pcbl_on)={vdd} v(xdut.xcore.xprecharge4.pcblb_on)={vdd} v(xdut.xcore.xprecharge5.pcbl_on)={vdd}
.nodeset v(xdut.xcore.xprecharge5.pcblb_on)={vdd} v(xdut.xcore.xprecharge6.pcbl_on)={vdd} v(xdut.xcore.xprecharge6.pcblb_on)={vdd} v(xdut.xcore.xprecharge7.pcbl_on)={vdd} v(xdut.xcore.xprecharge7.pcblb_on)={vdd}
.nodeset v(xdut.xcore.xprecharge8.pcbl_on)={vdd} v(xdut.xcore.xprecharge8.pcblb_on)={vdd} v(xdut.xcore.xprecharge9.pcbl_on)={vdd} v(xdut.xcore.xprecharge9.pcblb_on)={vdd} v(xdut.xcore.xsense_input0.tail)={0.87*vdd}
.nodeset v(xdut.xcore.xsense_input1.tail)={0.87*vdd} v(xdut.xcore.xsense_input10.tail)={0.87*vdd} v(xdut.xcore.xsense_input11.tail)={0.86*vdd} v(xdut.xcore.xsense_input12.tail)={0.87*vdd} v(xdut.xcore.xsense_input13.tail)={0.87*vdd}
.nodeset v(xdut.xcore.xsense_input14.tail)={0.87*vdd} v(xdut.xcore.xsense_input15.tail)={0.88*vdd} v(xdut.xcore.xsense_input2.tail)={0.86*vdd} v(xdut.xcore.xsense_input3.tail)={0.86*vdd} v(xdut.xcore.xsense_input4.tail)={0.87*vdd}
.nodeset v(xdut.xcore.xsense_input5.tail)={0.87*vdd} v(xdut.xcore.xsense_input6.tail)={0.86*vdd} v(xdut.xcore.xsense_input7.tail)={0.86*vdd} v(xdut.xcore.xsense_input8.tail)={0.89*vdd} v(xdut.xcore.xsense_input9.tail)={0.88*vdd}
.nodeset v(xdut.xcore.xswitch.bias)={0.25*vdd} v(xdut.xcore.xswitch.clamp_tail)={0.36*vdd} v(xdut.xcore.xswitch.gate)=0 v(xdut.xcore.xswitch.gate_low)={vdd} v(xdut.xcore.xswitch.gate_low_b)=0
.nodeset v(xdut.xcore.xswitch.mid_b)=0 v(xdut.xcore.xswitch.off)=0 v(xdut.xcore.xswitch.slew_top)={vdd} v(xdut.xcore.xswitch.xmiller.1)=0 v(xdut.xcore.xswitch.xslew.dt)=0
.nodeset v(xdut.xwrite0.ckb)={vdd} v(xdut.xwrite0.cki)=0 v(xdut.xwrite0.data)=0 v(xdut.pull_bl0)=0 v(xdut.pull_blb0)=0
.nodeset v(xdut.xwrite0.keepn)=0 v(xdut.xwrite0.keepp)={0.98*vdd} v(xdut.xwrite0.lat)=0 v(xdut.xwrite0.latb)={vdd} v(xdut.xwrite0.selbl)={vdd}
.nodeset v(xdut.xwrite0.selblb)={vdd} v(xdut.xwrite0.selblbn)={0.04*vdd} v(xdut.xwrite0.selbln)=0
.nodeset v(xdut.xwrite1.ckb)={vdd} v(xdut.xwrite1.cki)=0 v(xdut.xwrite1.data)=0 v(xdut.pull_bl1)=0 v(xdut.pull_blb1)=0
.nodeset v(xdut.xwrite1.keepn)=0 v(xdut.xwrite1.keepp)={0.95*vdd} v(xdut.xwrite1.lat)=0 v(xdut.xwrite1.latb)={vdd} v(xdut.xwrite1.selbl)={vdd}
.nodeset v(xdut.xwrite1.selblb)={vdd} v(xdut.xwrite1.selblbn)={0.03*vdd} v(xdut.xwrite1.selbln)=0
.nodeset v(xdut.xwrite10.ckb)={vdd} v(xdut.xwrite10.cki)=0 v(xdut.xwrite10.data)=0 v(xdut.pull_bl10)=0 v(xdut.pull_blb10)=0
.nodeset v(xdut.xwrite10.keepn)=0 v(xdut.xwrite10.keepp)={vdd} v(xdut.xwrite10.lat)=0 v(xdut.xwrite10.latb)={vdd} v(xdut.xwrite10.selbl)={vdd}
.nodeset v(xdut.xwrite10.selblb)={vdd} v(xdut.xwrite10.selblbn)={0.03*vdd} v(xdut.xwrite10.selbln)=0
.nodeset v(xdut.xwrite11.ckb)={vdd} v(xdut.xwrite11.cki)=0 v(xdut.xwrite11.data)=0 v(xdut.pull_bl11)=0 v(xdut.pull_blb11)=0
.nodeset v(xdut.xwrite11.keepn)=0 v(xdut.xwrite11.keepp)={0.96*vdd} v(xdut.xwrite11.lat)=0 v(xdut.xwrite11.latb)={vdd} v(xdut.xwrite11.selbl)={vdd}
.nodeset v(xdut.xwrite11.selblb)={vdd} v(xdut.xwrite11.selblbn)={0.03*vdd} v(xdut.xwrite11.selbln)=0
.nodeset v(xdut.xwrite12.ckb)={vdd} v(xdut.xwrite12.cki)=0 v(xdut.xwrite12.data)=0 v(xdut.pull_bl12)=0 v(xdut.pull_blb12)=0
.nodeset v(xdut.xwrite12.keepn)=0 v(xdut.xwrite12.keepp)={0.96*vdd} v(xdut.xwrite12.lat)=0 v(xdut.xwrite12.latb)={vdd} v(xdut.xwrite12.selbl)={vdd}
.nodeset v(xdut.xwrite12.selblb)={vdd} v(xdut.xwrite12.selblbn)=0 v(xdut.xwrite12.selbln)=0
.nodeset v(xdut.xwrite13.ckb)={vdd} v(xdut.xwrite13.cki)=0 v(xdut.xwrite13.data)=0 v(xdut.pull_bl13)=0 v(xdut.pull_blb13)=0
.nodeset v(xdut.xwrite13.keepn)=0 v(xdut.xwrite13.keepp)={vdd} v(xdut.xwrite13.lat)=0 v(xdut.xwrite13.latb)={vdd} v(xdut.xwrite13.selbl)={vdd}
.nodeset v(xdut.xwrite13.selblb)={vdd} v(xdut.xwrite13.selblbn)={0.03*vdd} v(xdut.xwrite13.selbln)=0
.nodeset v(xdut.xwrite14.ckb)={vdd} v(xdut.xwrite14.cki)=0 v(xdut.xwrite14.data)=0 v(xdut.pull_bl14)=0 v(xdut.pull_blb14)=0
.nodeset v(xdut.xwrite14.keepn)=0 v(xdut.xwrite14.keepp)={0.97*vdd} v(xdut.xwrite14.lat)=0 v(xdut.xwrite14.latb)={vdd} v(xdut.xwrite14.selbl)={vdd}
.nodeset v(xdut.xwrite14.selblb)={vdd} v(xdut.xwrite14.selblbn)={0.05*vdd} v(xdut.xwrite14.selbln)=0
.nodeset v(xdut.xwrite15.ckb)={vdd} v(xdut.xwrite15.cki)=0 v(xdut.xwrite15.data)=0 v(xdut.pull_bl15)=0 v(xdut.pull_blb15)=0
.nodeset v(xdut.xwrite15.keepn)=0 v(xdut.xwrite15.keepp)={0.97*vdd} v(xdut.xwrite15.lat)=0 v(xdut.xwrite15.latb)={vdd} v(xdut.xwrite15.selbl)={vdd}
.nodeset v(xdut.xwrite15.selblb)={vdd} v(xdut.xwrite15.selblbn)={0.03*vdd} v(xdut.xwrite15.selbln)=0
.nodeset v(xdut.xwrite2.ckb)={vdd} v(xdut.xwrite2.cki)=0 v(xdut.xwrite2.data)=0 v(xdut.pull_bl2)=0 v(xdut.pull_blb2)=0
.nodeset v(xdut.xwrite2.keepn)=0 v(xdut.xwrite2.keepp)={vdd} v(xdut.xwrite2.lat)=0 v(xdut.xwrite2.latb)={vdd} v(xdut.xwrite2.selbl)={vdd}
.nodeset v(xdut.xwrite2.selblb)={vdd} v(xdut.xwrite2.selblbn)={0.04*vdd} v(xdut.xwrite2.selbln)=0
.nodeset v(xdut.xwrite3.ckb)={vdd} v(xdut.xwrite3.cki)=0 v(xdut.xwrite3.data)=0 v(xdut.pull_bl3)=0 v(xdut.pull_blb3)=0
.nodeset v(xdut.xwrite3.keepn)=0 v(xdut.xwrite3.keepp)={0.97*vdd} v(xdut.xwrite3.lat)=0 v(xdut.xwrite3.latb)={vdd} v(xdut.xwrite3.selbl)={vdd}
.nodeset v(xdut.xwrite3.selblb)={vdd} v(xdut.xwrite3.selblbn)={0.04*vdd} v(xdut.xwrite3.selbln)=0
.nodeset v(xdut.xwrite4.ckb)={vdd} v(xdut.xwrite4.cki)=0 v(xdut.xwrite4.data)=0 v(xdut.pull_bl4)=0 v(xdut.pull_blb4)=0
.nodeset v(xdut.xwrite4.keepn)=0 v(xdut.xwrite4.keepp)={0.95*vdd} v(xdut.xwrite4.lat)=0 v(xdut.xwrite4.latb)={vdd} v(xdut.xwrite4.selbl)={vdd}
.nodeset v(xdut.xwrite4.selblb)={vdd} v(xdut.xwrite4.selblbn)={0.04*vdd} v(xdut.xwrite4.selbln)=0
.nodeset v(xdut.xwrite5.ckb)={vdd} v(xdut.xwrite5.cki)=0 v(xdut.xwrite5.data)=0 v(xdut.pull_bl5)=0 v(xdut.pull_blb5)=0
.nodeset v(xdut.xwrite5.keepn)=0 v(xdut.xwrite5.keepp)={0.96*vdd} v(xdut.xwrite5.lat)=0 v(xdut.xwrite5.latb)={vdd} v(xdut.xwrite5.selbl)={vdd}
.nodeset v(xdut.xwrite5.selblb)={vdd} v(xdut.xwrite5.selblbn)={0.04*vdd} v(xdut.xwrite5.selbln)=0
.nodeset v(xdut.xwrite6.ckb)={vdd} v(xdut.xwrite6.cki)=0 v(xdut.xwrite6.data)=0 v(xdut.pull_bl6)=0 v(xdut.pull_blb6)=0
.nodeset v(xdut.xwrite6.keepn)=0 v(xdut.xwrite6.keepp)={0.97*vdd} v(xdut.xwrite6.lat)=0 v(xdut.xwrite6.latb)={vdd} v(xdut.xwrite6.selbl)={vdd}
.nodeset v(xdut.xwrite6.selblb)={vdd} v(xdut.xwrite6.selblbn)={0.04*vdd} v(xdut.xwrite6.selbln)=0
.nodeset v(xdut.xwrite7.ckb)={vdd} v(xdut.xwrite7.cki)=0 v(xdut.xwrite7.data)=0 v(xdut.pull_bl7)=0 v(xdut.pull_blb7)=0
.nodeset v(xdut.xwrite7.keepn)=0 v(xdut.xwrite7.keepp)={0.95*vdd} v(xdut.xwrite7.lat)=0 v(xdut.xwrite7.latb)={vdd} v(xdut.xwrite7.selbl)={vdd}
.nodeset v(xdut.xwrite7.selblb)={vdd} v(xdut.xwrite7.selblbn)={0.03*vdd} v(xdut.xwrite7.selbln)=0
.nodeset v(xdut.xwrite8.ckb)={vdd} v(xdut.xwrite8.cki)=0 v(xdut.xwrite8.data)=0 v(xdut.pull_bl8)=0 v(xdut.pull_blb8)=0
.nodeset v(xdut.xwrite8.keepn)=0 v(xdut.xwrite8.keepp)={vdd} v(xdut.xwrite8.lat)=0 v(xdut.xwrite8.latb)={vdd} v(xdut.xwrite8.selbl)={vdd}
.nodeset v(xdut.xwrite8.selblb)={vdd} v(xdut.xwrite8.selblbn)={0.04*vdd} v(xdut.xwrite8.selbln)=0
.nodeset v(xdut.xwrite9.ckb)={vdd} v(xdut.xwrite9.cki)=0 v(xdut.xwrite9.data)=0 v(xdut.pull_bl9)=0 v(xdut.pull_blb9)=0
.nodeset v(xdut.xwrite9.keepn)=0 v(xdut.xwrite9.keepp)={0.97*vdd} v(xdut.xwrite9.lat)=0 v(xdut.xwrite9.latb)={vdd} v(xdut.xwrite9.selbl)={vdd}
.nodeset v(xdut.xwrite9.selblb)={vdd} v(xdut.xwrite9.selblbn)={0.03*vdd} v(xdut.xwrite9.selbln)=0
.nodeset v(xdut.xsense0.hold)={vdd} v(xdut.xsense0.holdb)=0 v(xdut.xsense0.holdbn)=0 v(xdut.xsense0.holdn)={0.87*vdd} v(xdut.xsense0.outl)=0
.nodeset v(xdut.xsense0.outr)=0 v(xdut.xsense0.resetn)={vdd} v(xdut.xsense0.setn)={vdd} v(xdut.xsense0.top)={0.06*vdd}
.nodeset v(xdut.xsense1.hold)={vdd} v(xdut.xsense1.holdb)=0 v(xdut.xsense1.holdbn)=0 v(xdut.xsense1.holdn)={0.87*vdd} v(xdut.xsense1.outl)=0
.nodeset v(xdut.xsense1.outr)=0 v(xdut.xsense1.resetn)={vdd} v(xdut.xsense1.setn)={vdd} v(xdut.xsense1.top)={0.05*vdd}
.nodeset v(xdut.xsense10.hold)={vdd} v(xdut.xsense10.holdb)=0 v(xdut.xsense10.holdbn)=0 v(xdut.xsense10.holdn)={0.87*vdd} v(xdut.xsense10.outl)=0
.nodeset v(xdut.xsense10.outr)=0 v(xdut.xsense10.resetn)={vdd} v(xdut.xsense10.setn)={vdd} v(xdut.xsense10.top)={0.04*vdd}
.nodeset v(xdut.xsense11.hold)={vdd} v(xdut.xsense11.holdb)=0 v(xdut.xsense11.holdbn)=0 v(xdut.xsense11.holdn)={0.88*vdd} v(xdut.xsense11.outl)=0
.nodeset v(xdut.xsense11.outr)=0 v(xdut.xsense11.resetn)={vdd} v(xdut.xsense11.setn)={vdd} v(xdut.xsense11.top)={0.04*vdd}
.nodeset v(xdut.xsense12.hold)={vdd} v(xdut.xsense12.holdb)=0 v(xdut.xsense12.holdbn)=0 v(xdut.xsense12.holdn)={0.89*vdd} v(xdut.xsense12.outl)=0
.nodeset v(xdut.xsense12.outr)=0 v(xdut.xsense12.resetn)={vdd} v(xdut.xsense12.setn)={vdd} v(xdut.xsense12.top)={0.05*vdd}
.nodeset v(xdut.xsense13.hold)={vdd} v(xdut.xsense13.holdb)=0 v(xdut.xsense13.holdbn)=0 v(xdut.xsense13.holdn)={0.84*vdd} v(xdut.xsense13.outl)=0
.nodeset v(xdut.xsense13.outr)=0 v(xdut.xsense13.resetn)={vdd} v(xdut.xsense13.setn)={vdd} v(xdut.xsense13.top)={0.04*vdd}
.nodeset v(xdut.xsense14.hold)={vdd} v(xdut.xsense14.holdb)=0 v(xdut.xsense14.holdbn)=0 v(xdut.xsense14.holdn)={0.84*vdd} v(xdut.xsense14.outl)=0
.nodeset v(xdut.xsense14.outr)=0 v(xdut.xsense14.resetn)={vdd} v(xdut.xsense14.setn)={vdd} v(xdut.xsense14.top)={0.05*vdd}
.nodeset v(xdut.xsense15.hold)={vdd} v(xdut.xsense15.holdb)=0 v(xdut.xsense15.holdbn)=0 v(xdut.xsense15.holdn)={0.88*vdd} v(xdut.xsense15.outl)=0
.nodeset v(xdut.xsense15.outr)=0 v(xdut.xsense15.resetn)={vdd} v(xdut.xsense15.setn)={vdd} v(xdut.xsense15.top)={0.05*vdd}
.nodeset v(xdut.xsense2.hold)={vdd} v(xdut.xsense2.holdb)=0 v(xdut.xsense2.holdbn)=0 v(xdut.xsense2.holdn)={0.84*vdd} v(xdut.xsense2.outl)=0
.nodeset v(xdut.xsense2.outr)=0 v(xdut.xsense2.resetn)={vdd} v(xdut.xsense2.setn)={vdd} v(xdut.xsense2.top)={0.05*vdd}
.nodeset v(xdut.xsense3.hold)={vdd} v(xdut.xsense3.holdb)=0 v(xdut.xsense3.holdbn)=0 v(xdut.xsense3.holdn)={0.82*vdd} v(xdut.xsense3.outl)=0
.nodeset v(xdut.xsense3.outr)=0 v(xdut.xsense3.resetn)={vdd} v(xdut.xsense3.setn)={vdd} v(xdut.xsense3.top)={0.04*vdd}
.nodeset v(xdut.xsense4.hold)={vdd} v(xdut.xsense4.holdb)=0 v(xdut.xsense4.holdbn)=0 v(xdut.xsense4.holdn)={0.86*vdd} v(xdut.xsense4.outl)=0
.nodeset v(xdut.xsense4.outr)=0 v(xdut.xsense4.resetn)={vdd} v(xdut.xsense4.setn)={vdd} v(xdut.xsense4.top)={0.05*vdd}
.nodeset v(xdut.xsense5.hold)={vdd} v(xdut.xsense5.holdb)=0 v(xdut.xsense5.holdbn)=0 v(xdut.xsense5.holdn)={0.87*vdd} v(xdut.xsense5.outl)=0
.nodeset v(xdut.xsense5.outr)=0 v(xdut.xsense5.resetn)={vdd} v(xdut.xsense5.setn)={vdd} v(xdut.xsense5.top)={0.05*vdd}
.nodeset v(xdut.xsense6.hold)={vdd} v(xdut.xsense6.holdb)=0 v(xdut.xsense6.holdbn)=0 v(xdut.xsense6.holdn)={0.85*vdd} v(xdut.xsense6.outl)=0
.nodeset v(xdut.xsense6.outr)=0 v(xdut.xsense6.resetn)={vdd} v(xdut.xsense6.setn)={vdd} v(xdut.xsense6.top)={0.05*vdd}
.nodeset v(xdut.xsense7.hold)={vdd} v(xdut.xsense7.holdb)=0 v(xdut.xsense7.holdbn)=0 v(xdut.xsense7.holdn)={0.86*vdd} v(xdut.xsense7.outl)=0
.nodeset v(xdut.xsense7.outr)=0 v(xdut.xsense7.resetn)={vdd} v(xdut.xsense7.setn)={vdd} v(xdut.xsense7.top)={0.05*vdd}
.nodeset v(xdut.xsense8.hold)={vdd} v(xdut.xsense8.holdb)=0 v(xdut.xsense8.holdbn)=0 v(xdut.xsense8.holdn)={0.82*vdd} v(xdut.xsense8.outl)=0
.nodeset v(xdut.xsense8.outr)=0 v(xdut.xsense8.resetn)={vdd} v(xdut.xsense8.setn)={vdd} v(xdut.xsense8.top)={0.05*vdd}
.nodeset v(xdut.xsense9.hold)={vdd} v(xdut.xsense9.holdb)=0 v(xdut.xsense9.holdbn)=0 v(xdut.xsense9.holdn)={0.85*vdd} v(xdut.xsense9.outl)=0
.nodeset v(xdut.xsense9.outr)=0 v(xdut.xsense9.resetn)={vdd} v(xdut.xsense9.setn)={vdd} v(xdut.xsense9.top)={0.05*vdd}
