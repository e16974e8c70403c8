.subckt keyram_margin VDD VDDA VSS MARGIN_EN MARGIN_POL WLTAP
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15

* tap gate decode
xenable_b_p ENABLE_B MARGIN_EN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xenable_b_n ENABLE_B MARGIN_EN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xenable_p ENABLE ENABLE_B VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ 16 column gates
xenable_n ENABLE ENABLE_B VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xpol_b_p POL_B MARGIN_POL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpol_b_n POL_B MARGIN_POL VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xtap_true_pa TAP_TRUE_B MARGIN_EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_true_pb TAP_TRUE_B MARGIN_POL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_true_na TAP_TRUE_B MARGIN_EN TRUE_STACK VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_true_nb TRUE_STACK MARGIN_POL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_comp_pa TAP_COMP_B MARGIN_EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_comp_pb TAP_COMP_B POL_B VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_comp_na TAP_COMP_B MARGIN_EN COMP_STACK VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_comp_nb COMP_STACK POL_B VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_true_ip TAP_TRUE TAP_TRUE_B VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_true_in TAP_TRUE TAP_TRUE_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xtap_comp_ip TAP_COMP TAP_COMP_B VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_comp_in TAP_COMP TAP_COMP_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* divider
* The skew acts through both access devices of a cell, in weak inversion while the cells decide:
* the one on the high bitline pulls its node up, the one on the tapped bitline pulls its node
* down, and each one's threshold mismatch (23 mV sigma) scales its share. m = 0.85 with k = 0.30
* gives the high side a larger share than m = 0.725 with k = 0.15 did, and with the tracking
* device below a lower flagged share at tt for the same coverage on the dice run. The cells decide
* at a lower VDDA at fast NMOS, so from fixed fractions of VDDA the pull would grow from ss to ff,
* and the tracking device takes that back. Unloaded and without the tracking device the taps sit
* at the length ratios, counting the enable stack and bypass as 5.9 um of the bottom segment. The
* string is 6.3 kohm until the detector trips, so that decided cells' read current moves the
* bitline tap little while the others decide. Retune the flagged share by k and the tracking
* device together, the corner spread by the tracking device.
xdiv_top VDDA WLTAP VSS rppd w=2u l=7.20u b=0  $ m = 0.85
xdiv_mid WLTAP BLTAP VSS rppd w=2u l=26.40u b=0
xdiv_bottom BLTAP DIV_FOOT VSS rppd w=2u l=8.50u b=0  $ k = 0.30

* corner tracking
* An NMOS across the middle segment, its gate at a fixed 0.6 of ENABLE (VDD in the mode), narrows
* the gap between the taps by its own conductance. Its gate-source voltage is about 0.6 V while
* the cells decide, above its threshold, so it conducts more at fast NMOS than at typical and less
* at slow NMOS, by less than a device near its threshold would: it lowers the skew where the
* faster access devices raise it and leaves enough at ff for cells with a slow tapped access
* device, while the taps at ss stay further apart than at tt. At this width it draws the taps
* together at every corner (at a VDDA of 0.35 V, m = 0.81 and k = 0.37 at ss, 0.79 and 0.41 at
* tt, 0.78 and 0.46 at ff). Same device type and channel length as the cells' pull-downs, so it
* follows their corner. Its gate follows VDD, so margining is specified at 1.2 V and 27 C. The
* bias string runs from ENABLE and draws nothing with the mode off.
xdiv_track_top ENABLE DIV_TRACK_GATE VSS rppd w=1u l=60.84u b=0  $ string 40 kohm, 30 uA
xdiv_track_bottom DIV_TRACK_GATE VSS VSS rppd w=1u l=91.26u b=0  $ gate at 0.6 ENABLE
xdiv_track WLTAP DIV_TRACK_GATE BLTAP VSS sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ sets the tt share against ff and ss

* enable stack
* Two short narrow devices in series keep the divider's off current near 4 nA at ff, 125 C,
* against 10 nA; one device alone lets through about 16 nA.
* Longer channels leak more here because of the halo implant. The stack is 5.9 um of the 14.4 um
* of the bottom segment, so k falls a little at fast NMOS, against the tracking device, which is
* sized with it.
xdiv_en_a DIV_FOOT MARGIN_EN DIV_STACK VSS sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ 0.7 kohm on
xdiv_en_b DIV_STACK MARGIN_EN DIV_LIMIT VSS sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* current limit
* Above the trip the limit segment comes in series, so that the string draws at most about 155 uA
* at 1.32 V, and with the tracking bias's 33 uA the mode stays under 200 uA.
xdiv_limit DIV_LIMIT VSS VSS rppd w=2u l=16.7u b=0  $ 2.2 kohm
xdiv_bypass DIV_LIMIT STIFF VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u  $ 0.1 kohm

* vdda detector
* STIFF is high in the mode while VDDA is below the trip, 0.77 V at tt and 1.2 V, past the WL_ALL
* release near 0.55 V. The trip cannot rise above VDD less a PMOS threshold, and at ss, -40 C
* and 1.08 V it comes down to 0.58 V.
xdetect_pa DETECT_STACK ENABLE_B VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xdetect_pb DETECT VDDA DETECT_STACK VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xdetect_na DETECT VDDA VSS VSS sg13_lv_nmos w=0.3u l=6u as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ weak, sets the trip high
xdetect_nb DETECT ENABLE_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xdetect_ip DETECT_B DETECT VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xdetect_in DETECT_B DETECT VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xstiff_p STIFF DETECT_B VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xstiff_n STIFF DETECT_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* rails
* Both bitlines of a column are driven through equal gates in margining, one from
* VDDA and one from the bitline tap. A precharge PMOS on the high side would lag
* VDDA by a threshold while the cells decide and swamp the skew. Outside the mode
* each rail rests on VDDA, so the column gates see no voltage across them.
xrail_bl_tap_p RAIL_BL TAP_TRUE_B BLTAP VDDA sg13_lv_pmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u  $ 16 columns
xrail_bl_tap_n RAIL_BL TAP_TRUE BLTAP VSS sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xrail_bl_high_p RAIL_BL TAP_TRUE VDDA VDDA sg13_lv_pmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xrail_bl_high_n RAIL_BL TAP_TRUE_B VDDA VSS sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xrail_blb_tap_p RAIL_BLB TAP_COMP_B BLTAP VDDA sg13_lv_pmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xrail_blb_tap_n RAIL_BLB TAP_COMP BLTAP VSS sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xrail_blb_high_p RAIL_BLB TAP_COMP VDDA VDDA sg13_lv_pmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xrail_blb_high_n RAIL_BLB TAP_COMP_B VDDA VSS sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* column gates
* Each is a transmission gate. The NMOS half conducts while VDDA is still below a
* PMOS threshold, which is where the cells decide.

* true side
xtap_bl0_p BL0 ENABLE_B RAIL_BL VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl0_n BL0 ENABLE RAIL_BL VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl1_p BL1 ENABLE_B RAIL_BL VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl1_n BL1 ENABLE RAIL_BL VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl2_p BL2 ENABLE_B RAIL_BL VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl2_n BL2 ENABLE RAIL_BL VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl3_p BL3 ENABLE_B RAIL_BL VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl3_n BL3 ENABLE RAIL_BL VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl4_p BL4 ENABLE_B RAIL_BL VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl4_n BL4 ENABLE RAIL_BL VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl5_p BL5 ENABLE_B RAIL_BL VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl5_n BL5 ENABLE RAIL_BL VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl6_p BL6 ENABLE_B RAIL_BL VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl6_n BL6 ENABLE RAIL_BL VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl7_p BL7 ENABLE_B RAIL_BL VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl7_n BL7 ENABLE RAIL_BL VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl8_p BL8 ENABLE_B RAIL_BL VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl8_n BL8 ENABLE RAIL_BL VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl9_p BL9 ENABLE_B RAIL_BL VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl9_n BL9 ENABLE RAIL_BL VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl10_p BL10 ENABLE_B RAIL_BL VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl10_n BL10 ENABLE RAIL_BL VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl11_p BL11 ENABLE_B RAIL_BL VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl11_n BL11 ENABLE RAIL_BL VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl12_p BL12 ENABLE_B RAIL_BL VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl12_n BL12 ENABLE RAIL_BL VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl13_p BL13 ENABLE_B RAIL_BL VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl13_n BL13 ENABLE RAIL_BL VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl14_p BL14 ENABLE_B RAIL_BL VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl14_n BL14 ENABLE RAIL_BL VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl15_p BL15 ENABLE_B RAIL_BL VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_bl15_n BL15 ENABLE RAIL_BL VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* complement side
xtap_blb0_p BLB0 ENABLE_B RAIL_BLB VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb0_n BLB0 ENABLE RAIL_BLB VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb1_p BLB1 ENABLE_B RAIL_BLB VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb1_n BLB1 ENABLE RAIL_BLB VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb2_p BLB2 ENABLE_B RAIL_BLB VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb2_n BLB2 ENABLE RAIL_BLB VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb3_p BLB3 ENABLE_B RAIL_BLB VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb3_n BLB3 ENABLE RAIL_BLB VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb4_p BLB4 ENABLE_B RAIL_BLB VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb4_n BLB4 ENABLE RAIL_BLB VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb5_p BLB5 ENABLE_B RAIL_BLB VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb5_n BLB5 ENABLE RAIL_BLB VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb6_p BLB6 ENABLE_B RAIL_BLB VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb6_n BLB6 ENABLE RAIL_BLB VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb7_p BLB7 ENABLE_B RAIL_BLB VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb7_n BLB7 ENABLE RAIL_BLB VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb8_p BLB8 ENABLE_B RAIL_BLB VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb8_n BLB8 ENABLE RAIL_BLB VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb9_p BLB9 ENABLE_B RAIL_BLB VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb9_n BLB9 ENABLE RAIL_BLB VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb10_p BLB10 ENABLE_B RAIL_BLB VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb10_n BLB10 ENABLE RAIL_BLB VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb11_p BLB11 ENABLE_B RAIL_BLB VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb11_n BLB11 ENABLE RAIL_BLB VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb12_p BLB12 ENABLE_B RAIL_BLB VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb12_n BLB12 ENABLE RAIL_BLB VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb13_p BLB13 ENABLE_B RAIL_BLB VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb13_n BLB13 ENABLE RAIL_BLB VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb14_p BLB14 ENABLE_B RAIL_BLB VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb14_n BLB14 ENABLE RAIL_BLB VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb15_p BLB15 ENABLE_B RAIL_BLB VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtap_blb15_n BLB15 ENABLE RAIL_BLB VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends keyram_margin
