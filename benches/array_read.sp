* array_read: one cell pulls its bitline 100 mV below VDD, on the array alone (drawn or schematic).
* Cell xr0c0 holds Q = 0 and reads it on BL0; the other fifteen cells of column 0 hold the
* complement (Q = 1), so no leakage of theirs helps BL0 down. Every bitline is precharged by a
* kit PMOS that turns off before the wordline rises; WL0 rises through 2 kohm with a 100 ps edge
* (a real source; the row driver is not part of this bench), the other wordlines held low through the same.
* Every CVSS line sits on VSS through 50 ohm (a wide footer's on-resistance): assist off, the slowest read.
* Figure: t_bl100_ps, from WL0 crossing VDD/2 to BL0 at VDD - 100 mV. The typed .ic lines are regular
* (one a row) and stand in the deck itself.
.include $ROOT/netlist/sram_array.sp
vdd vdd 0 {vdd}
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ cv0 cv1 cv2 cv3 cv4 cv5 cv6 cv7 cv8 cv9 cv10 cv11 cv12 cv13 cv14 cv15 vdd 0 sram_array
* wordlines: WL0 pulsed, the rest held low, each through the driver's resistance
vwl wld 0 pwl(0 0 0.5n 0 0.6n {vdd})
rwl0 wld wl0 2k
rwl1 0 wl1 2k
rwl2 0 wl2 2k
rwl3 0 wl3 2k
rwl4 0 wl4 2k
rwl5 0 wl5 2k
rwl6 0 wl6 2k
rwl7 0 wl7 2k
rwl8 0 wl8 2k
rwl9 0 wl9 2k
rwl10 0 wl10 2k
rwl11 0 wl11 2k
rwl12 0 wl12 2k
rwl13 0 wl13 2k
rwl14 0 wl14 2k
rwl15 0 wl15 2k
* cell grounds on VSS through the footer's resistance
rcv0 cv0 0 50
rcv1 cv1 0 50
rcv2 cv2 0 50
rcv3 cv3 0 50
rcv4 cv4 0 50
rcv5 cv5 0 50
rcv6 cv6 0 50
rcv7 cv7 0 50
rcv8 cv8 0 50
rcv9 cv9 0 50
rcv10 cv10 0 50
rcv11 cv11 0 50
rcv12 cv12 0 50
rcv13 cv13 0 50
rcv14 cv14 0 50
rcv15 cv15 0 50
* precharge: one kit PMOS per bitline, sized as in sram_precharge (0.30/0.13 um), released at 0.2 ns
vpc pcg 0 pwl(0 0 0.2n 0 0.3n {vdd})
rpc pcg pcb 1k
xp0 bl0 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xp1 bl1 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xp2 bl2 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xp3 bl3 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xp4 bl4 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xp5 bl5 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xp6 bl6 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xp7 bl7 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xp8 bl8 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xp9 bl9 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xp10 bl10 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xp11 bl11 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xp12 bl12 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xp13 bl13 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xp14 bl14 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xp15 bl15 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xq0 blb0 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xq1 blb1 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xq2 blb2 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xq3 blb3 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xq4 blb4 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xq5 blb5 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xq6 blb6 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xq7 blb7 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xq8 blb8 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xq9 blb9 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xq10 blb10 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xq11 blb11 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xq12 blb12 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xq13 blb13 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xq14 blb14 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
xq15 blb15 pcb vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1
* presets, one line a row: row 0 holds 0 in every cell (all sixteen read, the row's full CVSS
* current), every other row holds 1, so column 0's other cells hold the complement of xr0c0
.ic v(xarr.xr0c0.q)=0 v(xarr.xr0c0.qb)={vdd} v(xarr.xr0c1.q)=0 v(xarr.xr0c1.qb)={vdd} v(xarr.xr0c2.q)=0 v(xarr.xr0c2.qb)={vdd} v(xarr.xr0c3.q)=0 v(xarr.xr0c3.qb)={vdd} v(xarr.xr0c4.q)=0 v(xarr.xr0c4.qb)={vdd} v(xarr.xr0c5.q)=0 v(xarr.xr0c5.qb)={vdd} v(xarr.xr0c6.q)=0 v(xarr.xr0c6.qb)={vdd} v(xarr.xr0c7.q)=0 v(xarr.xr0c7.qb)={vdd} v(xarr.xr0c8.q)=0 v(xarr.xr0c8.qb)={vdd} v(xarr.xr0c9.q)=0 v(xarr.xr0c9.qb)={vdd} v(xarr.xr0c10.q)=0 v(xarr.xr0c10.qb)={vdd} v(xarr.xr0c11.q)=0 v(xarr.xr0c11.qb)={vdd} v(xarr.xr0c12.q)=0 v(xarr.xr0c12.qb)={vdd} v(xarr.xr0c13.q)=0 v(xarr.xr0c13.qb)={vdd} v(xarr.xr0c14.q)=0 v(xarr.xr0c14.qb)={vdd} v(xarr.xr0c15.q)=0 v(xarr.xr0c15.qb)={vdd}
.ic v(xarr.xr1c0.q)={vdd} v(xarr.xr1c0.qb)=0 v(xarr.xr1c1.q)={vdd} v(xarr.xr1c1.qb)=0 v(xarr.xr1c2.q)={vdd} v(xarr.xr1c2.qb)=0 v(xarr.xr1c3.q)={vdd} v(xarr.xr1c3.qb)=0 v(xarr.xr1c4.q)={vdd} v(xarr.xr1c4.qb)=0 v(xarr.xr1c5.q)={vdd} v(xarr.xr1c5.qb)=0 v(xarr.xr1c6.q)={vdd} v(xarr.xr1c6.qb)=0 v(xarr.xr1c7.q)={vdd} v(xarr.xr1c7.qb)=0 v(xarr.xr1c8.q)={vdd} v(xarr.xr1c8.qb)=0 v(xarr.xr1c9.q)={vdd} v(xarr.xr1c9.qb)=0 v(xarr.xr1c10.q)={vdd} v(xarr.xr1c10.qb)=0 v(xarr.xr1c11.q)={vdd} v(xarr.xr1c11.qb)=0 v(xarr.xr1c12.q)={vdd} v(xarr.xr1c12.qb)=0 v(xarr.xr1c13.q)={vdd} v(xarr.xr1c13.qb)=0 v(xarr.xr1c14.q)={vdd} v(xarr.xr1c14.qb)=0 v(xarr.xr1c15.q)={vdd} v(xarr.xr1c15.qb)=0
.ic v(xarr.xr2c0.q)={vdd} v(xarr.xr2c0.qb)=0 v(xarr.xr2c1.q)={vdd} v(xarr.xr2c1.qb)=0 v(xarr.xr2c2.q)={vdd} v(xarr.xr2c2.qb)=0 v(xarr.xr2c3.q)={vdd} v(xarr.xr2c3.qb)=0 v(xarr.xr2c4.q)={vdd} v(xarr.xr2c4.qb)=0 v(xarr.xr2c5.q)={vdd} v(xarr.xr2c5.qb)=0 v(xarr.xr2c6.q)={vdd} v(xarr.xr2c6.qb)=0 v(xarr.xr2c7.q)={vdd} v(xarr.xr2c7.qb)=0 v(xarr.xr2c8.q)={vdd} v(xarr.xr2c8.qb)=0 v(xarr.xr2c9.q)={vdd} v(xarr.xr2c9.qb)=0 v(xarr.xr2c10.q)={vdd} v(xarr.xr2c10.qb)=0 v(xarr.xr2c11.q)={vdd} v(xarr.xr2c11.qb)=0 v(xarr.xr2c12.q)={vdd} v(xarr.xr2c12.qb)=0 v(xarr.xr2c13.q)={vdd} v(xarr.xr2c13.qb)=0 v(xarr.xr2c14.q)={vdd} v(xarr.xr2c14.qb)=0 v(xarr.xr2c15.q)={vdd} v(xarr.xr2c15.qb)=0
.ic v(xarr.xr3c0.q)={vdd} v(xarr.xr3c0.qb)=0 v(xarr.xr3c1.q)={vdd} v(xarr.xr3c1.qb)=0 v(xarr.xr3c2.q)={vdd} v(xarr.xr3c2.qb)=0 v(xarr.xr3c3.q)={vdd} v(xarr.xr3c3.qb)=0 v(xarr.xr3c4.q)={vdd} v(xarr.xr3c4.qb)=0 v(xarr.xr3c5.q)={vdd} v(xarr.xr3c5.qb)=0 v(xarr.xr3c6.q)={vdd} v(xarr.xr3c6.qb)=0 v(xarr.xr3c7.q)={vdd} v(xarr.xr3c7.qb)=0 v(xarr.xr3c8.q)={vdd} v(xarr.xr3c8.qb)=0 v(xarr.xr3c9.q)={vdd} v(xarr.xr3c9.qb)=0 v(xarr.xr3c10.q)={vdd} v(xarr.xr3c10.qb)=0 v(xarr.xr3c11.q)={vdd} v(xarr.xr3c11.qb)=0 v(xarr.xr3c12.q)={vdd} v(xarr.xr3c12.qb)=0 v(xarr.xr3c13.q)={vdd} v(xarr.xr3c13.qb)=0 v(xarr.xr3c14.q)={vdd} v(xarr.xr3c14.qb)=0 v(xarr.xr3c15.q)={vdd} v(xarr.xr3c15.qb)=0
.ic v(xarr.xr4c0.q)={vdd} v(xarr.xr4c0.qb)=0 v(xarr.xr4c1.q)={vdd} v(xarr.xr4c1.qb)=0 v(xarr.xr4c2.q)={vdd} v(xarr.xr4c2.qb)=0 v(xarr.xr4c3.q)={vdd} v(xarr.xr4c3.qb)=0 v(xarr.xr4c4.q)={vdd} v(xarr.xr4c4.qb)=0 v(xarr.xr4c5.q)={vdd} v(xarr.xr4c5.qb)=0 v(xarr.xr4c6.q)={vdd} v(xarr.xr4c6.qb)=0 v(xarr.xr4c7.q)={vdd} v(xarr.xr4c7.qb)=0 v(xarr.xr4c8.q)={vdd} v(xarr.xr4c8.qb)=0 v(xarr.xr4c9.q)={vdd} v(xarr.xr4c9.qb)=0 v(xarr.xr4c10.q)={vdd} v(xarr.xr4c10.qb)=0 v(xarr.xr4c11.q)={vdd} v(xarr.xr4c11.qb)=0 v(xarr.xr4c12.q)={vdd} v(xarr.xr4c12.qb)=0 v(xarr.xr4c13.q)={vdd} v(xarr.xr4c13.qb)=0 v(xarr.xr4c14.q)={vdd} v(xarr.xr4c14.qb)=0 v(xarr.xr4c15.q)={vdd} v(xarr.xr4c15.qb)=0
.ic v(xarr.xr5c0.q)={vdd} v(xarr.xr5c0.qb)=0 v(xarr.xr5c1.q)={vdd} v(xarr.xr5c1.qb)=0 v(xarr.xr5c2.q)={vdd} v(xarr.xr5c2.qb)=0 v(xarr.xr5c3.q)={vdd} v(xarr.xr5c3.qb)=0 v(xarr.xr5c4.q)={vdd} v(xarr.xr5c4.qb)=0 v(xarr.xr5c5.q)={vdd} v(xarr.xr5c5.qb)=0 v(xarr.xr5c6.q)={vdd} v(xarr.xr5c6.qb)=0 v(xarr.xr5c7.q)={vdd} v(xarr.xr5c7.qb)=0 v(xarr.xr5c8.q)={vdd} v(xarr.xr5c8.qb)=0 v(xarr.xr5c9.q)={vdd} v(xarr.xr5c9.qb)=0 v(xarr.xr5c10.q)={vdd} v(xarr.xr5c10.qb)=0 v(xarr.xr5c11.q)={vdd} v(xarr.xr5c11.qb)=0 v(xarr.xr5c12.q)={vdd} v(xarr.xr5c12.qb)=0 v(xarr.xr5c13.q)={vdd} v(xarr.xr5c13.qb)=0 v(xarr.xr5c14.q)={vdd} v(xarr.xr5c14.qb)=0 v(xarr.xr5c15.q)={vdd} v(xarr.xr5c15.qb)=0
.ic v(xarr.xr6c0.q)={vdd} v(xarr.xr6c0.qb)=0 v(xarr.xr6c1.q)={vdd} v(xarr.xr6c1.qb)=0 v(xarr.xr6c2.q)={vdd} v(xarr.xr6c2.qb)=0 v(xarr.xr6c3.q)={vdd} v(xarr.xr6c3.qb)=0 v(xarr.xr6c4.q)={vdd} v(xarr.xr6c4.qb)=0 v(xarr.xr6c5.q)={vdd} v(xarr.xr6c5.qb)=0 v(xarr.xr6c6.q)={vdd} v(xarr.xr6c6.qb)=0 v(xarr.xr6c7.q)={vdd} v(xarr.xr6c7.qb)=0 v(xarr.xr6c8.q)={vdd} v(xarr.xr6c8.qb)=0 v(xarr.xr6c9.q)={vdd} v(xarr.xr6c9.qb)=0 v(xarr.xr6c10.q)={vdd} v(xarr.xr6c10.qb)=0 v(xarr.xr6c11.q)={vdd} v(xarr.xr6c11.qb)=0 v(xarr.xr6c12.q)={vdd} v(xarr.xr6c12.qb)=0 v(xarr.xr6c13.q)={vdd} v(xarr.xr6c13.qb)=0 v(xarr.xr6c14.q)={vdd} v(xarr.xr6c14.qb)=0 v(xarr.xr6c15.q)={vdd} v(xarr.xr6c15.qb)=0
.ic v(xarr.xr7c0.q)={vdd} v(xarr.xr7c0.qb)=0 v(xarr.xr7c1.q)={vdd} v(xarr.xr7c1.qb)=0 v(xarr.xr7c2.q)={vdd} v(xarr.xr7c2.qb)=0 v(xarr.xr7c3.q)={vdd} v(xarr.xr7c3.qb)=0 v(xarr.xr7c4.q)={vdd} v(xarr.xr7c4.qb)=0 v(xarr.xr7c5.q)={vdd} v(xarr.xr7c5.qb)=0 v(xarr.xr7c6.q)={vdd} v(xarr.xr7c6.qb)=0 v(xarr.xr7c7.q)={vdd} v(xarr.xr7c7.qb)=0 v(xarr.xr7c8.q)={vdd} v(xarr.xr7c8.qb)=0 v(xarr.xr7c9.q)={vdd} v(xarr.xr7c9.qb)=0 v(xarr.xr7c10.q)={vdd} v(xarr.xr7c10.qb)=0 v(xarr.xr7c11.q)={vdd} v(xarr.xr7c11.qb)=0 v(xarr.xr7c12.q)={vdd} v(xarr.xr7c12.qb)=0 v(xarr.xr7c13.q)={vdd} v(xarr.xr7c13.qb)=0 v(xarr.xr7c14.q)={vdd} v(xarr.xr7c14.qb)=0 v(xarr.xr7c15.q)={vdd} v(xarr.xr7c15.qb)=0
.ic v(xarr.xr8c0.q)={vdd} v(xarr.xr8c0.qb)=0 v(xarr.xr8c1.q)={vdd} v(xarr.xr8c1.qb)=0 v(xarr.xr8c2.q)={vdd} v(xarr.xr8c2.qb)=0 v(xarr.xr8c3.q)={vdd} v(xarr.xr8c3.qb)=0 v(xarr.xr8c4.q)={vdd} v(xarr.xr8c4.qb)=0 v(xarr.xr8c5.q)={vdd} v(xarr.xr8c5.qb)=0 v(xarr.xr8c6.q)={vdd} v(xarr.xr8c6.qb)=0 v(xarr.xr8c7.q)={vdd} v(xarr.xr8c7.qb)=0 v(xarr.xr8c8.q)={vdd} v(xarr.xr8c8.qb)=0 v(xarr.xr8c9.q)={vdd} v(xarr.xr8c9.qb)=0 v(xarr.xr8c10.q)={vdd} v(xarr.xr8c10.qb)=0 v(xarr.xr8c11.q)={vdd} v(xarr.xr8c11.qb)=0 v(xarr.xr8c12.q)={vdd} v(xarr.xr8c12.qb)=0 v(xarr.xr8c13.q)={vdd} v(xarr.xr8c13.qb)=0 v(xarr.xr8c14.q)={vdd} v(xarr.xr8c14.qb)=0 v(xarr.xr8c15.q)={vdd} v(xarr.xr8c15.qb)=0
.ic v(xarr.xr9c0.q)={vdd} v(xarr.xr9c0.qb)=0 v(xarr.xr9c1.q)={vdd} v(xarr.xr9c1.qb)=0 v(xarr.xr9c2.q)={vdd} v(xarr.xr9c2.qb)=0 v(xarr.xr9c3.q)={vdd} v(xarr.xr9c3.qb)=0 v(xarr.xr9c4.q)={vdd} v(xarr.xr9c4.qb)=0 v(xarr.xr9c5.q)={vdd} v(xarr.xr9c5.qb)=0 v(xarr.xr9c6.q)={vdd} v(xarr.xr9c6.qb)=0 v(xarr.xr9c7.q)={vdd} v(xarr.xr9c7.qb)=0 v(xarr.xr9c8.q)={vdd} v(xarr.xr9c8.qb)=0 v(xarr.xr9c9.q)={vdd} v(xarr.xr9c9.qb)=0 v(xarr.xr9c10.q)={vdd} v(xarr.xr9c10.qb)=0 v(xarr.xr9c11.q)={vdd} v(xarr.xr9c11.qb)=0 v(xarr.xr9c12.q)={vdd} v(xarr.xr9c12.qb)=0 v(xarr.xr9c13.q)={vdd} v(xarr.xr9c13.qb)=0 v(xarr.xr9c14.q)={vdd} v(xarr.xr9c14.qb)=0 v(xarr.xr9c15.q)={vdd} v(xarr.xr9c15.qb)=0
.ic v(xarr.xr10c0.q)={vdd} v(xarr.xr10c0.qb)=0 v(xarr.xr10c1.q)={vdd} v(xarr.xr10c1.qb)=0 v(xarr.xr10c2.q)={vdd} v(xarr.xr10c2.qb)=0 v(xarr.xr10c3.q)={vdd} v(xarr.xr10c3.qb)=0 v(xarr.xr10c4.q)={vdd} v(xarr.xr10c4.qb)=0 v(xarr.xr10c5.q)={vdd} v(xarr.xr10c5.qb)=0 v(xarr.xr10c6.q)={vdd} v(xarr.xr10c6.qb)=0 v(xarr.xr10c7.q)={vdd} v(xarr.xr10c7.qb)=0 v(xarr.xr10c8.q)={vdd} v(xarr.xr10c8.qb)=0 v(xarr.xr10c9.q)={vdd} v(xarr.xr10c9.qb)=0 v(xarr.xr10c10.q)={vdd} v(xarr.xr10c10.qb)=0 v(xarr.xr10c11.q)={vdd} v(xarr.xr10c11.qb)=0 v(xarr.xr10c12.q)={vdd} v(xarr.xr10c12.qb)=0 v(xarr.xr10c13.q)={vdd} v(xarr.xr10c13.qb)=0 v(xarr.xr10c14.q)={vdd} v(xarr.xr10c14.qb)=0 v(xarr.xr10c15.q)={vdd} v(xarr.xr10c15.qb)=0
.ic v(xarr.xr11c0.q)={vdd} v(xarr.xr11c0.qb)=0 v(xarr.xr11c1.q)={vdd} v(xarr.xr11c1.qb)=0 v(xarr.xr11c2.q)={vdd} v(xarr.xr11c2.qb)=0 v(xarr.xr11c3.q)={vdd} v(xarr.xr11c3.qb)=0 v(xarr.xr11c4.q)={vdd} v(xarr.xr11c4.qb)=0 v(xarr.xr11c5.q)={vdd} v(xarr.xr11c5.qb)=0 v(xarr.xr11c6.q)={vdd} v(xarr.xr11c6.qb)=0 v(xarr.xr11c7.q)={vdd} v(xarr.xr11c7.qb)=0 v(xarr.xr11c8.q)={vdd} v(xarr.xr11c8.qb)=0 v(xarr.xr11c9.q)={vdd} v(xarr.xr11c9.qb)=0 v(xarr.xr11c10.q)={vdd} v(xarr.xr11c10.qb)=0 v(xarr.xr11c11.q)={vdd} v(xarr.xr11c11.qb)=0 v(xarr.xr11c12.q)={vdd} v(xarr.xr11c12.qb)=0 v(xarr.xr11c13.q)={vdd} v(xarr.xr11c13.qb)=0 v(xarr.xr11c14.q)={vdd} v(xarr.xr11c14.qb)=0 v(xarr.xr11c15.q)={vdd} v(xarr.xr11c15.qb)=0
.ic v(xarr.xr12c0.q)={vdd} v(xarr.xr12c0.qb)=0 v(xarr.xr12c1.q)={vdd} v(xarr.xr12c1.qb)=0 v(xarr.xr12c2.q)={vdd} v(xarr.xr12c2.qb)=0 v(xarr.xr12c3.q)={vdd} v(xarr.xr12c3.qb)=0 v(xarr.xr12c4.q)={vdd} v(xarr.xr12c4.qb)=0 v(xarr.xr12c5.q)={vdd} v(xarr.xr12c5.qb)=0 v(xarr.xr12c6.q)={vdd} v(xarr.xr12c6.qb)=0 v(xarr.xr12c7.q)={vdd} v(xarr.xr12c7.qb)=0 v(xarr.xr12c8.q)={vdd} v(xarr.xr12c8.qb)=0 v(xarr.xr12c9.q)={vdd} v(xarr.xr12c9.qb)=0 v(xarr.xr12c10.q)={vdd} v(xarr.xr12c10.qb)=0 v(xarr.xr12c11.q)={vdd} v(xarr.xr12c11.qb)=0 v(xarr.xr12c12.q)={vdd} v(xarr.xr12c12.qb)=0 v(xarr.xr12c13.q)={vdd} v(xarr.xr12c13.qb)=0 v(xarr.xr12c14.q)={vdd} v(xarr.xr12c14.qb)=0 v(xarr.xr12c15.q)={vdd} v(xarr.xr12c15.qb)=0
.ic v(xarr.xr13c0.q)={vdd} v(xarr.xr13c0.qb)=0 v(xarr.xr13c1.q)={vdd} v(xarr.xr13c1.qb)=0 v(xarr.xr13c2.q)={vdd} v(xarr.xr13c2.qb)=0 v(xarr.xr13c3.q)={vdd} v(xarr.xr13c3.qb)=0 v(xarr.xr13c4.q)={vdd} v(xarr.xr13c4.qb)=0 v(xarr.xr13c5.q)={vdd} v(xarr.xr13c5.qb)=0 v(xarr.xr13c6.q)={vdd} v(xarr.xr13c6.qb)=0 v(xarr.xr13c7.q)={vdd} v(xarr.xr13c7.qb)=0 v(xarr.xr13c8.q)={vdd} v(xarr.xr13c8.qb)=0 v(xarr.xr13c9.q)={vdd} v(xarr.xr13c9.qb)=0 v(xarr.xr13c10.q)={vdd} v(xarr.xr13c10.qb)=0 v(xarr.xr13c11.q)={vdd} v(xarr.xr13c11.qb)=0 v(xarr.xr13c12.q)={vdd} v(xarr.xr13c12.qb)=0 v(xarr.xr13c13.q)={vdd} v(xarr.xr13c13.qb)=0 v(xarr.xr13c14.q)={vdd} v(xarr.xr13c14.qb)=0 v(xarr.xr13c15.q)={vdd} v(xarr.xr13c15.qb)=0
.ic v(xarr.xr14c0.q)={vdd} v(xarr.xr14c0.qb)=0 v(xarr.xr14c1.q)={vdd} v(xarr.xr14c1.qb)=0 v(xarr.xr14c2.q)={vdd} v(xarr.xr14c2.qb)=0 v(xarr.xr14c3.q)={vdd} v(xarr.xr14c3.qb)=0 v(xarr.xr14c4.q)={vdd} v(xarr.xr14c4.qb)=0 v(xarr.xr14c5.q)={vdd} v(xarr.xr14c5.qb)=0 v(xarr.xr14c6.q)={vdd} v(xarr.xr14c6.qb)=0 v(xarr.xr14c7.q)={vdd} v(xarr.xr14c7.qb)=0 v(xarr.xr14c8.q)={vdd} v(xarr.xr14c8.qb)=0 v(xarr.xr14c9.q)={vdd} v(xarr.xr14c9.qb)=0 v(xarr.xr14c10.q)={vdd} v(xarr.xr14c10.qb)=0 v(xarr.xr14c11.q)={vdd} v(xarr.xr14c11.qb)=0 v(xarr.xr14c12.q)={vdd} v(xarr.xr14c12.qb)=0 v(xarr.xr14c13.q)={vdd} v(xarr.xr14c13.qb)=0 v(xarr.xr14c14.q)={vdd} v(xarr.xr14c14.qb)=0 v(xarr.xr14c15.q)={vdd} v(xarr.xr14c15.qb)=0
.ic v(xarr.xr15c0.q)={vdd} v(xarr.xr15c0.qb)=0 v(xarr.xr15c1.q)={vdd} v(xarr.xr15c1.qb)=0 v(xarr.xr15c2.q)={vdd} v(xarr.xr15c2.qb)=0 v(xarr.xr15c3.q)={vdd} v(xarr.xr15c3.qb)=0 v(xarr.xr15c4.q)={vdd} v(xarr.xr15c4.qb)=0 v(xarr.xr15c5.q)={vdd} v(xarr.xr15c5.qb)=0 v(xarr.xr15c6.q)={vdd} v(xarr.xr15c6.qb)=0 v(xarr.xr15c7.q)={vdd} v(xarr.xr15c7.qb)=0 v(xarr.xr15c8.q)={vdd} v(xarr.xr15c8.qb)=0 v(xarr.xr15c9.q)={vdd} v(xarr.xr15c9.qb)=0 v(xarr.xr15c10.q)={vdd} v(xarr.xr15c10.qb)=0 v(xarr.xr15c11.q)={vdd} v(xarr.xr15c11.qb)=0 v(xarr.xr15c12.q)={vdd} v(xarr.xr15c12.qb)=0 v(xarr.xr15c13.q)={vdd} v(xarr.xr15c13.qb)=0 v(xarr.xr15c14.q)={vdd} v(xarr.xr15c14.qb)=0 v(xarr.xr15c15.q)={vdd} v(xarr.xr15c15.qb)=0
.control
set num_threads=1
save vdd wl0 bl0 blb0 xarr.xr0c0.q
tran 5p 3n 0 20p
let half = v(vdd)[0] / 2
let low = v(vdd)[0] - 0.1
meas tran t_wl when v(wl0)=$&half rise=1
meas tran t_bl when v(bl0)=$&low fall=1
meas tran q_peak max v(xarr.xr0c0.q) from=0.5n to=3n
let t_bl100_ps = (t_bl - t_wl) * 1e12
let q_bump_mv = q_peak * 1000
echo "t_bl100_ps = $&t_bl100_ps"
echo "info: read cell's Q node peak during the read [mV]: $&q_bump_mv"
rusage time
.endc
.end
