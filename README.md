# sram16x16

A 256-bit single-port SRAM macro, 16 words of 16 bits, in IHP SG13G2 (sg13_lv devices only), for
the 0.9 V always-on rail of a power-management chip: it holds sequencing and trim state and replaces
flip-flop banks built from sg13g2_stdcell. It reads and writes from 0.9 to 1.32 V and from -40 to
85 C, at 40 MHz at 0.9 V. The 6T cell is sized for write (cell ratio 1, weak pull-up). A
ground-lowering read assist pulls the read row's cell ground 145 to 252 mV below ground by sense
enable: a shared cap_cmim boost capacitor is charged, then pulsed negative onto the selected row's
cell-ground line. What it buys is small and is stated below, measured ("What the assist buys").

Status: the analog core is built and every row of it is met on transistors, with the 16 x 16 array
drawn (layout/sram_array.py, KLayout Python from the kit's PCells) and extracted: every
whole-circuit bench runs the extracted array. The verdict is SIGNOFF OPEN, not a sign-off. The
periphery and the assist's capacitors are not drawn; the sequencer, the real-number model and the
datasheet are not built yet: they stand in `signoff/pending`.

## Block diagram

```
 PCH WLA SAE OUT WE A[3:0] DIN[15:0]      (phases from the bench until sram_seq exists)
   |
 +-v------------+ PCHB SAEN WEN(VDD/VNEG) WLAQ WEQ RDA ASEL_N
 | sram_phasebuf|----------------------------------------------------------+
 +--------------+                                                          |
      | RDA PCHB WLAQ WEQ                                                   |
 +----v--------+  WLEN_N   +-------------------+  WL[15:0]   +--------------v-----------+
 | sram_assist |---------->| sram_rowdrv x16   |------------>| sram_array 16 x 16       |
 | Cb, Cx,     |   VNEG    | NOR2 WL stage,    |  CVSS[15:0] | sram_bitcell, one CVSS   |
 | plate A,    |==========>| CVSS footer and   |------------>| line per row             |
 | B's reset   |  (node B) | assist switch     |             +----+---------------+-----+
 +-------------+           +---------^---------+          BL[15:0]|               |BLB[15:0]
 +-------------+  PA_N PB_N          |                      +-----v---------------v-----+
 | sram_predec |---------------------+                      | sram_col x16: precharge,  |
 +-------------+                                            | wdrv, senseamp, dout (SR) |-> DOUT[15:0]
                                                            +---------------------------+
```

One access is four phases of T (6.25 ns at 40 MHz): PCH (bitlines precharged; for a read the row's
cell ground joins node B, held at VSS), WLA (precharge and B's reset off, then the wordline rises
and, one gate later, plate A falls over 0.3 to 1.2 ns, so B goes 145..252 mV below VSS while the
cells discharge one bitline of each column into it; for a write the drivers pull one bitline), SAE
(wordline off, sense amplifiers fire into SR latches), OUT (DOUT held; the row's switch opens, then
B's reset comes on and plate A is recharged by a current-limited pull-up). The order is built into
the circuit (doc/design_review.rst, D1, F1 to F3).

## Results

Figures from the CI run of commit "D1 skew sweep and the dynamic gain rerun on the extracted
array with the final assist" in a clean clone (`.ci/run`, i.e. `signoff run` on
signoff/sram16x16.toml and signoff/sram_array.toml; 2,347 s wall on 8 cores, doc/runs/ci_time.txt).
"extracted" = the drawn array extracted (capacitance only) with the periphery as schematic
transistors with junction areas and estimated wire loads; "schematic" = the bitcell alone. signoff
labels every sram16x16 row "met on the schematic", since the periphery is not drawn.

| req | row | worst figure | limit | where (corner, conditions) | bench | netlist | status |
|---|---|---|---|---|---|---|---|
| main | func_typical | 0 bit errors | 0 | tt, 0.9 V | access | extracted | met |
| main | func_corners | 0 bit errors | 0 | all five corners at their own supply | access | extracted | met |
| R1 | dout_delay | 8.41 ns | <= 15 ns | ss_cold (7.19 at the fastest), 0.9 V, 40 MHz, from the bench's WLA edge | access | extracted | met |
| R4 | pattern_errors | 0 bit errors | 0 | all five corners, 0.9 V, 40 MHz | pattern | extracted | met |
| R5 | cell_ground | 145.4 .. 252.2 mV | 120 .. 300 mV | ff_hot 0.9 V .. ss_cold 1.32 V; both backgrounds | rowread | extracted | met |
| R6 | standby | 0.336 uA | <= 2 uA | ff_hot, 1.32 V, 85 C | standby | extracted | met |
| R7 | avg_current | 73.7 uA | <= 200 uA | tt, 1.2 V, 50 MHz alternating | avgcur | extracted, core alone | met by the core alone; the sequencer is not built |
| R2 | read_margin_* (goal) | 67.3 mV mean - 4 sigma | >= 20 mV | ff_hot (worst), 0.9 V, cell ground 120 mV, 200 samples | snm | schematic | met at every corner |
| R2 | read_margin_deepest_* (goal) | 41.4 mV mean - 4 sigma | >= 20 mV | ff_hot (worst; fs_hot 50.8), 0.9 V, cell ground 300 mV, 200 samples | snm | schematic | met at every corner |
| R3 | write_margin_* (goal) | 109.0 mV mean - 4 sigma | >= 80 mV | sf_cold (worst), 0.9 V, 200 samples | wtv | schematic | met at every corner |
| S1 | read_margin_lv_* (stretch) | 67.7 mV mean - 4 sigma | > 0 (stretch) | fs_hot (worst), 0.8 V, cell ground 107 mV | snm | schematic | above zero at every corner (printed, gates nothing) |
| own | stress | 1.589 V | <= 1.65 V (lv MOS rating) | ss_cold 1.32 V (1.056 at 0.9 V) | rowread | extracted | met at every corner, 0.9 and 1.32 V |
| own | read_wl_delay | 1.95 ns | <= 2.5 ns | ss_cold 0.9 V, from the WLA edge | access | extracted | met |
| own | b_overshoot | 10.7 mV | <= 20 mV | ff_hot 1.32 V | rowread | extracted | met at every corner, 0.9 and 1.32 V |
| array | bl_read_time | 301 ps | <= 330 ps | ss_cold 0.9 V (147 at ff_hot) | array_read | extracted array alone | met (signoff/sram_array.toml: SIGNOFF PASS) |
| M1 | model_agreement | not measured | <= 15 % | | model | model against extracted layout | pending: not built |
| seq | seq_* | not measured | | | logic, flow | | pending: not built |

Planted faults caught in that run: assist_wrong_phase (cell_ground) and cvss_strap_short (LVS of
the array). Recorded runs in doc/runs/, each with its command: the crossings (every process at
-40 and 85 C, 0.9 and 1.32 V, and cap_cmim wcs/bcs against ss and ff MOS: no miss), the D1 skew
sweep, the read wordline delay against the supply, the supply current by phase, the dynamic gain of
the assist, reltol and solver, erosion, the read margin against the cell-ground level, D5 and D6.

## What the assist buys, and what it costs

Measured, not assumed (doc/design_review.rst, F5):
- Static read margin: none. The cell's NMOS bulks stay on VSS, so a lowered cell ground forward-biases
  the pull-downs and the access devices alike, and the butterfly margin falls as the ground is
  lowered: over 200 mismatch samples, mean - 4 sigma at ff_hot 0.9 V is 76.0 / 67.2 / 41.5 mV at
  0 / 120 / 300 mV of lowering (doc/runs/snm_vs_lowering.txt and the review's own decks). The
  locked rows hold the margin at both ends of the window, 120 and 300 mV, at every corner.
- Dynamic read-disturb margin: a little. One cell read for one WLA phase with its bitlines
  precharged (13.1 fF: 15 cells' junctions, the column and an 8.7 fF wire estimate; the drawn
  bitline's wire is 12.5 to 12.8 fF, about 18 fF in all; 15 fF was run too and gives the gain
  within 0.2 mV, with the trend slightly down as C grows), one pull-down's threshold raised by a
  source in series with its gate: with the cell ground falling as in the macro (over about 1 ns
  after the wordline), the cell survives a threshold +3.1 mV higher at ff_hot (145 mV of lowering)
  and +8.6 mV higher at fs_hot (159 mV), 0.9 V (`make dyngain`, doc/runs/dynamic_gain.txt). With
  the cell ground already at its level as the wordline rises it would be +14 and +25 mV; the
  wordline leads the boost here because that order keeps every device within its 1.65 V rating
  at 1.32 V (F1).
- Read current: the bitline of the one-cell bench falls 100 mV in 83 against 88 ps at ff_hot (same
  run): about 5 % faster.
- Costs: Cb and Cx are 4 + 6 cap_cmim units (about 0.67 + 1.1 pF, about 1,175 um2 of MIM, not drawn
  yet), the plate-A charge of each read (about 0.6 pC at 0.9 V), and the device stress: VDD plus the
  depth of B and the bitlines reaches 1.589 V at ss_cold 1.32 V, 61 mV under the 1.65 V rating (own
  row stress, CI).

## Supply current by phase

From an ideal source (doc/runs/supply_peaks.txt, access bench, schematic array): peaks of 0.5 to
0.6 mA at tt 0.9 V and up to 2.43 mA at ff_hot 1.32 V (SAE + 0.26 ns, the 16 sense amplifiers
and output latches); a read draws 1.20 pC at tt 0.9 V and 2.06 pC at ff_hot 1.32 V, a write 0.72
and 0.90 pC. The supply's integrator should hold its droop under these steps.

## The drawn array

layout/sram_array.py draws the 16 x 16 array from the kit's PCells (sg13_lv_nmos, sg13_lv_pmos)
under the kit's logic rules: a 3.32 x 2.32 um cell (7.70 um2) whose two halves are point-symmetric;
columns mirror in x and rows in y, so neighbouring rows share VDD lines only; each row has its own
cell-ground lines, 0.18 um from the next row's; a dummy cell column at each side and a dummy band
above and below (the mirrored row's nearest devices and lines: a full dummy row would put the
middle rows' N+ 20.8 um from the tap rows, past LU.b's 20 um), every dummy node on VDD so LVS drops
them; tap rows with substrate and n-well ties above and below. Array 62.06 x 42.12 um = 2,614 um2
with ties and dummies. signoff/sram_array.toml: DRC clean (the kit's deck), LVS matched, its own row
on the extracted bitline, and the fault cvss_strap_short caught by LVS. tools/layout_rules.py
measures LU.b (worst 19.78 um) and the wide-metal spacing on the GDS in CI.

![array](doc/img/sram_array.png) ![bitcell](doc/img/sram_bitcell.png)

## Layout of the repository

| folder | what |
|---|---|
| netlist/ | one block a file, hand-written SPICE (sram_array and sram_core are typed out by tools/gen_netlists.py) |
| layout/ | sram_array.py (the drawn array, KLayout Python from the kit's PCells), png.py (the layout pictures) |
| benches/ | plain ngspice decks: access, pattern, rowread, standby, avgcur, snm, wtv, array_read; column and dyngain (design benches); crossings.toml (the crossings' corners); stim/ (generated by tools/stimgen.py) |
| tools/ | measurement code (butterfly margin, write trip, read check, layout rules), the generators, the crossings and dynamic-gain runners, the CPU-time summary |
| tests/ | pytest tests of the measurement code; tests/faults/ the planted faults; tests/cases/ inputs |
| signoff/ | sram16x16.toml (the project's part), sram16x16.limits.toml (locked copy), sram_array.toml (the drawn array), pending |
| doc/ | design_review.rst, design-notes.md, runs/ (recorded runs, each with its command), img/ (layout pictures) |

## Commands

- `make test`: the unit tests (pytest), then `signoff run` on each configuration in signoff/. This is
  the test command; `.ci/run` calls it and then prints the analysis time by bench, `signoff/pending`
  and its wall time.
- `make signoff`: the sign-off alone (it draws the array first: `make layout rules`).
- `make layout`: build/gds/sram_array.gds; `make rules`: the project's own LU.b and wide-metal
  spacing measurement on it; `make layout-png`: doc/img/.
- `make crossings` (or `crossings-column`, `crossings-bitcell`, `crossings-rowread`): each block's
  shortest bench at the crossings of the specification's ranges, into doc/runs/crossings.txt (about
  40 minutes at XJOBS=3); `make dyngain`: doc/runs/dynamic_gain.txt. Not part of CI.
- `make column`: the column bench at five corners (a design bench, not part of the sign-off).
- `make netlists stim`: retype the generated netlists and stimulus.

Each installs what it uses (numpy and pytest for the Python tools). The project needs `signoff`,
the project's sign-off tool, on PATH, with ngspice 45, KLayout (with its Python module in
$PYTHON_EXE), Magic and Netgen, and the IHP SG13G2 kit under $PDK_ROOT. Its
last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list (`signoff/pending`), which CI prints.
