* sram_precharge: bitline precharge and equaliser of one column, sg13_lv.
* Hand-written. Ports: BL BLB PCHB VDD
*   PCHB low = precharge on (phase PCH). In a read one bitline has been pulled toward the
*   assisted cell ground, down to about -0.3 V; these devices restore it to VDD within 10 mV,
*   equalised, well inside one 5 ns phase at ss_cold (0.9 V, -40 C).
*   Only PMOS here: with PCHB at VDD every device is off at Vgs = 0 whatever the bitline does,
*   and a drain below VSS is a reverse-biased p+/n-well junction (no path into the assist).
.subckt sram_precharge BL BLB PCHB VDD
* pull-ups: C_BL about 15 fF with its wire (5 fF of devices, 10 fF of wire, estimated). 0.3 um
* (about 18 uA at ss_cold in saturation) restores -0.3 V to within 10 mV of VDD in about 1.2 ns,
* a quarter of a 5 ns phase, leaving room for a longer wire. Wider would only load PCHB, add
* junction to the bitline (C_BL sets the assist's boost capacitor) and leak more when off.
xpbl  BL  PCHB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
xpblb BLB PCHB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* equaliser: shorts the pair so both end at the same level even if the pull-ups differ;
* narrower than the pull-ups, it only has to carry their mismatch current.
xpeq  BL  PCHB BLB VDD sg13_lv_pmos w=0.22u l=0.13u ng=1
.ends sram_precharge
