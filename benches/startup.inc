* array side of the macro with its control block: clear, then a normal or a skewed power-up
* clock stopped; margin_en and margin_pol (0 or 1) come from the deck that includes this

* power-up controls shared by every start-up bench
.include powerup_controls.inc
.tran 1n {stop} 0 5n

* The supply comes up in the first 10 ns with every node at 0 V, as on a chip, so that no
* latch is set by an operating point.
vsupply vdd 0 pwl(0 0 10n {vdd})

* clear from the start, released at 40 ns; PWR_EN after the wordlines have settled at ground
vclear clear_in 0 pwl(0 0 10n {vdd} 40n {vdd} 41n 0)
vpwr pwr_en_in 0 pwl(0 0 300n 0 301n {vdd})

vmargin_pol margin_pol_in 0 pwl(0 0 10n {margin_pol*vdd})

* source impedance of the driving logic
rclear clear_in clear 500
rpwr pwr_en_in pwr_en 500
rwl_all wl_all_in wl_all 500
rmargin_en margin_en_in margin_en 500
rmargin_pol margin_pol_in margin_pol 500
rclk clk 0 200
rcs cs 0 500
rwe we 0 500
ra0 a0 0 500
ra1 a1 0 500
ra2 a2 0 500
ra3 a3 0 500
rd0 d0 0 500
rd1 d1 0 500
rd2 d2 0 500
rd3 d3 0 500
rd4 d4 0 500
rd5 d5 0 500
rd6 d6 0 500
rd7 d7 0 500
rd8 d8 0 500
rd9 d9 0 500
rd10 d10 0 500
rd11 d11 0 500
rd12 d12 0 500
rd13 d13 0 500
rd14 d14 0 500
rd15 d15 0 500

* outputs of the write drivers, low outside a write
rpull_bl0 pull_bl0 0 500
rpull_bl1 pull_bl1 0 500
rpull_bl2 pull_bl2 0 500
rpull_bl3 pull_bl3 0 500
rpull_bl4 pull_bl4 0 500
rpull_bl5 pull_bl5 0 500
rpull_bl6 pull_bl6 0 500
rpull_bl7 pull_bl7 0 500
rpull_bl8 pull_bl8 0 500
rpull_bl9 pull_bl9 0 500
rpull_bl10 pull_bl10 0 500
rpull_bl11 pull_bl11 0 500
rpull_bl12 pull_bl12 0 500
rpull_bl13 pull_bl13 0 500
rpull_bl14 pull_bl14 0 500
rpull_bl15 pull_bl15 0 500
rpull_blb0 pull_blb0 0 500
rpull_blb1 pull_blb1 0 500
rpull_blb2 pull_blb2 0 500
rpull_blb3 pull_blb3 0 500
rpull_blb4 pull_blb4 0 500
rpull_blb5 pull_blb5 0 500
rpull_blb6 pull_blb6 0 500
rpull_blb7 pull_blb7 0 500
rpull_blb8 pull_blb8 0 500
rpull_blb9 pull_blb9 0 500
rpull_blb10 pull_blb10 0 500
rpull_blb11 pull_blb11 0 500
rpull_blb12 pull_blb12 0 500
rpull_blb13 pull_blb13 0 500
rpull_blb14 pull_blb14 0 500
rpull_blb15 pull_blb15 0 500

xcore vdd 0 pwr_en mid rdy_raw clear margin_en margin_pol wl_all
+ ck wlen pcbl pcblb eq_n sae a0 a1 a2 a3
+ pull_bl0 pull_bl1 pull_bl2 pull_bl3 pull_bl4 pull_bl5 pull_bl6 pull_bl7 pull_bl8 pull_bl9 pull_bl10 pull_bl11 pull_bl12 pull_bl13 pull_bl14 pull_bl15
+ pull_blb0 pull_blb1 pull_blb2 pull_blb3 pull_blb4 pull_blb5 pull_blb6 pull_blb7 pull_blb8 pull_blb9 pull_blb10 pull_blb11 pull_blb12 pull_blb13 pull_blb14 pull_blb15
+ dil0 dil1 dil2 dil3 dil4 dil5 dil6 dil7 dil8 dil9 dil10 dil11 dil12 dil13 dil14 dil15
+ dir0 dir1 dir2 dir3 dir4 dir5 dir6 dir7 dir8 dir9 dir10 dir11 dir12 dir13 dir14 dir15 keyram_core

* the clock is stopped, so the replica column that times reads is left out
xcontrol vdd 0 clk cs we pwr_en rdy_raw clear margin_en 0
+ ck pcbl pcblb eq_n wlen rwl sae wen ready keyram_control

* pin loads, with the wiring from the sequencer on the control inputs
cmid mid 0 10f
cready ready 0 10f
cclear clear 0 50f
cpwr_en pwr_en 0 50f
cwl_all wl_all 0 50f
cmargin_en margin_en 0 50f
cmargin_pol margin_pol 0 50f

* skewed power-up, as the sequencer runs it: WL_ALL and MARGIN_EN high through the clear,
* WL_ALL low once MID is high, MARGIN_EN low about 30 ns later. Two NOR gates of kit devices
* stand for the sequencer's outputs; mode_off is high in a normal power-up. They come after
* the macro, so that they take no mismatch draw ahead of its cells.
vmode_off mode_off 0 pwl(0 0 10n {(1-margin_en)*vdd})
xwl_all_pa wl_all_stack mid vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xwl_all_pb wl_all_in mode_off wl_all_stack vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xwl_all_na wl_all_in mid 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xwl_all_nb wl_all_in mode_off 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
rmid_late mid mid_late 60k
cmid_late mid_late 0 0.5p
xmargin_en_pa margin_en_stack mid_late vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmargin_en_pb margin_en_in mode_off margin_en_stack vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmargin_en_na margin_en_in mid_late 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmargin_en_nb margin_en_in mode_off 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
