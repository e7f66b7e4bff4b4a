"""tools/seq_sample.py: edges, levels, the stimulus, one run's evaluation, the bisection's step and
the worst setup and hold."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import seq_sample as S  # noqa: E402

VDD = 0.9
DT = 10e-12


def ramp(t, t50, up):
    """A 100 ps edge centred on t50."""
    x = min(1.0, max(0.0, (t - (t50 - S.EDGE / 2)) / S.EDGE))
    return VDD * (x if up else 1 - x)


def wave(times, changes, v0):
    """Piecewise levels: changes [(t50, level)] from level v0, 100 ps edges."""
    out = []
    ch = sorted(changes)
    for t in times:
        v, val = v0, v0 * VDD
        for t50, lv in ch:
            if lv == v:
                continue
            if t < t50 - S.EDGE / 2:
                break
            val = ramp(t, t50, lv == 1)
            v = lv
        out.append(val)
    return out


def synthetic(offsets, captured, access, clk_delay=20e-12, skew=None):
    """A run's waveforms: CLK4 edges clk_delay after the source's, the inputs at their offsets
    (pin p skew[p] later), captured[k][pin] what each output holds after slot k's edge, access[k]
    whether WLA pulses."""
    skew = skew or {}
    n = int(S.T_STOP / DT) + 2
    t = [i * DT for i in range(n)]
    w = {"time": t}
    clk = []
    for k in range(int(S.T_STOP / S.TP) + 2):
        clk += [(k * S.TP + S.EDGE / 2 + clk_delay, 1), ((k + 0.5) * S.TP + S.EDGE / 2 + clk_delay, 0)]
    w["clk4"] = wave(t, clk, 0)
    e = S.edge_time
    cs = [(e(0) - S.CLEAN, 1), (e(3) + S.CLEAN, 0), (e(4) + offsets["cs rise"], 1),
          (e(4) + S.CS_END, 0), (e(5) - S.CLEAN, 1), (e(5) + offsets["cs fall"], 0)]
    w["cs"] = wave(t, cs, 0)
    for p in S.DATA_PINS:
        d = skew.get(p, 0.0)
        ch = [(e(0) + offsets["setup rise"] + d, 1), (e(1) + offsets["setup fall"] + d, 0),
              (e(2) + offsets["hold rise"] + d, 1), (e(3) + offsets["hold fall"] + d, 0),
              (e(4) - S.CLEAN, 1), (e(5) - S.CLEAN, 0)]
        w[p] = wave(t, ch, 0)
        w[S.OUT_OF[p]] = wave(t, [(e(k) + 1e-9, captured[k][p]) for k in range(S.SLOTS)], 0)
    wla = []
    for k in range(S.SLOTS):
        if access[k]:
            wla += [(e(k) + S.TP / 2 + 0.5e-9, 1), (e(k) + 1.5 * S.TP + 0.5e-9, 0)]
    w["wla"] = wave(t, wla, 0)
    return w


def all_(v):
    return {p: v for p in S.DATA_PINS}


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
    offs = dict(S.CLEAN_OFFSETS)
    offs["hold rise"] = 0.37e-9
    offs["cs fall"] = -0.21e-9
    text = S.stimulus(offs, VDD)

    def edges(prefix):
        line = next(x for x in text.splitlines() if x.startswith(prefix))
        pts = [float(x) for x in line[line.index("(") + 1:line.rindex(")")].split()]
        times, vals = pts[0::2], pts[1::2]
        return [((times[i] + times[i + 1]) / 2, vals[i + 1]) for i in range(1, len(times) - 1, 2)]

    d = edges("vsa2 ")
    assert d[2][0] == pytest.approx(S.edge_time(2) + 0.37e-9, abs=1e-15) and d[2][1] > 0
    c = edges("vscs ")
    assert c[-1][0] == pytest.approx(S.edge_time(5) - 0.21e-9, abs=1e-15) and c[-1][1] == 0


def test_evaluate_known_run():
    offs = {"setup rise": -0.2e-9, "setup fall": -0.2e-9, "hold rise": 0.6e-9, "hold fall": 0.6e-9,
            "cs rise": 0.5e-9, "cs fall": 0.6e-9}
    cap = [all_(1), all_(0), all_(0), all_(1), None, all_(0)]
    cap[1]["din3"] = 1                     # one bit kept 1: the data did not all take the fall
    cap[2]["a2"] = 1                       # one bit took the late rise: not every bit kept 0
    cap[4] = dict(cap[3])                  # slot 4: no access, the outputs keep slot 3's values
    w = synthetic(offs, cap, [1, 1, 1, 1, 0, 1], skew={"we": 30e-12})
    res, _, errors = S.evaluate(w, offs, VDD)
    assert errors == []
    assert res["setup rise"][0] and not res["setup rise"][1]
    assert not res["setup fall"][0] and not res["setup fall"][1]
    assert not res["hold rise"][0] and not res["hold rise"][1]
    assert res["hold fall"][1] and not res["hold fall"][0]
    assert not res["cs rise"][0] and res["cs rise"][1]        # late CS: no access, old kept
    assert not res["cs fall"][0] and res["cs fall"][1]        # late fall: the access runs
    # pin offsets: the input's 50 % less CLK4's (20 ps late); WE 30 ps later than the rest
    assert res["setup rise"][2] == pytest.approx(-0.22e-9, abs=2e-12)
    assert res["setup rise"][3] == pytest.approx(-0.19e-9, abs=2e-12)
    assert res["cs fall"][2] == pytest.approx(0.58e-9, abs=2e-12)


def test_evaluate_flags_data_taken_without_access():
    offs = dict(S.CLEAN_OFFSETS)
    offs["cs rise"] = 0.5e-9
    cap = [all_(1), all_(0), all_(1), all_(0), all_(1), all_(0)]   # slot 4 moved, WLA did not rise
    w = synthetic(offs, cap, [1, 1, 1, 1, 0, 1])
    _, _, errors = S.evaluate(w, offs, VDD)
    assert any("moved without an access" in e for e in errors)


def test_bisect_step_directions():
    # a setup probe that took the new value: lo moves up; a hold probe that kept the old: hi down
    assert S.bisect_step("setup rise", (True, False), 0.3, 0.0, 1.0) == (0.3, 1.0)
    assert S.bisect_step("setup rise", (False, True), 0.3, 0.0, 1.0) == (0.0, 0.3)
    assert S.bisect_step("hold fall", (False, True), 0.3, 0.0, 1.0) == (0.0, 0.3)
    assert S.bisect_step("hold fall", (False, False), 0.3, 0.0, 1.0) == (0.3, 1.0)
    assert S.bisect_step("cs fall", (True, False), 0.3, 0.0, 1.0) == (0.3, 1.0)


def _summary(a, b):
    claim = {p: (True, False, -0.5e-9, -0.4e-9, 0.0) for p in S.PROBES}
    claim["setup rise"] = (True, False, a, a + 0.05e-9, 0.0)
    claim["setup fall"] = (True, False, b, b + 0.05e-9, 0.0)
    claim["hold rise"] = (False, True, 0.6e-9, 0.7e-9, 0.0)
    claim["hold fall"] = (False, True, 0.5e-9, 0.9e-9, 0.0)
    cs_hi = {"cs rise": (False, True, -0.1e-9, -0.1e-9, 0.0), "cs fall": (False, True, -0.2e-9, -0.2e-9, 0.0)}
    return S.summarize(claim, cs_hi, {}, 0.0, 1, 8e-12)["groups"]


@pytest.mark.parametrize("a,b", [(-0.1e-9, 0.2e-9), (0.2e-9, -0.1e-9)])
def test_summarize_takes_the_worst(a, b):
    g = _summary(a, b)
    s, sd, h, hd = g["WE, A, DIN"]
    assert s == pytest.approx(0.1e-9) and sd == ("rise" if a < b else "fall")
    assert h == pytest.approx(0.9e-9) and hd == "fall"
    s, sd, h, hd = g["CS"]
    assert s == pytest.approx(0.5e-9) and h == pytest.approx(-0.1e-9) and hd == "rise"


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
