* rowdrv_wl: one row driver (sram_rowdrv, drawn and extracted, or its schematic) raises its wordline.
* The row is selected (PA_N, PB_N at VSS, so rs_n is low and the WL pull-up's series device xp4 is on);
* WLEN_N falls from VDD with a 50 ps edge at 1 ns and xp5 pulls WL up. ASEL_N at VDD (assist switch
* off), VNEG at VSS (B before its boost), CVSS on 10 fF.
* Load, as drawn in the array: the row's 32 access gates (sg13_lv_nmos 0.20/0.13 um as the bitcell's:
* half with a side at VSS, Q = 0, half with both sides at VDD, QB = 1; bitlines precharged to VDD)
* and the wordline wire's capacitance, 29.3 fF: the sum of every capacitor on WL0 in the array's
* extraction (`signoff extract signoff/sram_array.toml sram_array`, build/extracted/sram_array.spice;
* WL1 and WL5 alike, 29.3 fF), put to ground here (its far plates, bitlines, VDD and CVSS, are quiet).
* Figure: t_wl90_ps, from WLEN_N's 50 % fall to WL's 90 % rise.
vdd vdd 0 {vdd}
vpa pa_n 0 0
vpb pb_n 0 0
vas asel_n 0 {vdd}
vneg vneg 0 0
vwe wlen_n 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xdut pa_n pb_n wlen_n asel_n wl cvss vneg vdd 0 sram_rowdrv
ccv cvss 0 10f
cwl wl 0 29.3f
* 16 access devices with Q = 0 (drain on the bitline at VDD, source on Q at VSS), 16 with QB = 1
xa0 vdd wl 0 0 sg13_lv_nmos w=0.2u l=0.13u
xa1 vdd wl 0 0 sg13_lv_nmos w=0.2u l=0.13u
xa2 vdd wl 0 0 sg13_lv_nmos w=0.2u l=0.13u
xa3 vdd wl 0 0 sg13_lv_nmos w=0.2u l=0.13u
xa4 vdd wl 0 0 sg13_lv_nmos w=0.2u l=0.13u
xa5 vdd wl 0 0 sg13_lv_nmos w=0.2u l=0.13u
xa6 vdd wl 0 0 sg13_lv_nmos w=0.2u l=0.13u
xa7 vdd wl 0 0 sg13_lv_nmos w=0.2u l=0.13u
xa8 vdd wl 0 0 sg13_lv_nmos w=0.2u l=0.13u
xa9 vdd wl 0 0 sg13_lv_nmos w=0.2u l=0.13u
xa10 vdd wl 0 0 sg13_lv_nmos w=0.2u l=0.13u
xa11 vdd wl 0 0 sg13_lv_nmos w=0.2u l=0.13u
xa12 vdd wl 0 0 sg13_lv_nmos w=0.2u l=0.13u
xa13 vdd wl 0 0 sg13_lv_nmos w=0.2u l=0.13u
xa14 vdd wl 0 0 sg13_lv_nmos w=0.2u l=0.13u
xa15 vdd wl 0 0 sg13_lv_nmos w=0.2u l=0.13u
xb0 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u
xb1 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u
xb2 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u
xb3 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u
xb4 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u
xb5 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u
xb6 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u
xb7 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u
xb8 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u
xb9 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u
xb10 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u
xb11 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u
xb12 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u
xb13 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u
xb14 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u
xb15 vdd wl vdd 0 sg13_lv_nmos w=0.2u l=0.13u
.control
set num_threads=1
save vdd wl wlen_n
tran 2p 2n 0 20p
let half = v(vdd)[0] / 2
let hi = 0.9 * v(vdd)[0]
meas tran t_en when v(wlen_n)=$&half fall=1
meas tran t_wl when v(wl)=$&hi rise=1
meas tran wl_start find v(wl) at=0.99n
let t_wl90_ps = (t_wl - t_en) * 1e12
let wl0_mv = wl_start * 1000
echo "t_wl90_ps = $&t_wl90_ps"
echo "info: WL before the enable [mV]: $&wl0_mv"
rusage time
.endc
.end
