* sram_phasebuf: buffers for the phase lines and their read/write qualifiers.
* Hand-written; kit gates except the WEN driver, whose low rail is VNEG. Inputs active high,
* one phase at a time; WE held through the access.
.subckt sram_phasebuf PCH WLA SAE OUT WE PCHB SAEN WEN WLAQ WEQ RDA ASEL_N VNEG VDD VSS
* PCHB, low in PCH: 16 columns (3 PMOS gates each) and wire, about 60 fF; about 0.1 ns at ss, -40 C
xg1 PCHB PCH VDD VSS sg13g2_inv_8
* SAEN = SAE and read: 16 latch tails (about 1 fF each) and wire
xg2a saen_n SAE RDQ VDD VSS sg13g2_nand2_1
xg2b SAEN saen_n VDD VSS sg13g2_inv_4
* WE, its complement, WLA
xg3 WEQ WE VDD VSS sg13g2_buf_1
xg4 RDQ WE VDD VSS sg13g2_inv_1
xg5 WLAQ WLA VDD VSS sg13g2_buf_1
* ASEL_N = NOT(read and not OUT), low in PCH, WLA and SAE of a read; 16 row inputs and wire
xg8 OUTB OUT VDD VSS sg13g2_inv_1
xg9 asl RDQ OUTB VDD VSS sg13g2_and2_1
xg10 ASEL_N asl VDD VSS sg13g2_inv_2
* replica of a selected row's switch-gate driver (sram_rowdrv, same devices and loads): SWR
* falls in OUT with the read row's SW, so B's reset, and after it plate A's recharge, come on
* only once the row's switch is off
xr6  nr7 VSS    VDD VDD sg13_lv_pmos w=0.42u l=0.13u
xr7  asr ASEL_N nr7 VDD sg13_lv_pmos w=0.42u l=0.13u
xr8  asr VSS    VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xr9  asr ASEL_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xr10 alr asr VDD VDD sg13_lv_pmos w=0.42u l=0.13u
xr11 alr asr VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xr12 SWR alr VDD  VDD sg13_lv_pmos w=0.84u l=0.13u
xr13 SWR alr nr13 VSS sg13_lv_nmos w=0.60u l=0.13u
xr14 nr13 alr VNEG VSS sg13_lv_nmos w=0.60u l=0.13u
* the row's footer-gate driver and switch gate as loads (the switch with both ends on VNEG)
xr15 ftr asr VDD  VDD sg13_lv_pmos w=0.42u l=0.13u
xr16 ftr asr nr16 VSS sg13_lv_nmos w=0.15u l=0.13u
xr17 nr16 asr VNEG VSS sg13_lv_nmos w=0.15u l=0.13u
xr18 VNEG SWR VNEG VSS sg13_lv_nmos w=6.0u l=0.13u ng=3
xg7 swr_n SWR VDD VSS sg13g2_inv_1
* RDA = NOT PCH and SWR: a read from the end of PCH to the start of OUT (the replica is high
* from PCH to SAE of a read), from the PCH and OUT lines whatever the skew of WLA and SAE
xg6 RDA PCH swr_n VDD VSS sg13g2_nor2_1
* WEN = WE and WLA and precharge off, VDD / VNEG (each write driver's enable device touches its
* bitline): NAND3, then the VNEG-rail inverter; 16 enable gates and about 60 um of wire
xg11 wenb WEQ WLAQ PCHB VDD VSS sg13g2_nand3_1
xp1 WEN wenb VDD  VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
xn1 WEN wenb VNEG VSS sg13_lv_nmos w=1.0u l=0.13u
.ends sram_phasebuf
