* avgcur: average supply current of the macro (sequencer and core) for alternating reads and
* writes at 50 MHz (CLK4 at 200 MHz, T = 5 ns), 1.2 V, typical (row avg_current, R7). I(vdd) plus
* I(vdds) is the macro's current (the DOUT loads have their own supply); the sequencer's share,
* I(vdds), is printed as an info line. Averaged over the eight accesses (20 ns to 180 ns).
* Each read returns the word just written; tools/readcheck.py checks that (printed as an info
* line, no figure) and fails the run if it cannot.
* Started with uic: every cell is preset by .ic and the bench idles in reset and PCH first; the DC
* operating point of the whole core (two cores in rowread) took minutes of gmin stepping.
.include $ROOT/benches/macro_tb.inc
.include $ROOT/benches/sram16x16_split.inc
* the macro with its sequencer on the source vdds, so I(vdd) + I(vdds) is the macro's current
vdds vdds 0 {vdd}
xmac vdd vdds 0 clk4 rst_n cs we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ hv sram16x16_split
.include $ROOT/benches/stim/avgcur.inc
.include $ROOT/benches/stim/ic_zero.inc
.control
set num_threads=1
option noinit
save vdd clk4 vdd#branch vdds#branch dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
tran 0.5n 190n 0 0.1n uic
meas tran icore avg vdd#branch from=20n to=180n
meas tran iseq avg vdds#branch from=20n to=180n
let i_avg_ua = -1e6 * (icore + iseq)
let i_seq_ua = -1e6 * iseq
echo "i_avg_ua = $&i_avg_ua"
echo "info: the sequencer's share of i_avg [uA]: $&i_seq_ua"
wrdata avgcur_dout.txt v(vdd) v(clk4) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
rusage time
.endc
.end
