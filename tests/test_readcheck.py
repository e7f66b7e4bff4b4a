"""Tests of tools/readcheck.py (bit errors and data-out delay) on waveforms with known answers."""
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import readcheck  # noqa: E402

T = 6.25e-9
T0 = 12.5e-9
VDD = 0.9


def expect_file(tmp_path, accesses):
    lines = ["period_ns 6.25", "t0_ns 12.5", f"accesses {len(accesses)}"]
    lines += [f"{k} {op} {a} {w:04X}" for k, (op, a, w) in enumerate(accesses)]
    p = tmp_path / "exp.txt"
    p.write_text("\n".join(lines) + "\n")
    return p


def table(tmp_path, accesses, delays, wrong=()):
    """A wrdata-style table: each read k's DOUT bits ramp (100 ps) to the expected word, reaching
    the 10 % band `delays[k]` after the WLA 50 % crossing; bits in `wrong` (k, bit) go the other way."""
    t = np.arange(0, T0 + 4 * len(accesses) * T + 2 * T, 10e-12)
    wla = np.zeros_like(t)
    dout = np.zeros((16, len(t)))
    prev = 0
    for k, (op, _a, w) in enumerate(accesses):
        tk = T0 + 4 * k * T
        wla += VDD * np.clip((t - (tk + T)) / 100e-12, 0, 1) * (t < tk + 2 * T)
        if op != "R":
            continue
        t_wla = tk + T + 50e-12
        for b in range(16):
            want = (w >> b) & 1
            if (k, b) in wrong:
                want ^= 1
            old = (prev >> b) & 1
            # linear 100 ps ramp old -> want, crossing the 10 % band exactly delays[k] after t_wla
            t_end = t_wla + delays[k] + 10e-12   # 90 % of a 100 ps ramp is reached 10 ps before its end
            ramp = np.clip((t - (t_end - 100e-12)) / 100e-12, 0, 1)
            v = VDD * (old + (want - old) * ramp)
            sel = t >= tk
            dout[b][sel] = v[sel]
        prev = w
    cols = [t, np.full_like(t, VDD), t, wla]
    for b in range(16):
        cols += [t, dout[b]]
    p = tmp_path / "tab.txt"
    np.savetxt(p, np.column_stack(cols))
    return p


def run(tmp_path, accesses, delays, wrong=(), extra=()):
    e = expect_file(tmp_path, accesses)
    tb = table(tmp_path, accesses, delays, wrong)
    return readcheck.main(["x", "--table", str(tb), "--expect", str(e), "--delay", *extra])


ACC = [("W", 0, 0xA5C3), ("R", 0, 0xA5C3), ("R", 15, 0x5A3C)]


def test_known_delay_and_no_errors(tmp_path, capsys):
    assert run(tmp_path, ACC, {1: 3.0e-9, 2: 3.0e-9}) == 0
    out = capsys.readouterr().out
    assert "bit_errors = 0" in out
    t = float(out.split("t_dout_ns =")[1])
    assert abs(t - 3.0) < 0.02          # a factor of 2 or a swapped edge is far outside


@pytest.mark.parametrize("d1,d2", [(2.0e-9, 4.5e-9), (4.5e-9, 2.0e-9)])
def test_worst_read_either_order(tmp_path, capsys, d1, d2):
    assert run(tmp_path, ACC, {1: d1, 2: d2}) == 0
    t = float(capsys.readouterr().out.split("t_dout_ns =")[1])
    assert abs(t - 4.5) < 0.02


def test_counts_wrong_bits(tmp_path, capsys):
    assert run(tmp_path, ACC, {1: 3e-9, 2: 3e-9}, wrong={(1, 3), (2, 15)}) == 0
    assert "bit_errors = 2" in capsys.readouterr().out


def test_missing_table_fails(tmp_path, capsys):
    e = expect_file(tmp_path, ACC)
    assert readcheck.main(["x", "--table", str(tmp_path / "none.txt"), "--expect", str(e)]) != 0
    assert "bit_errors" not in capsys.readouterr().out


def test_garbled_table_fails(tmp_path, capsys):
    e = expect_file(tmp_path, ACC)
    p = tmp_path / "bad.txt"
    p.write_text("0 0.9 0 0\n1e-9 nan x\n")
    assert readcheck.main(["x", "--table", str(p), "--expect", str(e)]) != 0
    assert "bit_errors" not in capsys.readouterr().out


def test_short_waveform_fails(tmp_path, capsys):
    tb = table(tmp_path, ACC, {1: 3e-9, 2: 3e-9})
    raw = np.loadtxt(tb)
    np.savetxt(tb, raw[: len(raw) // 2])
    e = expect_file(tmp_path, ACC)
    assert readcheck.main(["x", "--table", str(tb), "--expect", str(e)]) != 0
    assert "bit_errors" not in capsys.readouterr().out


def test_garbled_expect_fails(tmp_path):
    tb = table(tmp_path, ACC, {1: 3e-9, 2: 3e-9})
    e = tmp_path / "exp.txt"
    e.write_text("period_ns 6.25\nt0_ns 12.5\naccesses 3\n0 W 0 A5C3\n1 Q 0 A5C3\n2 R 15 5A3C\n")
    assert readcheck.main(["x", "--table", str(tb), "--expect", str(e)]) != 0


def test_no_wla_edge_fails(tmp_path):
    e = expect_file(tmp_path, ACC)
    tb = table(tmp_path, ACC, {1: 3e-9, 2: 3e-9})
    raw = np.loadtxt(tb)
    raw[:, 3] = 0.0
    np.savetxt(tb, raw)
    assert readcheck.main(["x", "--table", str(tb), "--expect", str(e)]) != 0


def test_command_line_without_signoff_dir_fails():
    r = subprocess.run([sys.executable, str(ROOT / "tools" / "readcheck.py"), "access"], cwd=ROOT,
                       capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert r.returncode != 0 and "bit_errors" not in r.stdout


def wl_table(tmp_path, accesses, wl_delays, rise=200e-12):
    """v(wla) rising (100 ps) at tk + T + 50 ps in every access; the read row's wordline ramps
    linearly over `rise`, crossing 50 % `wl_delays[k]` after the WLA crossing; other rows stay low."""
    t = np.arange(0, T0 + 4 * len(accesses) * T + 2 * T, 10e-12)
    wla = np.zeros_like(t)
    wl = np.zeros((16, len(t)))
    for k, (op, a, _w) in enumerate(accesses):
        tk = T0 + 4 * k * T
        on = (t >= tk + T) & (t < tk + 2 * T)
        wla += VDD * np.clip((t - (tk + T)) / 100e-12, 0, 1) * on
        if op == "R":
            t50 = tk + T + 50e-12 + wl_delays[k]
            wl[a] += VDD * np.clip((t - (t50 - rise / 2)) / rise, 0, 1) * on
    cols = [t, wla]
    for r in range(16):
        cols += [t, wl[r]]
    p = tmp_path / "wl.txt"
    np.savetxt(p, np.column_stack(cols))
    return p


def run_wl(tmp_path, wl_delays):
    e = expect_file(tmp_path, ACC)
    tb = table(tmp_path, ACC, {1: 3e-9, 2: 3e-9})
    w = wl_table(tmp_path, ACC, wl_delays)
    return readcheck.main(["x", "--table", str(tb), "--expect", str(e), "--wl", "--wl-table", str(w)])


def test_wl_delay_known(tmp_path, capsys):
    assert run_wl(tmp_path, {1: 1.2e-9, 2: 1.2e-9}) == 0
    t = float(capsys.readouterr().out.split("t_wl_read_ns =")[1])
    assert abs(t - 1.2) < 0.01


@pytest.mark.parametrize("d1,d2", [(0.8e-9, 2.1e-9), (2.1e-9, 0.8e-9)])
def test_wl_delay_worst_either_order(tmp_path, capsys, d1, d2):
    assert run_wl(tmp_path, {1: d1, 2: d2}) == 0
    t = float(capsys.readouterr().out.split("t_wl_read_ns =")[1])
    assert abs(t - 2.1) < 0.01


def test_wl_delay_wrong_row_fails(tmp_path, capsys):
    """A wordline that never rises in the read row (here row 15's column zeroed) gives no figure."""
    e = expect_file(tmp_path, ACC)
    tb = table(tmp_path, ACC, {1: 3e-9, 2: 3e-9})
    w = wl_table(tmp_path, ACC, {1: 1e-9, 2: 1e-9})
    raw = np.loadtxt(w)
    raw[:, 2 + 2 * 15 + 1] = 0.0
    np.savetxt(w, raw)
    assert readcheck.main(["x", "--table", str(tb), "--expect", str(e), "--wl", "--wl-table", str(w)]) != 0
    assert "t_wl_read_ns" not in capsys.readouterr().out


def test_wl_missing_table_fails(tmp_path, capsys):
    e = expect_file(tmp_path, ACC)
    tb = table(tmp_path, ACC, {1: 3e-9, 2: 3e-9})
    assert readcheck.main(["x", "--table", str(tb), "--expect", str(e), "--wl",
                           "--wl-table", str(tmp_path / "none.txt")]) != 0
    assert "t_wl_read_ns" not in capsys.readouterr().out
