// tb_seq: self-checking bench of sram_seq driving the real-number core model, from the pins only.
// It keeps its own expectation of the phases, the captured request and the memory, written from
// the sequencer's rules, and compares at a quarter and three quarters of every CLK4 period.
// Prints "bench_failures = N". Plusarg +pattern=FILE: the specification's test pattern (expected
// reads, as benches/stim/pattern.txt holds them).
`timescale 1ns/1ps
module tb_seq;
  localparam real T = 6.25;            // CLK4 period (40 MHz access)
  localparam int P_PCH = 0, P_WLA = 1, P_SAE = 2, P_OUT = 3;

  logic CLK4 = 1'b0, RST_N = 1'b0, CS = 1'b0, WE = 1'b0;
  logic [3:0] A = '0;
  logic [15:0] DIN = '0;
  logic PCH, WLA, SAE, OUT, WEQ;
  logic [3:0] AQ;
  logic [15:0] DINQ, DOUT;

  sram_seq dut (.*);
  sram_core_model core (.PCH(PCH), .WLA(WLA), .SAE(SAE), .OUT(OUT), .WE(WEQ), .A(AQ),
                        .DIN(DINQ), .DOUT(DOUT));

  always #(T / 2) CLK4 = ~CLK4;

  // ---- bookkeeping ----
  int failures = 0, checks = 0, reads_checked = 0, accesses = 0;
  bit checking = 1'b1;                 // off while the ring is forced
  task automatic fail(input string what);
    failures++;
    if (failures <= 40) $display("FAIL %0.3f ns: %s", $realtime, what);
  endtask

  // ---- expectation, from the rules ----
  int exp_ph = P_PCH;
  int rel = 0;                         // rising edges with RST_N high since the last assertion
  bit exp_clr = 1'b1;                  // the reset as sampled at the last rising edge
  bit exp_req = 1'b0;                  // a request taken at the last falling edge
  logic [20:0] exp_cap = 'x;           // {WE, A, DIN} expected at the outputs
  logic [15:0] ref_mem [16];
  bit known [16];                      // ref_mem holds the word (a write cut by reset leaves it unknown)
  bit cur_we; logic [3:0] cur_a; logic [15:0] cur_d;  // the access in progress
  bit cur_live = 1'b0;
  real t_rst_fall = -1.0e9;

  initial for (int i = 0; i < 16; i++) begin ref_mem[i] = '0; known[i] = 1'b0; end

  always @(negedge RST_N) begin
    t_rst_fall = $realtime;
    if (cur_live && cur_we && exp_ph == P_WLA) known[cur_a] = 1'b0;
    cur_live = 1'b0;
    exp_ph = P_PCH; rel = 0; exp_req = 1'b0;
  end

  always @(posedge CLK4) begin
    if (!RST_N) begin
      exp_clr = 1'b1; rel = 0; exp_ph = P_PCH;
    end else begin
      exp_clr = (rel < 2);
      if (rel >= 2) begin
        case (exp_ph)
          P_PCH: if (exp_req) begin
                   exp_ph = P_WLA;
                   {cur_we, cur_a, cur_d} = exp_cap; cur_live = 1'b1; accesses++;
                 end
          P_WLA: begin
                   exp_ph = P_SAE;
                   if (cur_we) begin ref_mem[cur_a] = cur_d; known[cur_a] = 1'b1; end
                 end
          P_SAE: exp_ph = P_OUT;
          P_OUT: begin exp_ph = P_PCH; cur_live = 1'b0; end
        endcase
      end
      if (rel < 3) rel++;
    end
  end

  always @(negedge CLK4) begin
    exp_req = 1'b0;
    if (exp_clr) exp_cap = '0;
    else if (RST_N && rel >= 2 && exp_ph == P_PCH && CS === 1'b1) begin
      // one capture of every input at the edge that takes the request, reads included
      exp_cap = {WE, A, DIN}; exp_req = 1'b1;
    end
  end

  // ---- comparisons ----
  function automatic int dut_phase();
    case ({OUT, SAE, WLA, PCH})
      4'b0001: return P_PCH;
      4'b0010: return P_WLA;
      4'b0100: return P_SAE;
      4'b1000: return P_OUT;
      default: return -1;
    endcase
  endfunction

  task automatic compare();
    int ph;
    checks++;
    ph = dut_phase();
    if (ph < 0) fail($sformatf("phases not one-hot: PCH %b WLA %b SAE %b OUT %b", PCH, WLA, SAE, OUT));
    else if (ph != exp_ph) fail($sformatf("phase %0d, expected %0d", ph, exp_ph));
    if (!$isunknown(exp_cap) && {WEQ, AQ, DINQ} !== exp_cap)
      fail($sformatf("captured WE %b A %h DIN %h, expected %h", WEQ, AQ, DINQ, exp_cap));
  endtask

  always @(posedge CLK4) begin #(T / 4); if (checking) compare(); end
  always @(negedge CLK4) begin
    #(T / 4);
    if (checking) compare();
    // late in OUT of a read: DOUT against the reference memory
    if (checking && exp_ph == P_OUT && cur_live && !cur_we && known[cur_a]) begin
      reads_checked++;
      if (DOUT !== ref_mem[cur_a])
        fail($sformatf("read of word %0d gave %h, expected %h", cur_a, DOUT, ref_mem[cur_a]));
    end
  end

  // a reset drops WLA, SAE, OUT and raises PCH at once
  always @(negedge RST_N) if (checking) begin
    #0.01;
    if ({OUT, SAE, WLA, PCH} !== 4'b0001)
      fail($sformatf("reset: phases %b %b %b %b 10 ps after RST_N fell", PCH, WLA, SAE, OUT));
  end

  // the captured outputs move only at a CLK4 falling edge, never sooner than T/2 after a reset
  real t_fall_edge = -1.0;
  always @(negedge CLK4) t_fall_edge = $realtime;
  always @(WEQ or AQ or DINQ) if (checking && $realtime > 0.0) begin
    if ($realtime - t_fall_edge > 1.0 || CLK4 !== 1'b0)
      fail("captured outputs moved away from a CLK4 falling edge");
    if (!RST_N && $realtime - t_rst_fall < T / 2)
      fail("capture sooner than T/2 after the reset's assertion");
  end

  // ---- stimulus: the host changes its inputs T/8 after a rising edge ----
  task automatic idle(input int periods);
    repeat (periods) @(posedge CLK4);
    #(T / 8);
  endtask

  // wait for the period in which the host knows PCH, then request for one period
  task automatic access(input bit we, input logic [3:0] a, input logic [15:0] d);
    do begin @(posedge CLK4); #(T / 8); end while (!(exp_ph == P_PCH && rel >= 2 && !exp_clr));
    CS = 1'b1; WE = we; A = a; DIN = d;
    @(posedge CLK4); #(T / 8);
    CS = 1'b0; {WE, A, DIN} = $urandom;   // anything: the capture must hold the request
  endtask

  task automatic write_all(input logic [15:0] even, input logic [15:0] odd);
    for (int i = 0; i < 16; i++) access(1'b1, i[3:0], i[0] ? odd : even);
  endtask
  task automatic read_all();
    for (int i = 0; i < 16; i++) access(1'b0, i[3:0], 16'h0);
  endtask
  task automatic settle();
    idle(6);
  endtask

  // CS held high: accesses back to back, every four periods, inputs changed at each PCH
  task automatic back_to_back(input int n, input bit we0);
    do begin @(posedge CLK4); #(T / 8); end while (!(exp_ph == P_PCH && rel >= 2 && !exp_clr));
    for (int k = 0; k < n; k++) begin
      if (k > 0) #(T / 8);
      CS = 1'b1; WE = we0 ^ k[0]; A = k[3:0] ^ 4'h5; DIN = {k[7:0], ~k[7:0]};
      @(posedge CLK4);
      if (k < n - 1) repeat (3) @(posedge CLK4);
    end
    #(T / 8); CS = 1'b0;
  endtask

  // a write to word 15 requested in PCH; reset asserted at a time into one of its phases
  // (0 PCH, 1 WLA, 2 SAE, 3 OUT) and released after a given time
  task automatic reset_case(input int phase, input real into, input real hold);
    real t0, wait_ns;
    do begin @(posedge CLK4); #(T / 8); end while (!(exp_ph == P_PCH && rel >= 2 && !exp_clr));
    t0 = $realtime - T / 8;
    CS = 1'b1; WE = 1'b1; A = 4'hF; DIN = 16'h1234 ^ {12'h0, phase[3:0]};
    wait_ns = t0 + phase * T + into - $realtime;
    fork
      begin @(posedge CLK4); #(T / 8); CS = 1'b0; end
      begin #(wait_ns > 0.0 ? wait_ns : 0.0); RST_N = 1'b0; #(hold); RST_N = 1'b1; end
    join
    settle();
  endtask

  // forced ring states: every value of the four ring bits (PCH held inverted), written into the
  // ring's registers a quarter period after a rising edge
  task automatic forced_state(input logic [3:0] s);  // {OUT, SAE, WLA, PCH}
    int steps;
    @(posedge CLK4); #(T / 4);
    checking = 1'b0;
    dut.u_pch.Q = ~s[0]; dut.wla_q = s[1]; dut.sae_q = s[2]; dut.out_q = s[3];
    #0.01;
    if ({OUT, SAE, WLA, PCH} !== s) fail($sformatf("ring state %b not taken", s));
    steps = 0;
    while (dut_phase() < 0 && steps < 5) begin
      @(posedge CLK4); #0.01; steps++;
    end
    if (dut_phase() < 0 || steps > 4)
      fail($sformatf("forced ring state %b: not one phase after %0d edges", s, steps));
    // no request: the ring must run to PCH and park within four edges
    steps = 0;
    while (dut_phase() != P_PCH && steps < 5) begin @(posedge CLK4); #0.01; steps++; end
    if (dut_phase() != P_PCH) fail($sformatf("forced ring state %b: not parked in PCH", s));
    repeat (2) begin @(posedge CLK4); #0.01;
      if (dut_phase() != P_PCH) fail($sformatf("forced ring state %b: left PCH with no request", s));
    end
    // the bench's expectation rejoins the parked ring
    @(negedge CLK4); exp_ph = P_PCH; cur_live = 1'b0;
    @(posedge CLK4); #0.01;
    checking = 1'b1;
  endtask

  // the specification's test pattern from its file of expected reads
  task automatic pattern(input string file);
    int fd, idx, addr, n, got;
    string op, line;
    logic [15:0] data;
    fd = $fopen(file, "r");
    if (fd == 0) begin fail($sformatf("pattern file %s not found", file)); return; end
    n = 0;
    while (!$feof(fd)) begin
      line = "";
      got = $fgets(line, fd);
      if (got == 0 || line.len() == 0 || line[0] == "#" || line[0] == "p" || line[0] == "t"
          || line[0] == "a" || line[0] == "\n") continue;
      if ($sscanf(line, "%d %s %d %h", idx, op, addr, data) != 4) begin
        fail($sformatf("pattern: bad line %s", line)); continue;
      end
      if (op == "W") access(1'b1, addr[3:0], data);
      else begin
        access(1'b0, addr[3:0], 16'h0);
        // the reference must already hold what the file expects
        if (!known[addr] || ref_mem[addr] !== data)
          fail($sformatf("pattern: read %0d of word %0d expects %h, reference %h", idx, addr, data, ref_mem[addr]));
      end
      n++;
    end
    $fclose(fd);
    if (n != 44) fail($sformatf("pattern: %0d accesses read, 44 expected", n));
  endtask

  string patfile;
  real offs [6] = '{-0.3, -0.02, 0.02, 0.3, 1.5, 2.9};
  initial begin
    if (!$value$plusargs("pattern=%s", patfile)) patfile = "benches/stim/pattern.txt";
    // reset from time zero for two periods, then idle
    #(2.3 * T); RST_N = 1'b1;
    idle(12);

    // single writes and reads
    access(1'b1, 4'h3, 16'hA5C3);
    access(1'b0, 4'h3, 16'h0);
    access(1'b1, 4'hC, 16'h0FF0);
    access(1'b0, 4'hC, 16'h0);
    access(1'b0, 4'h3, 16'h0);
    idle(9);
    // all words, both backgrounds, then back to back with CS held high
    write_all(16'hFFFF, 16'h0000); read_all();
    write_all(16'h1357, 16'hECA8); read_all();
    back_to_back(12, 1'b1);
    back_to_back(12, 1'b0);
    idle(5);

    // CS raised in each half period of an access, for half a period: ignored but in PCH's
    // falling edge; then CS raised there and held to the end of the access
    for (int h = 0; h < 8; h++) begin
      access(1'b1, 4'h6, 16'h6006 + h);
      repeat (h / 2) @(posedge CLK4);
      if (h % 2) @(negedge CLK4);
      #(T / 8); CS = 1'b1; WE = 1'b1; A = 4'h9; DIN = 16'h9999;
      #(T / 2 - T / 4); CS = 1'b0;
      settle();
      access(1'b0, 4'h9, 16'h0);
      access(1'b0, 4'h6, 16'h0);
    end
    for (int h = 1; h < 8; h++) begin
      access(1'b0, 4'h6, 16'h0);
      repeat (h / 2) @(posedge CLK4);
      if (h % 2) @(negedge CLK4);
      #(T / 8); CS = 1'b1; WE = 1'b0; A = 4'h3;
      @(posedge CLK4); repeat (4) @(posedge CLK4); #(T / 8); CS = 1'b0;
      settle();
    end

    // reset asserted in each phase (and in PCH after the capture), at several times into the
    // period, and released at several offsets around each CLK4 edge
    for (int ph = 0; ph < 4; ph++)
      foreach (offs[k]) reset_case(ph, T / 2 + offs[k] > 0 ? T / 2 + offs[k] : 0.01, 2.0 * T + offs[k]);
    for (int k = 0; k < 8; k++) reset_case(k % 4, 0.01 + k * T / 8, 1.0 * T + k * T / 8 + 0.013);
    for (int k = 0; k < 6; k++) reset_case(1, 0.2, T - 0.2 + offs[k]);          // release around a rising edge
    for (int k = 0; k < 6; k++) reset_case(2, 0.2, T / 2 + T - 0.2 + offs[k]);  // around a falling edge
    // short reset pulses (shorter than a period)
    for (int k = 0; k < 4; k++) reset_case(k, 0.4, 0.3 + k * 1.1);
    write_all(16'h5A5A, 16'hA5A5); read_all();

    // the 16 forced ring states (the last request a read, so that a forced WLA only reads),
    // then a read of every word
    access(1'b0, 4'h0, 16'h0);
    for (int s = 0; s < 16; s++) forced_state(s[3:0]);
    read_all();

    // the specification's pattern: checkerboard, its inverse on two words, one word read eight times
    pattern(patfile);
    idle(8);

    if (reads_checked < 130) fail($sformatf("only %0d reads compared", reads_checked));
    $display("bench: %0d comparisons, %0d accesses, %0d reads compared with the reference",
             checks, accesses, reads_checked);
    $display("bench_failures = %0d", failures);
    $finish;
  end

  // a run that stops early fails
  initial begin #2ms; $display("bench: time-out"); $display("bench_failures = %0d", failures + 1); $finish; end
endmodule
