* access: the whole core writes two words and their inverse and reads them back, 40 MHz phases
* (T = 6.25 ns), phases supplied by the bench until the sequencer exists. Rows func_typical,
* func_corners (access.bit_errors) and dout_delay (access.t_dout_ns), via tools/readcheck.py:
* t_dout is from the 50 % crossing of the bench's WLA input to the last DOUT bit within 10 % of
* its rail, worst over the four reads (each read flips all 16 bits against the one before).
* Stimulus benches/stim/access.inc (tools/stimgen.py). All cells start holding 0 (.ic).
* Started with uic: every cell is preset by .ic and the bench idles in PCH first; the DC
* operating point of the whole core (two cores in rowread) took minutes of gmin stepping.
.include $ROOT/benches/core_tb.inc
.include $ROOT/benches/stim/access.inc
.include $ROOT/benches/stim/ic_zero.inc
.control
set num_threads=1
option noinit
save vdd wla dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
tran 0.5n 225n 0 0.1n uic
wrdata access_dout.txt v(vdd) v(wla) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
rusage time
.endc
.end
