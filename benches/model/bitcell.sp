* bitcell: one sram_bitcell at a time, for the model's read current, leakage and loads.
* tools/model_bench.py puts the corner's header and the blocks' netlists ahead of this deck and
* fills %VDD% (the supply) and %LCG% (the cell-ground depth, V). Writes bitcell_rd0.txt and
* bitcell_rd1.txt (read: WL and BLB at VDD, the cell holding 0 on its BL side, BL swept from VDD
* down to the cell ground, which sits at 0 and at -%LCG%; columns BL voltage, current out of BL)
* and prints the leakage into BL of an unselected cell holding 1 on its BL side (WL and BL at
* -%LCG%, its cell ground at VSS) and the charge that one cell's wordline and cell ground draw
* for a step of -%LCG% (gates, overlaps and junctions, which the extracted array's wires leave out).
* Writes bitcell_wl.txt first: the read current against the wordline level (WL swept from VSS to
* VDD, BL and BLB at VDD, the cell ground at VSS; columns WL voltage, current out of BL).
vdd vdd 0 {vdd}
* read
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vcg cg 0 0
xr bl blb wl vdd cg 0 sram_bitcell
.nodeset v(xr.q)=0 v(xr.qb)={vdd}
* leakage into a sub-ground bitline
vwl2 wl2 0 -%LCG%
vbl2 bl2 0 -%LCG%
vblb2 blb2 0 {vdd}
xu bl2 blb2 wl2 vdd 0 0 sram_bitcell
.nodeset v(xu.q)={vdd} v(xu.qb)=0
* loads: an unselected cell's wordline stepped to -%LCG%; a cell's ground stepped to -%LCG%
vwl3 wl3 0 pwl(0 0 1n 0 1.1n -%LCG%)
xw blw blbw wl3 vdd 0 0 sram_bitcell
vblw blw 0 {vdd}
vblbw blbw 0 {vdd}
vcg4 cg4 0 pwl(0 0 1n 0 1.1n -%LCG%)
xc blc blbc 0 vdd cg4 0 sram_bitcell
vblc blc 0 {vdd}
vblbc blbc 0 {vdd}
.ic v(xw.q)=0 v(xw.qb)={vdd} v(xc.q)=0 v(xc.qb)={vdd}
.control
set num_threads=1
option noinit
dc vwl 0 %VDD% 0.005
wrdata bitcell_wl.txt -i(vbl)
alter vwl dc = %VDD%
dc vbl %VDD% 0 -0.005
wrdata bitcell_rd0.txt -i(vbl)
alter vcg dc = -%LCG%
dc vbl %VDD% -%LCG% -0.005
wrdata bitcell_rd1.txt -i(vbl)
op
let ilk = i(vbl2)
echo "bitcell: i_leak $&ilk"
tran 10p 3n 0 10p
meas tran qwl integ i(vwl3) from=0.5n to=3n
meas tran qcg integ i(vcg4) from=0.5n to=3n
echo "bitcell: q_wl $&qwl"
echo "bitcell: q_cg $&qcg"
.endc
.end
