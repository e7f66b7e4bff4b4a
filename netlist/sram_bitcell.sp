* sram_bitcell: 6T SRAM cell, sg13_lv, sized for write (cell ratio near 1).
* Hand-written. Ports: BL BLB WL VDD CVSS VSS
*   CVSS is the cell's own ground (the row's cell-ground line, pulled below VSS by the
*   read assist); VSS is the substrate (NMOS bulk). Q is the node read on BL.
* Margins (benches snm and wtv, 200 mismatch samples, 0.9 V) in doc/runs/ and the report of
* the change: the write trip at sf_cold (slow access, fast pull-up) set the pull-up length, the
* read margin at fs_hot (lowering 120 mV) is the other bound.
.subckt sram_bitcell BL BLB WL VDD CVSS VSS
* pull-downs: W/L equal to the access devices (cell ratio 1): write-friendly; read
* stability comes from the ground-lowering assist, not from a strong pull-down
xpd1 Q  QB CVSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
xpd2 QB Q  CVSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
* pull-ups: minimum width, L 0.20 um (not 0.13): weaker against the access device, the write
* trip at sf_cold rises from 161 to 205 mV (mean) and its sigma falls from 25 to 23 mV (larger
* W*L); the read margin at fs_hot gives up about 11 mV, which the assist covers
xpu1 Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.20u ng=1
xpu2 QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.20u ng=1
* access devices: minimum length. In this kit a longer L leaks more at Vgs > 0
* (reverse short-channel effect), so L is not raised against erosion (doc/design-notes.md);
* width kept at 0.20 um: a wider access device writes more easily but adds to the erosion of
* the cell ground by the unselected rows' access devices
xpg1 BL  WL Q  VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
xpg2 BLB WL QB VSS sg13_lv_nmos w=0.20u l=0.13u ng=1
.ends sram_bitcell
