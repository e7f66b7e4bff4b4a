* ffbank delay: the flip-flop bank's clock to DOUT and address to DOUT, ss_cold 0.9 V, 40 MHz clock.
* Writes to the word that the address selects (words 0 and 15, DOUT rising and falling), then reads
* flipping all 16 bits (benches/ffbank/stim_delay.txt). tools/ffbank.py post delay measures from
* the CLK pin's 50 % rise, or the A0 pin's 50 % crossing, to the last DOUT bit within 10 % of its rail.
* RST_N is low at the operating point: every flip-flop starts at 0.
.include $ROOT/benches/ffbank/ffbank_tb.inc
.include $ROOT/benches/ffbank/stim_delay.inc
.control
set num_threads=1
option noinit
save vdd clk a0 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
tran 0.5n 235n 0 0.1n
wrdata ffbank_delay.txt v(vdd) v(clk) v(a0) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
rusage time
.endc
.end
