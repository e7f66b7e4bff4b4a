* sram_rowdrv: one row's wordline driver, cell-ground footer and assist switch onto VNEG.
* Hand-written, sg13_lv, pitch-bound. Every node that must sit at VNEG while B is negative has
* its pull-down on VNEG; a pull-down whose gate is low while VNEG is negative and whose drain is
* high is a two-device stack (15 nA against 47 nA for one device at ff, 85 C, Vgs = +0.2 V), except
* the wordline's enable pull-down, which holds the wordline in PCH, and the select pull-down's lower
* device in the one selected row (reasons beside them).
.subckt sram_rowdrv PA_N PB_N WLEN_N ASEL_N WL CVSS VNEG VDD VSS
* row select, settled in PCH: rs = NOR2(PA_N, PB_N), rs_n = NOT rs
xp1 n1   PA_N VDD VDD sg13_lv_pmos w=0.42u l=0.13u
xp2 rs   PB_N n1  VDD sg13_lv_pmos w=0.42u l=0.13u
xn1 rs   PA_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn2 rs   PB_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* rs_n: the WL pull-up, a pull-down stack and the select NOR, about 4 um of gate
xp3 rs_n rs   VDD VDD sg13_lv_pmos w=0.84u l=0.13u
xn3 rs_n rs   VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* wordline WL = NOR2(rs_n, WLEN_N), VDD / VNEG
* pull-up: 16 cells x 2 access gates (about 10 fF) and 25 fF of drawn wire (extracted); the
* WLEN_N device nearest WL, so the enable's edge starts WL without a stack to charge first. The
* stack node n4 is also the middle of the select pull-down xn6a/xn6b below
xp4  n4 rs_n   VDD  VDD sg13_lv_pmos w=2.4u l=0.13u ng=2
xp5  WL WLEN_N n4   VDD sg13_lv_pmos w=2.4u l=0.13u ng=2
* pull-down by the enable: WL down at the start of SAE, and the only device that holds the row
* just read or written low in the next PCH (its select stays on until the address changes) while
* 32 bitlines rise under it. One device, not a stack: four times a 0.6/0.6 stack's current for the
* same gate on WLEN_N. Its leak while the read WL is high (gate at VSS, source on B) is one row's
* and costs B well under 1 mV; Vds is VDD plus B's depth, as on every access device
xn5 WL WLEN_N VNEG VSS sg13_lv_nmos w=1.20u l=0.13u
* pull-down by the row select: holds an unselected WL on VNEG as B falls. Its middle node is the
* pull-up's stack node n4, so in the 15 unselected rows n4 sits on VNEG with the wordline: when
* WLEN_N falls, xp5 finds both its sides there and puts no charge onto the wordlines on B. (A
* floating n4 leaks up to VDD through xp4 while the macro idles and empties onto them: 8.6 mV of
* the first read's level at ff_hot, 1.05 V, HV high.) In the selected row n4 is at VDD and xn6b
* alone stands between it and B, one device of one row, as xn5
xn6a WL rs_n   n4   VSS sg13_lv_nmos w=0.60u l=0.13u
xn6b n4 rs_n   VNEG VSS sg13_lv_nmos w=0.60u l=0.13u
* assist select asl = NOR2(rs_n, ASEL_N): high in the row being read, PCH to SAE
xp6 n7  rs_n   VDD VDD sg13_lv_pmos w=0.42u l=0.13u
xp7 asl ASEL_N n7  VDD sg13_lv_pmos w=0.42u l=0.13u
xn7 asl rs_n   VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn8 asl ASEL_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xp9 aln asl VDD VDD sg13_lv_pmos w=0.42u l=0.13u
xn9 aln asl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* switch gate SW = asl, VDD / VNEG; high in the read row only (one leaking stack).
* sram_phasebuf holds a replica of this driver that times B's reset: keep the two alike
xp10  SW  aln VDD  VDD sg13_lv_pmos w=0.84u l=0.13u
xn10a SW  aln n10  VSS sg13_lv_nmos w=0.60u l=0.13u
xn10b n10 aln VNEG VSS sg13_lv_nmos w=0.60u l=0.13u
* footer gate FT = NOT asl, VDD / VNEG; high in the 15 other rows during a read, so minimum
* stacks (15 leak into VNEG); it moves only while B is held at VSS
xp11  FT  asl VDD  VDD sg13_lv_pmos w=0.42u l=0.13u
xn11a FT  asl n11  VSS sg13_lv_nmos w=0.15u l=0.13u
xn11b n11 asl VNEG VSS sg13_lv_nmos w=0.15u l=0.13u
* footer: CVSS at VSS for writes, standby and unread rows; about 0.4 kohm, so a row being
* written lifts CVSS well under 100 mV for a few tens of ps
xft CVSS FT VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2
* assist switch: the row's 16 read currents onto VNEG (about 0.3 mA early in WLA), about
* 0.1 kohm; off, its gate and source both at VNEG
xsw CVSS SW VNEG VSS sg13_lv_nmos w=6.0u l=0.13u ng=3
.ends sram_rowdrv
