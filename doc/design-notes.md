# Design notes

Each design failure met on the way: symptom, cause, fix. Figures name the run that made them
(`signoff sim signoff/sram16x16.toml BENCH --corner C`, schematic netlists, unless said otherwise).

## Access devices: a longer channel leaks more here (first issue)
- Symptom: the plan (and review finding D2) proposed access devices longer than the minimum to cut
  the leakage of the 240 unselected access devices into a sub-ground bitline.
- Cause: measured on the kit's lv NMOS (ff, 85 C, Vgs = +0.2 V, Vds = 1.1 V; one-device ngspice
  operating points): 47 nA at W/L = 0.15/0.13 um, 197 nA at 0.15/0.20 um, 424 nA at 0.15/0.50 um;
  two minimum devices stacked 15 nA; at Vgs = 0, 0.44 nA. The kit's lv device has a strong reverse
  short-channel effect: its threshold falls as L grows.
- Fix: the access devices stay at minimum L, and no gate on a sub-ground node sits at VSS: the
  unselected wordlines, the selected row's footer gate, the unselected assist-switch gates, B's
  reset gate and the write-driver enables are driven from inverters whose low rail is VNEG. The
  one driver per row that is high while VNEG is negative (selected WL, selected switch, the 15
  footers) has a stacked pull-down. Result: erosion (equal minus complement background) 0.2 mV at
  ff_hot 0.9 V and 0.5 mV at ff_hot 1.32 V (rowread, schematic), against a 20 / 60 mV budget.

## Operating point of the whole core (first issue)
- Symptom: rowread (two cores, about 5,400 devices) sat in the DC operating point for over 11
  CPU-minutes (gmin stepping) without finishing; access (one core) took about 30 s there.
- Cause: 512 cross-coupled cells, sense latches and SR latches: the Newton iteration from the .ic
  presets converges slowly, and the operating point is not needed, since every bench idles in PCH
  before its first access.
- Fix: the whole-circuit decks start with `tran ... uic` from .ic presets of every cell (the
  stimulus generator writes them); the bench idles 12.5 ns in PCH first. rowread at tt then took
  73 s of analysis time.

## CPU time in the log
- Symptom: `rusage cputime` printed only "elapsed time since last call" in this ngspice build.
- Fix: the decks print `rusage time` ("Total analysis time", ngspice's own CPU-time counter).

## A row driver PMOS written with five terminals
- Symptom: ngspice "Too many parameters for subcircuit type sg13_lv_pmos" on xrd*.xp8.
- Cause: a typing slip (the bulk node written twice). Fix: corrected; the first access run found it.
