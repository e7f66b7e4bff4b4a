* ffbank standby_long: the flip-flop bank's supply current with the clock stopped (ff_hot, 1.32 V, 85 C).
* A checkerboard (AAAA / 5555) is written to the 16 words (10 ns clock), then the bank idles: clock
* low, WE and DIN low, address 0. I(vdd) averaged from 4500 to 5000 ns (leakage of stacked off devices
* settles slowly: standby and standby_long, averaged later, must agree). After the window the
* address steps through the 16 words with the clock stopped, and tools/ffbank.py post standby_long checks
* that every word still holds its data. RST_N is low at the operating point: every flip-flop at 0.
* Maximum step 4 ns (standby: 1 ns), for the run time: the idle bank has no edge to resolve, and
* the read-back checks that the writes took.
.include $ROOT/benches/ffbank/ffbank_tb.inc
.include $ROOT/benches/ffbank/stim_standby_long.inc
.control
set num_threads=1
option noinit
save vdd vdd#branch clk a0 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
tran 1n 5180n 0 4n
meas tran istb avg vdd#branch from=4500n to=5000n
let i_standby_ua = -1e6 * istb
echo "i_standby_ua = $&i_standby_ua"
wrdata ffbank_standby_long.txt v(vdd) v(clk) v(a0) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
rusage time
.endc
.end
