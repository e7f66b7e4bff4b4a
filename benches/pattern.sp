* pattern: the specification's test pattern on the macro (sequencer and core), CLK4 at 160 MHz
* (T = 6.25 ns, an access every 4 T = 40 MHz): a checkerboard written to and read from all 16
* words, its inverse written and read on two words, then one word read eight times (44 accesses
* after reset, 1.1375 us). Rows pattern_errors, func_typical (pattern.bit_errors), dout_delay
* (pattern.t_dout_ns: the slowest read, from the CLK4 rising edge that starts its WLA to the last
* DOUT bit within 10 % of its rail) and read_wl_delay (pattern.t_wl_read_ns: the sequencer's WLA
* output at 50 % to the read row's wordline at 50 %, slowest read), all via tools/readcheck.py.
* Stimulus benches/stim/pattern.inc (tools/stimgen.py). All cells start holding 0 (.ic), so every
* written checkerboard bit of 1 is a real write.
* Started with uic: every cell is preset by .ic and the bench idles in reset and PCH first; the DC
* operating point of the whole core (two cores in rowread) took minutes of gmin stepping.
.include $ROOT/benches/macro_tb.inc
xmac vdd 0 clk4 rst_n cs we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ hv sram16x16
.include $ROOT/benches/stim/pattern.inc
.include $ROOT/benches/stim/ic_zero.inc
.control
set num_threads=1
option noinit
save xmac.wla xmac.xcore.wl0 xmac.xcore.wl1 xmac.xcore.wl2 xmac.xcore.wl3 xmac.xcore.wl4 xmac.xcore.wl5 xmac.xcore.wl6 xmac.xcore.wl7 xmac.xcore.wl8 xmac.xcore.wl9 xmac.xcore.wl10 xmac.xcore.wl11 xmac.xcore.wl12 xmac.xcore.wl13 xmac.xcore.wl14 xmac.xcore.wl15
save vdd clk4 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
tran 0.5n 1.1375u 0 0.1n uic
wrdata pattern_dout.txt v(vdd) v(clk4) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
wrdata pattern_wl.txt v(xmac.wla) v(xmac.xcore.wl0) v(xmac.xcore.wl1) v(xmac.xcore.wl2) v(xmac.xcore.wl3) v(xmac.xcore.wl4) v(xmac.xcore.wl5) v(xmac.xcore.wl6) v(xmac.xcore.wl7) v(xmac.xcore.wl8) v(xmac.xcore.wl9) v(xmac.xcore.wl10) v(xmac.xcore.wl11) v(xmac.xcore.wl12) v(xmac.xcore.wl13) v(xmac.xcore.wl14) v(xmac.xcore.wl15)
rusage time
.endc
.end
