* rowread: the selected row's cell ground at sense enable, all sixteen cells of the row reading.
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
save vdd pch wla xcmp.saen xeq.saen xcmp.wl9 xeq.wl9 xcmp.rda xeq.rda
save dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dc10 dc11 dc12 dc13 dc14 dc15
save de0 de1 de2 de3 de4 de5 de6 de7 de8 de9 de10 de11 de12 de13 de14 de15
save xcmp.vneg xcmp.cvss0 xcmp.cvss1 xcmp.cvss2 xcmp.cvss3 xcmp.cvss4 xcmp.cvss5 xcmp.cvss6 xcmp.cvss7 xcmp.cvss8 xcmp.cvss9 xcmp.cvss10 xcmp.cvss11 xcmp.cvss12 xcmp.cvss13 xcmp.cvss14 xcmp.cvss15
save xcmp.bl0 xcmp.bl1 xcmp.bl2 xcmp.bl3 xcmp.bl4 xcmp.bl5 xcmp.bl6 xcmp.bl7 xcmp.bl8 xcmp.bl9 xcmp.bl10 xcmp.bl11 xcmp.bl12 xcmp.bl13 xcmp.bl14 xcmp.bl15
save xcmp.blb0 xcmp.blb1 xcmp.blb2 xcmp.blb3 xcmp.blb4 xcmp.blb5 xcmp.blb6 xcmp.blb7 xcmp.blb8 xcmp.blb9 xcmp.blb10 xcmp.blb11 xcmp.blb12 xcmp.blb13 xcmp.blb14 xcmp.blb15
save xeq.vneg xeq.cvss0 xeq.cvss1 xeq.cvss2 xeq.cvss3 xeq.cvss4 xeq.cvss5 xeq.cvss6 xeq.cvss7 xeq.cvss8 xeq.cvss9 xeq.cvss10 xeq.cvss11 xeq.cvss12 xeq.cvss13 xeq.cvss14 xeq.cvss15
save xeq.bl0 xeq.bl1 xeq.bl2 xeq.bl3 xeq.bl4 xeq.bl5 xeq.bl6 xeq.bl7 xeq.bl8 xeq.bl9 xeq.bl10 xeq.bl11 xeq.bl12 xeq.bl13 xeq.bl14 xeq.bl15
save xeq.blb0 xeq.blb1 xeq.blb2 xeq.blb3 xeq.blb4 xeq.blb5 xeq.blb6 xeq.blb7 xeq.blb8 xeq.blb9 xeq.blb10 xeq.blb11 xeq.blb12 xeq.blb13 xeq.blb14 xeq.blb15
tran 0.5n 43.75n 0 0.1n uic
let half = v(vdd)[0] / 2
meas tran tsc when v(xcmp.saen)=$&half rise=1
meas tran tse when v(xeq.saen)=$&half rise=1
meas tran vsc find v(xcmp.cvss9) at=$&tsc
meas tran vse find v(xeq.cvss9) at=$&tse
let low_cmp = -1000 * vsc
let low_eq = -1000 * vse
let erosion = low_eq - low_cmp
echo "info: complement background, cell ground at SAE [mV below VSS]: $&low_cmp"
echo "info: equal background, cell ground at SAE [mV below VSS]: $&low_eq"
echo "info: erosion (equal minus complement) [mV]: $&erosion"
echo "lowering_mv = $&low_cmp"
echo "lowering_mv = $&low_eq"
* for the record: the cell ground when WL9 crosses 50 %. A read whose wordline never rises
* leaves these measures empty (the bench lists them in may_fail); the sentinel -1e6 then shows
let twc = 1
let twe = 1
let vwc = 1e3
let vwe = 1e3
meas tran twc when v(xcmp.wl9)=$&half rise=1
meas tran twe when v(xeq.wl9)=$&half rise=1
meas tran vwc find v(xcmp.cvss9) at=$&twc
meas tran vwe find v(xeq.cvss9) at=$&twe
let wl_cmp = -1000 * vwc
let wl_eq = -1000 * vwe
echo "info: cell ground at the WL 50 % crossing, complement / equal [mV below VSS]: $&wl_cmp $&wl_eq"
* B above VSS from B's reset letting go (RDA's 50 % rise) to the read wordline's 50 % crossing,
* both cores (the reset gate's charge onto B); the sentinel -1e6 shows if either time is missing
let trc = 1
let tre = 1
meas tran tpf when v(pch)=$&half fall=1
meas tran trc when v(xcmp.rda)=$&half rise=1 from=$&tpf
meas tran tre when v(xeq.rda)=$&half rise=1 from=$&tpf
let blc = -1e-3
let ble = -1e-3
if (trc lt twc) and (twc lt 1)
  meas tran blc max v(xcmp.vneg) from=$&trc to=$&twc
end
if (tre lt twe) and (twe lt 1)
  meas tran ble max v(xeq.vneg) from=$&tre to=$&twe
end
let b_lift = 1000 * blc
if ble gt blc
  let b_lift = 1000 * ble
end
echo "info: B's highest level above VSS from the reset letting go to the WL 50 % crossing [mV]: $&b_lift"
* device stress: VDD plus the depth of the lowest of VNEG, every CVSS line and every bitline
* of both cores, worst over the whole run (the supply is the ideal source vdd)
let stress = 0
foreach n xcmp.vneg xcmp.cvss0 xcmp.cvss1 xcmp.cvss2 xcmp.cvss3 xcmp.cvss4 xcmp.cvss5 xcmp.cvss6 xcmp.cvss7 xcmp.cvss8 xcmp.cvss9 xcmp.cvss10 xcmp.cvss11 xcmp.cvss12 xcmp.cvss13 xcmp.cvss14 xcmp.cvss15
  let s = vecmax(v(vdd) - v($n))
  if s gt stress
    let stress = s
  end
end
foreach n xcmp.bl0 xcmp.bl1 xcmp.bl2 xcmp.bl3 xcmp.bl4 xcmp.bl5 xcmp.bl6 xcmp.bl7 xcmp.bl8 xcmp.bl9 xcmp.bl10 xcmp.bl11 xcmp.bl12 xcmp.bl13 xcmp.bl14 xcmp.bl15
  let s = vecmax(v(vdd) - v($n))
  if s gt stress
    let stress = s
  end
end
foreach n xcmp.blb0 xcmp.blb1 xcmp.blb2 xcmp.blb3 xcmp.blb4 xcmp.blb5 xcmp.blb6 xcmp.blb7 xcmp.blb8 xcmp.blb9 xcmp.blb10 xcmp.blb11 xcmp.blb12 xcmp.blb13 xcmp.blb14 xcmp.blb15
  let s = vecmax(v(vdd) - v($n))
  if s gt stress
    let stress = s
  end
end
foreach n xeq.vneg xeq.cvss0 xeq.cvss1 xeq.cvss2 xeq.cvss3 xeq.cvss4 xeq.cvss5 xeq.cvss6 xeq.cvss7 xeq.cvss8 xeq.cvss9 xeq.cvss10 xeq.cvss11 xeq.cvss12 xeq.cvss13 xeq.cvss14 xeq.cvss15
  let s = vecmax(v(vdd) - v($n))
  if s gt stress
    let stress = s
  end
end
foreach n xeq.bl0 xeq.bl1 xeq.bl2 xeq.bl3 xeq.bl4 xeq.bl5 xeq.bl6 xeq.bl7 xeq.bl8 xeq.bl9 xeq.bl10 xeq.bl11 xeq.bl12 xeq.bl13 xeq.bl14 xeq.bl15
  let s = vecmax(v(vdd) - v($n))
  if s gt stress
    let stress = s
  end
end
foreach n xeq.blb0 xeq.blb1 xeq.blb2 xeq.blb3 xeq.blb4 xeq.blb5 xeq.blb6 xeq.blb7 xeq.blb8 xeq.blb9 xeq.blb10 xeq.blb11 xeq.blb12 xeq.blb13 xeq.blb14 xeq.blb15
  let s = vecmax(v(vdd) - v($n))
  if s gt stress
    let stress = s
  end
end
echo "stress_v = $&stress"
* B above VSS from the OUT edge to the end of the following PCH, both cores (0 if never above)
meas tran boc max v(xcmp.vneg) from=31.25n to=43.75n
meas tran boe max v(xeq.vneg) from=31.25n to=43.75n
let bo = boc
if boe gt bo
  let bo = boe
end
if bo lt 0
  let bo = 0
end
let b_over = 1000 * bo
echo "b_over_mv = $&b_over"
* the read wordline in the PCH after the read (from the OUT-to-PCH edge to the end), both cores
meas tran wpc max v(xcmp.wl9) from=37.5n to=43.75n
meas tran wpe max v(xeq.wl9) from=37.5n to=43.75n
let wlp = wpc
if wpe gt wlp
  let wlp = wpe
end
let wl_pch = 1000 * wlp
echo "info: read row's wordline, highest in the following PCH [mV above VSS]: $&wl_pch"
* the shallowest cell ground while the read wordline is above 90 % of VDD, both cores
let hic = v(xcmp.wl9) gt 0.9 * v(vdd)
let hie = v(xeq.wl9) gt 0.9 * v(vdd)
let shc = vecmin(-1000 * v(xcmp.cvss9) * hic + 1e6 * (1 - hic))
let she = vecmin(-1000 * v(xeq.cvss9) * hie + 1e6 * (1 - hie))
echo "info: shallowest cell ground with the read WL above 90 %, complement / equal [mV below VSS]: $&shc $&she"
* the word on DOUT in OUT (at 36 ns), both cores, as an unsigned number (bit i = DOUT<i>): row 9
* holds A5C3, 42435, in both cores (benches/stim/ic_rowread.inc)
let wdc = 0
let wde = 0
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran qdc find v(dc$b) at=36n
  meas tran qde find v(de$b) at=36n
  let wdc = wdc + (2 ^ $b) * (qdc gt half)
  let wde = wde + (2 ^ $b) * (qde gt half)
end
echo "info: word on DOUT in OUT, complement / equal core [42435 = A5C3 read right]: $&wdc $&wde"
rusage time
.endc
.end
