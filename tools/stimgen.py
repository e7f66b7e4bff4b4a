#!/usr/bin/env python3
"""Stimulus for the whole-circuit benches: the bench side of the macro's pins.

For each sequence of the macro benches (access, pattern, avgcur, reset, and wave for the
datasheet's timing plot) it types out
benches/stim/<name>.inc (PWL sources behind 1 kohm with 100 ps edges for CLK4, RST_N, CS, WE,
A3..A0 and DIN15..DIN0, each scaled by the deck's {vdd}) and benches/stim/<name>.txt (the
accesses and the data that each read must give, read by tools/readcheck.py); the timing is in
build(). Every stimulus also drives the supply-setting pin HV from the deck's {vdd} (hv_lines()).
rowread drives sram_core's phase inputs itself (rowread_stim()); the .ic presets of the
array are ics(); hold_build() types out the hold bench's sequence (inputs valid only in the stated
setup and hold window). Run: python3 tools/stimgen.py (the Makefile's `stim`)."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
EDGE = 0.1    # ns, 0-100 % edge of every bench source
RSRC = "1k"   # source resistance of every bench input
WORD_BITS = 16
# HV, the macro's supply-setting pin: the chip ties it high on a rail of the 1.2 V setting and low on
# one of the 0.9 V setting; the benches set it from their own supply, high above HV_ABOVE volts
HV_ABOVE = 1.05
# the test pattern's checkerboard, word r (bit i = DOUT<i>)
CHECKERBOARD = [0xAAAA if r % 2 == 0 else 0x5555 for r in range(16)]


def hv_lines():
    """The HV pin's source: a parameter of the deck's {vdd}, behind 1 kohm like every input."""
    return [f"* HV: high (the 1.2 V setting) above {HV_ABOVE} V, low (the 0.9 V setting) up to it",
            f".param hv = {{vdd > {HV_ABOVE} ? 1 : 0}}",
            "vs_hv s_hv 0 {hv*vdd}",
            f"rs_hv s_hv hv {RSRC}"]


def access_seq():
    """Write two words and their inverse, read them back (func_typical, func_corners, dout_delay).
    Every read flips all 16 DOUT bits against the read before, so t_dout sees each bit move."""
    w0, w1 = 0xA5C3, 0x3C5A
    return [("W", 0, w0), ("W", 15, w0 ^ 0xFFFF), ("R", 0, w0), ("R", 15, w0 ^ 0xFFFF),
            ("W", 0, w1), ("W", 15, w1 ^ 0xFFFF), ("R", 15, w1 ^ 0xFFFF), ("R", 0, w1)]


def pattern_seq():
    """The specification's pattern: a checkerboard written to and read from all 16 words, its
    inverse written and read on two words, then one word read eight times (44 accesses)."""
    cb = CHECKERBOARD
    seq = [("W", a, cb[a]) for a in range(16)] + [("R", a, cb[a]) for a in range(16)]
    seq += [("W", 5, cb[5] ^ 0xFFFF), ("W", 10, cb[10] ^ 0xFFFF),
            ("R", 5, cb[5] ^ 0xFFFF), ("R", 10, cb[10] ^ 0xFFFF)]
    seq += [("R", 10, cb[10] ^ 0xFFFF)] * 8
    assert len(seq) == 44
    return seq


def avgcur_seq():
    """Alternating reads and writes (avgcur, 50 MHz): each read returns the word just written,
    and the written data alternate so the bitlines and DOUT all swing."""
    seq = []
    for k in range(4):
        a = (3 * k + 1) % 16
        d = 0xA5A5 if k % 2 == 0 else 0x5A5A
        seq += [("W", a, d), ("R", a, d)]
    return seq


# reset: every row preset to its own word; RST_N is asserted inside the WLA of a write to word 15
# and of a read of word 5 (slots "XW", "XR": interrupted, not checked), each followed by an idle slot
# ("I": CS low) while the release goes through its two flip-flops; reads then show the retained
# words, and the deck's check compares every cell outside row 15 with its preset at the end.
RESET_WORDS = [((r + 1) * 0x9E37 + 0x1234) & 0xFFFF for r in range(16)]   # 16 distinct mixed words
RESET_NEW15 = RESET_WORDS[15] ^ 0xFFFF


def reset_seq():
    """(op, address, word, reset): reset = when RST_N falls, in periods after the slot's start
    (the slot's WLA period is 1..2), and it rises 0.75 T later; None for no reset."""
    w = RESET_WORDS
    return [("R", 0, w[0], None), ("XW", 15, RESET_NEW15, 1.5), ("I", 0, 0, None),
            ("R", 0, w[0], None), ("XR", 5, w[5], 1.2), ("I", 0, 0, None),
            ("R", 5, w[5], None), ("R", 0, w[0], None), ("R", 6, w[6], None)]


def wave_seq():
    """The datasheet's timing plot (benches/plots/access_wave.sp): word 0 read (all cells hold 0),
    written with A5C3, read again, so DOUT0 moves."""
    return [("R", 0, 0x0000), ("W", 0, 0xA5C3), ("R", 0, 0xA5C3)]


SEQS = {"access": (access_seq, 6.25), "pattern": (pattern_seq, 6.25), "avgcur": (avgcur_seq, 5.0),
        "reset": (reset_seq, 6.25), "wave": (wave_seq, 6.25)}


def pwl(points):
    """points: list of (t_ns, level 0/1); returns a PWL body with 100 ps edges, scaled by vdd."""
    body = []
    last = None
    for t, v in points:
        if last is None:
            body.append(f"0 {{{v}*vdd}}")
        elif v != last:
            body.append(f"{t:.4f}n {{{last}*vdd}} {t + EDGE:.4f}n {{{v}*vdd}}")
        last = v
    return " ".join(body)


def slots(n, period):
    """(t0, tend) in ns of n accesses: reset and idle for 4 T, 4 T an access, 2 T after."""
    t0 = 4 * period
    return t0, t0 + 4 * n * period + 2 * period


def span(name):
    """(t0, tend) of a macro sequence of SEQS in ns (slots())."""
    seqf, period = SEQS[name]
    return slots(len(seqf()), period)


def clock_and_reset(period, tend):
    """CLK4 (high in the first half of each period, so each period starts with a rising edge) up to
    tend, and RST_N low from 0 to 1.25 T: the PWL points of the two, by pin name."""
    clk = [(0.0, 1)]
    for p in range(int(round(tend / period)) + 1):
        if p > 0:
            clk.append((p * period, 1))
        clk.append((p * period + period / 2, 0))
    return {"CLK4": clk, "RST_N": [(0.0, 0), (1.25 * period, 1)]}


def sources(head, data):
    """The .inc text: the header lines, then each pin's PWL source behind RSRC, then HV's."""
    lines = list(head)
    for sig, pts in data.items():
        net = sig.lower()
        lines.append(f"vs_{net} s_{net} 0 pwl({pwl(pts)})")
        lines.append(f"rs_{net} s_{net} {net} {RSRC}")
    return "\n".join(lines + hv_lines()) + "\n"


def expected(name, period, t0, seq):
    """The .txt text that tools/readcheck.py reads: seq is (op, address, word) a slot."""
    txt = [f"# expected reads of '{name}': GENERATED by tools/stimgen.py; do not edit by hand.",
           f"period_ns {period}", f"t0_ns {t0}", f"accesses {len(seq)}",
           "# index op address data(hex, bit i = DOUT<i>)"]
    txt += [f"{k} {op} {addr} {word:04X}" for k, (op, addr, word) in enumerate(seq)]
    return "\n".join(txt) + "\n"


def build(name):
    """The macro's pins: CLK4 (period T, high in the first half of each period, so each period
    starts with a rising edge), RST_N, CS, WE, A3..A0, DIN15..DIN0.

    RST_N is low from 0 to 1.25 T: the rising edge at T samples it (the capture registers clear at
    the falling edge 1.5 T), and the two-flop release ends by 3 T. Access k's PCH is the period
    from tk = t0 + 4 k T (t0 = 4 T), so the sequencer samples CS at the falling edge tk + T/2 and
    starts WLA at the rising edge tk + T. WE, A and DIN change at tk, as a user's flip-flops
    launched by that rising edge would: setup T/2 to the sampling edge, hold 3.5 T after it. CS is
    high from the first access's tk to the last access's end, then low: the sequencer parks in PCH."""
    seqf, period = SEQS[name]
    seq = [s if len(s) == 4 else s + (None,) for s in seqf()]
    t0, tend = span(name)
    n = len(seq)
    data = clock_and_reset(period, tend)
    data.update({"CS": [(0.0, 0)], "WE": [(0.0, 0)]})
    data.update({f"A{i}": [(0.0, 0)] for i in range(4)})
    data.update({f"DIN{i}": [(0.0, 0)] for i in range(WORD_BITS)})
    for k, (op, addr, word, rst) in enumerate(seq):
        tc = t0 + 4 * k * period
        data["CS"].append((tc, 0 if op == "I" else 1))
        if rst is not None:
            data["RST_N"] += [(tc + rst * period, 0), (tc + (rst + 0.75) * period, 1)]
        if op == "I":
            continue
        op = op[-1]      # an interrupted access drives the pins as its kind does
        data["WE"].append((tc, 1 if op == "W" else 0))
        for i in range(4):
            data[f"A{i}"].append((tc, (addr >> i) & 1))
        if op == "W":
            for i in range(WORD_BITS):
                data[f"DIN{i}"].append((tc, (word >> i) & 1))
    data["CS"].append((t0 + 4 * n * period, 0))
    lines = [f"* stimulus '{name}' for sram16x16: GENERATED by tools/stimgen.py; do not edit by hand.",
             f"* {n} accesses, CLK4 period T = {period} ns, first access's PCH at {t0} ns, end {tend} ns.",
             "* Each input: PWL source behind 1 kohm with 100 ps edges; node names are the macro's pins.",
             f".param tstop={tend}n tphase={period}n"]
    return sources(lines, data), expected(name, period, t0, [(op, a, w) for op, a, w, _r in seq])


def ic_lines(prefix, words):
    """.ic lines that preset the array at hierarchy path `prefix` (e.g. "xcore.xarr"): words[r] is
    row r's word (bit c = Q of column c). The nodes are named as in the extracted array, which is
    flat: cell xr<r>c<c>'s Q is the net xr<r>c<c>_q."""
    out = []
    for r, w in enumerate(words):
        for c in range(WORD_BITS):
            q = (w >> c) & 1
            out.append(f".ic v({prefix}.xr{r}c{c}_q)={{{q}*vdd}} v({prefix}.xr{r}c{c}_qb)={{{1 - q}*vdd}}")
    return out


# rowread: two cores side by side, read at the same instant on row ROWREAD_ROW. In xcmp the other
# 15 rows hold the complement of the row read (the background that erodes the level most, D2);
# in xeq they hold the same word (the deepest level).
ROWREAD_ROW = 9
ROWREAD_WORD = 0xA5C3
# firstread: one core holding the test pattern's checkerboard reads word FIRSTREAD_ROW first after
# idling in PCH (the unselected row drivers' pull-up stack nodes at their idle level)
FIRSTREAD_ROW = 0


def ics():
    head = "* GENERATED by tools/stimgen.py; do not edit by hand."
    zero = [f"* every cell of the macro xmac holds Q = 0. {head}"] + ic_lines("xmac.xcore.xarr", [0] * 16)
    cmp_words = [ROWREAD_WORD ^ 0xFFFF] * 16
    cmp_words[ROWREAD_ROW] = ROWREAD_WORD
    rr = [f"* rowread backgrounds: row {ROWREAD_ROW} holds {ROWREAD_WORD:04X} in both cores; xcmp's other"
          f" rows hold its complement, xeq's the same word. {head}"]
    rr += ic_lines("xcmp.xarr", cmp_words) + ic_lines("xeq.xarr", [ROWREAD_WORD] * 16)
    sb = [f"* standby: the array (instance xarr) holds a checkerboard. {head}"]
    sb += ic_lines("xarr", CHECKERBOARD)
    fr = [f"* firstread: the core xcb holds the test pattern's checkerboard. {head}"]
    fr += ic_lines("xcb.xarr", CHECKERBOARD)
    rs = [f"* reset: row r of the macro xmac holds RESET_WORDS[r]. {head}"]
    rs += ic_lines("xmac.xcore.xarr", RESET_WORDS)
    return {"ic_zero.inc": zero, "ic_rowread.inc": rr, "ic_standby.inc": sb, "ic_reset.inc": rs,
            "ic_firstread.inc": fr}


def reset_check(t_end_ns):
    """A control block for the reset bench: every cell outside row 15 (the word being written when
    the reset came) against its preset at t_end; prints reset_word_errors (cells changed)."""
    lines = [f"* reset bench's check: GENERATED by tools/stimgen.py; do not edit by hand.",
             f"* each cell's Q at {t_end_ns} ns, rows 0 to 14, against its preset (1 above vdd/2).",
             "* the cells' Q nodes are saved here, beside the deck's own save list"]
    for r in range(15):
        lines.append(".save " + " ".join(f"v(xmac.xcore.xarr.xr{r}c{c}_q)" for c in range(WORD_BITS)))
    lines += [".control", "let rwe = 0", "let vhalf = v(vdd)[0] / 2"]
    for r in range(15):
        for c in range(WORD_BITS):
            q = (RESET_WORDS[r] >> c) & 1
            lines.append(f"meas tran qe find v(xmac.xcore.xarr.xr{r}c{c}_q) at={t_end_ns}n")
            lines.append(f"let rwe = rwe + ((qe gt vhalf) ne {q})")
    lines += ['echo "reset_word_errors = $&rwe"', ".endc"]
    return "\n".join(lines) + "\n"


def read_stim(name, row, periods_after, what):
    """One read of `row` on sram_core's phase inputs, T = 6.25 ns, inputs as in build(): PCH from 0
    (the core idles in it) to 3 T, WLA, SAE and OUT one period each, then PCH again until the run
    ends `periods_after` periods after SAE rises. `what` is the header's description."""
    period = 6.25
    t0 = 2 * period
    tk = t0
    lines = [f"* stimulus '{name}': GENERATED by tools/stimgen.py; do not edit by hand.",
             f"* {what} row {row}, phase T = {period} ns from {t0} ns; SAE rises at "
             f"{tk + 2 * period} ns. .param skew moves the WLA edges (both) against PCH (D1 sweep).",
             f".param tstop={tk + 2 * period + periods_after * period}n tphase={period}n tsae={tk + 2 * period}n",
             ".param skew=0"]
    e = EDGE
    waves = {
        "pch": f"0 {{vdd}} {tk + period:.4f}n {{vdd}} {tk + period + e:.4f}n 0 {tk + 4 * period:.4f}n 0 "
               f"{tk + 4 * period + e:.4f}n {{vdd}}",
        "wla": f"0 0 {{{tk + period:.4f}e-9+skew}} 0 {{{tk + period + e:.4f}e-9+skew}} {{vdd}} "
               f"{{{tk + 2 * period:.4f}e-9+skew}} {{vdd}} {{{tk + 2 * period + e:.4f}e-9+skew}} 0",
        "sae": f"0 0 {tk + 2 * period:.4f}n 0 {tk + 2 * period + e:.4f}n {{vdd}} {tk + 3 * period:.4f}n {{vdd}} "
               f"{tk + 3 * period + e:.4f}n 0",
        "out": f"0 0 {tk + 3 * period:.4f}n 0 {tk + 3 * period + e:.4f}n {{vdd}} {tk + 4 * period:.4f}n {{vdd}} "
               f"{tk + 4 * period + e:.4f}n 0",
        "we": "0 0",
    }
    for i in range(4):
        waves[f"a{i}"] = f"0 {{{(row >> i) & 1}*vdd}}"
    for i in range(WORD_BITS):
        waves[f"din{i}"] = "0 0"
    for net, body in waves.items():
        lines.append(f"vs_{net} s_{net} 0 pwl({body})")
        lines.append(f"rs_{net} s_{net} {net} {RSRC}")
    lines += hv_lines()
    return "\n".join(lines) + "\n"


def rowread_stim():
    """rowread: one read of row ROWREAD_ROW, ending one period after OUT."""
    return read_stim("rowread", ROWREAD_ROW, 3, "one read of")


def firstread_stim():
    """firstread: the first read after the core has idled in PCH, of word FIRSTREAD_ROW, ending with
    the OUT phase."""
    return read_stim("firstread", FIRSTREAD_ROW, 2, "the first read after idling in PCH, of")


IDLE_PERIOD = 5.0     # ns, CLK4 at 200 MHz
IDLE_RUNNING = 80     # periods of CLK4 before it stops


def idle_stim():
    """idle: reset, then CS low with CLK4 running for IDLE_RUNNING periods, then CLK4 stopped low."""
    T = IDLE_PERIOD
    clk = [(0.0, 1)]
    for p in range(IDLE_RUNNING):
        if p > 0:
            clk.append((p * T, 1))
        clk.append((p * T + T / 2, 0))
    lines = ["* stimulus 'idle' for sram16x16: GENERATED by tools/stimgen.py; do not edit by hand.",
             f"* reset until {1.25 * T} ns, CS low; CLK4 (T = {T} ns) runs until {IDLE_RUNNING * T - T / 2} ns, then stays low.",
             f"vs_clk4 s_clk4 0 pwl({pwl(clk)})", f"rs_clk4 s_clk4 clk4 {RSRC}",
             f"vs_rst_n s_rst_n 0 pwl({pwl([(0.0, 0), (1.25 * T, 1)])})", f"rs_rst_n s_rst_n rst_n {RSRC}",
             "* CS, WE, A and DIN low"]
    for net in ["cs", "we"] + [f"a{i}" for i in range(4)] + [f"din{i}" for i in range(WORD_BITS)]:
        lines.append(f"rs_{net} 0 {net} {RSRC}")
    lines += hv_lines()
    return "\n".join(lines) + "\n"


# hold: the inputs valid only inside the window that the datasheet states around the CLK4 falling
# edge that takes the request (setup before it, hold after it, from doc/runs/seq_sampling.txt at
# 0.9 V, worst corner); outside the window every input carries the wrong value (WE inverted, A and
# DIN complemented, CS low), so a sample taken outside it writes, reads or addresses the wrong word.
HOLD_SETUP_NS = 0.0     # WE, A, DIN: stated setup (ns before the edge; negative: after it)
HOLD_HOLD_NS = 0.8      # WE, A, DIN: stated hold (ns after the edge; negative: before it)
HOLD_CS_SETUP_NS = 0.6  # CS: the same (its hold 0.3 ns: a CS pulse from 0.6 to 0.1 ns before the edge
HOLD_CS_HOLD_NS = 0.3   # was not taken at ss_cold, 0.9 V; doc/design-notes.md)


def hold_seq():
    """A write, a read of it while WE rises and DIN and A move at the hold, a second word, and the
    first word read again (a read whose WE moved must not have written)."""
    w0, w1 = 0xA5C3, 0x3C5A
    return [("W", 5, w0), ("R", 5, w0), ("W", 10, w1), ("R", 10, w1), ("R", 5, w0)]


def hold_build():
    """benches/stim/hold.inc and hold.txt: the slots of build() (reset to 1.25 T, access k's PCH
    from t0 + 4 k T, T = 6.25 ns), but each access's CS, WE, A and DIN hold their values only from
    HOLD_SETUP_NS before to HOLD_HOLD_NS after the falling edge at tk + T/2 (CS from HOLD_CS_SETUP_NS
    before to HOLD_CS_HOLD_NS after it; each source edge starts there, as the CLK4 source's edge
    does)."""
    period = 6.25
    seq = hold_seq()
    t0, tend = slots(len(seq), period)
    data = clock_and_reset(period, tend)
    data["CS"] = [(0.0, 0)]
    first = seq[0]
    data["WE"] = [(0.0, 0 if first[0] == "W" else 1)]
    data.update({f"A{i}": [(0.0, ((first[1] ^ 0xF) >> i) & 1)] for i in range(4)})
    data.update({f"DIN{i}": [(0.0, ((first[2] ^ 0xFFFF) >> i) & 1)] for i in range(WORD_BITS)})
    for k, (op, addr, word) in enumerate(seq):
        te = t0 + 4 * k * period + period / 2
        ta, tb = te - HOLD_SETUP_NS, te + HOLD_HOLD_NS
        assert tb - ta >= 2 * EDGE, "the stated window is narrower than two source edges"
        data["CS"] += [(te - HOLD_CS_SETUP_NS, 1), (te + HOLD_CS_HOLD_NS, 0)]
        assert HOLD_CS_HOLD_NS + HOLD_CS_SETUP_NS >= 2 * EDGE, "CS's window is narrower than two edges"
        we = 1 if op == "W" else 0
        data["WE"] += [(ta, we), (tb, 1 - we)]
        for i in range(4):
            data[f"A{i}"] += [(ta, (addr >> i) & 1), (tb, ((addr ^ 0xF) >> i) & 1)]
        for i in range(WORD_BITS):
            data[f"DIN{i}"] += [(ta, (word >> i) & 1), (tb, ((word ^ 0xFFFF) >> i) & 1)]
    lines = ["* stimulus 'hold' for sram16x16: GENERATED by tools/stimgen.py; do not edit by hand.",
             f"* {len(seq)} accesses, CLK4 period T = {period} ns, first access's PCH at {t0} ns, end {tend} ns;",
             f"* WE, A and DIN valid from {HOLD_SETUP_NS} ns before to {HOLD_HOLD_NS} ns after each"
             f" sampling edge, CS from {HOLD_CS_SETUP_NS} ns before to {HOLD_CS_HOLD_NS} ns after; wrong outside.",
             "* Each input: PWL source behind 1 kohm with 100 ps edges; node names are the macro's pins.",
             f".param tstop={tend}n tphase={period}n"]
    return sources(lines, data), expected("hold", period, t0, seq)


def main(names):
    outdir = ROOT / "benches" / "stim"
    outdir.mkdir(exist_ok=True)
    for name in names or SEQS:
        inc, txt = build(name)
        (outdir / f"{name}.inc").write_text(inc)
        (outdir / f"{name}.txt").write_text(txt)
    for fname, lines in ics().items():
        (outdir / fname).write_text("\n".join(lines) + "\n")
    (outdir / "rowread.inc").write_text(rowread_stim())
    (outdir / "firstread.inc").write_text(firstread_stim())
    (outdir / "idle.inc").write_text(idle_stim())
    inc, txt = hold_build()
    (outdir / "hold.inc").write_text(inc)
    (outdir / "hold.txt").write_text(txt)
    _t0, tend = span("reset")
    (outdir / "reset_check.inc").write_text(reset_check(tend - SEQS["reset"][1]))   # one T before the end
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
