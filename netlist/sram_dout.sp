* sram_dout: SR latch (two NAND2) set by the sense amplifier's outputs, holding DOUT through its reset.
.subckt sram_dout SO SOB DOUT VDD VSS
* NAND2 QL = NAND(SOB, QLB)
* the amplifier output drives the bottom NMOS of the stack: its load does not depend on the stored state
* NMOS 0.4 um stacked against PMOS 0.3 um: edges alike; about 3 fF to drive
xpa1 QL  SOB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
xpa2 QL  QLB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
xna1 QL  QLB NA  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
xna2 NA  SOB VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
* NAND2 QLB = NAND(SO, QL), the mirror
xpb1 QLB SO  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
xpb2 QLB QL  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
xnb1 QLB QL  NB  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
xnb2 NB  SO  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
* output inverter
* about 23 fF (buf_1 input and 20 fF of wire): about 65 uA each way at ss_cold, SAE to DOUT 1.31 ns
xpo DOUT QLB VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
xno DOUT QLB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ends sram_dout
