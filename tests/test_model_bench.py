"""tools/model_bench.py: the figure, the parsing of the decks' output and the parameter fits.

Known answers:
- model_core_known: the core deck's 16 columns of a read of A5C3 with the high line at 0.87 V
  (even columns) or 0.67 V (odd) and the low line at -0.16 V: V(BL) - V(BLB) is +(high + 0.16) where
  the bit is 1 and -(high + 0.16) where it is 0; mean |.| = 0.93 V.
- model_array_caps: BL0 touches 2.0 + 0.3 + 1.0 fF, WL0 0.3 + 0.5 fF, CVSS0 4.4 fF; the bitcell's
  100 fF lies outside sram_array and must not count.
- the read-current fit recovers the parameters of a synthetic cell exactly.
Missing or garbled input (a column left out, a nan, no extracted array, no xarr in the core) must
raise BenchError.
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


def test_periph_replaces_array_and_columns():
    c = [30e-15] * 16
    text = mb.periph_subckt(c, c, 0.25e-3)
    assert ".subckt sram_periph " in text
    assert "sram_array" not in text and "sram_col" not in text
    assert text.count("sram_precharge") == 16 and text.count("sram_senseamp") == 16
    assert "Iinj VSS CVSS9" in text
    core = mb.core_text()
    with pytest.raises(mb.BenchError):
        mb.periph_subckt(c, c, 0.25e-3, core.replace("\nxarr ", "\n* xarr "))


def test_core_wire():
    assert mb.core_wire("BL0") > 0
    with pytest.raises(mb.BenchError):
        mb.core_wire("NO_SUCH_NET")


def test_tagged_keeps_last_and_rejects_text():
    out = "x: a 1\nx: a 2 3\nother: a 9\n"
    assert mb.tagged(out, "x") == {"a": [2.0, 3.0]}
    with pytest.raises(mb.BenchError):
        mb.tagged("x: a one\n", "x")
    with pytest.raises(mb.BenchError):
        mb.tagged("x: bl_blb_v 2.5 0.1 0.2\n", "x")
