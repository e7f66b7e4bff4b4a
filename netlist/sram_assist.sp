* sram_assist: boost capacitor, B's reset, plate-A driver and the wordline enable.
* Hand-written; sg13_lv devices, kit gates and cap_cmim (repeated, no m=).
* Level on B once the discharging bitlines (S = 16 C_BL) have reached it:
*   |V_B| = [VDD (Cb - S) - Q_leak] / (Cb + Cx + S), Cx = divider + all else on VNEG.
* Read: RDA high -> RG to VNEG (reset off) -> RSOFF high -> WLEN_N low -> WL rises in the
* row driver and, one gate later, plate A starts a slewed fall, so the bitline charge reaches
* B while the boost pulls it down. OUT: RDA low -> reset on -> RSOFF low -> plate A recharged
* by a current-limited pull-up. A write keeps plate A high and B at VSS.
.subckt sram_assist RDA PCHB WLAQ WEQ WLEN_N VNEG VDD VSS
* reset gate RG, VDD / VNEG
* 6 um each: one eighth of the reset's gate width, as fast as 2 um on a 16 um reset
xp1 RG RDA VDD  VDD sg13_lv_pmos w=6.0u l=0.13u ng=6
xn1 RG RDA VNEG VSS sg13_lv_nmos w=6.0u l=0.13u ng=6
* B's reset: about 13 ohm at ff, 85 C, 1.32 V; at the PCH edge 32 bitlines rise by up to 1.6 V and
* couple into the 16 wordlines and CVSS lines that sit on B: 11 mV of lift on the extracted array
xrst VNEG RG VSS VSS sg13_lv_nmos w=48.0u l=0.13u ng=24
* RSOFF = NOT RG, low trip (NMOS 4x the PMOS): high only once RG is near VSS or below
xp2 RSOFF RG VDD VDD sg13_lv_pmos w=0.50u l=0.13u
xn2 RSOFF RG VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=2
* wordline enable: WLA and precharge off, and for a read B's reset off
xg1 wp WLAQ PCHB VDD VSS sg13g2_and2_1
xg2 en_n WEQ RSOFF wp VDD VSS sg13g2_o21ai_1
xg3 en en_n VDD VSS sg13g2_inv_2
* WLEN_N: 16 row-driver inputs (about 3.6 um of gate each) and about 80 um of wire
xg4 WLEN_N en VDD VSS sg13g2_inv_8
* plate A fall: read and wordline enabled, the same line the rows take
xg5 yn WLEN_N WEQ VDD VSS sg13g2_nor2_1
* slewed fall, 90 to 10 % in 0.3 ns (ff, 85 C, 1.32 V) to 1.2 ns (ss, -40 C, 0.9 V): the
* bitline charge keeps pace with the boost
xn4 PLATEA yn VSS VSS sg13_lv_nmos w=4.0u l=0.13u ng=2
* holder: keeps plate A low through SAE once the driver is off; small, so it moves plate A
* little in the gate delays before the wordline rises
xn5 PLATEA RSOFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* plate A recharge, from B's reset on: a long PMOS limits the current, about 0.25 mA at ff,
* 85 C, 1.32 V and 70 uA at ss, -40 C, 0.9 V
xg6 yp RSOFF VDD VSS sg13g2_buf_1
xp4 PLATEA yp VDD VDD sg13_lv_pmos w=3.4u l=0.50u ng=2
* finisher, on in PCH: closes what the limited current leaves at ss, -40 C, 0.9 V (plate A
* near 0.6 V at the PCH edge, within 5 mV of VDD at the next WLA)
xp5 PLATEA PCHB VDD VDD sg13_lv_pmos w=1.0u l=0.13u
* Cb: 4 x 10.6 um x 10.6 um, about 0.67 pF
xcb1 VNEG PLATEA cap_cmim w=10.6u l=10.6u
xcb2 VNEG PLATEA cap_cmim w=10.6u l=10.6u
xcb3 VNEG PLATEA cap_cmim w=10.6u l=10.6u
xcb4 VNEG PLATEA cap_cmim w=10.6u l=10.6u
* Cx divider: 6 x 11 um x 11 um, about 1.1 pF; the rows' wordlines and junctions add about 0.8 pF
xcx1 VNEG VSS cap_cmim w=11u l=11u
xcx2 VNEG VSS cap_cmim w=11u l=11u
xcx3 VNEG VSS cap_cmim w=11u l=11u
xcx4 VNEG VSS cap_cmim w=11u l=11u
xcx5 VNEG VSS cap_cmim w=11u l=11u
xcx6 VNEG VSS cap_cmim w=11u l=11u
.ends sram_assist
