"""tools/seq_sample.py: edges, levels, the stimulus, one run's evaluation and the worst setup and hold."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import seq_sample as S  # noqa: E402

VDD = 0.9
DT = 10e-12


def ramp(t, t50, rising, vdd=VDD, edge=S.EDGE):
    """A 100 ps edge centred on t50."""
    x = (t - (t50 - edge / 2)) / edge
    x = min(1.0, max(0.0, x))
    return vdd * (x if rising else 1 - x)


def wave(times, changes, v0):
    """Piecewise levels: changes [(t50, level)] from level v0, 100 ps edges."""
    out = []
    for t in times:
        v = v0
        val = v0 * VDD
        for t50, lv in sorted(changes):
            if lv == v:
                continue
            if t < t50 - S.EDGE / 2:
                break
            val = ramp(t, t50, lv == 1)
            v = lv
        out.append(val)
    return out


def synthetic(offsets, captured, access, clk_delay=20e-12):
    """A run's waveforms: CLK4 edges clk_delay after the source's, inputs at their offsets,
    captured[k][pin] the value each output holds after slot k's edge, access[k] WLA's pulse."""
    n = int(S.T_STOP / DT) + 2
    t = [i * DT for i in range(n)]
    w = {"time": t}
    clk = []
    for k in range(int(S.T_STOP / S.TP) + 2):
        clk += [(k * S.TP + S.EDGE / 2 + clk_delay, 1), ((k + 0.5) * S.TP + S.EDGE / 2 + clk_delay, 0)]
    w["clk4"] = wave(t, clk, 0)
    e = S.edge_time
    cs = [(e(0) - S.CLEAN, 1), (e(1) + S.CLEAN, 0), (e(2) + offsets[("cs", "rise")], 1),
          (e(2) + S.CS_END, 0), (e(3) - S.CLEAN, 1), (e(3) + offsets[("cs", "fall")], 0)]
    w["cs"] = wave(t, cs, 0)
    for p in S.DATA_PINS:
        ch = [(e(0) + offsets[(p, "rise")], 1), (e(1) + offsets[(p, "fall")], 0),
              (e(2) - S.CLEAN, 1), (e(3) - S.CLEAN, 0)]
        w[p] = wave(t, ch, 0)
        outs = [(e(k) + 1e-9, captured[k][p]) for k in range(S.SLOTS)]
        w[S.OUT_OF[p]] = wave(t, outs, 0)
    wla = []
    for k in range(S.SLOTS):
        if access[k]:
            wla += [(e(k) + S.TP / 2 + 0.5e-9, 1), (e(k) + 1.5 * S.TP + 0.5e-9, 0)]
    w["wla"] = wave(t, wla, 0)
    return w


def offsets_all(value):
    return {p: value for p in S.PROBES}


def test_crossing_known_and_direction():
    t = [i * 1e-10 for i in range(11)]
    v = [0.09 * i for i in range(11)]                       # 0 .. 0.9 V over 1 ns
    assert S.crossing(t, v, 0.45, 0, 1e-9) == pytest.approx(0.5e-9, abs=1e-15)
    assert S.crossing(t, v, 0.45, 0, 1e-9, rising=False) is None
    assert S.crossing(t, v, 0.45, 0.6e-9, 1e-9) is None    # outside the window
    down = list(reversed(v))
    assert S.crossing(t, down, 0.18, 0, 1e-9, rising=False) == pytest.approx(0.8e-9, abs=1e-15)


def test_level_bands():
    assert S.level(0.85, VDD) == 1
    assert S.level(0.05, VDD) == 0
    assert S.level(0.45, VDD) is None
    assert S.level(0.80, VDD) is None                      # 0.89 of VDD: not within 10 %


def test_stimulus_places_each_offset():
    offs = offsets_all(0.0)
    offs[("a2", "rise")] = 0.37e-9
    offs[("cs", "fall")] = -0.21e-9
    text = S.stimulus(offs, VDD)
    line = next(x for x in text.splitlines() if x.startswith("vsa2 "))
    pts = [float(x) for x in line[line.index("(") + 1:line.rindex(")")].split()]
    times = pts[0::2]
    # the rise in slot 0: its edge is centred on the slot's edge plus the offset
    mid = (times[1] + times[2]) / 2
    assert mid == pytest.approx(S.edge_time(0) + 0.37e-9, abs=1e-15)
    line = next(x for x in text.splitlines() if x.startswith("vscs "))
    pts = [float(x) for x in line[line.index("(") + 1:line.rindex(")")].split()]
    times, vals = pts[0::2], pts[1::2]
    last_fall = (times[-2] + times[-1]) / 2
    assert vals[-1] == 0 and last_fall == pytest.approx(S.edge_time(3) - 0.21e-9, abs=1e-15)


def test_evaluate_known_run():
    offs = offsets_all(-0.2e-9)
    offs[("we", "rise")] = 0.3e-9          # too late: WEQ keeps 0 in slot 0
    offs[("din3", "fall")] = 0.4e-9        # too late: DINQ3 keeps 1 in slot 1
    offs[("cs", "rise")] = 0.5e-9          # too late: no access in slot 2
    offs[("cs", "fall")] = 0.6e-9          # after the edge: the access runs in slot 3
    cap0 = {p: 1 for p in S.DATA_PINS}
    cap0["we"] = 0
    cap1 = {p: 0 for p in S.DATA_PINS}
    cap1["din3"] = 1
    cap2 = dict(cap1)                      # no access: outputs keep slot 1's values
    cap3 = {p: 0 for p in S.DATA_PINS}     # access with data 0
    w = synthetic(offs, [cap0, cap1, cap2, cap3], [1, 1, 0, 1])
    res, _, errors = S.evaluate(w, offs, VDD)
    assert errors == []
    assert res[("a1", "rise")][0] and not res[("a1", "rise")][1]
    assert not res[("we", "rise")][0] and res[("we", "rise")][1]
    assert not res[("din3", "fall")][0] and res[("din3", "fall")][1]
    assert not res[("cs", "rise")][0] and res[("cs", "rise")][1]
    assert not res[("cs", "fall")][0] and res[("cs", "fall")][1]
    # pin offsets: the input's 50 % less CLK4's (20 ps late): +0.3 ns - 20 ps
    assert res[("we", "rise")][2] == pytest.approx(0.28e-9, abs=2e-12)
    assert res[("a1", "rise")][2] == pytest.approx(-0.22e-9, abs=2e-12)


def test_evaluate_flags_data_taken_without_access():
    offs = offsets_all(-0.2e-9)
    offs[("cs", "rise")] = 0.5e-9
    cap0 = {p: 1 for p in S.DATA_PINS}
    cap1 = {p: 0 for p in S.DATA_PINS}
    cap2 = {p: 1 for p in S.DATA_PINS}     # data moved although WLA did not rise
    cap3 = {p: 0 for p in S.DATA_PINS}
    w = synthetic(offs, [cap0, cap1, cap2, cap3], [1, 1, 0, 1])
    _, _, errors = S.evaluate(w, offs, VDD)
    assert any("moved without an access" in e for e in errors)


def test_collapse_needs_every_bit():
    res = {p: (True, False, -0.30e-9) for p in S.PROBES}
    res[("din9", "rise")] = (False, True, -0.28e-9)
    res[("a1", "fall")] = (True, False, -0.35e-9)
    g = S.collapse(res)
    assert not g[("DIN", "rise")][0] and g[("DIN", "fall")][0]
    assert g[("A", "fall")][2] == pytest.approx(-0.35e-9) and g[("A", "fall")][3] == pytest.approx(-0.30e-9)
    assert S.expand({p: 0.1e-9 * i for i, p in enumerate(S.GPROBES)})[("din4", "fall")] == pytest.approx(0.5e-9)


def _summary(lo_rise, lo_fall):
    res_lo = {p: (True, False, -0.5e-9, -0.5e-9) for p in S.GPROBES}
    res_hi = {p: (False, True, 0.5e-9, 0.5e-9) for p in S.GPROBES}
    res_lo[("WE", "rise")] = (True, False, lo_rise, lo_rise)
    res_lo[("WE", "fall")] = (True, False, lo_fall, lo_fall)
    res_hi[("A", "fall")] = (False, True, 0.7e-9, 0.9e-9)
    return S.summarize(res_lo, res_hi, {}, 0.0, 1, 8e-12)["groups"]


@pytest.mark.parametrize("lo_rise,lo_fall", [(-0.1e-9, 0.2e-9), (0.2e-9, -0.1e-9)])
def test_summarize_takes_the_worst(lo_rise, lo_fall):
    g = _summary(lo_rise, lo_fall)
    assert g["WE"][0] == pytest.approx(0.1e-9)
    assert g["WE"][1] == ("rise" if lo_rise < lo_fall else "fall")
    assert g["A"][2] == pytest.approx(0.9e-9) and g["A"][3] == "fall"
    assert g["DIN"][0] == pytest.approx(0.5e-9) and g["DIN"][2] == pytest.approx(0.5e-9)


def test_read_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(S.SampleError):
        S.read_wrdata(str(tmp_path / "none.txt"))
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(clk4) v(cs)\n0 0 0\n1e-9 0.9\n")
    with pytest.raises(S.SampleError):
        S.read_wrdata(str(bad))
    short = tmp_path / "short.txt"                         # a run that stopped at 50 ns
    short.write_text("time v(clk4)\n" + "".join(f"{i * 0.25e-9} 0\n" for i in range(200)))
    with pytest.raises(S.SampleError):
        S.read_wrdata(str(short))
    nan = tmp_path / "nan.txt"
    nan.write_text("time v(clk4)\n" + "".join(f"{i * 1e-9} x\n" for i in range(200)))
    with pytest.raises(S.SampleError):
        S.read_wrdata(str(nan))
