* idle: the whole macro's supply current with no access (CS low): CLK4 running at 200 MHz from the
* end of reset to 400 ns, then stopped low (benches/stim/idle.inc). Prints the average over 200 to
* 400 ns (running) and over 1.8 to 2.0 us (stopped, after 1.6 us of settling), each split into the
* core's supply vdd and the sequencer's vdds. Every cell preset to 0 (.ic).
* A recorded run for the datasheet (benches/records.toml), not a row.
.include $ROOT/benches/macro_tb.inc
.include $ROOT/benches/sram16x16_split.inc
vdds vdds 0 {vdd}
xmac vdd vdds 0 clk4 rst_n cs we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ hv sram16x16_split
.include $ROOT/benches/stim/idle.inc
.include $ROOT/benches/stim/ic_zero.inc
.control
set num_threads=1
option noinit
save vdd#branch vdds#branch clk4
tran 1n 2u 0 0.2n uic
meas tran icr avg vdd#branch from=200n to=400n
meas tran isr avg vdds#branch from=200n to=400n
meas tran ics avg vdd#branch from=1.8u to=2u
meas tran iss avg vdds#branch from=1.8u to=2u
meas tran ics2 avg vdd#branch from=1.4u to=1.6u
meas tran iss2 avg vdds#branch from=1.4u to=1.6u
let run_core_ua = -1e6 * icr
let run_seq_ua = -1e6 * isr
let run_ua = run_core_ua + run_seq_ua
let stop_core_ua = -1e6 * ics
let stop_seq_ua = -1e6 * iss
let stop_ua = stop_core_ua + stop_seq_ua
let stop_early_ua = -1e6 * (ics2 + iss2)
echo "idle_running_ua = $&run_ua"
echo "idle_stopped_ua = $&stop_ua"
echo "info: running: core $&run_core_ua uA, sequencer $&run_seq_ua uA"
echo "info: stopped: core $&stop_core_ua uA, sequencer $&stop_seq_ua uA; 0.4 us earlier $&stop_early_ua uA"
rusage time
.endc
.end
