* sram_predec: two 2-to-4 NAND predecoders (A1:A0 -> PA_N, A3:A2 -> PB_N), outputs active low.
.subckt sram_predec A0 A1 A2 A3 PA_N0 PA_N1 PA_N2 PA_N3 PB_N0 PB_N1 PB_N2 PB_N3 VDD VSS
* complements, minimum kit inverters (each drives two NAND inputs)
xi0 a0b A0 VDD VSS sg13g2_inv_1
xi1 a1b A1 VDD VSS sg13g2_inv_1
xi2 a2b A2 VDD VSS sg13g2_inv_1
xi3 a3b A3 VDD VSS sg13g2_inv_1
* PA_Ni low when A1:A0 = i
* nand2_2: 4 row-driver inputs and about 50 um of wire (about 15 fF) in well under 100 ps at ss_cold
xa0 PA_N0 a1b a0b VDD VSS sg13g2_nand2_2
xa1 PA_N1 a1b A0  VDD VSS sg13g2_nand2_2
xa2 PA_N2 A1  a0b VDD VSS sg13g2_nand2_2
xa3 PA_N3 A1  A0  VDD VSS sg13g2_nand2_2
* PB_Nj low when A3:A2 = j
xb0 PB_N0 a3b a2b VDD VSS sg13g2_nand2_2
xb1 PB_N1 a3b A2  VDD VSS sg13g2_nand2_2
xb2 PB_N2 A3  a2b VDD VSS sg13g2_nand2_2
xb3 PB_N3 A3  A2  VDD VSS sg13g2_nand2_2
.ends sram_predec
