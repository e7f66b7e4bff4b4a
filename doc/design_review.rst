Design review: findings and their status
========================================

The plan was reviewed before any design work (findings D1 to D7), a second reading of the plan added
the cases R4.1 to R4.4 (found by reading, nothing simulated), the first cut's netlists and waveforms
were reviewed (F1 to F8), and the changed plan was read again (P1 to P7); the built macro was
reviewed (G1 to G10) and the plan after that review read again (Q1 to Q5); all these are taken over
from the project's design-review record. G11 was found later, in the first read after idling. Each
row: the failing case, its severity, the fix or the reason for none, the test or run that covers it,
and its status now. A status names the run that shows it; "open" means no run shows it yet. "CI" is
`signoff run signoff/sram16x16.toml` on the extracted array (doc/runs/ci_time.txt names the run).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 18 10

   * - #
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - D1
     - One phase edge starts precharge-off, B-reset-off, switch-on, plate-A fall and WL rise in no
       fixed order: WL ahead of the switch gives levels over 300 mV; late precharge feeds VDD into B
     - serious
     - Order by construction (sram_assist, sram_rowdrv): the read row's CVSS joins B in PCH while B
       is held at VSS; at WLA the wordline enable waits for precharge off (PCHB) and, in a read,
       for the reset's gate below VSS's threshold (RSOFF); plate A's slewed fall starts one gate
       after the enable, so the wordline leads the boost (F1)
     - rowread in CI (cell_ground, every corner, 0.9 and 1.32 V); recorded skew sweep
       doc/runs/d1_skew.txt
     - fixed: the level at SAE in 120..300 mV at every skew (129.0 to 252.2 mV, extracted array,
       doc/runs/d1_skew.txt); flat within 1.1 mV for a late WLA line, but an early one (-300 ps)
       lowers it by 16 mV at ff_hot 0.9 V and 38 mV at 1.32 V (the wordline's fall charge reaches B
       before SAE); cell_ground in CI 145.4 to 252.2 mV
   * - D2
     - A sub-ground bitline turns on every NMOS whose gate sits at VSS (240 unselected access
       devices, write drivers, switch drivers): 10 to 60 mV of erosion
     - serious
     - Every gate that sits on a sub-ground node follows VNEG: unselected wordlines, the selected
       footer, the unselected switches, B's reset and the write-driver enables are driven from
       VDD/VNEG inverters; the one driver per row that is high while VNEG is negative has a
       stacked pull-down. Access L is NOT raised: in this kit a longer L leaks more at Vgs > 0
       (doc/design-notes.md)
     - rowread reads over the complement and over an equal background in one run (two cores) and
       prints both levels; erosion recorded in doc/runs/erosion.txt
     - fixed: erosion at most 0.44 mV at every corner, 0.9 and 1.32 V (doc/runs/erosion.txt)
   * - D3
     - 26 flip-flops at CLK4 = 200 MHz cost about 150 uA and break R7
     - serious
     - Only the phase generator runs on CLK4; inputs captured once per access
     - avgcur with the sequencer (its share on a supply of its own, printed); OpenROAD report_power
     - fixed: only the four ring flip-flops and the request flip-flop see every CLK4 edge; the
       reset synchroniser is clocked through a gate of its own from a reset to its release; since
       G2, the one clock gate's latch samples CS and the request bit, WE, A and DIN are captured
       behind it once an access (DIN on every access). avgcur (tt, 1.2 V, 50 MHz, extracted
       array): 175.0 uA with the sequencer's 93.9 uA (CI, commit 787638d); the flow's report_power
       245 uW at 200 MHz (typical Liberty; 199 uW before G2)
   * - D4
     - RST_N asynchronous to CLK4: a ring stuck at 0000 or with two phases; reset in a write moves
       the address while WL is high
     - serious
     - Self-correcting ring or Gray counter with registered decode; reset forces PCH; release
       synchronised by two flip-flops
     - Icarus ring-state and reset tests; transistor reset-in-write run
     - fixed: the logic bench forces the 16 ring states (one-hot within four edges) and asserts
       reset in every phase, released at every phase (seq_bench 0 failures); the reset test
       (seq_reset 0 unknowns); benches/reset.sp resets the macro in the WLA of a write to word 15
       and of a read of word 5: 0 cells of rows 0 to 14 changed and 0 read errors at tt, ss_cold and
       ff_hot (doc/runs/reset.txt); RST_N release swept around a CLK4 edge on the sequencer's gate
       netlist (benches/seq_release.sp, doc/runs/reset.txt)
   * - D5
     - A sense amplifier that resets on SAE's fall feeds a latch that closes on the same edge:
       DOUT takes the reset value at fast corners
     - serious
     - DOUT from an SR latch of two NAND2 set and reset by the amplifier's outputs (sram_dout),
       which holds through the reset
     - access and pattern at ff_hot and fs_hot (CI); recorded run with the latch inputs delayed by
       one inverter, doc/runs/d5_latch_delay.txt
     - fixed: 0 bit errors with the latch inputs delayed by a kit buffer at ff_hot (0.9, 1.32 V)
       and fs_hot (doc/runs/d5_latch_delay.txt); access and pattern pass at every corner in CI
   * - D6
     - CPU: a 50 ps step makes the pattern 35 min and CI 47 min on 8 cores
     - serious
     - 100 ps maximum step, after the recorded comparison with 25 ps; under 3,200 devices; decks
       start with uic from .ic presets (an operating point of two cores took over 11 CPU-minutes)
     - each whole-circuit deck prints its analysis time (rusage); doc/runs/d6_step.txt
     - fixed: 25 ps against 100 ps, same bit errors, t_dout within 0.17 % (doc/runs/d6_step.txt);
       the pattern takes 1,050 to 1,100 s of analysis time a corner; CI 1,468 s wall on 8 cores
   * - D7
     - Area: 2.6 pF of MIM beside the blocks makes the macro about 10,000 um2
     - minor
     - MIM over the periphery and array; area from the drawn parts
     - datasheet area by a script
     - fixed for what is drawn or routed: tools/area.py gives the drawn array (2,614 um2), the
       routed sequencer's die (3,587 um2), the MIM's Metal5 footprint (1,450 um2) and the
       periphery estimated from its devices, marked est. (doc/datasheet.md, Area); the periphery
       and the MIM are not drawn
   * - R4.1
     - Reset during an access: precharge and B's reset start while WL is still falling; the input
       latches open and the decoder moves under a high WL
     - serious
     - For the sequencer and core: precharge, B's reset, CVSS return and latch opening start only
       after the wordline enable is low; a transistor run resets during a read and during a write
     - benches/reset.sp (recorded, doc/runs/reset.txt)
     - fixed: sram_wloff gives WLOFF, high once the wordline enable is off and every wordline is
       below about a quarter of VDD; it gates PCHB, B's reset (RDA) and the CVSS return in
       sram_phasebuf. The capture registers change at least T/2 after a reset forces PCH (the
       clear is taken at a rising edge, applied at the next falling one). Reset inside WLA at
       ss_cold 0.9 V: the precharge comes on 2.10 ns (write) and 1.74 ns (read) after the
       wordline is down through 50 %; no cell outside the word being written changes
   * - R4.2
     - Inputs captured at the end of PCH reach the decoder after the edge that starts WLA, while
       the read row's CVSS must already be on B
     - serious
     - The core takes A, WE and DIN steady from mid-OUT of the access before (the bench does so
       now); the sequencer's capture must close half a CLK4 period before PCH ends, and the
       decode and CVSS handover be shown within that half period at 0.9 V, ss_cold
     - access with the sequencer at ss_cold 0.9 V (CI); the sequencer's delays on its own deck
     - fixed: the sequencer captures at the CLK4 falling edge inside PCH (AQ and WEQ 1.31 ns after
       it, DINQ 2.13 ns, at ss, -40 C, 0.9 V); access at ss_cold 0.9 V reads every word right
       with the decode and the CVSS handover inside the remaining half period
   * - R4.3
     - The user cannot tell which CLK4 edge captures a request
     - serious
     - The sequencer parks in PCH while CS is low; the first CLK4 edge with CS set up starts WLA;
       captures repeat every four periods; the logic bench drives pins only
     - seq_bench (the logic bench drives the pins only: CS raised in each period of an access,
       back-to-back requests, idle)
     - fixed: a request is taken at the falling edge inside PCH, the next four periods later
     - rowread takes two readings but the row judges one undefined figure
     - minor
     - rowread prints both readings under lowering_mv; every value printed under a figure's name
       is judged, so each reading is held to both limits (120 and 300 mV)
     - rowread, CI
     - fixed
   * - R2.1
     - (found in the recorded sweep of the read margin against the lowering) The locked
       read-margin rows held the margin at 120 mV as a lower bound, on the premise that a deeper
       cell ground only widens it; here it is flat at tt and falls by 19 mV from 0 to 300 mV at
       fs_hot (NMOS bulks at VSS)
     - moderate
     - The locked file now holds the margin at 300 mV too, at every corner (read_snm_deepest_*,
       goals read_margin_deepest_*); the project's own rows at 300 mV were dropped
     - doc/runs/snm_vs_lowering.txt; rows read_snm_deepest_* in CI
     - fixed: the locked rows hold both ends of the window (CI)
   * - F1
     - Device stress: at 1.32 V VDD + abs(V_B) reached 1.69 V (ff_hot) and 1.72 V (ss_cold) 0.4 to
       0.6 ns a read, before the wordline rose; lv MOS are rated at 1.65 V
     - serious
     - The wordline rises as soon as precharge and B's reset are off and leads plate A by one
       gate; plate A falls slewed (4 um pull-down, 0.3 to 1.2 ns), so the bitline charge reaches
       B while the boost pulls it down (sram_assist, sram_rowdrv)
     - rowread prints stress_v (VDD minus the lowest of VNEG, all CVSS lines and all bitlines of
       both cores); own row stress, max 1.65 V, every corner, 0.9 and 1.32 V (CI)
     - fixed: at most 1.589 V (ss_cold 1.32 V; 1.056 V at 0.9 V), CI on the extracted array; at
       most 1.607 V over the D1 skew sweep and 1.591 V over the crossings
   * - F2
     - Boost-to-wordline chain: the read wordline at 50 % 3.78 ns into WLA at ss_cold 0.9 V
       (4.87 ns at 0.85 V; after SAE at 0.8 V)
     - serious
     - The wordline waits only for WLA, precharge off and B's reset off (one o21ai, inv_2,
       inv_8); one NOR2 stage from the enable to WL in the row driver
     - access prints t_wl_read_ns; own row read_wl_delay, max 2.5 ns at ss_cold 0.9 V (CI);
       recorded run at 0.8, 0.85, 0.9 V, doc/runs/wl_delay.txt
     - fixed: 1.95 ns at ss_cold 0.9 V (CI, extracted); the wordline leads SAE at 0.8 V (run at
       0.8 / 0.85 / 0.9 V in doc/runs/wl_delay.txt)
   * - F3
     - OUT: the plate-A recharge lifted B 92 mV above VSS at ff_hot (2 mA through about 60 ohm);
       the unselected wordlines followed while the bitlines sat below VSS
     - moderate
     - Plate A recharged by a long PMOS (3.4/0.5 um, about 0.25 mA at ff_hot 1.32 V) only once a
       replica of the read row's switch driver (sram_phasebuf) is off and B's reset is on, with a
       1 um top-up in PCH; B's reset 48 um (about 13 ohm), since on the extracted array the PCH
       edge (32 bitlines rising by up to 1.6 V, coupled into the wordlines and CVSS lines on B)
       gave the largest lift: 28 mV at ff_hot 1.32 V with a 16 um reset
     - rowread prints b_over_mv (VNEG above VSS from OUT to the end of the next PCH); own row
       b_overshoot, max 20 mV, every corner, 0.9 and 1.32 V (CI)
     - fixed: at most 10.7 mV (ff_hot 1.32 V), CI on the extracted array; at most 11.1 mV over the
       crossings
   * - F4
     - The cell ground is shallowest while WL is high (IR drop of 16 read currents in the switch)
     - moderate
     - None needed by the row (judged at SAE). With the wordline leading the boost, the bitline
       charge lifts the cell ground above VSS early in WLA: up to 39 mV at ff_hot 1.32 V on the
       schematic; the read margin with the cell ground raised 40 mV is no lower than at 0 mV
       (snm, ff_hot, 200 samples: 77.4 against 76.0 mV mean - 4 sigma at 0.9 V, 71.0 against
       64.9 mV at 1.32 V; design run, not a CI row)
     - rowread prints the shallowest cell ground while WL is above 90 % (info line)
     - recorded: on the extracted array (CI) 11.8 to 61.4 mV below VSS while WL is above 90 %, at
       every corner and supply (the drawn wordline rises more slowly); no row holds it
   * - F5
     - The assist adds no static read margin; the documents claimed read stability from it
     - serious
     - The documents say what it buys, measured: a one-cell transient bench (benches/dyngain.sp)
       with the cell ground falling over 1 ns after the wordline, as rowread shows it
     - make dyngain, doc/runs/dynamic_gain.txt; rows read_snm_deepest_* (locked)
     - fixed in the documents (README, bitcell): the cell survives a pull-down threshold +3.1 mV
       (ff_hot) and +8.6 mV (fs_hot) higher with the assist, 0.9 V; +14 / +25 mV if the cell ground
       were at its level as the wordline rises, an order that F1 rules out at 1.32 V
       (doc/runs/dynamic_gain.txt)
   * - F6
     - Supply peaks from an ideal source: 2.8 mA at ff_hot, about 1 pC a phase
     - minor
     - The peaks and charge per phase stated for the integrator
     - doc/runs/supply_peaks.txt (access bench, tt 0.9 V and ff_hot 1.32 V); README
     - recorded: up to 2.43 mA at ff_hot 1.32 V (SAE + 0.26 ns); a read 1.20 pC at tt 0.9 V and
       2.06 pC at ff_hot 1.32 V, a write 0.72 / 0.90 pC (schematic array)
   * - F7
     - Style: comments told the design's history and referred to the review and the plan
     - minor
     - Every netlist opens with one line; reasons for sizes beside the devices; history in
       doc/design-notes.md; files name the part or the step, not the work item that made it
     - reading
     - fixed
   * - F8
     - Cb's bottom plate over the array couples about 88 mV into a bitline at 1.32 V
     - minor
     - A VSS shield under Cb where it sits over signal lines
     - when the assist is drawn
     - open: the assist is not drawn
   * - P1
     - A clock gate enabled by the sampled CS first clocks at the WLA edge: WE, A and DIN reach
       the core with WLA, not T/2 before it
     - serious
     - The CS flip-flop, the clock gate and the capture registers run on inverted CLK4, the gate
       enabled by CS and the ring's PCH state
     - logic bench from the pins; access with the sequencer at ss_cold 0.9 V
     - fixed: rtl/sram_seq.sv (the request flip-flop and the gate on inverted CLK4, enabled by CS
       and the ring's PCH state); seq_bench 0 failures; access at ss_cold 0.9 V, CI
   * - P2
     - Capture registers without reset leave WE, A, DIN unknown after reset
     - serious
     - Cleared through the gate by RST_N sampled at a CLK4 rising edge, at least T/2 after the
       ring is forced to PCH
     - seq_reset
     - fixed: 0 unknown outputs after reset (Icarus)
   * - P3
     - Rows mirrored in pairs put like edges together: a shared CVSS line joins CVSS[r] to row
       r+1's footer and drains B in about 1.3 ns
     - serious
     - Rows share VDD lines and ties only; each row has its own two CVSS lines (top and bottom
       edge, joined at both ends of the row), 0.18 um from the next row's (layout/sram_array.py)
     - LVS of the array (signoff/sram_array.toml); the fault cvss_strap_short (a strap landing on
       the next row's line) caught by LVS; rowread on the extracted array (CI)
     - fixed: LVS matched, fault caught, cell_ground met on the extracted array (CI)
   * - P4
     - CPU: the sequencer's 1,100 MOS take a pattern run to about 1,700 s; benches waiting for
       the flow put CI past 2,300 s
     - moderate
     - The gate netlist committed as a generated file; CI budgeted from measured runs
     - .ci/run wall time; doc/runs/ci_time.txt
     - fixed: CI took 2,018 s on a clean clone of 787638d (G7). Before: CI took 3,783 s on a clean
       clone of 7310d1a (SIGNOFF PASS), 18 minutes over the 45 aimed at. The gate netlist is committed and the flow's bench only checks it. Every Newton
       iteration evaluates all 4,292 PSP transistors (87 % of the analysis time), so the runs add
       up to about 23,000 CPU-seconds, over 47 minutes on 8 cores without a gap; the pattern runs
       (about 2,500 s each) are the critical path, starting 9 minutes in after the first access
       runs, and the faults add 9.7 minutes (signoff gives each fault 2 of the 8 cores). Step options: the one variant that saved 22 %
       on a cut stopped on "timestep too small" in whole runs; reltol is 1e-3 already; three
       attempts in doc/design-notes.md, figures in doc/runs/ci_time.txt
   * - P5
     - The OUT order alone does not remove B's lift (recharge current through the reset switch)
     - minor
     - Limit the recharge current
     - F3's row
     - fixed with F3
   * - P6
     - Area: 12 um2 cells give 3,468 to 3,888 um2 before LU.b ties
     - minor
     - Bitcell at most 10.5 um2, array at most 4,000 um2
     - the areas printed by layout/sram_array.py
     - fixed: bitcell 7.70 um2 (3.32 x 2.32 um), array 2,614 um2 with ties, dummy columns and
       dummy bands (62.06 x 42.12 um)
   * - P7
     - Sequencer power: 7 to 9 flip-flops on CLK4 and 21 gated capture flip-flops exceed 50 uA
     - minor
     - Re-budgeted at 85 uA; R7's sum about 165 uA of 200
     - avgcur with the sequencer
     - open by 8.9 uA: the sequencer draws 93.9 uA in avgcur (tt, 1.2 V; CI, commit 787638d), since
       the single sampling (G2) takes DIN on every access; R7 is met (175.0 uA of 200). Two attempts
       in doc/design-notes.md. Before: 89.1 uA (CI, commit 7310d1a). What is left: the
       ring's flip-flops, the clock gate and the clock inverter that switch every CLK4 period
       (19.4 uA idle at tt, 1.2 V, benches/idle.sp, recorded on commit 34664ec; 24.0 uA before G2)
   * - G1
     - The boost depth is proportional to VDD (144 to 171 mV at 0.9 V, 211 to 250 mV at 1.32 V) and
       the static margin falls with depth: 16.6 mV mean - 4 sigma at ff_hot 1.32 V, 244 mV
     - serious
     - The supply-setting pin HV (sram_assist): Cb split into Cb1 (plate A, 0.51 pF) and Cb2 (plate
       A2, 0.088 pF); with HV high (a rail of the 1.2 V setting, VDD above 1.05 V) plate A2 stays at
       VDD, so Cb2 counts in Cx and the depth at the top supply is about 0.8 times the 0.9 V
       setting's. No switch on a negative node, no feedback loop
     - own rows cell_ground_top (at most 200 mV at 1.32 V, every corner), cell_ground_mid (120 to
       200 mV at 1.0, 1.1, 1.2 V at ss_cold and ff_hot), read_snm_top_* with the goals
       read_margin_top_* (200 samples, 1.32 V, cell ground 200 mV); make crossings-rowread with the
       MIM corners (doc/runs/crossings.txt)
     - fixed: CI (commit 787638d) 133.1 to 157.5 mV at 0.9 V, 157.4 to 186.9 mV at 1.32 V, 131.1 to
       175.0 mV at 1.0 to 1.2 V; at 1.05 V both settings in the window (HV low 183.6 mV at ss_cold,
       HV high 125.5 mV at ff_hot; doc/datasheet.md); read margin at 1.32 V, 200 mV, mean - 4 sigma
       26.5 mV at ff_hot (worst; fs_hot 41.8; CI); crossings (make crossings-rowread on the netlists
       of 787638d, doc/runs/crossings.txt): 143.3 to 176.2 mV with typical passives, 131.9 to 189.4
       mV with cap_cmim at wcs and bcs under ss and ff MOS, 0.9 and 1.32 V, no miss; stress at most
       1.544 V
   * - G2
     - WE sampled twice (WEQ's register and the DIN gate's latch), DIN 1 ns after A and WE (1.1 ns
       of hold at ss_cold 0.9 V against the flow's 1.0 ns)
     - moderate
     - One sampler a input: the one clock gate's latch takes CS; the request bit, WE, A and DIN
       (reads included) are flip-flops on that gated clock, at the same edge; request flip-flop
       and DIN gate removed (rtl/sram_seq.sv; 1,316 -> 1,194 MOS)
     - make seq-sample (benches/seq_sample.sp, doc/runs/seq_sampling.txt): every input against the
       CLK4 falling edge at 0.9 V at five corners and at 1.32 V at ff_hot; benches/hold.sp (the
       macro with inputs valid only inside the stated window); the flow's SDC
     - fixed: worst at 0.9 V WE/A/DIN setup -0.132 ns, hold 0.724 ns (ss_cold); CS setup 0.548 ns
       (ss_cold), hold -0.139 ns (ff_hot); stated 0.0 / 0.8 ns and 0.6 / 0.3 ns (CS's hold widened
       after the hold bench missed a 0.5 ns CS pulse, doc/design-notes.md); the hold bench at
       ss_cold 0.9 V writes and reads the right words; the flow's 1.5 / 1.0 ns window holds them
   * - G3
     - B's reset gate RG discharges onto B as the reset lets go: B 28 mV above VSS at ff_hot 1.32 V
       before the wordline
     - minor
     - RG to VSS first (16 um on RDA over 8 um on nrs), then to VNEG (sram_assist, sram_phasebuf)
     - rowread prints B's highest level from RDA's rise to the wordline's 50 % (info)
     - fixed: -1.2 mV at tt 0.9 V and -2.7 mV at ff_hot 1.32 V (was +16.2 and +26.5 mV; rowread,
       commit c4d6988); the read wordline 118 ps earlier at ss_cold 0.9 V
   * - G4
     - The model is right only once the bitlines settle (40 to 100 % fast 0.4 ns after the
       wordline's 50 %); its cell ground 5 to 25 mV shallow at SAE; a constant scores 10.6 % on M1
     - moderate
     - The wordline as its measured ramp (10, 50, 90, 97 %), the read current against the wordline
       level, the wordline's coupling a step, plate A's measured start level; node B's leakage as
       its own law of B's depth, taken from two drifts in the periphery's block simulation and
       removed from the charge balance that gives C_B and C_X
     - own rows model_midread (the differential when the transistors' mean reaches 40 % of its
       value at SAE, within 15 %) and model_cell_ground (within 10 mV), every corner
     - fixed: CI (commit 787638d) mid-read 1.73 to 2.58 %, cell ground 0.15 to 2.0 mV,
       model_agreement 0.23 to 0.61 % at the five corners
   * - G5
     - CVSS lines are Metal1, 44 to 55 ohm: the far cell's source 21 to 33 mV above the pin at ff,
       1.32 V; C-only extraction sees none of it
     - moderate
     - A Metal4 strap over each row (61.58 x 1.92 um), tied to the row's Metal1 lines at both ends
       by Via1 to Via3 stacks outside the dummy columns; Metal5 left for Cx
     - doc/runs/cvss_strap.txt (layout/cvss_ladder.py on the GDS); LVS (signoff/sram_array.toml)
     - fixed, estimate: strap 2.85 ohm, 4.5 ohm a via stack; far-cell offset 21.3 -> 13.7 mV at ff,
       1.32 V, typical resistances, 31.6 -> 22.0 mV at their maxima (resistor ladder, not a
       simulation); LVS matched
   * - G6
     - LU.b 19.78 um and LU.a 19.87 um against 20 um while cell sources and bitlines go below
       ground; LU.a not measured by the project
     - moderate
     - A tap row (1.10 um: substrate ties on a Metal1 VSS line, n-well ties on Metal3 VDD) between
       rows 7 and 8; LU.a in tools/layout_rules.py
     - tools/layout_rules.py in CI, with tests on both sides of each limit
     - fixed: LU.a 10.38 um, LU.b 10.44 um; array 2,715 um2 (was 2,614)
   * - G7
     - CI 53 to 63 minutes: the pattern after the access runs, repeated access conditions, the
       faults' tail on two cores each
     - moderate
     - The locked file puts the pattern first and takes func_typical and dout_delay from it;
       read_wl_delay moved onto the pattern's ss_cold run; each fault aimed at a row of one
       condition (cell_ground_typical, model_agreement_typical)
     - .ci/run wall time; doc/runs/ci_time.txt
     - fixed: 2,018 s (33.6 minutes) on a clean clone of 787638d, 11,761 CPU-seconds of ngspice
       analysis, the faults 0.9 minutes (doc/runs/ci_time.txt)
   * - G8
     - The datasheet's CLK4-to-AQ figures from an uncommitted deck; the model's defaults stale
     - minor
     - The figures from benches/seq_sample.sp; the defaults refreshed from the block simulations
     - reading; the logic bench runs on the defaults
     - fixed: CLK4 falling edge to WEQ / AQ / DINQ 1.63 / 1.62 / 1.65 ns at ss_cold 0.9 V
       (doc/runs/seq_sampling.txt); the model file's header names the run of its defaults
   * - G9
     - The access bench stops at fs_hot 1.32 V on "timestep too small" at the DOUT load buffer
     - moderate
     - The DOUT load as a chip presents it: the wire as a pi with its resistance, the buffer
       driving a next stage (benches/macro_tb.inc); the solver's options unchanged
     - func_corners (access at 1.32 V, every corner, CI)
     - fixed: every corner at 1.32 V completes with 0 bit errors in CI (t_dout 6.92 to 7.15 ns;
       the unloaded buffer's run at fs_hot stopped at 213.0 ns; doc/design-notes.md)
   * - G10
     - The row just accessed lifts its wordline in the next PCH as the bitlines recharge (94 mV at
       ff_hot 1.32 V), held by one stacked pull-down
     - minor
     - The enable's pull-down one 1.2 um device in place of the 0.6/0.6 stack (sram_rowdrv)
     - access prints the highest wordline in PCH (info), rowread the read row's
     - fixed: rowread 19.1 mV at tt 0.9 V, 36.5 mV at ff_hot 1.32 V (was 52.3, 94.4; commit
       c4d6988); access at 1.32 V, rows 0 and 15: 23.7 to 35.5 mV over the five corners (CI; 76.4 mV
       at fs_hot before the change)
   * - G11
     - First read after idling: unselected drivers' pull-up stack node empties onto wordlines on B,
       118.9 mV at ff_hot 1.05 V, HV high
     - moderate
     - Stack node on the select pull-down's middle node
     - firstread (cell_ground_first_read)
     - fixed: 127.5 mV (CI)
   * - Q1
     - A drawn bank listed in place of the array would hide the extracted array that the model
       bench parses
     - serious
     - The array keeps its own layout key; the periphery, when drawn, gets keys of its own
     - model_agreement and the mid-read rows on the extracted array (CI)
     - fixed: sram_array, sram_col and sram_rowdrv each have their layout key in sram16x16.toml and
       are extracted apart; the model bench runs the extracted array, columns and drivers, the .ic
       presets keep their names; the bank is checked whole in signoff/sram_bank.toml (DRC, LVS
       against netlist/sram_bank.sp). Model rows on the drawn blocks (CI of fabaa98):
       model_agreement 0.88 to 1.00 %, model_midread 4.99 to 6.57 %, model_cell_ground 0.02 to
       0.96 mV
   * - Q2
     - A depth not proportional to VDD can leave the window between 0.9 and 1.32 V; threshold-set
       limits go the wrong way over corners
     - serious
     - A static pin set by the chip with its rail, no threshold; both settings checked at the
       boundary
     - cell_ground_mid at 1.0, 1.1, 1.2 V (ss_cold, ff_hot); rowread at 1.05 V with each setting
     - fixed: 140.0 to 177.6 mV at 1.0 to 1.2 V (CI); at 1.05 V HV low 186.5 mV (ss_cold), HV high
       127.5 mV (ff_hot, the first read after idling: CI cell_ground_first_read); either setting
       reads right at 0.9 and 1.32 V (doc/datasheet.md, "Supply setting HV")
   * - Q3
     - 45 minutes out of reach if the faults' tail stays 7 to 10 minutes behind the pattern
     - serious
     - Faults aimed at rows of one condition; 18,000 CPU-seconds budget
     - .ci/run; doc/runs/ci_time.txt
     - fixed with G7
   * - Q4
     - CS sampled twice (the request flip-flop and the clock gate's latch)
     - moderate
     - The gate's latch alone takes CS; the ring starts from the request bit captured behind it
     - make seq-sample with CS moved; benches/hold.sp
     - fixed with G2
   * - Q5
     - Metal4 claimed twice over the array (straps and Cb's shield); the tap row breaks the pitch
       that abutted row drivers rely on
     - moderate
     - Metal4 over the array is the straps'; Cx with its VSS plate on Metal5 over the array, Cb with
       its shield over the periphery; the tap row's 1.10 um gap to be repeated in the driver
       column
     - the drawing's layers (layout/sram_array.py leaves Metal5 empty); the bank's LVS when drawn
     - fixed for the bank: over the array Metal4 is the straps' alone and Metal5 is empty; the driver
       column repeats the 1.10 um tap row (sram_rowdrv_gap) and every row abuts its driver (the
       bank's LVS matches). The drivers use Metal4 inside their own column (their CVSS output and
       some crossings) and the columns carry four Metal4 spines, so Cb's Metal4 shield over the
       periphery must leave those; Metal5 stays free over every drawn block
