* sram_dout: output latch and buffer of one column, sg13_lv.
* Hand-written. Ports: SO SOB DOUT VDD VSS
*   An SR latch of two NAND2, set and reset by the sense amplifier's active-low outputs: SOB low
*   (Q = 1) sets QL = 1, SO low (Q = 0) resets it. While the amplifier is reset (SO = SOB = 1)
*   the latch holds, so DOUT survives the amplifier's reset (review finding D5) and the idle
*   phases of writes.
*   DOUT = NOT QLB = QL, the stored Q. Load: a kit sg13g2_buf_1 input plus about 20 fF of wire.
.subckt sram_dout SO SOB DOUT VDD VSS
* NAND2 QL = NAND(SOB, QLB). Each amplifier output drives the BOTTOM NMOS of its stack: that
* device's source is VSS and its drain is pulled to VSS while its gate is high, so the load that the
* amplifier sees does not depend on the state the latch holds. With the output on the top device
* the load depended on that state, and the amplifier leaned toward the old value (more than 50 mV
* of offset at ff_hot; doc/design-notes.md).
* Small devices: QL drives two gates, QLB two gates and the output inverter (about 3 fF). The NMOS
* are stacked, so 0.4 um against the 0.3 um PMOS keeps the two edges alike.
xpa1 QL  SOB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
xpa2 QL  QLB VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
xna1 QL  QLB NA  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
xna2 NA  SOB VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
* NAND2 QLB = NAND(SO, QL), the mirror
xpb1 QLB SO  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
xpb2 QLB QL  VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
xnb1 QLB QL  NB  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
xnb2 NB  SO  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
* output inverter: about 23 fF load (buf_1 input plus 20 fF of wire). 0.6/1.2 um give about
* 65 uA each way at ss_cold, the PMOS twice as wide for its lower mobility; SAE to DOUT within 10%
* of its rail is 1.31 ns at ss_cold (benches/column.sp), of about 2 ns allowed. Larger would load
* QLB and slow the latch, and its own charge is spent on every change of DOUT.
xpo DOUT QLB VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
xno DOUT QLB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ends sram_dout
