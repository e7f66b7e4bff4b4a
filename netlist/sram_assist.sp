* sram_assist: boost capacitor, B's reset, plate-A drivers and the wordline enable.
* Hand-written; sg13_lv devices, kit gates and cap_cmim (repeated, no m=).
* Level on B once the discharging bitlines (S = 16 C_BL) have reached it:
*   |V_B| = [VDD (Cb - S) - Q_leak] / (Cb + Cx + S), Cx = divider + all else on VNEG.
* Cb is two capacitors, Cb1 on plate A and Cb2 on plate A2. HV low (0.9 V setting): both plates
* fall, Cb = Cb1 + Cb2. HV high (1.2 V setting): plate A2 stays at VDD, so Cb2 counts in Cx and
* the level is about 0.8 times the HV-low one at the same supply. HV is static, set with the rail.
* Read: RDA high -> RG to VSS, then to VNEG (reset off) -> RSOFF high -> WLEN_N low -> WL rises in
* the row driver and, one gate later, the plates start a slewed fall, so the bitline charge
* reaches B while the boost pulls it down. OUT: RDA low -> reset on -> RSOFF low -> the plates are
* recharged by current-limited pull-ups. A write keeps the plates high and B at VSS.
.subckt sram_assist RDA PCHB WLAQ WEQ WLEN_N HV VNEG VDD VSS
* reset gate RG, VDD / VSS first, then VNEG: RG's own charge (the reset's 48 um of gate) goes to
* VSS, not onto B, while the reset lets go; once RSOFF is high (yp, its buffered copy, a gate
* later), rgm leaves VSS for VNEG so that RG follows B down and the reset stays off. RSOFF's own
* load is as it was: the read wordline waits for it
xp1  RG  RDA VDD  VDD sg13_lv_pmos w=6.0u l=0.13u ng=6
* 16 um on RDA over 8 um on nrs, RDA's driver at drive 2: the read wordline 0.12 ns earlier than
* with the single 6 um device to VNEG that they replace (ss, -40 C, 0.9 V). nrs is kept small: it
* swings from VDD to VNEG after the reset is off, so its charge lands on B; with 24 um the level
* fell 3 to 4.5 % (ss, -40 C, 0.9 and 1.32 V)
xn1  RG  RDA rgm  VSS sg13_lv_nmos w=16.0u l=0.13u ng=8
xn1t rgm nrs VSS  VSS sg13_lv_nmos w=8.0u l=0.13u ng=4
* to VNEG: only follows B (RG's charge over B's fall, tens of uA)
xn1v rgm yp  VNEG VSS sg13_lv_nmos w=1.5u l=0.13u
* nrs = NOT yp, VDD / VNEG: low at VNEG, so xn1t sees no gate drive while rgm is below VSS (a
* device held at VSS would leak 120 nA a um at ff, 85 C with its source 0.2 V below); it turns
* xn1t off as plate A starts to fall
xp3 nrs yp VDD  VDD sg13_lv_pmos w=1.0u l=0.13u
xn3 nrs yp VNEG VSS sg13_lv_nmos w=0.5u l=0.13u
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
* ---- plate A (Cb1): falls in every read ----
* plate A fall: read and wordline enabled, the same line the rows take
xg5 yn WLEN_N WEQ VDD VSS sg13g2_nor2_1
* slewed fall, 90 to 10 % in 0.3 ns (ff, 85 C, 1.32 V) to 1.2 ns (ss, -40 C, 0.9 V): the
* bitline charge keeps pace with the boost. Each plate's pull-down, recharge and finisher are
* scaled to its capacitor (plate A 85 %, plate A2 15 % of Cb), so both plates fall and rise alike
* and as the single plate did, whose times and currents the comments here give
xn4 PLATEA yn VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=2
* holder: keeps plate A low through SAE once the driver is off; small, so it moves plate A
* little in the gate delays before the wordline rises
xn5 PLATEA RSOFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* plate recharge, from B's reset on: long PMOS limit the current, about 0.25 mA for both plates
* at ff, 85 C, 1.32 V and 70 uA at ss, -40 C, 0.9 V
xg6 yp RSOFF VDD VSS sg13g2_buf_1
xp4 PLATEA yp VDD VDD sg13_lv_pmos w=2.6u l=0.50u ng=2
* finisher, on in PCH: closes what the limited current leaves at ss, -40 C, 0.9 V (plate A
* near 0.6 V at the PCH edge, within 5 mV of VDD at the next WLA)
xp5 PLATEA PCHB VDD VDD sg13_lv_pmos w=0.75u l=0.13u
* ---- plate A2 (Cb2): falls with plate A when HV is low, held at VDD when HV is high ----
xg7 hvn HV VDD VSS sg13g2_inv_1
xg8 yn2 WLEN_N WEQ HV VDD VSS sg13g2_nor3_1
xn6 PLATEA2 yn2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
* holder, as plate A's, off when HV is high (two minimum devices)
xn7a PLATEA2 RSOFF n7 VSS sg13_lv_nmos w=0.15u l=0.13u
xn7b n7      hvn   VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xp6 PLATEA2 yp   VDD VDD sg13_lv_pmos w=0.44u l=0.50u
xp7 PLATEA2 PCHB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
* HV high: holds plate A2 at VDD while B falls under it (Cb2 x B's fall over the plate fall, tens
* of uA; 2 um keeps the plate within a few tens of mV and back by SAE, a hand estimate)
xp8 PLATEA2 hvn  VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
* Cb1: 4 x 9.9 um x 9.9 um, about 0.59 pF: 9.2 um before the array's Metal4 straps (level 6 to 8 %
* shallower), 9.35 um before the drawn row drivers, whose VNEG wiring (about 9 fF a row, 140 fF in
* all, against the 19 fF that the estimate had) took it 12 % shallower again; 9.9 um puts the level
* back between the 120 mV floor at ff_hot 0.9 V and the 200 mV of the top row at ss_cold 1.32 V
xcb1 VNEG PLATEA cap_cmim w=9.9u l=9.9u
xcb2 VNEG PLATEA cap_cmim w=9.9u l=9.9u
xcb3 VNEG PLATEA cap_cmim w=9.9u l=9.9u
xcb4 VNEG PLATEA cap_cmim w=9.9u l=9.9u
* Cb2: 7.6 um x 7.6 um, about 0.088 pF
xcb5 VNEG PLATEA2 cap_cmim w=7.6u l=7.6u
* Cx divider: 6 x 11 um x 11 um, about 1.1 pF; the rows' wordlines and junctions add about 0.8 pF
xcx1 VNEG VSS cap_cmim w=11u l=11u
xcx2 VNEG VSS cap_cmim w=11u l=11u
xcx3 VNEG VSS cap_cmim w=11u l=11u
xcx4 VNEG VSS cap_cmim w=11u l=11u
xcx5 VNEG VSS cap_cmim w=11u l=11u
xcx6 VNEG VSS cap_cmim w=11u l=11u
.ends sram_assist
