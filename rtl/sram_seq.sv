// sram_seq: phase ring and once-per-access input capture of the sram16x16 macro.
module sram_seq (
    input  logic        CLK4,   // four periods T per access
    input  logic        RST_N,  // asynchronous to CLK4, active low
    input  logic        CS,     // request, sampled at the CLK4 falling edge inside PCH
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] DIN,
    output logic        PCH,    // phases: one T each, one-hot, straight from registers
    output logic        WLA,
    output logic        SAE,
    output logic        OUT,
    output logic        WEQ,    // captured request, held from T/2 before WLA through OUT
    output logic [3:0]  AQ,
    output logic [15:0] DINQ
);

  // reset synchroniser: both stages cleared at once by RST_N; the ring leaves reset two CLK4
  // rising edges after the release, never inside a flip-flop's recovery window. It and the clear
  // request below change only from a reset's assertion to the edge after the ring's release, so a
  // clock gate of their own (rclk) stops their clock the rest of the time
  logic rst_s1, rst_s2, clr_q;
  logic rclk;
  (* keep *) sg13g2_lgcp_1 u_cg_rst (.GCLK(rclk), .CLK(CLK4), .GATE(~rst_s2 | clr_q));
  always_ff @(posedge rclk or negedge RST_N)
    if (!RST_N) {rst_s2, rst_s1} <= 2'b00;
    else        {rst_s2, rst_s1} <= {rst_s1, 1'b1};

  // phase ring: PCH is held inverted (pch_n) so that every ring bit clears to 0 on reset,
  // which leaves the ring in PCH; each next state below is one-hot whatever the present
  // state, so any state (16 of 4 bits) is repaired to a single phase at the next edge
  logic wla_q, sae_q, out_q;
  wire  pch_n;
  logic pch;
  logic go_q;
  assign pch = ~pch_n;

  logic wla_d, sae_d, out_d, pch_d;
  always_comb begin
    out_d = ~out_q & sae_q;                              // SAE -> OUT
    sae_d = ~out_q & ~sae_q & wla_q;                     // WLA -> SAE
    wla_d = ~out_q & ~sae_q & ~wla_q & pch & go_q;       // PCH with a captured request -> WLA
    pch_d = ~(out_d | sae_d | wla_d);                    // OUT -> PCH, and park
  end

  always_ff @(posedge CLK4 or negedge rst_s2)
    if (!rst_s2) {out_q, sae_q, wla_q} <= 3'b000;
    else         {out_q, sae_q, wla_q} <= {out_d, sae_d, wla_d};

  // PCH's register: its Q_N drives the port (an inverter on the slave node, one stage ahead of
  // Q, so PCH falls with WLA's rise and no gate follows the register), its Q the ring's logic
  wire  pch_q_n;
  (* keep *) sg13g2_dfrbp_1 u_pch (.Q(pch_n), .Q_N(pch_q_n), .CLK(CLK4), .RESET_B(rst_s2),
                                   .D(~pch_d));

  assign PCH = pch_q_n;
  assign WLA = wla_q;
  assign SAE = sae_q;
  assign OUT = out_q;

  // clear request: the reset as sampled at a CLK4 rising edge (it may resolve late, with half a
  // period to do so); it opens the gate and selects zeros at the next falling edge, at least T/2
  // after the ring went to PCH, and holds requests off for one edge after the ring's release
  always_ff @(posedge rclk) clr_q <= ~rst_s2;

  // inverted CLK4 for the clock gate and the capture registers
  logic clk4_n;
  sg13g2_inv_1 u_clkinv (.Y(clk4_n), .A(CLK4));

  // request term: CS in PCH, out of reset; RST_N itself is in it so that an assertion drops it
  // before the ring's PCH can rise, and the release waits for the synchroniser
  logic req_en;
  assign req_en = CS & pch & RST_N & rst_s2 & ~clr_q;

  // the one clock gate: its latch, open while CLK4 is high, is the only element that samples CS,
  // at the CLK4 falling edge inside PCH; gclk then rises once for a request (or once a period
  // while the clear request stands), and every capture register below takes its input at that
  // one rising edge, so WE, A, DIN and the request itself are sampled once, together
  logic gclk;
  (* keep *) sg13g2_lgcp_1 u_cg (.GCLK(gclk), .CLK(clk4_n), .GATE(req_en | clr_q));

  // the request as captured behind the gate: the ring leaves PCH on it at the next rising edge;
  // it is cleared while the ring is out of PCH (WLA, SAE, OUT), so one request is one access,
  // and by the clear capture
  always_ff @(posedge gclk or negedge pch)
    if (!pch) go_q <= 1'b0;
    else      go_q <= ~clr_q;

  // capture registers: no asynchronous reset, so A cannot move under a falling wordline; a
  // clear capture writes zeros (a read of word 0 if it ran). DIN is taken on every access,
  // reads included, so that nothing but the gate decides whether it is taken
  always_ff @(posedge gclk)
    if (clr_q) {WEQ, AQ, DINQ} <= '0;
    else       {WEQ, AQ, DINQ} <= {WE, A, DIN};

endmodule
