* sram_phasebuf: buffers for the phase lines and their read/write qualifiers.
* Hand-written; kit gates except PCHB's NAND, the switch-driver replica and the WEN driver (low
* rail VNEG). Inputs active high, one phase at a time; WE held through the access.
* Interlock: precharge, B's reset (RDA low) and the read row's CVSS return (ASEL_N high) start only
* once the wordline enable is off and every wordline is down (WLOFF from sram_wloff), so a
* WLA-to-PCH change with no SAE and OUT between (a reset) drops the wordline before the bitlines
* are pulled up and before the cell ground leaves B.
.subckt sram_phasebuf PCH WLA SAE OUT WE WLOFF PCHB SAEN WEN WLAQ WEQ RDA ASEL_N VNEG VDD VSS
* PCHB = NAND(PCH, WLOFF), low in PCH once the wordlines are off: 16 columns (3 PMOS gates each)
* and wire, about 72 fF. One stage, so the end of PCH lets the precharge go as fast as a plain
* inverter would: each PMOS as an inv_8's (about 0.1 ns at ss, -40 C). The NMOS stack turns the
* precharge on within PCH, on no critical edge: 4 um each (about 0.3 ns), so PCH sees no more
* gate than an inv_8's
xp0  PCHB PCH   VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8
xp0b PCHB WLOFF VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8
xn0  PCHB PCH   n0  VSS sg13_lv_nmos w=4.0u l=0.13u ng=4
xn0b n0   WLOFF VSS VSS sg13_lv_nmos w=4.0u l=0.13u ng=4
* SAEN = SAE and read: 16 latch tails (about 1 fF each) and wire
xg2a saen_n SAE RDQ VDD VSS sg13g2_nand2_1
xg2b SAEN saen_n VDD VSS sg13g2_inv_4
* WE, its complement, WLA (the wordline and write enables also take PCHB, so a PCH that arrives
* while WLA is still high, as in a reset, takes them away as soon as PCHB falls)
xg3 WEQ WE VDD VSS sg13g2_buf_1
xg4 RDQ WE VDD VSS sg13g2_inv_1
xg5 WLAQ WLA VDD VSS sg13g2_buf_1
* ASEL_N = NOT(read and not OUT), low in PCH, WLA and SAE of a read; 16 row inputs and wire;
* OUTB = NOT(OUT and wordlines off), so the return waits for WLOFF
xg8 OUTB OUT WLOFF VDD VSS sg13g2_nand2_1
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
* RDA = NOT(PCH and WLOFF) and SWR: a read from the end of PCH to the start of OUT (the replica
* is high from PCH to SAE of a read), from the PCH and OUT lines whatever the skew of WLA and SAE;
* one stage, as fast as a NOR2 from the end of PCH; drive 2 for B's reset gate driver (22 um of
* gate: its PMOS and the NMOS that takes RG to VSS first)
xg6 RDA PCH WLOFF swr_n VDD VSS sg13g2_a21oi_2
* WEN = WE and WLA and precharge off, VDD / VNEG (each write driver's enable device touches its
* bitline): NAND3, then the VNEG-rail inverter; 16 enable gates and about 60 um of wire
xg11 wenb WEQ WLAQ PCHB VDD VSS sg13g2_nand3_1
xp1 WEN wenb VDD  VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
xn1 WEN wenb VNEG VSS sg13_lv_nmos w=1.0u l=0.13u
.ends sram_phasebuf
