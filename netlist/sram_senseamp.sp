* sram_senseamp: latch-type (StrongARM) sense amplifier of one column, sg13_lv.
* Hand-written. Ports: BL BLB SAE SO SOB VDD VSS
*   SAE low: reset, SO and SOB (and the inner nodes) held at VDD, no current.
*   SAE high: the tail conducts, the pair compares the bitlines and the cross-coupled pair
*   regenerates. BL > BLB (a stored Q = 1) pulls SOB low; BL < BLB pulls SO low.
*   So SO follows Q and SOB its complement.
*   The bitlines reach gates only (no DC path from a bitline). An input may sit at -0.3 V
*   below VSS (the assisted read): that gate is then just further off (Vgs < 0).
.subckt sram_senseamp BL BLB SAE SO SOB VDD VSS
* tail: switched by SAE; 0.5 um sets the regeneration current (about 50 uA at ss_cold) while
* its gate, on the shared SAE line, stays under 1 fF
xntail TAIL SAE VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
* input pair: L = 0.20 um for less threshold mismatch than a minimum device (sigma ~ 1/sqrt(WL)).
* Without mismatch it resolves 50 mV with the higher input anywhere from VDD down to VDD - 0.2 V
* at every corner. With the kit's mismatch the offset near VDD is large (sigma about 45 to 50 mV
* at tt and ss_cold, 100 seeded samples; 1.0/0.30 um inputs with longer latch devices gave only
* 35 mV): the design relies on the bitline differential at SAE, 1.09 V or more at every corner in
* benches/column.sp. Gate area is also the kickback capacitance on the bitline.
xnin1 XB BL  TAIL VSS sg13_lv_nmos w=0.50u l=0.20u ng=1
xnin2 XA BLB TAIL VSS sg13_lv_nmos w=0.50u l=0.20u ng=1
* cross-coupled NMOS: BL side drives SOB. Moderate width: fast regeneration at ss_cold
xnx1 SOB SO  XB VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
xnx2 SO  SOB XA VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
* cross-coupled PMOS: hold the losing output at VDD once the NMOS side has decided
xpx1 SOB SO  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
xpx2 SO  SOB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* resets, on while SAE is low: outputs and both inner nodes to VDD so no memory of the last
* decision is left (the inner-node resets remove the history offset). Minimum width: they have a
* whole phase to act.
xprso  SO  SAE VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1
xprsob SOB SAE VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1
xprxa  XA  SAE VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1
xprxb  XB  SAE VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1
.ends sram_senseamp
