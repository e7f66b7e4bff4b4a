* rowread_wave: the read row's cell ground against time in one read, for the datasheet's plot.
* The rowread bench's circuit and stimulus as they are (two cores reading row 9, presets by .ic);
* only the control section differs: it writes the waveforms of xcmp (the complement background)
* with named columns for tools/plots.py, and prints the cell ground at SAE as rowread does.
* Two whole cores read row 9 at the same instant: in xcmp the other 15 rows hold the complement
* of row 9's word (the background that erodes the level most), in xeq the same word (the deepest
* level); both preset by .ic (benches/stim/ic_rowread.inc). Figures:
*   lowering_mv  mV below VSS at the 50 % crossing of each core's own buffered SAE (row cell_ground)
*   stress_v     VDD plus the depth of the lowest of VNEG, the CVSS lines and the bitlines
*   b_over_mv    B (VNEG) above VSS from the OUT edge to the end of the following PCH
* .param skew (default 0) moves the bench's WLA edges against PCH.
* Started with uic: every cell is preset by .ic and the bench idles in PCH first.
.include $ROOT/netlist/sram_array.sp
.include $ROOT/netlist/sram_col.sp
.include $ROOT/netlist/sram_core.sp
.include $ROOT/benches/stim/rowread.inc
.include $ROOT/benches/stim/ic_rowread.inc
vdd vdd 0 {vdd}
xcmp vdd 0 pch wla sae out we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dc10 dc11 dc12 dc13 dc14 dc15
+ hv sram_core
xeq vdd 0 pch wla sae out we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ de0 de1 de2 de3 de4 de5 de6 de7 de8 de9 de10 de11 de12 de13 de14 de15
+ hv sram_core
* each DOUT of both cores drives a kit buffer, its next stage
xlc0 lc0 dc0 vdd 0 sg13g2_buf_1
xlc1 lc1 dc1 vdd 0 sg13g2_buf_1
xlc2 lc2 dc2 vdd 0 sg13g2_buf_1
xlc3 lc3 dc3 vdd 0 sg13g2_buf_1
xlc4 lc4 dc4 vdd 0 sg13g2_buf_1
xlc5 lc5 dc5 vdd 0 sg13g2_buf_1
xlc6 lc6 dc6 vdd 0 sg13g2_buf_1
xlc7 lc7 dc7 vdd 0 sg13g2_buf_1
xlc8 lc8 dc8 vdd 0 sg13g2_buf_1
xlc9 lc9 dc9 vdd 0 sg13g2_buf_1
xlc10 lc10 dc10 vdd 0 sg13g2_buf_1
xlc11 lc11 dc11 vdd 0 sg13g2_buf_1
xlc12 lc12 dc12 vdd 0 sg13g2_buf_1
xlc13 lc13 dc13 vdd 0 sg13g2_buf_1
xlc14 lc14 dc14 vdd 0 sg13g2_buf_1
xlc15 lc15 dc15 vdd 0 sg13g2_buf_1
xle0 le0 de0 vdd 0 sg13g2_buf_1
xle1 le1 de1 vdd 0 sg13g2_buf_1
xle2 le2 de2 vdd 0 sg13g2_buf_1
xle3 le3 de3 vdd 0 sg13g2_buf_1
xle4 le4 de4 vdd 0 sg13g2_buf_1
xle5 le5 de5 vdd 0 sg13g2_buf_1
xle6 le6 de6 vdd 0 sg13g2_buf_1
xle7 le7 de7 vdd 0 sg13g2_buf_1
xle8 le8 de8 vdd 0 sg13g2_buf_1
xle9 le9 de9 vdd 0 sg13g2_buf_1
xle10 le10 de10 vdd 0 sg13g2_buf_1
xle11 le11 de11 vdd 0 sg13g2_buf_1
xle12 le12 de12 vdd 0 sg13g2_buf_1
xle13 le13 de13 vdd 0 sg13g2_buf_1
xle14 le14 de14 vdd 0 sg13g2_buf_1
xle15 le15 de15 vdd 0 sg13g2_buf_1
.control
set num_threads=1
option noinit
set wr_singlescale
set wr_vecnames
save vdd pch wla sae out xcmp.saen xcmp.wl9 xcmp.cvss9 xcmp.cvss8 xcmp.vneg xcmp.xas.platea xcmp.bl0 xcmp.blb0
tran 0.5n 43.75n 0 0.1n uic
let half = v(vdd)[0] / 2
meas tran tsc when v(xcmp.saen)=$&half rise=1
meas tran vsc find v(xcmp.cvss9) at=$&tsc
let low_cmp = -1000 * vsc
echo "lowering_mv = $&low_cmp"
wrdata rowread_wave.txt v(vdd) v(pch) v(wla) v(sae) v(out) v(xcmp.saen) v(xcmp.wl9) v(xcmp.cvss9) v(xcmp.cvss8) v(xcmp.vneg) v(xcmp.xas.platea) v(xcmp.bl0) v(xcmp.blb0)
rusage time
.endc
.end
