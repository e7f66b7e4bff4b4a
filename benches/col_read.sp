* col_read: one sram_col (drawn and extracted, or schematic with --schematic) reading a bitline
* differential: three reads, BL low, BLB low, BL low, so DOUT moves both ways after the first.
* Each read: PCHB low (precharge on) until the read starts, then high (off); the low bitline falls
* from VDD by {dbl} in 0.4 ns (the extracted array's differential at SAE at 0.9 V is 0.83 V or more;
* 0.5 V is taken here, a smaller one, so the amplifier decides on less than a real read gives); SAE
* rises 0.1 ns later with a 50 ps edge; WEN low and DIN low throughout. The bitlines are ideal
* sources (the array is not part of this bench). DOUT is loaded as benches/macro_tb.inc loads it:
* a pi of 10 fF, 65 ohm, 10 fF to a kit sg13g2_buf_1 that drives 5 fF.
* Figure: t_sae_dout_ps, from SAE's 50 % rise to DOUT's 50 % crossing, the slower of the two
* polarities (reads 2 and 3; read 1 only sets the latch).
.param dbl=0.5
.include $ROOT/netlist/sram_col.sp
vdd vdd 0 {vdd}
* the DOUT load has a supply of its own
vddl vddl 0 {vdd}
xcol bl blb pchb sae wen din dout vdd 0 sram_col
* reads start at 1, 4 and 7 ns; SAE rises at 1.5, 4.5 and 7.5 ns and falls 1.5 ns later
vpchb pchb 0 pwl(0 0 1n 0 1.05n {vdd} 2.9n {vdd} 2.95n 0 4n 0 4.05n {vdd} 5.9n {vdd} 5.95n 0
+ 7n 0 7.05n {vdd} 8.9n {vdd} 8.95n 0)
vsae sae 0 pwl(0 0 1.475n 0 1.525n {vdd} 2.975n {vdd} 3.025n 0 4.475n 0 4.525n {vdd}
+ 5.975n {vdd} 6.025n 0 7.475n 0 7.525n {vdd} 8.975n {vdd} 9.025n 0)
vbl bl 0 pwl(0 {vdd} 1n {vdd} 1.4n {vdd-dbl} 3n {vdd-dbl} 3.1n {vdd} 7n {vdd} 7.4n {vdd-dbl}
+ 9n {vdd-dbl} 9.1n {vdd})
vblb blb 0 pwl(0 {vdd} 4n {vdd} 4.4n {vdd-dbl} 6n {vdd-dbl} 6.1n {vdd})
vwen wen 0 0
vdin din 0 0
cw1 dout 0 10f
rw dout dw 65
cw2 dw 0 10f
xbuf dl dw vddl 0 sg13g2_buf_1
cdl dl 0 5f
.control
set num_threads=1
save vdd sae dout bl blb
tran 5p 10n 0 50p
let half = v(vdd)[0] / 2
meas tran t_sae2 when v(sae)=$&half rise=2
meas tran t_sae3 when v(sae)=$&half rise=3
meas tran t_do2 when v(dout)=$&half cross=1 from=4.4n
meas tran t_do3 when v(dout)=$&half cross=1 from=7.4n
meas tran d_end2 find v(dout) at=5.9n
meas tran d_end3 find v(dout) at=8.9n
let t2 = (t_do2 - t_sae2) * 1e12
let t3 = (t_do3 - t_sae3) * 1e12
let t_sae_dout_ps = t2
if t3 > t2
  let t_sae_dout_ps = t3
end
echo "t_sae_dout_ps = $&t_sae_dout_ps"
echo "info: read 2 (BLB low) SAE to DOUT [ps]: $&t2, DOUT at its end [V]: $&d_end2"
echo "info: read 3 (BL low) SAE to DOUT [ps]: $&t3, DOUT at its end [V]: $&d_end3"
rusage time
.endc
.end
