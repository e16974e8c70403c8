* A die of a whole-macro test deck: kit buffers ahead of the macro, for make margining-die.
* Written here, not taken from that deck: the deck drove each of the macro's 28 inputs through an
* sg13g2_buf_2 and loaded each of its 18 outputs with an sg13g2_buf_1, all placed ahead of the
* macro, so the cells drew their mismatch after these 184 devices. Here the buffers sit on a
* supply of their own with their inputs low and drive nothing, so that they take the same draws
* and leave the power-up unchanged. The start-up benches read {pdk_root} as the kit's root.
.include {pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vdie_buffers die_vdd 0 {vdd}
rdie_inputs die_in 0 1k
xdie_in_pwr_en die_pwr_en_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_clk die_clk_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_cs die_cs_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_we die_we_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_a0 die_a0_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_a1 die_a1_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_a2 die_a2_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_a3 die_a3_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_d0 die_d0_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_d1 die_d1_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_d2 die_d2_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_d3 die_d3_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_d4 die_d4_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_d5 die_d5_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_d6 die_d6_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_d7 die_d7_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_d8 die_d8_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_d9 die_d9_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_d10 die_d10_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_d11 die_d11_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_d12 die_d12_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_d13 die_d13_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_d14 die_d14_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_d15 die_d15_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_clear die_clear_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_margin_en die_margin_en_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_margin_pol die_margin_pol_out die_in die_vdd 0 sg13g2_buf_2
xdie_in_wl_all die_wl_all_out die_in die_vdd 0 sg13g2_buf_2
xdie_load_q0 die_q0_load die_in die_vdd 0 sg13g2_buf_1
xdie_load_q1 die_q1_load die_in die_vdd 0 sg13g2_buf_1
xdie_load_q2 die_q2_load die_in die_vdd 0 sg13g2_buf_1
xdie_load_q3 die_q3_load die_in die_vdd 0 sg13g2_buf_1
xdie_load_q4 die_q4_load die_in die_vdd 0 sg13g2_buf_1
xdie_load_q5 die_q5_load die_in die_vdd 0 sg13g2_buf_1
xdie_load_q6 die_q6_load die_in die_vdd 0 sg13g2_buf_1
xdie_load_q7 die_q7_load die_in die_vdd 0 sg13g2_buf_1
xdie_load_q8 die_q8_load die_in die_vdd 0 sg13g2_buf_1
xdie_load_q9 die_q9_load die_in die_vdd 0 sg13g2_buf_1
xdie_load_q10 die_q10_load die_in die_vdd 0 sg13g2_buf_1
xdie_load_q11 die_q11_load die_in die_vdd 0 sg13g2_buf_1
xdie_load_q12 die_q12_load die_in die_vdd 0 sg13g2_buf_1
xdie_load_q13 die_q13_load die_in die_vdd 0 sg13g2_buf_1
xdie_load_q14 die_q14_load die_in die_vdd 0 sg13g2_buf_1
xdie_load_q15 die_q15_load die_in die_vdd 0 sg13g2_buf_1
xdie_load_ready die_ready_load die_in die_vdd 0 sg13g2_buf_1
xdie_load_mid die_mid_load die_in die_vdd 0 sg13g2_buf_1
