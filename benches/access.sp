* access: the whole core writes two words and their inverse and reads them back, 40 MHz phases
* (T = 6.25 ns), phases supplied by the bench until the sequencer exists. Rows func_typical,
* func_corners (access.bit_errors) and dout_delay (access.t_dout_ns), via tools/readcheck.py:
* t_dout is from the 50 % crossing of the bench's WLA input to the last DOUT bit within 10 % of
* its rail, worst over the four reads (each read flips all 16 bits against the one before).
* The deck prints t_wl_read_ns: from that WLA crossing to the read row's WL at 50 %, worst over
* the four reads, and as info the sense-enable time and the supply charge and peak per phase.
* Stimulus benches/stim/access.inc (tools/stimgen.py). All cells start holding 0 (.ic).
* Started with uic: every cell is preset by .ic and the bench idles in PCH first.
.include $ROOT/benches/core_tb.inc
.include $ROOT/benches/stim/access.inc
.include $ROOT/benches/stim/ic_zero.inc
.control
set num_threads=1
option noinit
save vdd#branch xcore.wl0 xcore.wl15 xcore.saen
save vdd wla dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
tran 0.5n 225n 0 0.1n uic
let half = v(vdd)[0] / 2
* reads of benches/stim/access.txt: accesses 2, 3, 6, 7 (rows 0, 15, 15, 0), access k from
* 12.5 ns + 25 ns k, its WLA phase 6.25 ns later
let t_wl = 0
let sae_after_wl = 1e3
meas tran twa when v(wla)=$&half rise=1 from=65n to=75n
meas tran twl when v(xcore.wl0)=$&half rise=1 from=65n to=75n
meas tran tsa when v(xcore.saen)=$&half rise=1 from=65n to=82n
let d = 1e9 * (twl - twa)
let g = 1e9 * (tsa - twl)
if d gt t_wl
  let t_wl = d
end
if g lt sae_after_wl
  let sae_after_wl = g
end
let t_sae = 1e9 * (tsa - twa)
meas tran twa when v(wla)=$&half rise=1 from=90n to=100n
meas tran twl when v(xcore.wl15)=$&half rise=1 from=90n to=100n
meas tran tsa when v(xcore.saen)=$&half rise=1 from=90n to=107n
let d = 1e9 * (twl - twa)
let g = 1e9 * (tsa - twl)
if d gt t_wl
  let t_wl = d
end
if g lt sae_after_wl
  let sae_after_wl = g
end
meas tran twa when v(wla)=$&half rise=1 from=165n to=175n
meas tran twl when v(xcore.wl15)=$&half rise=1 from=165n to=175n
meas tran tsa when v(xcore.saen)=$&half rise=1 from=165n to=182n
let d = 1e9 * (twl - twa)
let g = 1e9 * (tsa - twl)
if d gt t_wl
  let t_wl = d
end
if g lt sae_after_wl
  let sae_after_wl = g
end
meas tran twa when v(wla)=$&half rise=1 from=190n to=200n
meas tran twl when v(xcore.wl0)=$&half rise=1 from=190n to=200n
meas tran tsa when v(xcore.saen)=$&half rise=1 from=190n to=207n
let d = 1e9 * (twl - twa)
let g = 1e9 * (tsa - twl)
if d gt t_wl
  let t_wl = d
end
if g lt sae_after_wl
  let sae_after_wl = g
end
echo "t_wl_read_ns = $&t_wl"
echo "info: sense enable 50 % after the WLA crossing (read 2) [ns]: $&t_sae"
echo "info: read WL at 50 % ahead of sense enable, least over the reads [ns]: $&sae_after_wl"
* supply charge [pC] and peak current [mA] by phase, read 2 (from 62.5 ns) and write 4 (from 112.5 ns)
let ineg = -vdd#branch
meas tran q1 integ ineg from=62.5n to=68.75n
meas tran q2 integ ineg from=68.75n to=75n
meas tran q3 integ ineg from=75n to=81.25n
meas tran q4 integ ineg from=81.25n to=87.5n
meas tran p1 max ineg from=62.5n to=68.75n
meas tran p2 max ineg from=68.75n to=75n
meas tran p3 max ineg from=75n to=81.25n
meas tran p4 max ineg from=81.25n to=87.5n
let qa = 1e12 * q1
let qb = 1e12 * q2
let qc = 1e12 * q3
let qd = 1e12 * q4
let pa = 1e3 * p1
let pb = 1e3 * p2
let pc = 1e3 * p3
let pd = 1e3 * p4
echo "info: read, supply charge PCH WLA SAE OUT [pC]: $&qa $&qb $&qc $&qd"
echo "info: read, supply peak PCH WLA SAE OUT [mA]: $&pa $&pb $&pc $&pd"
meas tran q1 integ ineg from=112.5n to=118.75n
meas tran q2 integ ineg from=118.75n to=125n
meas tran q3 integ ineg from=125n to=131.25n
meas tran q4 integ ineg from=131.25n to=137.5n
meas tran p1 max ineg from=112.5n to=118.75n
meas tran p2 max ineg from=118.75n to=125n
meas tran p3 max ineg from=125n to=131.25n
meas tran p4 max ineg from=131.25n to=137.5n
let qa = 1e12 * q1
let qb = 1e12 * q2
let qc = 1e12 * q3
let qd = 1e12 * q4
let pa = 1e3 * p1
let pb = 1e3 * p2
let pc = 1e3 * p3
let pd = 1e3 * p4
echo "info: write, supply charge PCH WLA SAE OUT [pC]: $&qa $&qb $&qc $&qd"
echo "info: write, supply peak PCH WLA SAE OUT [mA]: $&pa $&pb $&pc $&pd"
wrdata access_dout.txt v(vdd) v(wla) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
rusage time
.endc
.end
