* reset: the macro reset inside an access. Every row holds its own word (benches/stim/ic_reset.inc);
* RST_N is asserted 0.5 T into the WLA of a write to word 15 (the captured address is cleared to 0
* at least T/2 later, while the wordline is already down) and 0.2 T into the WLA of a read of word
* 5 (wordline high, cell ground on the boost), each time for 0.75 T, then an idle slot while the
* release passes its two flip-flops. Reads of words 0, 5, 0 and 6 follow (tools/readcheck.py:
* reset.bit_errors), and at the end every cell of rows 0 to 14 is compared with its preset
* (benches/stim/reset_check.inc: reset_word_errors, cells that changed). Word 15, being written
* when the reset came, may hold either word and is not judged. CLK4 at 160 MHz as in access.
* Stimulus benches/stim/reset.inc (tools/stimgen.py). Started with uic as access is.
.include $ROOT/benches/macro_tb.inc
xmac vdd 0 clk4 rst_n cs we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ hv sram16x16
.include $ROOT/benches/stim/reset.inc
.include $ROOT/benches/stim/ic_reset.inc
.control
set num_threads=1
option noinit
save vdd clk4 rst_n xmac.wla xmac.pch xmac.xcore.wl15 xmac.xcore.wl0 xmac.xcore.wl5 xmac.xcore.pchb
save xmac.xcore.wlen_n xmac.xcore.vneg xmac.xcore.cvss5 xmac.xcore.rda
save dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
tran 0.5n 262.5n 0 0.1n uic
let half = v(vdd)[0] / 2
* the interlock at each reset: the wordline of the access at 50 % going down, then the precharge
* line PCHB at 50 % going down; their gap (ns) must be positive
meas tran twd when v(xmac.xcore.wl15)=$&half fall=1 from=59n to=75n
meas tran tpd when v(xmac.xcore.pchb)=$&half fall=1 from=59n to=75n
let gap_w = 1e9 * (tpd - twd)
meas tran trd when v(xmac.xcore.wl5)=$&half fall=1 from=132n to=150n
meas tran tpr when v(xmac.xcore.pchb)=$&half fall=1 from=132n to=150n
let gap_r = 1e9 * (tpr - trd)
echo "info: reset in a write: wordline down to precharge on [ns]: $&gap_w"
echo "info: reset in a read: wordline down to precharge on [ns]: $&gap_r"
wrdata reset_dout.txt v(vdd) v(clk4) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
rusage time
.endc
.include $ROOT/benches/stim/reset_check.inc
.end
