* pattern: the specification's test pattern on the whole core at 40 MHz phases (T = 6.25 ns): a
* checkerboard written to and read from all 16 words, its inverse written and read on two words,
* then one word read eight times (44 accesses, 1.125 us). Row pattern_errors (pattern.bit_errors)
* via tools/readcheck.py. Stimulus benches/stim/pattern.inc (tools/stimgen.py). All cells start
* holding 0 (.ic), so every written checkerboard bit of 1 is a real write.
* Started with uic: every cell is preset by .ic and the bench idles in PCH first; the DC
* operating point of the whole core (two cores in rowread) took minutes of gmin stepping.
.include $ROOT/benches/core_tb.inc
.include $ROOT/benches/stim/pattern.inc
.include $ROOT/benches/stim/ic_zero.inc
.control
set num_threads=1
option noinit
save vdd wla dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
tran 0.5n 1.125u 0 0.1n uic
wrdata pattern_dout.txt v(vdd) v(wla) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
rusage time
.endc
.end
