* core_read: one read of row 9 on the whole core (drawn array extracted), for the model's agreement.
* tools/model_bench.py puts the corner's header and the blocks' netlists ahead of this deck, and
* the array's preset (rowread's complement background: the other 15 rows hold the complement of
* row 9's word A5C3) as core_ic.inc. Stimulus: rowread's (one read of row 9, WLA edge at 18.75 ns,
* SAE edge at 25 ns), cut after the latches' enable. Prints, at the 50 % crossing of the core's
* buffered SAE (xcore.saen): the time, each column's V(BL) and V(BLB), the cell ground and node B;
* writes core_wave.txt (time, then each column's V(BL) - V(BLB), the whole run at the
* simulator's own time points) for the differential mid-read.
* Started with uic: every cell is preset by .ic and the core idles in PCH first.
.include $ROOT/netlist/sram_col.sp
.include $ROOT/netlist/sram_core.sp
.include $ROOT/benches/stim/rowread.inc
.include core_ic.inc
vdd vdd 0 {vdd}
xcore vdd 0 pch wla sae out we a0 a1 a2 a3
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
save vdd wla xcore.saen xcore.wl9 xcore.cvss9 xcore.vneg xcore.xas.platea
save xcore.bl0 xcore.bl1 xcore.bl2 xcore.bl3 xcore.bl4 xcore.bl5 xcore.bl6 xcore.bl7 xcore.bl8 xcore.bl9 xcore.bl10 xcore.bl11 xcore.bl12 xcore.bl13 xcore.bl14 xcore.bl15
save xcore.blb0 xcore.blb1 xcore.blb2 xcore.blb3 xcore.blb4 xcore.blb5 xcore.blb6 xcore.blb7 xcore.blb8 xcore.blb9 xcore.blb10 xcore.blb11 xcore.blb12 xcore.blb13 xcore.blb14 xcore.blb15
tran 0.5n 26.5n 0 0.1n uic
let half = v(vdd)[0] / 2
let w90 = 0.9 * v(vdd)[0]
meas tran tsaen when v(xcore.saen)=$&half rise=1
meas tran twl when v(xcore.wl9)=$&half rise=1
meas tran tpa when v(xcore.xas.platea)=$&half fall=1
meas tran vcg find v(xcore.cvss9) at=$&tsaen
meas tran vb find v(xcore.vneg) at=$&tsaen
echo "core: t_saen_ns $&tsaen"
echo "core: t_wl_ns $&twl"
echo "core: t_platea_ns $&tpa"
echo "core: cvss_v $&vcg"
echo "core: vneg_v $&vb"
meas tran twla when v(wla)=$&half rise=1
meas tran twl90 when v(xcore.wl9)=$&w90 td=$&twla rise=1
echo "core: t_wl90_ns $&twl90"
let d0 = v(xcore.bl0) - v(xcore.blb0)
let d1 = v(xcore.bl1) - v(xcore.blb1)
let d2 = v(xcore.bl2) - v(xcore.blb2)
let d3 = v(xcore.bl3) - v(xcore.blb3)
let d4 = v(xcore.bl4) - v(xcore.blb4)
let d5 = v(xcore.bl5) - v(xcore.blb5)
let d6 = v(xcore.bl6) - v(xcore.blb6)
let d7 = v(xcore.bl7) - v(xcore.blb7)
let d8 = v(xcore.bl8) - v(xcore.blb8)
let d9 = v(xcore.bl9) - v(xcore.blb9)
let d10 = v(xcore.bl10) - v(xcore.blb10)
let d11 = v(xcore.bl11) - v(xcore.blb11)
let d12 = v(xcore.bl12) - v(xcore.blb12)
let d13 = v(xcore.bl13) - v(xcore.blb13)
let d14 = v(xcore.bl14) - v(xcore.blb14)
let d15 = v(xcore.bl15) - v(xcore.blb15)
set wr_singlescale
wrdata core_wave.txt d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran dbl find v(xcore.bl$c) at=$&tsaen
  meas tran dblb find v(xcore.blb$c) at=$&tsaen
  echo "core: bl_blb_v $c $&dbl $&dblb"
end
rusage time
.endc
.end
