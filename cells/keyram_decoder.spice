.subckt keyram_decoder_inv a y vdd vss wn=0.5u wp=1u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
.ends keyram_decoder_inv

.subckt keyram_decoder_nand2 a b y vdd vss wn=0.8u wp=0.8u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
.ends keyram_decoder_nand2

.subckt keyram_decoder_nor2 a b y vdd vss wn=0.5u wp=1.2u
xpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
xpb y b mid vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
.ends keyram_decoder_nor2

* y = not (a or b or c)
.subckt keyram_decoder_nor3 a b c y vdd vss wn=0.3u wp=1.2u
xpa upper a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
xpb lower b upper vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
xpc y c lower vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
xnc y c vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
.ends keyram_decoder_nor3

* y = not ((a and b) or c)
.subckt keyram_decoder_aoi21 a b c y vdd vss wn=0.6u wp=1.2u
xpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
xpb mid b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
xpc y c mid vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
xna y a stack vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
xnb stack b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
xnc y c vss vss sg13_lv_nmos w={wn/2} l=0.13u as={wn/2*0.3u} ad={wn/2*0.3u} ps={2*(wn/2+0.3u)} pd={2*(wn/2+0.3u)}
.ends keyram_decoder_aoi21

* y = not ((a and b and c) or d)
.subckt keyram_decoder_aoi31 a b c d y vdd vss wn=0.9u wp=1.2u
xpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
xpb mid b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
xpc mid c vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
xpd y d mid vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
xna y c upper vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
xnb upper b lower vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
xnc lower a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
xnd y d vss vss sg13_lv_nmos w={wn/3} l=0.13u as={wn/3*0.3u} ad={wn/3*0.3u} ps={2*(wn/3+0.3u)} pd={2*(wn/3+0.3u)}
.ends keyram_decoder_aoi31

* transparent while open is high, keeper off meanwhile
.subckt keyram_decoder_latch d open open_b q q_b vdd vss
* pass gate and inverters, small loads only
xpass_n store open d vss sg13_lv_nmos w=0.4u l=0.13u as={0.4u*0.3u} ad={0.4u*0.3u} ps={2*(0.4u+0.3u)} pd={2*(0.4u+0.3u)}
xpass_p store open_b d vdd sg13_lv_pmos w=0.4u l=0.13u as={0.4u*0.3u} ad={0.4u*0.3u} ps={2*(0.4u+0.3u)} pd={2*(0.4u+0.3u)}
xfwd_p q_b store vdd vdd sg13_lv_pmos w=0.8u l=0.13u as={0.8u*0.3u} ad={0.8u*0.3u} ps={2*(0.8u+0.3u)} pd={2*(0.8u+0.3u)}
xfwd_n q_b store vss vss sg13_lv_nmos w=0.4u l=0.13u as={0.4u*0.3u} ad={0.4u*0.3u} ps={2*(0.4u+0.3u)} pd={2*(0.4u+0.3u)}
xout_p q q_b vdd vdd sg13_lv_pmos w=1u l=0.13u as={1u*0.3u} ad={1u*0.3u} ps={2*(1u+0.3u)} pd={2*(1u+0.3u)}
xout_n q q_b vss vss sg13_lv_nmos w=0.5u l=0.13u as={0.5u*0.3u} ad={0.5u*0.3u} ps={2*(0.5u+0.3u)} pd={2*(0.5u+0.3u)}

* keeper, minimum width
xkeep_p1 keep_p q_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as={0.3u*0.3u} ad={0.3u*0.3u} ps={2*(0.3u+0.3u)} pd={2*(0.3u+0.3u)}
xkeep_p2 store open keep_p vdd sg13_lv_pmos w=0.3u l=0.13u as={0.3u*0.3u} ad={0.3u*0.3u} ps={2*(0.3u+0.3u)} pd={2*(0.3u+0.3u)}
xkeep_n2 store open_b keep_n vss sg13_lv_nmos w=0.3u l=0.13u as={0.3u*0.3u} ad={0.3u*0.3u} ps={2*(0.3u+0.3u)} pd={2*(0.3u+0.3u)}
xkeep_n1 keep_n q_b vss vss sg13_lv_nmos w=0.3u l=0.13u as={0.3u*0.3u} ad={0.3u*0.3u} ps={2*(0.3u+0.3u)} pd={2*(0.3u+0.3u)}
.ends keyram_decoder_latch

* long-channel stage, about 0.2 ns
.subckt keyram_decoder_hold a y vdd vss
xslow_p slow a vdd vdd sg13_lv_pmos w=0.3u l=0.8u as={0.3u*0.3u} ad={0.3u*0.3u} ps={2*(0.3u+0.3u)} pd={2*(0.3u+0.3u)}
xslow_n slow a vss vss sg13_lv_nmos w=0.15u l=0.8u as={0.15u*0.3u} ad={0.15u*0.3u} ps={2*(0.15u+0.3u)} pd={2*(0.15u+0.3u)}
xsharp_p y slow vdd vdd sg13_lv_pmos w=0.6u l=0.13u as={0.6u*0.3u} ad={0.6u*0.3u} ps={2*(0.6u+0.3u)} pd={2*(0.6u+0.3u)}
xsharp_n y slow vss vss sg13_lv_nmos w=0.3u l=0.13u as={0.3u*0.3u} ad={0.3u*0.3u} ps={2*(0.3u+0.3u)} pd={2*(0.3u+0.3u)}
.ends keyram_decoder_hold

.subckt keyram_decoder_driver select_b wl vwl vdd vss
xselect select_b select vdd vss keyram_decoder_inv wn=0.3u wp=0.4u

* wordline rise, 32 access gates
xpull_up wl select_b vwl vwl sg13_lv_pmos w=2u l=0.13u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}
xpull_down wl select_b vss vss sg13_lv_nmos w=0.8u l=0.13u as={0.8u*0.3u} ad={0.8u*0.3u} ps={2*(0.8u+0.3u)} pd={2*(0.8u+0.3u)}

* carries the tap level, off otherwise
xlift vwl select wl vss sg13_lv_nmos w=0.6u l=0.13u as={0.6u*0.3u} ad={0.6u*0.3u} ps={2*(0.6u+0.3u)} pd={2*(0.6u+0.3u)}
.ends keyram_decoder_driver

.subckt keyram_decoder VDD VSS CK A0 A1 A2 A3 WLEN WL_ALL CLEAR MARGIN_EN PWR_EN WLTAP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15

* address latches
* They open only when CK and WLEN are both low, so that the next address cannot reach the
* predecoders before WLEN has fallen at the end of an access.
xopen CK WLEN open VDD VSS keyram_decoder_nor2 wn=0.6u wp=2.4u
xopen_b open open_b VDD VSS keyram_decoder_inv wn=0.6u wp=1.2u

* CK lags the CLK pin by the clock buffer (0.15 ns at ss), so the address is delayed
* by one slow stage to keep the hold time at the pins negative.
xhold0 A0 delayed0 VDD VSS keyram_decoder_hold
xhold1 A1 delayed1 VDD VSS keyram_decoder_hold
xhold2 A2 delayed2 VDD VSS keyram_decoder_hold
xhold3 A3 delayed3 VDD VSS keyram_decoder_hold

xlatch0 delayed0 open open_b address0 address0_b VDD VSS keyram_decoder_latch
xlatch1 delayed1 open open_b address1 address1_b VDD VSS keyram_decoder_latch
xlatch2 delayed2 open open_b address2 address2_b VDD VSS keyram_decoder_latch
xlatch3 delayed3 open open_b address3 address3_b VDD VSS keyram_decoder_latch

* clear hold, set by CLEAR and reset when PWR_EN rises
* Every row stays selected from CLEAR until PWR_EN, so that the wordlines can follow VWL down
* slowly after CLEAR falls.
xhold_b CLEAR hold hold_b VDD VSS keyram_decoder_nor2 wn=0.3u wp=0.6u
xhold PWR_EN hold_b hold VDD VSS keyram_decoder_nor2 wn=0.3u wp=0.6u

* all rows on for WL_ALL or the clear hold, eight predecoder loads
xforce_b WL_ALL hold force_b VDD VSS keyram_decoder_nor2 wn=0.5u wp=1.2u
xforce force_b force VDD VSS keyram_decoder_inv wn=1u wp=2u

* low predecoder, gated by WLEN, four rows per line
xlow0_b address0_b address1_b WLEN force low0_b VDD VSS keyram_decoder_aoi31
xlow1_b address0 address1_b WLEN force low1_b VDD VSS keyram_decoder_aoi31
xlow2_b address0_b address1 WLEN force low2_b VDD VSS keyram_decoder_aoi31
xlow3_b address0 address1 WLEN force low3_b VDD VSS keyram_decoder_aoi31
xlow0 low0_b low0 VDD VSS keyram_decoder_inv wn=1u wp=2u
xlow1 low1_b low1 VDD VSS keyram_decoder_inv wn=1u wp=2u
xlow2 low2_b low2 VDD VSS keyram_decoder_inv wn=1u wp=2u
xlow3 low3_b low3 VDD VSS keyram_decoder_inv wn=1u wp=2u

* high predecoder, off the access path
xhigh0_b address2_b address3_b force high0_b VDD VSS keyram_decoder_aoi21
xhigh1_b address2 address3_b force high1_b VDD VSS keyram_decoder_aoi21
xhigh2_b address2_b address3 force high2_b VDD VSS keyram_decoder_aoi21
xhigh3_b address2 address3 force high3_b VDD VSS keyram_decoder_aoi21
xhigh0 high0_b high0 VDD VSS keyram_decoder_inv wn=0.6u wp=1.2u
xhigh1 high1_b high1 VDD VSS keyram_decoder_inv wn=0.6u wp=1.2u
xhigh2 high2_b high2 VDD VSS keyram_decoder_inv wn=0.6u wp=1.2u
xhigh3 high3_b high3 VDD VSS keyram_decoder_inv wn=0.6u wp=1.2u

* row select, sized for the driver input
xrow0 low0 high0 row0_b VDD VSS keyram_decoder_nand2 wn=0.8u wp=0.6u
xrow1 low1 high0 row1_b VDD VSS keyram_decoder_nand2 wn=0.8u wp=0.6u
xrow2 low2 high0 row2_b VDD VSS keyram_decoder_nand2 wn=0.8u wp=0.6u
xrow3 low3 high0 row3_b VDD VSS keyram_decoder_nand2 wn=0.8u wp=0.6u
xrow4 low0 high1 row4_b VDD VSS keyram_decoder_nand2 wn=0.8u wp=0.6u
xrow5 low1 high1 row5_b VDD VSS keyram_decoder_nand2 wn=0.8u wp=0.6u
xrow6 low2 high1 row6_b VDD VSS keyram_decoder_nand2 wn=0.8u wp=0.6u
xrow7 low3 high1 row7_b VDD VSS keyram_decoder_nand2 wn=0.8u wp=0.6u
xrow8 low0 high2 row8_b VDD VSS keyram_decoder_nand2 wn=0.8u wp=0.6u
xrow9 low1 high2 row9_b VDD VSS keyram_decoder_nand2 wn=0.8u wp=0.6u
xrow10 low2 high2 row10_b VDD VSS keyram_decoder_nand2 wn=0.8u wp=0.6u
xrow11 low3 high2 row11_b VDD VSS keyram_decoder_nand2 wn=0.8u wp=0.6u
xrow12 low0 high3 row12_b VDD VSS keyram_decoder_nand2 wn=0.8u wp=0.6u
xrow13 low1 high3 row13_b VDD VSS keyram_decoder_nand2 wn=0.8u wp=0.6u
xrow14 low2 high3 row14_b VDD VSS keyram_decoder_nand2 wn=0.8u wp=0.6u
xrow15 low3 high3 row15_b VDD VSS keyram_decoder_nand2 wn=0.8u wp=0.6u

* wordline drivers on VWL
* Their PMOS wells sit on VWL so that they still conduct when VWL is at WLTAP. The gates
* swing from VDD, which keeps an unselected driver hard off in that mode.
xdrive0 row0_b WL0 VWL VDD VSS keyram_decoder_driver
xdrive1 row1_b WL1 VWL VDD VSS keyram_decoder_driver
xdrive2 row2_b WL2 VWL VDD VSS keyram_decoder_driver
xdrive3 row3_b WL3 VWL VDD VSS keyram_decoder_driver
xdrive4 row4_b WL4 VWL VDD VSS keyram_decoder_driver
xdrive5 row5_b WL5 VWL VDD VSS keyram_decoder_driver
xdrive6 row6_b WL6 VWL VDD VSS keyram_decoder_driver
xdrive7 row7_b WL7 VWL VDD VSS keyram_decoder_driver
xdrive8 row8_b WL8 VWL VDD VSS keyram_decoder_driver
xdrive9 row9_b WL9 VWL VDD VSS keyram_decoder_driver
xdrive10 row10_b WL10 VWL VDD VSS keyram_decoder_driver
xdrive11 row11_b WL11 VWL VDD VSS keyram_decoder_driver
xdrive12 row12_b WL12 VWL VDD VSS keyram_decoder_driver
xdrive13 row13_b WL13 VWL VDD VSS keyram_decoder_driver
xdrive14 row14_b WL14 VWL VDD VSS keyram_decoder_driver
xdrive15 row15_b WL15 VWL VDD VSS keyram_decoder_driver

* wordline supply select
* VWL comes from VDD, from WLTAP while MARGIN_EN is high outside the clear hold, or from the
* slow sink while the hold outlasts CLEAR. The gates are chained so that the supply switch is
* off before the tap or the sink turns on and back on only after both are off, because WLTAP
* must never be shorted to VDD and VDD must not reach a forced row after the release.
xclear_b CLEAR clear_b VDD VSS keyram_decoder_inv wn=0.3u wp=0.6u
xrelease_b hold clear_b release_b VDD VSS keyram_decoder_nand2 wn=0.4u wp=0.4u
xrelease release_b release VDD VSS keyram_decoder_inv wn=0.3u wp=0.6u
xtap_b MARGIN_EN hold_b tap_b VDD VSS keyram_decoder_nand2 wn=0.4u wp=0.4u
xtap tap_b tap VDD VSS keyram_decoder_inv wn=0.3u wp=0.6u
xsupply_ok tap release supply_ok VDD VSS keyram_decoder_nor2 wn=0.3u wp=0.6u

xgate_tap tap gate_supply gate_tap VDD VSS keyram_decoder_nand2 wn=0.6u wp=0.6u
xtap_on gate_tap tap_on VDD VSS keyram_decoder_inv wn=0.4u wp=0.8u
xgate_sink release gate_supply gate_sink VDD VSS keyram_decoder_nand2 wn=0.4u wp=0.4u
xsink_on gate_sink sink_on VDD VSS keyram_decoder_inv wn=0.3u wp=0.6u

* The supply comes back only after the forced rows have let go of VWL. The force path is five
* gates, so the sink's turn-off is seen through four slow stages.
xsink_late1 sink_on sink_late1 VDD VSS keyram_decoder_hold
xsink_late2 sink_late1 sink_late2 VDD VSS keyram_decoder_hold
xsink_late3 sink_late2 sink_late3 VDD VSS keyram_decoder_hold
xsink_late4 sink_late3 sink_late VDD VSS keyram_decoder_hold
xbusy tap_on sink_on sink_late busy_b VDD VSS keyram_decoder_nor3
xgate_supply supply_ok busy_b gate_supply VDD VSS keyram_decoder_nand2 wn=0.6u wp=0.6u

* wide for all rows on during clear
xsupply VWL gate_supply VDD VDD sg13_lv_pmos w=6u l=0.13u as={6u*0.3u} ad={6u*0.3u} ps={2*(6u+0.3u)} pd={2*(6u+0.3u)}

* The PMOS alone is nearly off from a 0.45 V tap at ss, so an NMOS in parallel carries the
* tap current. The driver has the same NMOS for the wordline.
xtap_pass VWL gate_tap WLTAP VWL sg13_lv_pmos w=2u l=0.13u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}
xtap_lift VWL tap_on WLTAP VSS sg13_lv_nmos w=2u l=0.13u as={2u*0.3u} ad={2u*0.3u} ps={2*(2u+0.3u)} pd={2*(2u+0.3u)}

* slow sink
* A fast wordline fall couples every cell node below ground by about 0.2 V, and the nodes leak
* back unequally. The long channel lets VWL, and every forced row with it, fall over about
* 100 ns, so the nodes stay on their grounded bitlines until the access devices are off.
xsink VWL sink_on VSS VSS sg13_lv_nmos w=0.15u l=4u as={0.15u*0.3u} ad={0.15u*0.3u} ps={2*(0.15u+0.3u)} pd={2*(0.15u+0.3u)}

.ends keyram_decoder
