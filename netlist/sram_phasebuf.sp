* sram_phasebuf: buffers for the phase lines and their read/write qualifiers.
* Hand-written; kit gates (sg13g2_stdcell) except the WEN driver, whose low rail is VNEG.
* Inputs (active high, one phase at a time): PCH WLA SAE OUT, and WE (held through the access).
* Outputs:
*   PCHB   precharge gate line, low in PCH: 16 columns (3 PMOS gates each) and wire
*   SAEN   sense-amplifier enable, SAE of a read only: 16 latch tails and wire
*   WEN    write-driver enable = WE and WLA and precharge off, VDD / VNEG (D2: the enable
*          device of each write driver touches its bitline, so its gate must follow VNEG)
*   WLAQ   buffered WLA (to sram_assist)
*   WEQ    buffered WE (to sram_assist)
*   RDA    read, from the end of PCH to the start of OUT: B's reset off, plate A low (sram_assist)
*   ASEL_N read-assist row select, active low in PCH, WLA and SAE of a read (the row's CVSS
*          joins B during PCH while B is held at VSS, D1), released in OUT
.subckt sram_phasebuf PCH WLA SAE OUT WE PCHB SAEN WEN WLAQ WEQ RDA ASEL_N VNEG VDD VSS
* precharge line: about 60 fF of gates and wire; an inv_8 gives about 100 ps at ss, -40 C
xg1 PCHB PCH VDD VSS sg13g2_inv_8
* sense enable, reads only: 16 tails (about 1 fF each) and wire. A first cut fired the amplifiers
* in writes too, so DOUT followed the written word (doc/design-notes.md); the plan's access table
* has SAE idle in a write, and DOUT holds the last word read
xg2a saen_n SAE RDQ VDD VSS sg13g2_nand2_1
xg2b SAEN saen_n VDD VSS sg13g2_inv_4
* WE and its complement
xg3 WEQ WE VDD VSS sg13g2_buf_1
xg4 RDQ WE VDD VSS sg13g2_inv_1
xg5 WLAQ WLA VDD VSS sg13g2_buf_1
* RDA = NOT WE and NOT PCH and NOT OUT: high from the end of PCH to the start of OUT of a read.
* Taken from PCH and OUT, not from WLA and SAE: a first cut made it WLA or SAE, and a WLA line
* 150 to 300 ps early left a gap before SAE in which B's reset came on and the level was gone at
* sense enable (D1 skew sweep, doc/design-notes.md)
xg6 RDA WEQ PCH OUT VDD VSS sg13g2_nor3_1
* ASEL_N = NOT(read and not OUT); drives 16 NOR3 inputs and wire
xg8 OUTB OUT VDD VSS sg13g2_inv_1
xg9 asl RDQ OUTB VDD VSS sg13g2_and2_1
xg10 ASEL_N asl VDD VSS sg13g2_inv_2
* WEN: NAND3 then the VNEG-rail inverter. In a read its input is high, so the pull-down is on
* and WEN sits at VNEG; in a write B is held at VSS, so no stack is needed. 16 enable gates
* (about 1 fF each) and about 60 um of wire: 2 um / 1 um
xg11 wenb WEQ WLAQ PCHB VDD VSS sg13g2_nand3_1
xp1 WEN wenb VDD  VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
xn1 WEN wenb VNEG VSS sg13_lv_nmos w=1.0u l=0.13u
.ends sram_phasebuf
