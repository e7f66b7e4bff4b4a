Design review: findings and their status
========================================

The plan was reviewed before any design work (findings D1 to D7, taken over from the project's
design-review record), and a second review of the plan added the cases R4.1 to R4.4 (issue 4, found
by reading, nothing simulated). Each row: the failing case, its severity, the fix or the reason for
none, the test or run that covers it, and its status now. A status names the run that shows it;
"open" means no run shows it yet.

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
       is held at VSS; at WLA the reset's gate must be below VSS's threshold (RSOFF) and precharge
       off (PCHB) before plate A falls; WL's enable waits for plate A below about 0.3 V (ALOW)
     - rowread in CI (cell_ground, every corner, 0.9 and 1.32 V); recorded skew sweep
       doc/runs/d1_skew.txt
     - fixed: level at SAE flat within 1 mV (ff_hot 0.9 V) and 12 mV (1.32 V) over -300..+300 ps,
       all in 120..300 mV; at the WL 50 % crossing 216..346 mV (doc/runs/d1_skew.txt); the first
       cut failed it (RDA from WLA or SAE) and was mended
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
     - avgcur with the sequencer (i_seq_ua); OpenROAD report_power
     - open: waits for the sequencer (third issue); avg_current is pending
   * - D4
     - RST_N asynchronous to CLK4: a ring stuck at 0000 or with two phases; reset in a write moves
       the address while WL is high
     - serious
     - Self-correcting ring or Gray counter with registered decode; reset forces PCH; release
       synchronised by two flip-flops
     - Icarus ring-state and reset tests; transistor reset-in-write run
     - open: waits for the sequencer (third issue)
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
     - open: waits for the drawn array and the datasheet
   * - R4.1
     - Reset during an access: precharge and B's reset start while WL is still falling; the input
       latches open and the decoder moves under a high WL
     - serious
     - For the sequencer and core: precharge, B's reset, CVSS return and latch opening start only
       after the wordline enable is low; a transistor run resets during a read and during a write
     - not built yet: listed in signoff/pending (sequencer)
     - open
   * - R4.2
     - Inputs captured at the end of PCH reach the decoder after the edge that starts WLA, while
       the read row's CVSS must already be on B
     - serious
     - The core takes A, WE and DIN steady from mid-OUT of the access before (the bench does so
       now); the sequencer's capture must close half a CLK4 period before PCH ends, and the
       decode and CVSS handover be shown within that half period at 0.9 V, ss_cold
     - benches drive the inputs at mid-OUT (tools/stimgen.py); the sequencer's part is listed in
       signoff/pending
     - open for the sequencer
   * - R4.3
     - The user cannot tell which CLK4 edge captures a request
     - serious
     - The sequencer parks in PCH while CS is low; the first CLK4 edge with CS set up starts WLA;
       captures repeat every four periods; the logic bench drives pins only
     - not built yet: listed in signoff/pending (sequencer)
     - open
   * - R4.4
     - rowread takes two readings but the row judges one undefined figure
     - minor
     - rowread prints both readings under lowering_mv; every value printed under a figure's name
       is judged, so each reading is held to both limits (120 and 300 mV)
     - rowread, CI
     - fixed (first issue)
   * - R2.1
     - (found in this issue's recorded sweep) The locked read-margin rows hold the margin at 120 mV
       as a lower bound, on the premise that a deeper cell ground only widens it; here it is flat
       at tt and falls by 19 mV from 0 to 300 mV at fs_hot (NMOS bulks at VSS)
     - moderate
     - No limit changed; the project's own rows read_snm_deep_ff_hot and read_snm_deep_fs_hot
       hold the same bar (mean - 4 sigma >= 20 mV) at 300 mV, the deepest level the row
       cell_ground allows. Reported to the steering side
     - doc/runs/snm_vs_lowering.txt; rows read_snm_deep_* in CI
     - open for the steering side (the locked rows' premise)
