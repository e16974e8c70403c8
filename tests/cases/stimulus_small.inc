* a cut-down start-up stimulus for the edits of the start-up bench
.include powerup_controls.inc
.tran 1n {stop} 0 5n
vsupply vdd 0 pwl(0 0 10n {vdd})
rd0 d0 0 500
rd1 d1 0 500
rpull_bl0 pull_bl0 0 500
rpull_blb0 pull_blb0 0 500
xcore vdd 0 pwr_en mid rdy_raw clear margin_en margin_pol wl_all
+ ck wlen keyram_core
* the clock is stopped, so the replica column that times reads is left out
xcontrol vdd 0 clk cs we pwr_en rdy_raw clear margin_en 0
+ ck pcbl pcblb eq_n wlen rwl sae wen ready keyram_control
cmid mid 0 10f
