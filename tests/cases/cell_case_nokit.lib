* a made-up device library in the form of the kit's mismatch library, for scripts/cell_case.py
.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u m=1 mm_ok=1 as=0 ad=0 pd=0 ps=0
.include nokit_parm.lib
Nsg13_lv_nmos d g s b nokit_nmos
+ w='agauss(w, nokit_nmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
+ l='agauss(l, nokit_nmos_dl_mm, (mm_ok != 1 ? 0 : 1))'
+ as='as' ad='ad' pd='pd' ps='ps' mult='m'
+ delvto='agauss(0, nokit_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
+ factuo='agauss(1, nokit_nmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends
.subckt sg13_lv_pmos d g s b
+ w=0.35u l=0.34u m=1 mm_ok=1 as=0 ad=0 pd=0 ps=0
.include nokit_parm.lib
Nsg13_lv_pmos d g s b nokit_pmos
+ w='agauss(w, nokit_pmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
+ l='agauss(l, nokit_pmos_dl_mm, (mm_ok != 1 ? 0 : 1))'
+ as='as' ad='ad' pd='pd' ps='ps' mult='m'
+ delvto='agauss(0, nokit_pmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
+ factuo='agauss(1, nokit_pmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends
