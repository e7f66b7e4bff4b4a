// tb_seq_reset: sram_seq from power-up (every register unknown) through reset, in Icarus; counts
// each output that is x or z at any sample after reset, and prints "reset_unknowns = N".
// After reset means: from two CLK4 periods after RST_N fell (the clearing capture is at the
// falling edge after the first rising edge) to the end, through release, accesses and a second
// reset asserted in WLA of a write with the inputs unknown.
`timescale 1ns/1ps
module tb_seq_reset;
  localparam real T = 6.25;
  logic CLK4 = 1'b0, RST_N, CS, WE;     // inputs start unknown, as from an undriven bus
  logic [3:0] A;
  logic [15:0] DIN;
  logic PCH, WLA, SAE, OUT, WEQ;
  logic [3:0] AQ;
  logic [15:0] DINQ;

  sram_seq dut (.*);
  always #(T / 2) CLK4 = ~CLK4;

  int unknowns = 0, samples = 0;
  bit after_reset = 1'b0;
  task automatic sample();
    logic [46:0] o;
    o = {PCH, WLA, SAE, OUT, WEQ, AQ, DINQ};
    samples++;
    for (int i = 0; i < 47; i++) if ($isunknown(o[i])) unknowns++;
    if ($isunknown(o) && unknowns <= 47)
      $display("unknown at %0.3f ns: PCH %b WLA %b SAE %b OUT %b WEQ %b AQ %b DINQ %b",
               $realtime, PCH, WLA, SAE, OUT, WEQ, AQ, DINQ);
  endtask
  always @(CLK4) if (after_reset) begin #(T / 8); sample(); #(T / 4); sample(); end

  initial begin
    #(0.7 * T);                         // the registers power up unknown; CLK4 runs
    RST_N = 1'b0;                       // reset with CS, WE, A, DIN still unknown
    #(2.0 * T);
    after_reset = 1'b1;
    #(3.1 * T);
    RST_N = 1'b1;
    #(1.0 * T);
    CS = 1'b0; WE = 1'b0; A = '0; DIN = '0;
    #(4.0 * T);
    // a write, then reset in its WLA with the inputs unknown again
    @(posedge CLK4); #(T / 8);
    CS = 1'b1; WE = 1'b1; A = 4'hF; DIN = 16'hFFFF;
    @(posedge CLK4); #(T / 8);
    CS = 1'bx; WE = 1'bx; A = 'x; DIN = 'x;
    #(0.3 * T);
    RST_N = 1'b0;
    #(4.0 * T);
    RST_N = 1'b1;
    #(1.0 * T);
    CS = 1'b0;
    #(8.0 * T);
    $display("reset test: %0d samples of 47 outputs", samples);
    if (samples < 50) unknowns++;
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
