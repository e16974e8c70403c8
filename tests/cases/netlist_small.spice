* a cut-down macro for the margin edits of the start-up bench
.subckt keyram_margin VDD VDDA VSS MARGIN_EN MARGIN_POL WLTAP BL0 BLB0
xtop VDDA BLTAP VSS rppd w=1u l=2u
xmiddle BLTAP WLTAP VSS rppd w=1u l=10u
xtap BLB0 off BLTAP VDDA sg13_lv_pmos w=1u l=0.13u
xdiv_track WLTAP VG BLTAP VSS sg13_lv_nmos w=4u l=0.13u
.ends keyram_margin
