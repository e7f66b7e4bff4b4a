* seq_release: the sequencer's gate netlist alone, RST_N released at .param trel around the CLK4
* rising edge at 31.25 ns (T = 6.25 ns, rising edges at k T), CS high throughout, so after the
* release the ring must run PCH, WLA, SAE, OUT, PCH ... one phase at a time. Sampled 0.3 T before every rising edge from
* 62.5 ns to 150 ns (14 samples): onehot_errors counts samples with not exactly one phase high,
* order_errors those whose phase does not follow the one before; the captured A1 (driven high)
* is printed at the end. Outputs load as the core's inputs do (estimated: gate and wire). A recorded run.
vdd vdd 0 {vdd}
.param trel=0
vclk sclk 0 pulse(0 {vdd} 0 0.1n 0.1n 3.025n 6.25n)
rclk sclk clk4 1k
vrst srst 0 pwl(0 0 {31.25n+trel} 0 {31.35n+trel} {vdd})
rrst srst rst_n 1k
vcs scs 0 {vdd}
rcs scs cs 1k
rwe 0 we 1k
ra0 0 a0 1k
ra1 scs a1 1k
ra2 0 a2 1k
ra3 scs a3 1k
rd0 scs din0 1k
rdx 0 dinx 1k
xseq clk4 rst_n cs we a0 a1 a2 a3 din0 dinx dinx dinx dinx dinx dinx dinx dinx dinx dinx dinx dinx dinx dinx dinx
+ pch wla sae out weq aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 vdd 0 sram_seq
* loads: PCH about 16 um of gate and 6 fF of wire, WLA, SAE, OUT and WE a few gates each
cpch pch 0 22f
cwla wla 0 10f
csae sae 0 10f
cout out 0 10f
cweq weq 0 12f
caq0 aq0 0 10f
caq1 aq1 0 10f
caq2 aq2 0 10f
caq3 aq3 0 10f
.control
set num_threads=1
option noinit
save vdd pch wla sae out aq1 dq0 clk4 rst_n
tran 0.1n 150n 0 0.05n
let h = v(vdd)[0] / 2
let ohe = 0
let ore = 0
let prev = -1
let k = 0
while k < 14
  let ts = 62.5e-9 + k * 6.25e-9 - 0.3 * 6.25e-9
  meas tran sp find v(pch) at=$&ts
  meas tran sw find v(wla) at=$&ts
  meas tran ss find v(sae) at=$&ts
  meas tran so find v(out) at=$&ts
  let n = (sp gt h) + (sw gt h) + (ss gt h) + (so gt h)
  let ph = 0 * (sp gt h) + 1 * (sw gt h) + 2 * (ss gt h) + 3 * (so gt h)
  if n ne 1
    let ohe = ohe + 1
  else
    if prev ge 0
      let nx = prev + 1
      if nx eq 4
        let nx = 0
      end
      if ph ne nx
        let ore = ore + 1
      end
    end
    let prev = ph
  end
  let k = k + 1
end
meas tran aqe find v(aq1) at=149n
let aq_ok = aqe gt h
echo "onehot_errors = $&ohe"
echo "order_errors = $&ore"
echo "info: captured A1 high at the end (1 = yes): $&aq_ok"
.endc
.end
