* sram_rowdrv: one row. NOR3 decode and wordline driver; the row's cell-ground (CVSS) footer
* and its assist switch onto VNEG (node B of sram_assist), with their gate drivers.
* Hand-written, sg13_lv, pitch-bound (one per row of the array).
*
* Every driver whose output must sit at VNEG while VNEG is below VSS has its NMOS source on VNEG,
* so that an NMOS whose source is a sub-ground bitline, CVSS line or VNEG itself never sees
* Vgs > 0 (review finding D2): unselected wordlines, the selected footer's gate and the
* unselected switches' gates follow VNEG. The cost is that a driver whose output is high while
* VNEG is negative sees Vgs = -VNEG on its pull-down; those pull-downs are two devices in series
* (stack: 15 nA against 47 nA for one device at ff, 85 C, Vgs = +0.2 V, measured here).
*
* Ports: PA_N PB_N (predecoded, active low), WLEN_N (wordline enable, active low, from
* sram_assist), ASEL_N (read-assist select, active low: PCH, WLA and SAE of a read, from
* sram_phasebuf), WL, CVSS, VNEG, VDD, VSS.
.subckt sram_rowdrv PA_N PB_N WLEN_N ASEL_N WL CVSS VNEG VDD VSS
* ---- wordline: wls = NOR3(PA_N, PB_N, WLEN_N) ----
* series PMOS 3x the NMOS width so the rise is not the slow edge (it starts WL)
xp1 n1  PA_N   VDD VDD sg13_lv_pmos w=0.84u l=0.13u
xp2 n2  PB_N   n1  VDD sg13_lv_pmos w=0.84u l=0.13u
xp3 wls WLEN_N n2  VDD sg13_lv_pmos w=0.84u l=0.13u
xn1 wls PA_N   VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xn2 wls PB_N   VSS VSS sg13_lv_nmos w=0.30u l=0.13u
xn3 wls WLEN_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* wln: drives the WL stage (about 3 fF of gate)
xp4 wln wls VDD VDD sg13_lv_pmos w=0.60u l=0.13u
xn4 wln wls VSS VSS sg13_lv_nmos w=0.30u l=0.13u
* WL stage: 16 cells x 2 access gates (about 10 fF) plus about 8 fF of wire; 1.2 um PMOS gives
* a WL rise near 100 ps at 0.9 V, ss, -40 C. Pull-down: a stack to VNEG (see above); 2 x 0.6 um
* brings WL down in about 100 ps at the start of SAE.
xp5  WL  wln VDD  VDD sg13_lv_pmos w=1.20u l=0.13u
xn5a WL  wln n5   VSS sg13_lv_nmos w=0.60u l=0.13u
xn5b n5  wln VNEG VSS sg13_lv_nmos w=0.60u l=0.13u
* ---- assist select: asl = NOR3(PA_N, PB_N, ASEL_N), high for the row being read ----
xp6 n6  PA_N   VDD VDD sg13_lv_pmos w=0.42u l=0.13u
xp7 n7  PB_N   n6  VDD sg13_lv_pmos w=0.42u l=0.13u
xp8 asl ASEL_N n7  VDD sg13_lv_pmos w=0.42u l=0.13u
xn6 asl PA_N   VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn7 asl PB_N   VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn8 asl ASEL_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xp9 aln asl VDD VDD sg13_lv_pmos w=0.42u l=0.13u
xn9 aln asl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* switch gate SW = asl, VDD / VNEG. High in the read row only (one leaking stack at most)
xp10  SW  aln VDD  VDD sg13_lv_pmos w=0.84u l=0.13u
xn10a SW  aln n10  VSS sg13_lv_nmos w=0.30u l=0.13u
xn10b n10 aln VNEG VSS sg13_lv_nmos w=0.30u l=0.13u
* footer gate FT = NOT asl, VDD / VNEG. High in the 15 other rows during a read, so its
* pull-down stack is minimum width (15 stacks leak into VNEG); it moves only during PCH and
* OUT, when VNEG is held at VSS, so its speed does not matter
xp11  FT  asl VDD  VDD sg13_lv_pmos w=0.42u l=0.13u
xn11a FT  asl n11  VSS sg13_lv_nmos w=0.15u l=0.13u
xn11b n11 asl VNEG VSS sg13_lv_nmos w=0.15u l=0.13u
* footer: holds CVSS at VSS for writes, standby and unread rows. 2 um: about 0.4 kohm, so the
* 16 cells of a row being written lift CVSS by well under 100 mV for a few tens of ps
xft CVSS FT VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2
* assist switch: carries the 16 read currents of the row onto VNEG (about 0.3 mA at the start
* of WLA). 6 um at Vgs = VDD - VNEG: about 0.1 kohm, so the row line sits within a few mV of
* VNEG by SAE when the bitlines have fallen. Off, its gate and source both at VNEG (Vgs = 0)
xsw CVSS SW VNEG VSS sg13_lv_nmos w=6.0u l=0.13u ng=3
.ends sram_rowdrv
