* column: one column of sram16x16 on its own: 16 sram_bitcell on one BL/BLB pair with the
* column periphery (sram_col), write 1, read, write 0, read, at 40 MHz (four phases of 6.25 ns).
* Plain ngspice deck. Corner lines (process, vdd, temp) are the three marked CORNER below. The
* includes are relative to the working folder: run it in benches/ (with the kit's .spiceinit there
* and PDK=ihp-sg13g2 set), or from a copy whose ../netlist/ paths are rewritten to the project's.
* Prints bit_errors, t_write_ns (WL mid-swing to the cell's Q mid-swing), dbl_sae_mv (smaller
* bitline differential at SAE), vbl_min_mv (lowest bitline), t_sae_dout_ns (SAE to DOUT within 10%
* of its rail, worse read), t_dout_ns (from the WLA edge), t_pch_ns (PCHB edge to the low bitline
* within 10 mV of VDD) and pch_restore_mv (largest VDD - bitline at the end of PCH). A measure that
* finds nothing leaves its figure empty.
* Stand-ins, bench only: the assist (the selected row's cell ground held at -lowering behind 20 ohm
* during WLA and SAE of a read), the phase buffers (PWL behind 1 kohm, 100 ps edges) and the
* wordline drivers (PWL behind 1 kohm). WEN's low level follows the assist node in reads, as
* sram_phasebuf's WEN driver has its low rail there.
* Background: the other 15 rows hold the complement of the value read (the worst case for the
* bitline differential and for erosion): 0 by .ic for the read of 1, then 1, written row by row
* (accesses 2..16), for the read of 0.

.lib cornerMOSlv.lib mos_tt
* CORNER: process (mos_tt, mos_ss, mos_ff, mos_sf, mos_fs)
.param vdd=0.9
* CORNER: supply
.temp 27
* CORNER: temperature
.param lowering=0.17
.include sg13g2_stdcell.spice
.include ../netlist/sram_bitcell.sp
.include ../netlist/sram_precharge.sp
.include ../netlist/sram_wdrv.sp
.include ../netlist/sram_senseamp.sp
.include ../netlist/sram_dout.sp
.include ../netlist/sram_col.sp

.param tp=6.25n tr=0.1n
* access k has phases PCH, WLA, SAE, OUT starting at (4k + 0..3) * tp:
*   0: write 1, row 0        1: read row 0 (the other rows hold 0)
*   2..16: write 1, rows 1..15, one access each (background for the second read)
*   17: write 0, row 0       18: read row 0 (the other rows hold 1)
*   19: precharge only (restore after the last read)

vdd vdd 0 {vdd}

* ---- phases, behind 1 kohm ----
* PCHB: low in PCH of every access
vpchb pchbs 0 pulse(0 {vdd} {tp} {tr} {tr} {3*tp-tr} {4*tp})
rpchb pchbs pchb 1k
* SAE: high in phase SAE of the reads (accesses 1 and 18)
vsae saes 0 pwl(0 0 {6*tp} 0 {6*tp+tr} {vdd} {7*tp} {vdd} {7*tp+tr} 0
+ {74*tp} 0 {74*tp+tr} {vdd} {75*tp} {vdd} {75*tp+tr} 0)
rsae saes sae 1k
* WEN = WE AND WLA: high in WLA of the writes (0, 2..17); in the reads (1, 18) its low level is
* the assist node, at -lowering in WLA and SAE. Two sources in series, never both non-zero.
vwena wena 0 pwl(0 0 {tp} 0 {tp+tr} {vdd} {2*tp} {vdd} {2*tp+tr} 0
+ {5*tp} 0 {5*tp+tr} {-lowering} {7*tp} {-lowering} {7*tp+tr} 0
+ {73*tp} 0 {73*tp+tr} {-lowering} {75*tp} {-lowering} {75*tp+tr} 0)
vwenb wens wena pulse(0 {vdd} {9*tp} {tr} {tr} {tp-tr} {4*tp} 16)
rwen wens wen 1k
* DIN: set up in PCH; 1 for accesses 0..16, 0 from access 17 on
vdin dins 0 pwl(0 {vdd} {68*tp+0.5n} {vdd} {68*tp+0.5n+tr} 0)
rdin dins din 1k

* ---- wordlines, behind 1 kohm; each rises 0.1 ns after the WLA edge (precharge off first) ----
* row 0: accesses 0, 1, 17, 18
vwl0 wl0s 0 pwl(0 0 {tp+tr} 0 {tp+2*tr} {vdd} {2*tp} {vdd} {2*tp+tr} 0
+ {5*tp+tr} 0 {5*tp+2*tr} {vdd} {6*tp} {vdd} {6*tp+tr} 0
+ {69*tp+tr} 0 {69*tp+2*tr} {vdd} {70*tp} {vdd} {70*tp+tr} 0
+ {73*tp+tr} 0 {73*tp+2*tr} {vdd} {74*tp} {vdd} {74*tp+tr} 0)
rwl0 wl0s wl0 1k
* row k = 1..15: one pulse, in WLA of access k + 1
vwl1  wl1s  0 pulse(0 {vdd} {9*tp+tr}  {tr} {tr} {tp-2*tr} 1u)
vwl2  wl2s  0 pulse(0 {vdd} {13*tp+tr} {tr} {tr} {tp-2*tr} 1u)
vwl3  wl3s  0 pulse(0 {vdd} {17*tp+tr} {tr} {tr} {tp-2*tr} 1u)
vwl4  wl4s  0 pulse(0 {vdd} {21*tp+tr} {tr} {tr} {tp-2*tr} 1u)
vwl5  wl5s  0 pulse(0 {vdd} {25*tp+tr} {tr} {tr} {tp-2*tr} 1u)
vwl6  wl6s  0 pulse(0 {vdd} {29*tp+tr} {tr} {tr} {tp-2*tr} 1u)
vwl7  wl7s  0 pulse(0 {vdd} {33*tp+tr} {tr} {tr} {tp-2*tr} 1u)
vwl8  wl8s  0 pulse(0 {vdd} {37*tp+tr} {tr} {tr} {tp-2*tr} 1u)
vwl9  wl9s  0 pulse(0 {vdd} {41*tp+tr} {tr} {tr} {tp-2*tr} 1u)
vwl10 wl10s 0 pulse(0 {vdd} {45*tp+tr} {tr} {tr} {tp-2*tr} 1u)
vwl11 wl11s 0 pulse(0 {vdd} {49*tp+tr} {tr} {tr} {tp-2*tr} 1u)
vwl12 wl12s 0 pulse(0 {vdd} {53*tp+tr} {tr} {tr} {tp-2*tr} 1u)
vwl13 wl13s 0 pulse(0 {vdd} {57*tp+tr} {tr} {tr} {tp-2*tr} 1u)
vwl14 wl14s 0 pulse(0 {vdd} {61*tp+tr} {tr} {tr} {tp-2*tr} 1u)
vwl15 wl15s 0 pulse(0 {vdd} {65*tp+tr} {tr} {tr} {tp-2*tr} 1u)
rwl1  wl1s  wl1  1k
rwl2  wl2s  wl2  1k
rwl3  wl3s  wl3  1k
rwl4  wl4s  wl4  1k
rwl5  wl5s  wl5  1k
rwl6  wl6s  wl6  1k
rwl7  wl7s  wl7  1k
rwl8  wl8s  wl8  1k
rwl9  wl9s  wl9  1k
rwl10 wl10s wl10 1k
rwl11 wl11s wl11 1k
rwl12 wl12s wl12 1k
rwl13 wl13s wl13 1k
rwl14 wl14s wl14 1k
rwl15 wl15s wl15 1k

* ---- assist stand-in: row 0's cell ground at -lowering in WLA and SAE of the reads, 20 ohm ----
vcv0 cv0s 0 pwl(0 0 {5*tp} 0 {5*tp+tr} {-lowering} {7*tp} {-lowering} {7*tp+tr} 0
+ {73*tp} 0 {73*tp+tr} {-lowering} {75*tp} {-lowering} {75*tp+tr} 0)
rcv0 cv0s cvss0 20

* ---- the column: 16 cells, bitline wire estimate 10 fF each, periphery ----
xc0  bl blb wl0  vdd cvss0 0 sram_bitcell
xc1  bl blb wl1  vdd 0 0 sram_bitcell
xc2  bl blb wl2  vdd 0 0 sram_bitcell
xc3  bl blb wl3  vdd 0 0 sram_bitcell
xc4  bl blb wl4  vdd 0 0 sram_bitcell
xc5  bl blb wl5  vdd 0 0 sram_bitcell
xc6  bl blb wl6  vdd 0 0 sram_bitcell
xc7  bl blb wl7  vdd 0 0 sram_bitcell
xc8  bl blb wl8  vdd 0 0 sram_bitcell
xc9  bl blb wl9  vdd 0 0 sram_bitcell
xc10 bl blb wl10 vdd 0 0 sram_bitcell
xc11 bl blb wl11 vdd 0 0 sram_bitcell
xc12 bl blb wl12 vdd 0 0 sram_bitcell
xc13 bl blb wl13 vdd 0 0 sram_bitcell
xc14 bl blb wl14 vdd 0 0 sram_bitcell
xc15 bl blb wl15 vdd 0 0 sram_bitcell
cwbl  bl  0 10f
cwblb blb 0 10f
xcol bl blb pchb sae wen din dout vdd 0 sram_col
* DOUT's load: a kit buffer's input and about 20 fF of wire
xload dload dout vdd 0 sg13g2_buf_1
cwdout dout 0 20f

* every cell holds Q = 0 at the start; DOUT latch holds 0
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)=0 v(xc2.qb)={vdd}
+ v(xc3.q)=0 v(xc3.qb)={vdd} v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)=0 v(xc5.qb)={vdd}
+ v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)=0 v(xc7.qb)={vdd} v(xc8.q)=0 v(xc8.qb)={vdd}
+ v(xc9.q)=0 v(xc9.qb)={vdd} v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)=0 v(xc11.qb)={vdd}
+ v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)=0 v(xc14.qb)={vdd}
+ v(xc15.q)=0 v(xc15.qb)={vdd} v(xcol.xdo.ql)=0 v(xcol.xdo.qlb)={vdd}

.option reltol=1e-4 method=gear
.tran 0.5n {77*tp} 0 0.1n

.control
set num_threads=1
save v(vdd) v(pchb) v(bl) v(blb) v(sae) v(dout) v(wl0) v(xc0.q) v(xc1.q) v(xc15.q)
run
rusage totcputime
* every measure below is in the control section so that each result is a vector; a measure
* that finds nothing leaves its vector unset, and the figures built on it then fail to print
let tp = 6.25e-9
let vd = v(vdd)[0]
let half = vd/2
let hi = 0.9*vd
let lo = 0.1*vd
let dbl = v(bl) - v(blb)
* written cells, at the end of each write's WLA
let t1 = 2*tp - 0.05e-9
meas tran q_w1 find v(xc0.q) at=$&t1
let t1 = 70*tp - 0.05e-9
meas tran q_w0 find v(xc0.q) at=$&t1
let t1 = 10*tp - 0.05e-9
meas tran q_bg1 find v(xc1.q) at=$&t1
let t1 = 66*tp - 0.05e-9
meas tran q_bg15 find v(xc15.q) at=$&t1
* write time: WL0 at mid-swing to the cell's Q at mid-swing
meas tran t_wr1 trig v(wl0) val=$&half rise=1 targ v(xc0.q) val=$&half rise=1
meas tran t_wr0 trig v(wl0) val=$&half rise=3 targ v(xc0.q) val=$&half fall=1
* bitline differential at SAE mid-swing (BL - BLB: positive for a stored 1), lowest bitline
meas tran dbl_rd1 find dbl when v(sae)=$&half rise=1
meas tran dbl_rd0 find dbl when v(sae)=$&half rise=2
let t1 = 5*tp
let t2 = 7*tp
meas tran vmin_rd1 min v(blb) from=$&t1 to=$&t2
let t1 = 73*tp
let t2 = 75*tp
meas tran vmin_rd0 min v(bl) from=$&t1 to=$&t2
* DOUT settling after SAE: SAE at mid-swing to DOUT within 10% of its final rail
meas tran t_sae_dout1 trig v(sae) val=$&half rise=1 targ v(dout) val=$&hi rise=1
meas tran t_sae_dout0 trig v(sae) val=$&half rise=2 targ v(dout) val=$&lo fall=1
* DOUT at the end of each read access (held by the output latch through the amplifier's reset)
let t1 = 8*tp - 0.05e-9
meas tran dout_rd1 find v(dout) at=$&t1
meas tran q_rd1 find v(xc0.q) at=$&t1
let t1 = 76*tp - 0.05e-9
meas tran dout_rd0 find v(dout) at=$&t1
meas tran q_rd0 find v(xc0.q) at=$&t1
* precharge: both bitlines at the end of the PCH that follows each read
let t1 = 9*tp - 0.05e-9
meas tran vbl_pch1 find v(bl) at=$&t1
meas tran vblb_pch1 find v(blb) at=$&t1
let t1 = 77*tp - 0.05e-9
meas tran vbl_pch0 find v(bl) at=$&t1
meas tran vblb_pch0 find v(blb) at=$&t1
* precharge time: PCHB at mid-swing (falling) to the low bitline within 10 mV of VDD
let vpch = vd - 0.01
let t1 = 8*tp
meas tran t_pch1 trig v(pchb) val=$&half fall=2 targ v(blb) val=$&vpch rise=1 td=$&t1
let t1 = 76*tp
meas tran t_pch0 trig v(pchb) val=$&half fall=19 targ v(bl) val=$&vpch rise=1 td=$&t1
* figures
let err = (q_w1 lt half) + (dout_rd1 lt half) + (q_rd1 lt half) + (q_bg1 lt half) + (q_bg15 lt half)
let err = err + (q_w0 gt half) + (dout_rd0 gt half) + (q_rd0 gt half)
let t_sae_dout_ns = 1e9*max(t_sae_dout1, t_sae_dout0)
let t_dout_ns = 1e9*tp + t_sae_dout_ns
let t_write_ns = 1e9*max(t_wr1, t_wr0)
let dbl_sae_mv = 1e3*min(dbl_rd1, -dbl_rd0)
let vbl_min_mv = 1e3*min(vmin_rd1, vmin_rd0)
let t_pch_ns = 1e9*max(t_pch1, t_pch0)
let pch_restore_mv = 1e3*max(max(vd-vbl_pch1, vd-vblb_pch1), max(vd-vbl_pch0, vd-vblb_pch0))
echo "bit_errors = $&err"
echo "t_write_ns = $&t_write_ns"
echo "dbl_sae_mv = $&dbl_sae_mv"
echo "vbl_min_mv = $&vbl_min_mv"
echo "t_sae_dout_ns = $&t_sae_dout_ns"
echo "t_dout_ns = $&t_dout_ns"
echo "t_pch_ns = $&t_pch_ns"
echo "pch_restore_mv = $&pch_restore_mv"
.endc
.end
