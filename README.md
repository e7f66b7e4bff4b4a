# sram16x16

A 256-bit single-port SRAM macro, 16 words of 16 bits, in IHP SG13G2 (sg13_lv devices only), for
the 0.9 V always-on rail of a power-management chip: it holds sequencing and trim state and replaces
flip-flop banks built from sg13g2_stdcell. It reads and writes from 0.9 to 1.32 V and from -40 to
85 C, at 40 MHz at 0.9 V, one access every four periods of its clock CLK4. The 6T cell is sized for
write (cell ratio 1, weak pull-up). A ground-lowering read assist pulls the read row's cell ground
128 to 197 mV below ground by sense enable: a shared cap_cmim boost capacitor is charged, then
pulsed negative onto the selected row's cell-ground line. A static pin HV, which the chip ties with
its rail (low on a 0.9 V rail, high on a 1.2 V rail), holds a part of the boost capacitor still at
the top supply, so the depth stays within 120 to 200 mV from 0.9 to 1.32 V. What the assist buys is
small and is stated below, measured ("What the assist buys"). The datasheet is
[doc/datasheet.md](doc/datasheet.md).

Status: every part of the specification is built: the analog core on transistors with the 16 x 16
array, its 16 columns and 16 row drivers drawn (layout/, KLayout Python from the kit's PCells) and
extracted, the bank of the three checked whole, the sequencer sram_seq (SystemVerilog, through the
stock OpenROAD flow; its routed gate netlist runs as SPICE in the whole-circuit benches), the
real-number model and the datasheet. Every row of the locked specification and every row of the
project's own is met (CI below: SIGNOFF PASS for all five configurations), with no row of a check
on `signoff/pending`. The review of the built macro (G1 to G11) and of the plan after it (Q1 to
Q5) is answered in doc/design_review.rst: the boost depth held within 120 to 200 mV at every supply
by the HV setting, one sample of each input in the sequencer, the model right while the bitlines
move, the array strapped on Metal4 and tapped in the middle, every corner at 1.32 V, the wordline
held low in PCH, the drawn blocks extracted apart and the bank checked whole, and the row
drivers' pull-up stack node kept from emptying onto B in the first read after idling (G11). CI took 46 minutes on 8 cores in its last run, on a machine
about a third slower than the runs before it, where it took 34 (doc/runs/ci_time.txt). Two budgets
are open, on `signoff/pending` as the project's own keys: the sequencer draws 95.8 uA against its
85 uA (R7 is met at 190.1 of 200 uA), and CI's 46 minutes exceed the 45 aimed at.
The rest of the periphery (phase buffers, assist, predecoder, wordline-off detector), the assist's
capacitors and the sequencer's place beside the bank are not drawn (their area is estimated, and
marked so).

## Block diagram

```
 CLK4 RST_N CS WE A[3:0] DIN[15:0]      HV (static supply setting, straight to sram_assist)
   |
 +-v--------+  PCH WLA SAE OUT (one CLK4 period each), WEQ, AQ[3:0], DINQ[15:0]
 | sram_seq |-------------------------------------------------------------+
 +----------+                                                             |
 +--------------+ PCHB SAEN WEN(VDD/VNEG) WLAQ WEQ RDA ASEL_N              |
 | sram_phasebuf|<---------------------------------------------------------+
 +--------------+<--- WLOFF ---+ sram_wloff (every wordline and the enable off)
      | RDA PCHB WLAQ WEQ, HV  |
 +----v--------+  WLEN_N   +---+---------------+  WL[15:0]   +--------------------------+
 | sram_assist |---------->| sram_rowdrv x16   |------------>| sram_array 16 x 16       |
 | Cb1+Cb2, Cx,|   VNEG    | NOR2 WL stage,    |  CVSS[15:0] | sram_bitcell, one CVSS   |
 | plates A/A2,|==========>| CVSS footer and   |------------>| line per row, Metal4     |
 | B's reset   |  (node B) | assist switch     |             | straps, middle tap row   |
 +-------------+           +---------^---------+             +----+---------------+-----+
                                     |                      BL[15:0]|               |BLB[15:0]
 +-------------+  PA_N PB_N          |                      +-----v---------------v-----+
 | sram_predec |---------------------+  (AQ from sram_seq)  | sram_col x16: precharge,  |
 +-------------+                                            | wdrv, senseamp, dout (SR) |-> DOUT[15:0]
                                                            +---------------------------+
```

One access is four periods T of CLK4 (6.25 ns at 40 MHz): PCH (bitlines precharged; for a read the
row's cell ground joins node B, held at VSS), WLA (precharge and B's reset off, then the wordline
rises and, one gate later, plate A falls over 0.3 to 1.2 ns, so the read row's cell ground, on B,
goes 128 to 197 mV below VSS by sense enable while the cells discharge one bitline of each column
into it; for a write the drivers pull one bitline), SAE (wordline off, sense amplifiers fire into SR
latches), OUT (DOUT held; the row's switch opens, then B's reset comes on and plate A is recharged
by a current-limited pull-up). The order is built into the circuit (doc/design_review.rst, D1, F1 to
F3). The sequencer takes a request (CS with WE, A, DIN) at the CLK4 falling edge inside PCH, half a
period before the rising edge that starts WLA, and parks in PCH with none. RST_N low forces PCH at
once; precharge, B's reset and the cell ground's return then wait for sram_wloff, which reports the
wordline enable off and every wordline down, so a reset never precharges under a high wordline
(R4.1).

## Results

Figures from the CI run of commit 47e1a8d in a clean clone (`.ci/run`, i.e. `signoff run` on
signoff/sram16x16.toml and the four configurations of the drawn blocks, sram_array, sram_col,
sram_rowdrv and sram_bank; 2,773 s wall on 8 cores, SIGNOFF PASS for all five;
doc/runs/ci_time.txt). "extracted" = the drawn array, columns and row drivers extracted
(capacitance only), with the rest of the periphery as schematic transistors with junction areas
and estimated wire loads; "macro" = that core with the sequencer's routed gate netlist
(netlist/sram_seq.sp, with its extracted net capacitance); "schematic" = the bitcell alone. signoff
labels every sram16x16 row "met on the schematic", since part of the periphery is not drawn. Every
row was met in that run, and every planted fault was caught (below).

| req | row | worst figure | limit | where (corner, conditions) | bench | netlist | status |
|---|---|---|---|---|---|---|---|
| R4 | pattern_errors | 0 bit errors | 0 | all five corners, 0.9 V, 40 MHz | pattern | macro, extracted | met |
| main | func_typical | 0 bit errors | 0 | tt, 0.9 V (the pattern's run) | pattern | macro, extracted | met |
| main | func_corners | 0 bit errors | 0 | all five corners, 1.32 V | access | macro, extracted | met |
| R1 | dout_delay | 10.87 ns | <= 15 ns | ss_cold (7.92 at ff_hot), 0.9 V, 40 MHz, slowest read of the pattern, from the CLK4 rising edge that starts WLA | pattern | macro, extracted | met |
| R5 | cell_ground | 137.7 .. 197.4 mV | 120 .. 300 mV | ff_hot 0.9 V .. ss_cold 1.32 V; both backgrounds | rowread | core, extracted | met |
| R6 | standby | 0.336 uA | <= 2 uA | ff_hot, 1.32 V, 85 C, the array | standby | extracted | met |
| R7 | avg_current | 190.1 uA | <= 200 uA | tt, 1.2 V, 50 MHz alternating; the sequencer's share 95.8 uA | avgcur | macro, extracted | met |
| M1 | model_agreement | 1.00 % | <= 15 % | ss_cold (0.88 at the best corner), bitline differential at sense enable | model | model against the extracted core | met |
| seq | seq_bench, seq_reset | 0 failures, 0 unknowns | 0 | Icarus, from the pins | logic | RTL with the model | met |
| seq | seq_route | 0 violations | 0 | routed | flow | ORFS | met |
| seq | seq_setup_slow / fast | 0.505 / 1.015 ns | >= 0 | slow / fast Liberty, 200 MHz, 5 % derate | flow | routed | met |
| seq | seq_hold_slow / fast | 0.261 / 0.080 ns | >= 0 | slow / fast Liberty | flow | routed | met |
| R2 | read_margin_* (goal) | 67.3 mV mean - 4 sigma | >= 20 mV | ff_hot (worst), 0.9 V, cell ground 120 mV, 200 samples | snm | schematic | met at every corner |
| R2 | read_margin_deepest_* (goal) | 41.4 mV mean - 4 sigma | >= 20 mV | ff_hot (worst; fs_hot 50.8), 0.9 V, cell ground 300 mV, 200 samples | snm | schematic | met at every corner |
| R3 | write_margin_* (goal) | 109.0 mV mean - 4 sigma | >= 80 mV | sf_cold (worst), 0.9 V, 200 samples | wtv | schematic | met at every corner |
| S1 | read_margin_lv_* (stretch) | 67.7 mV mean - 4 sigma | > 0 (stretch) | fs_hot (worst), 0.8 V, cell ground 107 mV | snm | schematic | above zero at every corner (printed, gates nothing) |
| own | cell_ground_top | 197.4 mV | <= 200 mV | ss_cold 1.32 V, HV high (166.4 at ff_hot) | rowread | core, extracted | met at every corner |
| own | cell_ground_mid | 140.0 .. 177.6 mV | 120 .. 200 mV | ff_hot 1.1 V .. ss_cold 1.2 V; 1.0 V HV low, 1.1 and 1.2 V HV high; ss_cold and ff_hot | rowread | core, extracted | met |
| own | cell_ground_first_read | 127.5 mV | 120 .. 300 mV | ff_hot 1.05 V, HV high: the first read after idling in PCH, word 0 of the checkerboard over the checkerboard | firstread | core, extracted | met |
| own | read_margin_top_* (goal) | 26.5 mV mean - 4 sigma | >= 20 mV | ff_hot (worst; fs_hot 41.8), 1.32 V, cell ground 200 mV, 200 samples | snm | schematic | met at every corner |
| own | stress | 1.578 V | <= 1.65 V (lv MOS rating) | ss_cold 1.32 V (1.109 at 0.9 V) | rowread | core, extracted | met at every corner, 0.9 and 1.32 V |
| own | read_wl_delay | 2.12 ns | <= 2.5 ns | ss_cold 0.9 V, slowest read of the pattern, from the sequencer's WLA output | pattern | macro, extracted | met |
| own | b_overshoot | 10.1 mV | <= 20 mV | ff_hot 1.32 V | rowread | core, extracted | met at every corner, 0.9 and 1.32 V |
| own | model_midread | 5.60 % | <= 15 % | sf_cold (4.98 at the best corner), when the transistors' mean differential reaches 40 % of its value at sense enable | model | model against the extracted core | met at every corner |
| own | model_cell_ground | 0.74 mV | <= 10 mV | ff_hot (0.15 at the best corner), cell ground at sense enable | model | model against the extracted core | met at every corner |
| array | bl_read_time | 321 ps | <= 330 ps | ss_cold 0.9 V (157 at ff_hot) | array_read | extracted array alone | met (signoff/sram_array.toml: SIGNOFF PASS) |
| col | sae_dout_time | 1,614 ps | <= 1,680 ps | ss_cold 0.9 V (319 at ff_hot 1.32 V), 0.5 V bitline differential, the macro's DOUT load | col_read | extracted column alone | met (signoff/sram_col.toml: SIGNOFF PASS) |
| rowdrv | wl_rise_time | 714 ps | <= 800 ps | ss_cold 0.9 V (204 at ff_hot 1.32 V), WLEN_N's fall to the wordline's 90 % | rowdrv_wl | extracted driver alone | met (signoff/sram_rowdrv.toml: SIGNOFF PASS) |
| bank | area, bank_rw_errors | 5,470 um2; 0 bits wrong | <= 5,500 um2; 0 | the drawing's bounding box; tt, ss_cold, ff_hot | lvs; bank_rw | the bank extracted whole | met (signoff/sram_bank.toml: SIGNOFF PASS) |

Planted faults, each a patch that signoff applies to a copy (tests/faults/), each aimed at a row of
one condition so that it takes one run; all caught in that run: assist_wrong_phase (the plate-A
pulse driver's input on the WLA line) takes the cell ground to -13.5 mV at tt 0.9 V (own row
cell_ground_typical, the locked cell_ground's window at that condition: both backgrounds
outside); precharge_on_sense_enable (each column's precharge pin on SAEN in the core's wiring)
gives 1,938 % on model_agreement_typical (tt); seq_phase_slip, 1,247 failures of seq_bench;
cvss_strap_short is caught by the array's LVS (signoff/sram_array.toml), bank_predecode_slip by the
bank's LVS (signoff/sram_bank.toml). The three faults of sram16x16 took 119 s.

Recorded runs (doc/runs/, each with its command): the sequencer's setup and hold
(seq_sampling.txt), the CVSS straps' resistance (cvss_strap.txt), reset inside an access
(reset.txt: no other word changes, ss_cold, tt, ff_hot; on the sequencer before its single
sampling), the RST_N release swept around a CLK4 edge, the flip-flop bank (ffbank.txt), the
crossings (rowread at every process at -40 and 85 C, 0.9 and 1.32 V, and cap_cmim wcs/bcs against
ss and ff MOS, on this version; column, bitcell: earlier versions, named there), the D1 skew sweep, the read wordline delay
against the supply, the supply current by phase, the dynamic gain of the assist, reltol and solver,
erosion, the read margin against the cell-ground level, D5 and D6.

## The sequencer

rtl/sram_seq.sv: a one-hot ring of four registers (PCH, WLA, SAE, OUT) that repairs any state at
the next edge and parks in PCH, and one kit clock gate (sg13g2_lgcp_1) on inverted CLK4, enabled by
CS and the ring's PCH state. Every input is sampled once, by one element at one edge: the gate's
latch alone takes CS, and flip-flops on the one gated clock take, at the same falling edge, the
request bit that starts the ring, WE, A and DIN (DIN on every access, reads included). The capture
registers have no asynchronous reset: RST_N, as sampled at a rising edge, opens the gate with zeros
at the next falling edge. RST_N low clears the ring at once; its release passes two flip-flops, and
requests are taken from the falling edge after the third rising edge that sees RST_N high. Only the
ring and the gate's latch see every CLK4 edge. Routed: 75 cells, 1,194 MOS as SPICE (1,316 before
the single sampling), 3,519 um2.

Setup and hold at the pins (`make seq-sample`: benches/seq_sample.sp on the gate netlist alone,
inputs through 1 kohm with 100 ps edges, five corners at 0.9 V and ff_hot at 1.32 V;
doc/runs/seq_sampling.txt): WE, A and DIN, worst at 0.9 V, setup -0.132 ns (ff_hot), hold 0.724 ns
(ss_cold); CS setup 0.548 ns (ss_cold), hold -0.139 ns (ff_hot). Stated in the datasheet: WE, A,
DIN 0.0 ns setup and 0.8 ns hold, CS 0.6 ns and 0.3 ns (CS's hold is wider than measured: a CS
pulse from 0.6 to 0.1 ns before the edge was lost in the request logic at ss_cold; the design
notes say why). benches/hold.sp runs the macro with every input valid only inside that window and
wrong outside it, at ss_cold 0.9 V: every word written and read back right. The flow's constraints
(1.5 ns setup, 1.0 ns hold) cover the window.

flow/run.sh runs the stock ORFS flow for ihp-sg13g2 (CLK4 200 MHz, slow and fast Liberty corners,
5 % derate, flow/sram_seq.sdc), prints the violations and the worst slacks, and writes the routed
block as SPICE of sg13g2 cells with each net's extracted capacitance (tools/seq_spice.py); the
result must equal the committed netlist/sram_seq.sp (generated, with its generator), which the
whole-circuit benches access, pattern, avgcur and reset run as netlist/sram16x16.sp (sequencer and
core, tools/gen_netlists.py). The Liberty stops at 1.08 V; at 0.9 V only those transistor benches
time it. The logic bench (tests/logic/) runs the RTL around the real-number model from the pins:
idle, single and back-to-back reads and writes, CS raised in every period of an access, reset
asserted in each phase and released at each phase and around the edges, the specification's
pattern, and the 16 forced ring states; the reset test fails on any unknown output.

## The model

model/sram_core_model.sv: one real-number module with sram_core's pins (Icarus), which reads like
its equations: the phases; the read wordline as its measured ramp (its 10, 50, 90 and 97 %
crossings); the cell's read current, rising with the wordline level and with the cell-ground
lowering, into each bitline's capacitance down to the cell ground; the couplings of the drawn array
(the facing line of the next column, the unselected wordlines that sit on B, the read wordline);
the switch's IR drop; node B from Cb, Cx and the bitline charge, with the periphery's leakage into
B as its own law of B's depth, which at the end reduces to the charge balance
|V_B| = [V_A0 Cb - VDD S - Q_leak] / (Cb + Cx + S); the sense decision and DOUT.
tools/model_bench.py (bench `model`) takes every parameter at the bench's corner from block
simulations through signoff (the bitcell, with a wordline sweep; the extracted array with its
columns; the core's periphery with an injected charge, whose two drifts of B give the leakage law
and whose charge balance, the leaked charge taken out, gives Cb and Cx), runs the model and the
extracted core for one read of row 9 over the complement background, and prints three figures:
the error of the model's bitline differential at sense enable (row model_agreement), the same
error mid-read, when the transistors' mean differential first reaches 40 % of its value at sense
enable (own row model_midread, at most 15 %), and the model's cell ground at sense enable against
the core's (own row model_cell_ground, at most 10 mV). Each parameter line says whether it comes
from the schematic or the extracted layout. The model file's defaults are one such run's figures
at tt, 0.9 V; its header names the run. With the columns and row drivers drawn and extracted the
mid-read error rose from 1.7 to 2.6 % to 5.0 to 6.6 % (the model bench at tt: 1.3 % with the
schematic column, 5.4 % with the extracted one); the cause is not traced (giving the columns' WEN
the nets on B in the bitline simulation changed nothing).

## Against the flip-flop bank it replaces

A bench of the project's own in the same kit (benches/ffbank/, tools/ffbank.py; doc/runs/ffbank.txt):
256 sg13g2_dfrbpq_1, 16 sg13g2_lgcp_1 word clock gates, 80 sg13g2_mux4_1 as the read multiplexer,
with a write decoder and buffers, the same input drive. A recorded run, not a row; its DOUT load is
the one the macro's benches had then (a kit buffer through 20 fF, the buffer's output unloaded),
not the pi wire and loaded buffer of benches/macro_tb.inc now; rerun on 26 December with that same
netlist (`python3 tools/ffbank.py run build/w_ds/ffbank -j 2`), the same figures.

| figure | flip-flop bank | sram16x16 | corner |
|---|---|---|---|
| area | 16,382 um2 of cells (about 23,400 placed at 70 %), from the kit's LEF | 9,717 um2 est. with the MIM over the blocks (11,180 beside): drawn bank 5,470 (array, columns, row drivers), routed sequencer 3,519, the rest of the periphery 727 est. (doc/datasheet.md, Area) | |
| standby supply current, clock stopped | 8.26 uA, the whole bank | 2.09 uA, the whole macro (benches/idle.sp, recorded on commit 47e1a8d with the drawn blocks extracted); 0.336 uA the array (CI standby) | ff_hot, 1.32 V, 85 C |
| clock to DOUT | 3.97 ns, CLK pin to DOUT of a write to the selected word | 10.87 ns, the CLK4 edge that starts WLA to DOUT (CI dout_delay); the request is sampled T/2 = 3.1 ns before it | ss_cold, 0.9 V |
| average supply current, alternating writes and reads, 50 M accesses/s | 102.3 uA (50 MHz clock) | 190.1 uA (CI avg_current), of which the sequencer 95.8 uA at its 200 MHz CLK4 | tt, 1.2 V |

The macro beats the bank on area (1.7 times less with the MIM over the blocks, 1.5 times beside
them; the bank drawn, the rest of the periphery estimated) and standby (4.0 times less), and loses
on clock-to-output (the four-phase access) and on average current at this rate (1.9 times more: the
sequencer's CLK4 at four times the access rate and the assist's plate charge).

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
- Costs: Cb1, Cb2 and Cx are 4 + 1 + 6 cap_cmim units (about 0.59 + 0.09 + 1.1 pF, 1,176 um2 of
  MIM plate, not drawn yet), the plates' charge of each read (about 0.56 pC at 0.9 V with HV low,
  0.70 pC at 1.32 V with HV high, measured with Cb1 at 9.35 um; about 12 % more with 9.9 um,
  scaled), the HV pin, and the device stress: VDD plus the depth of B and the bitlines reaches
  1.578 V at ss_cold 1.32 V, 72 mV under the 1.65 V rating (own row stress, CI).
- The depth against supply: with one fixed capacitor ratio the depth followed VDD (211 to 250 mV at
  1.32 V), and the read margin at ff_hot 1.32 V fell to 16.6 mV mean - 4 sigma at 244 mV. With HV
  high at the top supply it is 166.4 to 197.4 mV at 1.32 V (CI), where the margin with the cell
  ground held at 200 mV is 26.5 mV mean - 4 sigma at ff_hot (own goals read_margin_top_*, CI).

## Supply current by phase

From an ideal source, the macro with its sequencer (CI access runs, info lines; by CLK4 period, a
read of word 0 and the write of word 0 after it; peaks on the simulator's time points): at ff_hot
1.32 V a read draws 4.81 pC and a write 3.98 pC, and the largest peak is 5.14 mA in the WLA period
of a read (the wordline, the plates' fall and the bitlines), with 5.07 mA in the PCH period of a
write (the sequencer capturing the word, and the precharge after the read before it; CI). At tt 0.9
V, from the CI run of 7310d1a, when the access bench ran at 0.9 V: 2.36 and 2.55 pC, 1.02 mA.
The supply's integrator should hold its droop under these steps; doc/datasheet.md has the table.

## The drawn array

layout/sram_array.py draws the 16 x 16 array from the kit's PCells (sg13_lv_nmos, sg13_lv_pmos)
under the kit's logic rules: a 3.32 x 2.32 um cell (7.70 um2) whose two halves are point-symmetric;
columns mirror in x and rows in y, so neighbouring rows share VDD lines only; each row has its own
cell-ground lines, 0.18 um from the next row's; a dummy cell column at each side and a dummy band
above and below, every dummy node on VDD so LVS drops them; tap rows with substrate and n-well ties
above and below, and a 1.10 um tap row between rows 7 and 8 (the row pitch elsewhere unchanged;
the abutted row drivers repeat the gap). Each row's two Metal1 cell-ground lines are strapped by a
Metal4 line tied at both ends by Via1 to Via3 stacks outside the dummy columns; Metal5 stays free
for Cx. For the bank the left edge ends at those pads, with each row's wordline (Metal3, through a
channel in the pad stack) and strap reaching it, the bitlines run through the top tap row to the
top edge, and the tap rows' VSS lines are joined by a strap on the right edge under the VDD strap.
Array 62.23 x 43.22 um = 2,690 um2 with ties and dummies.
signoff/sram_array.toml: DRC clean (the kit's deck), LVS matched, its own row on the extracted
bitline, and the fault cvss_strap_short caught by LVS. tools/layout_rules.py measures LU.a (worst
10.38 um), LU.b (worst 10.44 um) and the wide-metal spacing on the GDS in CI (19.87 and 19.78 um
before the middle tap row). The strap's resistance from the drawing (doc/runs/cvss_strap.txt,
layout/cvss_ladder.py, the kit's sheet and via resistances): 2.85 ohm, 4.5 ohm a via stack; by a
resistor-ladder estimate (not a simulation) the far cell's source sits 13.7 mV above the row's pin
at ff, 1.32 V, 1.70 mA (21.3 mV with the Metal1 lines alone), 22.0 mV with every resistance at its
maximum and 2.0 mA (31.6 mV).

![array](doc/img/sram_array.png) ![bitcell](doc/img/sram_bitcell.png)

## The drawn periphery and the bank

The blocks that sit on the array's pitch are drawn, each by a short KLayout script from the kit's
PCells, and each has a configuration of its own (kind analog; tt, ss_cold, ff_hot; the kit's DRC
deck, LVS, capacitance extraction, one row with its bound argued from the schematic's figure):
- layout/sram_col.py: sram_col, one column's precharge and equaliser, write driver, sense amplifier
  and output latch, 3.32 x 21.66 um, columns mirrored as the array's. The sense amplifier's input
  pair is a 2 x 2 common centroid of 0.25/0.20 um fingers with a dummy gate at each end of each row.
  signoff/sram_col.toml, row sae_dout_time: SAE to DOUT on the extracted column with 0.5 V of
  bitline differential and the macro's DOUT load, 952 / 1,614 / 319 ps at tt / ss_cold / ff_hot
  against 1,680 ps (the schematic's 1,082 ps at ss_cold, plus its drawn wire).
- layout/sram_rowdrv.py: sram_rowdrv, one row's wordline stage, footer and assist switch (four 1.5
  um fingers along the row), 22.68 x 2.32 um with the eight predecoded lines running over it; rows
  mirrored as the array's; sram_rowdrv_gap repeats the array's 1.10 um tap row in the driver column.
  signoff/sram_rowdrv.toml, row wl_rise_time: WLEN_N's fall to the wordline's 90 % into 32 access
  gates and the array's extracted 29.3 fF of wire, 511 / 714 / 204 ps against 800 ps. The wordline
  pull-up's stack node is also the middle node of the select pull-down, so in the unselected rows
  it sits on VNEG with the wordline and gives B no charge when WLEN_N falls (review G11).
- layout/sram_bank.py: the array, 16 columns and 16 row drivers placed by abutment (the drivers
  overlap the array's CVSS pads by 0.595 um), the predecoded lines with one Via2 a row, the supplies
  joined, every port labelled. signoff/sram_bank.toml checks it whole against netlist/sram_bank.sp
  (generated): DRC clean, LVS matched, the bank's area 84.31 x 64.88 um = 5,470 um2 against its
  5,500 um2 budget (row area), a write and read-back of two rows through the extracted bank with 0
  bits wrong at the three corners (bench bank_rw), and the planted layout fault bank_predecode_slip
  (one row's predecoded vias on the wrong line) caught by LVS.
tools/layout_rules.py measures LU.a and LU.b on every drawn block and on the bank in CI (the bank's
worst: 10.38 and 11.53 um against 20). Figures from `signoff run` on each configuration in the
CI run of 47e1a8d.

In the macro's configuration sram_array, sram_col and sram_rowdrv each keep their own layout key and
are extracted apart (review Q1): every whole-circuit bench and the model bench run the three
extracted netlists, and the .ic presets keep their names. The estimated wire loads that the
drawing replaces (the bitlines into the columns, WL and CVSS to the array, PCHB, SAEN and WEN across
the columns, VNEG, WLEN_N and ASEL_N along the drivers) left netlist/sram_core.sp; the stubs to the
blocks that are not drawn stay, as do the predecoded lines (drawn by the bank script, so in no
block's extraction). The drawn drivers put about 140 fF of wiring on VNEG where the estimate had 19
fF, which took the boost level 12 % shallower; Cb1 went from 4 x 9.35 to 4 x 9.9 um
(doc/design-notes.md).

![column pair](doc/img/sram_col_pair.png) ![row-driver pair](doc/img/sram_rowdrv_pair.png)

![bank](doc/img/sram_bank.png)

## Layout of the repository

| folder | what |
|---|---|
| netlist/ | one block a file, hand-written SPICE; sram_array, sram_core, sram_bank and sram16x16 are typed out by tools/gen_netlists.py, sram_seq (the routed sequencer) by tools/seq_spice.py |
| rtl/ | sram_seq.sv, the sequencer (synthesisable SystemVerilog) |
| flow/ | the stock ORFS flow for sram_seq: config.mk, the SDC, run.sh and its hook scripts |
| model/ | sram_core_model.sv, the real-number model of the core |
| layout/ | the drawn blocks, KLayout Python from the kit's PCells: sram_array.py, sram_col.py, sram_rowdrv.py, and sram_bank.py (the three by abutment); kit.py (the layers and PCells they share); png.py (the layout pictures); cvss_ladder.py (the straps' resistance and the far cell's offset, doc/runs/cvss_strap.txt) |
| benches/ | plain ngspice decks: access, pattern, avgcur, reset (the macro), rowread, firstread, standby, snm, wtv; array_read, col_read, rowdrv_wl, bank_rw (the drawn blocks' configurations); column and dyngain (design benches); model/ (the model bench's decks), ffbank/ (the flip-flop bank), plots/ (the datasheet's waveform decks); idle and seq_release (recorded runs, records.toml); seq_sample (the sequencer's setup and hold, `make seq-sample`) and hold (the macro with inputs only inside the stated window); crossings.toml; stim/ (generated by tools/stimgen.py) |
| tools/ | measurement code (butterfly margin, write trip, read check, layout rules), the model bench, the generators, the flip-flop bank, plots and area scripts, the crossings and dynamic-gain runners, the CPU-time summary |
| tests/ | pytest tests of the measurement code; logic/ (the sequencer's Icarus benches); faults/ the planted faults; cases/ inputs |
| signoff/ | sram16x16.toml (the project's part), sram16x16.limits.toml (locked copy), sram_array.toml, sram_col.toml, sram_rowdrv.toml and sram_bank.toml (the drawn blocks and the bank), pending |
| doc/ | datasheet.md, design_review.rst, design-notes.md, runs/ (recorded runs, each with its command), img/ (the datasheet's plots and the layout pictures) |

## Commands

- `make test`: the unit tests (pytest), then `signoff run` on each configuration in signoff/. This is
  the test command; `.ci/run` calls it and then prints the analysis time by bench, `signoff/pending`
  and its wall time.
- `make signoff`: the sign-off alone (it draws the blocks first: `make layout rules`); the macro's
  configuration runs in the background while the drawn blocks' four run one after another.
- `make logic`: the sequencer's Icarus benches; `make flow`: the sequencer through ORFS, failing if
  netlist/sram_seq.sp differs; `make seq-netlist`: that netlist from the last `make flow`.
- `make model`: the model bench at the five corners.
- `make seq-sample`: setup and hold of CS, WE, A and DIN on the sequencer's gate netlist,
  doc/runs/seq_sampling.txt (about 40 minutes at two jobs). Not part of CI.
- `make layout`: build/gds/ (the array, column, row driver and the bank); `make rules`: the
  project's own LU.a, LU.b and wide-metal spacing measurement on each; `make layout-png`: the layout
  pictures.
- `make ffbank`: the flip-flop bank's recorded run (doc/runs/ffbank.txt, about 40 minutes);
  `make plots`: the datasheet's plots (matplotlib); `make area`: the area table into the datasheet;
  `make idle`: the whole macro's idle current, CLK4 running and stopped.
- `make crossings` (or `crossings-column`, `crossings-bitcell`, `crossings-rowread`): each block's
  shortest bench at the crossings of the specification's ranges, into doc/runs/crossings.txt (about
  40 minutes at XJOBS=3); `make dyngain`: doc/runs/dynamic_gain.txt. Not part of CI.
- `make column`: the column bench at five corners (a design bench, not part of the sign-off).
- `make netlists stim`: retype the generated netlists and stimulus.

Each installs what it uses (numpy and pytest for the Python tools; matplotlib for the plots). The
project needs `signoff`, the project's sign-off tool, on PATH, with ngspice 45, KLayout (with its
Python module in $PYTHON_EXE), Magic and Netgen, Icarus Verilog, Yosys and OpenROAD with ORFS in
$FLOW_HOME, and the IHP SG13G2 kit under $PDK_ROOT. Its last line is the verdict: only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`), which CI prints.
