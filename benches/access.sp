* access: the macro (sequencer and core) writes two words and their inverse and reads them back,
* CLK4 at 160 MHz (T = 6.25 ns, an access every 4 T = 40 MHz). Rows func_typical, func_corners
* (access.bit_errors) and dout_delay (access.t_dout_ns), via tools/readcheck.py: t_dout is from the
* 50 % crossing of the CLK4 rising edge that starts the read's WLA to the last DOUT bit within
* 10 % of its rail, worst over the four reads (each read flips all 16 bits against the one before).
* The deck prints t_wl_read_ns: from the sequencer's WLA output at 50 % to the read row's WL at
* 50 %, worst over the four reads (the core's boost-to-wordline chain), and as info the CLK4-to-WLA
* delay, the sense-enable time, the supply charge and peak per phase, and the highest wordline of
* the two rows accessed (0 and 15) in every PCH period after the first access, while the bitlines
* recharge next to the row just read or written.
* Stimulus benches/stim/access.inc (tools/stimgen.py): reset first, then access k's PCH from
* 25 ns + 25 ns k, its WLA from the CLK4 edge 6.25 ns later. All cells start holding 0 (.ic).
* Started with uic: every cell is preset by .ic and the bench idles in reset and PCH first.
.include $ROOT/benches/macro_tb.inc
xmac vdd 0 clk4 rst_n cs we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ hv sram16x16
.include $ROOT/benches/stim/access.inc
.include $ROOT/benches/stim/ic_zero.inc
.control
set num_threads=1
option noinit
save vdd#branch xmac.wla xmac.xcore.wl0 xmac.xcore.wl15 xmac.xcore.saen
save vdd clk4 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
tran 0.5n 237.5n 0 0.1n uic
let half = v(vdd)[0] / 2
* reads of benches/stim/access.txt: accesses 2, 3, 6, 7 (rows 0, 15, 15, 0), access k's PCH
* from 25 ns + 25 ns k, its WLA 6.25 ns later
let t_wl = 0
let sae_after_wl = 1e3
let t_cw = 0
meas tran tck when v(clk4)=$&half rise=1 from=77.5n to=87.5n
meas tran twa when v(xmac.wla)=$&half rise=1 from=77.5n to=87.5n
let c = 1e9 * (twa - tck)
if c gt t_cw
  let t_cw = c
end
meas tran twl when v(xmac.xcore.wl0)=$&half rise=1 from=77.5n to=87.5n
meas tran tsa when v(xmac.xcore.saen)=$&half rise=1 from=77.5n to=94.5n
let d = 1e9 * (twl - twa)
let g = 1e9 * (tsa - twl)
if d gt t_wl
  let t_wl = d
end
if g lt sae_after_wl
  let sae_after_wl = g
end
let t_sae = 1e9 * (tsa - twa)
meas tran tck when v(clk4)=$&half rise=1 from=102.5n to=112.5n
meas tran twa when v(xmac.wla)=$&half rise=1 from=102.5n to=112.5n
let c = 1e9 * (twa - tck)
if c gt t_cw
  let t_cw = c
end
meas tran twl when v(xmac.xcore.wl15)=$&half rise=1 from=102.5n to=112.5n
meas tran tsa when v(xmac.xcore.saen)=$&half rise=1 from=102.5n to=119.5n
let d = 1e9 * (twl - twa)
let g = 1e9 * (tsa - twl)
if d gt t_wl
  let t_wl = d
end
if g lt sae_after_wl
  let sae_after_wl = g
end
meas tran tck when v(clk4)=$&half rise=1 from=177.5n to=187.5n
meas tran twa when v(xmac.wla)=$&half rise=1 from=177.5n to=187.5n
let c = 1e9 * (twa - tck)
if c gt t_cw
  let t_cw = c
end
meas tran twl when v(xmac.xcore.wl15)=$&half rise=1 from=177.5n to=187.5n
meas tran tsa when v(xmac.xcore.saen)=$&half rise=1 from=177.5n to=194.5n
let d = 1e9 * (twl - twa)
let g = 1e9 * (tsa - twl)
if d gt t_wl
  let t_wl = d
end
if g lt sae_after_wl
  let sae_after_wl = g
end
meas tran tck when v(clk4)=$&half rise=1 from=202.5n to=212.5n
meas tran twa when v(xmac.wla)=$&half rise=1 from=202.5n to=212.5n
let c = 1e9 * (twa - tck)
if c gt t_cw
  let t_cw = c
end
meas tran twl when v(xmac.xcore.wl0)=$&half rise=1 from=202.5n to=212.5n
meas tran tsa when v(xmac.xcore.saen)=$&half rise=1 from=202.5n to=219.5n
let d = 1e9 * (twl - twa)
let g = 1e9 * (tsa - twl)
if d gt t_wl
  let t_wl = d
end
if g lt sae_after_wl
  let sae_after_wl = g
end
echo "t_wl_read_ns = $&t_wl"
echo "info: sequencer CLK4 edge to WLA at 50 %, worst read [ns]: $&t_cw"
echo "info: sense enable 50 % after the WLA crossing (read 2) [ns]: $&t_sae"
* wordlines in PCH: access k's PCH is 25 ns + 25 ns k to 6.25 ns later; k = 1 .. 8 (8: the park after
* the last access)
let wl_pch = -1
let k = 1
while k le 8
  let ta = 25e-9 + 25e-9 * k
  let tb = ta + 6.25e-9
  meas tran m0 max v(xmac.xcore.wl0) from=$&ta to=$&tb
  meas tran m15 max v(xmac.xcore.wl15) from=$&ta to=$&tb
  if m0 gt wl_pch
    let wl_pch = m0
  end
  if m15 gt wl_pch
    let wl_pch = m15
  end
  let k = k + 1
end
let wl_pch_mv = 1e3 * wl_pch
echo "info: highest wordline (rows 0, 15) in PCH after an access [mV]: $&wl_pch_mv"
echo "info: read WL at 50 % ahead of sense enable, least over the reads [ns]: $&sae_after_wl"
* supply charge [pC] and peak current [mA] by CLK4 period, read 2 (from 75 ns) and write 4 (from 125 ns)
let ineg = -vdd#branch
meas tran q1 integ ineg from=75n to=81.25n
meas tran q2 integ ineg from=81.25n to=87.5n
meas tran q3 integ ineg from=87.5n to=93.75n
meas tran q4 integ ineg from=93.75n to=100n
meas tran p1 max ineg from=75n to=81.25n
meas tran p2 max ineg from=81.25n to=87.5n
meas tran p3 max ineg from=87.5n to=93.75n
meas tran p4 max ineg from=93.75n to=100n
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
meas tran q1 integ ineg from=125n to=131.25n
meas tran q2 integ ineg from=131.25n to=137.5n
meas tran q3 integ ineg from=137.5n to=143.75n
meas tran q4 integ ineg from=143.75n to=150n
meas tran p1 max ineg from=125n to=131.25n
meas tran p2 max ineg from=131.25n to=137.5n
meas tran p3 max ineg from=137.5n to=143.75n
meas tran p4 max ineg from=143.75n to=150n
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
wrdata access_dout.txt v(vdd) v(clk4) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
rusage time
.endc
.end
