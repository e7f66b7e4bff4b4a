* sram_assist: the ground-lowering read assist. Boost capacitor Cb (plate A to node B = VNEG),
* divider Cx (VNEG to VSS), plate-A driver, B's reset switch, and the wordline enable.
* Hand-written, sg13_lv and cap_cmim (repeated instances, no m=).
*
* Charge balance on B once the 16 discharging bitlines (S = 16 C_BL) have fallen to it:
*   |V_B| = [VDD (Cb - S) - Q_leak] / (Cb + Cx + S)
* Cx is the divider below plus everything else on VNEG (15 unselected wordlines, switch and
* footer junctions, driver nodes). Sizes: doc/design-notes.md, "assist sizing".
*
* Order of a read, built into the circuit (review finding D1), not left to buffer delays:
*   PCH : B held at VSS by its reset; the read row's CVSS already joins B (sram_rowdrv).
*   WLA : RDA rises -> reset gate RG falls to VNEG -> RSOFF rises (low-trip inverter: only once
*         RG is below the reset's threshold) -> with precharge off (PCHB high) plate A falls ->
*         B goes negative -> ALOW rises once plate A is below about 0.3 V -> WLEN_N falls -> WL.
*   SAE : WLA falls -> WLEN_N rises -> WL falls; plate A stays low, B stays negative.
*   OUT : RDA falls -> RG rises (reset on) -> RSOFF falls -> plate A recharges, only now.
* A write never lowers plate A (RDA stays low), so WL waits only for precharge off.
*
* Ports: RDA (read, between PCH and OUT), PCHB (precharge gate line, high = precharge off), WLAQ
* (buffered WLA), WEQ (buffered WE), WLEN_N (to the 16 row drivers), VNEG (node B), VDD, VSS.
.subckt sram_assist RDA PCHB WLAQ WEQ WLEN_N VNEG VDD VSS
* ---- B's reset ----
* reset gate driver, VDD / VNEG: RG sits at VNEG while B is negative, so the reset switch has
* Vgs = 0 then (D2). When RG is high B is at VSS, so no stack is needed here.
xp1 RG RDA VDD  VDD sg13_lv_pmos w=1.0u l=0.13u
xn1 RG RDA VNEG VSS sg13_lv_nmos w=0.5u l=0.13u
* reset switch: returns B to VSS in OUT and holds it while plate A recharges (Cb VDD, about
* 0.7 pC in about 0.3 ns: 2 mA through about 60 ohm, a spike under 0.15 V that it removes)
xrst VNEG RG VSS VSS sg13_lv_nmos w=8.0u l=0.13u ng=4
* RSOFF = NOT RG with a low trip point (strong NMOS, weak PMOS): goes high only once RG is
* near or below VSS, so plate A cannot fall while the reset still conducts
xp2 RSOFF RG VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xn2 RSOFF RG VSS VSS sg13_lv_nmos w=0.60u l=0.13u
* ---- plate A ----
* x low (plate A to fall) only with the reset off and precharge off
xg1 x RSOFF PCHB VDD VSS sg13g2_nand2_1
* pre-driver: about 15 fF of plate-driver gates
xp3 y x VDD VDD sg13_lv_pmos w=2.0u l=0.13u
xn3 y x VSS VSS sg13_lv_nmos w=1.5u l=0.13u
* plate-A driver: Cb (0.7 pF) from VDD to 0 in about 0.3 ns at ss, -40 C, 0.9 V
xp4 PLATEA y VDD VDD sg13_lv_pmos w=6.0u l=0.13u ng=3
xn4 PLATEA y VSS VSS sg13_lv_nmos w=8.0u l=0.13u ng=4
* ---- boost and divider capacitors (cap_cmim, about 1.5 fF/um2) ----
* Cb: 4 units of 10.6 um x 10.6 um, about 0.67 pF. First cut 4 x 11 um (0.73 pF) put the level
* at 290 mV at ss_cold 1.32 V and 169 mV at ff_hot 0.9 V (rowread): 10 mV from the 300 mV limit
* against 49 mV from 120. 8 % less Cb centres the spread in the window (doc/design-notes.md).
xcb1 VNEG PLATEA cap_cmim w=10.6u l=10.6u
xcb2 VNEG PLATEA cap_cmim w=10.6u l=10.6u
xcb3 VNEG PLATEA cap_cmim w=10.6u l=10.6u
xcb4 VNEG PLATEA cap_cmim w=10.6u l=10.6u
* Cx divider: 6 units of 11 um x 11 um, about 1.1 pF. Simulated: the 15 unselected wordlines,
* the switch and footer junctions and the driver nodes add about 0.8 pF more on VNEG
xcx1 VNEG VSS cap_cmim w=11u l=11u
xcx2 VNEG VSS cap_cmim w=11u l=11u
xcx3 VNEG VSS cap_cmim w=11u l=11u
xcx4 VNEG VSS cap_cmim w=11u l=11u
xcx5 VNEG VSS cap_cmim w=11u l=11u
xcx6 VNEG VSS cap_cmim w=11u l=11u
* ---- wordline enable ----
* ALOW = plate A is low: low-trip inverter (about 0.3 V), so WL waits for most of the boost
xp5 ALOW PLATEA VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xn5 ALOW PLATEA VSS VSS sg13_lv_nmos w=0.60u l=0.13u
* ok = WEQ or ALOW: a write needs no boost
xg2 okn WEQ ALOW VDD VSS sg13g2_nor2_1
xg3 ok okn VDD VSS sg13g2_inv_1
* enable = WLA and precharge off and ok; WLEN_N drives 16 NOR3 inputs and about 50 um of wire
xg4 en_n WLAQ PCHB ok VDD VSS sg13g2_nand3_1
xg5 en en_n VDD VSS sg13g2_inv_1
xg6 WLEN_N en VDD VSS sg13g2_inv_4
.ends sram_assist
