"""tools/write_trip.py: bitline write-trip voltage from a BL sweep (BL, Q, QB).

Known answer (tests/cases/wtv_known): the cell holds Q high down to BL = 0.31 V (Q - QB = 0.70 V)
and has flipped at 0.30 V (Q - QB = -0.80 V). Linear between the two: 0.31 - 0.01 * 0.70 / 1.50 =
0.305333 V, printed as 305.33 mV. Reading the BL distance from VDD (594.67) or swapping the
crossing's ends (0.304667 V) fails the test. wtv_wrong_start is the same sweep with Q and QB
exchanged: a cell that starts in the state the sweep should write is refused, which is what the
deck's .nodeset is checked by at every run.
"""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "tools", "write_trip.py")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import write_trip  # noqa: E402


def sweep(name):
    return write_trip.read_sweep(os.path.join(CASES, name, "wtv.dat"))


def run_cli(name):
    return subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, name)],
                          capture_output=True, text=True)


def test_known_trip():
    v = write_trip.write_trip(*sweep("wtv_known"))
    assert v == pytest.approx(0.31 - 0.01 * 0.70 / 1.50, abs=1e-9)
    assert abs(v - (0.9 - 0.305333)) > 0.1


def test_cli_prints_figure():
    res = run_cli("wtv_known")
    assert res.returncode == 0, res.stderr
    assert res.stdout.splitlines() == ["write_trip_mv = 305.33"]


@pytest.mark.parametrize("name, words", [
    ("wtv_wrong_start", "does not start holding Q high"),
    ("wtv_never", "never flips"),
    ("wtv_flips_back", "flips back"),
    ("wtv_rising", "run down"),
    ("wtv_garbled", "not three numbers"),
    ("wtv_empty", "empty"),
    ("wtv_missing", "missing"),
])
def test_bad_input_fails(name, words):
    with pytest.raises(write_trip.WriteTripError, match=words):
        write_trip.write_trip(*sweep(name))
    res = run_cli(name)
    assert res.returncode != 0
    assert "write_trip_mv" not in res.stdout
    assert words in res.stderr
