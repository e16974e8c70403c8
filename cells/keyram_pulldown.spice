.subckt keyram_pulldown VSS CLEAR PULL_BL PULL_BLB BL BLB

* write, strong against the cell pull-up at sf
xwrite_bl  BL  PULL_BL  VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
xwrite_blb BLB PULL_BLB VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* clear, gated from the pin
* The clear has 100 ns for a bitline of about 100 fF, so a narrow device serves and adds
* little junction to the bitline.
xclear_bl  BL  CLEAR VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xclear_blb BLB CLEAR VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends keyram_pulldown
