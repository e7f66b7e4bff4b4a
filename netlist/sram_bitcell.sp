* sram_bitcell: 6T SRAM cell, sg13_lv, sized for write (cell ratio 1); CVSS is the row's cell ground.
.subckt sram_bitcell BL BLB WL VDD CVSS VSS
* pull-downs
* W/L as the access devices (cell ratio 1): writes easily; bulk on VSS, source on CVSS
xpd1 Q  QB CVSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
xpd2 QB Q  CVSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
* pull-ups
* minimum W, L 0.20 um: weak against the access device, for the write trip at sf_cold
xpu1 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.20u ng=1
xpu2 QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.20u ng=1
* access devices
* minimum L: a longer lv NMOS leaks more here (reverse short-channel effect)
* W 0.20 um: wider writes more easily but leaks more into a sub-ground bitline
xpg1 BL  WL Q  VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
xpg2 BLB WL QB VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
.ends sram_bitcell
