* periph: the core without its array, for the model's timing and assist parameters.
* sram_periph is sram_core (netlist/sram_core.sp) with each column put in as its blocks and the
* array taken out and put back as its loads (tools/model_bench.py writes it into periph_sub.inc):
* each wordline and cell-ground line loaded by the drawn array's extracted capacitance on that net
* and 16 cells' load (from the bitcell deck), the bitlines held at VDD. Stimulus: rowread's (one
* read of row 9: WLA edge at 18.75 ns, SAE at 25 ns). From 22.3 to 23.3 ns an ideal current
* (%IINJ%) from VSS into CVSS9 stands in for the cells' read current: B's step (at 24.4 ns, less
* what plate A's held level still moves it) gives the capacitance on B, CVSS9 - VNEG the switch's
* resistance, B's drift from 24.4 to 24.9 ns the periphery's leakage into B at the read's depth
* and its drift before the injection (B near its deepest) the leakage there; WL9's crossings of
* 10, 50, 90 and 97 % of VDD give the wordline's rise. Writes periph_b.txt (time, B, plate A at the
* simulator's own points) for the leakage's integral over the run. Started with uic; the core idles
* in PCH first.
.include periph_sub.inc
.include $ROOT/benches/stim/rowread.inc
vdd vdd 0 {vdd}
xp vdd 0 pch wla sae out we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ hv sram_periph
.control
set num_threads=1
option noinit
save vdd wla sae xp.wl9 xp.cvss9 xp.vneg xp.xas.platea xp.saen
tran 0.05n 26.5n 0 0.05n uic
let half = v(vdd)[0] / 2
meas tran t_wla when v(wla)=$&half rise=1
meas tran t_wlaf when v(wla)=$&half fall=1
meas tran t_sae when v(sae)=$&half rise=1
meas tran t_saen when v(xp.saen)=$&half rise=1
meas tran t_wl when v(xp.wl9)=$&half rise=1
meas tran t_wloff when v(xp.wl9)=$&half fall=1
let w10 = 0.1 * v(vdd)[0]
let w90 = 0.9 * v(vdd)[0]
let w97 = 0.97 * v(vdd)[0]
meas tran t_wl10 when v(xp.wl9)=$&w10 td=$&t_wla rise=1
meas tran t_wl90 when v(xp.wl9)=$&w90 td=$&t_wla rise=1
meas tran t_wl97 when v(xp.wl9)=$&w97 td=$&t_wla rise=1
let p90 = 0.9 * v(vdd)[0]
let p10 = 0.1 * v(vdd)[0]
* plate A's fall in the read, so its crossings are taken after WLA (plate A charges up from 0 V in
* the first PCH and can cross a level downward on the way, as at sf_cold with Cb1 at 9.9 um)
meas tran t_pa when v(xp.xas.platea)=$&half td=$&t_wla fall=1
meas tran t_pa90 when v(xp.xas.platea)=$&p90 td=$&t_wla fall=1
meas tran t_pa10 when v(xp.xas.platea)=$&p10 td=$&t_wla fall=1
meas tran va_start max v(xp.xas.platea) from=$&t_wla to=$&t_pa90
meas tran vb_start max v(xp.vneg) from=$&t_wla to=$&t_pa90
meas tran va_end find v(xp.xas.platea) at=22.25n
meas tran vb_end find v(xp.vneg) at=22.25n
meas tran vb_inj find v(xp.vneg) at=24.4n
meas tran vb_late find v(xp.vneg) at=24.9n
meas tran va_inj find v(xp.xas.platea) at=24.4n
meas tran va_late find v(xp.xas.platea) at=24.9n
meas tran vb_mid find v(xp.vneg) at=23n
meas tran vc_mid find v(xp.cvss9) at=23n
set wr_singlescale
wrdata periph_b.txt v(xp.vneg) v(xp.xas.platea)
echo "periph: times $&t_wla $&t_wl $&t_pa $&t_pa90 $&t_pa10 $&t_wlaf $&t_wloff $&t_sae $&t_saen"
echo "periph: wl_rise $&t_wl10 $&t_wl $&t_wl90 $&t_wl97"
echo "periph: plate_a $&va_start $&va_end $&va_inj $&va_late"
echo "periph: node_b $&vb_start $&vb_end $&vb_inj $&vb_late"
echo "periph: switch $&vb_mid $&vc_mid"
.endc
.end
