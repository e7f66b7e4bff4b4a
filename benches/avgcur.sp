* avgcur: average supply current of the core for alternating reads and writes at 50 MHz (four
* phases of T = 5 ns), 1.2 V, typical (row avg_current, R7). Until the sequencer exists the
* bench supplies the phases, so this is the core alone: the row stays pending, saying so.
* I(vdd) is the macro's alone (the DOUT loads have their own supply). Averaged over the eight
* accesses (10 ns to 170 ns). Each read returns the word just written; tools/readcheck.py
* checks that (printed as an info line, no figure) and fails the run if it cannot.
* Started with uic: every cell is preset by .ic and the bench idles in PCH first; the DC
* operating point of the whole core (two cores in rowread) took minutes of gmin stepping.
.include $ROOT/benches/core_tb.inc
.include $ROOT/benches/stim/avgcur.inc
.include $ROOT/benches/stim/ic_zero.inc
.control
set num_threads=1
option noinit
save vdd wla vdd#branch dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
tran 0.5n 180n 0 0.1n uic
meas tran iavg avg vdd#branch from=10n to=170n
let i_avg_ua = -1e6 * iavg
echo "i_avg_ua = $&i_avg_ua"
wrdata avgcur_dout.txt v(vdd) v(wla) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
rusage time
.endc
.end
