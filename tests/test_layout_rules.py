"""Tests of tools/layout_rules.py on small layouts written by tests/cases/layout_rules/make_cases.py.

Both run under KLayout's Python ($PYTHON_EXE, default /opt/eda/bin/python3); without it these
tests fail, they do not skip.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PY = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
TOOL = ROOT / "tools" / "layout_rules.py"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    assert Path(PY).is_file(), f"KLayout's Python ({PY}) is missing: set PYTHON_EXE"
    out = tmp_path_factory.mktemp("layout_rules")
    subprocess.run([PY, str(ROOT / "tests" / "cases" / "layout_rules" / "make_cases.py"), str(out)],
                   check=True)
    return out


def run(path):
    p = subprocess.run([PY, str(TOOL), str(path)], capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def worst(text, rule):
    m = re.search(rf"^{re.escape(rule)}: .*?(?:worst|closest) ([0-9.]+) um", text, re.M)
    assert m, f"no figure for {rule} in:\n{text}"
    return float(m.group(1))


def test_lu_b_far_area_fails_in_both_orders(cases):
    for name in ("lu_far_ab", "lu_far_ba"):
        rc, out = run(cases / f"{name}.gds")
        assert rc == 1, out
        assert "LU.b: VIOLATION: 1 N+ areas" in out
        assert worst(out, "LU.b") == pytest.approx(30.5, abs=0.05)     # the far strip, not the near one


def test_lu_b_near_area_passes_with_its_distance(cases):
    rc, out = run(cases / "lu_near.gds")
    assert rc == 0, out
    assert worst(out, "LU.b") == pytest.approx(19.5, abs=0.05)


def test_lu_a_far_area_fails_in_both_orders(cases):
    for name in ("lua_far_ab", "lua_far_ba"):
        rc, out = run(cases / f"{name}.gds")
        assert rc == 1, out
        assert "LU.a: VIOLATION: 1 P+ areas" in out
        assert worst(out, "LU.a") == pytest.approx(20.5, abs=0.05)     # the far strip, not the near one
        assert "LU.b: VIOLATION" not in out


def test_lu_a_near_area_passes_with_its_distance(cases):
    rc, out = run(cases / "lua_near.gds")
    assert rc == 0, out
    assert worst(out, "LU.a") == pytest.approx(19.5, abs=0.05)


def test_lu_a_runs_inside_the_well(cases):
    # 3 um apart in a straight line; inside the U the shortest path runs from the tie's corner
    # (1.0, 13) to the inner corners (1.5, 1.5) and (3.5, 1.5), then to the P+ strip's far corner
    # (4.5, 13.3): 11.51 + 2.00 + 11.84 = 25.35 um
    rc, out = run(cases / "lua_u.gds")
    assert rc == 1, out
    assert "LU.a: VIOLATION: 1 P+ areas" in out
    assert worst(out, "LU.a") == pytest.approx(25.35, abs=0.15)


def test_lu_a_tie_in_another_well_or_without_contact_does_not_count(cases):
    rc, out = run(cases / "lua_other_well.gds")
    assert rc == 1, out
    assert "LU.a: VIOLATION: 1 P+ areas have parts with no n-well tie in their NWell" in out


@pytest.mark.parametrize("case,rule,other,space", [
    # Metal1: the 0.30 um line and the 0.9 um run beside the 0.4 um line are legal
    ("m1_wide", "M1.e", None, 0.20),
    ("m3_wide", "M3.e", None, 0.22),
    # the 10 um tier: its own rule, not the ordinary wide-line one
    ("m2_10um", "M2.f", "M2.e", 0.50),
    ("tm2_wide", "TM2.bR", None, 4.0),
])
def test_wide_metal_space(cases, case, rule, other, space):
    rc, out = run(cases / f"{case}.gds")
    assert rc == 1, out
    assert f"{rule}: VIOLATION: 1 spaces" in out
    if other:
        assert f"{other}: VIOLATION" not in out
    assert worst(out, rule) == pytest.approx(space, abs=0.001)


def test_clean_layout_at_every_limit(cases):
    rc, out = run(cases / "clean.gds")
    assert rc == 0, out
    assert "VIOLATION" not in out and "layout_rules: PASS: 0 violations" in out
    assert worst(out, "LU.b") == pytest.approx(19.5, abs=0.05)
    assert worst(out, "LU.a") == pytest.approx(19.5, abs=0.05)
    assert worst(out, "M1.e") == pytest.approx(0.22, abs=0.001)
    assert worst(out, "M3.e") == pytest.approx(0.24, abs=0.001)
    assert worst(out, "M2.f") == pytest.approx(0.60, abs=0.001)
    assert worst(out, "TM2.bR") == pytest.approx(5.0, abs=0.001)


def test_missing_file_fails(tmp_path):
    rc, out = run(tmp_path / "absent.gds")
    assert rc == 2 and "no such file" in out


def test_unreadable_file_fails(tmp_path):
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream " * 20)
    rc, out = run(bad)
    assert rc == 2 and "cannot read" in out


def test_empty_activ_fails(cases):
    rc, out = run(cases / "no_activ.gds")
    assert rc == 2 and "Activ (1/0) is empty" in out
