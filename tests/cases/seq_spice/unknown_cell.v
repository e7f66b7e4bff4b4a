// a small routed netlist in the form OpenROAD writes, with the sequencer's ports
module sram_seq (CLK4, CS, OUT, PCH, RST_N, SAE, WE, WEQ, WLA, A, AQ, DIN, DINQ);
 input CLK4;
 input CS;
 output OUT;
 output PCH;
 input RST_N;
 output SAE;
 input WE;
 output WEQ;
 output WLA;
 input [3:0] A;
 output [3:0] AQ;
 input [15:0] DIN;
 output [15:0] DINQ;

 wire _01_;
 wire \ring[2] ;
 wire net7;

 sg13g2_dfrbp_1 \WLA$_DFF_PN0_  (.RESET_B(net7),
    .D(_01_),
    .Q(WLA),
    .CLK(CLK4));
 sg13g2_tiehi \WLA$_DFF_PN0__1  (.L_HI(net7));
 sg13g2_inv_9 _5_ (.A(A[2]),
    .Y(_01_));
 sg13g2_inv_1 u_x (.A(\ring[2] ),
    .Y(DINQ[15]));
 sg13g2_fill_1 FILLER_0_1 ();
 assign \ring[2]  = DIN[3];
endmodule
