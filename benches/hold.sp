* hold: the macro (sequencer and core) writes two words and reads them back, CLK4 at 160 MHz
* (T = 6.25 ns, an access every 4 T = 40 MHz), with every input (CS, WE, A, DIN) valid only
* inside the setup and hold window that the datasheet states around the CLK4 falling edge that
* takes the request (measured by `make seq-sample`, doc/runs/seq_sampling.txt) and wrong outside
* it: WE inverted, A and DIN complemented, CS low. The second read of word 5 comes after a read
* of it whose WE rose at the hold, so it shows that read wrote nothing. Prints bit_errors through
* tools/readcheck.py (no row: a recorded run at ss_cold, 0.9 V).
* Stimulus benches/stim/hold.inc (tools/stimgen.py, hold_build): reset first, then access k's PCH
* from 25 ns + 25 ns k. All cells start holding 0 (.ic). Started with uic, as access is.
.include $ROOT/benches/macro_tb.inc
xmac vdd 0 clk4 rst_n cs we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ hv sram16x16
.include $ROOT/benches/stim/hold.inc
.include $ROOT/benches/stim/ic_zero.inc
.control
set num_threads=1
option noinit
save vdd clk4 cs we a0 din0 xmac.weq xmac.aq0 xmac.dinq0 xmac.wla
save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
tran 0.5n 162.5n 0 0.1n uic
wrdata hold_dout.txt v(vdd) v(clk4) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
wrdata hold_pins.txt v(clk4) v(cs) v(we) v(a0) v(din0) v(xmac.weq) v(xmac.aq0) v(xmac.dinq0) v(xmac.wla)
rusage time
.endc
.end
