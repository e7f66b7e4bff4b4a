* wtv: bitline write-trip voltage of one sram_bitcell
* Write condition: WL and BLB at VDD, the cell ground CVSS at VSS (every cell ground is on its
* footer for writes), BL swept down from VDD to VSS in 1 mV steps. The cell starts holding Q high
* (.nodeset on the first point of the sweep; each later point starts from the one before, so the
* sweep follows the Q-high branch until that branch ends and the cell flips). The write-trip voltage
* is the BL voltage at which Q and QB cross. tools/write_trip.py (the post script) reads the sweep
* from the run's own folder ($SIGNOFF_DIR for the post script; ngspice starts in it) and checks the
* start state, that the cell flips, and that it stays flipped.

xc bl blb wl vdd cvss 0 sram_bitcell
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vblb blb 0 {vdd}
vbl bl 0 {vdd}
vcvss cvss 0 0

* the state that the sweep must flip: Q high, QB low
.nodeset v(xc.q)={vdd} v(xc.qb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let hi = v(vdd)
set hi = "$&hi"
dc vbl $hi 0 -1m
wrdata wtv.dat v(xc.q) v(xc.qb)
.endc
.end
