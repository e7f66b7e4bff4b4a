# sram_seq: timing constraints (CLK4 at 200 MHz, 5 % derate, the library's slow and fast corners).
current_design sram_seq

# CLK4: four periods an access; 5 ns is the flow's corner (200 MHz, 50 MHz access); the macro runs
# 6.25 ns at 0.9 V, where only the transistor benches time it
set clk_period 5.0
create_clock -name CLK4 -period $clk_period [get_ports CLK4]
# the bench's clock edge: 100 ps through its source resistance
set_input_transition 0.1 [get_ports CLK4]
# jitter and tree estimate before the tree exists (hold, setup)
set_clock_uncertainty -hold 0.05 [get_clocks CLK4]
set_clock_uncertainty -setup 0.1 [get_clocks CLK4]

# 5 % on every cell and wire delay, both ways
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# inputs: driven by a small buffer of the chip's logic
set data_in [get_ports {CS WE A[*] DIN[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $data_in
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports RST_N]

# CS, WE, A, DIN are captured at the CLK4 falling edge inside PCH: counted from the falling edge
# one period before, they are valid 3.5 ns later, 1.5 ns (30 % of T) before the capturing edge,
# and held at least 1.0 ns (20 % of T) after it. That window holds the setup and hold measured on
# the routed netlist at 0.9 V at every corner (doc/runs/seq_sampling.txt, `make seq-sample`) and
# the datasheet's stated window: CS from 0.6 ns before to 0.3 ns after the edge, WE, A, DIN from
# 0.0 ns before to 0.8 ns after it
set_input_delay -clock CLK4 -clock_fall -max [expr {$clk_period - 1.5}] $data_in
set_input_delay -clock CLK4 -clock_fall -min 1.0 $data_in

# RST_N is asynchronous to CLK4: it resets the synchroniser and drops the request term at once;
# its path into the request term must take less than a quarter period, it has no hold relation
set_input_delay -clock CLK4 0 [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]
set_max_delay 1.25 -ignore_clock_latency -from [get_ports RST_N]

# outputs: the phase lines feed sram_phasebuf, AQ the predecoder, WEQ and DINQ the write path;
# each load is the core's gate input plus its wire, so that the flow sizes the drivers
set phases [get_ports {PCH WLA SAE OUT}]
set captured [get_ports {WEQ AQ[*] DINQ[*]}]
set_load 0.022 [get_ports PCH]       ;# about 15 um of gate and 6 fF of wire
set_load 0.010 [get_ports WLA]
set_load 0.008 [get_ports {SAE OUT}]
set_load 0.012 [get_ports WEQ]
set_load 0.010 [get_ports {AQ[*]}]
set_load 0.012 [get_ports {DINQ[*]}]
# a phase must reach the core within 1.5 ns (30 % of T) of the CLK4 rising edge that starts it
set_output_delay -clock CLK4 -max [expr {$clk_period - 1.5}] $phases
set_output_delay -clock CLK4 -min 0 $phases
# WEQ, AQ, DINQ leave at the falling edge; the decoder and the read row's CVSS handover get the
# last 1.0 ns before the rising edge that starts WLA, so they have 1.5 ns of the half period
set_output_delay -clock CLK4 -max 1.0 $captured
set_output_delay -clock CLK4 -min 0 $captured
