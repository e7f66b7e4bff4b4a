* bank_rw: the drawn bank (sram_bank) writes two rows and reads them back through its own row
* drivers, columns and predecoded lines. Row 5 (PA_N1, PB_N1) takes the pattern 0xA5C3, row 10
* (PA_N2, PB_N2) its complement; then row 5 and row 10 are read. Figure: bit_errors, the DOUT
* bits (of 32) that differ from what was written, each sampled 50 ps before the end of its read.
* Inputs are ideal sources with 100 ps edges (the phase buffers and predecoder are not in the
* bank). Assist off: VNEG held at VSS and ASEL_N high, so every row's footer holds its CVSS.
* Phases of tp = 5 ns each (one CLK4 period at 50 MHz, the macro's faster rate): write (PCH, WLA),
* write (PCH, WLA), read (PCH, WLA, SAE), read (PCH, WLA, SAE); DOUT is sampled at the end of SAE,
* 10 ns after the WLA edge (R1 allows 15). The wordline enable falls 0.1 ns after PCHB rises and
* the precharge starts 0.2 ns after the wordline enable rises.
.include $ROOT/netlist/sram_bank.sp
.param tp=5n tr=0.1n
vdd vdd 0 {vdd}
vneg vneg 0 0
vasel asel_n 0 {vdd}
xbank pa_n0 pa_n1 pa_n2 pa_n3 pb_n0 pb_n1 pb_n2 pb_n3 wlen_n asel_n vneg pchb saen wen
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd 0 sram_bank
* predecoded lines (active low): row 5 in accesses 0 and 2, row 10 in accesses 1 and 3
vpa0 pa_n0 0 {vdd}
vpa3 pa_n3 0 {vdd}
vpb0 pb_n0 0 {vdd}
vpb3 pb_n3 0 {vdd}
vpa1 pa_n1 0 pwl(0 0 {2*tp} 0 {2*tp+tr} {vdd} {4*tp} {vdd} {4*tp+tr} 0 {7*tp} 0 {7*tp+tr} {vdd})
vpb1 pb_n1 0 pwl(0 0 {2*tp} 0 {2*tp+tr} {vdd} {4*tp} {vdd} {4*tp+tr} 0 {7*tp} 0 {7*tp+tr} {vdd})
vpa2 pa_n2 0 pwl(0 {vdd} {2*tp} {vdd} {2*tp+tr} 0 {4*tp} 0 {4*tp+tr} {vdd} {7*tp} {vdd} {7*tp+tr} 0)
vpb2 pb_n2 0 pwl(0 {vdd} {2*tp} {vdd} {2*tp+tr} 0 {4*tp} 0 {4*tp+tr} {vdd} {7*tp} {vdd} {7*tp+tr} 0)
* PCHB low in each PCH (from 0.2 ns into it); WLEN_N low in each WLA (from 0.1 ns into it)
vpchb pchb 0 pwl(0 0 {tp} 0 {tp+tr} {vdd} {2*tp+0.2n} {vdd} {2*tp+0.2n+tr} 0 {3*tp} 0 {3*tp+tr} {vdd}
+ {4*tp+0.2n} {vdd} {4*tp+0.2n+tr} 0 {5*tp} 0 {5*tp+tr} {vdd} {7*tp+0.2n} {vdd} {7*tp+0.2n+tr} 0
+ {8*tp} 0 {8*tp+tr} {vdd})
vwlen wlen_n 0 pwl(0 {vdd} {tp+0.1n} {vdd} {tp+0.1n+tr} 0 {2*tp} 0 {2*tp+tr} {vdd}
+ {3*tp+0.1n} {vdd} {3*tp+0.1n+tr} 0 {4*tp} 0 {4*tp+tr} {vdd}
+ {5*tp+0.1n} {vdd} {5*tp+0.1n+tr} 0 {6*tp} 0 {6*tp+tr} {vdd}
+ {8*tp+0.1n} {vdd} {8*tp+0.1n+tr} 0 {9*tp} 0 {9*tp+tr} {vdd})
* WEN high in WLA of the writes; SAEN high in SAE of the reads
vwen wen 0 pwl(0 0 {tp+0.1n} 0 {tp+0.1n+tr} {vdd} {2*tp} {vdd} {2*tp+tr} 0
+ {3*tp+0.1n} 0 {3*tp+0.1n+tr} {vdd} {4*tp} {vdd} {4*tp+tr} 0)
vsaen saen 0 pwl(0 0 {6*tp} 0 {6*tp+tr} {vdd} {7*tp} {vdd} {7*tp+tr} 0 {9*tp} 0 {9*tp+tr} {vdd}
+ {10*tp} {vdd} {10*tp+tr} 0)
* DIN: 0xA5C3 (bit c on DIN<c>) for row 5, its complement from access 1 on
vd0  din0  0 pwl(0 {vdd} {2*tp} {vdd} {2*tp+tr} 0)
vd1  din1  0 pwl(0 {vdd} {2*tp} {vdd} {2*tp+tr} 0)
vd2  din2  0 pwl(0 0 {2*tp} 0 {2*tp+tr} {vdd})
vd3  din3  0 pwl(0 0 {2*tp} 0 {2*tp+tr} {vdd})
vd4  din4  0 pwl(0 0 {2*tp} 0 {2*tp+tr} {vdd})
vd5  din5  0 pwl(0 0 {2*tp} 0 {2*tp+tr} {vdd})
vd6  din6  0 pwl(0 {vdd} {2*tp} {vdd} {2*tp+tr} 0)
vd7  din7  0 pwl(0 {vdd} {2*tp} {vdd} {2*tp+tr} 0)
vd8  din8  0 pwl(0 {vdd} {2*tp} {vdd} {2*tp+tr} 0)
vd9  din9  0 pwl(0 0 {2*tp} 0 {2*tp+tr} {vdd})
vd10 din10 0 pwl(0 {vdd} {2*tp} {vdd} {2*tp+tr} 0)
vd11 din11 0 pwl(0 0 {2*tp} 0 {2*tp+tr} {vdd})
vd12 din12 0 pwl(0 0 {2*tp} 0 {2*tp+tr} {vdd})
vd13 din13 0 pwl(0 {vdd} {2*tp} {vdd} {2*tp+tr} 0)
vd14 din14 0 pwl(0 0 {2*tp} 0 {2*tp+tr} {vdd})
vd15 din15 0 pwl(0 {vdd} {2*tp} {vdd} {2*tp+tr} 0)
* DOUT loads: a buf_1 input and 20 fF of wire, as sram_dout was sized for
cl0  dout0  0 23f
cl1  dout1  0 23f
cl2  dout2  0 23f
cl3  dout3  0 23f
cl4  dout4  0 23f
cl5  dout5  0 23f
cl6  dout6  0 23f
cl7  dout7  0 23f
cl8  dout8  0 23f
cl9  dout9  0 23f
cl10 dout10 0 23f
cl11 dout11 0 23f
cl12 dout12 0 23f
cl13 dout13 0 23f
cl14 dout14 0 23f
cl15 dout15 0 23f
* presets, so that no latch starts at its metastable point (which the operating point finds, and
* whose later fall stopped ff_hot on 'timestep too small'): one line a row of cells, row 5 the
* complement of what it is written and row 10 the pattern, so every written bit must flip, the
* other rows 0; then the sixteen DOUT latches at DOUT = 0
.ic v(xbank.xarr.xr0c0.q)=0 v(xbank.xarr.xr0c0.qb)={vdd} v(xbank.xarr.xr0c1.q)=0 v(xbank.xarr.xr0c1.qb)={vdd} v(xbank.xarr.xr0c2.q)=0 v(xbank.xarr.xr0c2.qb)={vdd} v(xbank.xarr.xr0c3.q)=0 v(xbank.xarr.xr0c3.qb)={vdd} v(xbank.xarr.xr0c4.q)=0 v(xbank.xarr.xr0c4.qb)={vdd} v(xbank.xarr.xr0c5.q)=0 v(xbank.xarr.xr0c5.qb)={vdd} v(xbank.xarr.xr0c6.q)=0 v(xbank.xarr.xr0c6.qb)={vdd} v(xbank.xarr.xr0c7.q)=0 v(xbank.xarr.xr0c7.qb)={vdd} v(xbank.xarr.xr0c8.q)=0 v(xbank.xarr.xr0c8.qb)={vdd} v(xbank.xarr.xr0c9.q)=0 v(xbank.xarr.xr0c9.qb)={vdd} v(xbank.xarr.xr0c10.q)=0 v(xbank.xarr.xr0c10.qb)={vdd} v(xbank.xarr.xr0c11.q)=0 v(xbank.xarr.xr0c11.qb)={vdd} v(xbank.xarr.xr0c12.q)=0 v(xbank.xarr.xr0c12.qb)={vdd} v(xbank.xarr.xr0c13.q)=0 v(xbank.xarr.xr0c13.qb)={vdd} v(xbank.xarr.xr0c14.q)=0 v(xbank.xarr.xr0c14.qb)={vdd} v(xbank.xarr.xr0c15.q)=0 v(xbank.xarr.xr0c15.qb)={vdd}
.ic v(xbank.xarr.xr1c0.q)=0 v(xbank.xarr.xr1c0.qb)={vdd} v(xbank.xarr.xr1c1.q)=0 v(xbank.xarr.xr1c1.qb)={vdd} v(xbank.xarr.xr1c2.q)=0 v(xbank.xarr.xr1c2.qb)={vdd} v(xbank.xarr.xr1c3.q)=0 v(xbank.xarr.xr1c3.qb)={vdd} v(xbank.xarr.xr1c4.q)=0 v(xbank.xarr.xr1c4.qb)={vdd} v(xbank.xarr.xr1c5.q)=0 v(xbank.xarr.xr1c5.qb)={vdd} v(xbank.xarr.xr1c6.q)=0 v(xbank.xarr.xr1c6.qb)={vdd} v(xbank.xarr.xr1c7.q)=0 v(xbank.xarr.xr1c7.qb)={vdd} v(xbank.xarr.xr1c8.q)=0 v(xbank.xarr.xr1c8.qb)={vdd} v(xbank.xarr.xr1c9.q)=0 v(xbank.xarr.xr1c9.qb)={vdd} v(xbank.xarr.xr1c10.q)=0 v(xbank.xarr.xr1c10.qb)={vdd} v(xbank.xarr.xr1c11.q)=0 v(xbank.xarr.xr1c11.qb)={vdd} v(xbank.xarr.xr1c12.q)=0 v(xbank.xarr.xr1c12.qb)={vdd} v(xbank.xarr.xr1c13.q)=0 v(xbank.xarr.xr1c13.qb)={vdd} v(xbank.xarr.xr1c14.q)=0 v(xbank.xarr.xr1c14.qb)={vdd} v(xbank.xarr.xr1c15.q)=0 v(xbank.xarr.xr1c15.qb)={vdd}
.ic v(xbank.xarr.xr2c0.q)=0 v(xbank.xarr.xr2c0.qb)={vdd} v(xbank.xarr.xr2c1.q)=0 v(xbank.xarr.xr2c1.qb)={vdd} v(xbank.xarr.xr2c2.q)=0 v(xbank.xarr.xr2c2.qb)={vdd} v(xbank.xarr.xr2c3.q)=0 v(xbank.xarr.xr2c3.qb)={vdd} v(xbank.xarr.xr2c4.q)=0 v(xbank.xarr.xr2c4.qb)={vdd} v(xbank.xarr.xr2c5.q)=0 v(xbank.xarr.xr2c5.qb)={vdd} v(xbank.xarr.xr2c6.q)=0 v(xbank.xarr.xr2c6.qb)={vdd} v(xbank.xarr.xr2c7.q)=0 v(xbank.xarr.xr2c7.qb)={vdd} v(xbank.xarr.xr2c8.q)=0 v(xbank.xarr.xr2c8.qb)={vdd} v(xbank.xarr.xr2c9.q)=0 v(xbank.xarr.xr2c9.qb)={vdd} v(xbank.xarr.xr2c10.q)=0 v(xbank.xarr.xr2c10.qb)={vdd} v(xbank.xarr.xr2c11.q)=0 v(xbank.xarr.xr2c11.qb)={vdd} v(xbank.xarr.xr2c12.q)=0 v(xbank.xarr.xr2c12.qb)={vdd} v(xbank.xarr.xr2c13.q)=0 v(xbank.xarr.xr2c13.qb)={vdd} v(xbank.xarr.xr2c14.q)=0 v(xbank.xarr.xr2c14.qb)={vdd} v(xbank.xarr.xr2c15.q)=0 v(xbank.xarr.xr2c15.qb)={vdd}
.ic v(xbank.xarr.xr3c0.q)=0 v(xbank.xarr.xr3c0.qb)={vdd} v(xbank.xarr.xr3c1.q)=0 v(xbank.xarr.xr3c1.qb)={vdd} v(xbank.xarr.xr3c2.q)=0 v(xbank.xarr.xr3c2.qb)={vdd} v(xbank.xarr.xr3c3.q)=0 v(xbank.xarr.xr3c3.qb)={vdd} v(xbank.xarr.xr3c4.q)=0 v(xbank.xarr.xr3c4.qb)={vdd} v(xbank.xarr.xr3c5.q)=0 v(xbank.xarr.xr3c5.qb)={vdd} v(xbank.xarr.xr3c6.q)=0 v(xbank.xarr.xr3c6.qb)={vdd} v(xbank.xarr.xr3c7.q)=0 v(xbank.xarr.xr3c7.qb)={vdd} v(xbank.xarr.xr3c8.q)=0 v(xbank.xarr.xr3c8.qb)={vdd} v(xbank.xarr.xr3c9.q)=0 v(xbank.xarr.xr3c9.qb)={vdd} v(xbank.xarr.xr3c10.q)=0 v(xbank.xarr.xr3c10.qb)={vdd} v(xbank.xarr.xr3c11.q)=0 v(xbank.xarr.xr3c11.qb)={vdd} v(xbank.xarr.xr3c12.q)=0 v(xbank.xarr.xr3c12.qb)={vdd} v(xbank.xarr.xr3c13.q)=0 v(xbank.xarr.xr3c13.qb)={vdd} v(xbank.xarr.xr3c14.q)=0 v(xbank.xarr.xr3c14.qb)={vdd} v(xbank.xarr.xr3c15.q)=0 v(xbank.xarr.xr3c15.qb)={vdd}
.ic v(xbank.xarr.xr4c0.q)=0 v(xbank.xarr.xr4c0.qb)={vdd} v(xbank.xarr.xr4c1.q)=0 v(xbank.xarr.xr4c1.qb)={vdd} v(xbank.xarr.xr4c2.q)=0 v(xbank.xarr.xr4c2.qb)={vdd} v(xbank.xarr.xr4c3.q)=0 v(xbank.xarr.xr4c3.qb)={vdd} v(xbank.xarr.xr4c4.q)=0 v(xbank.xarr.xr4c4.qb)={vdd} v(xbank.xarr.xr4c5.q)=0 v(xbank.xarr.xr4c5.qb)={vdd} v(xbank.xarr.xr4c6.q)=0 v(xbank.xarr.xr4c6.qb)={vdd} v(xbank.xarr.xr4c7.q)=0 v(xbank.xarr.xr4c7.qb)={vdd} v(xbank.xarr.xr4c8.q)=0 v(xbank.xarr.xr4c8.qb)={vdd} v(xbank.xarr.xr4c9.q)=0 v(xbank.xarr.xr4c9.qb)={vdd} v(xbank.xarr.xr4c10.q)=0 v(xbank.xarr.xr4c10.qb)={vdd} v(xbank.xarr.xr4c11.q)=0 v(xbank.xarr.xr4c11.qb)={vdd} v(xbank.xarr.xr4c12.q)=0 v(xbank.xarr.xr4c12.qb)={vdd} v(xbank.xarr.xr4c13.q)=0 v(xbank.xarr.xr4c13.qb)={vdd} v(xbank.xarr.xr4c14.q)=0 v(xbank.xarr.xr4c14.qb)={vdd} v(xbank.xarr.xr4c15.q)=0 v(xbank.xarr.xr4c15.qb)={vdd}
.ic v(xbank.xarr.xr5c0.q)=0 v(xbank.xarr.xr5c0.qb)={vdd} v(xbank.xarr.xr5c1.q)=0 v(xbank.xarr.xr5c1.qb)={vdd} v(xbank.xarr.xr5c2.q)={vdd} v(xbank.xarr.xr5c2.qb)=0 v(xbank.xarr.xr5c3.q)={vdd} v(xbank.xarr.xr5c3.qb)=0 v(xbank.xarr.xr5c4.q)={vdd} v(xbank.xarr.xr5c4.qb)=0 v(xbank.xarr.xr5c5.q)={vdd} v(xbank.xarr.xr5c5.qb)=0 v(xbank.xarr.xr5c6.q)=0 v(xbank.xarr.xr5c6.qb)={vdd} v(xbank.xarr.xr5c7.q)=0 v(xbank.xarr.xr5c7.qb)={vdd} v(xbank.xarr.xr5c8.q)=0 v(xbank.xarr.xr5c8.qb)={vdd} v(xbank.xarr.xr5c9.q)={vdd} v(xbank.xarr.xr5c9.qb)=0 v(xbank.xarr.xr5c10.q)=0 v(xbank.xarr.xr5c10.qb)={vdd} v(xbank.xarr.xr5c11.q)={vdd} v(xbank.xarr.xr5c11.qb)=0 v(xbank.xarr.xr5c12.q)={vdd} v(xbank.xarr.xr5c12.qb)=0 v(xbank.xarr.xr5c13.q)=0 v(xbank.xarr.xr5c13.qb)={vdd} v(xbank.xarr.xr5c14.q)={vdd} v(xbank.xarr.xr5c14.qb)=0 v(xbank.xarr.xr5c15.q)=0 v(xbank.xarr.xr5c15.qb)={vdd}
.ic v(xbank.xarr.xr6c0.q)=0 v(xbank.xarr.xr6c0.qb)={vdd} v(xbank.xarr.xr6c1.q)=0 v(xbank.xarr.xr6c1.qb)={vdd} v(xbank.xarr.xr6c2.q)=0 v(xbank.xarr.xr6c2.qb)={vdd} v(xbank.xarr.xr6c3.q)=0 v(xbank.xarr.xr6c3.qb)={vdd} v(xbank.xarr.xr6c4.q)=0 v(xbank.xarr.xr6c4.qb)={vdd} v(xbank.xarr.xr6c5.q)=0 v(xbank.xarr.xr6c5.qb)={vdd} v(xbank.xarr.xr6c6.q)=0 v(xbank.xarr.xr6c6.qb)={vdd} v(xbank.xarr.xr6c7.q)=0 v(xbank.xarr.xr6c7.qb)={vdd} v(xbank.xarr.xr6c8.q)=0 v(xbank.xarr.xr6c8.qb)={vdd} v(xbank.xarr.xr6c9.q)=0 v(xbank.xarr.xr6c9.qb)={vdd} v(xbank.xarr.xr6c10.q)=0 v(xbank.xarr.xr6c10.qb)={vdd} v(xbank.xarr.xr6c11.q)=0 v(xbank.xarr.xr6c11.qb)={vdd} v(xbank.xarr.xr6c12.q)=0 v(xbank.xarr.xr6c12.qb)={vdd} v(xbank.xarr.xr6c13.q)=0 v(xbank.xarr.xr6c13.qb)={vdd} v(xbank.xarr.xr6c14.q)=0 v(xbank.xarr.xr6c14.qb)={vdd} v(xbank.xarr.xr6c15.q)=0 v(xbank.xarr.xr6c15.qb)={vdd}
.ic v(xbank.xarr.xr7c0.q)=0 v(xbank.xarr.xr7c0.qb)={vdd} v(xbank.xarr.xr7c1.q)=0 v(xbank.xarr.xr7c1.qb)={vdd} v(xbank.xarr.xr7c2.q)=0 v(xbank.xarr.xr7c2.qb)={vdd} v(xbank.xarr.xr7c3.q)=0 v(xbank.xarr.xr7c3.qb)={vdd} v(xbank.xarr.xr7c4.q)=0 v(xbank.xarr.xr7c4.qb)={vdd} v(xbank.xarr.xr7c5.q)=0 v(xbank.xarr.xr7c5.qb)={vdd} v(xbank.xarr.xr7c6.q)=0 v(xbank.xarr.xr7c6.qb)={vdd} v(xbank.xarr.xr7c7.q)=0 v(xbank.xarr.xr7c7.qb)={vdd} v(xbank.xarr.xr7c8.q)=0 v(xbank.xarr.xr7c8.qb)={vdd} v(xbank.xarr.xr7c9.q)=0 v(xbank.xarr.xr7c9.qb)={vdd} v(xbank.xarr.xr7c10.q)=0 v(xbank.xarr.xr7c10.qb)={vdd} v(xbank.xarr.xr7c11.q)=0 v(xbank.xarr.xr7c11.qb)={vdd} v(xbank.xarr.xr7c12.q)=0 v(xbank.xarr.xr7c12.qb)={vdd} v(xbank.xarr.xr7c13.q)=0 v(xbank.xarr.xr7c13.qb)={vdd} v(xbank.xarr.xr7c14.q)=0 v(xbank.xarr.xr7c14.qb)={vdd} v(xbank.xarr.xr7c15.q)=0 v(xbank.xarr.xr7c15.qb)={vdd}
.ic v(xbank.xarr.xr8c0.q)=0 v(xbank.xarr.xr8c0.qb)={vdd} v(xbank.xarr.xr8c1.q)=0 v(xbank.xarr.xr8c1.qb)={vdd} v(xbank.xarr.xr8c2.q)=0 v(xbank.xarr.xr8c2.qb)={vdd} v(xbank.xarr.xr8c3.q)=0 v(xbank.xarr.xr8c3.qb)={vdd} v(xbank.xarr.xr8c4.q)=0 v(xbank.xarr.xr8c4.qb)={vdd} v(xbank.xarr.xr8c5.q)=0 v(xbank.xarr.xr8c5.qb)={vdd} v(xbank.xarr.xr8c6.q)=0 v(xbank.xarr.xr8c6.qb)={vdd} v(xbank.xarr.xr8c7.q)=0 v(xbank.xarr.xr8c7.qb)={vdd} v(xbank.xarr.xr8c8.q)=0 v(xbank.xarr.xr8c8.qb)={vdd} v(xbank.xarr.xr8c9.q)=0 v(xbank.xarr.xr8c9.qb)={vdd} v(xbank.xarr.xr8c10.q)=0 v(xbank.xarr.xr8c10.qb)={vdd} v(xbank.xarr.xr8c11.q)=0 v(xbank.xarr.xr8c11.qb)={vdd} v(xbank.xarr.xr8c12.q)=0 v(xbank.xarr.xr8c12.qb)={vdd} v(xbank.xarr.xr8c13.q)=0 v(xbank.xarr.xr8c13.qb)={vdd} v(xbank.xarr.xr8c14.q)=0 v(xbank.xarr.xr8c14.qb)={vdd} v(xbank.xarr.xr8c15.q)=0 v(xbank.xarr.xr8c15.qb)={vdd}
.ic v(xbank.xarr.xr9c0.q)=0 v(xbank.xarr.xr9c0.qb)={vdd} v(xbank.xarr.xr9c1.q)=0 v(xbank.xarr.xr9c1.qb)={vdd} v(xbank.xarr.xr9c2.q)=0 v(xbank.xarr.xr9c2.qb)={vdd} v(xbank.xarr.xr9c3.q)=0 v(xbank.xarr.xr9c3.qb)={vdd} v(xbank.xarr.xr9c4.q)=0 v(xbank.xarr.xr9c4.qb)={vdd} v(xbank.xarr.xr9c5.q)=0 v(xbank.xarr.xr9c5.qb)={vdd} v(xbank.xarr.xr9c6.q)=0 v(xbank.xarr.xr9c6.qb)={vdd} v(xbank.xarr.xr9c7.q)=0 v(xbank.xarr.xr9c7.qb)={vdd} v(xbank.xarr.xr9c8.q)=0 v(xbank.xarr.xr9c8.qb)={vdd} v(xbank.xarr.xr9c9.q)=0 v(xbank.xarr.xr9c9.qb)={vdd} v(xbank.xarr.xr9c10.q)=0 v(xbank.xarr.xr9c10.qb)={vdd} v(xbank.xarr.xr9c11.q)=0 v(xbank.xarr.xr9c11.qb)={vdd} v(xbank.xarr.xr9c12.q)=0 v(xbank.xarr.xr9c12.qb)={vdd} v(xbank.xarr.xr9c13.q)=0 v(xbank.xarr.xr9c13.qb)={vdd} v(xbank.xarr.xr9c14.q)=0 v(xbank.xarr.xr9c14.qb)={vdd} v(xbank.xarr.xr9c15.q)=0 v(xbank.xarr.xr9c15.qb)={vdd}
.ic v(xbank.xarr.xr10c0.q)={vdd} v(xbank.xarr.xr10c0.qb)=0 v(xbank.xarr.xr10c1.q)={vdd} v(xbank.xarr.xr10c1.qb)=0 v(xbank.xarr.xr10c2.q)=0 v(xbank.xarr.xr10c2.qb)={vdd} v(xbank.xarr.xr10c3.q)=0 v(xbank.xarr.xr10c3.qb)={vdd} v(xbank.xarr.xr10c4.q)=0 v(xbank.xarr.xr10c4.qb)={vdd} v(xbank.xarr.xr10c5.q)=0 v(xbank.xarr.xr10c5.qb)={vdd} v(xbank.xarr.xr10c6.q)={vdd} v(xbank.xarr.xr10c6.qb)=0 v(xbank.xarr.xr10c7.q)={vdd} v(xbank.xarr.xr10c7.qb)=0 v(xbank.xarr.xr10c8.q)={vdd} v(xbank.xarr.xr10c8.qb)=0 v(xbank.xarr.xr10c9.q)=0 v(xbank.xarr.xr10c9.qb)={vdd} v(xbank.xarr.xr10c10.q)={vdd} v(xbank.xarr.xr10c10.qb)=0 v(xbank.xarr.xr10c11.q)=0 v(xbank.xarr.xr10c11.qb)={vdd} v(xbank.xarr.xr10c12.q)=0 v(xbank.xarr.xr10c12.qb)={vdd} v(xbank.xarr.xr10c13.q)={vdd} v(xbank.xarr.xr10c13.qb)=0 v(xbank.xarr.xr10c14.q)=0 v(xbank.xarr.xr10c14.qb)={vdd} v(xbank.xarr.xr10c15.q)={vdd} v(xbank.xarr.xr10c15.qb)=0
.ic v(xbank.xarr.xr11c0.q)=0 v(xbank.xarr.xr11c0.qb)={vdd} v(xbank.xarr.xr11c1.q)=0 v(xbank.xarr.xr11c1.qb)={vdd} v(xbank.xarr.xr11c2.q)=0 v(xbank.xarr.xr11c2.qb)={vdd} v(xbank.xarr.xr11c3.q)=0 v(xbank.xarr.xr11c3.qb)={vdd} v(xbank.xarr.xr11c4.q)=0 v(xbank.xarr.xr11c4.qb)={vdd} v(xbank.xarr.xr11c5.q)=0 v(xbank.xarr.xr11c5.qb)={vdd} v(xbank.xarr.xr11c6.q)=0 v(xbank.xarr.xr11c6.qb)={vdd} v(xbank.xarr.xr11c7.q)=0 v(xbank.xarr.xr11c7.qb)={vdd} v(xbank.xarr.xr11c8.q)=0 v(xbank.xarr.xr11c8.qb)={vdd} v(xbank.xarr.xr11c9.q)=0 v(xbank.xarr.xr11c9.qb)={vdd} v(xbank.xarr.xr11c10.q)=0 v(xbank.xarr.xr11c10.qb)={vdd} v(xbank.xarr.xr11c11.q)=0 v(xbank.xarr.xr11c11.qb)={vdd} v(xbank.xarr.xr11c12.q)=0 v(xbank.xarr.xr11c12.qb)={vdd} v(xbank.xarr.xr11c13.q)=0 v(xbank.xarr.xr11c13.qb)={vdd} v(xbank.xarr.xr11c14.q)=0 v(xbank.xarr.xr11c14.qb)={vdd} v(xbank.xarr.xr11c15.q)=0 v(xbank.xarr.xr11c15.qb)={vdd}
.ic v(xbank.xarr.xr12c0.q)=0 v(xbank.xarr.xr12c0.qb)={vdd} v(xbank.xarr.xr12c1.q)=0 v(xbank.xarr.xr12c1.qb)={vdd} v(xbank.xarr.xr12c2.q)=0 v(xbank.xarr.xr12c2.qb)={vdd} v(xbank.xarr.xr12c3.q)=0 v(xbank.xarr.xr12c3.qb)={vdd} v(xbank.xarr.xr12c4.q)=0 v(xbank.xarr.xr12c4.qb)={vdd} v(xbank.xarr.xr12c5.q)=0 v(xbank.xarr.xr12c5.qb)={vdd} v(xbank.xarr.xr12c6.q)=0 v(xbank.xarr.xr12c6.qb)={vdd} v(xbank.xarr.xr12c7.q)=0 v(xbank.xarr.xr12c7.qb)={vdd} v(xbank.xarr.xr12c8.q)=0 v(xbank.xarr.xr12c8.qb)={vdd} v(xbank.xarr.xr12c9.q)=0 v(xbank.xarr.xr12c9.qb)={vdd} v(xbank.xarr.xr12c10.q)=0 v(xbank.xarr.xr12c10.qb)={vdd} v(xbank.xarr.xr12c11.q)=0 v(xbank.xarr.xr12c11.qb)={vdd} v(xbank.xarr.xr12c12.q)=0 v(xbank.xarr.xr12c12.qb)={vdd} v(xbank.xarr.xr12c13.q)=0 v(xbank.xarr.xr12c13.qb)={vdd} v(xbank.xarr.xr12c14.q)=0 v(xbank.xarr.xr12c14.qb)={vdd} v(xbank.xarr.xr12c15.q)=0 v(xbank.xarr.xr12c15.qb)={vdd}
.ic v(xbank.xarr.xr13c0.q)=0 v(xbank.xarr.xr13c0.qb)={vdd} v(xbank.xarr.xr13c1.q)=0 v(xbank.xarr.xr13c1.qb)={vdd} v(xbank.xarr.xr13c2.q)=0 v(xbank.xarr.xr13c2.qb)={vdd} v(xbank.xarr.xr13c3.q)=0 v(xbank.xarr.xr13c3.qb)={vdd} v(xbank.xarr.xr13c4.q)=0 v(xbank.xarr.xr13c4.qb)={vdd} v(xbank.xarr.xr13c5.q)=0 v(xbank.xarr.xr13c5.qb)={vdd} v(xbank.xarr.xr13c6.q)=0 v(xbank.xarr.xr13c6.qb)={vdd} v(xbank.xarr.xr13c7.q)=0 v(xbank.xarr.xr13c7.qb)={vdd} v(xbank.xarr.xr13c8.q)=0 v(xbank.xarr.xr13c8.qb)={vdd} v(xbank.xarr.xr13c9.q)=0 v(xbank.xarr.xr13c9.qb)={vdd} v(xbank.xarr.xr13c10.q)=0 v(xbank.xarr.xr13c10.qb)={vdd} v(xbank.xarr.xr13c11.q)=0 v(xbank.xarr.xr13c11.qb)={vdd} v(xbank.xarr.xr13c12.q)=0 v(xbank.xarr.xr13c12.qb)={vdd} v(xbank.xarr.xr13c13.q)=0 v(xbank.xarr.xr13c13.qb)={vdd} v(xbank.xarr.xr13c14.q)=0 v(xbank.xarr.xr13c14.qb)={vdd} v(xbank.xarr.xr13c15.q)=0 v(xbank.xarr.xr13c15.qb)={vdd}
.ic v(xbank.xarr.xr14c0.q)=0 v(xbank.xarr.xr14c0.qb)={vdd} v(xbank.xarr.xr14c1.q)=0 v(xbank.xarr.xr14c1.qb)={vdd} v(xbank.xarr.xr14c2.q)=0 v(xbank.xarr.xr14c2.qb)={vdd} v(xbank.xarr.xr14c3.q)=0 v(xbank.xarr.xr14c3.qb)={vdd} v(xbank.xarr.xr14c4.q)=0 v(xbank.xarr.xr14c4.qb)={vdd} v(xbank.xarr.xr14c5.q)=0 v(xbank.xarr.xr14c5.qb)={vdd} v(xbank.xarr.xr14c6.q)=0 v(xbank.xarr.xr14c6.qb)={vdd} v(xbank.xarr.xr14c7.q)=0 v(xbank.xarr.xr14c7.qb)={vdd} v(xbank.xarr.xr14c8.q)=0 v(xbank.xarr.xr14c8.qb)={vdd} v(xbank.xarr.xr14c9.q)=0 v(xbank.xarr.xr14c9.qb)={vdd} v(xbank.xarr.xr14c10.q)=0 v(xbank.xarr.xr14c10.qb)={vdd} v(xbank.xarr.xr14c11.q)=0 v(xbank.xarr.xr14c11.qb)={vdd} v(xbank.xarr.xr14c12.q)=0 v(xbank.xarr.xr14c12.qb)={vdd} v(xbank.xarr.xr14c13.q)=0 v(xbank.xarr.xr14c13.qb)={vdd} v(xbank.xarr.xr14c14.q)=0 v(xbank.xarr.xr14c14.qb)={vdd} v(xbank.xarr.xr14c15.q)=0 v(xbank.xarr.xr14c15.qb)={vdd}
.ic v(xbank.xarr.xr15c0.q)=0 v(xbank.xarr.xr15c0.qb)={vdd} v(xbank.xarr.xr15c1.q)=0 v(xbank.xarr.xr15c1.qb)={vdd} v(xbank.xarr.xr15c2.q)=0 v(xbank.xarr.xr15c2.qb)={vdd} v(xbank.xarr.xr15c3.q)=0 v(xbank.xarr.xr15c3.qb)={vdd} v(xbank.xarr.xr15c4.q)=0 v(xbank.xarr.xr15c4.qb)={vdd} v(xbank.xarr.xr15c5.q)=0 v(xbank.xarr.xr15c5.qb)={vdd} v(xbank.xarr.xr15c6.q)=0 v(xbank.xarr.xr15c6.qb)={vdd} v(xbank.xarr.xr15c7.q)=0 v(xbank.xarr.xr15c7.qb)={vdd} v(xbank.xarr.xr15c8.q)=0 v(xbank.xarr.xr15c8.qb)={vdd} v(xbank.xarr.xr15c9.q)=0 v(xbank.xarr.xr15c9.qb)={vdd} v(xbank.xarr.xr15c10.q)=0 v(xbank.xarr.xr15c10.qb)={vdd} v(xbank.xarr.xr15c11.q)=0 v(xbank.xarr.xr15c11.qb)={vdd} v(xbank.xarr.xr15c12.q)=0 v(xbank.xarr.xr15c12.qb)={vdd} v(xbank.xarr.xr15c13.q)=0 v(xbank.xarr.xr15c13.qb)={vdd} v(xbank.xarr.xr15c14.q)=0 v(xbank.xarr.xr15c14.qb)={vdd} v(xbank.xarr.xr15c15.q)=0 v(xbank.xarr.xr15c15.qb)={vdd}
.ic v(xbank.xcol0.xdo.ql)=0 v(xbank.xcol0.xdo.qlb)={vdd} v(xbank.xcol1.xdo.ql)=0 v(xbank.xcol1.xdo.qlb)={vdd} v(xbank.xcol2.xdo.ql)=0 v(xbank.xcol2.xdo.qlb)={vdd} v(xbank.xcol3.xdo.ql)=0 v(xbank.xcol3.xdo.qlb)={vdd} v(xbank.xcol4.xdo.ql)=0 v(xbank.xcol4.xdo.qlb)={vdd} v(xbank.xcol5.xdo.ql)=0 v(xbank.xcol5.xdo.qlb)={vdd} v(xbank.xcol6.xdo.ql)=0 v(xbank.xcol6.xdo.qlb)={vdd} v(xbank.xcol7.xdo.ql)=0 v(xbank.xcol7.xdo.qlb)={vdd} v(xbank.xcol8.xdo.ql)=0 v(xbank.xcol8.xdo.qlb)={vdd} v(xbank.xcol9.xdo.ql)=0 v(xbank.xcol9.xdo.qlb)={vdd} v(xbank.xcol10.xdo.ql)=0 v(xbank.xcol10.xdo.qlb)={vdd} v(xbank.xcol11.xdo.ql)=0 v(xbank.xcol11.xdo.qlb)={vdd} v(xbank.xcol12.xdo.ql)=0 v(xbank.xcol12.xdo.qlb)={vdd} v(xbank.xcol13.xdo.ql)=0 v(xbank.xcol13.xdo.qlb)={vdd} v(xbank.xcol14.xdo.ql)=0 v(xbank.xcol14.xdo.qlb)={vdd} v(xbank.xcol15.xdo.ql)=0 v(xbank.xcol15.xdo.qlb)={vdd}
.control
set num_threads=1
save vdd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
tran 10p 50n 0 100p
let half = v(vdd)[0] / 2
* the pattern written to row 5, bit c first; row 10 holds its complement
compose pat values 1 1 0 0 0 0 1 1 1 0 1 0 0 1 0 1
let errors = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran a5 find v(dout$c) at=34.95n
  meas tran a10 find v(dout$c) at=49.95n
  let errors = errors + abs((a5 gt half) - pat[$c]) + abs((a10 gt half) - (1 - pat[$c]))
end
echo "bit_errors = $&errors"
rusage time
.endc
.end
