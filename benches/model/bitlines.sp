* bitlines: the drawn array and its 16 columns (sram_col: precharge, write driver, sense amplifier,
* output latch), both extracted, for the model's bitline capacitance, couplings and precharge step.
* No wordline is on; the nets that sit on B in a read (the unselected wordlines, the read row's cell
* ground) are held by vnb, the read row's wordline by vw9: their charges give the lines' coupling to
* them.
* tools/model_bench.py puts the corner's header and the blocks' netlists ahead of this deck, the
* array's preset (the core deck's background) as bitlines_ic.inc, and fills the columns (sram_col
* as drawn, extracted: it holds the bitlines' run into the column; SAE, WEN and DIN low) and the
* sinks: from 1.5 ns for 1 ns an ideal current pulls down each line that a read of row 9
* discharges, standing in for that cell. The precharge is on until 1 ns, then lets go (PCHB
* 0.1 ns edge).
* Prints each line's voltage at 1.45 ns (after the precharge let go) and at 3 ns, and the charges
* through vnb and vw9 between them.
.include bitlines_ic.inc
vdd vdd 0 {vdd}
vpchb pchb 0 pwl(0 0 1n 0 1.1n {vdd})
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ nb nb nb nb nb nb nb nb nb w9 nb nb nb nb nb nb
+ 0 0 0 0 0 0 0 0 0 nb 0 0 0 0 0 0
+ vdd 0 sram_array
* the 15 unselected wordlines and the read row's cell ground, on B in a read
vnb nb 0 0
* the read row's wordline, held by vw9
vw9 w9 0 0
%COLUMNS%
%SINKS%
.control
set num_threads=1
option noinit
tran 10p 3n 0 20p uic
foreach n bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
  meas tran va find v($n) at=1.45n
  meas tran vb find v($n) at=3n
  echo "bitlines: $n $&va $&vb"
end
meas tran qnb integ i(vnb) from=1.45n to=3n
echo "bitlines: q_nb $&qnb"
meas tran qw9 integ i(vw9) from=1.45n to=3n
echo "bitlines: q_w9 $&qw9"

.endc
.end
