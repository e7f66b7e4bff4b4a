"""tools/model_bench.py: the figure, the parsing of the decks' output and the parameter fits.

Known answers:
- model_core_known: the core deck's 16 columns of a read of A5C3 with the high line at 0.87 V
  (even columns) or 0.67 V (odd) and the low line at -0.16 V: V(BL) - V(BLB) is +(high + 0.16) where
  the bit is 1 and -(high + 0.16) where it is 0; mean |.| = 0.93 V.
- model_array_caps: BL0 touches 2.0 + 0.3 + 1.0 fF, WL0 0.3 + 0.5 fF, CVSS0 4.4 fF; the bitcell's
  100 fF lies outside sram_array and must not count.
- the read-current fit recovers the parameters of a synthetic cell exactly; so does the fit of the
  read current against the wordline level.
- mid-read: 16 columns ramping linearly from 1 to 3 ns reach 40 % of their mean at 1.8 ns, in
  either column order, and a bump before the ramp does not move it; the cell-ground error is
  |model - transistors| in either order.
- B's leakage law through two drifts (e-fold over 50 mV), constant when it does not rise with
  depth; assist_fit recovers C_B, C_X and the law from a waveform integrated with known ones.
Missing or garbled input (a column left out, a nan, no extracted array, no xarr in the core, a
waveform whose time runs backwards, no crossing, a periph waveform too short for the fit or a
plate A that did not fall) must raise BenchError.
"""
import math
import os
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import model_bench as mb  # noqa: E402

WORD = 0xA5C3


def core(name):
    return mb.tagged((CASES / name / "core_read.log").read_text(), "core")


def test_core_differential_known():
    d = mb.core_differential(core("model_core_known"))
    for c in range(16):
        high = 0.87 if c % 2 == 0 else 0.67
        sign = 1 if (WORD >> c) & 1 else -1
        assert d[c] == pytest.approx(sign * (high + 0.16), abs=1e-12)
    assert sum(abs(x) for x in d) / 16 == pytest.approx(0.93, abs=1e-12)


def test_core_missing_column_fails():
    with pytest.raises(mb.BenchError):
        mb.core_differential(core("model_core_missing"))


def test_core_garbled_fails():
    with pytest.raises(mb.BenchError):
        core("model_core_garbled")


def test_error_pct_known_and_sign():
    trans = mb.core_differential(core("model_core_known"))
    # 5 % too large everywhere: 5 %; the same error in either direction gives the same figure
    assert mb.error_pct([1.05 * t for t in trans], trans) == pytest.approx(5.0, abs=1e-9)
    assert mb.error_pct([0.95 * t for t in trans], trans) == pytest.approx(5.0, abs=1e-9)
    # a column of the wrong sign counts its whole difference: every sign wrong is 200 %
    assert mb.error_pct([-t for t in trans], trans) == pytest.approx(200.0, abs=1e-9)
    # relative to the transistors, not to the model: 2x the transistors is 100 %, half is 50 %
    assert mb.error_pct([2 * t for t in trans], trans) == pytest.approx(100.0, abs=1e-9)
    assert mb.error_pct([0.5 * t for t in trans], trans) == pytest.approx(50.0, abs=1e-9)
    with pytest.raises(mb.BenchError):
        mb.error_pct(trans[:15], trans)
    with pytest.raises(mb.BenchError):
        mb.error_pct(trans, [0.0] * 16)


def test_extracted_wires_known():
    w = mb.extracted_wires(str(CASES / "model_array_caps" / "cells.spice"))
    assert w["BL0"] == pytest.approx(3.3e-15, rel=1e-9)
    assert w["WL0"] == pytest.approx(0.8e-15, rel=1e-9)
    assert w["CVSS0"] == pytest.approx(4.4e-15, rel=1e-9)
    assert w["BLB0"] == pytest.approx(1.0e-15, rel=1e-9)


def test_extracted_wires_missing_fails(tmp_path):
    f = tmp_path / "cells.spice"
    f.write_text(".subckt sram_bitcell BL BLB WL VDD CVSS VSS\nC1 BL VSS 1f\n.ends\n")
    with pytest.raises(mb.BenchError):
        mb.extracted_wires(str(f))


def test_spice_num():
    assert mb.spice_num("59f") == pytest.approx(59e-15)
    assert mb.spice_num("1.5e-15") == pytest.approx(1.5e-15)
    assert mb.spice_num("2.0u") == pytest.approx(2e-6)
    with pytest.raises(mb.BenchError):
        mb.spice_num("1.5x")
    with pytest.raises(mb.BenchError):
        mb.spice_num("abc")


def test_fit_read_recovers_known_cell():
    i_rd, k_cg, v_k, lcg, vdd = 17e-6, 6.0, 0.21, 0.2, 0.9
    v0 = np.arange(vdd, -1e-9, -0.005)
    v1 = np.arange(vdd, -lcg - 1e-9, -0.005)
    rd0 = np.stack([v0, i_rd * (1 - np.exp(-v0 / v_k))], axis=1)
    rd1 = np.stack([v1, i_rd * (1 + k_cg * lcg) * (1 - np.exp(-(v1 + lcg) / v_k))], axis=1)
    f_i, f_k, f_v, rms = mb.fit_read(rd0, rd1, lcg)
    assert f_i == pytest.approx(i_rd, rel=1e-3)
    assert f_k == pytest.approx(k_cg, rel=1e-3)
    assert f_v == pytest.approx(v_k, abs=1e-3)
    assert rms < 1e-9
    # the two sweeps swapped (lowering read as a smaller current) must not give the same cell
    g_i, g_k, _, _ = mb.fit_read(rd1, rd0, lcg)
    assert abs(g_k - k_cg) > 1.0


def test_background_is_the_rowread_preset():
    lines, words = mb.background()
    assert len(lines) == 256
    assert words[9] == WORD
    assert all(words[r] == WORD ^ 0xFFFF for r in range(16) if r != 9)


def test_periph_replaces_array_keeps_columns():
    c = [30e-15] * 16
    text = mb.periph_subckt(c, c, 0.25e-3)
    assert ".subckt sram_periph " in text
    assert "sram_array" not in text
    assert text.count(" sram_col\n") == 16
    assert "Iinj VSS CVSS9" in text
    core = mb.core_text()
    with pytest.raises(mb.BenchError):
        mb.periph_subckt(c, c, 0.25e-3, core.replace("\nxarr ", "\n* xarr "))


def test_tagged_keeps_last_and_rejects_text():
    out = "x: a 1\nx: a 2 3\nother: a 9\n"
    assert mb.tagged(out, "x") == {"a": [2.0, 3.0]}
    with pytest.raises(mb.BenchError):
        mb.tagged("x: a one\n", "x")
    with pytest.raises(mb.BenchError):
        mb.tagged("x: bl_blb_v 2.5 0.1 0.2\n", "x")


# ---- the mid-read figure and the cell ground (bl_diff_mid_error_pct, cvss_error_mv) ----

def ramp_wave(order=1):
    """16 columns ramping linearly from 0 at 1 ns to +-(0.5 + 0.05 c) V at 3 ns, flat after; points
    every 10 ps from 0 to 4 ns. The mean |d| is 0.875 V from 3 ns on."""
    t = np.arange(0, 401) * 1e-11
    ramp = np.clip((t - 1e-9) / 2e-9, 0.0, 1.0)
    amp = np.array([(0.5 + 0.05 * c) * (1 if (WORD >> c) & 1 else -1) for c in range(16)])[::order]
    return t, ramp[:, None] * amp[None, :]


def test_mid_time_known_answer_and_column_order():
    for order in (1, -1):
        t, d = ramp_wave(order)
        # 40 % of the final mean is reached 40 % into the ramp: 1 + 0.4 x 2 = 1.8 ns
        assert mb.mid_time(t, d, 3.5e-9) == pytest.approx(1.8e-9, abs=1e-13)
        assert mb.mid_time(t, d, 3.5e-9, frac=0.2) == pytest.approx(1.4e-9, abs=1e-13)
    # the end time inside the ramp: at 2 ns the ramp is half way, 40 % of that is 20 % of the
    # ramp, reached at 1.4 ns
    assert mb.mid_time(t, d, 2e-9) == pytest.approx(1.4e-9, abs=1e-13)


def test_mid_time_takes_the_last_rise_before_the_end():
    t, d = ramp_wave()
    d = d.copy()
    # a bump to the final value at 0.5 ns, back to zero by 0.7 ns: the crossing is still 1.8 ns
    bump = (t > 0.45e-9) & (t < 0.65e-9)
    d[bump] = d[-1]
    assert mb.mid_time(t, d, 3.5e-9) == pytest.approx(1.8e-9, abs=1e-13)


def test_mid_time_fails_without_a_crossing_or_signal():
    t, d = ramp_wave()
    with pytest.raises(mb.BenchError):
        mb.mid_time(t, d + 0.8, 3.5e-9)          # never under 40 %
    with pytest.raises(mb.BenchError):
        mb.mid_time(t, 0.0 * d, 3.5e-9)          # nothing to compare
    with pytest.raises(mb.BenchError):
        mb.mid_time(t, d, 5e-9)                  # the end outside the waveform


def test_at_time_interpolates_each_column():
    t, d = ramp_wave()
    v = mb.at_time(t, d, 2.005e-9)               # between two points: half of each column
    for c in range(16):
        assert v[c] == pytest.approx(0.5025 * d[-1, c], rel=1e-9)
    with pytest.raises(mb.BenchError):
        mb.at_time(t, d, -1e-12)


def test_mid_error_is_the_same_figure_at_t_mid():
    t, d = ramp_wave()
    tm = mb.mid_time(t, d, 3.5e-9)
    trans = mb.at_time(t, d, tm)
    # a model 30 % fast mid-read: 30 %, whichever side is larger
    assert mb.error_pct([1.3 * x for x in trans], trans) == pytest.approx(30.0, abs=1e-9)
    assert mb.error_pct([0.7 * x for x in trans], trans) == pytest.approx(30.0, abs=1e-9)


def test_load_wave_reads_and_rejects(tmp_path):
    t, d = ramp_wave()
    good = tmp_path / "core_wave.txt"
    np.savetxt(good, np.column_stack([t, d]))
    tt, dd = mb.load_wave(good)
    assert tt[-1] == pytest.approx(4e-9) and dd.shape == (401, 16)
    assert dd[-1, 15] == pytest.approx(d[-1, 15])
    with pytest.raises(mb.BenchError):
        mb.load_wave(tmp_path / "absent.txt")
    short = tmp_path / "short.txt"
    np.savetxt(short, np.column_stack([t, d[:, :15]]))       # a column left out
    with pytest.raises(mb.BenchError):
        mb.load_wave(short)
    nan = tmp_path / "nan.txt"
    dn = d.copy()
    dn[200, 3] = np.nan
    np.savetxt(nan, np.column_stack([t, dn]))
    with pytest.raises(mb.BenchError):
        mb.load_wave(nan)
    back = tmp_path / "back.txt"
    np.savetxt(back, np.column_stack([t[::-1], d]))          # time runs backwards
    with pytest.raises(mb.BenchError):
        mb.load_wave(back)
    text = tmp_path / "text.txt"
    text.write_text("time d0\n" + "1 2\n" * 30)
    with pytest.raises(mb.BenchError):
        mb.load_wave(text)


def test_model_wave_parses_ns_and_mv():
    lines = [f"model: wave {20.0 + 0.02 * k:.4f} " + " ".join(f"{10.0 * k + c:.3f}" for c in range(16))
             for k in range(30)]
    t, d = mb.model_wave("tb: start\n" + "\n".join(lines) + "\nmodel: read 9 25.6\n")
    assert t[1] == pytest.approx(20.02e-9) and d[2, 5] == pytest.approx(0.025)
    with pytest.raises(mb.BenchError):
        mb.model_wave("\n".join(lines[:10]))                 # too few
    with pytest.raises(mb.BenchError):
        mb.model_wave("\n".join(lines + ["model: wave 21.0 1 2 3"]))
    with pytest.raises(mb.BenchError):
        mb.model_wave("\n".join(lines + ["model: wave 21.0" + " nan" * 16]))
    with pytest.raises(mb.BenchError):
        mb.model_wave("\n".join(lines[::-1]))                # time does not rise


def test_ground_error_both_orders():
    assert mb.ground_error_mv(-145.4, -149.4) == pytest.approx(4.0, abs=1e-9)
    assert mb.ground_error_mv(-149.4, -145.4) == pytest.approx(4.0, abs=1e-9)
    assert mb.ground_error_mv(-140.0, -160.0) == pytest.approx(20.0, abs=1e-9)   # not 300, not 10
    with pytest.raises(mb.BenchError):
        mb.ground_error_mv(float("nan"), -149.4)


def test_fit_wordline_recovers_known_cell():
    vdd, vt, alpha = 0.9, 0.41, 1.5
    v = np.arange(0, vdd + 1e-9, 0.005)
    i = 17e-6 * np.where(v > vt, np.clip((v - vt) / (vdd - vt), 0, None) ** alpha, 0.0)
    f_vt, f_a, rms = mb.fit_wordline(np.stack([v, i], axis=1), vdd)
    assert f_vt == pytest.approx(vt, abs=0.003)
    assert f_a == pytest.approx(alpha, rel=0.01)
    assert rms < 1e-3
    with pytest.raises(mb.BenchError):
        mb.fit_wordline(np.stack([v, 0 * i], axis=1), vdd)    # no current
    with pytest.raises(mb.BenchError):
        mb.fit_wordline(np.stack([v[:50], i[:50]], axis=1), vdd)   # stops short of VDD


def test_leak_law_known_and_constant():
    # 1 uA at -0.15 V and e times that at -0.20 V: V_L = 50 mV
    v_l = mb.leak_law(1e-6, -0.15, math.e * 1e-6, -0.20)
    assert v_l == pytest.approx(0.05, rel=1e-12)
    assert float(mb.leak_current(-0.20, 1e-6, -0.15, v_l)) == pytest.approx(math.e * 1e-6, rel=1e-12)
    # no rise with depth, or a drift that is not positive: a constant leakage
    assert mb.leak_law(1e-6, -0.15, 0.5e-6, -0.20) == 0.0
    assert mb.leak_law(-1e-9, -0.15, 1e-6, -0.20) == 0.0
    assert float(mb.leak_current(-0.3, 2e-7, -0.15, 0.0)) == pytest.approx(2e-7)


def test_leak_law_rejects_garbled():
    with pytest.raises(mb.BenchError):
        mb.leak_law(float("nan"), -0.15, 1e-6, -0.2)
    with pytest.raises(mb.BenchError):
        mb.leak_law(1e-6, -0.20, 2e-6, -0.15)   # the "deeper" drift is the shallower one


def synthetic_periph(c_b=0.5e-12, c_x=2.2e-12, i_s=1e-6, v_s=-0.15, v_l=0.055, va0=1.32):
    """B and plate A of periph.sp, integrated from the node-B equation with a known leakage law:
    plate A falls linearly from 19.2 to 19.6 ns, 0.25 mA is injected from 22.3 to 23.31 ns."""
    dt = 1e-12
    t = np.arange(18.8e-9, 26.5e-9, dt)
    va = np.clip(va0 * (19.6e-9 - t) / 0.4e-9, 0.0, va0)
    vb = np.zeros_like(t)
    for k in range(1, len(t)):
        inj = 0.25e-3 if 22.3e-9 <= t[k] < 23.31e-9 else 0.0
        leak = float(mb.leak_current(vb[k - 1], i_s, v_s, v_l)) if vb[k - 1] < 0 else 0.0
        vb[k] = vb[k - 1] + (c_b * (va[k] - va[k - 1]) + (inj + leak) * dt) / (c_b + c_x)
    at = lambda x, tt: float(np.interp(tt, t, x))
    a = (va0, at(va, 22.25e-9), at(va, 24.4e-9), at(va, 24.9e-9))
    b = (0.0, at(vb, 22.25e-9), at(vb, 24.4e-9), at(vb, 24.9e-9))
    return t, vb, va, a, b


def test_assist_fit_recovers_known_capacitances_and_leakage():
    t, vb, va, a, b = synthetic_periph()
    fit = mb.assist_fit(t, vb, va, 0.25e-3 * 1.01e-9, 18.8e-9, 19.6e-9, a, b)
    assert fit["c_b"] == pytest.approx(0.5e-12, rel=5e-3)
    assert fit["c_x"] == pytest.approx(2.2e-12, rel=5e-3)
    assert fit["v_l"] == pytest.approx(0.055, rel=2e-2)
    for v in (-0.15, -0.25):
        i = float(mb.leak_current(v, fit["i_b"], fit["v_b"], fit["v_l"]))
        assert i == pytest.approx(float(mb.leak_current(v, 1e-6, -0.15, 0.055)), rel=2e-2)
    # the uncorrected ratio (B's level at 22.25 ns) is the shallower one: the leakage was taken out
    assert fit["dv_fall"] > 0.001


def test_assist_fit_rejects_short_waveform_and_no_fall():
    t, vb, va, a, b = synthetic_periph()
    cut = t < 24.0e-9
    with pytest.raises(mb.BenchError):
        mb.assist_fit(t[cut], vb[cut], va[cut], 0.25e-3 * 1.01e-9, 18.8e-9, 19.6e-9, a, b)
    with pytest.raises(mb.BenchError):
        mb.assist_fit(t, vb, va, 0.25e-3 * 1.01e-9, 18.8e-9, 19.6e-9, (1.32, 1.0, 1.0, 1.0), b)


def test_assist_fit_no_deep_drift_while_plate_a_still_falls():
    # plate A still 10 mV above its final level at 22.2 ns: no deep drift, a constant leakage
    t, vb, va, a, b = synthetic_periph()
    va = va + 0.02 * np.clip((22.25e-9 - t) / 0.1e-9, 0.0, 1.0) * (t > 19.6e-9)
    a = (a[0], float(np.interp(22.25e-9, t, va)), a[2], a[3])
    fit = mb.assist_fit(t, vb, va, 0.25e-3 * 1.01e-9, 18.8e-9, 19.6e-9, a, b)
    assert fit["v_l"] == 0.0 and math.isnan(fit["i_d"])
