# sram16x16

A 256-bit single-port SRAM macro, 16 words of 16 bits, in IHP SG13G2 (sg13_lv devices only), for
the 0.9 V always-on rail of a power-management chip: it holds sequencing and trim state and replaces
flip-flop banks built from sg13g2_stdcell. It reads and writes from 0.9 to 1.32 V and from -40 to
85 C, at 40 MHz at 0.9 V. The 6T cell is sized for write (cell ratio 1, weak pull-up); its read
stability comes from a ground-lowering read assist: a shared cap_cmim boost capacitor is charged,
then pulsed negative and switched onto the selected row's cell-ground line during the read.

Status: first cut (first issue). Every analog block is schematic transistors; the whole core writes
and reads at every corner with the assist active. The drawn array, the sequencer, the real-number
model and the datasheet are not built yet: they stand in `signoff/pending`.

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
 | Cb, Cx,     |   VNEG    | NOR3 + WL driver, |  CVSS[15:0] | sram_bitcell, one CVSS   |
 | plate A,    |==========>| CVSS footer and   |------------>| line per row             |
 | B's reset   |  (node B) | assist switch     |             +----+---------------+-----+
 +-------------+           +---------^---------+          BL[15:0]|               |BLB[15:0]
 +-------------+  PA_N PB_N          |                      +-----v---------------v-----+
 | sram_predec |---------------------+                      | sram_col x16: precharge,  |
 +-------------+                                            | wdrv, senseamp, dout (SR) |-> DOUT[15:0]
                                                            +---------------------------+
```

One access is four phases of T (6.25 ns at 40 MHz): PCH (bitlines precharged; for a read the row's
cell ground joins node B, held at VSS), WLA (precharge and B's reset off, plate A falls so B goes
120..300 mV below VSS, then the wordline rises; for a write the drivers pull one bitline), SAE
(wordline off, sense amplifiers fire into SR latches), OUT (DOUT held; B reset, plate A recharged).
The order inside WLA is built into the circuit (doc/design_review.rst, D1).

## Results

Each figure names its bench (`signoff sim signoff/sram16x16.toml BENCH --corner C`), its corner and
its netlist. All are schematic transistors with junction areas and estimated wire loads (the
array is not drawn yet).

| req | row | worst figure | limit | where (corner, conditions) | bench | netlist | status |
|---|---|---|---|---|---|---|---|
| main | func_typical | 0 bit errors | 0 | tt, 0.9 V | access | schematic | met |
| main | func_corners | 0 bit errors | 0 | all five corners at their own supply | access | schematic | met |
| R1 | dout_delay | 8.14 ns | <= 15 ns | ss_cold (7.12 at the fastest), 0.9 V, 40 MHz | access | schematic (array not drawn yet) | met on the schematic |
| R4 | pattern_errors | 0 bit errors | 0 | all five corners, 0.9 V, 40 MHz | pattern | schematic | met |
| R5 | cell_ground | 155.6 .. 268.1 mV | 120 .. 300 mV | ff_hot 0.9 V .. ss_cold 1.32 V; both backgrounds | rowread | schematic | met |
| R6 | standby | 0.338 uA | <= 2 uA | ff_hot, 1.32 V, 85 C | standby | schematic (array not drawn yet) | met on the schematic |
| R7 | avg_current | 62.8 uA | <= 200 uA | tt, 1.2 V, 50 MHz alternating | avgcur | schematic, core alone | met by the core alone; the sequencer is not built |
| R2 | read_margin_* (goal) | 67.2 mV mean - 4 sigma | >= 20 mV | ff_hot (worst), 0.9 V, cell ground 120 mV, 200 samples | snm | schematic | met at every corner |
| R2 (own) | read_margin_deep_* (goal) | 41.4 mV mean - 4 sigma | >= 20 mV | ff_hot (worst), 0.9 V, cell ground 300 mV, 200 samples | snm | schematic | met |
| R3 | write_margin_* (goal) | 108.9 mV mean - 4 sigma | >= 80 mV | sf_cold (worst), 0.9 V, 200 samples | wtv | schematic | met at every corner |
| S1 | read_margin_lv_* (stretch) | 67.7 mV mean - 4 sigma | > 0 (stretch) | fs_hot (worst), 0.8 V, cell ground 107 mV | snm | schematic | above zero at every corner (printed, gates nothing) |
| M1 | model_agreement | not measured | <= 15 % | | model | model against extracted layout | pending: not built |
| seq | seq_* | not measured | | | logic, flow | | pending: not built |

Figures from the CI run (`.ci/run`, i.e. `signoff run signoff/sram16x16.toml`) of commit
"Bench DOUT load: kit buffer through an estimated 20 fF of wire ..." in a clean clone, 1,468 s
wall time on 8 cores; the recorded runs in doc/runs/ give the review's cases (D1 skew, D2 erosion, D5, D6) and
the read margin against the cell-ground level.

## Layout of the repository

| folder | what |
|---|---|
| netlist/ | one block a file, hand-written SPICE (sram_array and sram_core are typed out by tools/gen_netlists.py) |
| benches/ | plain ngspice decks: access, pattern, rowread, standby, avgcur, snm, wtv; column (design bench); stim/ (generated by tools/stimgen.py) |
| tools/ | measurement code (butterfly margin, write trip, read check) and the generators |
| tests/ | pytest tests of the measurement code; tests/faults/ the planted faults; tests/cases/ inputs |
| signoff/ | sram16x16.toml (the project's part), sram16x16.limits.toml (locked copy), pending |
| doc/ | design_review.rst, design-notes.md, runs/ (recorded runs, each with its command) |

## Commands

- `make test`: the unit tests (pytest), then `signoff run` on each configuration in signoff/. This is
  the test command; `.ci/run` calls it and then prints `signoff/pending` and its wall time.
- `make signoff`: the sign-off alone.
- `make column`: the column bench at five corners (a design bench, not part of the sign-off).
- `make netlists stim`: retype the generated netlists and stimulus.

Each installs what it uses (numpy and pytest for the Python tools). The project needs `signoff`,
the project's sign-off tool, on PATH, with ngspice 45 and the IHP SG13G2 kit under $PDK_ROOT. Its
last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list (`signoff/pending`), which CI prints.
