* dyngain: what the read assist buys in a read, one sram_bitcell for one WLA phase
* The pull-down holding the read 0 is weakened by a gate shift dvt until the cell flips within one
* wordline pulse; the shift with the cell ground lowered, less the shift with it at 0, is the gain.
* Run by tools/dyngain.py (make dyngain): it sets the CORNER and LEVEL lines and writes
* sram_bitcell_dg.sp (netlist/sram_bitcell.sp with the gate of Q's pull-down on a port PDG).
* Prints dvt_flip_mv (12 bisection steps), and of the read with no shift t_bl100_ps (WL at
* mid-swing to BL 100 mV below VDD) and q_peak_mv (Q's peak above the cell ground).

.lib cornerMOSlv.lib mos_tt
* CORNER: process (mos_tt, mos_ss, mos_ff, mos_sf, mos_fs)
.param vdd=0.9
* CORNER: supply
.temp 27
* CORNER: temperature
.param lowering=0
* LEVEL: cell ground below VSS during the read (0: no assist)
.param cbl=13.1f
* bitline capacitance of one column as the core sees it: 15 unselected cells' access junctions and
* overlaps, precharge, write driver and sense-amplifier devices (sram_col), 8.7 fF of wire; by
* charge over a 0.9 to 0.45 V ramp at tt, 27 C (13.0 to 13.1 fF at ff and fs, 85 C). Set from the
* extracted array's bitline.
.include sram_bitcell_dg.sp

.param tp=6.25n tr=0.1n t0=0.5n
vdd vdd 0 {vdd}
* wordline: one WLA phase, 0.1 ns edges, behind 1 kohm (a row driver's output resistance)
vwl wls 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {t0+tp} {vdd} {t0+tp+tr} 0)
rwl wls wl 1k
* cell ground: falls from the WLA edge over tcv, held through SAE, back to VSS in OUT. tcv 1 ns:
* the macro's read-row cell ground (rowread's deck at fs_hot, 0.9 V, CVSS9 written out) follows
* this one within about 10 mV over the wordline's first nanosecond
.param tcv=1n
vcv cvs 0 pwl(0 0 {t0} 0 {t0+tcv} {-lowering} {t0+2*tp} {-lowering} {t0+2*tp+2*tr} 0)
* the row's assist switch (about 0.1 kohm) carries 16 such read currents: 16 x 0.1 kohm for one
rcv cvs cvss 1.6k
* bitlines: precharged to VDD (.ic), floating from the WLA edge on, their real capacitance
cbl bl 0 {cbl}
cblb blb 0 {cbl}
* the cell, Q = 0 is read; vdvt lowers the gate of Q's pull-down by dvt (its threshold rises)
xc bl blb wl vdd cvss 0 q qb pdg sram_bitcell_dg
vdvt qb pdg dc 0
.ic v(bl)={vdd} v(blb)={vdd} v(q)=0 v(qb)={vdd}

.option reltol=1e-4 method=gear
.control
set num_threads=1
* loop state in control variables: each tran opens a new plot, vectors stay in the old one. The
* state is read from the last point of each run (WL and the cell ground back, 3 ns settled), and a
* run that stops short of its end counts as bad: a bad run leaves no figure
let tend = 0.5e-9 + 2*6.25e-9 + 3e-9
let ts = 0.5e-9 + 6.25e-9
set tend = "$&tend"
set ts = "$&ts"
set nbad = 0
* the read with no shift: time to a 100 mV bitline swing, peak of the disturbed node
tran 20p $tend 0 20p
let vd = v(vdd)[0]
set vd = "$&vd"
let half = vd/2
let v100 = vd - 0.1
meas tran tbl trig v(wl) val=$&half rise=1 targ v(bl) val=$&v100 fall=1
let qrel = v(q) - v(cvss)
meas tran qpk max qrel from=0 to=$ts
let t_bl100_ps = 1e12*tbl
let q_peak_mv = 1e3*qpk
set t_bl100_ps = "$&t_bl100_ps"
set q_peak_mv = "$&q_peak_mv"
let n = length(time) - 1
let bad = (time[n] lt $tend - 1e-12) + (v(q)[n] gt v(qb)[n])
set bad = "$&bad"
let nbad = $nbad + $bad
set nbad = "$&nbad"
* a shift of VDD turns the pull-down off: the cell must flip there
alter vdvt dc = $vd
tran 20p $tend 0 20p
let n = length(time) - 1
let bad = (time[n] lt $tend - 1e-12) + (v(q)[n] lt v(qb)[n])
set bad = "$&bad"
let nbad = $nbad + $bad
set nbad = "$&nbad"
* bisection, 12 steps: resolution VDD / 4096 (0.22 mV at 0.9 V)
set lo = 0
set hi = $vd
set k = 0
while $k lt 12
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alter vdvt dc = $mid
  tran 20p $tend 0 20p
  let n = length(time) - 1
  let bad = time[n] lt $tend - 1e-12
  set bad = "$&bad"
  let nbad = $nbad + $bad
  set nbad = "$&nbad"
  let flipped = v(q)[n] gt v(qb)[n]
  set flipped = "$&flipped"
  if $flipped
    set hi = $mid
  else
    set lo = $mid
  end
  let k = $k + 1
  set k = "$&k"
end
let dvt_flip_mv = 1e3*$hi
if $nbad eq 0
  echo "dvt_flip_mv = $&dvt_flip_mv"
  echo "t_bl100_ps = $t_bl100_ps"
  echo "q_peak_mv = $q_peak_mv"
else
  echo "error: $nbad bad runs (stopped short, holds with its pull-down off or flips with no shift)"
end
.endc
.end
