* seq_sample: the sequencer's gate netlist alone (netlist/sram_seq.sp, kit cells), its inputs moved
* against the CLK4 falling edge that takes a request, for the setup and hold of CS, WE, A and DIN.
* Plain ngspice deck, run by tools/seq_sample.py (`make seq-sample`): the corner lines are the three
* marked CORNER below, and the stimulus is seq_sample_stim.inc in the working folder, which the
* runner writes for each run (every input's own time in each slot; see the runner). CLK4 at
* 160 MHz (T = 6.25 ns, rising edges at k T, falling edges at (k + 1/2) T, 100 ps edges); every pin
* is driven through 1 kohm with 100 ps edges, as the whole-circuit benches drive the macro. After a
* reset (released at 3 ns), six requests at the falling edges (4.5 + 4 k) T, k = 0..5: the data
* inputs (WE, A, DIN together) rising, falling, rising, falling at their offsets; CS rising, then
* falling, at its. Outputs load as
* the core's inputs do (flow/sram_seq.sdc: gate and wire). The deck writes every pin's waveform to
* seq_sample.txt; the runner reads the edges and the captured values from it.
.lib cornerMOSlv.lib mos_tt
* CORNER: process (mos_tt, mos_ss, mos_ff, mos_sf, mos_fs)
.param vdd=0.9
* CORNER: supply
.temp 27
* CORNER: temperature
.include sg13g2_stdcell.spice
.include ../netlist/sram_seq.sp

.param tp=6.25n
* the supply ramps up over 1 ns from an all-zero start (uic): the DC operating point of the
* gate netlist needed source stepping at ss, -40 C (a 110 ns run took 200 s with it, a 160 ns run
* 53 s without); the reset and the clearing captures define every register before the first request
vdd vdd 0 pwl(0 0 1n {vdd})
vclk sclk 0 pulse(0 {vdd} 0 0.1n 0.1n {tp/2-0.1n} {tp})
rclk sclk clk4 1k
* the stimulus: sources s<pin> behind 1 kohm into the pins rst_n, cs, we, a0..a3, din0..din15
.include seq_sample_stim.inc

xseq clk4 rst_n cs we a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ pch wla sae out weq aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 vdd 0 sram_seq
* loads (flow/sram_seq.sdc): PCH 22 fF, WLA 10 fF, SAE and OUT 8 fF, WEQ 12 fF, AQ 10 fF, DINQ 12 fF
cpch pch 0 22f
cwla wla 0 10f
csae sae 0 8f
cout out 0 8f
cweq weq 0 12f
caq0 aq0 0 10f
caq1 aq1 0 10f
caq2 aq2 0 10f
caq3 aq3 0 10f
cdq0 dq0 0 12f
cdq1 dq1 0 12f
cdq2 dq2 0 12f
cdq3 dq3 0 12f
cdq4 dq4 0 12f
cdq5 dq5 0 12f
cdq6 dq6 0 12f
cdq7 dq7 0 12f
cdq8 dq8 0 12f
cdq9 dq9 0 12f
cdq10 dq10 0 12f
cdq11 dq11 0 12f
cdq12 dq12 0 12f
cdq13 dq13 0 12f
cdq14 dq14 0 12f
cdq15 dq15 0 12f

.control
set num_threads=1
option noinit
* 50 ps maximum step; the runner's --tmax changes the last figure (the record used 0.1 ns and was
* not compared with a finer step)
tran 0.05n 160n 0 0.05n uic
set wr_singlescale
set wr_vecnames
wrdata seq_sample.txt v(clk4) v(rst_n) v(cs) v(we) v(a0) v(a1) v(a2) v(a3)
+ v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7)
+ v(din8) v(din9) v(din10) v(din11) v(din12) v(din13) v(din14) v(din15)
+ v(pch) v(wla) v(sae) v(out) v(weq) v(aq0) v(aq1) v(aq2) v(aq3)
+ v(dq0) v(dq1) v(dq2) v(dq3) v(dq4) v(dq5) v(dq6) v(dq7)
+ v(dq8) v(dq9) v(dq10) v(dq11) v(dq12) v(dq13) v(dq14) v(dq15)
rusage time
.endc
.end
