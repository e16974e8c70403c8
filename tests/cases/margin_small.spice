* a cut-down margin block for the divider edits of the start-up bench
.subckt keyram_margin VDD VDDA VSS MARGIN_EN MARGIN_POL WLTAP BL0 BLB0
xdiv_top VDDA WLTAP VSS rppd w=2u l=9.12u b=0
xdiv_mid WLTAP BLTAP VSS rppd w=2u l=12.2u b=0
xdiv_bottom BLTAP DIV_FOOT VSS rppd w=2u l=34.18u b=0
xdiv_en_a DIV_FOOT MARGIN_EN VSS VSS sg13_lv_nmos w=2u l=0.13u
xtap BLB0 off BLTAP VDDA sg13_lv_pmos w=1u l=0.13u
.ends keyram_margin
