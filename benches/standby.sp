* standby: array supply current of the idle macro (row standby, R6: 1.32 V, 85 C, fast corner).
* The array (sram_array) with the blocks that hold it idle: its 16 row drivers (wordlines low on
* VNEG, cell grounds on their footers), sram_assist (B held at VSS by its reset), sram_predec
* (address 0) and the 16 precharge blocks (bitlines held at VDD, PCHB low). The array and the
* precharge blocks have supplies of their own: the precharge current is what the bitlines lose
* into the array's access devices, so i_array_ua = I(vdda) + I(vdpc), averaged from 100 to 200 ns
* of a transient (not an operating point: kit-notes). Idle inputs as the core has them in PCH
* before a read (WE low): the addressed row's CVSS is on B, which the reset holds at VSS.
* Cells preset to a checkerboard by .ic (the extracted array's names). Periphery wire stubs as in sram_core.
* The repeated instance lines were typed out by a short script while designing; maintained by hand.
* Started with uic: every cell is preset by .ic and the bench idles in PCH first; the DC
* operating point of the whole core (two cores in rowread) took minutes of gmin stepping.
.include $ROOT/netlist/sram_array.sp
.include $ROOT/benches/stim/ic_standby.inc
vdda vdda 0 {vdd}
vdpc vdpc 0 {vdd}
vddp vddp 0 {vdd}
* idle inputs behind 1 kohm: address 0, RDA low (reset on), precharge on, no WL enable
va0 sa 0 0
ra0 sa a0 1k
ra1 sa a1 1k
ra2 sa a2 1k
ra3 sa a3 1k
rrda sa rda 1k
rpch sa pchb 1k
rwla sa wlaq 1k
rweq sa weq 1k
rasel sa asel_n 1k
xpd a0 a1 a2 a3 pa_n0 pa_n1 pa_n2 pa_n3 pb_n0 pb_n1 pb_n2 pb_n3 vddp 0 sram_predec
* HV, the supply setting, as tools/stimgen.py sets it for the other benches: high above 1.05 V
.param hv = {vdd > 1.05 ? 1 : 0}
vs_hv s_hv 0 {hv*vdd}
rs_hv s_hv hv 1k
xas rda pchb wlaq weq wlen_n hv vneg vddp 0 sram_assist
xrd0 pa_n0 pb_n0 wlen_n asel_n wl0 cvss0 vneg vddp 0 sram_rowdrv
xrd1 pa_n1 pb_n0 wlen_n asel_n wl1 cvss1 vneg vddp 0 sram_rowdrv
xrd2 pa_n2 pb_n0 wlen_n asel_n wl2 cvss2 vneg vddp 0 sram_rowdrv
xrd3 pa_n3 pb_n0 wlen_n asel_n wl3 cvss3 vneg vddp 0 sram_rowdrv
xrd4 pa_n0 pb_n1 wlen_n asel_n wl4 cvss4 vneg vddp 0 sram_rowdrv
xrd5 pa_n1 pb_n1 wlen_n asel_n wl5 cvss5 vneg vddp 0 sram_rowdrv
xrd6 pa_n2 pb_n1 wlen_n asel_n wl6 cvss6 vneg vddp 0 sram_rowdrv
xrd7 pa_n3 pb_n1 wlen_n asel_n wl7 cvss7 vneg vddp 0 sram_rowdrv
xrd8 pa_n0 pb_n2 wlen_n asel_n wl8 cvss8 vneg vddp 0 sram_rowdrv
xrd9 pa_n1 pb_n2 wlen_n asel_n wl9 cvss9 vneg vddp 0 sram_rowdrv
xrd10 pa_n2 pb_n2 wlen_n asel_n wl10 cvss10 vneg vddp 0 sram_rowdrv
xrd11 pa_n3 pb_n2 wlen_n asel_n wl11 cvss11 vneg vddp 0 sram_rowdrv
xrd12 pa_n0 pb_n3 wlen_n asel_n wl12 cvss12 vneg vddp 0 sram_rowdrv
xrd13 pa_n1 pb_n3 wlen_n asel_n wl13 cvss13 vneg vddp 0 sram_rowdrv
xrd14 pa_n2 pb_n3 wlen_n asel_n wl14 cvss14 vneg vddp 0 sram_rowdrv
xrd15 pa_n3 pb_n3 wlen_n asel_n wl15 cvss15 vneg vddp 0 sram_rowdrv
xpc0 bl0 blb0 pchb vdpc sram_precharge
xpc1 bl1 blb1 pchb vdpc sram_precharge
xpc2 bl2 blb2 pchb vdpc sram_precharge
xpc3 bl3 blb3 pchb vdpc sram_precharge
xpc4 bl4 blb4 pchb vdpc sram_precharge
xpc5 bl5 blb5 pchb vdpc sram_precharge
xpc6 bl6 blb6 pchb vdpc sram_precharge
xpc7 bl7 blb7 pchb vdpc sram_precharge
xpc8 bl8 blb8 pchb vdpc sram_precharge
xpc9 bl9 blb9 pchb vdpc sram_precharge
xpc10 bl10 blb10 pchb vdpc sram_precharge
xpc11 bl11 blb11 pchb vdpc sram_precharge
xpc12 bl12 blb12 pchb vdpc sram_precharge
xpc13 bl13 blb13 pchb vdpc sram_precharge
xpc14 bl14 blb14 pchb vdpc sram_precharge
xpc15 bl15 blb15 pchb vdpc sram_precharge
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 cvss0 cvss1 cvss2 cvss3 cvss4 cvss5 cvss6 cvss7 cvss8 cvss9 cvss10 cvss11 cvss12 cvss13 cvss14 cvss15 vdda 0 sram_array
* the periphery's estimated wire stubs, as in sram_core (the array's own lines are extracted)
cwbl0 bl0 0 1.5f
cwblb0 blb0 0 1.5f
cwbl1 bl1 0 1.5f
cwblb1 blb1 0 1.5f
cwbl2 bl2 0 1.5f
cwblb2 blb2 0 1.5f
cwbl3 bl3 0 1.5f
cwblb3 blb3 0 1.5f
cwbl4 bl4 0 1.5f
cwblb4 blb4 0 1.5f
cwbl5 bl5 0 1.5f
cwblb5 blb5 0 1.5f
cwbl6 bl6 0 1.5f
cwblb6 blb6 0 1.5f
cwbl7 bl7 0 1.5f
cwblb7 blb7 0 1.5f
cwbl8 bl8 0 1.5f
cwblb8 blb8 0 1.5f
cwbl9 bl9 0 1.5f
cwblb9 blb9 0 1.5f
cwbl10 bl10 0 1.5f
cwblb10 blb10 0 1.5f
cwbl11 bl11 0 1.5f
cwblb11 blb11 0 1.5f
cwbl12 bl12 0 1.5f
cwblb12 blb12 0 1.5f
cwbl13 bl13 0 1.5f
cwblb13 blb13 0 1.5f
cwbl14 bl14 0 1.5f
cwblb14 blb14 0 1.5f
cwbl15 bl15 0 1.5f
cwblb15 blb15 0 1.5f
cwwl0 wl0 0 0.75f
cwcv0 cvss0 0 0.75f
cwwl1 wl1 0 0.75f
cwcv1 cvss1 0 0.75f
cwwl2 wl2 0 0.75f
cwcv2 cvss2 0 0.75f
cwwl3 wl3 0 0.75f
cwcv3 cvss3 0 0.75f
cwwl4 wl4 0 0.75f
cwcv4 cvss4 0 0.75f
cwwl5 wl5 0 0.75f
cwcv5 cvss5 0 0.75f
cwwl6 wl6 0 0.75f
cwcv6 cvss6 0 0.75f
cwwl7 wl7 0 0.75f
cwcv7 cvss7 0 0.75f
cwwl8 wl8 0 0.75f
cwcv8 cvss8 0 0.75f
cwwl9 wl9 0 0.75f
cwcv9 cvss9 0 0.75f
cwwl10 wl10 0 0.75f
cwcv10 cvss10 0 0.75f
cwwl11 wl11 0 0.75f
cwcv11 cvss11 0 0.75f
cwwl12 wl12 0 0.75f
cwcv12 cvss12 0 0.75f
cwwl13 wl13 0 0.75f
cwcv13 cvss13 0 0.75f
cwwl14 wl14 0 0.75f
cwcv14 cvss14 0 0.75f
cwwl15 wl15 0 0.75f
cwcv15 cvss15 0 0.75f
.control
set num_threads=1
option noinit
save vdda#branch vdpc#branch
tran 1n 200n 0 0.2n uic
meas tran ia avg vdda#branch from=100n to=200n
meas tran ip avg vdpc#branch from=100n to=200n
let i_array_ua = -1e6 * (ia + ip)
echo "info: array cells [uA] $&ia, bitlines into the array [uA] $&ip (A, sign: into the source)"
echo "i_array_ua = $&i_array_ua"
rusage time
.endc
.end
