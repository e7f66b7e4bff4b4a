* access_wave: one read, one write and one read of the macro (sequencer and core), tt, for the
* datasheet's timing plot: word 0 read (every cell holds 0), written with A5C3, read again (DOUT0
* goes to 1). The macro and its loads as in access (benches/macro_tb.inc); stimulus
* benches/stim/wave.inc (tools/stimgen.py): CLK4 at 160 MHz, reset first, accesses from 25 ns.
* Writes the waveforms with named columns for tools/plots.py.
.include $ROOT/benches/macro_tb.inc
xmac vdd 0 clk4 rst_n cs we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ hv sram16x16
.include $ROOT/benches/stim/wave.inc
.include $ROOT/benches/stim/ic_zero.inc
.control
set num_threads=1
option noinit
set wr_singlescale
set wr_vecnames
save vdd clk4 cs we dout0 xmac.pch xmac.wla xmac.sae xmac.out xmac.xcore.wl0 xmac.xcore.bl0 xmac.xcore.blb0
save xmac.xcore.cvss0 xmac.xcore.vneg
tran 0.5n 112.5n 0 0.1n uic
* DOUT0 0.2 ns before the end of the second read's OUT phase (access 2 from 75 ns): 1 expected
meas tran d0 find v(dout0) at=99.8n
echo "dout0_read_v = $&d0"
wrdata access_wave.txt v(vdd) v(clk4) v(we) v(xmac.pch) v(xmac.wla) v(xmac.sae) v(xmac.out) v(dout0) v(xmac.xcore.wl0) v(xmac.xcore.bl0) v(xmac.xcore.blb0) v(xmac.xcore.cvss0) v(xmac.xcore.vneg)
rusage time
.endc
.end
