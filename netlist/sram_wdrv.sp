* sram_wdrv: NMOS write driver of one column, sg13_lv.
* Hand-written. Ports: BL BLB DIN WEN VDD VSS
*   WEN is high during phase WLA of a write. DIN = 1 writes Q = 1 (pulls BLB low);
*   DIN = 0 writes Q = 0 (pulls BL low).
*   During reads WEN's low level is the negative assist node (down to -0.3 V) and a discharged
*   bitline sits just as far below VSS. So each path is a stack bitline - NMOS(gate WEN) -
*   NMOS(gate data) - VSS: the device touching the bitline has its gate at WEN, i.e. at or
*   below its source, Vgs <= 0, and leaks only as an off device. No gate of this block on a
*   bitline sits at VSS.
.subckt sram_wdrv BL BLB DIN WEN VDD VSS
* DIN's own inverter: drives one data device's gate (about 1 fF), minimum devices are enough
xpi  DINB DIN VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1
xni  DINB DIN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* BL path (DIN = 0 -> DINB high -> BL pulled low). Stack of two 0.5 um devices: about 30 uA at
* ss_cold, so a 15 fF bitline falls below 0.1 V in about 0.5 ns and the cell (access 0.20 um
* against pull-up 0.15 um) flips within about 0.7 ns of a 5 ns WLA, also at sf_cold (slow NMOS,
* fast PMOS). Wider only loads WEN (a phase line across 16 columns) and leaks more.
* Minimum length: longer L would leak more at Vgs > 0 in this kit and is slower.
xnwa BL  WEN  NBL VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
xnda NBL DINB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
* BLB path (DIN = 1 pulls BLB low), the mirror of the BL path
xnwb BLB WEN  NBLB VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
xndb NBLB DIN VSS  VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
.ends sram_wdrv
