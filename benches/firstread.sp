* firstread: the selected row's cell ground at sense enable in the first read after the core has
* idled in PCH, of a checkerboard word over the checkerboard. One whole core, xcb, holds the test
* pattern's checkerboard (benches/stim/ic_firstread.inc) and reads word 0 (AAAA) once, after 18.75 ns
* in PCH (benches/stim/firstread.inc). While the core idles, each unselected row driver's pull-up
* stack node n4 sits at its idle level; the read is the first that WLEN_N's fall sees so. Figure:
*   lowering_mv  mV below VSS at the 50 % crossing of the core's buffered SAE (row cell_ground_first_read)
* Started with uic: every cell is preset by .ic and the bench idles in PCH first.
.include $ROOT/netlist/sram_array.sp
.include $ROOT/netlist/sram_col.sp
.include $ROOT/netlist/sram_core.sp
.include $ROOT/benches/stim/firstread.inc
.include $ROOT/benches/stim/ic_firstread.inc
vdd vdd 0 {vdd}
xcb vdd 0 pch wla sae out we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ hv sram_core
* each DOUT drives a kit buffer, its next stage
xl0 l0 d0 vdd 0 sg13g2_buf_1
xl1 l1 d1 vdd 0 sg13g2_buf_1
xl2 l2 d2 vdd 0 sg13g2_buf_1
xl3 l3 d3 vdd 0 sg13g2_buf_1
xl4 l4 d4 vdd 0 sg13g2_buf_1
xl5 l5 d5 vdd 0 sg13g2_buf_1
xl6 l6 d6 vdd 0 sg13g2_buf_1
xl7 l7 d7 vdd 0 sg13g2_buf_1
xl8 l8 d8 vdd 0 sg13g2_buf_1
xl9 l9 d9 vdd 0 sg13g2_buf_1
xl10 l10 d10 vdd 0 sg13g2_buf_1
xl11 l11 d11 vdd 0 sg13g2_buf_1
xl12 l12 d12 vdd 0 sg13g2_buf_1
xl13 l13 d13 vdd 0 sg13g2_buf_1
xl14 l14 d14 vdd 0 sg13g2_buf_1
xl15 l15 d15 vdd 0 sg13g2_buf_1
.control
set num_threads=1
option noinit
save vdd xcb.saen xcb.cvss0 xcb.xrd1.n4 xcb.xrd15.n4
save d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
tran 0.5n 37.5n 0 0.1n uic
let half = v(vdd)[0] / 2
meas tran tsa when v(xcb.saen)=$&half rise=1
meas tran vsa find v(xcb.cvss0) at=$&tsa
let low = -1000 * vsa
echo "lowering_mv = $&low"
* the pull-up stack node of two unselected drivers (rows 1 and 15) at the end of the idle, just
* before PCH falls (18.75 ns)
meas tran n4a find v(xcb.xrd1.n4) at=18.7n
meas tran n4b find v(xcb.xrd15.n4) at=18.7n
echo "info: unselected drivers' pull-up stack node n4 at 18.7 ns, rows 1 / 15 [V]: $&n4a $&n4b"
* the word on DOUT in OUT (at 36 ns), as an unsigned number (bit i = DOUT<i>): word 0 holds AAAA
let wd = 0
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran qd find v(d$b) at=36n
  let wd = wd + (2 ^ $b) * (qd gt half)
end
echo "info: word on DOUT in OUT [43690 = AAAA read right]: $&wd"
rusage time
.endc
.end
