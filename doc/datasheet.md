# sram16x16: datasheet

A 256-bit single-port SRAM macro, 16 words of 16 bits, in IHP SG13G2 (sg13_lv devices only), for
the 0.9 V always-on rail of a power-management chip. It holds sequencing and trim state in place
of a flip-flop bank built from sg13g2_stdcell. A ground-lowering read assist pulls the read row's
cell ground below VSS during each read; what that buys and costs is measured below.

Every figure names the run that made it. "CI" is the sign-off run recorded in README.md (`.ci/run`:
`signoff run` on signoff/sram16x16.toml and the four configurations of the drawn blocks in a clean
clone of commit 47e1a8d, SIGNOFF PASS for all five, doc/runs/ci_time.txt); a figure from an earlier
CI run names its commit. "extracted" = the drawn array, columns and row drivers extracted
(capacitance only) with the rest of the periphery as schematic transistors with junction areas and
estimated wire loads; "macro" = that core driven by the sequencer's routed gate netlist
(netlist/sram_seq.sp) from the pins; "schematic" = schematic transistors.

| | |
|---|---|
| organisation | 16 words x 16 bits, one port, one access every four CLK4 periods |
| supply | VDD 0.9 to 1.32 V, one supply; VSS |
| temperature | -40 to 85 C |
| access rate | 40 MHz at 0.9 V (CLK4 160 MHz, T = 6.25 ns); 50 MHz at 1.2 V (CLK4 200 MHz, T = 5 ns) |
| devices | sg13_lv MOS, cap_cmim, sg13g2_stdcell gates in the periphery and the sequencer |
| cell | 6T, cell ratio 1, 3.32 x 2.32 um (7.70 um2), drawn from the kit's PCells under its logic rules |
| read assist | the read row's cell ground below VSS at sense enable: 137.7 to 158.9 mV at 0.9 V (HV low), 166.4 to 197.4 mV at 1.32 V (HV high), the five corners (CI cell_ground, cell_ground_top); 127.5 mV in the first read after idling, at ff_hot 1.05 V with HV high (CI cell_ground_first_read); every process and temperature end and MIM corner in doc/runs/crossings.txt (an earlier version) |

## Pins

| pin | direction | function | timing reference |
|---|---|---|---|
| VDD | supply | 0.9 to 1.32 V | |
| VSS | supply | ground | |
| CLK4 | in | clock at four times the access rate; the phase ring steps on its rising edges | |
| RST_N | in, active low, asynchronous | low: the phase ring goes to PCH at once (WLA and SAE dropped, bitlines precharged once every wordline is down) and the captured WE, A, DIN are cleared at the next falling edge after a rising edge sees it low; release synchronised to CLK4 by two flip-flops | assertion: any time (WLA falls 1.8 ns after it at ss, -40 C, 0.9 V: two reset-to-output delays); release: any time; requests are taken from the falling edge after the third rising edge that sees RST_N high |
| CS | in | request: high at the sampling edge starts one access | sampled at the CLK4 falling edge inside PCH |
| WE | in | 1 write, 0 read | sampled with CS |
| A[3:0] | in | word address | sampled with CS |
| DIN[15:0] | in | write data | sampled with CS |
| HV | in, static | supply setting of the read assist: tie low on a 0.9 V rail (VDD 0.9 to 1.05 V), high on a 1.2 V rail (VDD 1.05 to 1.32 V); high holds the second part of the boost capacitor (Cb2, 14 % of it) at VDD, so the cell ground goes about 0.8 times as deep at the same supply. Both settings hold the cell ground within 120 to 200 mV at 1.05 V (rowread and firstread, ss_cold and ff_hot); either setting reads right at any supply from 0.9 to 1.32 V, outside its own range with the cell ground outside that window (see "Supply setting HV") | set with the supply; not changed during an access |
| DOUT[15:0] | out | read data, held by an SR latch until the next read's SAE phase (a write leaves it; unknown after power-up until the first read). The timing and supply-current figures hold with each DOUT loaded as the macro benches load it: a kit sg13g2_buf_1 input through about 20 fF of wire (a pi of 10 fF, 65 ohm and 10 fF, about 130 um of Metal2; benches/macro_tb.inc). The DOUT drivers charge that load from VDD, so a longer route adds to the average supply current (R7) | valid dout_delay after the CLK4 rising edge that starts the read's WLA, with that load |

## Supply setting HV

The read assist's depth is a fixed fraction of the supply for each setting of HV, so the chip sets
HV with its rail: low on a 0.9 V rail, high on a 1.2 V rail. Levels of the read row's cell ground
below VSS at sense enable, with the drawn array, columns and row drivers extracted. rowread reads
A5C3 of row 9 over both backgrounds (the worse given; ss_cold is the deepest corner, ss, -40 C, MIM
at wcs; ff_hot the shallowest, ff, 85 C, MIM at bcs); firstread is the first read after the macro
idles in PCH, of word 0 of the checkerboard over the checkerboard, which sits 4 to 8 mV shallower
than rowread at the same condition and bounds the window from below. 0.9, 1.0, 1.1, 1.2 and 1.32 V
rowread, and firstread at ff_hot 1.05 V HV high: the CI run of 47e1a8d (rows cell_ground,
cell_ground_mid, cell_ground_top, cell_ground_first_read); the rest: `signoff sim
signoff/sram16x16.toml rowread --corner ss_cold,ff_hot --at vdd=1.05 [--at hv=1] -j 2`, `signoff
sim signoff/sram16x16.toml firstread --corner ss_cold,ff_hot --at vdd=0.9,1.05 --at hv=0 -j 4` and
the same with `--at vdd=0.9,1.32` (HV high, the row's own hv = 1) on the same commit (rowread sets
HV low at 1.05 V and below; --at hv forces it):

| VDD | HV | rowread, ss_cold | rowread, ff_hot | firstread, ff_hot |
|---|---|---|---|---|
| 0.9 V | low | 158.9 mV | 137.7 mV | 133.3 mV |
| 1.0 V | low | 176.5 mV | 152.8 mV | |
| 1.05 V | low | 186.5 mV | 160.7 mV | 154.6 mV |
| 1.05 V | high | 156.4 mV | 133.5 mV | 127.5 mV |
| 1.1 V | high | 163.6 mV | 140.0 mV | |
| 1.2 V | high | 177.6 mV | 151.8 mV | |
| 1.32 V | high | 197.4 mV | 166.4 mV | 160.2 mV |

Both settings hold the window of 120 to 200 mV at 1.05 V, where the benches switch (they set HV high
above 1.05 V). Scaled from these runs in proportion to VDD (not simulated between them), HV
low holds it up to about 1.13 V (rowread at ss_cold) and HV high from about 0.99 V (firstread at
ff_hot). A wrong setting still reads: with HV high at 0.9 V the level is 124.3 mV at tt and 114.2 mV
at ff_hot (firstread 109.8 mV there), with HV low at 1.32 V 235.5 mV at ss_cold (stress 1.617 V,
under the 1.65 V rating) and 199.2 mV at ff_hot, and the word read came out on DOUT right in each
(the benches' DOUT info lines; `signoff sim signoff/sram16x16.toml rowread --corner tt,ff_hot --at
vdd=0.9 --at hv=1` and `--corner ss_cold,ff_hot --at vdd=1.32 --at hv=0`, and firstread at ff_hot
0.9 V with HV high, commit 47e1a8d).

The read margin at 1.32 V with the cell ground at 200 mV, the deepest level the own row
cell_ground_top allows (own rows read_snm_top_*, 200 mismatch samples, schematic cell; `signoff sim
signoff/sram16x16.toml snm --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --at vdd=1.32 --at lowering=0.2
--samples 200 -j 2`; the same figures in the CI run of 787638d):

| corner | mean | sigma | mean - 4 sigma (goal at least 20 mV) |
|---|---|---|---|
| tt | 171.0 mV | 15.2 mV | 110.3 mV |
| ss_cold | 241.6 mV | 14.6 mV | 183.1 mV |
| ff_hot | 89.2 mV | 15.7 mV | 26.5 mV |
| sf_cold | 232.3 mV | 14.7 mV | 173.5 mV |
| fs_hot | 104.3 mV | 15.6 mV | 41.8 mV |

## Timing

One access is four CLK4 periods T, one phase each: PCH (bitlines precharged; for a read the row's
cell ground joins node B, held at VSS), WLA (precharge and B's reset off, the wordline rises and
plate A of the boost capacitor falls, so the cell ground goes below VSS while the cells discharge one
bitline of each column; for a write the drivers pull one bitline), SAE (wordline off, sense
amplifiers fire into the output latches), OUT (DOUT held; the row's cell ground returns to VSS and
plate A recharges). With no request the ring parks in PCH.

- The sequencer samples CS, WE, A and DIN once, at the CLK4 falling edge inside PCH: half a period
  before the rising edge that starts WLA. One element takes each input at that edge: the clock
  gate's latch takes CS, and flip-flops behind that one gate take the request that starts the
  ring, WE, A and DIN (DIN on every access, reads included). The inputs must be set up before that
  falling edge and held after it by the times of the table below (measured with WE, A and DIN
  moving together, as flip-flops launched by one clock move them).
- A request is taken every four periods at most: back to back, the next falling edge inside PCH
  comes four periods after the last.
- RST_N low forces PCH (WLA and SAE drop at once) and clears the captured WE, A and DIN through the
  clock gate; its release is synchronised by two flip-flops, so it may come at any time. An access
  cut by a reset is not completed and the word it was writing is not defined; every other word keeps
  its data: benches/reset.sp resets the macro inside the WLA of a write and of a read at ss_cold
  0.9 V, tt 0.9 V and ff_hot 1.32 V, and no cell of the other 15 words changes, the words read back
  right, and the precharge comes on 0.4 to 2.1 ns after the wordline is down (doc/runs/reset.txt).
  The release was swept from -0.5 to +1.4 ns around a CLK4 rising edge on the sequencer's gate
  netlist at ss_cold 0.9 V: the ring runs one phase at a time in order every time (same record).
  Both records were made on the sequencer's netlist before the single-sampling repair (the ring,
  its reset and the clearing capture are unchanged; not rerun on this netlist).

| parameter | value | corner | run |
|---|---|---|---|
| DOUT valid after the CLK4 edge that starts WLA (dout_delay, R1), slowest read of the test pattern | 10.87 ns (limit 15 ns; 7.92 ns at the fastest corner, ff_hot) | ss_cold, 0.9 V, 40 MHz | CI pattern, macro, extracted |
| the same at 1.32 V, slowest read of the access bench | 7.37 ns (7.05 ns at ff_hot) | ss_cold, 1.32 V | CI access, macro, extracted |
| read wordline at 50 % after the sequencer's WLA output at 50 %, slowest read | 2.12 ns (own limit 2.5 ns) | ss_cold, 0.9 V | CI pattern, macro, extracted |
| setup and hold of CS, WE, A, DIN to the CLK4 falling edge | setup 1.5 ns, hold 1.0 ns (flow constraints, met with 0.505 ns setup and 0.080 ns hold slack at the worst corner) | slow and fast Liberty corners (1.08 V and up), 200 MHz, 5 % derate | the routed sram_seq (flow bench; build/flow1 and build/flow2 of this netlist) |
| setup and hold of WE, A, DIN (stated) | setup 0.0 ns, hold 0.8 ns (measured, worst of the five corners: setup -0.132 ns at ff_hot, so the data may arrive up to 0.13 ns after the edge; hold 0.724 ns at ss_cold) | every corner, 0.9 V | `make seq-sample` (benches/seq_sample.sp on netlist/sram_seq.sp alone, pins through 1 kohm with 100 ps edges), doc/runs/seq_sampling.txt |
| setup and hold of CS (stated) | setup 0.6 ns, hold 0.3 ns (measured one edge at a time: setup 0.548 ns at ss_cold, hold -0.139 ns at ff_hot; but CS high only from 0.6 ns to 0.1 ns before the edge started no access at ss_cold, on the macro and on the sequencer alone: the request logic swallows a pulse that short, so the stated hold keeps CS high 0.9 ns) | every corner, 0.9 V | the same |
| the same at 1.32 V, measured | WE, A, DIN setup -0.073 ns, hold 0.154 ns; CS setup 0.141 ns, hold -0.063 ns | ff_hot, 1.32 V | the same |
| every input valid only inside the stated window, wrong outside (WE, A, DIN from 0.0 ns before to 0.8 ns after the edge, CS from 0.6 ns before to 0.3 ns after it) | 0 bit errors: the words written inside the window read back right, and the read whose WE rose at the hold wrote nothing (commit 787638d) | ss_cold, 0.9 V, 40 MHz | `signoff sim signoff/sram16x16.toml hold --corner ss_cold --at vdd=0.9` (benches/hold.sp, the macro with the extracted array) |
| CLK4 rising edge to WLA at 50 % | 0.67 ns at ss_cold, 0.9 V (the CI run of 7310d1a, the sequencer before the single-sampling repair); 0.18 to 0.24 ns at 1.32 V (CI) | worst read | CI access at 1.32 V, info line (the five corners) |
| CLK4 falling edge to WEQ / AQ / DINQ at 50 %, worst bit | 1.63 / 1.62 / 1.65 ns; the decoder and the read row's cell-ground handover have the rest of the half period | ss_cold, 0.9 V | seq_sample's clean run (inputs 1.5 ns before the edge, outputs loaded as in flow/sram_seq.sdc), doc/runs/seq_sampling.txt |

![one write and one read](img/access_write_read.png)

The plot: word 0 is read (DOUT0 goes to 0), written with A5C3, and read again (DOUT0 goes to 1; bit
0 shown), tt, 0.9 V, CLK4 at 160 MHz (T = 6.25 ns), the macro with the extracted array; the shaded
bands are the sequencer's phase outputs. Made by `signoff sim benches/plots/plots.toml access_wave
--corner tt --at vdd=0.9 -j 1 --out build/plots/access_wave` (benches/plots/access_wave.sp, commit
787638d, `make plots`), then `python3 tools/plots.py access doc/img/access_write_read.png
build/plots/access_wave/spec/access_wave/tt_vdd_0.9/access_wave.txt`.

## Results

From the CI run recorded in README.md (commit 47e1a8d, the array, columns and row drivers drawn and extracted; every row met, every planted fault caught).

| req | row | worst figure | limit | where | bench | netlist |
|---|---|---|---|---|---|---|
| R4 | pattern_errors | 0 bit errors | 0 | all five corners, 0.9 V, 40 MHz | pattern | macro, extracted |
| main | func_typical | 0 bit errors | 0 | tt, 0.9 V (the pattern) | pattern | macro, extracted |
| main | func_corners | 0 bit errors | 0 | all five corners, 1.32 V | access | macro, extracted |
| R1 | dout_delay | 10.87 ns | <= 15 ns | ss_cold, 0.9 V, 40 MHz (7.92 at ff_hot), slowest read of the pattern, from the CLK4 edge | pattern | macro, extracted |
| R5 | cell_ground | 137.7 .. 197.4 mV | 120 .. 300 mV | ff_hot 0.9 V .. ss_cold 1.32 V, both backgrounds | rowread | core, extracted |
| R6 | standby (array) | 0.336 uA | <= 2 uA | ff_hot, 1.32 V, 85 C | standby | extracted |
| R7 | avg_current | 190.1 uA, the sequencer 95.8 uA of it | <= 200 uA | tt, 1.2 V, 50 MHz alternating; each DOUT into a sg13g2_buf_1 through 20 fF | avgcur | macro, extracted |
| M1 | model_agreement | 1.00 % | <= 15 % | ss_cold (0.88 % at the best corner) | model | model against the extracted core |
| seq | seq_bench / seq_reset | 0 / 0 | 0 | Icarus, from the pins | logic | RTL and the model |
| seq | seq_route | 0 violations | 0 | routed | flow | ORFS |
| seq | seq_setup slow / fast | 0.505 / 1.015 ns | >= 0 | Liberty corners, 200 MHz, 5 % derate | flow | routed |
| seq | seq_hold slow / fast | 0.261 / 0.080 ns | >= 0 | Liberty corners | flow | routed |
| R2 | read margin, mean - 4 sigma | 67.3 mV | >= 20 mV | ff_hot, 0.9 V, cell ground 120 mV, 200 samples | snm | schematic |
| R2 | read margin at 300 mV, mean - 4 sigma | 41.4 mV | >= 20 mV | ff_hot, 0.9 V, 200 samples | snm | schematic |
| R3 | write margin, mean - 4 sigma | 109.0 mV | >= 80 mV | sf_cold, 0.9 V, 200 samples | wtv | schematic |
| S1 | read margin at 0.8 V (stretch) | 67.7 mV | > 0 | fs_hot, 0.8 V, cell ground 107 mV | snm | schematic |
| own | cell_ground_top | 197.4 mV | <= 200 mV | ss_cold, 1.32 V (HV high; 166.4 at ff_hot) | rowread | core, extracted |
| own | cell_ground_mid | 140.0 .. 177.6 mV | 120 .. 200 mV | ff_hot 1.1 V .. ss_cold 1.2 V (1.0 V HV low; 1.1, 1.2 V HV high) | rowread | core, extracted |
| own | cell_ground_first_read | 127.5 mV | 120 .. 300 mV | ff_hot, 1.05 V, HV high: the first read after idling in PCH, a checkerboard word over the checkerboard | firstread | core, extracted |
| own | read margin at 1.32 V, 200 mV, mean - 4 sigma (goals read_margin_top_*) | 26.5 mV | >= 20 mV | ff_hot (fs_hot 41.8), 200 samples | snm | schematic |
| own | stress | 1.578 V | <= 1.65 V | ss_cold, 1.32 V (1.109 at 0.9 V) | rowread | core, extracted |
| own | read_wl_delay | 2.12 ns | <= 2.5 ns | ss_cold, 0.9 V, slowest read of the pattern | pattern | macro, extracted |
| own | b_overshoot | 10.1 mV | <= 20 mV | ff_hot, 1.32 V | rowread | core, extracted |
| own | model_midread | 5.60 % | <= 15 % | sf_cold (4.98 at the best corner), when the transistors' differential reaches 40 % of its value at SAE | model | model against the extracted core |
| own | model_cell_ground | 0.74 mV | <= 10 mV | ff_hot (0.15 at the best corner) | model | model against the extracted core |
| array | bl_read_time | 321 ps | <= 330 ps | ss_cold 0.9 V (157 at ff_hot) | array_read | extracted array alone |
| col | sae_dout_time | 1,614 ps | <= 1,680 ps | ss_cold 0.9 V (319 at ff_hot 1.32 V), 0.5 V bitline differential | col_read | extracted column alone |
| rowdrv | wl_rise_time | 714 ps | <= 800 ps | ss_cold 0.9 V (204 at ff_hot 1.32 V), WLEN_N's fall to WL at 90 % | rowdrv_wl | extracted driver alone |
| bank | area; bank_rw_errors | 5,470 um2; 0 | <= 5,500 um2; 0 | the drawing; tt, ss_cold, ff_hot | lvs; bank_rw | the bank extracted whole |

![cell ground in one read](img/cell_ground_read.png)

The cell ground of the read row against time in one read of row 9 while the other rows hold its
complement (the background that erodes the level most), with node B, plate A, the wordline and the
buffered sense enable: tt, 0.9 V, extracted array. Made by `signoff sim benches/plots/plots.toml
rowread_wave --corner tt --at vdd=0.9 -j 1 --out build/plots/rowread_wave`
(benches/plots/rowread_wave.sp: the rowread bench with wrdata; commit 787638d, `make plots`; it
printed lowering_mv = 146.47), then `python3 tools/plots.py rowread doc/img/cell_ground_read.png
build/plots/rowread_wave/spec/rowread_wave/tt_vdd_0.9/rowread_wave.txt`.

![read butterfly](img/butterfly_ff_hot.png) ![write trip](img/write_trip_sf_cold.png)

Left: the read butterfly of one nominal cell at ff_hot, 0.9 V, the corner of the smallest read
margin, with the cell ground at 0 (the assist off), at 133 mV (the level that the macro produces
there: CI of 787638d, cell_ground at ff_hot 0.9 V) and at 300 mV: `signoff sim
signoff/sram16x16.toml snm --corner ff_hot --at vdd=0.9 --at lowering=0,0.1331,0.3 --samples 0
--out build/plots/snm -j 1` (143.68, 135.32 and 114.0 mV). Right: the write-trip sweep of one
nominal cell at sf_cold, 0.9 V, the corner of the smallest write margin: `signoff sim
signoff/sram16x16.toml wtv --corner sf_cold --at vdd=0.9 --samples 0 --out build/plots/wtv -j 1`
(201.59 mV). One nominal sample each, not the 200-sample statistic of the rows. Both plots by
`make plots` (tools/plots.py all build/plots).

## Area

From `$PYTHON_EXE tools/area.py` (the drawn bank's bounding box from build/gds/sram_bank.gds and the
array's from build/gds/sram_array.gds; the MIM from netlist/sram_assist.sp; the periphery outside
the bank estimated from its devices; the sequencer's routed die, from the flow bench's DEF of the CI
run of fabaa98 copied to where `make area` reads it; the table below is its output, pasted by
`tools/area.py --doc doc/datasheet.md`). Figures marked est. are estimates.

<!-- area:begin -->
| part | area (um2) | how |
|---|---:|---|
| bank (drawn: sram_array, 16 sram_col, 16 sram_rowdrv, predecoded lines, ties) | 5,470 | 84.31 x 64.88 um, bounding box of sram_bank in build/gds/sram_bank.gds |
| of which sram_array (drawn, with ties and dummies) | 2,690 | 62.23 x 43.22 um, bounding box of sram_array in build/gds/sram_array.gds |
| phase buffers (sram_phasebuf x 1) est. | 148 | 19 MOS at 57 um2 est., 11 kit cells at 91 um2 |
| assist (its devices; Cb, Cx below) (sram_assist x 1) est. | 181 | 19 MOS at 109 um2 est., 8 kit cells at 73 um2 |
| wordline-off detector (sram_wloff x 1) est. | 71 | 0 MOS at 0 um2 est., 7 kit cells at 71 um2 |
| predecoder (sram_predec x 1) est. | 109 | 0 MOS at 0 um2 est., 12 kit cells at 109 um2 |
| periphery outside the bank, sum est. | 509 | cells and devices only, no routing |
| periphery outside the bank placed at 70 % est. | 727 | the sum over 0.7, as a placed block |
| MIM, Cb and Cx (11 cap_cmim) | 1,463 | Metal5 footprint of the kit's PCell (1,176 um2 of MIM plate) |
| sram_seq (routed die) | 3,519 | 59.32 x 59.32 um, DIEAREA of build/flow/results/ihp-sg13g2/sram_seq/base/6_final.def |
| macro, MIM over the periphery and array est. | 9,717 | bank + periphery placed + sequencer |
| macro, MIM beside the blocks est. | 11,180 | the above + MIM footprint |

Device estimate (est.): a MOS takes 1.59 x ng x (L + 0.35 um) x (W/ng + 0.5 um) + 0.60 um2, fitted on 14 kit cells, whose LEF areas it gives within -38 % to +15 %. The 70 % row stands in for placement and routing inside the periphery outside the bank; the wiring between it and the bank is in no figure here.
<!-- area:end -->

The MIM capacitors (Cb and Cx of the assist) can sit on Metal5 to TopMetal1 over the periphery and
the array (with a VSS shield under plate A where it crosses signal lines); the table gives the
macro both ways. The bank (array, columns, row drivers) is drawn; the rest of the periphery
(phase buffers, assist devices, wordline-off detector, predecoder) is not: its figure is cell area
from a per-device estimate, over 0.7 as a placed block, and stands until it is drawn. The bank
came out larger than its blocks' estimate (columns and row drivers 1,307 um2 est., 1,867 placed;
drawn, the bank less the array is 2,780 um2), so the macro's estimate grew with it.

![array](img/sram_array.png) ![bitcell](img/sram_bitcell.png)

The drawn array (62.23 x 43.22 um with ties, dummies, the middle tap row and the Metal4 CVSS straps) and its cell (`make layout-png`).

![bank](img/sram_bank.png)

The drawn bank, 84.31 x 64.88 um = 5,470 um2 (budget 5,500): the array, 16 sram_col above it and 16
sram_rowdrv left of it with the predecoded lines over them (layout/sram_bank.py; signoff/sram_bank.toml:
DRC clean, LVS matched). The column pair and the row-driver pair:

![column pair](img/sram_col_pair.png) ![row-driver pair](img/sram_rowdrv_pair.png)

## Power

| figure | value | corner | run |
|---|---|---|---|
| average supply current, alternating writes and reads, 50 M accesses/s, the core with its phases from the bench (before the sequencer) | 73.7 uA | tt, 1.2 V, 27 C | the CI run of commit 19c5a98 (doc/runs/ci_time.txt), avgcur, extracted |
| the same, with the sequencer (whole macro, row avg_current) | 190.1 uA, of which the sequencer 95.8 uA (its budget 85 uA: open, doc/design_review.rst P7) | tt, 1.2 V, 27 C | CI avgcur, extracted |
| idle (CS low), CLK4 running at 200 MHz | 19.4 uA (the sequencer 19.4 uA, the core 0.02 uA) / 25.9 uA | tt 1.2 V / ff_hot 1.32 V | benches/idle.sp, `signoff sim benches/records.toml idle --corner tt --at vdd=1.2` and `--corner ff_hot --at vdd=1.32`, commit 47e1a8d (the drawn blocks extracted; 24.0 / 31.8 uA before the sequencer's single sampling) |
| idle, CLK4 stopped low (settled: 1.4 to 1.6 us against 1.8 to 2.0 us after the stop) | 0.038 uA / 2.09 uA (core 1.18, sequencer 0.92) | tt 1.2 V / ff_hot 1.32 V | the same runs |
| standby, array (clock stopped, checkerboard) | 0.336 uA | ff_hot, 1.32 V, 85 C | CI standby, extracted |
| supply charge, one read (four CLK4 periods) | 2.36 pC at tt 0.9 V (the CI run of 7310d1a) / 4.81 pC at ff_hot 1.32 V (CI) | tt 0.9 V / ff_hot 1.32 V | CI access, macro, extracted (info lines) |
| supply charge, one write | 2.55 pC at tt 0.9 V (the same) / 3.98 pC at ff_hot 1.32 V (CI) | tt 0.9 V / ff_hot 1.32 V | the same runs |
| peak supply current | 1.02 mA at tt 0.9 V (the same) / 5.14 mA at ff_hot 1.32 V, in the WLA period of a read (5.07 mA in the PCH period of a write; CI) | tt 0.9 V / ff_hot 1.32 V | the same runs |

Charge and peak by CLK4 period, the macro with its sequencer (CI access runs: read 2 of word 0 and
write 4 of word 0; the tt 0.9 V rows from the CI run of 7310d1a, whose access bench ran at 0.9 V,
the ff_hot 1.32 V rows from the CI run of 47e1a8d; the periods from the CLK4 rising edges, so each phase starts 0.2 to 0.7 ns into its
period; ideal supply; peaks on the simulator's time points at a 0.1 ns maximum step):

| corner | access | PCH | WLA | SAE | OUT |
|---|---|---|---|---|---|
| tt 0.9 V | read, pC (peak mA) | 0.765 (0.45) | 0.570 (0.53) | 0.403 (0.44) | 0.620 (0.43) |
| tt 0.9 V | write | 1.394 (1.02) | 0.697 (0.84) | 0.295 (0.34) | 0.159 (0.34) |
| ff_hot 1.32 V | read | 1.574 (4.88) | 1.232 (5.14) | 0.734 (1.72) | 1.267 (1.79) |
| ff_hot 1.32 V | write | 2.108 (5.07) | 1.124 (4.95) | 0.508 (1.45) | 0.242 (1.09) |

The read's OUT charge is mostly plate A's recharge (Cb VDD, about 0.6 pC at 0.9 V); a write's PCH
period carries the sequencer's capture of the word to write. The core alone, with its phases from
the bench, drew 1.20 and 0.72 pC (doc/runs/supply_peaks.txt, schematic array). The supply's
integrator should hold its droop under these steps.

## What the assist buys, and what it costs

Read static margin against the cell-ground lowering, schematic cell, 0.9 V:

| lowering | ff_hot, mean - 4 sigma, 200 samples | ff_hot, one nominal cell | run |
|---|---|---|---|
| 0 mV (assist off) | 76.0 mV | 143.68 mV | README (the review's decks); plot run above |
| 120 mV (the row's lower end) | 67.2 mV (CI row: 67.3) | 136.48 mV | CI snm; `signoff sim ... snm --corner ff_hot --at vdd=0.9 --at lowering=0,0.12,0.3 --samples 0` |
| 133 mV (the macro's level at ff_hot, CI of 787638d) | 65.9 mV (mean 120.56, sigma 13.67) | 135.32 mV | `signoff sim signoff/sram16x16.toml snm --corner ff_hot --at vdd=0.9 --at lowering=0.1331 --samples 200 -j 1` (commit 787638d); nominal: plot run above |
| 300 mV (the row's upper end) | 41.5 mV (CI row: 41.4) | 114.0 mV | CI snm; doc/runs/snm_vs_lowering.txt |

At the level that the macro produces at each corner (R2's own wording), 0.9 V, 200 mismatch samples
with the project's fixed seeds, schematic cell; the levels are rowread's at sense enable, the worse
of the two backgrounds, in the CI run of 787638d (cell_ground): `signoff sim signoff/sram16x16.toml
snm --corner C --at vdd=0.9 --at lowering=L --samples 200 -j 1` on that commit

| corner | level L | mean | sigma | mean - 4 sigma |
|---|---|---|---|---|
| tt | 146.5 mV | 173.5 mV | 13.3 mV | 120.2 mV |
| ss_cold | 157.5 mV | 217.2 mV | 13.1 mV | 165.0 mV |
| ff_hot | 133.1 mV | 120.6 mV | 13.7 mV | 65.9 mV |
| sf_cold | 147.2 mV | 219.3 mV | 13.2 mV | 166.3 mV |
| fs_hot | 144.6 mV | 122.8 mV | 13.5 mV | 68.8 mV |

The macro on its drawn blocks (array, columns and row drivers extracted, Cb1 at 4 x 9.9 um; CI)
gives levels within 4.6 mV of these at 0.9 V (ff_hot 137.7, tt 149.0, ss_cold 158.9, sf_cold 150.0,
fs_hot 148.4 mV); the margins were not rerun at those levels, which lie inside the window whose
ends, 120 and 300 mV, the locked rows hold at every corner.

- Static read margin: none. The cell's NMOS bulks stay on VSS, so lowering the cell ground
  forward-biases the pull-downs and the access devices alike and the butterfly margin falls as the
  ground goes deeper (doc/runs/snm_vs_lowering.txt: flat within 6 mV at tt, 19 mV lower at 300 mV
  at fs_hot, nominal).
- Dynamic read-disturb margin: a little. One cell read for one WLA phase with its bitline
  precharged (13.1 fF) survives a pull-down threshold 3.1 mV higher at ff_hot (145 mV of lowering)
  and 8.6 mV higher at fs_hot (159 mV), 0.9 V, with the cell ground falling as in the macro (over
  about 1 ns after the wordline); with the ground at its level as the wordline rises it would be 14
  and 25 mV (doc/runs/dynamic_gain.txt, `make dyngain`). The wordline leads the boost because that
  order keeps every device within its rating at 1.32 V.
- Read current: the bitline of that one-cell bench falls 100 mV in 83.8 against 87.7 ps at ff_hot
  (doc/runs/dynamic_gain.txt): about 5 % faster.
- Costs: Cb1, Cb2 and Cx, 11 cap_cmim (1,176 um2 of MIM plate, 1,463 um2 with the PCell's Metal5;
  see Area); the plates' charge of each read (Cb VDD: about 0.56 pC at 0.9 V with HV low, 0.70 pC
  at 1.32 V with HV high, where plate A2 does not swing, with Cb1 at 9.35 um; Cb1 at 9.9 um has 12 %
  more plate, so about 0.62 and 0.78 pC, scaled, not simulated); the HV pin; and device stress:
  VDD plus the depth of B and the bitlines reaches 1.578 V at ss_cold, 1.32 V, 72 mV under the lv
  MOS rating of 1.65 V (CI, own row stress; 1.109 V at 0.9 V).

## Against the flip-flop bank it replaces

The bank: 256 sg13g2_dfrbpq_1, 16 sg13g2_lgcp_1 word clock gates, 80 sg13g2_mux4_1 (a 16:1 read
multiplexer per bit), a write decoder and buffers of the kit, simulated in the same kit with the
same input drive (1 kohm, 100 ps edges) and the DOUT load the macro's benches had then (a kit buffer through 20 fF, not the pi wire of benches/macro_tb.inc; rerun on 26 December with that same netlist, the same figures); doc/runs/ffbank.txt (tools/ffbank.py,
benches/ffbank/) says how each figure is defined and the commands. A recorded run, not a CI row:
nominal devices, one run at each corner, `python3 tools/ffbank.py run build/w_ds/ffbank -j 2`
(ff_standby_long rerun at a 4 ns maximum step), then `python3 tools/ffbank.py report build/w_ds/ffbank`.

<!-- ffbank:begin -->
| figure | flip-flop bank | sram16x16 | corner |
|---|---|---|---|
| area | 16,382 um2 of cells (about 23,400 placed at 70 %), from the kit's LEF | 9,717 um2 est. with the MIM over the blocks (11,180 beside): drawn bank 5,470 (array, columns, row drivers), routed sequencer 3,519, the rest of the periphery 727 est. (doc/datasheet.md, Area) | |
| standby supply current, clock stopped | 8.26 uA, the whole bank | 2.09 uA, the whole macro (benches/idle.sp, recorded on commit 47e1a8d with the drawn blocks extracted); 0.336 uA the array (CI standby) | ff_hot, 1.32 V, 85 C |
| clock to DOUT | 3.97 ns, CLK pin to DOUT of a write to the selected word | 10.87 ns, the CLK4 edge that starts WLA to DOUT (CI dout_delay); the request is sampled T/2 = 3.1 ns before it | ss_cold, 0.9 V |
| average supply current, alternating writes and reads, 50 M accesses/s | 102.3 uA (50 MHz clock) | 190.1 uA (CI avg_current), of which the sequencer 95.8 uA at its 200 MHz CLK4 | tt, 1.2 V |
| address to DOUT | 2.45 ns (the bank reads without a clock) | no such path: a read is a clocked access | ss_cold, 0.9 V |
<!-- ffbank:end -->

## Plots and their runs

| plot | run |
|---|---|
| img/access_write_read.png | benches/plots/access_wave.sp at tt 0.9 V (the macro, CLK4 from the bench) |
| img/cell_ground_read.png | benches/plots/rowread_wave.sp at tt 0.9 V |
| img/butterfly_ff_hot.png | benches/snm.sp at ff_hot 0.9 V, lowering 0, 0.1331, 0.3 V, one nominal sample |
| img/write_trip_sf_cold.png | benches/wtv.sp at sf_cold 0.9 V, one nominal sample |
| img/sram_array.png, img/sram_bitcell.png | `make layout-png` |

`make plots` runs the four decks on the commit named above (787638d for this version) into
build/plots and draws the first four with `python3 tools/plots.py all build/plots`.
