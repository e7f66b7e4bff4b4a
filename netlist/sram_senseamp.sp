* sram_senseamp: latch-type sense amplifier of one column; reset high while SAE is low, SO follows Q.
.subckt sram_senseamp BL BLB SAE SO SOB VDD VSS
* tail
* 0.5 um: about 50 uA of regeneration current at ss_cold, under 1 fF on the shared SAE line
xntail TAIL SAE VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
* input pair (gates only on the bitlines; a sub-ground input is just further off)
* L 0.20 um for less offset than a minimum device; offset sigma about 45 to 50 mV with the kit's
* mismatch, against a bitline differential of 0.83 V or more at SAE at 0.9 V on the extracted
* array (the model bench's core read, every corner; 1.09 V in the one-column bench)
xnin1 XB BL  TAIL VSS sg13_lv_nmos w=0.50u l=0.20u ng=1
xnin2 XA BLB TAIL VSS sg13_lv_nmos w=0.50u l=0.20u ng=1
* cross-coupled NMOS
* 0.4 um: fast regeneration at ss_cold
xnx1 SOB SO  XB VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
xnx2 SO  SOB XA VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
* cross-coupled PMOS
* hold the losing output at VDD once the NMOS side has decided
xpx1 SOB SO  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
xpx2 SO  SOB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* resets: outputs and inner nodes to VDD, so no memory of the last decision is left
* minimum width: a whole phase to act
xprso  SO  SAE VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1
xprsob SOB SAE VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1
xprxa  XA  SAE VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1
xprxb  XB  SAE VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1
.ends sram_senseamp
