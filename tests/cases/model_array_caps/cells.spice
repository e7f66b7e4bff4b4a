* a cut-down extracted array: two bitlines, a wordline, the cell ground
.subckt sram_array BL0 BLB0 WL0 CVSS0 VDD VSS
X0 xr0c0_q WL0 BL0 VSS sg13_lv_nmos ad=59f pd=0.74u as=0.104p ps=1.34u w=0.2u l=0.13u
Cw0 BL0 VSS 2.0f
Cw1 BL0 WL0 0.3f
Cw2 BLB0 BL0 1e-15
Cw3 CVSS0 VSS 4.4e-15
Cw4 WL0 VDD 0.5f
.ends
.subckt sram_bitcell BL BLB WL VDD CVSS VSS
C1 BL VSS 100f
.ends
