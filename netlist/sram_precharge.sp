* sram_precharge: PMOS bitline precharge and equaliser of one column, on while PCHB is low.
.subckt sram_precharge BL BLB PCHB VDD
* pull-ups (PMOS only: a sub-ground bitline is a reverse-biased drain, no path into the assist)
* 0.3 um, about 18 uA at ss_cold: -0.3 V back to within 10 mV of VDD in about 1.2 ns
xpbl  BL  PCHB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
xpblb BLB PCHB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* equaliser
* narrower than the pull-ups: carries only their mismatch current
xpeq  BL  PCHB BLB VDD sg13_lv_pmos w=0.22u l=0.13u ng=1
.ends sram_precharge
