* three cells in the kit's form (pins on continuation lines too), and a fill cell with no device
.subckt sg13g2_inv_1 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D
+ RESET_B VDD VSS
X0 Q D CLK RESET_B VDD VSS inner
MN1 Q_N Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
MP0 L_HI VSS VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
