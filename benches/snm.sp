* snm: read static noise margin of one sram_bitcell with the read assist (butterfly)
* Read condition: WL, BL and BLB at VDD; the cell ground CVSS held {lowering} below VSS (the row
* parameter set by signoff: the shallowest level that the row cell_ground allows). The loop is
* broken at one storage node at a time by a source forced through a switchable resistor on the
* cell's inner node (xc.q, xc.qb): with Q forced, QB is the response of the inverter that drives
* it, loaded by its access device to BLB at VDD; then the other way round. Both curves come from the
* same cell, so from the same mismatch draw. Each sweep spans CVSS - 20 mV to VDD + 20 mV: every
* level that an inverter of the cell can reach, both stable points included, lies strictly inside
* (a sweep that ends at VDD on a step that does not divide the range stops short of the stable
* point at VDD and leaves no closed lobe). The curves go to the run's own folder (ngspice starts in
* it; it is $SIGNOFF_DIR for the post script, which does not reach ngspice's environment), where
* tools/butterfly.py (the post script) reads them and prints read_snm_mv.

xc bl blb wl vdd cvss 0 sram_bitcell
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vcvss cvss 0 {-lowering}

* loop breakers: 1 mohm forces the node, 1e15 ohm (at most 1 fA here) leaves it free
vfq fq 0 0
vfqb fqb 0 0
rfq xc.q fq 1e15
rfqb xc.qb fqb 1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the sweep limits from the supplies themselves (no copy of the parameters here); control
* variables outlive the op plot. Q is forced already for this operating point, so that it does
* not have to find one state of a free bistable cell
alter rfq = 1e-3
op
let lo = v(cvss) - 0.02
let hi = v(vdd) + 0.02
set lo = "$&lo"
set hi = "$&hi"
* Q forced, QB out
dc vfq $lo $hi 2m
wrdata snm_q.dat v(xc.qb)
* QB forced, Q out
alter rfq = 1e15
alter rfqb = 1e-3
dc vfqb $lo $hi 2m
wrdata snm_qb.dat v(xc.q)
.endc
.end
