// sram_core_model: real-number model of the analog core of sram16x16.
//
// sram_core's pins, phases active high; one access is PCH, WLA, SAE, OUT, one phase each. Node B
// is the assist's boost node (VNEG), plate A the boost capacitor's driven plate, CVSS the read
// row's cell ground. In a read:
//   PCH   bitlines at VDD, plate A at VDD, B at VSS (reset on), the read row's CVSS on B
//   WLA   the precharge lets go: every bitline steps to VDD + V_PK, B to V_BR; the read wordline
//         rises through 10, 50 and 90 % of VDD at T_WL10, T_WL and T_WL90 after the edge (linear
//         between them, the first segment carried on down to VSS) and then approaches VDD as
//           v_wl = VDD (1 - 0.1 exp(-(t - T_WL90) / TAU_WL)),  TAU_WL = (T_WL97 - T_WL90) / ln(10/3)
//         (it crosses 97 % at T_WL97); plate A falls linearly from V_A0 to VSS over T_FALL, centred
//         T_PA after the edge; in each column the cell holding 0 pulls one bitline down:
//           cell     i_c = I_RD F(v_wl) (1 + K_CG (-v_cvss)) (1 - exp(-(v_c - v_cvss) / V_K))
//                    F(v_wl) = ((v_wl - V_T) / (VDD - V_T))^ALPHA above V_T, 0 below (F(VDD) = 1)
//           bitline  C_BL dv/dt = -i + I_LEAK / 16
//                              + C_BL (K_IN dv_p/dt + K_NB dv_n/dt + K_BW dv_b/dt + K_WL dv_wl/dt)
//                    p: the other line of the column; n: the facing line of the next column (the
//                    columns are mirrored: BL0 BLB0 | BLB1 BL1 | BL2 BLB2 | ...); K_BW: the
//                    line's coupling to the unselected wordlines, which sit on B
//           switch   v_cvss = v_b + R_SW sum_c i_c
//           node B   (C_B + C_X) dv_b/dt = C_B dv_a/dt + sum_c i_c + K_BW C_BL sum_lines dv/dt + i_lb
//                    C_X: all else on B, the wordlines' coupling to the 32 lines included
//                    i_lb = I_LB exp((V_LB - v_b) / V_L): the periphery's leakage into B, which
//                    grows with B's depth (V_L = 0: a constant I_LB)
//         K_WL: the line's coupling to the read wordline, which goes off (a step to v_b) T_WLOFF
//         after the falling WLA edge
//   SAE   T_SAEN after the edge the 16 latches decide on d_c = v(BL_c) - v(BLB_c)
//   OUT   DOUT held (until the next read's decision); B's reset on, plate A recharged
// With the 16 discharging bitlines down at the cell ground, the cell and node-B equations
// integrate to the charge balance (the couplings between lines and the steps aside)
//   |v_b| = [V_A0 C_B - VDD S - Q_leak] / (C_B + C_X + S),
//   Q_leak = (I_LEAK + i_lb) x time since the wordline rose (i_lb at the present level)
// with S = 16 C_BL (1 - K_BW) (the share of a line coupled to B moves no charge into it), which
// the model prints beside its integrated level. A write (WE high) stores DIN in word A at the
// wordline's rise; plate A stays high and B at VSS. The model takes PCH as long enough to
// precharge the bitlines and recharge plate A, and the latches as free of offset. A read whose A
// or WE is unknown at the WLA edge, or of a bit stored unknown, gives x on DOUT; a write stores
// DIN as it is (x included); an access with WE unknown leaves word A unknown, a write with A
// unknown every word.
// Parameters: the defaults are the block simulations' figures at tt, 0.9 V, 27 C (HV low), from
// the model bench's tt run on the present design (`signoff sim signoff/sram16x16.toml model
// --corner tt`, its model_params.svh): the assist with Cb1 (4 x 9.9 um), Cb2 and HV, the drawn
// array, columns and row drivers extracted, the row drivers' stack node n4 on the select
// pull-down; tools/model_bench.py derives them at each corner and sets them by defparam. The
// memory starts at 0; +MEM=<file> loads it ($readmemh, word 0 first). +MODEL_TRACE prints each read's bitline
// differentials at the latches' decision, +MODEL_WAVE the sixteen differentials at every step.
`timescale 1ns/1ps
module sram_core_model (input logic PCH, WLA, SAE, OUT, WE, input logic [3:0] A,
                        input logic [15:0] DIN, output logic [15:0] DOUT);
  // supply
  parameter real VDD     = 0.9;         // V
  // timing from the phase edges, ns
  parameter real T_WL10  = 1.1216;      // WLA edge to the read wordline at 10 %
  parameter real T_WL    = 1.3154;      // WLA edge to the read wordline at 50 %
  parameter real T_WL90  = 1.603;       // WLA edge to the read wordline at 90 %
  parameter real T_WL97  = 1.761;       // WLA edge to the read wordline at 97 %
  parameter real T_PA    = 1.6297;      // WLA edge to plate A at 50 %
  parameter real T_FALL  = 1.0874;      // plate A fall, 100 to 0 % (linear)
  parameter real T_WLOFF = 0.7287;      // falling WLA edge to the wordline off
  parameter real T_SAEN  = 0.3526;      // SAE edge to the latches' enable at 50 %
  // cell read current
  parameter real I_RD    = 1.6871e-05;  // A, bitline at VDD, cell ground at VSS
  parameter real K_CG    = 6.3855;      // 1/V, relative rise of the read current per volt of lowering
  parameter real V_K     = 0.217;       // V, drain-voltage scale of the cell's linear region
  parameter real V_T     = 0.408;       // V, wordline level where the read current starts
  parameter real ALPHA   = 1.536;       // the read current's power of the wordline overdrive
  // bitlines
  parameter real C_BL    = 2.194e-14;   // F, one bitline with its column, all couplings included
  parameter real K_IN    = 0.018967;    // coupling to the other line of the column, share of C_BL
  parameter real K_NB    = 0.17757;     // coupling to the facing line of the next column, share of C_BL
  parameter real K_BW    = 0.2742;      // coupling to the 15 unselected wordlines (on B), share of C_BL
  parameter real K_WL    = 0.017861;    // coupling to the read row's wordline, share of C_BL
  parameter real V_PK    = 0.022253;    // V, step of every bitline as the precharge lets go
  // assist
  parameter real V_A0    = 0.90142;     // V, plate A as it starts to fall (its driver lifts it above VDD)
  parameter real C_B     = 7.6019e-13;  // F, boost caps whose plates fall: HV low Cb1 + Cb2, high Cb1
  parameter real C_X     = 2.4042e-12;  // F, all else on B (HV high: Cb2 too, plate A2 at VDD)
  parameter real V_BR    = 0.00079292;  // V, step of B as its reset lets go
  parameter real R_SW    = 131.37;      // ohm, the read row's assist switch
  parameter real I_LEAK  = 2.6299e-09;  // A, unselected cells' leakage into the 16 low lines
  parameter real I_LB    = 2.4024e-08;  // A, the periphery's leakage into B at level V_LB
  parameter real V_LB    = -0.13481;    // V, the level of B at which I_LB is taken
  parameter real V_L     = 0.017235;    // V, the depth over which it grows e-fold (0: constant)
  // integration step, ns: a step moves a bitline by at most a quarter of its distance to the
  // cell ground (ff_hot, 1.32 V)
  parameter real T_STEP  = 0.02;

  localparam int W = 16;
  localparam int NL = 2 * W;          // bitlines, numbered in the array's order

  logic [15:0] mem [0:15];
  real v [0:NL-1];       // bitline voltages, layout order, V
  real dv [0:NL-1];      // their change in the present step
  real own [0:NL-1];     // each line's own change in the step (wordline step, cell current, leakage)
  int pt [0:NL-1];       // partner(i) and facing(i), tabulated
  int fc [0:NL-1];
  int lo [0:W-1];        // the line that column c's cell pulls in this read
  real t, dt, va_new, isum, ic, dvb, sdv;  // the step's working values
  int j;
  real v_wl, v_wl_new;    // the read wordline, V
  real v_a, v_b, v_cvss; // plate A, node B, the read row's cell ground, V
  real t_edge;           // last rising WLA edge, ns
  real t_wl_on;          // the wordline is on from t_wl_on to t_wl_off, ns
  real t_wl_off;
  logic rd;              // the access in progress is a read
  logic sensed;          // the latches have decided: the bitlines are no longer followed
  logic unknown;         // A or WE was unknown at the WLA edge
  logic [3:0] row;
  logic [15:0] word;     // the word being read
  string memfile;
  string line;           // one +MODEL_WAVE line
  bit wave;              // +MODEL_WAVE given

  // layout order: even columns BL then BLB, odd columns BLB then BL (columns mirrored in x)
  function automatic int line_bl(input int c);
    return (c % 2 == 0) ? 2 * c : 2 * c + 1;
  endfunction
  function automatic int line_blb(input int c);
    return (c % 2 == 0) ? 2 * c + 1 : 2 * c;
  endfunction
  // the other line of the same column, and the facing line of the neighbouring column (-1: none)
  function automatic int partner(input int i);
    return (i % 2 == 0) ? i + 1 : i - 1;
  endfunction
  function automatic int facing(input int i);
    int j;
    j = (i % 2 == 0) ? i - 1 : i + 1;
    return (j < 0 || j >= NL) ? -1 : j;
  endfunction

  function automatic real cell_current(input real v_bitline, input real v_ground, input real v_word);
    real vds;
    vds = v_bitline - v_ground;
    if (vds <= 0.0 || v_word <= V_T) return 0.0;
    return I_RD * $pow((v_word - V_T) / (VDD - V_T), ALPHA) * (1.0 + K_CG * (-v_ground))
           * (1.0 - $exp(-vds / V_K));
  endfunction

  // the read wordline at time t (ns) of an access whose WLA edge was at t_edge
  function automatic real wordline(input real t);
    real x;
    x = t - t_edge;
    if (t >= t_wl_off) return v_b;
    if (x >= T_WL90) return VDD * (1.0 - 0.1 * $exp(-(x - T_WL90) * $ln(10.0 / 3.0) / (T_WL97 - T_WL90)));
    if (x >= T_WL) return VDD * (0.5 + 0.4 * (x - T_WL) / (T_WL90 - T_WL));
    x = 0.1 + 0.4 * (x - T_WL10) / (T_WL - T_WL10);
    return (x > 0.0) ? VDD * x : 0.0;
  endfunction

  function automatic real plate_a(input real t);
    real x;
    x = (t - (t_edge + T_PA)) / T_FALL + 0.5;
    if (x <= 0.0) return V_A0;
    if (x >= 1.0) return 0.0;
    return V_A0 * (1.0 - x);
  endfunction

  function automatic real leak_b(input real v);
    return (V_L > 0.0) ? I_LB * $exp((V_LB - v) / V_L) : I_LB;
  endfunction

  function automatic real balance(input real q_leak);
    real s;
    s = W * C_BL * (1.0 - K_BW);
    return (V_A0 * C_B - VDD * s - q_leak) / (C_B + C_X + s);
  endfunction

  initial begin
    for (int r = 0; r < 16; r++) mem[r] = '0;
    if ($value$plusargs("MEM=%s", memfile)) $readmemh(memfile, mem);
    wave = $test$plusargs("MODEL_WAVE");
    for (int i = 0; i < NL; i++) v[i] = VDD;
    v_a = VDD; v_b = 0.0; v_cvss = 0.0; v_wl = 0.0;
    t_edge = 0.0; t_wl_on = 1.0e30; t_wl_off = 1.0e30;
    rd = 1'b0; sensed = 1'b0; unknown = 1'b0; row = '0; word = '0;
    DOUT = '0;
  end

  // PCH: precharge, plate A up, B and the cell ground at VSS
  always @(posedge PCH) begin
    for (int i = 0; i < NL; i++) v[i] = VDD;
    v_a = VDD; v_b = 0.0; v_cvss = 0.0;
    t_wl_on = 1.0e30; t_wl_off = 1.0e30;
  end

  // WLA: precharge and B's reset let go; wordline after T_WL; a read starts the boost, a write
  // stores DIN
  always @(posedge WLA) begin
    t_edge = $realtime;
    t_wl_on = t_edge + T_WL;
    t_wl_off = 1.0e30;
    rd = (WE !== 1'b1);
    unknown = $isunknown(A) || $isunknown(WE);
    row = A;
    for (int i = 0; i < NL; i++) v[i] = VDD + V_PK;
    if (rd) begin
      word = mem[A];
      // the cell holding 0 on a side (word bit 0: the BL side) pulls that line (an unknown bit: BL)
      for (int c = 0; c < W; c++) lo[c] = (word[c] === 1'b1) ? line_blb(c) : line_bl(c);
      v_wl = 0.0; sensed = 1'b0;
      v_b = V_BR; v_cvss = V_BR; v_a = V_A0;
    end else begin
      mem[A] <= #(T_WL) DIN;
      for (int c = 0; c < W; c++) if (DIN[c]) v[line_blb(c)] = 0.0; else v[line_bl(c)] = 0.0;
    end
    // an access that may have been a write, or a write to an unknown word: those words unknown
    if ($isunknown(WE) || (WE === 1'b1 && $isunknown(A)))
      for (int r = 0; r < 16; r++) if ($isunknown(A) || A == r) mem[r] <= #(T_WL) 'x;
  end

  always @(negedge WLA) if (t_wl_on < 1.0e29) t_wl_off = $realtime + T_WLOFF;

  // SAE: the latches decide on the bitline differential; DOUT holds it
  always @(posedge SAE) if (rd) begin
    #(T_SAEN);
    for (int c = 0; c < W; c++)
      DOUT[c] <= (unknown || $isunknown(word[c])) ? 1'bx : (v[line_bl(c)] > v[line_blb(c)]);
    sensed = 1'b1;
    if ($test$plusargs("MODEL_TRACE")) begin
      $display("model: read %0d %.3f", row, $realtime);
      $display("model: cvss_mv %.3f", 1000.0 * v_cvss);
      $display("model: balance_mv %.3f",
               -1000.0 * balance((I_LEAK + leak_b(v_b)) * 1.0e-9 * ($realtime - t_wl_on)));
      for (int c = 0; c < W; c++)
        $display("model: bl_diff_mv %0d %.3f", c, 1000.0 * (v[line_bl(c)] - v[line_blb(c)]));
    end
  end

  // OUT: B's reset on, the cell ground back on its footer, plate A recharged
  always @(posedge OUT) if (rd) begin
    v_b = 0.0; v_cvss = 0.0; v_a = VDD; rd = 1'b0;
  end

  // the analog state of a read, integrated with a fixed step (forward Euler; the bitline
  // couplings solved by a few Jacobi sweeps within the step)
  initial for (int i = 0; i < NL; i++) begin pt[i] = partner(i); fc[i] = facing(i); end
  always begin
    wait (rd === 1'b1 && sensed !== 1'b1);
    #(T_STEP);
    if (rd === 1'b1 && sensed !== 1'b1 && PCH !== 1'b1) step();
  end

  task step;
    t = $realtime;
    dt = T_STEP * 1.0e-9;
    isum = 0.0;
    for (int i = 0; i < NL; i++) own[i] = 0.0;
    v_wl_new = wordline(t);
    for (int i = 0; i < NL; i++) own[i] = K_WL * (v_wl_new - v_wl);
    v_wl = v_wl_new;
    if (t >= t_wl_on) for (int c = 0; c < W; c++) own[lo[c]] = own[lo[c]] + dt * I_LEAK / W / C_BL;
    for (int c = 0; c < W; c++) begin
      j = lo[c];
      ic = cell_current(v[j], v_cvss, v_wl);
      own[j] = own[j] - dt * ic / C_BL;
      isum = isum + ic;
    end
    va_new = plate_a(t);
    for (int i = 0; i < NL; i++) dv[i] = own[i];
    dvb = 0.0;
    repeat (5) begin
      sdv = 0.0;
      for (int i = 0; i < NL; i++) sdv = sdv + dv[i];
      dvb = (C_B * (va_new - v_a) + dt * (isum + leak_b(v_b)) + K_BW * C_BL * sdv) / (C_B + C_X);
      for (int i = 0; i < NL; i++) begin
        dv[i] = own[i] + K_IN * dv[pt[i]] + K_BW * dvb;
        if (fc[i] >= 0) dv[i] = dv[i] + K_NB * dv[fc[i]];
      end
    end
    for (int i = 0; i < NL; i++) v[i] = v[i] + dv[i];
    v_b = v_b + dvb;
    v_a = va_new;
    v_cvss = v_b + R_SW * isum;
    if (wave) begin
      line = $sformatf("model: wave %.4f", t);
      for (int c = 0; c < W; c++)
        line = {line, $sformatf(" %.3f", 1000.0 * (v[line_bl(c)] - v[line_blb(c)]))};
      $display("%s", line);
    end
  endtask
endmodule
