// Functional models of the kit cells that rtl/sram_seq.sv instantiates (the kit's Verilog
// models carry specify blocks that Icarus does not compile); functions as in the kit's Liberty.
`timescale 1ns/1ps

module sg13g2_inv_1 (output logic Y, input logic A);
  assign Y = ~A;
endmodule

// clock gate: the latch is transparent while CLK is low, GCLK = CLK and the latched GATE
module sg13g2_lgcp_1 (output logic GCLK, input logic CLK, GATE);
  logic en;
  always_latch if (!CLK) en = GATE;
  assign GCLK = CLK & en;
endmodule

// D flip-flop with active-low reset and both outputs, rising edge
module sg13g2_dfrbp_1 (output logic Q, Q_N, input logic CLK, D, RESET_B);
  always_ff @(posedge CLK or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0;
    else          Q <= D;
  assign Q_N = ~Q;
endmodule
