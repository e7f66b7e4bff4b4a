* sram_wloff: wordline-off detector; WLOFF is high once the wordline enable is off and every wordline is low.
* Hand-written; kit gates on VDD/VSS, at the row drivers' end of the wordlines. Unselected
* wordlines sit on VNEG during a read: below VSS, so those inputs are only held off harder.
.subckt sram_wloff WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLEN_N WLOFF VDD VSS
* four NOR4, one a group of rows: the four-PMOS stack switches near a quarter of VDD, so a group
* reads off only once its wordline is well down; about 2 fF on each wordline
xg0 off0 WL0 WL1 WL2 WL3 VDD VSS sg13g2_nor4_1
xg1 off1 WL4 WL5 WL6 WL7 VDD VSS sg13g2_nor4_1
xg2 off2 WL8 WL9 WL10 WL11 VDD VSS sg13g2_nor4_1
xg3 off3 WL12 WL13 WL14 WL15 VDD VSS sg13g2_nor4_1
* on_n: some wordline up
xg4 on_n off0 off1 off2 off3 VDD VSS sg13g2_nand4_1
* the enable itself: a wordline that the enable has just turned on is still low for a while, so
* WLOFF also waits for WLEN_N high (a reset that meets the enable's edge)
xg5 wen WLEN_N VDD VSS sg13g2_inv_1
* WLOFF = no wordline up and the enable off; drives PCHB's NAND (about 21 um of gate), two kit
* gates in sram_phasebuf and about 40 um of wire
xg6 WLOFF on_n wen VDD VSS sg13g2_nor2_2
.ends sram_wloff
