* sram_wdrv: NMOS write driver of one column; DIN = 1 pulls BLB low, DIN = 0 pulls BL low in WLA.
.subckt sram_wdrv BL BLB DIN WEN VDD VSS
* data inverter
* one 1 fF gate to drive: minimum devices
xpi  DINB DIN VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1
xni  DINB DIN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* BL path: enable device on the bitline (its gate WEN sits on VNEG in reads, so Vgs <= 0 on a
* sub-ground bitline), data device to VSS
* 0.5 um stack, about 30 uA at ss_cold: a 15 fF bitline below 0.1 V in about 0.5 ns, also at sf_cold
* minimum L: a longer lv NMOS leaks more here
xnwa BL  WEN  NBL VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
xnda NBL DINB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
* BLB path, the mirror
xnwb BLB WEN  NBLB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
xndb NBLB DIN VSS  VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
.ends sram_wdrv
