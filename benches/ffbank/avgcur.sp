* ffbank avgcur: the flip-flop bank's average supply current for alternating writes and reads at
* 50 M accesses/s (50 MHz clock, one access a clock), tt 1.2 V: the data of the macro's avgcur bench
* (A5A5 / 5A5A to words 1, 4, 7, 10, each read after its write), averaged over the eight accesses
* (10 to 170 ns) as benches/avgcur.sp does. I(vdd) is the bank's alone (the DOUT loads have their
* own supply). tools/ffbank.py post avgcur checks that each read returns the word written.
* RST_N is low at the operating point: every flip-flop starts at 0.
.include $ROOT/benches/ffbank/ffbank_tb.inc
.include $ROOT/benches/ffbank/stim_avgcur.inc
.control
set num_threads=1
option noinit
save vdd vdd#branch clk a0 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
tran 0.5n 180n 0 0.1n
meas tran iavg avg vdd#branch from=10n to=170n
let i_avg_ua = -1e6 * iavg
echo "i_avg_ua = $&i_avg_ua"
wrdata ffbank_avgcur.txt v(vdd) v(clk) v(a0) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
rusage time
.endc
.end
