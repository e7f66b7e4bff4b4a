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
