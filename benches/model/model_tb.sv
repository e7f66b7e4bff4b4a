// model_tb: one read of row 9 on the real-number model, as the transistor deck core_read.sp does.
// Phase edges at the 50 % points of that deck's sources (rowread's stimulus: 0.1 ns edges from
// 18.75, 25, 31.25 ns); A = 9, WE low. The memory comes from +MEM (tools/model_bench.py writes the
// background), the parameters from model_params.svh (defparam lines, on the include path).
`timescale 1ns/1ps
module model_tb;
  logic PCH = 1'b1, WLA = 1'b0, SAE = 1'b0, OUT = 1'b0, WE = 1'b0;
  logic [3:0] A = 4'd9;
  logic [15:0] DIN = '0;
  logic [15:0] DOUT;
  sram_core_model dut (.PCH, .WLA, .SAE, .OUT, .WE, .A, .DIN, .DOUT);
  `include "model_params.svh"
  initial begin
    #18.8  PCH = 1'b0; WLA = 1'b1;
    #6.25  WLA = 1'b0; SAE = 1'b1;
    #6.25  SAE = 1'b0; OUT = 1'b1;
    #6.25  OUT = 1'b0; PCH = 1'b1;
    #1.0   $display("tb: DOUT %h", DOUT);
    $finish;
  end
endmodule
